# ------------------------------------------------------------------------------
# test_datasheet_table.py  electrical characteristics table
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


def build(tmp_path):
    sheet = tmp_path / "sheet.md"
    sheet.write_text(f"# x\n\n{datasheet_table.BEGIN}\nold\n{datasheet_table.END}\n\nafter\n")
    code = datasheet_table.main([str(sheet), "run A", str(CASES), "--", str(CASES / "rows.toml")])
    assert code == 0
    return sheet.read_text()


def test_known_rows(tmp_path):
    text = build(tmp_path)
    assert "| Quiescent current | 0.45 | 0.46 | 0.47 | at least 0.2, at most 1 | mA | met on the schematic |" in text
    assert "| Largest \\|Vgs\\| of any device | 3.3 | 3.3 | 3.9 | at most 3.6 | V | missed on the schematic |" in text
    assert "old" not in text and text.endswith("after\n")


def test_named_table_leaves_the_main_one(tmp_path):
    sheet = tmp_path / "sheet.md"
    begin, end = datasheet_table.markers("bridge")
    sheet.write_text(f"{datasheet_table.BEGIN}\nmain\n{datasheet_table.END}\n{begin}\nold\n{end}\n")
    code = datasheet_table.main(["--table", "bridge", str(sheet), "run B", str(CASES), "--",
                                 str(CASES / "rows.toml")])
    assert code == 0
    text = sheet.read_text()
    assert "main" in text and "old" not in text and "run B" in text
    assert text.index(begin) > text.index(datasheet_table.END)
    with pytest.raises(ValueError):
        datasheet_table.replace(text, "x", "other")
    with pytest.raises(ValueError):
        datasheet_table.markers("Bad name")


def test_min_max_in_both_orders(tmp_path):
    found = [("tt", 3.3, "schematic"), ("ff_cold", 3.9, "schematic")]
    spec = {"about": "x", "unit": "V"}
    verdicts = {"x": ("at most 3.6", "missed")}
    one = datasheet_table.line("stress", spec, found, verdicts)
    two = datasheet_table.line("stress", spec, found[::-1], verdicts)
    assert one == two
    assert "| x | 3.3 | 3.3 | 3.9 |" in one


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\niq,tt,nan,mA,schematic\n")
    with pytest.raises(ValueError):
        datasheet_table.values_of(bad)
    bad.write_text("a,b\n1,2\n")
    with pytest.raises(ValueError):
        datasheet_table.values_of(bad)


def test_row_missing_from_signoff_fails():
    with pytest.raises(ValueError):
        datasheet_table.line("iq", {"about": "Quiescent current"}, [("tt", 0.46, "schematic")], {})


def test_markers_needed():
    with pytest.raises(ValueError):
        datasheet_table.replace("no markers here", "table")


def test_source_names_the_netlist():
    assert datasheet_table.source("iq", "layout") == "extracted layout"
    assert datasheet_table.source("macro_drive", "layout") == "flat extraction of the drawn macro"
    assert datasheet_table.source("macro_drive", "schematic") == "schematic"
    assert datasheet_table.source("iq", "schematic") == "schematic"
    assert datasheet_table.source("iq", "configured") == "extracted layout, every block"
    assert datasheet_table.source("model_iq", "layout").startswith("model")
    assert datasheet_table.source("bridge_model_thd", "configured").startswith("model")
    assert datasheet_table.source("bridge_drive", "schematic").endswith("bridge_hold's schematic")

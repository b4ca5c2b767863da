# ------------------------------------------------------------------------------
# test_sweep_record.py  tests of the corner-crossings record
# ------------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import sweep_record  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
MET = "| Output drop below vdd, sourcing 40 mA DC | at most 300 | 80.08 | mV | sf | 80.08 | 80.08 | met on the schematic |\n"
UNMEASURED = "| Phase margin of the cross-current loop | at least 45 |  | deg |  |  |  | not measured |\n"
MISSED = "| Peak of the smaller power-device current | at most 4 | 9.5 | mA | ss_cold_skew | 3.1 | 9.5 | missed on the schematic |\n"
COMMAND = "signoff run signoff/sweep/crossings.toml -j 3"


def run_dir(tmp_path, table=HEADER + MET + MISSED, report=None):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "table.md").write_text(table)
    text = json.dumps({"name": "crossings", "verdict": "FAIL"}) if report is None else report
    (tmp_path / "report.json").write_text(text)
    # 2026-12-23 12:00 UTC
    os.utime(tmp_path / "report.json", (1798027200, 1798027200))
    return tmp_path


def test_known_row(tmp_path):
    text = sweep_record.render(run_dir(tmp_path), COMMAND)
    assert MET.strip() in text.splitlines()
    assert MISSED.strip() in text.splitlines()
    assert "report of 2026-12-23" in text
    assert "SIGNOFF FAIL" in text
    assert "of its 2 rows 1 were missed and 0 not measured" in text
    assert f"`{COMMAND}`" in text


def test_rows_not_measured_are_counted(tmp_path):
    text = sweep_record.render(run_dir(tmp_path, table=HEADER + UNMEASURED + MET + UNMEASURED), COMMAND)
    assert "of its 3 rows 0 were missed and 2 not measured" in text
    assert UNMEASURED.strip() in text.splitlines()


def test_main_writes_file(tmp_path):
    out = tmp_path / "sweep.md"
    sweep_record.main(["sweep_record.py", str(run_dir(tmp_path)), str(out), COMMAND])
    assert out.read_text().startswith("# Corner crossings\n")


def test_missing_report(tmp_path):
    folder = run_dir(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(OSError):
        sweep_record.render(folder, COMMAND)
    with pytest.raises(SystemExit) as stop:
        sweep_record.main(["sweep_record.py", str(folder), str(tmp_path / "out.md"), COMMAND])
    assert stop.value.code != 0
    assert not (tmp_path / "out.md").exists()


def test_garbled_report(tmp_path):
    with pytest.raises(ValueError):
        sweep_record.render(run_dir(tmp_path, report='{"name": "crossings", "verd'), COMMAND)


def test_report_without_verdict(tmp_path):
    with pytest.raises(ValueError):
        sweep_record.render(run_dir(tmp_path, report='{"name": "crossings"}'), COMMAND)


def test_missing_table(tmp_path):
    folder = run_dir(tmp_path)
    (folder / "spec" / "table.md").unlink()
    with pytest.raises(OSError):
        sweep_record.render(folder, COMMAND)


@pytest.mark.parametrize("table", [
    "",
    HEADER,
    "| Row | Limit |\n|---|---|\n| a | b |\n",
    HEADER + "| a short row | at most 4 |\n",
    HEADER + MET.replace("|", "", 1),
])
def test_garbled_table(tmp_path, table):
    with pytest.raises(ValueError):
        sweep_record.render(run_dir(tmp_path, table=table), COMMAND)

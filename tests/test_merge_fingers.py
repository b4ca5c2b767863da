# ------------------------------------------------------------------------------
# test_merge_fingers.py  tests of the finger merge of the extraction
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

CASE = (ROOT / "tests" / "cases" / "merge_extracted.spice").read_text()


def devices(text):
    return {line.split()[0]: line for line in text.split("\n") if line.startswith("XM")}


def field(line, name):
    return next(float(w.split("=")[1]) for w in line.split() if w.startswith(name + "="))


def test_fingers_in_both_orientations():
    text, before, after = merge_fingers.merge(CASE)
    assert (before, after) == (3, 2)
    merged = devices(text)["XM1"]
    assert merged.split()[1:6] == ["a", "g", "b", "vss", "sg13_hv_nmos"]
    assert field(merged, "w") == pytest.approx(20e-6)
    assert field(merged, "ng") == 2
    # X0 has its drain on a (1.9p), X1 its source on a (1.9p); on b: 1.0p and 2.0p
    assert field(merged, "ad") == pytest.approx(3.8e-12)
    assert field(merged, "as") == pytest.approx(3.0e-12)
    assert field(merged, "pd") == pytest.approx(20.76e-6)
    assert field(merged, "ps") == pytest.approx(16e-6)


def test_other_length_stays_apart_and_dummy_goes():
    text, _, _ = merge_fingers.merge(CASE)
    second = devices(text)["XM2"]
    assert field(second, "w") == pytest.approx(6e-6)
    assert "l=1u" in second
    assert "X2 " not in text


def test_passives_pass_unchanged():
    text, _, _ = merge_fingers.merge(CASE)
    for line in ("X4 a b vss rppd l=6u w=1u b=3 ps=0.18u", "X5 a vss cap_cmim l=10u w=10u", "C0 a vss 2.5f"):
        assert line in text.split("\n")


def test_garbled_and_empty_fail():
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g b vss sg13_hv_nmos w=1x0u l=0.45u\n")
    with pytest.raises(ValueError):
        merge_fingers.merge("X0 a g b vss sg13_hv_nmos l=0.45u\n")
    with pytest.raises(ValueError):
        merge_fingers.merge("C0 a vss 1f\n")

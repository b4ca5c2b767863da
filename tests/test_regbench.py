# ------------------------------------------------------------------------------
# test_regbench.py  tests of the register bench's figure reader
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import regbench  # noqa: E402

LOG = "miss at 1200 ns, csn rising: hiz 0 test 1, expected 1 1\nchecks = 35911\nfailures = 3\n"


def test_known_log():
    assert regbench.figure(LOG, "failures") == 3
    assert regbench.figure(LOG, "checks") == 35911


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="0 times"):
        regbench.figure(LOG, "unknown_outputs")


def test_repeated_figure_fails():
    with pytest.raises(ValueError, match="2 times"):
        regbench.figure(LOG + "failures = 0\n", "failures")


def test_garbled_figure_fails():
    for text in ("failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures =\nchecks = 4\n"):
        with pytest.raises(ValueError):
            regbench.figure(text, "failures")

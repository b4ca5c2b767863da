# ------------------------------------------------------------------------------
# test_plot_drive.py  crossing finder of the drive plots
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_drive  # noqa: E402


def test_rising_zero_known_answer():
    t = np.linspace(0, 50, 50001)
    current = 40 * np.sin(2 * np.pi * 0.1 * t)
    assert plot_drive.rising_zero(t, current, 30.5) == pytest.approx(40.0, abs=1e-3)
    falling_first = -current
    assert plot_drive.rising_zero(t, falling_first, 30.5) == pytest.approx(35.0, abs=1e-3)


def test_no_crossing_fails():
    t = np.linspace(0, 50, 501)
    with pytest.raises(ValueError):
        plot_drive.rising_zero(t, np.ones_like(t), 30)


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "drive.txt"
    bad.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        plot_drive.load(bad)

# ------------------------------------------------------------------------------
# test_plot_loop.py  margin reader of the loop plot
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_loop  # noqa: E402


def integrator(f, unity, pole):
    t = unity / (1j * f) / (1 + 1j * f / pole)
    return 20 * np.log10(abs(t)), np.angle(t, deg=True)


def test_margin_known_answer():
    f = np.logspace(3, 8, 201)
    db, deg = integrator(f, 1e6, 1e6)
    ugf, pm = plot_loop.margin(f, db, deg)
    # |T| = 1 where (f/1e6)^2 (1 + (f/1e6)^2) = 1: f = 0.786 MHz, phase -90 - 38.2
    assert ugf == pytest.approx(0.786e6, rel=0.01)
    assert pm == pytest.approx(51.8, abs=0.5)
    db, deg = integrator(f, 1e6, 4e6)
    assert plot_loop.margin(f, db, deg)[1] == pytest.approx(90 - np.degrees(np.arctan(0.97e6 / 4e6)), abs=1)


def test_no_crossing_fails():
    f = np.logspace(3, 8, 51)
    with pytest.raises(ValueError):
        plot_loop.margin(f, -np.ones_like(f), np.zeros_like(f))


def test_garbled_file_fails(tmp_path):
    bad = tmp_path / "stab.txt"
    bad.write_text("1 2 3\n")
    with pytest.raises(ValueError):
        plot_loop.load(bad)

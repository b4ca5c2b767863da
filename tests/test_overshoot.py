# ------------------------------------------------------------------------------
# test_overshoot.py  tests of the small-step overshoot reduction
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import overshoot  # noqa: E402

W = 2 * math.pi * 20e6
START, END, STEP = 0.3e-6, 1.3e-6, 5e-3


def second_order(zeta, kind, t):
    """Step response at START of a second-order low-pass (kind 'step') or band-pass ('pulse')."""
    x = np.clip(t - START, 0, None)
    wd = W * math.sqrt(1 - zeta * zeta)
    decay = np.exp(-zeta * W * x)
    if kind == "step":
        return 1 - decay * (np.cos(wd * x) + zeta / math.sqrt(1 - zeta * zeta) * np.sin(wd * x))
    return W / wd * decay * np.sin(wd * x)


def write(tmp_path, t, v):
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([t, v]))
    return path


def expected(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


T = np.linspace(0, 2.3e-6, 4601)


def test_low_pass_step():
    v = 0.9 + 0.8 * STEP * second_order(0.5, "step", T)
    assert overshoot.overshoot(T, v, START, END, STEP) == pytest.approx(expected(0.5), abs=0.3)


def test_pulse_either_sign():
    v = 0.9 - 0.6 * STEP * second_order(0.3, "pulse", T)
    assert overshoot.overshoot(T, v, START, END, STEP) == pytest.approx(expected(0.3), abs=0.5)
    v = 0.9 + 0.6 * STEP * second_order(0.3, "pulse", T)
    assert overshoot.overshoot(T, v, START, END, STEP) == pytest.approx(expected(0.3), abs=0.5)


def test_largest_ring_of_either_sign():
    pulse = -0.9 * STEP * second_order(0.9, "pulse", T)
    # a later ring of the first swing's sign, a tenth of the first swing, 300 ns after the step
    late = -0.1 * np.abs(pulse).max() * np.exp(-((T - START - 300e-9) / 20e-9) ** 2)
    v = 0.9 + pulse + late
    assert overshoot.overshoot(T, v, START, END, STEP) == pytest.approx(10, abs=0.5)
    assert overshoot.overshoot(T, 1.8 - v, START, END, STEP) == pytest.approx(10, abs=0.5)


def test_damped_and_idle():
    v = 0.9 + 0.8 * STEP * second_order(0.95, "step", T)
    assert overshoot.overshoot(T, v, START, END, STEP) < 0.1
    v = 0.9 + 0.004 * STEP * second_order(0.1, "pulse", T)
    assert overshoot.overshoot(T, v, START, END, STEP) == 0


def test_two_windows(tmp_path, capsys):
    hi = 0.8 * STEP * second_order(0.5, "step", T)
    lo = -0.6 * STEP * second_order(0.3, "pulse", T - 1e-6)
    path = write(tmp_path, T, 0.9 + hi + lo)
    overshoot.main(["overshoot.py", str(path), "5e-3", "hi", "0.3e-6", "1.3e-6", "lo", "1.3e-6", "2.3e-6"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["overshoot_hi_pct"]) == pytest.approx(expected(0.5), abs=0.3)
    assert float(figures["overshoot_lo_pct"]) == pytest.approx(expected(0.3), abs=0.5)


def test_missing_garbled_and_short_fail(tmp_path):
    with pytest.raises(OSError):
        overshoot.main(["overshoot.py", str(tmp_path / "none.txt"), "5e-3", "hi", "0.3e-6", "1.3e-6"])
    with pytest.raises(ValueError):
        overshoot.main(["overshoot.py", str(ROOT / "tests" / "cases" / "overshoot_garbled.txt"), "5e-3",
                        "hi", "0.3e-6", "1.3e-6"])
    path = write(tmp_path, T[:1000], T[:1000] * 0)
    with pytest.raises(ValueError, match="not covered"):
        overshoot.main(["overshoot.py", str(path), "5e-3", "hi", "0.3e-6", "1.3e-6"])
    with pytest.raises(ValueError):
        overshoot.main(["overshoot.py", str(path), "5e-3", "hi", "0.3e-6"])

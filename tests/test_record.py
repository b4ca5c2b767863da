# ------------------------------------------------------------------------------
# test_record.py  tests of the long-record reduction
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import record  # noqa: E402

W = 2 * np.pi * 100e3


def synthetic():
    """Quiescent ik 0.5 uA, then a 100 kHz coil current; ik is +0.7 uA off at rising
    crossings and -0.7 uA at falling ones; the smaller device bumps to 1.4 mA only
    near falling crossings."""
    t = np.arange(0, 59e-6, 10e-9)
    drive = t >= 20e-6
    phase = W * (t - 20e-6) + 0.01
    icoil = np.where(drive, 40 * np.sin(phase), 0.0)
    ik = 0.5 + np.where(drive, 0.7 * np.cos(phase), 0.0)
    bump = np.where(drive & (np.cos(phase) < -0.99), 0.9, 0.0)
    ihi = np.maximum(icoil, 0) + 0.5 + bump
    ilo = np.maximum(-icoil, 0) + 0.5 + bump
    return t, ik, icoil, ihi, ilo


def test_known_record():
    ik_q, rows = record.reduce(*synthetic())
    assert ik_q == pytest.approx(0.5)
    rising = rows[rows[:, 1] == 1]
    falling = rows[rows[:, 1] == -1]
    assert len(rising) == 3 and len(falling) == 4
    assert rising[:, 2] == pytest.approx(0.7, abs=0.01)
    assert falling[:, 2] == pytest.approx(-0.7, abs=0.01)
    assert rising[:, 3] == pytest.approx(0.5, abs=0.05)
    assert falling[:, 3] == pytest.approx(1.4, abs=0.05)
    assert rising[0, 0] == pytest.approx(30e-6 - 0.01 / W, abs=20e-9)
    assert falling[0, 0] == pytest.approx(25e-6 - 0.01 / W, abs=20e-9)


def test_summary_extremes_both_orders():
    rows = np.array([[0.0, 1, 0.3, 0.6], [1e-5, -1, -0.9, 1.1], [2e-5, 1, 0.2, 0.4]])
    (start, n, lo, hi, small), = record.summary(rows)
    assert (n, lo, hi, small) == (3, -0.9, 0.3, 1.1)
    (start, n, lo, hi, small), = record.summary(rows[::-1].copy()[np.argsort(rows[::-1, 0])])
    assert (lo, hi, small) == (-0.9, 0.3, 1.1)


def test_garbled_and_missing(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    with pytest.raises(ValueError):
        record.load(bad)
    with pytest.raises(OSError):
        record.load(tmp_path / "none.txt")
    t, ik, icoil, ihi, ilo = synthetic()
    with pytest.raises(ValueError):
        record.reduce(t, ik, np.zeros_like(icoil), ihi, ilo)


def test_write_from_file(tmp_path):
    t, ik, icoil, ihi, ilo = synthetic()
    data = np.column_stack([t, ik, t, icoil, t, ihi, t, ilo])
    path = tmp_path / "record.txt"
    np.savetxt(path, data)
    ik_q, rows = record.reduce(*record.load(path))
    record.write(tmp_path / "r.md", tmp_path / "r.png", "tt, test", ik_q, rows)
    text = (tmp_path / "r.md").read_text()
    assert "| 7 | -0.70" in text and "| +0.70" in text and "| 1.40" in text
    assert (tmp_path / "r.png").stat().st_size > 1000

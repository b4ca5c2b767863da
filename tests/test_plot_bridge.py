# ------------------------------------------------------------------------------
# test_plot_bridge.py  the bridge plot's reader
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import plot_bridge  # noqa: E402


def test_columns_in_order(tmp_path):
    t = np.linspace(0, 50e-6, 11)
    values = [np.full_like(t, k) for k in range(7)]
    np.savetxt(tmp_path / "w.txt", np.column_stack([c for v in values for c in (t, v)]))
    time, waves = plot_bridge.load(tmp_path / "w.txt")
    assert time[-1] == pytest.approx(50)
    assert [w[0] for w in waves] == [0, 1, 2, 3, 4, 5, 6]


def test_smaller_device_both_orders():
    a, b = np.array([1.0, 5.0]), np.array([3.0, 2.0])
    assert list(plot_bridge.smaller(a, b)) == [1.0, 2.0]
    assert list(plot_bridge.smaller(b, a)) == [1.0, 2.0]


def test_wrong_or_garbled_file_fails(tmp_path):
    (tmp_path / "w.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(ValueError):
        plot_bridge.load(tmp_path / "w.txt")
    (tmp_path / "w.txt").write_text("0 nan " * 7 + "\n" + "1 1 " * 7 + "\n")
    with pytest.raises(ValueError):
        plot_bridge.load(tmp_path / "w.txt")
    with pytest.raises(OSError):
        plot_bridge.load(tmp_path / "none.txt")

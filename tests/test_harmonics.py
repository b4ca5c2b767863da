# ------------------------------------------------------------------------------
# test_harmonics.py  tests of the harmonics post script
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import harmonics  # noqa: E402

F0 = 100e3


def wave(time, second, third, fourth=0.0):
    w = 2 * np.pi * F0 * time
    return np.sin(w) + second * np.sin(2 * w + 0.3) + third * np.sin(3 * w) + fourth * np.cos(4 * w)


def write(folder, *waves):
    time = np.linspace(0, 50e-6, 5001)
    columns = []
    for terms in waves:
        columns += [time, wave(time, *terms)]
    path = folder / "w.txt"
    np.savetxt(path, np.column_stack(columns))
    return path


def run(monkeypatch, folder, *names):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    harmonics.main(["harmonics.py", "w.txt", str(F0), "2", *names])


def printed(capsys):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in capsys.readouterr().out.splitlines())}


def test_known_even_and_odd(tmp_path, monkeypatch, capsys):
    write(tmp_path, (0.004, 0.001, 0.003))
    run(monkeypatch, tmp_path, "b")
    found = printed(capsys)
    assert found["b_even_pct"] == pytest.approx(0.5, rel=1e-3)
    assert found["b_odd_pct"] == pytest.approx(0.1, rel=1e-3)
    assert found["b_thd_pct"] == pytest.approx(100 * np.sqrt(0.004**2 + 0.001**2 + 0.003**2), rel=1e-3)


def test_ratio_of_the_first_to_the_second_both_orders(tmp_path, monkeypatch, capsys):
    write(tmp_path, (0.0002, 0.001), (0.004, 0.001))
    run(monkeypatch, tmp_path, "bridge", "single")
    assert printed(capsys)["even_ratio"] == pytest.approx(0.05, rel=1e-3)
    write(tmp_path, (0.004, 0.001), (0.0002, 0.001))
    run(monkeypatch, tmp_path, "bridge", "single")
    assert printed(capsys)["even_ratio"] == pytest.approx(20, rel=1e-3)


def test_missing_file_fails(tmp_path, monkeypatch):
    with pytest.raises(SystemExit, match="harmonics: unreadable"):
        run(monkeypatch, tmp_path, "b")


def test_wrong_column_count_fails(tmp_path, monkeypatch):
    write(tmp_path, (0.004, 0.001))
    with pytest.raises(SystemExit, match="4 expected"):
        run(monkeypatch, tmp_path, "bridge", "single")


def test_garbled_or_short_fails(tmp_path, monkeypatch):
    (tmp_path / "w.txt").write_text("0 1\n1e-6 x\n")
    with pytest.raises(SystemExit, match="harmonics:"):
        run(monkeypatch, tmp_path, "b")
    time = np.linspace(0, 15e-6, 100)
    np.savetxt(tmp_path / "w.txt", np.column_stack([time, np.sin(2 * np.pi * F0 * time)]))
    with pytest.raises(SystemExit, match="shorter than 2 periods"):
        run(monkeypatch, tmp_path, "b")

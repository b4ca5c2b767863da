# ------------------------------------------------------------------------------
# test_stress.py  tests of the hv device stress reduction
# ------------------------------------------------------------------------------
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import stress  # noqa: E402

CASE = ROOT / "tests" / "cases" / "stress_run"


def raw(nodes, points=50):
    """An ngspice binary raw file of a transient with these node waveforms."""
    names = ["time"] + list(nodes)
    t = np.linspace(0, 1e-6, points)
    columns = [t] + [f(t / 1e-6) for f in nodes.values()]
    head = ["Title: * run at tt", "Date: Wed Dec 23 12:57:50  2026", "Plotname: Transient Analysis",
            "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    head.append("\t0\ttime\ttime")
    head += [f"\t{k}\tv({n})\tvoltage" for k, n in enumerate(names[1:], 1)]
    head.append("\t%d\ti(vdd)\tcurrent" % len(names))
    head[4] = f"No. Variables: {len(names) + 1}"
    columns.append(np.full(points, -1e-3))
    body = np.column_stack(columns).astype("<f8").tobytes()
    return ("\n".join(head) + "\nBinary:\n").encode() + body


# in ramps 0 -> 1.2 V; the first stage's output n1 = 2.5 V - in; out = 0.4 V + in/2; vdd = 3.0 V
WAVES = {
    "in": lambda x: 1.2 * x,
    "out": lambda x: 0.4 + 0.6 * x,
    "vdd": lambda x: 3.0 + 0 * x,
    "xdut.n1": lambda x: 2.5 - 1.2 * x,
}


def run_folder(tmp_path, waves=WAVES, data=None):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    (folder / "stress.raw").write_bytes(data if data is not None else raw(waves))
    return folder


def test_known_stress(tmp_path, capsys):
    folder = run_folder(tmp_path)
    stress.main(["stress.py", str(folder)])
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    # PMOS of the first stage: Vgs = in - vdd, largest 3.0 V at in = 0
    assert float(figures["stress_vgs_v"]) == pytest.approx(3.0)
    # both first-stage devices: Vgd = in - n1 = 2 in - 2.5, largest 2.5 V at in = 0
    assert float(figures["stress_vgd_v"]) == pytest.approx(2.5)
    # PMOS of the second stage: Vds = out - vdd, largest 2.6 V at in = 0
    assert float(figures["stress_vds_v"]) == pytest.approx(2.6)
    assert float(figures["stress_max_v"]) == pytest.approx(3.0)
    assert int(figures["stress_devices"]) == 4
    assert "|vgs| 3.0000 V in xdut.xs1.xmp" in out
    assert "|vds| 2.6000 V in xdut.xs2.xmp" in out
    assert not (folder / "stress.raw").exists()


def test_devices_flattened():
    found = stress.devices(*stress.parse(stress.logical_lines(CASE / "run.sp", CASE)))
    terms = {path: t for path, _, t in found}
    assert terms == {
        "xdut.xs1.xmp": ("xdut.n1", "in", "vdd", "vdd"),
        "xdut.xs1.xmn": ("xdut.n1", "in", "0", "0"),
        "xdut.xs2.xmp": ("out", "xdut.n1", "vdd", "vdd"),
        "xdut.xs2.xmn": ("out", "xdut.n1", "0", "0"),
    }


def pair(first, second):
    """Two devices with gate-source voltages first and second, sources at vss."""
    found = [("xa", "sg13_hv_nmos", ("d", "ga", "0", "0")), ("xb", "sg13_hv_nmos", ("d", "gb", "0", "0"))]
    t = np.linspace(0, 1e-6, 5)
    nodes = {"d": np.zeros(5), "ga": np.full(5, first), "gb": np.full(5, second)}
    return stress.stress(found, t, nodes)


def test_worst_in_both_orders():
    assert pair(3.1, 3.4)["vgs"][:2] == (pytest.approx(3.4), "xb")
    assert pair(3.4, 3.1)["vgs"][:2] == (pytest.approx(3.4), "xa")
    assert pair(-3.5, 3.1)["vgs"][:2] == (pytest.approx(3.5), "xa")


def test_missing_terminal_fails(tmp_path):
    waves = {k: v for k, v in WAVES.items() if k != "xdut.n1"}
    folder = run_folder(tmp_path, waves)
    with pytest.raises(ValueError, match="not saved"):
        stress.main(["stress.py", str(folder)])


def test_garbled_raw_fails(tmp_path):
    folder = run_folder(tmp_path, data=raw(WAVES)[:-12])
    with pytest.raises(ValueError, match="bytes of data"):
        stress.main(["stress.py", str(folder)])
    (folder / "stress.raw").write_bytes(b"Title: x\nValues:\n 0 1\n")
    with pytest.raises(ValueError, match="not a binary raw file"):
        stress.main(["stress.py", str(folder)])


def test_missing_raw_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "stress.raw").unlink()
    with pytest.raises(ValueError, match="no raw file"):
        stress.main(["stress.py", str(folder)])


def test_no_hv_device_fails(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "stress_lv.spice", folder / "run.sp")
    (folder / "stress.raw").write_bytes(raw({"in": WAVES["in"], "out": WAVES["out"], "vdd": WAVES["vdd"]}))
    with pytest.raises(ValueError, match="no sg13_hv device"):
        stress.main(["stress.py", str(folder)])


def test_non_finite_fails(tmp_path):
    waves = dict(WAVES, out=lambda x: np.where(x > 0.5, np.nan, 0.4))
    folder = run_folder(tmp_path, waves)
    with pytest.raises(ValueError, match="non-finite"):
        stress.main(["stress.py", str(folder)])

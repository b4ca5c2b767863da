# ------------------------------------------------------------------------------
# test_spread.py  tests of the open-loop spread tool
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spread  # noqa: E402

CELLS = (ROOT / "tests" / "cases" / "spread_cells.spice").read_text()


def device(netlist, name):
    return next(line for line in netlist.split("\n") if line.startswith(name + " "))


def test_mask_keeps_one_block():
    masked = spread.mask(CELLS, "amp")
    assert "mm_ok" not in device(masked, "XM1")
    assert "mm_ok" not in device(masked, "XR1")
    assert device(masked, "XM2").endswith("mm_ok=0")


def test_mask_other_block_and_comment():
    masked = spread.mask(CELLS, "bias")
    assert device(masked, "XM1").endswith("mm_ok=0")
    assert device(masked, "XR1") == "XR1 out vdd vss rhigh w=1u l=10u b=0 mm_ok=0 ; load"
    assert "mm_ok" not in device(masked, "XC1")
    assert "mm_ok" not in device(masked, "XM2")


def test_mask_unknown_block_fails():
    with pytest.raises(ValueError):
        spread.mask(CELLS, "nokit_block")


def test_subckts():
    assert spread.subckts(CELLS) == ["amp", "bias"]


def test_figure_known_and_missing():
    assert spread.figure("x\niq_ma = 4.9000000000e-01\n") == pytest.approx(0.49)
    with pytest.raises(ValueError):
        spread.figure("iq_a = 4.9e-04\n")
    with pytest.raises(ValueError):
        spread.figure("iq_ma = nan\n")
    with pytest.raises(ValueError):
        spread.figure("iq_ma = -0.1\n")


def test_stats_known_answer():
    s = spread.stats([0.2, 0.4, 0.6, 0.8])
    assert s["mean"] == pytest.approx(0.5)
    assert s["sigma"] == pytest.approx(math.sqrt(0.2 / 3))
    assert s["hi"] == pytest.approx(0.5 + 3 * math.sqrt(0.2 / 3))
    assert s["lo"] == pytest.approx(0.5 - 3 * math.sqrt(0.2 / 3))
    lognormal = spread.stats([math.exp(-0.3), 1.0, math.exp(0.3)])
    assert lognormal["log_sigma"] == pytest.approx(0.3)


def test_stats_needs_two():
    with pytest.raises(ValueError):
        spread.stats([0.45])


def test_largest_in_both_orders():
    assert spread.largest({"buf_hi": 0.05, "out_core": 0.21}) == "out_core"
    assert spread.largest({"out_core": 0.21, "buf_hi": 0.05}) == "out_core"
    with pytest.raises(ValueError):
        spread.largest({})


def test_signoff_exit_codes(tmp_path, monkeypatch):
    """A missed row (exit 1) still yields the samples; any other failure of signoff sim stops."""
    import subprocess
    import types

    def fake(code):
        def run(cmd, **kwargs):
            out = Path(cmd[cmd.index("--out") + 1])
            for k in range(1, spread.SAMPLES + 1):
                (out / "spec" / "iq_open" / f"tt_sample_{k}").mkdir(parents=True, exist_ok=True)
            return types.SimpleNamespace(returncode=code)
        return run

    monkeypatch.setattr(subprocess, "run", fake(1))
    _, folders = spread.run_signoff(tmp_path, "tt", 1)
    assert len(folders) == spread.SAMPLES
    monkeypatch.setattr(subprocess, "run", fake(2))
    with pytest.raises(RuntimeError, match="exited 2"):
        spread.run_signoff(tmp_path, "tt", 1)


def test_finer_step():
    deck = "* t\n.control\ntran 20n 40u 0 50n\nprint iq_ma\n.endc\n"
    assert "tran 20n 40u 0 20n\n" in spread.finer(deck)
    assert spread.finer(deck).count("tran") == 1
    with pytest.raises(ValueError):
        spread.finer("* t\n.control\nop\n.endc\n")


def test_stopped():
    assert spread.stopped('doAnalyses: TRAN:  Timestep too small; time = 1.1e-05: trouble with node "vdd"\n')
    assert not spread.stopped("iq_ma = 4.9e-01\n")


def test_table_columns_keep_their_block():
    total = {"mean": 0.5, "lo": 0.2, "hi": 0.8, "log_sigma": 0.1}
    md = spread.table({"tt": (total, {"buf_hi": 0.05, "out_core": 0.21}, 2),
                       "ss_hot": (total, {"out_core": 0.30, "buf_hi": 0.04}, 0)})
    lines = md.splitlines()
    assert "| tt | 0.500 | 0.200 | 0.800 | 0.100 | out_core (0.210) | 2 |" in lines
    assert "| corner | buf_hi | out_core |" in lines
    assert "| ss_hot | 0.040 | 0.300 |" in lines


def test_plain_drops_the_solver_aids_only():
    deck = ("* t\n.option seed=3 reltol=1e-4 method=gear rshunt=1e12 pivrel=1e-2\n"
            "* rshunt=1e12 in a comment stays\n.control\ntran 20n 40u 0 50n\n.endc\n")
    out = spread.plain(deck)
    assert ".option seed=3 reltol=1e-4 method=gear\n" in out
    assert "* rshunt=1e12 in a comment stays" in out
    with pytest.raises(ValueError):
        spread.plain("* t\n.option reltol=1e-4\ntran 20n 40u 0 50n\n")

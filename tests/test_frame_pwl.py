"""Short tests of tools/frame_pwl.py, the register frames the mode benches write."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import frame_pwl  # noqa: E402


def test_frame_timing_and_bit_order():
    csn, sclk, sdi = frame_pwl.frame_edges(2500.0, 0x02)
    assert csn == [(750.0, 0), (2500.0, 1)]            # csn low 1750 ns before it rises
    rises = [t for t, v in sclk if v == 1]
    assert rises == [900.0 + 200.0 * i for i in range(8)]  # 8 clocks, 200 ns apart
    assert rises[-1] < 2500.0                           # the last clock comes before csn rises
    bits = [v for _, v in sdi]
    assert bits == [0, 0, 0, 0, 0, 0, 1, 0]             # MSB first: 0x02 sets bit 1 only


def test_msb_first_is_not_lsb_first():
    _, _, sdi = frame_pwl.frame_edges(2500.0, 0x80)
    assert [v for _, v in sdi][0] == 1 and sum(v for _, v in sdi) == 1


def test_each_bit_is_set_before_its_clock_edge():
    _, sclk, sdi = frame_pwl.frame_edges(5000.0, 0xA5)
    rises = [t for t, v in sclk if v == 1]
    for (t_bit, _), t_clk in zip(sdi, rises):
        assert t_clk - t_bit == pytest.approx(100.0)


def test_pwl_ramps_and_levels():
    text = frame_pwl.pwl(1, [(50.0, 0), (255.0, 1)])
    assert text == "pwl(0 {vddl} 50n {vddl} 55n 0 255n 0 260n {vddl})"


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        frame_pwl.frame_edges(2500.0, 256)
    with pytest.raises(ValueError):
        frame_pwl.frame_edges(1000.0, 0x01)             # would start inside the reset pulse
    with pytest.raises(ValueError):
        frame_pwl.pwl(0, [(100.0, 1), (100.0, 0)])      # edges out of order


def test_committed_frame_files_are_current():
    made = frame_pwl.include("Register frames of the hiz bench: hiz at a +40 mA peak, out of hiz, hiz at a -40 mA peak.",
                             [(23.4, 0x01), (48.0, 0x00), (68.4, 0x01)])
    assert (ROOT / "benches" / "frames_hiz.inc").read_text() == made
    made = frame_pwl.include("Register frames of the testpin bench: test = 1 at 2.5 us.", [(2.5, 0x02)])
    assert (ROOT / "benches" / "frames_test.inc").read_text() == made

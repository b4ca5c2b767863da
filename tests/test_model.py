# ------------------------------------------------------------------------------
# test_model.py  tests of the model's measurements and bench
# ------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import pommel_model as model  # noqa: E402
from spectrum import harmonics, relative_error_pct, thd  # noqa: E402

F0 = 100e3


def tone(time, second=0.02, third=0.01, phase2=0.7, phase3=-1.1):
    w = 2 * np.pi * F0
    return (0.04 * np.cos(w * time) + 0.04 * second * np.cos(2 * w * time + phase2)
            + 0.04 * third * np.cos(3 * w * time + phase3))


# ---- THD ----------------------------------------------------------------------
def test_thd_known_answer():
    time = np.linspace(0, 5 / F0, 20001)
    found = harmonics(time, tone(time), F0, periods=2)
    assert abs(found[0]) == pytest.approx(0.04, rel=1e-4)
    assert thd(found) == pytest.approx(np.hypot(0.02, 0.01), rel=1e-3)


def test_thd_catches_a_factor_of_two():
    time = np.linspace(0, 5 / F0, 20001)
    single = thd(harmonics(time, tone(time, 0.02, 0.0), F0, periods=2))
    double = thd(harmonics(time, tone(time, 0.04, 0.0), F0, periods=2))
    assert single == pytest.approx(0.02, rel=1e-3)
    assert double / single == pytest.approx(2, rel=1e-3)


def test_harmonic_phases_keep_their_sign():
    # the window ends at a whole number of periods, so phases read as at t = 0
    time = np.linspace(0, 4 / F0, 16001)
    found = harmonics(time, tone(time), F0, periods=2)
    assert np.angle(found[1]) == pytest.approx(0.7, abs=1e-3)
    assert np.angle(found[2]) == pytest.approx(-1.1, abs=1e-3)
    mirrored = harmonics(time, tone(time, phase2=-0.7, phase3=1.1), F0, periods=2)
    assert np.angle(mirrored[1]) == pytest.approx(-0.7, abs=1e-3)
    assert np.angle(mirrored[2]) == pytest.approx(1.1, abs=1e-3)


def test_harmonics_from_uneven_time_points():
    time = np.sort(np.concatenate([np.linspace(0, 4 / F0, 12001),
                                   np.random.default_rng(1).uniform(0, 4 / F0, 3000)]))
    time = np.unique(time)
    assert thd(harmonics(time, tone(time), F0, periods=2)) == pytest.approx(np.hypot(0.02, 0.01), rel=2e-3)


def test_short_or_broken_waveforms_fail():
    time = np.linspace(0, 1.5 / F0, 1001)
    with pytest.raises(ValueError):
        harmonics(time, tone(time), F0, periods=2)
    time = np.linspace(0, 3 / F0, 1001)
    value = tone(time)
    value[10] = np.nan
    with pytest.raises(ValueError):
        harmonics(time, value, F0, periods=2)
    with pytest.raises(ValueError):
        harmonics(time[::-1], tone(time), F0, periods=2)
    with pytest.raises(ValueError):
        thd([0.0, 0.01])


# ---- agreement (design review S2) ---------------------------------------------
def test_error_is_the_same_reading_high_or_low():
    high = relative_error_pct(0.13, 0.10)
    low = relative_error_pct(0.07, 0.10)
    assert high == pytest.approx(30)
    assert low == pytest.approx(30)


def test_error_of_a_missing_figure_fails():
    for model_value, reference in [(0.1, 0.0), (0.1, float("nan")), (float("nan"), 0.1), (-0.1, 0.1)]:
        with pytest.raises(ValueError):
            relative_error_pct(model_value, reference)


# ---- worst picks --------------------------------------------------------------
def test_worst_offset_either_sign():
    positive = [1.0, 1.5, 2.0, 1.2]
    negative = [-x for x in positive]
    assert model.worst_offset(positive) == pytest.approx(model.worst_offset(negative))
    assert model.worst_offset(positive) == pytest.approx(np.mean(positive) + 3 * np.std(positive, ddof=1))
    assert model.worst_offset(positive[::-1]) == model.worst_offset(positive)


def test_three_sigma_order():
    low, high = model.three_sigma([0.5, 0.4])
    assert (low, high) == model.three_sigma([0.4, 0.5])
    assert low < 0.4 < 0.5 < high
    with pytest.raises(ValueError):
        model.three_sigma([0.4])


def test_smaller_device_either_order():
    upper = np.array([30e-3, 0.6e-3, 0.2e-3, 1e-6])
    lower = np.array([1e-6, 0.5e-3, 0.7e-3, 30e-3])
    assert model.smaller_peak(upper, lower) == pytest.approx(0.5e-3)
    assert model.smaller_peak(lower, upper) == pytest.approx(0.5e-3)


# ---- fits ---------------------------------------------------------------------
def test_response_fit_recovers_corners():
    frequency = np.geomspace(1, 1e8, 161)
    s = 2j * np.pi * frequency
    truth = 2e4 * (1 + s / (2 * np.pi * 14e6)) / ((1 + s / (2 * np.pi * 200)) * (1 + s / (2 * np.pi * 30e6)))
    fitted, error = model.fit_response(frequency, truth, poles=2, zeros=1)
    assert error < 1e-3
    assert abs(fitted(2j * np.pi * 1e5)) == pytest.approx(abs(truth[np.argmin(abs(frequency - 1e5))]), rel=0.02)


def test_cross_loop_fit():
    isns = np.linspace(0, 60e-6, 241)
    v1 = np.minimum(isns, 45e-6) * 21e3
    v1[isns > 45e-6] = 0.1
    ik = 2.4e-6 * np.tanh((22.5e-6 - isns) / 4e-6) + 5e-8
    loop = model.CrossLoop(isns, ik, v1)
    assert loop.ix == pytest.approx(22.5e-6, rel=1e-3)
    assert loop.authority == pytest.approx(2.4e-6, rel=1e-3)
    assert loop.clip == pytest.approx(45e-6)
    assert loop.driven() == pytest.approx(5e-8, abs=1e-9)
    assert loop.input_offset(loop.injection(22.5e-6 + 1e-6), 22.5e-6) == pytest.approx(1e-6, rel=1e-6)
    assert loop.input_offset(loop.injection(22.5e-6 - 1e-6), 22.5e-6) == pytest.approx(-1e-6, rel=1e-6)


def test_noise_band():
    frequency = np.geomspace(100, 1e7, 101)
    density = np.full_like(frequency, 10e-9)
    assert model.noise_uv(frequency, density) == pytest.approx(10e-9 * np.sqrt(999e3) * 1e6, rel=1e-6)
    with pytest.raises(ValueError):
        model.noise_uv(frequency[:10], density[:10])


# ---- bench's inputs -----------------------------------------------------------
def test_missing_and_garbled_waveforms_fail(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.table(tmp_path / "thd_wave.txt", 2)
    for case in ("model_wave_garbled.txt", "model_wave_nan.txt"):
        with pytest.raises(bench.BenchError):
            bench.table(CASES / case, 2)
    with pytest.raises(bench.BenchError):
        bench.table(CASES / "model_wave_short.txt", 3)


def test_short_waveform_reads_but_is_too_short():
    time, columns = bench.table(CASES / "model_wave_short.txt", 2)
    with pytest.raises(ValueError):
        harmonics(time, columns[:, 0], F0, periods=2)


def test_missing_figure_fails():
    found = bench.figures((CASES / "model_figures.log").read_text())
    assert bench.need(found, "rk_kohm", "case") == pytest.approx(21.7365)
    with pytest.raises(bench.BenchError):
        bench.need(found, "vos_sys_mv", "case")
    with pytest.raises(bench.BenchError):
        bench.need(found, "iq_ma", "case")


def test_mismatch_header():
    header = ("* tt\n.lib /k/cornerMOSlv.lib mos_tt\n.lib /k/cornerMOShv.lib mos_tt\n"
              ".lib /k/cornerRES.lib res_wcs\n.lib /k/cornerCAP.lib cap_typ\n.option seed=1 reltol=1e-4\n")
    text = bench.mismatch_header(header, 7)
    assert "mos_tt_mismatch" in text and "res_wcs_mismatch" in text and "cap_typ\n" in text
    assert "seed=7" in text
    with pytest.raises(bench.BenchError):
        bench.mismatch_header("* tt\n.option seed=1\n", 2)


def test_failed_run_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.spice(tmp_path, "model_broken.sp", text=(CASES / "model_broken.sp").read_text())


# ---- stage law ----------------------------------------------------------------
class TanhLaw(model.Stage):
    """A stage whose output is 0.2 A tanh((r - out - 50 mV) / 100 mV), plus Ik."""

    def __init__(self):
        pass

    def output(self, delta, out, ik=0.0):
        return 0.2 * np.tanh((np.asarray(delta) - 0.05) / 0.1) + ik


def test_delta_for_inverts_the_law():
    current = np.array([-0.15, -1e-4, 0.0, 0.1, 0.19])
    expected = 0.05 + 0.1 * np.arctanh(current / 0.2)
    assert TanhLaw().delta_for(current, 0.9) == pytest.approx(expected, abs=1e-12)
    assert TanhLaw().delta_for(current, 0.9, ik=0.01) == pytest.approx(0.05 + 0.1 * np.arctanh((current - 0.01) / 0.2),
                                                                       abs=1e-12)
    with pytest.raises(ValueError):
        TanhLaw().delta_for(np.array([0.0, 0.25]), 0.9)


# ---- harmonic balance ---------------------------------------------------------
class CubicStage:
    """A stage whose r - out is c I^3, with both devices at 1 mA."""
    vmid = 0.9

    def __init__(self, c):
        self.c = c

    def delta_for(self, current, out, ik=0.0):
        return self.c * np.asarray(current) ** 3

    def currents(self, delta, out, ik=0.0):
        return np.full(np.shape(delta), 1e-3), np.full(np.shape(delta), 1e-3)


class FlatLoop:
    def __init__(self, gain):
        self.gain = gain

    def core_gain(self, frequency):
        return np.full(np.shape(frequency), self.gain, complex)


class Idle:
    def driven(self):
        return 0.0


def test_drive_known_third_harmonic():
    # c I^3 with I = Ipk sin holds c Ipk^3 / 4 at 3f, reduced by 1 + A and turned into current by the coil
    c, peak, gain = 2e3, 0.04, 50.0
    lines, _, _ = model.drive(CubicStage(c), FlatLoop(gain), Idle(), peak, F0)
    expected = c * peak ** 3 / 4 / (1 + gain) / abs(model.coil_impedance(3 * F0))
    assert abs(lines[0]) == pytest.approx(peak, rel=1e-6)
    assert abs(lines[2]) == pytest.approx(expected, rel=0.02)
    assert abs(lines[1]) < 1e-3 * expected
    doubled, _, _ = model.drive(CubicStage(2 * c), FlatLoop(gain), Idle(), peak, F0)
    assert abs(doubled[2]) / abs(lines[2]) == pytest.approx(2, rel=0.02)


# ---- bridge -------------------------------------------------------------------
class SkewStage:
    """r - out = slope I + (square + Ik) I^2 + cube I^3: node K's current sets a side's even part."""
    vmid = 0.9

    def __init__(self, slope=0.0, square=0.0, cube=0.0):
        self.slope, self.square, self.cube = slope, square, cube

    def delta_for(self, current, out, ik=0.0):
        current = np.asarray(current)
        return self.slope * current + (self.square + ik) * current ** 2 + self.cube * current ** 3

    def currents(self, delta, out, ik=0.0):
        return np.full(np.shape(delta), 1e-3), np.full(np.shape(delta), 1e-3)


class StillLoop:
    """A cross-current loop that injects nothing under drive."""
    clip = 0.0
    authority = 2.4e-6
    offset = 0.0

    def injection(self, isns_average):
        return 0.0 * np.asarray(isns_average, float)

    def driven(self):
        return 0.0


def bridge_impedance(frequency):
    return model.coil_impedance(frequency, model.BRIDGE_COIL_R, model.BRIDGE_COIL_L)


def even_part(lines):
    return np.sqrt(np.sum(np.abs(lines[1::2]) ** 2)) / np.abs(lines[0])


def test_bridge_cancels_even_harmonics_of_matched_sides():
    stage, gain, peak = SkewStage(square=50.0, cube=2e3), 50.0, 0.003
    side = model.Side(stage, FlatLoop(gain), StillLoop())
    lines, dc, _ = model.bridge_drive(side, side, peak, F0)
    single, _, _ = model.drive(stage, FlatLoop(gain), StillLoop(), peak, F0)
    assert abs(lines[0]) == pytest.approx(peak, rel=1e-9)
    assert even_part(lines) < 1e-6
    assert abs(dc) < 1e-6 * peak
    # a single side keeps its second harmonic, 50 Ipk^2 / 2 through 1 + A and its own coil
    expected = 50.0 * peak ** 2 / 2 / (1 + gain) / abs(model.coil_impedance(2 * F0))
    assert abs(single[1]) == pytest.approx(expected, rel=0.02)
    assert even_part(single) > 1e3 * even_part(lines)


def test_bridge_odd_harmonics_of_the_sides_add():
    # each side holds c Ipk^3 / 4 at 3f, and B's law of -i doubles it in the coil
    c, peak, gain = 2e3, 0.04, 50.0
    side = model.Side(SkewStage(cube=c), FlatLoop(gain), StillLoop())
    lines, _, _ = model.bridge_drive(side, side, peak, F0)
    expected = 2 * c * peak ** 3 / 4 / (1 + gain) / abs(bridge_impedance(3 * F0))
    assert abs(lines[2]) == pytest.approx(expected, rel=0.02)


def test_bridge_mismatch_brings_the_even_harmonics_back():
    # sides whose square terms differ by 30 Ohm/A leave 30 Ipk^2 / 2 at 2f
    peak, gain = 0.01, 50.0
    side_a = model.Side(SkewStage(square=50.0), FlatLoop(gain), StillLoop(), stage_offset=10.0)
    side_b = model.Side(SkewStage(square=50.0), FlatLoop(gain), StillLoop(), stage_offset=-20.0)
    lines, _, _ = model.bridge_drive(side_a, side_b, peak, F0)
    expected = 30.0 * peak ** 2 / 2 / (1 + gain) / abs(bridge_impedance(2 * F0))
    assert abs(lines[1]) == pytest.approx(expected, rel=0.02)
    doubled = model.Side(SkewStage(square=50.0), FlatLoop(gain), StillLoop(), stage_offset=-50.0)
    wider, _, _ = model.bridge_drive(side_a, doubled, peak, F0)
    assert abs(wider[1]) / abs(lines[1]) == pytest.approx(2, rel=0.02)


def test_bridge_swapped_sides_give_the_same_thd():
    stage, loop = SkewStage(slope=20.0, square=50.0, cube=2e3), FlatLoop(50.0)
    side_a = model.Side(stage, loop, StillLoop(), stage_offset=10.0, input_offset=1e-3)
    side_b = model.Side(stage, loop, StillLoop(), stage_offset=-20.0, input_offset=-0.5e-3)
    forward = model.bridge_thd_pct(side_a, side_b, 0.02, F0)
    backward = model.bridge_thd_pct(side_b, side_a, 0.02, F0)
    assert forward > 0.01
    assert backward == pytest.approx(forward, rel=1e-9)
    _, dc_forward, _ = model.bridge_drive(side_a, side_b, 0.02, F0)
    _, dc_backward, _ = model.bridge_drive(side_b, side_a, 0.02, F0)
    # the offsets' 1.5 mV through G, less the square terms' 30 Ohm/A x Ipk^2 / 2 through 1 + A,
    # drive DC through the coil's 20 Ohm and both slopes; it reverses with the sides
    gain = 50.0
    expected = ((gain / (1 + gain) * 1.5e-3 - 30.0 * 0.02 ** 2 / 2 / (1 + gain))
                / (model.BRIDGE_COIL_R + 2 * 20.0 / (1 + gain)))
    assert dc_forward == pytest.approx(expected, rel=0.01)
    assert dc_backward == pytest.approx(-dc_forward, rel=1e-9)


def test_bridge_small_signal_current_is_v_over_the_coil():
    # 2 (v/2) / |Z| within 0.1 %: the follower's gain error and the stages' 2 x 20 Ohm / (1 + A)
    gain, peak = 1e4, 1e-3
    side = model.Side(SkewStage(slope=20.0), FlatLoop(gain), StillLoop())
    lines, _, v = model.bridge_drive(side, side, peak, F0)
    assert abs(lines[0]) == pytest.approx(2 * abs(v) / 2 / abs(bridge_impedance(F0)), rel=1e-3)
    exact = abs(bridge_impedance(F0) + 2 * 20.0 / (1 + gain)) / (gain / (1 + gain))
    assert abs(v) == pytest.approx(peak * exact, rel=1e-9)


def test_bridge_rows_match_single_bridges():
    stage, loop = SkewStage(square=50.0, cube=2e3), FlatLoop(50.0)
    offsets = np.array([[10.0, 0.0, 1e-3], [-20.0, 0.0, 0.0], [0.0, 0.0, -1e-3]])
    rows = model.bridge_thd_pct(model.Side(stage, loop, StillLoop(), *offsets[[0, 1]].T[:, :, None]),
                                model.Side(stage, loop, StillLoop(), *offsets[[2, 2]].T[:, :, None]), 0.01, F0)
    for row, (first, second) in zip(rows, [(0, 2), (1, 2)]):
        one = model.bridge_thd_pct(model.Side(stage, loop, StillLoop(), *offsets[first]),
                                   model.Side(stage, loop, StillLoop(), *offsets[second]), 0.01, F0)
        assert row == pytest.approx(one, rel=1e-9)


def test_worst_bridge_pair_either_order():
    # the widest pair, 0 and 30 Ohm/A, sits side by side in the list, and last when reversed
    stage, loop = SkewStage(square=50.0, cube=2e3), FlatLoop(50.0)
    offsets = np.array([[0.0, 0.0, 0.0], [30.0, 0.0, 0.0], [10.0, 0.0, 0.0], [5.0, 0.0, 0.0]])
    worst, pair = model.worst_bridge_thd_pct(stage, loop, StillLoop(), offsets, 0.01, F0)
    reverse, reverse_pair = model.worst_bridge_thd_pct(stage, loop, StillLoop(), offsets[::-1], 0.01, F0)
    assert pair == (0, 1) and reverse_pair == (2, 3)
    assert reverse == pytest.approx(worst, rel=1e-9)
    nearer = model.bridge_thd_pct(model.Side(stage, loop, StillLoop(), 5.0),
                                  model.Side(stage, loop, StillLoop(), 30.0), 0.01, F0)
    assert worst > 1.1 * nearer


def test_bridge_spread_of_missing_or_broken_samples_fails():
    stage, loop = SkewStage(square=50.0), FlatLoop(50.0)
    for offsets in ([[0.0, 0.0, 0.0]], [[0.0, 0.0, 0.0], [np.nan, 0.0, 0.0]], [[0.0, 0.0], [1.0, 0.0]]):
        with pytest.raises(ValueError):
            model.worst_bridge_thd_pct(stage, loop, StillLoop(), offsets, 0.01, F0)


class ExponentialStage:
    """Both devices carry 0.4 mA exp(Ik / 1 uA) at rest."""
    vmid = 0.9

    def delta_for(self, current, out, ik=0.0):
        return np.zeros(np.shape(current))

    def currents(self, delta, out, ik=0.0):
        level = 0.4e-3 * np.exp(ik / 1e-6)
        return np.full(np.shape(delta), level), np.full(np.shape(delta), level)


def test_stage_offset_known_answer():
    stage = ExponentialStage()
    assert model.stage_offset(stage, StillLoop(), 2.0) == pytest.approx(1e-6 * np.log(2), rel=1e-6)
    assert model.stage_offset(stage, StillLoop(), 0.5) == pytest.approx(-1e-6 * np.log(2), rel=1e-6)
    with pytest.raises(ValueError):
        model.stage_offset(stage, StillLoop(), 1e6)


def test_bridge_inputs_missing_fail():
    with pytest.raises(bench.BenchError):
        bench.subcircuit(CASES / "model_broken.sp", "pommel_bridge_open")
    with pytest.raises(bench.BenchError):
        bench.bridge_mismatch(ExponentialStage(), StillLoop(), np.zeros((2, 4)), {"ik_ua": 0.1, "vos_mv": 0.0})


def test_missing_or_garbled_beven_waveform_fails(tmp_path):
    # model/record.py by a name of its own: tools/record.py is imported as record
    spec = importlib.util.spec_from_file_location("thd_record", ROOT / "model" / "record.py")
    thd_record = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(thd_record)
    with pytest.raises(bench.BenchError):
        thd_record.transistor_points(tmp_path / "beven.txt")
    for case in ("model_wave_garbled.txt", "model_wave_nan.txt"):
        with pytest.raises(bench.BenchError):
            thd_record.transistor_points(CASES / case)
    with pytest.raises(ValueError):
        thd_record.transistor_points(CASES / "model_wave_short.txt")


def test_span_holds_each_level_to_its_own_range():
    # inputs 0..1 at level 0 and 1..3 at level 1, so 0.5..2 half way
    x = np.array([0.0, 0.5, 1.0, 1.0, 2.0, 3.0])
    level = np.array([0.0, 0.0, 0.0, 1.0, 1.0, 1.0])
    span = model.Span(x, level)
    assert span.clip(np.array([-1.0, 1.0, 5.0]), 0.5) == pytest.approx([0.5, 1.0, 2.0])
    assert span.clip(np.array([-1.0, 5.0]), np.array([0.0, 1.0])) == pytest.approx([0.0, 3.0])
    assert span.clip(np.array([-1.0, 5.0]), np.array([-2.0, 4.0])) == pytest.approx([0.0, 3.0])

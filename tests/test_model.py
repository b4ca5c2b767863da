# ------------------------------------------------------------------------------
# test_model.py  tests of the model's measurements and bench
# ------------------------------------------------------------------------------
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

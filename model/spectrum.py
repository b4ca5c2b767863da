# ------------------------------------------------------------------------------
# spectrum.py  harmonics, THD and the model's relative error
# ------------------------------------------------------------------------------
import numpy as np

POINTS_PER_PERIOD = 1024


def harmonics(time, value, frequency, periods, count=10):
    """Complex amplitudes of harmonics 1..count over the last whole periods of a waveform.

    The waveform is resampled on a uniform grid, so simulator time points need not be.
    Phases are those of cosines at the window's start.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("a waveform needs matching time and value vectors")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("the waveform's time does not rise")
    window = periods / frequency
    if time[-1] - time[0] < window * (1 - 1e-9):
        raise ValueError(f"the waveform is shorter than {periods} periods")

    samples = POINTS_PER_PERIOD * periods
    if count * periods >= samples // 2:
        raise ValueError("too many harmonics for the sampling")
    grid = time[-1] - window + np.arange(samples) * (window / samples)
    spectrum = np.fft.rfft(np.interp(grid, time, value)) * 2 / samples
    return spectrum[periods:(count + 1) * periods:periods]


def thd(amplitudes):
    """Total harmonic distortion, a ratio: harmonics 2 and up over the fundamental."""
    amplitudes = np.abs(np.asarray(amplitudes))
    if amplitudes.size < 2 or not np.all(np.isfinite(amplitudes)):
        raise ValueError("THD needs a fundamental and at least one harmonic")
    if amplitudes[0] <= 0:
        raise ValueError("no fundamental")
    return float(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0])


def relative_error_pct(model, reference):
    """100 |model/reference - 1|: a model that reads high or low by the same ratio errs alike."""
    if not (np.isfinite(model) and np.isfinite(reference)) or reference <= 0 or model < 0:
        raise ValueError(f"no relative error of {model} against {reference}")
    return float(100 * abs(model / reference - 1))

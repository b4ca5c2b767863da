# ------------------------------------------------------------------------------
# pommel_model.py  behavioural model of the coil driver
# ------------------------------------------------------------------------------
import numpy as np
import control
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq, least_squares

from spectrum import thd

COIL_R = 10.0
COIL_L = 10e-6
HARMONICS = 10
SAMPLES = 512


def coil_impedance(frequency):
    return COIL_R + 2j * np.pi * frequency * COIL_L


# ---- power devices -----------------------------------------------------------
class Device:
    """Drain current against Vgs and Vds, the block's own sweep.

    ln I is interpolated monotonically over Vgs at each Vds of the sweep, and
    linearly between Vds levels.
    """

    def __init__(self, vgs, vds, current):
        self.levels = np.unique(np.round(vds, 6))
        self.curves = []
        for level in self.levels:
            pick = np.abs(vds - level) < 1e-6
            order = np.argsort(vgs[pick])
            x = vgs[pick][order]
            y = np.log(np.maximum(current[pick][order], 1e-15))
            keep = np.concatenate(([True], np.diff(x) > 1e-7))
            self.curves.append(PchipInterpolator(x[keep], np.maximum.accumulate(y[keep])))

    def current(self, vgs, vds):
        vgs, vds = np.broadcast_arrays(np.asarray(vgs, float), np.asarray(vds, float))
        x = np.clip(vds, self.levels[0], self.levels[-1])
        upper = np.clip(np.searchsorted(self.levels, x), 1, len(self.levels) - 1)
        weight = (x - self.levels[upper - 1]) / (self.levels[upper] - self.levels[upper - 1])
        result = np.empty(vgs.shape)
        for j in np.unique(upper):
            pick = upper == j
            low, high = self.curves[j - 1], self.curves[j]
            g_low = np.clip(vgs[pick], low.x[0], low.x[-1])
            g_high = np.clip(vgs[pick], high.x[0], high.x[-1])
            w = weight[pick]
            result[pick] = (1 - w) * low(g_low) + w * high(g_high)
        return np.exp(result)


# ---- floating buffers ---------------------------------------------------------
def surface_terms(x, level):
    """Terms of a buffer's law: powers of its input and a tilt with the output level."""
    return np.stack([np.ones_like(x), x, x ** 2, x ** 3, x ** 4, x ** 5, level, x * level], axis=-1)


def fit_surface(x, level, y):
    coefficients, *_ = np.linalg.lstsq(surface_terms(x, level), y, rcond=None)
    return coefficients


def surface(coefficients, x, level):
    return surface_terms(np.asarray(x, float), np.asarray(level, float)) @ coefficients


class Stage:
    """The totem pole with its two replica-biased floating buffers.

    With delta = r - out and the output level out:
      upper gate  gh - out = delta + Vrep(delta) + Bhi(delta) + Rk Ik
      lower gate  gl       = Vrepl(-delta) + Blo(-delta)
      output      I = Ihi(gh - out, vdd - out) - Ilo(gl, out)
    Bhi and Blo are the buffers' laws (gain Av near zero, bending at large
    inputs). Vrep and Vrepl are the replicas' Vgs, which move with the summer
    current each replica takes, so they too follow the buffer's input. Each is a
    polynomial in its input with a tilt in the output level. Rk is node K's
    transresistance, through which the cross-current loop's Ik moves mhi's gate.
    """

    def __init__(self, sweep, vdd, rk):
        out, r, gh, rep, gl, repl, ihi, iout = (sweep[k] for k in
                                                ("out", "r", "gh", "rep", "gl", "repl", "ihi", "iout"))
        self.vdd = vdd
        self.vmid = vdd / 2
        self.rk = rk
        delta = r - out
        level = out - self.vmid
        useful = np.abs(iout) < 0.1
        self.upper_gain = fit_surface(delta[useful], level[useful], (gh - rep)[useful])
        self.upper_replica = fit_surface(delta[useful], level[useful], (rep - r)[useful])
        live = useful & (gl > 0.2)
        self.lower_gain = fit_surface(-delta[live], level[live], (gl - repl)[live])
        self.lower_replica = fit_surface(-delta[live], level[live], repl[live])
        self.gl_floor = float(np.min(gl))
        ilo = ihi - iout
        self.upper = Device(gh - out, vdd - out, ihi)
        self.lower = Device(gl, out, ilo)

        # sense ratio where the clip leaves it alone
        quiet = (ilo > 1e-4) & (ilo < 1e-3)
        self.sense = float(np.median(sweep["isns"][quiet] / ilo[quiet]))

    def gates(self, delta, out, ik=0.0):
        level = out - self.vmid
        g = surface(self.upper_gain, delta, level) + self.rk * ik
        vgs_hi = delta + surface(self.upper_replica, delta, level) + g
        h = surface(self.lower_gain, -delta, level)
        gl = np.maximum(surface(self.lower_replica, -delta, level) + h, self.gl_floor)
        return vgs_hi, gl

    def currents(self, delta, out, ik=0.0):
        vgs_hi, gl = self.gates(delta, out, ik)
        return self.upper.current(vgs_hi, self.vdd - out), self.lower.current(gl, out)

    def output(self, delta, out, ik=0.0):
        ihi, ilo = self.currents(delta, out, ik)
        return ihi - ilo

    def delta_for(self, current, out, ik=0.0):
        """r - out that makes the stage deliver current at level out (bisection)."""
        current, out = np.broadcast_arrays(np.asarray(current, float), np.asarray(out, float))
        low = np.full(current.shape, -0.4)
        high = np.full(current.shape, 0.6)
        for _ in range(48):
            mid = (low + high) / 2
            above = self.output(mid, out, ik) > current
            high = np.where(above, mid, high)
            low = np.where(above, low, mid)
        delta = (low + high) / 2
        if np.any(delta < -0.399) or np.any(delta > 0.599):
            raise ValueError("the stage's law does not reach the asked current")
        return delta


# ---- cross-current loop -------------------------------------------------------
class CrossLoop:
    """xsense: Ik = Iauth tanh((Ix - <Isns>) / Iw) + Ioff, with Isns clipped at Iclip.

    <Isns> is the average that xsense's slow low-pass takes. At rest it is
    K Iq. Under a symmetric excitation the sense current is clipped over the
    sink half and zero over the source half, so <Isns> = Iclip / 2; the
    crossings hold a few percent of the cycle, and the loop's gain through
    them is too small to set its state, so they are left out.
    """

    def __init__(self, isns, ik, v1):
        self.clip = float(isns[np.argmax(v1)])
        live = isns < 0.95 * self.clip

        def residual(p):
            return p[0] * np.tanh((p[1] - isns[live]) / p[2]) + p[3] - ik[live]

        fit = least_squares(residual, [2.4e-6, 22.5e-6, 5e-6, 0.0],
                            x_scale=[1e-6, 1e-6, 1e-6, 1e-7])
        self.authority, self.ix, self.width, self.offset = fit.x
        self.fit_error = float(np.max(np.abs(residual(fit.x))))

    def injection(self, isns_average):
        return self.authority * np.tanh((self.ix - isns_average) / self.width) + self.offset

    def driven(self):
        return self.injection(self.clip / 2)

    def input_offset(self, ik, isns):
        """The sense offset that moves the law's output to ik at isns (a sample's own offset)."""
        share = np.clip((ik - self.offset) / self.authority, -0.999, 0.999)
        return float(self.ix - self.width * np.arctanh(share) - isns)


def quiescent(stage, loop, ik=None):
    """Iq and Ik at rest, with the loop closed unless Ik is given."""
    def iq_at(injection):
        delta = stage.delta_for(0.0, stage.vmid, injection)
        return float(stage.currents(delta, stage.vmid, injection)[0])

    if ik is not None:
        return iq_at(ik), ik
    limit = abs(loop.authority) + abs(loop.offset) + 1e-7
    ik = brentq(lambda x: x - loop.injection(stage.sense * iq_at(x)), -limit, limit, xtol=1e-12)
    return iq_at(ik), ik


# ---- outer loop ---------------------------------------------------------------
def fit_response(frequency, response, poles, zeros):
    """A gain k (1 + s/z...) / (1 + s/p...) fitted to a measured response, as a control.tf.

    Poles and zeros are real and in the left half plane, fitted as log frequencies.
    """
    s = 2j * np.pi * frequency

    def corners(p):
        return np.exp(p[1:1 + poles]), np.exp(p[1 + poles:])

    def model(p):
        pole, zero = corners(p)
        value = p[0] * np.ones_like(s)
        for corner in pole:
            value = value / (1 + s / (2 * np.pi * corner))
        for corner in zero:
            value = value * (1 + s / (2 * np.pi * corner))
        return value

    def residual(p):
        error = np.log(model(p) / response)
        return np.concatenate([error.real, np.angle(np.exp(1j * error.imag))])

    band = np.log(frequency[[0, -1]])
    best = None
    for shift in np.linspace(-0.3, 0.3, 5):
        start = [abs(response[0])]
        start += list(np.linspace(*band, poles + 2)[1:-1] + shift)
        start += list(np.linspace(*band, zeros + 2)[1:-1] - shift)
        fit = least_squares(residual, start, x_scale=[abs(response[0])] + [1.0] * (poles + zeros))
        if best is None or fit.cost < best.cost:
            best = fit
    pole, zero = corners(best.x)
    numerator, denominator = np.array([best.x[0]]), np.array([1.0])
    for corner in pole:
        denominator = np.polymul(denominator, [1 / (2 * np.pi * corner), 1])
    for corner in zero:
        numerator = np.polymul(numerator, [1 / (2 * np.pi * corner), 1])
    return control.tf(numerator, denominator), float(np.sqrt(np.mean(best.fun ** 2)))


class OuterLoop:
    """Core gain A(s) = r / (inp - inn) and the stage's G(s) = out / r, each fitted.

    T = A G is the follower's loop gain at rest. Distortion made in the stage is
    reduced by 1 + A at each harmonic, since the stage's law already holds G.
    The fits take 100 Hz to 20 MHz: the harmonics and the crossover lie there.
    """

    BAND = (100.0, 20e6)

    def __init__(self, frequency, core, stage):
        pick = (frequency >= self.BAND[0]) & (frequency <= self.BAND[1])
        self.core, self.core_error = fit_response(frequency[pick], core[pick], poles=3, zeros=1)
        self.stage, self.stage_error = fit_response(frequency[pick], stage[pick], poles=2, zeros=1)
        self.loop = self.core * self.stage

    def core_gain(self, frequency):
        return np.asarray(self.core(2j * np.pi * np.asarray(frequency, float)))

    def loop_gain(self, frequency):
        return np.asarray(self.loop(2j * np.pi * np.asarray(frequency, float)))

    def margins(self):
        _, pm, _, _, crossover, _ = control.stability_margins(self.loop, returnall=False)
        return pm, crossover / (2 * np.pi)


# ---- distortion ---------------------------------------------------------------
def drive(stage, outer, loop, amplitude, frequency, ik=None, count=HARMONICS, iterations=40):
    """Coil current under a sine asking amplitude (A peak) at frequency, by harmonic balance.

    The stage's law gives r - out along the cycle; each harmonic k of it
    reaches out divided by 1 + A(jkw), and the coil turns out into current.
    Unless Ik is given, the cross-current loop holds its driven state.
    Returns the coil current's harmonics 1..count, Ik, and the smaller
    device's largest current over the cycle.
    """
    n = np.arange(SAMPLES // 2 + 1)
    impedance = coil_impedance(np.maximum(n, 1) * frequency)
    gain = outer.core_gain(np.maximum(n, 1) * frequency)
    spectrum = np.zeros(SAMPLES // 2 + 1, complex)
    spectrum[1] = -1j * amplitude * SAMPLES / 2
    injection = loop.driven() if ik is None else ik

    for _ in range(iterations):
        current = np.fft.irfft(spectrum, SAMPLES)
        out = stage.vmid + np.fft.irfft(spectrum * impedance, SAMPLES)
        delta = stage.delta_for(current, out, injection)
        harmonics = np.fft.rfft(delta)
        update = np.zeros_like(spectrum)
        update[1] = spectrum[1]
        update[2:] = -harmonics[2:] / (1 + gain[2:]) / impedance[2:]
        settled = np.max(np.abs(update - spectrum)) < 1e-9 * SAMPLES
        spectrum = update
        if settled:
            break
    else:
        raise ValueError(f"the harmonic balance did not settle at {frequency:g} Hz")

    ihi, ilo = stage.currents(delta, out, injection)
    return spectrum[1:count + 1] * 2 / SAMPLES, injection, smaller_peak(ihi, ilo)


def smaller_peak(ihi, ilo):
    """The largest current of whichever device carries less, over the cycle."""
    return float(np.max(np.minimum(ihi, ilo)))


def thd_pct(stage, outer, loop, amplitude, frequency):
    harmonics, _, _ = drive(stage, outer, loop, amplitude, frequency)
    return 100 * thd(harmonics)


# ---- quiescent spread ---------------------------------------------------------
def closed_loop_iq(stage, loop, iq_open, sense, sense_offset):
    """One sample's Iq with the loop closed, from its open-loop Iq, sense ratio and sense offset.

    The sample keeps the nominal stage's sensitivity of Iq to Ik.
    """
    nominal_open = quiescent(stage, loop, ik=0.0)[0]
    limit = abs(loop.authority) + abs(loop.offset) + 1e-7

    def iq_at(ik):
        return iq_open * quiescent(stage, loop, ik=ik)[0] / nominal_open

    ik = brentq(lambda x: x - loop.injection(sense * iq_at(x) + sense_offset), -limit, limit, xtol=1e-12)
    return iq_at(ik)


def three_sigma(samples):
    """Mean minus and plus three sample sigmas."""
    samples = np.asarray(samples, float)
    if samples.size < 2 or not np.all(np.isfinite(samples)):
        raise ValueError("a spread needs two or more finite samples")
    mean, sigma = np.mean(samples), np.std(samples, ddof=1)
    return float(mean - 3 * sigma), float(mean + 3 * sigma)


def worst_offset(samples):
    """The offset bound of either sign: the larger magnitude of mean -+ 3 sigma."""
    low, high = three_sigma(samples)
    return max(abs(low), abs(high))


def noise_uv(frequency, density, low=1e3, high=1e6):
    """rms noise in low..high from a density in V/sqrt(Hz), in uV."""
    pick = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(pick) < 2:
        raise ValueError("the noise spectrum does not cover the band")
    return float(np.sqrt(np.trapezoid(density[pick] ** 2, frequency[pick])) * 1e6)

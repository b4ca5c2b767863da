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
BRIDGE_COIL_R = 20.0
BRIDGE_COIL_L = 20e-6
HARMONICS = 10
SAMPLES = 512


def coil_impedance(frequency, resistance=COIL_R, inductance=COIL_L):
    return resistance + 2j * np.pi * frequency * inductance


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


class Span:
    """The range of a buffer's input that its fit saw, at each output level."""

    def __init__(self, x, level):
        self.levels = np.unique(np.round(level, 6))
        rows = [np.abs(level - value) < 1e-6 for value in self.levels]
        self.lowest = np.array([np.min(x[row]) for row in rows])
        self.highest = np.array([np.max(x[row]) for row in rows])

    def clip(self, x, level):
        return np.clip(x, np.interp(level, self.levels, self.lowest), np.interp(level, self.levels, self.highest))


class Stage:
    """The totem pole with its two replica-biased floating buffers.

    With delta = r - out and the output level out:
      upper gate  gh - out = delta + Vrep(delta) + Bhi(delta) + Rk Ik
      lower gate  gl       = Vrepl(-delta) + Blo(-delta)
      output      I = Ihi(gh - out, vdd - out) - Ilo(gl, out)
    Bhi and Blo are the buffers' laws (gain Av near zero, bending at large
    inputs). Vrep and Vrepl are the replicas' Vgs, which move with the summer
    current each replica takes, so they too follow the buffer's input. Each is a
    polynomial in its input with a tilt in the output level, held at the edge of
    the inputs it was fitted on at each level: beyond them the polynomial bends
    back and would turn a device that is off on again. Rk is node K's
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
        self.upper_span = Span(delta[useful], level[useful])
        live = useful & (gl > 0.2)
        self.lower_gain = fit_surface(-delta[live], level[live], (gl - repl)[live])
        self.lower_replica = fit_surface(-delta[live], level[live], repl[live])
        self.lower_span = Span(-delta[live], level[live])
        self.gl_floor = float(np.min(gl))
        ilo = ihi - iout
        self.upper = Device(gh - out, vdd - out, ihi)
        self.lower = Device(gl, out, ilo)

        # sense ratio where the clip leaves it alone
        quiet = (ilo > 1e-4) & (ilo < 1e-3)
        self.sense = float(np.median(sweep["isns"][quiet] / ilo[quiet]))

    def gates(self, delta, out, ik=0.0):
        level = out - self.vmid
        upper = self.upper_span.clip(delta, level)
        g = surface(self.upper_gain, upper, level) + self.rk * ik
        vgs_hi = delta + surface(self.upper_replica, upper, level) + g
        lower = self.lower_span.clip(-delta, level)
        h = surface(self.lower_gain, lower, level)
        gl = np.maximum(surface(self.lower_replica, lower, level) + h, self.gl_floor)
        return vgs_hi, gl

    def currents(self, delta, out, ik=0.0):
        vgs_hi, gl = self.gates(delta, out, ik)
        return self.upper.current(vgs_hi, self.vdd - out), self.lower.current(gl, out)

    def output(self, delta, out, ik=0.0):
        ihi, ilo = self.currents(delta, out, ik)
        return ihi - ilo

    def delta_for(self, current, out, ik=0.0):
        """r - out that makes the stage deliver current at level out.

        Bisection over -0.4..0.6 V first, because outside its sweep the fitted
        law can bend back. Once the bracket is 4 mV wide, regula falsi with the
        Illinois step closes it in a few steps where bisection took 40 more.
        """
        current, out = np.broadcast_arrays(np.asarray(current, float), np.asarray(out, float))
        low = np.full(current.shape, -0.4)
        high = np.full(current.shape, 0.6)
        below = np.full(current.shape, np.nan)
        above = np.full(current.shape, np.nan)
        for _ in range(8):
            mid = (low + high) / 2
            error = self.output(mid, out, ik) - current
            rising = error > 0
            low, below = np.where(rising, low, mid), np.where(rising, below, error)
            high, above = np.where(rising, mid, high), np.where(rising, error, above)
        if np.any(np.isnan(below) | np.isnan(above)):
            raise ValueError("the stage's law does not reach the asked current")

        kept = np.zeros(current.shape)
        for _ in range(60):
            delta = high - above * (high - low) / (above - below)
            error = self.output(delta, out, ik) - current
            rising = error > 0
            # Illinois: an end kept twice in a row has its error halved
            below = np.where(rising, np.where(kept < 0, below / 2, below), error)
            above = np.where(rising, error, np.where(kept > 0, above / 2, above))
            low = np.where(rising, low, delta)
            high = np.where(rising, delta, high)
            kept = np.where(rising, -1.0, 1.0)
            if np.all((high - low < 1e-13) | (error == 0)):
                return delta
        raise ValueError("the stage's law did not settle")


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


# ---- bridge -------------------------------------------------------------------
class Side:
    """One driver of the bridge: the fitted blocks with a sample's own mismatch.

    Under drive node K carries the loop's driven injection, moved by the
    sample's sense offset, plus stage_offset, the injection that moves the
    nominal stage's open-loop Iq as far as the sample's own stage moves it.
    input_offset is core_amp's, which the follower passes to out. Each figure
    may be a column, one row a bridge.
    """

    def __init__(self, stage, outer, loop, stage_offset=0.0, sense_offset=0.0, input_offset=0.0):
        self.stage = stage
        self.outer = outer
        self.injection = loop.injection(loop.clip / 2 + np.asarray(sense_offset, float)) + stage_offset
        self.input_offset = np.asarray(input_offset, float)

    def law(self, current, out):
        return self.stage.delta_for(current, out, self.injection)


def stage_offset(stage, loop, ratio):
    """The injection at K that moves the nominal stage's open-loop Iq by ratio."""
    nominal = quiescent(stage, loop, ik=0.0)[0]
    return brentq(lambda x: quiescent(stage, loop, ik=x)[0] - ratio * nominal, -8e-6, 8e-6, xtol=1e-13)


def bridge_drive(side_a, side_b, amplitude, frequency, count=HARMONICS, iterations=40):
    """Coil current of the bridge under a sine asking amplitude (A peak), by harmonic balance.

    Each side is a follower, out = G (inp + Vos) - d / (1 + A) with
    G = A / (1 + A), and d = r - out is its stage's law at the current it
    delivers. A delivers the coil current i, and B takes it back:
      outA = vmid + G (+v/2 + VosA) - dA / (1 + A),   dA = lawA(+i, outA)
      outB = vmid + G (-v/2 + VosB) - dB / (1 + A),   dB = lawB(-i, outB)
      Z i  = outA - outB
    The fundamental of i is held at the asked amplitude, which sets v; every
    other harmonic, DC included, is what the two laws leave. With matched
    sides dB is dA half a cycle later, so the even harmonics of dA - dB
    cancel and the odd ones double. Returns the coil current's harmonics
    1..count, its DC part and v (V peak, complex), a row a bridge where the
    sides hold columns.
    """
    n = np.arange(SAMPLES // 2 + 1)
    impedance = coil_impedance(n * frequency, BRIDGE_COIL_R, BRIDGE_COIL_L)
    gain_a = side_a.outer.core_gain(n * frequency)
    gain_b = side_b.outer.core_gain(n * frequency)
    follow_a, follow_b = gain_a / (1 + gain_a), gain_b / (1 + gain_b)
    dc, fundamental = (n == 0) * float(SAMPLES), (n == 1) * 1.0
    asked = -1j * amplitude * SAMPLES / 2
    vmid = side_a.stage.vmid

    def outputs(law_a, law_b):
        """The spectra of outA - vmid and outB - vmid, and v set for the asked fundamental."""
        v = ((impedance[1] * asked + law_a[..., 1:2] / (1 + gain_a[1]) - law_b[..., 1:2] / (1 + gain_b[1]))
             / ((follow_a[1] + follow_b[1]) / 2))
        out_a = follow_a * (v / 2 * fundamental + side_a.input_offset * dc) - law_a / (1 + gain_a)
        out_b = follow_b * (-v / 2 * fundamental + side_b.input_offset * dc) - law_b / (1 + gain_b)
        return out_a, out_b, v

    out_a, out_b, v = outputs(np.zeros(n.shape, complex), np.zeros(n.shape, complex))
    current = (out_a - out_b) / impedance
    for _ in range(iterations):
        wave = np.fft.irfft(current, SAMPLES)
        law_a = np.fft.rfft(side_a.law(wave, vmid + np.fft.irfft(out_a, SAMPLES)))
        law_b = np.fft.rfft(side_b.law(-wave, vmid + np.fft.irfft(out_b, SAMPLES)))
        out_a, out_b, v = outputs(law_a, law_b)
        update = (out_a - out_b) / impedance
        settled = np.max(np.abs(update - current)) < 1e-9 * SAMPLES
        current = update
        if settled:
            break
    else:
        raise ValueError(f"the bridge's harmonic balance did not settle at {frequency:g} Hz")

    return current[..., 1:count + 1] * 2 / SAMPLES, current[..., 0].real / SAMPLES, v[..., 0] * 2 / SAMPLES


def bridge_thd_pct(side_a, side_b, amplitude, frequency):
    """THD of the coil current in percent, a value a bridge where the sides hold columns."""
    lines, _, _ = bridge_drive(side_a, side_b, amplitude, frequency)
    if lines.ndim == 1:
        return 100 * thd(lines)
    return np.array([100 * thd(row) for row in lines])


def worst_bridge_thd_pct(stage, outer, loop, mismatch, amplitude, frequency):
    """The largest bridge THD over every pair of two different samples, and that pair.

    mismatch holds a row a sample: its stage offset, sense offset and input
    offset, as Side takes them. Swapping the sides mirrors the coil current,
    which keeps its THD, so each pair is taken once.
    """
    mismatch = np.asarray(mismatch, float)
    if mismatch.ndim != 2 or mismatch.shape[0] < 2 or mismatch.shape[1] != 3 or not np.all(np.isfinite(mismatch)):
        raise ValueError("the bridge's spread needs two or more samples of three finite offsets")
    first, second = np.triu_indices(mismatch.shape[0], k=1)
    side_a = Side(stage, outer, loop, *mismatch[first].T[:, :, None])
    side_b = Side(stage, outer, loop, *mismatch[second].T[:, :, None])
    values = bridge_thd_pct(side_a, side_b, amplitude, frequency)
    worst = int(np.argmax(values))
    return float(values[worst]), (int(first[worst]), int(second[worst]))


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

# ============================================================================
# measure.py    Harmonics, supply power and compression from transients
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from .waveform import WaveformError

MIN_POINTS        = 16
SETTLE_POUT_DB    = 0.05
SETTLE_CURRENT_PC = 0.5
COMPRESSION_DB    = 1.0
FIRST_STEP_MARGIN = 20.0
STRADDLE_SPAN_DB  = 2.0
CM_FRACTION       = 0.1
RESOLUTION        = 1e-8


# ----------------------------------------------------------------------------
# Window of whole cycles
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Window:
    begin: float
    f0: float
    cycles: int

    @property
    def period(self):
        return 1.0 / self.f0

    @property
    def end(self):
        return self.begin + self.cycles * self.period

    def halves(self):
        if self.cycles < 2 or self.cycles % 2:
            raise WaveformError(f"window of {self.cycles} cycles cannot be halved "
                                "into whole cycles")
        half = self.cycles // 2
        return (Window(self.begin, self.f0, half),
                Window(self.begin + half * self.period, self.f0, half))


def last_cycles(time, f0, cycles, tstart):
    """The last `cycles` whole periods of f0 that end at the last sample."""
    if f0 <= 0:
        raise WaveformError(f"f0 must be positive, got {f0:g}")
    if cycles != int(cycles) or cycles < 1:
        raise WaveformError(f"cycles must be a positive whole number, got {cycles:g}")
    cycles = int(cycles)

    begin = time[-1] - cycles / f0
    if begin < tstart:
        raise WaveformError(f"window of {cycles} cycles begins at {begin:.6g} s, "
                            f"before tstart {tstart:.6g} s")
    if begin < time[0]:
        raise WaveformError(f"window begins at {begin:.6g} s, before the first sample")
    return Window(begin, f0, cycles)


# ----------------------------------------------------------------------------
# Fourier coefficients over the window
# ----------------------------------------------------------------------------
def window_samples(time, values, window):
    """Samples inside the window, with its two edges linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = (time > window.begin) & (time < window.end)
    edges = np.interp([window.begin, window.end], time, values)
    return (np.concatenate(([window.begin], time[inside], [window.end])),
            np.concatenate((edges[:1], values[inside], edges[1:])))


def phasor(time, values, window, harmonic=1):
    """Complex peak amplitude of `values` at harmonic * f0 over the window."""
    # The integral runs by the trapezoidal rule over the simulator's own
    # time points, so the uneven ngspice step needs no resampling. Linear
    # interpolation onto a uniform grid was not used because it attenuates
    # harmonic k by about (pi k f0 h)^2 / 3 at a step h (0.04 dB at the
    # fundamental with a 20 ps step).
    if harmonic != int(harmonic) or harmonic < 1:
        raise WaveformError(f"harmonic {harmonic} must be a positive whole number")
    sample_time, samples = window_samples(time, values, window)

    # coarse steps are refused rather than measured
    longest = float(np.max(np.diff(sample_time)))
    limit = window.period / (MIN_POINTS * harmonic)
    if longest > limit:
        raise WaveformError(f"time step {longest:.3g} s in the window is too coarse for "
                            f"harmonic {harmonic} (limit {limit:.3g} s)")

    omega = 2.0 * np.pi * harmonic * window.f0
    kernel = np.exp(-1j * omega * (sample_time - window.begin))
    return 2.0 * np.trapezoid(samples * kernel, sample_time) / (window.cycles * window.period)


def amplitude(time, values, window, harmonic=1):
    return float(abs(phasor(time, values, window, harmonic)))


def mean(time, values, window):
    sample_time, samples = window_samples(time, values, window)
    return float(np.trapezoid(samples, sample_time) / (window.cycles * window.period))


# ----------------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------------
def sine_power(peak, resistance):
    """Power of a sine of the given peak voltage into a resistor."""
    return peak * peak / (2.0 * resistance)


def available_power(peak, rsource):
    """Available power of a differential open-circuit sine of the given peak
    voltage behind one rsource in each leg."""
    return peak ** 2 / (8.0 * 2.0 * rsource)


def dbm(power):
    if not power > 0:
        raise WaveformError(f"power {power:.6g} W has no value in dBm")
    return 10.0 * math.log10(power / 1e-3)


def db_ratio(numerator, denominator):
    if not (numerator > 0 and denominator > 0):
        raise WaveformError(f"ratio {numerator:.6g} / {denominator:.6g} has no value in dB")
    return 10.0 * math.log10(numerator / denominator)


@dataclass(frozen=True)
class Supply:
    current: float
    power: float


def supply(time, voltage, branch_current, window, name="supply"):
    """Mean delivered current and DC power of a bench voltage source."""
    # ngspice gives a source that delivers current a negative branch current
    delivered = -np.asarray(branch_current)
    current = mean(time, delivered, window)
    if current <= 0:
        raise WaveformError(f"{name}: mean delivered current {current:.6g} A is not positive "
                            "(inverted current sign?)")
    power = mean(time, np.asarray(voltage) * delivered, window)
    if power <= 0:
        raise WaveformError(f"{name}: mean delivered power {power:.6g} W is not positive")
    return Supply(current, power)


def delivered_power(time, source, node, resistance, window):
    """Mean power delivered into `node` from an ideal source behind a resistor."""
    source = np.asarray(source)
    node = np.asarray(node)
    return mean(time, node * (source - node) / resistance, window)


# ----------------------------------------------------------------------------
# Settled window
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Settling:
    pout_db: float
    current_pct: float


@dataclass(frozen=True)
class Drift:
    pout_db: float
    current_pct: float


def window_drift(time, out, branch_current, window, rload):
    """Second window half against the first, in fundamental output power (dB)
    and in mean delivered supply current (% of their mean), with sign."""
    first, second = window.halves()

    powers = [sine_power(amplitude(time, out, half), rload) for half in (first, second)]
    if min(powers) <= 0:
        raise WaveformError("no output at f0 in one half of the window")

    currents = [mean(time, -np.asarray(branch_current), half) for half in (first, second)]
    average = 0.5 * (currents[0] + currents[1])
    if average <= 0:
        raise WaveformError(f"mean delivered current {average:.6g} A is not positive")
    return Drift(db_ratio(powers[1], powers[0]), 100.0 * (currents[1] - currents[0]) / average)


def settling(time, out, branch_current, window, rload):
    """Disagreement of the two window halves in fundamental output power
    and in mean delivered supply current, refused beyond its limit."""
    drift = window_drift(time, out, branch_current, window, rload)
    pout_db = abs(drift.pout_db)
    current_pct = abs(drift.current_pct)

    if pout_db > SETTLE_POUT_DB:
        raise WaveformError(f"not settled: output power of the window halves differs by "
                            f"{pout_db:.3g} dB (limit {SETTLE_POUT_DB} dB)")
    if current_pct > SETTLE_CURRENT_PC:
        raise WaveformError(f"not settled: supply current of the window halves differs by "
                            f"{current_pct:.3g} % (limit {SETTLE_CURRENT_PC} %)")
    return Settling(pout_db, current_pct)


# ----------------------------------------------------------------------------
# Drain balance
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Balance:
    minimum: float
    imbalance_pct: float


def balance(first, second):
    """Smaller of two amplitudes and their difference over their mean."""
    average = 0.5 * (first + second)
    if not average > 0:
        raise WaveformError("drain amplitudes are zero")
    return Balance(min(first, second), 100.0 * abs(first - second) / average)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Compression:
    op1db_dbm: float
    ip1db_dbm: float
    gain_ss_db: float
    gain_expansion_db: float


def compression(pin_dbm, pout_dbm):
    """Input and output 1 dB compression points of a drive sweep.

    Steps are sorted by input power. The lowest step gives the small-signal
    gain and must lie FIRST_STEP_MARGIN below the input 1 dB point. The
    point is interpolated linearly in dB between the first pair of steps
    that straddles a COMPRESSION_DB gain drop."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    if pin.shape != pout.shape or pin.ndim != 1:
        raise WaveformError("input and output power lists differ in length")
    if pin.size < 2:
        raise WaveformError("a compression sweep needs at least two steps")
    if not (np.all(np.isfinite(pin)) and np.all(np.isfinite(pout))):
        raise WaveformError("compression sweep holds a non-finite power")

    order = np.argsort(pin, kind="stable")
    pin = pin[order]
    pout = pout[order]
    if np.any(np.diff(pin) <= 0):
        raise WaveformError("two steps of the sweep have the same input power")

    gain = pout - pin
    gain_ss = gain[0]
    drop = gain_ss - gain

    straddles = np.nonzero((drop[:-1] < COMPRESSION_DB) & (drop[1:] >= COMPRESSION_DB))[0]
    if straddles.size == 0:
        raise WaveformError(f"sweep never straddles a {COMPRESSION_DB:g} dB gain drop "
                            f"(largest drop {drop.max():.3g} dB)")
    low = straddles[0]
    high = low + 1
    span = pin[high] - pin[low]
    if span > STRADDLE_SPAN_DB:
        raise WaveformError(f"steps straddling compression are {span:.3g} dB apart "
                            f"(limit {STRADDLE_SPAN_DB:g} dB)")

    fraction = (COMPRESSION_DB - drop[low]) / (drop[high] - drop[low])
    ip1db = pin[low] + fraction * span
    op1db = pout[low] + fraction * (pout[high] - pout[low])

    if pin[0] > ip1db - FIRST_STEP_MARGIN:
        raise WaveformError(f"lowest step at {pin[0]:.3g} dBm is less than "
                            f"{FIRST_STEP_MARGIN:g} dB below the input 1 dB point "
                            f"{ip1db:.3g} dBm")

    expansion = max(0.0, float(np.max(gain - gain_ss)))
    return Compression(float(op1db), float(ip1db), float(gain_ss), expansion)


# ----------------------------------------------------------------------------
# Common-mode kick
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Decay:
    time: float
    peak: float
    settled: float


def kick_decay(time, values, tkick):
    """Decay of a kicked node voltage back to its final value.

    The final value is the mean over the last CM_FRACTION of the record. The
    decay time runs from tkick to the last crossing of CM_FRACTION of the
    peak deviation."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    start = time[0]
    stop = time[-1]
    tail_begin = stop - CM_FRACTION * (stop - start)
    if not start <= tkick < tail_begin:
        raise WaveformError(f"tkick {tkick:.6g} s does not lie before the last "
                            f"{100 * CM_FRACTION:g} % of the record")

    tail = time >= tail_begin
    tail_time = np.concatenate(([tail_begin], time[tail]))
    tail_values = np.concatenate(([np.interp(tail_begin, time, values)], values[tail]))
    settled = float(np.trapezoid(tail_values, tail_time) / (stop - tail_begin))

    after = time >= tkick
    deviation = values - settled
    peak = float(np.max(np.abs(deviation[after])))

    # wrdata keeps 9 significant digits, so a smaller deviation is rounding
    if peak <= RESOLUTION * float(np.max(np.abs(values))):
        raise WaveformError("no deviation after the kick")
    threshold = CM_FRACTION * peak

    above = np.nonzero(after & (np.abs(deviation) > threshold))[0]
    last = int(above[-1])
    if last == time.size - 1 or time[last + 1] > tail_begin:
        raise WaveformError(f"deviation still above {100 * CM_FRACTION:g} % of its peak "
                            f"in the last {100 * CM_FRACTION:g} % of the record")

    # crossing of the signed deviation, so a zero crossing between the two
    # samples does not bend the interpolation
    sign = math.copysign(1.0, deviation[last])
    here = sign * deviation[last]
    there = sign * deviation[last + 1]
    crossing = time[last] + (here - threshold) / (here - there) * (time[last + 1] - time[last])
    return Decay(float(crossing - tkick), peak, settled)

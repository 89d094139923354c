# ============================================================================
# envelope.py    Cycle-by-cycle output envelope across a level step
# ============================================================================
import math
from dataclasses import dataclass

import numpy as np

from . import measure
from .waveform import WaveformError

SETTLE_BAND_DB = 0.2
LEAST_STEP_DB  = 0.5
EDGE_TOLERANCE = 1e-6


def _db(peak):
    if not peak > 0:
        raise WaveformError(f"envelope amplitude {peak:.6g} V has no value in dB")
    return 20.0 * math.log10(peak)


def _covers(time, begin, end, what):
    if begin < time[0] or end > time[-1] * (1 + EDGE_TOLERANCE):
        raise WaveformError(f"{what} from {begin:.6g} to {end:.6g} s lies outside the record "
                            f"({time[0]:.6g} to {time[-1]:.6g} s)")


def _cycles(time, f0, begin, end, what):
    """Windows of the whole carrier cycles from begin to end, inside the record."""
    count = int(math.floor((end - begin) * f0 * (1 + EDGE_TOLERANCE)))
    if count < 1:
        raise WaveformError(f"no whole cycle of {f0:.6g} Hz between {begin:.6g} and {end:.6g} s")
    _covers(time, begin, begin + count / f0, what)
    return [measure.Window(begin + index / f0, f0, 1) for index in range(count)]


# ----------------------------------------------------------------------------
# Envelope and levels
# ----------------------------------------------------------------------------
def cycle_envelope(time, values, f0, begin, end):
    """Fundamental amplitude in dB (peak volts) of each whole carrier cycle
    from begin to end, with the end time of each cycle."""
    windows = _cycles(time, f0, begin, end, "envelope")
    levels = [_db(measure.amplitude(time, values, window)) for window in windows]
    return np.array([window.end for window in windows]), np.array(levels)


def level_db(time, values, f0, end, cycles):
    """Fundamental amplitude in dB over `cycles` whole cycles ending at `end`."""
    window = measure.Window(end - cycles / f0, f0, cycles)
    _covers(time, window.begin, end, "level window")
    return _db(measure.amplitude(time, values, window))


def cycle_means(time, values, f0, begin, end):
    """Mean of each whole carrier cycle from begin to end."""
    windows = _cycles(time, f0, begin, end, "cycle means")
    return np.array([measure.mean(time, values, window) for window in windows])


@dataclass(frozen=True)
class _Span:
    begin: float
    end: float


def deviation(time, values, begin, end):
    """Largest distance of the samples from their mean between begin and end."""
    _covers(time, begin, end, "deviation window")
    window_time, samples = measure.window_samples(time, values, _Span(begin, end))
    average = np.trapezoid(samples, window_time) / (end - begin)
    return float(np.max(np.abs(samples - average)))


# ----------------------------------------------------------------------------
# One level step
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Step:
    before_db: float
    after_db: float
    excursion_db: float
    settle_time: float


def level_step(time, values, f0, edge, next_edge, rising, cycles):
    """Envelope of the step whose bit edge starts at `edge`.

    The old level is read from `cycles` whole cycles ending at the edge and
    the new one from as many ending at `next_edge`. The excursion is the
    largest amount by which a cycle's envelope after the edge lies above the
    higher level or below the lower one, and the settling time runs from the
    edge to the end of the last cycle outside SETTLE_BAND_DB of the new
    level."""
    if not next_edge - edge > cycles / f0:
        raise WaveformError(f"edges at {edge:.6g} and {next_edge:.6g} s leave no room for a "
                            f"level window of {cycles} cycles")
    time = np.asarray(time, dtype=float)
    before = level_db(time, values, f0, edge, cycles)
    after = level_db(time, values, f0, next_edge, cycles)

    # a step of the wrong sign or none at all is a swapped or missing edge
    change = after - before
    if rising and change < LEAST_STEP_DB:
        raise WaveformError(f"envelope moves by {change:+.3g} dB at the rising edge at "
                            f"{edge:.6g} s")
    if not rising and change > -LEAST_STEP_DB:
        raise WaveformError(f"envelope moves by {change:+.3g} dB at the falling edge at "
                            f"{edge:.6g} s")

    ends, envelope = cycle_envelope(time, values, f0, edge, next_edge)
    higher = max(before, after)
    lower = min(before, after)
    excursion = max(0.0, float(envelope.max()) - higher, lower - float(envelope.min()))

    outside = np.nonzero(np.abs(envelope - after) > SETTLE_BAND_DB)[0]
    settle = float(ends[outside[-1]] - edge) if outside.size else 0.0
    return Step(before, after, excursion, settle)

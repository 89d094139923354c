# ============================================================================
# make_level_step_cases.py    Generator of the level_step test cases
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

from make_cases import CASES, F0, PERIOD, RLOAD, meta_text, wrdata_text

POINTS = 20
LINE_ON_V = 0.942
VTB_V     = 0.9458

# Edges and end in carrier cycles, level windows of LEVEL_CYCLES
UP_CYCLE      = 10
DOWN_CYCLE    = 40
END_CYCLE     = 70
LEVEL_CYCLES  = 4

# Levels in dBm at the load. Each list gives the envelope of the cycles
# after an edge, in dB from the new level, and the new level holds after it.
RUNS = {
    "high": {
        "levels":   (17.0, 18.8),
        "bits":     6,
        "up":       [-1.8, -2.1, -1.0] + [0.45 * 0.9 ** index for index in range(13)],
        "down":     [1.8, 1.0],
        "vtb_mv":   [0.0, 0.0, -1.5, -1.5, -1.5, -0.75],
        "ripple_mv": (6.0, 4.0),
    },
    "low": {
        "levels":   (1.0, 3.0),
        "bits":     0,
        "up":       [-2.0] + [-0.6 * 0.8 ** index for index in range(20)],
        "down":     [2.0, -0.35, -0.15],
        "vtb_mv":   [0.0, -0.4],
        "ripple_mv": (5.0, 3.0),
    },
}

# Known answers: worst over the four steps and the two runs
EXCURSION_DB  = 0.45
SETTLE_CYCLES = 11
VTB_MOVE_MV   = 1.5
RIPPLE_MV     = 6.0

STEP_ANSWERS = {
    ("high", "up"):   (0.45, 11),
    ("high", "down"): (0.0, 2),
    ("low", "up"):    (0.0, 6),
    ("low", "down"):  (0.35, 2),
}


def peak_for_dbm(dbm):
    return math.sqrt(2.0 * RLOAD * 1e-3 * 10.0 ** (dbm / 10.0))


def cycle_envelope(run, swapped=False):
    """Output level in dBm of each carrier cycle of a run."""
    low, high = RUNS[run]["levels"]
    up, down = RUNS[run]["up"], RUNS[run]["down"]
    if swapped:
        low, high = high, low
    levels = np.full(END_CYCLE, low)
    levels[UP_CYCLE:DOWN_CYCLE] = high
    levels[UP_CYCLE:UP_CYCLE + len(up)] += up
    levels[DOWN_CYCLE:DOWN_CYCLE + len(down)] += down
    return levels


def run_columns(run, swapped=False):
    time = np.arange(END_CYCLE * POINTS + 1) * (PERIOD / POINTS)
    cycle = np.minimum((time * F0 + 1e-9).astype(int), END_CYCLE - 1)
    carrier = np.sin(2.0 * np.pi * F0 * time)
    second = np.cos(4.0 * np.pi * F0 * time)

    # output, whole cycles from zero crossing to zero crossing
    peaks = np.array([peak_for_dbm(level) for level in cycle_envelope(run, swapped)])
    out = peaks[cycle] * carrier

    # vtb, one offset a cycle from the up edge on, over a 2f ripple whose
    # cycle mean is zero
    offsets = np.zeros(END_CYCLE)
    moves = RUNS[run]["vtb_mv"]
    offsets[UP_CYCLE:UP_CYCLE + len(moves)] = moves
    vtb = VTB_V + 1e-3 * offsets[cycle] + 0.5e-3 * second

    # segment lines, the stepping bit's line moving in the cycle after each edge
    ripple_on, ripple_off = (1e-3 * value for value in RUNS[run]["ripple_mv"])
    step_bit = RUNS[run]["bits"] + 1
    lines = []
    for bit in range(8):
        if bit < step_bit:
            level = np.full(time.size, LINE_ON_V)
        elif bit == step_bit:
            level = LINE_ON_V * np.clip(np.interp(time * F0, [UP_CYCLE, UP_CYCLE + 1,
                                                              DOWN_CYCLE, DOWN_CYCLE + 1],
                                                  [0.0, 1.0, 1.0, 0.0]), 0.0, 1.0)
        else:
            level = np.zeros(time.size)
        ripple = np.where(level > 0.5 * LINE_ON_V, ripple_on, ripple_off)
        lines.append(level + ripple * second)

    names = ["time", "v(out)", "v(xdut.vtb)"] + [f"v(xdut.t{bit})" for bit in range(8)]
    return names, [time, out, vtb] + lines


def level_step_meta():
    return {
        "f0":     F0,
        "tup":    UP_CYCLE * PERIOD,
        "tdown":  DOWN_CYCLE * PERIOD,
        "tend":   END_CYCLE * PERIOD,
        "tbit":   0.5e-9,
        "cycles": LEVEL_CYCLES,
        "rload":  RLOAD,
    }


def level_step_cases():
    cases = {f"level_step_ok_{run}.dat": wrdata_text(*run_columns(run)) for run in RUNS}
    cases["level_step_ok.meta"] = meta_text(level_step_meta())
    return cases


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in level_step_cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else CASES)

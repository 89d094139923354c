# ============================================================================
# make_burst_cases.py    Generator of the burst test cases
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

from make_cases import CASES, F0, PERIOD, RLOAD, meta_text, wrdata_text

POINTS = 20

# Steps in carrier cycles: seg0 rises at FIRST_EDGE and each later bit
# STEP_CYCLES after the one before. Level 7 is read SETTLE_CYCLES after the
# last step, over LEVEL_CYCLES whole cycles.
FIRST_EDGE    = 10
STEP_CYCLES   = 12
SETTLE_CYCLES = 8
LEVEL_CYCLES  = 4
END_CYCLE     = FIRST_EDGE + 7 * STEP_CYCLES + SETTLE_CYCLES + 2

# Output in dBm before the first step and at levels 0 to 7, with unequal
# steps. The flat case repeats level 4 at level 5.
OFF_DBM    = -22.0
LEVEL_DBM  = (1.0, 4.5, 7.0, 10.0, 12.0, 15.0, 17.0, 19.5)
FLAT_LEVEL = 5
VPA_V      = 3.3
IPA_A      = 0.06


def peak_for_dbm(dbm):
    return math.sqrt(2.0 * RLOAD * 1e-3 * 10.0 ** (dbm / 10.0))


def edges():
    return [(FIRST_EDGE + bit * STEP_CYCLES) * PERIOD for bit in range(8)]


def cycle_levels(flat=False):
    """Output level in dBm of each carrier cycle."""
    levels = list(LEVEL_DBM)
    if flat:
        levels[FLAT_LEVEL] = levels[FLAT_LEVEL - 1]
    per_cycle = np.full(END_CYCLE, OFF_DBM)
    for bit, level in enumerate(levels):
        per_cycle[FIRST_EDGE + bit * STEP_CYCLES:] = level
    return per_cycle


def burst_columns(flat=False):
    time = np.arange(END_CYCLE * POINTS + 1) * (PERIOD / POINTS)
    cycle = np.minimum((time * F0 + 1e-9).astype(int), END_CYCLE - 1)
    peaks = np.array([peak_for_dbm(level) for level in cycle_levels(flat)])
    out = peaks[cycle] * np.sin(2.0 * np.pi * F0 * time)
    vpa = np.full(time.size, VPA_V)
    ipa = np.full(time.size, -IPA_A)
    return ["time", "v(out)", "v(vddpa)", "i(vpa)"], [time, out, vpa, ipa]


def burst_meta():
    meta = {
        "tstop":   END_CYCLE * PERIOD,
        "tsettle": SETTLE_CYCLES * PERIOD,
        "f0":      F0,
        "cycles":  LEVEL_CYCLES,
        "rload":   RLOAD,
    }
    meta.update({f"tstep{bit}": edge for bit, edge in enumerate(edges())})
    return meta


def burst_cases():
    return {
        "burst_ok.dat":   wrdata_text(*burst_columns()),
        "burst_flat.dat": wrdata_text(*burst_columns(flat=True)),
        "burst_ok.meta":  meta_text(burst_meta()),
    }


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in burst_cases().items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else CASES)

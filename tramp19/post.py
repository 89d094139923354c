# ============================================================================
# post.py    Figures of the tramp19 benches from their result files
# ============================================================================
import argparse
import cmath
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import envelope
from . import measure
from . import sparam
from .waveform import WaveformError, read_meta, read_waveform

TRANSIENT_KEYS = ("tstop", "tstart", "f0", "cycles", "rload", "rsource")


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def _positive(meta, *keys):
    for key in keys:
        if not meta[key] > 0:
            raise WaveformError(f"meta key {key} must be positive, got {meta[key]:g}")


def _whole(meta, key, least):
    value = meta[key]
    if value != int(value) or value < least:
        raise WaveformError(f"meta key {key} must be a whole number of at least {least}, "
                            f"got {value:g}")
    return int(value)


def _transient_meta(path, extra=()):
    meta = read_meta(path, TRANSIENT_KEYS + tuple(extra))
    _positive(meta, "tstop", "f0", "rload", "rsource")
    if meta["tstart"] < 0:
        raise WaveformError(f"meta key tstart must not be negative, got {meta['tstart']:g}")
    _whole(meta, "cycles", 2)
    return meta


def _input_power(time, wave, window, rsource):
    """Power delivered into both inputs from the source legs, checked positive."""
    pin = (measure.delivered_power(time, wave["v(sp)"], wave["v(inp)"], rsource, window)
           + measure.delivered_power(time, wave["v(sn)"], wave["v(inn)"], rsource, window))
    if pin <= 0:
        raise WaveformError(f"input power {pin:.6g} W is not positive (source and input swapped?)")
    return pin


# ----------------------------------------------------------------------------
# full
# ----------------------------------------------------------------------------
FULL_COLUMNS = ("v(out)", "v(vddpa)", "i(vpa)", "v(vdd)", "i(vcore)",
                "v(sp)", "v(inp)", "v(sn)", "v(inn)",
                "v(pa_dp)", "v(pa_dn)")


def post_full(folder):
    meta = _transient_meta(folder / "full.meta")
    wave = read_waveform(folder / "full.dat", FULL_COLUMNS, stop=meta["tstop"])
    time = wave["time"]
    window = measure.last_cycles(time, meta["f0"], meta["cycles"], meta["tstart"])
    rload = meta["rload"]
    rsource = meta["rsource"]

    # supplies
    pa = measure.supply(time, wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")
    core = measure.supply(time, wave["v(vdd)"], wave["i(vcore)"], window, "vcore")
    settle = measure.settling(time, wave["v(out)"], wave["i(vpa)"], window, rload)

    # output and input power
    out1 = measure.phasor(time, wave["v(out)"], window, 1)
    out2 = measure.phasor(time, wave["v(out)"], window, 2)
    out3 = measure.phasor(time, wave["v(out)"], window, 3)
    out4 = measure.phasor(time, wave["v(out)"], window, 4)
    pout = measure.sine_power(abs(out1), rload)
    pin = _input_power(time, wave, window, rsource)

    # drains
    drain_p = measure.amplitude(time, wave["v(pa_dp)"], window)
    drain_n = measure.amplitude(time, wave["v(pa_dn)"], window)
    drains = measure.balance(drain_p, drain_n)
    common = 0.5 * (wave["v(pa_dp)"] + wave["v(pa_dn)"])
    cm_swing = measure.amplitude(time, common, window)

    return [
        ("pout_dbm",            measure.dbm(pout)),
        ("pin_dbm",             measure.dbm(pin)),
        ("drain_eff_pct",       100.0 * pout / pa.power),
        ("pae_pct",             100.0 * (pout - pin) / (pa.power + core.power)),
        ("hd2_dbc",             measure.db_ratio(abs(out2) ** 2, abs(out1) ** 2)),
        ("hd3_dbc",             measure.db_ratio(abs(out3) ** 2, abs(out1) ** 2)),
        ("hd4_dbc",             measure.db_ratio(abs(out4) ** 2, abs(out1) ** 2)),
        ("idd_pa_ma",           1e3 * pa.current),
        ("idd_core_ma",         1e3 * core.current),
        ("drain_swing_p_v",     drain_p),
        ("drain_swing_n_v",     drain_n),
        ("drain_swing_min_v",   drains.minimum),
        ("drain_imbalance_pct", drains.imbalance_pct),
        ("cm_swing_v",          cm_swing),
        ("settle_pout_db",      settle.pout_db),
        ("settle_idd_pct",      settle.current_pct),
    ]


# ----------------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------------
COMPRESSION_COLUMNS = ("v(out)", "v(sp)", "v(inp)", "v(sn)", "v(inn)", "v(vddpa)", "i(vpa)")


def post_compression(folder):
    meta = _transient_meta(folder / "compression.meta", ("steps",))
    steps = _whole(meta, "steps", 2)
    rload = meta["rload"]
    rsource = meta["rsource"]

    pin_avs = []
    pout = []
    for step in range(1, steps + 1):
        path = folder / f"compression_{step}.dat"
        try:
            wave = read_waveform(path, COMPRESSION_COLUMNS, stop=meta["tstop"])
            time = wave["time"]
            window = measure.last_cycles(time, meta["f0"], meta["cycles"], meta["tstart"])
            measure.supply(time, wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")
            measure.settling(time, wave["v(out)"], wave["i(vpa)"], window, rload)

            # open-circuit source voltage behind 2 x rsource
            source = measure.amplitude(time, wave["v(sp)"] - wave["v(sn)"], window)
            pin_avs.append(measure.dbm(measure.available_power(source, rsource)))
            pout.append(measure.dbm(measure.sine_power(
                measure.amplitude(time, wave["v(out)"], window), rload)))
        except WaveformError as error:
            raise WaveformError(f"step {step}: {error}") from None

    result = measure.compression(pin_avs, pout)
    figures = [
        ("op1db_dbm",         result.op1db_dbm),
        ("ip1db_dbm",         result.ip1db_dbm),
        ("gain_ss_db",        result.gain_ss_db),
        ("gain_expansion_db", result.gain_expansion_db),
    ]
    for step, (pin_step, pout_step) in enumerate(zip(pin_avs, pout), start=1):
        figures += [
            (f"pin_avs_dbm_{step}", pin_step),
            (f"pout_dbm_{step}",    pout_step),
            (f"gain_db_{step}",     pout_step - pin_step),
        ]
    return figures


# ----------------------------------------------------------------------------
# sparam
# ----------------------------------------------------------------------------
def post_sparam(folder):
    meta = read_meta(folder / "sparam.meta", ("f0", "fmin", "fmax", "rsource", "rload"))
    _positive(meta, "f0", "fmin", "fmax")
    if not meta["fmin"] <= meta["f0"] <= meta["fmax"]:
        raise WaveformError("meta f0 lies outside fmin to fmax")

    # the ports' z0 comes from the conditions, the mixed-mode reference from sparam
    for key in ("rsource", "rload"):
        if abs(meta[key] - sparam.Z0_SINGLE) > 1e-9 * sparam.Z0_SINGLE:
            raise WaveformError(f"meta {key} of {meta[key]:g} ohm is not the "
                                f"{sparam.Z0_SINGLE:g} ohm port reference of the post")

    wave = read_waveform(folder / "sparam.dat", sparam.COLUMNS, scale="frequency")
    frequency = wave["frequency"]
    tolerance = 1e-6
    if (frequency[0] > meta["fmin"] * (1 + tolerance)
            or frequency[-1] < meta["fmax"] * (1 - tolerance)):
        raise WaveformError(f"sweep {frequency[0]:.6g} to {frequency[-1]:.6g} Hz does not "
                            f"cover {meta['fmin']:.6g} to {meta['fmax']:.6g} Hz")

    two_port = sparam.mixed_two_port(sparam.three_port(frequency, wave))
    at_f0 = sparam.at_frequency(frequency, two_port, meta["f0"])
    worst = sparam.stability(frequency, two_port)
    return [
        ("gain_db",    sparam.db20(at_f0[1, 0])),
        ("k_min",      worst.k_min),
        ("delta_max",  worst.delta_max),
        ("sdd11_db",   sparam.db20(at_f0[0, 0])),
        ("f_kmin_ghz", 1e-9 * worst.f_kmin),
    ]


# ----------------------------------------------------------------------------
# cm_kick
# ----------------------------------------------------------------------------
def post_cm_kick(folder):
    meta = read_meta(folder / "cm_kick.meta", ("tstop", "tkick"))
    _positive(meta, "tstop")
    wave = read_waveform(folder / "cm_kick.dat", ("v(pa_dp)", "v(pa_dn)"), stop=meta["tstop"])
    common = 0.5 * (wave["v(pa_dp)"] + wave["v(pa_dn)"])
    decay = measure.kick_decay(wave["time"], common, meta["tkick"])
    return [
        ("cm_decay_ns", 1e9 * decay.time),
        ("cm_peak_mv",  1e3 * decay.peak),
    ]


# ----------------------------------------------------------------------------
# checkpoints
# ----------------------------------------------------------------------------
CHECKPOINT_COLUMNS = ("v(out)", "v(sp)", "v(inp)", "v(sn)", "v(inn)",
                      "v(vddpa)", "i(vpa)", "v(vdd)", "i(vcore)")


def _phase_deg(ratio):
    phase = math.degrees(cmath.phase(ratio))
    return phase + 360.0 if phase <= -180.0 else phase


def _checkpoint(path, meta, step):
    wave = read_waveform(path, CHECKPOINT_COLUMNS, stop=meta["tstop"])
    time = wave["time"]
    window = measure.last_cycles(time, meta["f0"], meta["cycles"], meta["tstart"])
    rload = meta["rload"]
    rsource = meta["rsource"]

    # supplies
    pa = measure.supply(time, wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")
    core = measure.supply(time, wave["v(vdd)"], wave["i(vcore)"], window, "vcore")
    measure.settling(time, wave["v(out)"], wave["i(vpa)"], window, rload)

    # source, open-circuit behind 2 x rsource
    source = measure.phasor(time, wave["v(sp)"] - wave["v(sn)"], window, 1)
    pin_avs = measure.dbm(measure.available_power(abs(source), rsource))
    pin = _input_power(time, wave, window, rsource)

    # output
    out = measure.phasor(time, wave["v(out)"], window, 1)
    pout = measure.sine_power(abs(out), rload)
    pout_dbm = measure.dbm(pout)

    return [
        (f"pin_avs_dbm_{step}",   pin_avs),
        (f"pout_dbm_{step}",      pout_dbm),
        (f"gain_db_{step}",       pout_dbm - pin_avs),
        (f"phase_deg_{step}",     _phase_deg(out / source)),
        (f"drain_eff_pct_{step}", 100.0 * pout / pa.power),
        (f"pae_pct_{step}",       100.0 * (pout - pin) / (pa.power + core.power)),
        (f"idd_pa_ma_{step}",     1e3 * pa.current),
        (f"idd_core_ma_{step}",   1e3 * core.current),
    ]


def post_checkpoints(folder):
    meta = _transient_meta(folder / "checkpoints.meta", ("steps",))
    steps = _whole(meta, "steps", 1)
    figures = []
    for step in range(1, steps + 1):
        try:
            figures += _checkpoint(folder / f"checkpoints_{step}.dat", meta, step)
        except WaveformError as error:
            raise WaveformError(f"step {step}: {error}") from None
    return figures


# ----------------------------------------------------------------------------
# two_tone
# ----------------------------------------------------------------------------
TWO_TONE_COLUMNS = ("v(out)", "v(sp)", "v(sn)", "i(vpa)")
TWO_TONE_KEYS    = ("tstop", "tstart", "f1", "f2", "cycles", "rload", "rsource", "steps")
TONE_BALANCE_DB  = 0.05
WHOLE_TOLERANCE  = 1e-6


def _two_tone_meta(path):
    meta = read_meta(path, TWO_TONE_KEYS)
    _positive(meta, "tstop", "f1", "f2", "rload", "rsource")
    if meta["tstart"] < 0:
        raise WaveformError(f"meta key tstart must not be negative, got {meta['tstart']:g}")
    if not meta["f2"] > meta["f1"]:
        raise WaveformError(f"upper tone {meta['f2']:.6g} Hz is not above the lower tone "
                            f"{meta['f1']:.6g} Hz")
    _whole(meta, "cycles", 1)
    _whole(meta, "steps", 1)
    return meta


def _lower_index(meta):
    """Index of the lower tone as a multiple of the tone spacing."""
    ratio = meta["f1"] / (meta["f2"] - meta["f1"])
    index = round(ratio)
    if abs(ratio - index) > WHOLE_TOLERANCE or index < 2:
        raise WaveformError(f"one beat period does not hold whole periods of both tones "
                            f"(lower tone at {ratio:.9g} times the spacing)")
    return index


def _repeats(time, out, branch_current, window, meta):
    """Output power near the carrier and mean supply current over the carrier
    cycles just before the window against the same cycles one beat period
    later. Once the two-tone response repeats, the two agree."""
    cycles = int(meta["cycles"])
    length = cycles / meta["f1"]
    before = measure.Window(window.begin - length, meta["f1"], cycles)
    last = measure.Window(window.end - length, meta["f1"], cycles)
    if before.begin < meta["tstart"]:
        raise WaveformError(f"settling window begins at {before.begin:.6g} s, "
                            f"before tstart {meta['tstart']:.6g} s")

    powers = [measure.sine_power(measure.amplitude(time, out, part), meta["rload"])
              for part in (before, last)]
    if min(powers) <= 0:
        raise WaveformError("no output near the carrier in a settling window")
    pout_db = abs(measure.db_ratio(powers[1], powers[0]))

    currents = [measure.mean(time, -branch_current, part) for part in (before, last)]
    average = 0.5 * (currents[0] + currents[1])
    if average <= 0:
        raise WaveformError(f"mean delivered current {average:.6g} A is not positive "
                            "(inverted current sign?)")
    current_pct = 100.0 * abs(currents[1] - currents[0]) / average

    if pout_db > measure.SETTLE_POUT_DB:
        raise WaveformError(f"not settled: output power one beat period apart differs by "
                            f"{pout_db:.3g} dB (limit {measure.SETTLE_POUT_DB} dB)")
    if current_pct > measure.SETTLE_CURRENT_PC:
        raise WaveformError(f"not settled: supply current one beat period apart differs by "
                            f"{current_pct:.3g} % (limit {measure.SETTLE_CURRENT_PC} %)")


def _two_tone_step(path, meta, index, step):
    wave = read_waveform(path, TWO_TONE_COLUMNS, stop=meta["tstop"])
    time = wave["time"]
    spacing = meta["f2"] - meta["f1"]
    window = measure.last_cycles(time, spacing, 1, meta["tstart"])
    _repeats(time, wave["v(out)"], wave["i(vpa)"], window, meta)

    # source tones, available power from the open-circuit voltage
    source = wave["v(sp)"] - wave["v(sn)"]
    available = [measure.available_power(abs(measure.phasor(time, source, window, harmonic)),
                                         meta["rsource"])
                 for harmonic in (index, index + 1)]
    balance = abs(measure.db_ratio(available[1], available[0]))
    if balance > TONE_BALANCE_DB:
        raise WaveformError(f"source tones differ by {balance:.3g} dB "
                            f"(limit {TONE_BALANCE_DB} dB)")

    # output lines at 2 f1 - f2, f1, f2 and 2 f2 - f1
    low, first, second, high = (
        measure.sine_power(abs(measure.phasor(time, wave["v(out)"], window, harmonic)),
                           meta["rload"])
        for harmonic in (index - 1, index, index + 1, index + 2))
    tone = 0.5 * (first + second)
    im3_low = measure.db_ratio(low, tone)
    im3_high = measure.db_ratio(high, tone)

    return [
        (f"pin_tone_dbm_{step}",   measure.dbm(0.5 * (available[0] + available[1]))),
        (f"pout_tone_dbm_{step}",  measure.dbm(tone)),
        (f"im3_low_dbc_{step}",    im3_low),
        (f"im3_high_dbc_{step}",   im3_high),
        (f"im3_dbc_{step}",        max(im3_low, im3_high)),
    ]


def post_two_tone(folder):
    meta = _two_tone_meta(folder / "two_tone.meta")
    index = _lower_index(meta)
    figures = []
    for step in range(1, int(meta["steps"]) + 1):
        try:
            figures += _two_tone_step(folder / f"two_tone_{step}.dat", meta, index, step)
        except WaveformError as error:
            raise WaveformError(f"step {step}: {error}") from None
    return figures


# ----------------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------------
STEPS_COLUMNS = ("v(out)", "v(vddpa)", "i(vpa)", "v(vdd)", "i(vcore)",
                 "v(sp)", "v(inp)", "v(sn)", "v(inn)")
STEP_LEVELS   = tuple(str(level) for level in range(8))
STRESS_PEAKS  = ("vgs_thin_peak_v", "vds_thin_peak_v", "vdg_thin_peak_v",
                 "vgd_cas_peak_v", "vgd_drv_peak_v")


def _step_level(path, meta, level, tstart, tstop):
    wave = read_waveform(path, STEPS_COLUMNS, stop=tstop)
    time = wave["time"]
    window = measure.last_cycles(time, meta["f0"], meta["cycles"], tstart)
    rload = meta["rload"]
    rsource = meta["rsource"]

    # supplies
    pa = measure.supply(time, wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")
    core = measure.supply(time, wave["v(vdd)"], wave["i(vcore)"], window, "vcore")
    if level == "off":
        drift = measure.window_drift(time, wave["v(out)"], wave["i(vpa)"], window, rload)
    else:
        measure.settling(time, wave["v(out)"], wave["i(vpa)"], window, rload)

    # output and input power
    pout = measure.sine_power(measure.amplitude(time, wave["v(out)"], window), rload)
    pin = _input_power(time, wave, window, rsource)

    figures = [
        (f"pout_dbm_{level}",      measure.dbm(pout)),
        (f"drain_eff_pct_{level}", 100.0 * pout / pa.power),
        (f"pae_pct_{level}",       100.0 * (pout - pin) / (pa.power + core.power)),
        (f"idd_pa_ma_{level}",     1e3 * pa.current),
        (f"idd_core_ma_{level}",   1e3 * core.current),
    ]
    figures += [(f"{peak}_{level}", meta[f"{peak}_{level}"]) for peak in STRESS_PEAKS]

    # The off state's output falls for hundreds of ns while the pair charges
    # its floating common source, so its drift is printed for a row of its
    # own instead of refusing the run.
    if level == "off":
        figures += [
            ("off_drift_db",       drift.pout_db),
            ("off_settle_db",      abs(drift.pout_db)),
            ("off_settle_idd_pct", abs(drift.current_pct)),
        ]
    return figures


def post_steps(folder):
    levels = STEP_LEVELS + ("off",)
    peaks = tuple(f"{peak}_{level}" for level in levels for peak in STRESS_PEAKS)
    meta = _transient_meta(folder / "steps.meta", ("off_tstart", "off_tstop") + peaks)
    _positive(meta, "off_tstop")
    if meta["off_tstart"] < 0:
        raise WaveformError(f"meta key off_tstart must not be negative, got {meta['off_tstart']:g}")

    figures = []
    for level in levels:
        if level == "off":
            tstart, tstop = meta["off_tstart"], meta["off_tstop"]
        else:
            tstart, tstop = meta["tstart"], meta["tstop"]
        try:
            figures += _step_level(folder / f"steps_{level}.dat", meta, level, tstart, tstop)
        except WaveformError as error:
            raise WaveformError(f"level {level}: {error}") from None
    found = dict(figures)

    # steps between adjacent levels, and the off state under the lowest level
    pout = [found[f"pout_dbm_{level}"] for level in STEP_LEVELS]
    steps = [upper - lower for lower, upper in zip(pout, pout[1:])]
    lowest = pout[0]
    off = found["pout_dbm_off"]
    figures += [
        ("step_min_db",       min(steps)),
        ("step_max_db",       max(steps)),
        ("pout_low_dbm",      lowest),
        ("pout_off_dbm",      off),
        ("off_under_low_db",  lowest - off),
        ("off_under_full_db", pout[-1] - off),
    ]

    # stress peaks, worst over the levels and off
    figures += [(peak, max(meta[f"{peak}_{level}"] for level in levels))
                for peak in STRESS_PEAKS]
    return figures


# ----------------------------------------------------------------------------
# level_step
# ----------------------------------------------------------------------------
LEVEL_STEP_KEYS  = ("f0", "tup", "tdown", "tend", "cycles")
LEVEL_STEP_RUNS  = ("high", "low")
LEVEL_STEP_LINES = tuple(f"v(xdut.t{bit})" for bit in range(8))
LEVEL_STEP_VTB   = "v(xdut.vtb)"


def _level_step_meta(path):
    meta = read_meta(path, LEVEL_STEP_KEYS)
    _positive(meta, "f0", "tup")
    _whole(meta, "cycles", 2)
    if not meta["tup"] < meta["tdown"] < meta["tend"]:
        raise WaveformError(f"edges at {meta['tup']:.6g} and {meta['tdown']:.6g} s and the "
                            f"end at {meta['tend']:.6g} s are out of order")
    return meta


def _level_step_run(path, meta):
    columns = ("v(out)", LEVEL_STEP_VTB) + LEVEL_STEP_LINES
    wave = read_waveform(path, columns, stop=meta["tend"])
    time = wave["time"]
    f0 = meta["f0"]
    cycles = int(meta["cycles"])
    up, down, end = meta["tup"], meta["tdown"], meta["tend"]

    # envelope across the edge up and back down
    steps = (envelope.level_step(time, wave["v(out)"], f0, up, down, True, cycles),
             envelope.level_step(time, wave["v(out)"], f0, down, end, False, cycles))

    # vtb, cycle by cycle, against the cycles before the first edge
    reference = envelope.cycle_means(time, wave[LEVEL_STEP_VTB], f0, up - cycles / f0, up)
    after = envelope.cycle_means(time, wave[LEVEL_STEP_VTB], f0, up, end)
    vtb_move = float(np.max(np.abs(after - np.mean(reference))))

    # segment lines over each settled level window
    ripple = max(envelope.deviation(time, wave[line], edge - cycles / f0, edge)
                 for line in LEVEL_STEP_LINES for edge in (up, down, end))
    return steps, vtb_move, ripple


def post_level_step(folder):
    meta = _level_step_meta(folder / "level_step.meta")
    steps = []
    vtb_moves = []
    ripples = []
    for run in LEVEL_STEP_RUNS:
        try:
            run_steps, vtb_move, ripple = _level_step_run(folder / f"level_step_{run}.dat", meta)
        except WaveformError as error:
            raise WaveformError(f"run {run}: {error}") from None
        steps += run_steps
        vtb_moves.append(vtb_move)
        ripples.append(ripple)

    return [
        ("step_excursion_db", max(step.excursion_db for step in steps)),
        ("step_settle_ns",    1e9 * max(step.settle_time for step in steps)),
        ("vtb_move_mv",       1e3 * max(vtb_moves)),
        ("line_ripple_mv",    1e3 * max(ripples)),
    ]


# ----------------------------------------------------------------------------
# burst
# ----------------------------------------------------------------------------
BURST_KEYS    = ("tstop", "tsettle", "f0", "cycles", "rload")
BURST_STEPS   = tuple(f"tstep{bit}" for bit in range(8))
BURST_COLUMNS = ("v(out)", "v(vddpa)", "i(vpa)")


def post_burst(folder):
    meta = read_meta(folder / "burst.meta", BURST_KEYS + BURST_STEPS)
    _positive(meta, "tstop", "tsettle", "f0", "rload")
    cycles = _whole(meta, "cycles", 2)
    f0 = meta["f0"]
    edges = [meta[key] for key in BURST_STEPS]
    if any(later <= earlier for earlier, later in zip(edges, edges[1:])):
        raise WaveformError("the seg pins did not rise in thermometer order: "
                            + ", ".join(f"{edge:.6g}" for edge in edges))
    end = edges[-1] + meta["tsettle"]
    if end > meta["tstop"]:
        raise WaveformError(f"level 7 window ends at {end:.6g} s, after the run's end "
                            f"at {meta['tstop']:.6g} s")
    wave = read_waveform(folder / "burst.dat", BURST_COLUMNS, stop=meta["tstop"])
    time = wave["time"]
    out = wave["v(out)"]

    # envelope of off and each level, read before the next step; a step that
    # rises by less than the envelope reader's least step did not rise
    ends = edges + [end]
    levels = [envelope.level_db(time, out, f0, edge, cycles) for edge in ends]
    non_rising = sum(1 for lower, upper in zip(levels, levels[1:])
                     if not upper - lower > envelope.LEAST_STEP_DB)

    # level 7 at the end of the run
    window = measure.Window(end - cycles / f0, f0, cycles)
    pout = measure.sine_power(measure.amplitude(time, out, window), meta["rload"])
    pa = measure.supply(time, wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")

    figures = [
        ("pout_dbm",         measure.dbm(pout)),
        ("drain_eff_pct",    100.0 * pout / pa.power),
        ("non_rising_steps", float(non_rising)),
        ("ramp_ns",          1e9 * (edges[-1] - edges[0])),
    ]
    figures += [(f"step_rise_db_{level}", upper - lower)
                for level, (lower, upper) in enumerate(zip(levels, levels[1:]))]
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
BENCHES = {
    "full":        post_full,
    "compression": post_compression,
    "sparam":      post_sparam,
    "cm_kick":     post_cm_kick,
    "checkpoints": post_checkpoints,
    "two_tone":    post_two_tone,
    "steps":       post_steps,
    "level_step":  post_level_step,
    "burst":       post_burst,
}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise WaveformError(message)


def run(bench, folder):
    """Figures of one bench as (name, value) pairs, all finite."""
    if bench not in BENCHES:
        raise WaveformError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    folder = Path(folder)
    if not folder.is_dir():
        raise WaveformError(f"run folder {folder} not found")
    figures = BENCHES[bench](folder)
    for name, value in figures:
        if not math.isfinite(value):
            raise WaveformError(f"figure {name} is not finite")
    return figures


def main(argv=None):
    parser = _Parser(prog="python -m tramp19.post", description="Print the figures of a bench.")
    parser.add_argument("bench", help=", ".join(BENCHES))
    parser.add_argument("--dir", help="run folder, default $SIGNOFF_DIR")
    try:
        arguments = parser.parse_args(argv)
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise WaveformError("no run folder: set SIGNOFF_DIR or give --dir")
        figures = run(arguments.bench, folder)
    except WaveformError as error:
        reason = str(error)
    except Exception as error:
        reason = f"{type(error).__name__}: {error}"
    else:
        reason = None
    if reason is not None:
        print("error: " + " ".join(reason.split()), file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# post.py    Figures of the tramp19 benches from their result files
# ============================================================================
import argparse
import math
import os
import sys
from pathlib import Path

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


# ----------------------------------------------------------------------------
# full
# ----------------------------------------------------------------------------
FULL_COLUMNS = ("v(out)", "v(vddpa)", "i(vpa)", "v(vdd)", "i(vcore)",
                "v(sp)", "v(inp)", "v(sn)", "v(inn)",
                "v(xdut.pa_dp)", "v(xdut.pa_dn)")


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
    pout = measure.sine_power(abs(out1), rload)
    pin = (measure.delivered_power(time, wave["v(sp)"], wave["v(inp)"], rsource, window)
           + measure.delivered_power(time, wave["v(sn)"], wave["v(inn)"], rsource, window))
    if pin <= 0:
        raise WaveformError(f"input power {pin:.6g} W is not positive (source and input swapped?)")

    # drains
    drain_p = measure.amplitude(time, wave["v(xdut.pa_dp)"], window)
    drain_n = measure.amplitude(time, wave["v(xdut.pa_dn)"], window)
    drains = measure.balance(drain_p, drain_n)
    common = 0.5 * (wave["v(xdut.pa_dp)"] + wave["v(xdut.pa_dn)"])
    cm_swing = measure.amplitude(time, common, window)

    return [
        ("pout_dbm",            measure.dbm(pout)),
        ("pin_dbm",             measure.dbm(pin)),
        ("drain_eff_pct",       100.0 * pout / pa.power),
        ("pae_pct",             100.0 * (pout - pin) / (pa.power + core.power)),
        ("hd2_dbc",             measure.db_ratio(abs(out2) ** 2, abs(out1) ** 2)),
        ("hd3_dbc",             measure.db_ratio(abs(out3) ** 2, abs(out1) ** 2)),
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
            pin_avs.append(measure.dbm(source ** 2 / (8.0 * 2.0 * rsource)))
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
    meta = read_meta(folder / "sparam.meta", ("f0", "fmin", "fmax"))
    _positive(meta, "f0", "fmin", "fmax")
    if not meta["fmin"] <= meta["f0"] <= meta["fmax"]:
        raise WaveformError("meta f0 lies outside fmin to fmax")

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
# Command line
# ----------------------------------------------------------------------------
BENCHES = {
    "full":        post_full,
    "compression": post_compression,
    "sparam":      post_sparam,
    "cm_kick":     post_cm_kick,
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

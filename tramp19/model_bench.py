# ============================================================================
# model_bench.py    Model bench: transistor runs, fit and agreement
# ============================================================================
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure
from . import model
from .waveform import WaveformError, read_meta, read_waveform

ROOT    = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECKS   = ("model_steps", "model_ramp", "model_small")
TABLE   = "model_table.csv"

RAMP_BELOW_DB  = 30.0
RAMP_PAST_DB   = 6.0
RAMP_MARGIN_DB = 0.5

STEP_COLUMNS   = ("v(out)", "v(sp)", "v(sn)", "i(vpa)", "i(vcore)")
BIAS_LINES     = ("v(xdut.vgd)", "v(xdut.vtb)", "v(xdut.vgo)", "v(xdut.vcg)")
RAMP_COLUMNS   = ("v(out)", "v(sp)", "v(sn)", "i(vpa)", "i(vcore)")
HOLD_CYCLES    = 10

_INCLUDE = re.compile(r"\s*\.include\s+(\S+)\s*", re.IGNORECASE)
_FAILURE = re.compile(r"^\s*(error|fatal|.*simulation\(s\) aborted|.*timestep too small)",
                      re.IGNORECASE)


class BenchError(Exception):
    """A simulation of the model bench failed or its results can't be read."""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def compose(name, header, netlist):
    """The bench deck with its includes pointed at the corner's files."""
    source = BENCHES / f"{name}.sp"
    lines = source.read_text().splitlines()
    found = set()
    composed = []
    for line in lines:
        match = _INCLUDE.fullmatch(line)
        if match:
            target = match.group(1)
            if target == "header.spice":
                line = f".include {header}"
            elif target == "cells.spice":
                line = f".include {netlist}"
            elif target != "model_range.inc":
                path = (BENCHES / target).resolve()
                if not path.is_file():
                    raise BenchError(f"{source}: included file {path} not found")
                line = f".include {path}"
            found.add(target)
        composed.append(line)
    for needed in ("header.spice", "cells.spice"):
        if needed not in found:
            raise BenchError(f"{source}: no '.include {needed}' line")
    return "\n".join(composed) + "\n"


def simulate(name, folder, header, netlist):
    """Run one deck in the run folder; any ngspice failure is an error."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(compose(name, header, netlist))
    with open(log, "w") as stream:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=stream, stderr=subprocess.STDOUT)
    if completed.returncode != 0:
        raise BenchError(f"ngspice exited with {completed.returncode} on {name} (see {log})")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), start=1):
        if _FAILURE.match(line):
            raise BenchError(f"{log}: line {number}: {line.strip()}")


# ----------------------------------------------------------------------------
# Stepped drives
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class Steps:
    pin_dbm: np.ndarray
    pout_dbm: np.ndarray
    phase_deg: np.ndarray

    @property
    def gain_db(self):
        return self.pout_dbm - self.pin_dbm


@dataclass(frozen=True)
class Hold:
    kick_mv: float
    shift_mv: float
    line: str


def read_steps(folder, vdd):
    meta = read_meta(folder / "model_steps.meta",
                     ("tstop", "tstart", "f0", "cycles", "rload", "rsource", "steps"))
    steps = int(meta["steps"])
    if steps != meta["steps"] or steps < 2:
        raise WaveformError("model_steps.meta: steps must be a whole number of at least 2")

    pin, pout, phase = [], [], []
    for step in range(1, steps + 1):
        try:
            wave = read_waveform(folder / f"model_steps_{step}.dat", STEP_COLUMNS,
                                 stop=meta["tstop"])
            time = wave["time"]
            window = measure.last_cycles(time, meta["f0"], meta["cycles"], meta["tstart"])
            measure.supply(time, np.full_like(time, vdd), wave["i(vpa)"], window, "vpa")
            measure.settling(time, wave["v(out)"], wave["i(vpa)"], window, meta["rload"])

            source = measure.phasor(time, wave["v(sp)"] - wave["v(sn)"], window)
            output = measure.phasor(time, wave["v(out)"], window)
            pin.append(measure.dbm(measure.available_power(abs(source), meta["rsource"])))
            pout.append(measure.dbm(measure.sine_power(abs(output), meta["rload"])))
            phase.append(math.degrees(np.angle(output / source)))
        except WaveformError as error:
            raise WaveformError(f"step {step}: {error}") from None
    return Steps(np.asarray(pin), np.asarray(pout), np.asarray(phase))


def read_hold(folder):
    """Bias lines under the strongest drive against their quiescent level.

    Each line is averaged over successive windows of HOLD_CYCLES carrier
    cycles. The kick is the largest departure of any window, the shift
    that of the last one, from the operating point at the first sample."""
    meta = read_meta(folder / "model_steps.meta", ("f0", "thold"))
    wave = read_waveform(folder / "model_hold.dat", BIAS_LINES, stop=meta["thold"])
    time = wave["time"]
    length = HOLD_CYCLES / meta["f0"]
    count = int(math.floor(time[-1] / length * (1 + 1e-9)))
    if count < 2:
        raise WaveformError(f"bias hold of {time[-1]:.3g} s is shorter than two windows")
    edges = time[-1] - length * np.arange(count, -1, -1)
    means = cycle_integrals(time, [wave[line] for line in BIAS_LINES], edges)

    kick, shift, worst = 0.0, 0.0, BIAS_LINES[0]
    for line, areas in zip(BIAS_LINES, means):
        departure = np.abs(areas / length - wave[line][0])
        if departure.max() > kick:
            kick, worst = float(departure.max()), line
        shift = max(shift, float(departure[-1]))
    return Hold(1e3 * kick, 1e3 * shift, worst)


# ----------------------------------------------------------------------------
# Ramp, read cycle by cycle
# ----------------------------------------------------------------------------
def cycle_integrals(time, values, edges):
    """Integral of each sampled signal between successive edges.

    The edges are put into the time axis by linear interpolation, so that
    every cycle is integrated by the trapezoidal rule over the simulator's
    own steps, as in measure.phasor."""
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise WaveformError(f"cycles from {edges[0]:.6g} to {edges[-1]:.6g} s lie outside "
                            f"the record {time[0]:.6g} to {time[-1]:.6g} s")
    axis = np.union1d(time, edges)
    positions = np.searchsorted(axis, edges)
    results = []
    for signal in values:
        samples = np.interp(axis, time, signal.real) + 1j * np.interp(axis, time, signal.imag) \
            if np.iscomplexobj(signal) else np.interp(axis, time, signal)
        area = np.concatenate(([0.0], np.cumsum(0.5 * (samples[1:] + samples[:-1])
                                                * np.diff(axis))))
        results.append(np.diff(area[positions]))
    return results


@dataclass(frozen=True)
class Cycles:
    pin_dbm: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    idd_pa_ma: np.ndarray
    idd_core_ma: np.ndarray


def read_ramp(folder):
    meta = read_meta(folder / "model_ramp.meta", ("tstop", "tstart", "f0", "rload", "rsource"))
    wave = read_waveform(folder / "model_ramp.dat", RAMP_COLUMNS, stop=meta["tstop"])
    time = wave["time"]
    period = 1.0 / meta["f0"]
    count = int(math.floor((meta["tstop"] - meta["tstart"]) / period * (1 + 1e-9)))
    if count < 2:
        raise WaveformError("the ramp holds fewer than two carrier cycles")
    edges = meta["tstart"] + period * np.arange(count + 1)

    longest = float(np.max(np.diff(time[time >= meta["tstart"]])))
    if longest > period / measure.MIN_POINTS:
        raise WaveformError(f"time step {longest:.3g} s in the ramp is too coarse "
                            f"(limit {period / measure.MIN_POINTS:.3g} s)")

    kernel = np.exp(-2j * np.pi * meta["f0"] * time)
    source, output, pa, core = cycle_integrals(
        time, [(wave["v(sp)"] - wave["v(sn)"]) * kernel, wave["v(out)"] * kernel,
               wave["i(vpa)"], wave["i(vcore)"]], edges)
    source *= 2.0 / period
    output *= 2.0 / period

    pin = 10.0 * np.log10(measure.available_power(np.abs(source), meta["rsource"]) / 1e-3)
    pout = 10.0 * np.log10(measure.sine_power(np.abs(output), meta["rload"]) / 1e-3)
    phase = np.degrees(np.angle(output / source))

    # the supplies are sourced, so their branch currents are negative
    return Cycles(pin, pout - pin, phase, -1e3 * pa / period, -1e3 * core / period)


# ----------------------------------------------------------------------------
# Bias point: gain and noise
# ----------------------------------------------------------------------------
@dataclass(frozen=True)
class SmallSignal:
    gain_db: float
    noise_dbm_hz: float


def read_small(folder):
    """Transducer gain from the AC run and output noise density into the load."""
    meta = read_meta(folder / "model_small.meta", ("f0", "rload", "rsource", "vsource"))
    ac = read_waveform(folder / "model_ac.dat", ("v(out)",), scale="frequency")
    noise = read_waveform(folder / "model_noise.dat", ("onoise_spectrum",), scale="frequency")
    for name, wave in (("ac", ac), ("noise", noise)):
        frequency = wave["frequency"]
        if frequency.size != 1 or abs(frequency[0] - meta["f0"]) > 1e-6 * meta["f0"]:
            raise WaveformError(f"{name} read at {frequency} Hz, expected {meta['f0']:.6g} Hz "
                                "alone")

    output = abs(complex(ac["v(out)"][0]))
    available = measure.available_power(meta["vsource"], meta["rsource"])
    if not output > 0:
        raise WaveformError("no small-signal output at f0")
    gain = 10.0 * math.log10(measure.sine_power(output, meta["rload"]) / available)

    density = float(noise["onoise_spectrum"][0])
    if not density > 0:
        raise WaveformError(f"output noise {density:.6g} V/sqrt(Hz) is not positive")
    return SmallSignal(gain, 10.0 * math.log10(density ** 2 / meta["rload"] / 1e-3))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def run(folder, header, netlist, vdd, corner):
    folder = Path(folder)

    # transistors, stepped
    simulate("model_steps", folder, header, netlist)
    steps = read_steps(folder, vdd)
    hold = read_hold(folder)
    transistors = measure.compression(steps.pin_dbm, steps.pout_dbm)

    # ramp across compression, wide enough for every stepped drive
    pstart = min(transistors.ip1db_dbm - RAMP_BELOW_DB, steps.pin_dbm.min() - RAMP_MARGIN_DB)
    pstop = max(transistors.ip1db_dbm + RAMP_PAST_DB, steps.pin_dbm.max() + RAMP_MARGIN_DB)
    (folder / "model_range.inc").write_text(
        f"* written by tramp19.model_bench from the stepped input 1 dB point\n"
        f".param pstart={pstart:.4f} pstop={pstop:.4f}\n")
    simulate("model_ramp", folder, header, netlist)
    cycles = read_ramp(folder)

    # gain and noise at the bias point
    simulate("model_small", folder, header, netlist)
    small = read_small(folder)

    fitted = model.fit(cycles.pin_dbm, cycles.gain_db, cycles.phase_deg,
                       cycles.idd_pa_ma, cycles.idd_core_ma, vdd=vdd,
                       noise_dbm_hz=small.noise_dbm_hz, meta={"corner": corner})
    agreement = model.agreement(fitted, steps.pin_dbm, steps.gain_db, steps.phase_deg,
                                small.gain_db)

    # written last, so that a failed run leaves no table for the records
    model.write_table(folder / TABLE, fitted, "tramp19.model_bench")

    return [
        ("op1db_error_db",        agreement.op1db_db),
        ("am_am_error_db",        agreement.am_am_db),
        ("am_pm_error_deg",       agreement.am_pm_deg),
        ("gain_ss_error_db",      agreement.gain_ss_db),
        ("op1db_model_dbm",       fitted.op1db_dbm),
        ("op1db_transistors_dbm", transistors.op1db_dbm),
        ("ip1db_model_dbm",       fitted.ip1db_dbm),
        ("gain_ss_db",            fitted.gain_ss_db),
        ("gain_ss_transistors_db", small.gain_db),
        ("psat_dbm",              fitted.psat_dbm),
        ("noise_estimate_dbm_hz", fitted.noise_dbm_hz),
        ("bias_kick_mv",          hold.kick_mv),
        ("bias_shift_mv",         hold.shift_mv),
    ]


def main(argv=None):
    try:
        names = environment()
        vdd = float(names["SIGNOFF_VDD"])
        figures = run(names["SIGNOFF_DIR"], names["SIGNOFF_HEADER"], names["SIGNOFF_NETLIST"],
                      vdd, names["SIGNOFF_CORNER"])
        for name, value in figures:
            if not math.isfinite(value):
                raise BenchError(f"figure {name} is not finite")
    except (BenchError, WaveformError, model.ModelError, OSError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# test_model_bench.py    Readers and deck handling of the model bench
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import meta_text, wrdata_text
from tramp19 import model_bench
from tramp19.model_bench import BenchError
from tramp19.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent

F0      = 1.9e9
PERIOD  = 1.0 / F0
RLOAD   = 50.0
RSOURCE = 50.0
VDD     = 3.3


def source_peak(pin_dbm):
    """Differential open-circuit peak for an available power behind 100 ohm."""
    return math.sqrt(8.0 * 2.0 * RSOURCE * 1e-3 * 10.0 ** (pin_dbm / 10.0))


def load_peak(pout_dbm):
    return math.sqrt(2.0 * RLOAD * 1e-3 * 10.0 ** (pout_dbm / 10.0))


def uneven_time(stop, step):
    """Time points with a step that wanders by a factor of two, as ngspice's does."""
    rng = np.random.default_rng(7)
    steps = step * (0.5 + rng.random(int(1.4 * stop / step)))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------
def test_compose_points_includes_at_the_corner():
    text = model_bench.compose("model_steps", "/run/header.spice", "/run/cells.spice")
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == ["/run/header.spice", "/run/cells.spice"]
    for path in includes[2:]:
        assert Path(path).is_absolute() and Path(path).is_file()


def test_compose_keeps_the_range_file_of_the_run():
    text = model_bench.compose("model_ramp", "h.spice", "c.spice")
    assert ".include model_range.inc" in text.splitlines()


def test_every_deck_sets_no_supply_of_its_own():
    for name in model_bench.DECKS:
        text = (ROOT / "benches" / f"{name}.sp").read_text().lower()
        assert ".param vdd" not in text
        assert "set num_threads=1" in text


def test_compose_refuses_a_deck_without_the_header(tmp_path, monkeypatch):
    (tmp_path / "broken.sp").write_text("* broken\n.include cells.spice\n.end\n")
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    with pytest.raises(BenchError, match="header.spice"):
        model_bench.compose("broken", "h.spice", "c.spice")


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    run = tmp_path / "run"
    decks.mkdir()
    run.mkdir()
    (run / "header.spice").write_text("* empty header\n")
    (run / "cells.spice").write_text("* no cells\n")
    (decks / "broken.sp").write_text("* broken\n.include header.spice\n.include cells.spice\n"
                                     "x1 a b no_such_cell\n.control\nset num_threads=1\n"
                                     "op\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "BENCHES", decks)
    with pytest.raises(BenchError):
        model_bench.simulate("broken", run, run / "header.spice", run / "cells.spice")


def test_main_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, "-m", "tramp19.model_bench"], cwd=ROOT,
                               env=environment, capture_output=True, text=True, timeout=60)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert "not run by signoff" in completed.stderr


# ----------------------------------------------------------------------------
# Cycle integrals
# ----------------------------------------------------------------------------
def test_cycle_integrals_give_each_cycles_phasor():
    def signal(time):
        return (1.0 + 2e8 * time) * np.cos(2 * np.pi * F0 * time + 0.7)

    # against a fine even grid integrated cycle by cycle
    time = uneven_time(20 * PERIOD, PERIOD / 200)
    edges = PERIOD * np.arange(3, 18)
    (integral,) = model_bench.cycle_integrals(
        time, [signal(time) * np.exp(-2j * np.pi * F0 * time)], edges)
    expected = []
    for begin in edges[:-1]:
        fine = np.linspace(begin, begin + PERIOD, 20001)
        expected.append(np.trapezoid(signal(fine) * np.exp(-2j * np.pi * F0 * fine), fine))
    assert np.max(np.abs(integral - np.array(expected))) < 1e-4 * PERIOD


def test_cycle_integrals_refuse_cycles_outside_the_record():
    time = np.linspace(0.0, 5 * PERIOD, 501)
    with pytest.raises(WaveformError, match="outside"):
        model_bench.cycle_integrals(time, [np.ones_like(time)], PERIOD * np.arange(4, 7))


# ----------------------------------------------------------------------------
# Ramp
# ----------------------------------------------------------------------------
def ramp_gain_db(pin_dbm):
    """A gain that expands by 1 dB and then compresses, as the amplifier does."""
    return 20.0 + 1.0 / (1.0 + np.exp(-(pin_dbm + 8.0))) - 4.0 / (1.0 + np.exp(-(pin_dbm - 2.0)))


def write_ramp(folder, tstart=10e-9, tstop=150e-9, pstart=-28.0, pstop=8.0):
    time = uneven_time(tstop, PERIOD / 200)
    fraction = np.clip((time - tstart) / (tstop - tstart), 0.0, 1.0)
    pin = pstart + (pstop - pstart) * fraction
    peak = np.array([source_peak(value) for value in pin])
    phase = np.radians(-5.0 * fraction)
    carrier = 2 * np.pi * F0 * time
    out_peak = np.array([load_peak(value) for value in pin + ramp_gain_db(pin)])
    columns = [time, 0.5 * peak * np.sin(carrier), -0.5 * peak * np.sin(carrier),
               out_peak * np.sin(carrier + 1.2 + phase),
               -0.040 - 0.010 * fraction, -0.004 + 0.0 * time]
    (folder / "model_ramp.dat").write_text(
        wrdata_text(["time", "v(sp)", "v(sn)", "v(out)", "i(vpa)", "i(vcore)"], columns))
    (folder / "model_ramp.meta").write_text(meta_text(
        {"tstop": tstop, "tstart": tstart, "f0": "1.9e9", "rload": "50", "rsource": "50"}))


def test_ramp_is_read_cycle_by_cycle(tmp_path):
    write_ramp(tmp_path)
    cycles = model_bench.read_ramp(tmp_path)
    assert cycles.pin_dbm.size == math.floor(140e-9 / PERIOD)
    assert np.all(np.diff(cycles.pin_dbm) > 0)

    # the envelope moves by 0.14 dB a cycle here, so the reading of one
    # cycle lags its mid-point a little
    assert np.max(np.abs(cycles.gain_db - ramp_gain_db(cycles.pin_dbm))) < 0.02
    relative = cycles.phase_deg - cycles.phase_deg[0]
    assert relative[-1] == pytest.approx(-5.0, abs=0.05)
    assert np.polyfit(cycles.pin_dbm, relative, 1)[0] == pytest.approx(-5.0 / 36.0, rel=0.02)
    assert cycles.idd_pa_ma[0] == pytest.approx(40.0, abs=0.1)
    assert cycles.idd_pa_ma[-1] == pytest.approx(50.0, abs=0.1)
    assert np.allclose(cycles.idd_core_ma, 4.0)


def test_ramp_cut_short_is_refused(tmp_path):
    write_ramp(tmp_path)
    path = tmp_path / "model_ramp.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(WaveformError, match="short of"):
        model_bench.read_ramp(tmp_path)


def test_ramp_with_coarse_steps_is_refused(tmp_path):
    write_ramp(tmp_path)
    path = tmp_path / "model_ramp.dat"
    lines = path.read_text().splitlines(keepends=True)
    kept = [lines[0]] + lines[1:-1:12] + [lines[-1]]
    path.write_text("".join(kept))
    with pytest.raises(WaveformError, match="coarse"):
        model_bench.read_ramp(tmp_path)


# ----------------------------------------------------------------------------
# Stepped drives
# ----------------------------------------------------------------------------
STEP_PIN   = (-25.0, -3.8, -1.9, 0.0, 1.9, 3.8)
STEP_GAIN  = (20.5, 22.5, 21.7, 20.4, 18.9, 17.3)
STEP_PHASE = (40.0, 42.0, 43.0, 45.0, 48.0, 52.0)


def write_steps(folder):
    time = uneven_time(51e-9, PERIOD / 100)
    carrier = 2 * np.pi * F0 * time
    for step, (pin, gain, phase) in enumerate(zip(STEP_PIN, STEP_GAIN, STEP_PHASE), start=1):
        peak = source_peak(pin)
        out = load_peak(pin + gain) * np.sin(carrier + math.radians(phase))
        columns = [time, out, 0.5 * peak * np.sin(carrier), -0.5 * peak * np.sin(carrier),
                   np.full_like(time, -0.05), np.full_like(time, -0.004)]
        (folder / f"model_steps_{step}.dat").write_text(wrdata_text(
            ["time", "v(out)", "v(sp)", "v(sn)", "i(vpa)", "i(vcore)"], columns))
    (folder / "model_steps.meta").write_text(meta_text(
        {"tstop": 51e-9, "tstart": 45e-9, "f0": "1.9e9", "cycles": 10, "rload": "50",
         "rsource": "50", "steps": len(STEP_PIN), "thold": 600e-9}))


def write_hold(folder, kick, shift, line=3):
    """A bias line kicked at the drive's onset that settles to a shifted level."""
    time = uneven_time(600e-9, PERIOD / 20)
    levels = [2.1, 0.95, 0.73, 2.1]
    columns = [time] + [np.full_like(time, level) for level in levels]
    columns[line + 1] = (levels[line] + shift + (kick - shift) * np.exp(-time / 120e-9)
                         - kick * np.exp(-time / 0.1e-9)
                         + 0.01 * np.sin(2 * np.pi * F0 * time))
    (folder / "model_hold.dat").write_text(wrdata_text(
        ["time", "v(xdut.vgd)", "v(xdut.vtb)", "v(xdut.vgo)", "v(xdut.vcg)"], columns))


def test_steps_give_gain_and_phase(tmp_path):
    write_steps(tmp_path)
    steps = model_bench.read_steps(tmp_path, VDD)
    assert np.allclose(steps.pin_dbm, STEP_PIN, atol=1e-3)
    assert np.allclose(steps.gain_db, STEP_GAIN, atol=1e-3)
    assert np.allclose(steps.phase_deg, STEP_PHASE, atol=0.01)


def test_a_missing_step_is_refused(tmp_path):
    write_steps(tmp_path)
    (tmp_path / "model_steps_4.dat").unlink()
    with pytest.raises(WaveformError, match="step 4"):
        model_bench.read_steps(tmp_path, VDD)


@pytest.mark.parametrize("line", [1, 3])
def test_hold_gives_kick_and_shift_of_the_worst_line(tmp_path, line):
    write_steps(tmp_path)
    write_hold(tmp_path, kick=-0.025, shift=0.004, line=line)
    hold = model_bench.read_hold(tmp_path)
    assert hold.line == model_bench.BIAS_LINES[line]
    window = 10 * PERIOD
    first = (4.0 - 29.0 * 120e-9 / window * (1 - np.exp(-window / 120e-9))
             + 25.0 * 0.1e-9 / window)
    last = 4.0 - 29.0 * np.exp(-(600e-9 - window / 2) / 120e-9)
    assert hold.kick_mv == pytest.approx(abs(first), abs=0.05)
    assert hold.shift_mv == pytest.approx(last, abs=0.05)


def test_hold_cut_short_is_refused(tmp_path):
    write_steps(tmp_path)
    write_hold(tmp_path, kick=-0.025, shift=0.004)
    path = tmp_path / "model_hold.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[: len(lines) // 2]))
    with pytest.raises(WaveformError, match="short of"):
        model_bench.read_hold(tmp_path)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
def write_small(folder, output, density, frequency=F0):
    (folder / "model_ac.dat").write_text(
        wrdata_text(["frequency", "v(out)"], [np.array([frequency]), np.array([output])]))
    (folder / "model_noise.dat").write_text(
        wrdata_text(["frequency", "onoise_spectrum"], [np.array([frequency]), np.array([density])]))
    (folder / "model_small.meta").write_text(meta_text(
        {"f0": "1.9e9", "rload": "50", "rsource": "50", "vsource": "1"}))


def test_small_signal_gain_and_noise_into_the_load(tmp_path):
    # 1 V differential from 100 ohm is 1.25 mW available; 2.5 V peak into
    # 50 ohm is 62.5 mW, 50 times or 16.99 dB
    write_small(tmp_path, 2.5 * np.exp(0.3j), 1e-9)
    small = model_bench.read_small(tmp_path)
    assert small.gain_db == pytest.approx(10 * math.log10(50.0), abs=1e-6)
    assert small.noise_dbm_hz == pytest.approx(10 * math.log10(1e-18 / 50 / 1e-3), abs=1e-6)


@pytest.mark.parametrize("output, density, frequency", [
    (2.5 + 0j, 0.0, F0), (2.5 + 0j, -1e-9, F0), (2.5 + 0j, 1e-9, 1e9), (0j, 1e-9, F0)])
def test_small_signal_refused(tmp_path, output, density, frequency):
    write_small(tmp_path, output, density, frequency)
    with pytest.raises(WaveformError):
        model_bench.read_small(tmp_path)

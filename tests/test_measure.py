# ============================================================================
# test_measure.py    Tests of harmonics, power, settling and compression
# ============================================================================
import math

import numpy as np
import pytest

from make_cases import CASES, F0, H3_DBC, PERIOD, SINE_POUT_DBM, rapp_ip1db_dbm, rapp_pout_dbm
from tramp19 import measure
from tramp19.waveform import WaveformError, read_waveform


def load(case, *columns):
    return read_waveform(CASES / case, list(columns))


# ----------------------------------------------------------------------------
# Window
# ----------------------------------------------------------------------------
def test_window_ends_at_last_sample():
    time = np.linspace(0.0, 5 * PERIOD, 501)
    window = measure.last_cycles(time, F0, 4, PERIOD * 0.9)
    assert window.end == pytest.approx(time[-1], rel=1e-12)
    assert window.begin == pytest.approx(PERIOD, rel=1e-9)


def test_window_before_tstart_refused():
    time = np.linspace(0.0, 5 * PERIOD, 501)
    with pytest.raises(WaveformError, match="before tstart"):
        measure.last_cycles(time, F0, 4, 1.1 * PERIOD)


def test_odd_window_cannot_be_halved():
    with pytest.raises(WaveformError, match="halved"):
        measure.Window(0.0, F0, 3).halves()


# ----------------------------------------------------------------------------
# Power at the load
# ----------------------------------------------------------------------------
def test_sine_of_known_power():
    wave = load("wave_sine.dat", "v(out)")
    window = measure.last_cycles(wave["time"], F0, 2, 0.0)
    peak = measure.amplitude(wave["time"], wave["v(out)"], window)
    pout = measure.dbm(measure.sine_power(peak, 50.0))
    assert pout == pytest.approx(SINE_POUT_DBM, abs=0.01)


def test_rms_or_peak_to_peak_would_miss():
    wave = load("wave_sine.dat", "v(out)")
    window = measure.last_cycles(wave["time"], F0, 2, 0.0)
    peak = measure.amplitude(wave["time"], wave["v(out)"], window)
    for wrong in (peak / math.sqrt(2), 2 * peak):
        assert abs(measure.dbm(measure.sine_power(wrong, 50.0)) - SINE_POUT_DBM) > 2.9


def test_real_ngspice_grid():
    # 1 V sine behind 50 ohm into 50 ohm with 100 fF across it
    wave = load("wave_ngspice.dat", "v(out)", "v(vddpa)", "i(vpa)")
    steps = np.diff(wave["time"])
    assert steps.max() > 10 * steps.min()

    window = measure.last_cycles(wave["time"], F0, 6, 1.5e-9)
    load_impedance = 1.0 / (1.0 / 50.0 + 2j * math.pi * F0 * 100e-15)
    expected = abs(load_impedance / (50.0 + load_impedance))
    peak = measure.amplitude(wave["time"], wave["v(out)"], window)
    assert 20 * math.log10(peak / expected) == pytest.approx(0.0, abs=0.001)

    result = measure.supply(wave["time"], wave["v(vddpa)"], wave["i(vpa)"], window)
    assert result.current == pytest.approx(0.03, rel=1e-6)
    assert result.power == pytest.approx(0.09, rel=1e-6)


def test_coarse_grid_refused_for_harmonic():
    time = np.linspace(0.0, 4 * PERIOD, 4 * 40 + 1)
    values = np.sin(2 * np.pi * F0 * time)
    window = measure.last_cycles(time, F0, 2, 0.0)
    assert measure.amplitude(time, values, window, 1) == pytest.approx(1.0, rel=1e-6)
    with pytest.raises(WaveformError, match="too coarse for harmonic 3"):
        measure.amplitude(time, values, window, 3)


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case", ["wave_h3_uniform.dat", "wave_h3_nonuniform.dat"])
def test_third_harmonic_from_settled_cycles(case):
    wave = load(case, "v(out)")
    window = measure.last_cycles(wave["time"], F0, 2, 2 * PERIOD)
    first = measure.amplitude(wave["time"], wave["v(out)"], window, 1)
    third = measure.amplitude(wave["time"], wave["v(out)"], window, 3)
    assert first == pytest.approx(1.0, abs=2e-4)
    assert 20 * math.log10(third / first) == pytest.approx(H3_DBC, abs=0.1)


def test_grids_agree():
    levels = []
    for case in ("wave_h3_uniform.dat", "wave_h3_nonuniform.dat"):
        wave = load(case, "v(out)")
        window = measure.last_cycles(wave["time"], F0, 2, 2 * PERIOD)
        levels.append(measure.amplitude(wave["time"], wave["v(out)"], window, 3))
    assert 20 * math.log10(levels[1] / levels[0]) == pytest.approx(0.0, abs=0.02)


def test_start_up_burst_spoils_whole_record():
    wave = load("wave_h3_uniform.dat", "v(out)")
    window = measure.last_cycles(wave["time"], F0, 4, 0.0)
    first = measure.amplitude(wave["time"], wave["v(out)"], window, 1)
    third = measure.amplitude(wave["time"], wave["v(out)"], window, 3)
    assert abs(20 * math.log10(third / first) - H3_DBC) > 1.0


# ----------------------------------------------------------------------------
# Supply
# ----------------------------------------------------------------------------
def test_supply_power_is_mean_of_product():
    wave = load("wave_supply.dat", "v(vddpa)", "i(vpa)")
    window = measure.last_cycles(wave["time"], F0, 2, 0.0)
    result = measure.supply(wave["time"], wave["v(vddpa)"], wave["i(vpa)"], window)
    assert result.current == pytest.approx(0.04, rel=1e-6)
    assert result.power == pytest.approx(3.3 * 0.04 + 0.05 * 0.02 / 2, rel=1e-4)


def test_inverted_supply_sign_refused():
    wave = load("wave_supply_flipped.dat", "v(vddpa)", "i(vpa)")
    window = measure.last_cycles(wave["time"], F0, 2, 0.0)
    with pytest.raises(WaveformError, match="inverted current sign"):
        measure.supply(wave["time"], wave["v(vddpa)"], wave["i(vpa)"], window, "vpa")


def test_supply_uses_mean_not_peak():
    time = np.linspace(0.0, 2 * PERIOD, 2001)
    half_sine = np.maximum(np.sin(2 * np.pi * F0 * time), 0.0)
    window = measure.last_cycles(time, F0, 2, 0.0)
    result = measure.supply(time, np.full_like(time, 3.0), -0.1 * half_sine, window)
    assert result.current == pytest.approx(0.1 / math.pi, rel=1e-4)
    assert result.power == pytest.approx(0.3 / math.pi, rel=1e-4)


def test_delivered_power_through_source_resistor():
    time = np.linspace(0.0, 2 * PERIOD, 2001)
    source = np.sin(2 * np.pi * F0 * time)
    window = measure.last_cycles(time, F0, 2, 0.0)
    power = measure.delivered_power(time, source, 0.6 * source, 50.0, window)
    assert power == pytest.approx(0.6 * 0.4 / (2 * 50.0), rel=1e-5)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------
def settle(case):
    wave = load(case, "v(out)", "i(vpa)")
    window = measure.last_cycles(wave["time"], F0, 4, 1.5 * PERIOD)
    return measure.settling(wave["time"], wave["v(out)"], wave["i(vpa)"], window, 50.0)


def test_settled_window_passes():
    result = settle("wave_settled.dat")
    assert result.pout_db < 1e-6
    assert result.current_pct < 1e-6


def test_ramping_output_refused():
    with pytest.raises(WaveformError, match="output power"):
        settle("wave_ramping.dat")


def test_drifting_current_refused():
    with pytest.raises(WaveformError, match="supply current"):
        settle("wave_drifting.dat")


def drift(case):
    wave = load(case, "v(out)", "i(vpa)")
    window = measure.last_cycles(wave["time"], F0, 4, 1.5 * PERIOD)
    return measure.window_drift(wave["time"], wave["v(out)"], wave["i(vpa)"], window, 50.0)


def test_window_drift_keeps_its_sign():
    # amplitude 1 + 0.05 t / 6T and current 1 + 0.02 t / 6T, halves centred on 3T and 5T
    rising = drift("wave_ramping.dat")
    growth = (1 + 0.05 * 5 / 6) / (1 + 0.05 * 3 / 6)
    assert rising.pout_db == pytest.approx(20 * math.log10(growth), abs=0.01)
    assert rising.current_pct == pytest.approx(0.0, abs=1e-6)
    current = drift("wave_drifting.dat")
    assert current.current_pct == pytest.approx(100 * (0.02 / 3) / (1 + 0.02 * 4 / 6), abs=1e-6)


# ----------------------------------------------------------------------------
# Drain balance, both orders
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(1.8, 1.6), (1.6, 1.8)])
def test_balance_either_order(first, second):
    result = measure.balance(first, second)
    assert result.minimum == pytest.approx(1.6)
    assert result.imbalance_pct == pytest.approx(100 * 0.2 / 1.7)


# ----------------------------------------------------------------------------
# Compression
# ----------------------------------------------------------------------------
SWEEP = np.array([-32.0, -14.0, -13.0, -12.0, -11.0, -10.0])


def test_rapp_one_db_point():
    result = measure.compression(SWEEP, rapp_pout_dbm(SWEEP))
    assert result.ip1db_dbm == pytest.approx(rapp_ip1db_dbm(), abs=0.05)
    assert result.op1db_dbm == pytest.approx(rapp_ip1db_dbm() + 29.0, abs=0.05)
    assert result.gain_ss_db == pytest.approx(30.0, abs=0.01)
    assert result.gain_expansion_db == 0.0


def test_sweep_order_does_not_matter():
    forward = measure.compression(SWEEP, rapp_pout_dbm(SWEEP))
    backward = measure.compression(SWEEP[::-1], rapp_pout_dbm(SWEEP)[::-1])
    assert backward == forward


def test_interpolation_and_expansion_exact():
    pin = np.array([-30.0, -12.0, -11.0, -10.0, -9.0, -8.0])
    gain = np.array([25.0, 25.2, 25.3, 24.8, 23.9, 23.0])
    result = measure.compression(pin, pin + gain)
    assert result.ip1db_dbm == pytest.approx(-10.0 + 0.8 / 0.9)
    assert result.op1db_dbm == pytest.approx(result.ip1db_dbm + 24.0)
    assert result.gain_expansion_db == pytest.approx(0.3)


def test_sweep_that_never_straddles_refused():
    pin = SWEEP[:4]
    with pytest.raises(WaveformError, match="never straddles"):
        measure.compression(pin, rapp_pout_dbm(pin))


def test_first_step_too_close_refused():
    pin = np.array([-25.0, -14.0, -13.0, -12.0, -11.0, -10.0])
    with pytest.raises(WaveformError, match="less than 20 dB below"):
        measure.compression(pin, rapp_pout_dbm(pin))


def test_straddle_too_wide_refused():
    pin = np.array([-32.0, -14.0, -11.0, -8.0])
    with pytest.raises(WaveformError, match="3 dB apart"):
        measure.compression(pin, rapp_pout_dbm(pin))


# ----------------------------------------------------------------------------
# Common-mode kick
# ----------------------------------------------------------------------------
KICK_TIME = 5e-9


def kicked(tau, ringing=0.0, stop=40e-9):
    time = np.arange(0.0, stop + 1e-15, 2e-11)
    elapsed = np.maximum(time - KICK_TIME, 0.0)
    shape = np.exp(-elapsed / tau) * np.cos(2 * np.pi * ringing * elapsed)
    return time, 1.2 + np.where(time >= KICK_TIME, 0.05 * shape, 0.0)


def test_kick_decay_of_exponential():
    time, values = kicked(2e-9)
    result = measure.kick_decay(time, values, KICK_TIME)
    assert result.time == pytest.approx(2e-9 * math.log(10), rel=1e-3)
    assert result.peak == pytest.approx(0.05, rel=1e-6)


def test_kick_decay_of_ringing():
    time, values = kicked(2e-9, ringing=1e9)
    result = measure.kick_decay(time, values, KICK_TIME)
    assert 3.5e-9 < result.time <= 2e-9 * math.log(10)


def test_kick_still_ringing_refused():
    time, values = kicked(20e-9, ringing=1e9)
    with pytest.raises(WaveformError, match="still above"):
        measure.kick_decay(time, values, KICK_TIME)


def test_flat_record_refused():
    time = np.linspace(0.0, 40e-9, 401)
    with pytest.raises(WaveformError, match="no deviation"):
        measure.kick_decay(time, np.full_like(time, 1.2), KICK_TIME)

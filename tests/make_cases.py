# ============================================================================
# make_cases.py    Generator of the measurement test cases
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

CASES = Path(__file__).parent / "cases"

# written by ngspice from the deck, not by this file
NGSPICE_CASES = {"wave_ngspice.cir", "wave_ngspice.dat"}

F0     = 1.9e9
PERIOD = 1.0 / F0
RLOAD  = 50.0
RSRC   = 50.0


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
# FULL_SOURCE_V is the peak of each source half, 0 dBm available from 100 ohm
SINE_POUT_DBM = 13.0

FULL_POUT_DBM  = 16.0
FULL_HD3_DBC   = -30.0
FULL_HD2_DBC   = -22.0
FULL_HD4_DBC   = -34.0
FULL_SOURCE_V  = math.sqrt(0.2)
FULL_INPUT_DIV = 0.6
FULL_VPA       = 3.3
FULL_IPA_A     = 0.045
FULL_RIPPLE_V  = 0.05
FULL_RIPPLE_A  = 0.02
FULL_ICORE_A   = 0.004
FULL_DRAIN_P_V = 1.8
FULL_DRAIN_N_V = 1.6

H3_DBC = -25.0

RAPP_GAIN_DB = 30.0
RAPP_PSAT    = 20.0
RAPP_ORDER   = 2
SWEEP_DBM    = (-32.0, -14.0, -13.0, -12.0, -11.0, -10.0)

KICK_PEAK_V = 0.08
KICK_TAU_S  = 2e-9
KICK_TIME_S = 5e-9

CHECK_PIN_DBM   = (-20.0, 0.0, 4.0)
CHECK_GAIN_DB   = (20.5, 20.0, 17.0)
CHECK_PHASE_DEG = (-112.0, 200.0, 95.0)
CHECK_IPA_A     = (0.009, 0.067, 0.073)
CHECK_ICORE_A   = (0.004, 0.0041, 0.0042)

# Tones 100 MHz apart keep the case small. The post reads both tones from
# the meta file, and the beat period is then 10 ns.
TONE_F1       = F0
TONE_F2       = F0 + 1e8
TONE_PIN_DBM  = (-15.0, -10.0, -5.0)
TONE_K1       = 2.5
TONE_K3       = -0.66
TONE_PERIODS  = 25
TONE_SKEW_DBC = ((-40.0, -30.0), (-28.0, -36.0))

# Power levels 0 to 7 and off, with unequal steps, so a level read from the
# wrong file moves the smallest or the largest step
STEP_POUT_DBM   = (1.0, 4.5, 7.0, 10.0, 12.0, 15.0, 17.0, 19.5)
STEP_OFF_DBM    = -16.0
STEP_IPA_A      = (0.008, 0.011, 0.015, 0.019, 0.026, 0.034, 0.045, 0.056)
STEP_OFF_IPA_A  = 0.0075
STEP_ICORE_A    = 0.003
STEP_PEAK_BASE  = {"vgs_thin_peak_v": 0.8, "vds_thin_peak_v": 1.1, "vdg_thin_peak_v": 0.4,
                   "vgd_cas_peak_v": 1.4, "vgd_drv_peak_v": 1.5}
STEP_PEAK_SLOPE = 0.05
STEP_RAMP       = 0.05
STEP_OFF_DRIFT  = -0.1


def rapp_pout_dbm(pin_dbm):
    ratio = 10.0 ** ((np.asarray(pin_dbm) + RAPP_GAIN_DB - RAPP_PSAT) / 10.0)
    return RAPP_PSAT + 10.0 * np.log10(ratio / (1.0 + ratio ** RAPP_ORDER) ** (1.0 / RAPP_ORDER))


def rapp_ip1db_dbm():
    ratio = (10.0 ** (0.1 * RAPP_ORDER) - 1.0) ** (1.0 / RAPP_ORDER)
    return RAPP_PSAT + 10.0 * math.log10(ratio) - RAPP_GAIN_DB


def peak_for_dbm(dbm, resistance):
    return math.sqrt(2.0 * resistance * 1e-3 * 10.0 ** (dbm / 10.0))


def source_peak(pin_dbm):
    """Open-circuit differential peak behind 2 x RSRC for an available power."""
    return math.sqrt(1e-3 * 10.0 ** (pin_dbm / 10.0) * 8.0 * 2.0 * RSRC)


# ----------------------------------------------------------------------------
# File writers
# ----------------------------------------------------------------------------
def wrdata_text(names, columns):
    """Text in the layout of ngspice wrdata with wr_singlescale and
    wr_vecnames. A complex column is written as two columns of one name."""
    labels = []
    flat = []
    for name, column in zip(names, columns):
        column = np.asarray(column)
        if np.iscomplexobj(column):
            labels += [name, name]
            flat += [column.real, column.imag]
        else:
            labels.append(name)
            flat.append(column)
    lines = ["".join(f" {label:<15}" for label in labels)]
    for row in np.column_stack(flat):
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def meta_text(values):
    return "".join(f"{key} = {value:.8e}\n" if isinstance(value, float) else f"{key} = {value}\n"
                   for key, value in values.items())


def uniform_time(cycles, points_per_cycle):
    return np.arange(round(cycles * points_per_cycle) + 1) * (PERIOD / points_per_cycle)


def ramp(time, length):
    return np.minimum(1.0, time / length)


# ----------------------------------------------------------------------------
# Reader cases
# ----------------------------------------------------------------------------
def reader_cases():
    time = uniform_time(2, 16)
    out = 0.5 * np.sin(2 * np.pi * F0 * time)
    current = -0.04 + 0.01 * np.cos(4 * np.pi * F0 * time)
    base = wrdata_text(["time", "v(out)", "i(vpa)"], [time, out, current])
    lines = base.splitlines(keepends=True)

    def edited(index, column, field):
        fields = lines[index].split()
        fields[column] = field
        changed = lines.copy()
        changed[index] = "".join(f"{value:>15} " for value in fields) + "\n"
        return "".join(changed)

    return {
        "wave_base.dat":           base,
        "wave_base.meta":          meta_text({"tstop": float(time[-1]), "f0": "1.9E9",
                                              "cycles": 2}),
        "wave_bad.meta":           "tstop = 2e-9\nf0 1.9e9\n",
        "wave_garbled.meta":       "tstop = 2e-9\nf0 = 1.9e9x\n",
        "wave_cut_mid_line.dat":   base[: len(base) - len(lines[-1]) // 2],
        "wave_cut_mid_number.dat": base[:-8],
        "wave_cut_short.dat":      "".join(lines[:-4]),
        "wave_garbled.dat":        edited(12, 2, "-3.00000#00e-02"),
        "wave_underscore.dat":     edited(5, 1, "1_0"),
        "wave_nan.dat":            edited(20, 2, "nan"),
        "wave_inf.dat":            edited(21, 1, "-inf"),
        "wave_repeat.dat":         edited(9, 0, lines[8].split()[0]),
        "wave_empty.dat":          "",
        "wave_header_only.dat":    lines[0],
    }


# ----------------------------------------------------------------------------
# Measurement cases
# ----------------------------------------------------------------------------
def measure_cases():
    cases = {}
    omega = 2 * np.pi * F0

    # known power at the load
    time = uniform_time(3, 128)
    out = peak_for_dbm(SINE_POUT_DBM, RLOAD) * np.sin(omega * time + 0.3)
    cases["wave_sine.dat"] = wrdata_text(["time", "v(out)"], [time, out])

    # supply, delivered and inverted
    time = uniform_time(2, 32)
    volts = 3.3 + 0.05 * np.cos(2 * omega * time)
    amps = -(0.04 + 0.02 * np.cos(2 * omega * time))
    cases["wave_supply.dat"] = wrdata_text(["time", "v(vddpa)", "i(vpa)"], [time, volts, amps])
    cases["wave_supply_flipped.dat"] = wrdata_text(["time", "v(vddpa)", "i(vpa)"],
                                                   [time, volts, -amps])

    # third harmonic after a start-up burst, uniform and non-uniform grids
    amplitude_3 = 10.0 ** (H3_DBC / 20.0)
    for name, time in (("uniform", uniform_time(4, 200)),
                       ("nonuniform", nonuniform_time(4, 200, seed=19))):
        burst = np.where(time < 1.5 * PERIOD, 0.7 * np.cos(2 * omega * time) + 0.4, 0.0)
        out = np.sin(omega * time) + amplitude_3 * np.sin(3 * omega * time + 1.1) + burst
        cases[f"wave_h3_{name}.dat"] = wrdata_text(["time", "v(out)"], [time, out])

    # settled, ramping output, drifting current
    time = uniform_time(6, 64)
    cases["wave_settled.dat"] = settle_case(time, 0.0, 0.0)
    cases["wave_ramping.dat"] = settle_case(time, 0.05, 0.0)
    cases["wave_drifting.dat"] = settle_case(time, 0.0, 0.02)
    return cases


def nonuniform_time(cycles, points_per_cycle, seed):
    generator = np.random.default_rng(seed)
    steps = (PERIOD / points_per_cycle) * generator.uniform(0.3, 1.7, 2 * cycles * points_per_cycle)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    stop = cycles * PERIOD
    return np.append(time[time < stop - 0.2 * PERIOD / points_per_cycle], stop)


def settle_case(time, pout_ramp, current_ramp):
    progress = time / time[-1]
    out = 2.0 * (1.0 + pout_ramp * progress) * np.sin(2 * np.pi * F0 * time)
    amps = -0.04 * (1.0 + current_ramp * progress)
    return wrdata_text(["time", "v(out)", "i(vpa)"], [time, out, amps])


# ----------------------------------------------------------------------------
# Bench cases
# ----------------------------------------------------------------------------
def full_columns(hd2_dbc=FULL_HD2_DBC, hd4_dbc=FULL_HD4_DBC):
    time = uniform_time(2.5, 128)
    omega = 2 * np.pi * F0
    envelope = ramp(time, 0.3 * PERIOD)
    fundamental = peak_for_dbm(FULL_POUT_DBM, RLOAD)
    second = fundamental * 10.0 ** (hd2_dbc / 20.0)
    third = fundamental * 10.0 ** (FULL_HD3_DBC / 20.0)
    fourth = fundamental * 10.0 ** (hd4_dbc / 20.0)

    out = envelope * (fundamental * np.sin(omega * time + 0.4)
                      + second * np.sin(2 * omega * time + 1.1)
                      + third * np.sin(3 * omega * time - 0.7)
                      + fourth * np.sin(4 * omega * time + 2.3))
    ripple = envelope * np.cos(2 * omega * time)
    source = envelope * FULL_SOURCE_V * np.sin(omega * time)
    drive = envelope * np.sin(omega * time + 0.1)
    return {
        "time":          time,
        "v(out)":        out,
        "v(vddpa)":      FULL_VPA + FULL_RIPPLE_V * ripple,
        "i(vpa)":        -(FULL_IPA_A + FULL_RIPPLE_A * ripple),
        "v(vdd)":        np.full_like(time, FULL_VPA),
        "i(vcore)":      np.full_like(time, -FULL_ICORE_A),
        "v(sp)":         source,
        "v(inp)":        FULL_INPUT_DIV * source,
        "v(sn)":         -source,
        "v(inn)":        -FULL_INPUT_DIV * source,
        "v(pa_dp)":      FULL_VPA + FULL_DRAIN_P_V * drive,
        "v(pa_dn)":      FULL_VPA - FULL_DRAIN_N_V * drive,
    }


def full_expected():
    pout = 1e-3 * 10.0 ** (FULL_POUT_DBM / 10.0)
    side = FULL_INPUT_DIV * (1.0 - FULL_INPUT_DIV) * FULL_SOURCE_V ** 2 / (2.0 * RSRC)
    pin = 2.0 * side
    ppa = FULL_VPA * FULL_IPA_A + FULL_RIPPLE_V * FULL_RIPPLE_A / 2.0
    pcore = FULL_VPA * FULL_ICORE_A
    return {
        "pout_dbm":            FULL_POUT_DBM,
        "pin_dbm":             10.0 * math.log10(pin / 1e-3),
        "drain_eff_pct":       100.0 * pout / ppa,
        "pae_pct":             100.0 * (pout - pin) / (ppa + pcore),
        "hd2_dbc":             FULL_HD2_DBC,
        "hd3_dbc":             FULL_HD3_DBC,
        "hd4_dbc":             FULL_HD4_DBC,
        "idd_pa_ma":           1e3 * FULL_IPA_A,
        "idd_core_ma":         1e3 * FULL_ICORE_A,
        "drain_swing_p_v":     FULL_DRAIN_P_V,
        "drain_swing_n_v":     FULL_DRAIN_N_V,
        "drain_swing_min_v":   FULL_DRAIN_N_V,
        "drain_imbalance_pct": 100.0 * 0.2 / 1.7,
        "cm_swing_v":          0.1,
        "settle_pout_db":      0.0,
        "settle_idd_pct":      0.0,
    }


def full_meta():
    return {"tstop": 2.5 * PERIOD, "tstart": 0.4 * PERIOD, "f0": F0, "cycles": 2,
            "rload": RLOAD, "rsource": RSRC}


def full_cases():
    columns = full_columns()
    names = list(columns)
    flipped = dict(columns)
    flipped["i(vpa)"] = -columns["i(vpa)"]

    # second and fourth harmonics traded, with every other column as full_ok
    swapped = full_columns(hd2_dbc=FULL_HD4_DBC, hd4_dbc=FULL_HD2_DBC)
    return {
        "full_ok.dat":       wrdata_text(names, columns.values()),
        "full_ok.meta":      meta_text(full_meta()),
        "full_flipped.dat":  wrdata_text(names, flipped.values()),
        "full_flipped.meta": meta_text(full_meta()),
        "full_swapped.dat":  wrdata_text(names, swapped.values()),
        "full_swapped.meta": meta_text(full_meta()),
    }


def compression_cases():
    cases = {}
    time = uniform_time(2.5, 64)
    omega = 2 * np.pi * F0
    envelope = ramp(time, 0.2 * PERIOD)
    for step, pin_dbm in enumerate(SWEEP_DBM, start=1):
        pout_dbm = float(rapp_pout_dbm(pin_dbm))
        source = math.sqrt(1e-3 * 10.0 ** (pin_dbm / 10.0) * 8.0 * 2.0 * RSRC)
        half = envelope * 0.5 * source * np.sin(omega * time)
        out = envelope * peak_for_dbm(pout_dbm, RLOAD) * np.sin(omega * time + 0.05 * step)
        amps = -(0.01 + 0.03 * 10.0 ** ((pout_dbm - RAPP_PSAT) / 10.0))
        columns = [time, out, half, 0.5 * half, -half, -0.5 * half,
                   np.full_like(time, 3.3), np.full_like(time, amps)]
        cases[f"compression_ok_{step}.dat"] = wrdata_text(
            ["time", "v(out)", "v(sp)", "v(inp)", "v(sn)", "v(inn)", "v(vddpa)", "i(vpa)"], columns)
    meta = {"tstop": 2.5 * PERIOD, "tstart": 0.3 * PERIOD, "f0": F0, "cycles": 2,
            "rload": RLOAD, "rsource": RSRC, "steps": len(SWEEP_DBM)}
    cases["compression_ok.meta"] = meta_text(meta)
    return cases


# mixed-mode two-port of the synthetic amplifier, ports in the order d, c, s
def sparam_mixed(frequency):
    size = frequency.size
    s = np.zeros((size, 3, 3), dtype=complex)
    s[:, 0, 0] = 0.2 + 0.1j
    s[:, 1, 1] = 0.5
    s[:, 2, 2] = 0.3
    s[:, 2, 0] = 10.0 + 2.0 * (frequency - F0) / 1e9
    s[:, 0, 2] = 0.01 + 0.02 * np.exp(-(((frequency - 3e9) / 1e9) ** 2))
    s[:, 0, 1] = s[:, 1, 0] = 0.05
    s[:, 2, 1] = 0.1
    s[:, 1, 2] = 0.02
    return s


def sparam_single(frequency):
    """Single-ended 3-port from sparam_mixed, with the textbook transform
    a_d = (a1 - a2)/sqrt(2), a_c = (a1 + a2)/sqrt(2) for equal real z0."""
    root = math.sqrt(0.5)
    transform = np.array([[root, -root, 0.0], [root, root, 0.0], [0.0, 0.0, 1.0]])
    return transform.T @ sparam_mixed(frequency) @ transform


def sparam_text(frequency):
    single = sparam_single(frequency)
    names = ["frequency"]
    columns = [frequency]
    for column in range(3):
        for row in range(3):
            names.append(f"S_{row + 1}_{column + 1}")
            columns.append(single[:, row, column])
    return wrdata_text(names, columns)


def sparam_cases():
    meta = {"f0": F0, "fmin": 1e8, "fmax": 1e10, "rsource": RSRC, "rload": RLOAD}
    return {
        "sparam_ok.dat":      sparam_text(np.linspace(1e8, 1e10, 41)),
        "sparam_ok.meta":     meta_text(meta),
        "sparam_narrow.dat":  sparam_text(np.linspace(1e8, 5e9, 21)),
        "sparam_narrow.meta": meta_text(meta),
    }


def cm_kick_cases():
    time = np.arange(401) * 1e-10
    elapsed = np.maximum(time - KICK_TIME_S, 0.0)
    kick = np.where(time >= KICK_TIME_S, KICK_PEAK_V * np.exp(-elapsed / KICK_TAU_S), 0.0)
    differential = 0.05 * np.sin(2 * np.pi * F0 * time)
    dp = 3.3 + kick + differential
    dn = 3.3 + kick - differential
    return {
        "cm_kick_ok.dat":  wrdata_text(["time", "v(pa_dp)", "v(pa_dn)"], [time, dp, dn]),
        "cm_kick_ok.meta": meta_text({"tstop": float(time[-1]), "tkick": KICK_TIME_S}),
    }


def checkpoint_columns(step):
    time = uniform_time(2.5, 128)
    omega = 2 * np.pi * F0
    envelope = ramp(time, 0.3 * PERIOD)
    source = envelope * 0.5 * source_peak(CHECK_PIN_DBM[step]) * np.sin(omega * time)
    pout_dbm = CHECK_PIN_DBM[step] + CHECK_GAIN_DB[step]
    phase = math.radians(CHECK_PHASE_DEG[step])
    ripple = envelope * np.cos(2 * omega * time)
    return {
        "time":     time,
        "v(out)":   envelope * peak_for_dbm(pout_dbm, RLOAD) * np.sin(omega * time + phase),
        "v(sp)":    source,
        "v(inp)":   FULL_INPUT_DIV * source,
        "v(sn)":    -source,
        "v(inn)":   -FULL_INPUT_DIV * source,
        "v(vddpa)": FULL_VPA + FULL_RIPPLE_V * ripple,
        "i(vpa)":   -(CHECK_IPA_A[step] + FULL_RIPPLE_A * ripple),
        "v(vdd)":   np.full_like(time, FULL_VPA),
        "i(vcore)": np.full_like(time, -CHECK_ICORE_A[step]),
    }


def checkpoints_expected():
    expected = {}
    for step in range(len(CHECK_PIN_DBM)):
        pin_avs = CHECK_PIN_DBM[step]
        pout_dbm = pin_avs + CHECK_GAIN_DB[step]
        pout = 1e-3 * 10.0 ** (pout_dbm / 10.0)
        half = 0.5 * source_peak(pin_avs)
        pin = 2.0 * FULL_INPUT_DIV * (1.0 - FULL_INPUT_DIV) * half ** 2 / (2.0 * RSRC)
        ppa = FULL_VPA * CHECK_IPA_A[step] + FULL_RIPPLE_V * FULL_RIPPLE_A / 2.0
        pcore = FULL_VPA * CHECK_ICORE_A[step]
        phase = (CHECK_PHASE_DEG[step] + 180.0) % 360.0 - 180.0
        number = step + 1
        expected |= {
            f"pin_avs_dbm_{number}":   pin_avs,
            f"pout_dbm_{number}":      pout_dbm,
            f"gain_db_{number}":       CHECK_GAIN_DB[step],
            f"phase_deg_{number}":     phase,
            f"drain_eff_pct_{number}": 100.0 * pout / ppa,
            f"pae_pct_{number}":       100.0 * (pout - pin) / (ppa + pcore),
            f"idd_pa_ma_{number}":     1e3 * CHECK_IPA_A[step],
            f"idd_core_ma_{number}":   1e3 * CHECK_ICORE_A[step],
        }
    return expected


def checkpoints_meta(steps):
    return full_meta() | {"steps": steps}


def checkpoints_cases():
    names = list(checkpoint_columns(0))
    cases = {f"checkpoints_ok_{step + 1}.dat": wrdata_text(names, checkpoint_columns(step).values())
             for step in range(len(CHECK_PIN_DBM))}
    cases["checkpoints_ok.meta"] = meta_text(checkpoints_meta(len(CHECK_PIN_DBM)))
    return cases


# ----------------------------------------------------------------------------
# Two-tone cases
# ----------------------------------------------------------------------------
def two_tone_columns(pin_dbm, k3, products=(0.0, 0.0), upper_scale=1.0, drift=0.0):
    """Two source tones of pin_dbm each through k1 u + k3 u^3, plus products
    at 2 f1 - f2 and 2 f2 - f1 of the given peak voltages."""
    time = uniform_time(TONE_PERIODS, 32)
    envelope = ramp(time, 0.2 * PERIOD)
    tones = (np.sin(2 * np.pi * TONE_F1 * time)
             + upper_scale * np.sin(2 * np.pi * TONE_F2 * time + 0.3))
    drive = envelope * source_peak(pin_dbm) * tones
    low = np.sin(2 * np.pi * (2 * TONE_F1 - TONE_F2) * time + 0.7)
    high = np.sin(2 * np.pi * (2 * TONE_F2 - TONE_F1) * time - 0.4)
    out = (TONE_K1 * drive + k3 * drive ** 3 + envelope * (products[0] * low + products[1] * high))
    out = out * (1.0 + drift * time / time[-1])
    return {
        "time":   time,
        "v(out)": out,
        "v(sp)":  0.5 * drive,
        "v(sn)":  -0.5 * drive,
        "i(vpa)": -(0.03 + 0.01 * drive ** 2),
    }


def two_tone_expected(pin_dbm):
    """Known answers of k1 u + k3 u^3 for two equal tones of amplitude s,
    with (9/4) k3 s^3 at each tone and (3/4) k3 s^3 at each product."""
    size = source_peak(pin_dbm)
    tone = TONE_K1 * size + 2.25 * TONE_K3 * size ** 3
    product = 0.75 * abs(TONE_K3) * size ** 3
    im3 = 20.0 * math.log10(product / abs(tone))
    return {
        "pin_tone_dbm":  pin_dbm,
        "pout_tone_dbm": 10.0 * math.log10(tone ** 2 / (2.0 * RLOAD) / 1e-3),
        "im3_low_dbc":   im3,
        "im3_high_dbc":  im3,
        "im3_dbc":       im3,
    }


def two_tone_meta(steps):
    return {"tstop": TONE_PERIODS * PERIOD, "tstart": 1.5 * PERIOD, "f1": TONE_F1,
            "f2": TONE_F2, "cycles": 4, "rload": RLOAD, "rsource": RSRC, "steps": steps}


def two_tone_text(columns):
    return wrdata_text(list(columns), columns.values())


def two_tone_cases():
    cases = {}
    for step, pin_dbm in enumerate(TONE_PIN_DBM, start=1):
        cases[f"two_tone_ok_{step}.dat"] = two_tone_text(
            two_tone_columns(pin_dbm, TONE_K3))
    cases["two_tone_ok.meta"] = meta_text(two_tone_meta(len(TONE_PIN_DBM)))

    # linear tones with unequal products, upper worse and then lower worse
    tone = TONE_K1 * source_peak(TONE_PIN_DBM[1])
    for step, dbc in enumerate(TONE_SKEW_DBC, start=1):
        products = tuple(tone * 10.0 ** (value / 20.0) for value in dbc)
        cases[f"two_tone_skew_{step}.dat"] = two_tone_text(
            two_tone_columns(TONE_PIN_DBM[1], 0.0, products))
    cases["two_tone_skew.meta"] = meta_text(two_tone_meta(len(TONE_SKEW_DBC)))
    return cases


# ----------------------------------------------------------------------------
# Steps cases
# ----------------------------------------------------------------------------
def step_levels():
    """Level name, output power and supply current of each level, off last."""
    levels = [(str(level), pout, current)
              for level, (pout, current) in enumerate(zip(STEP_POUT_DBM, STEP_IPA_A))]
    return levels + [("off", STEP_OFF_DBM, STEP_OFF_IPA_A)]


def step_peak(peak, index):
    # level 7 holds the worst peak, and off sits under level 0
    return round(STEP_PEAK_BASE[peak] + STEP_PEAK_SLOPE * ((index + 1) % 9), 6)


def step_columns(pout_dbm, ipa, drift=0.0, cycles=2.5):
    time = uniform_time(cycles, 32)
    omega = 2 * np.pi * F0
    envelope = ramp(time, 0.3 * PERIOD)
    growth = 1.0 + drift * time / time[-1]
    source = envelope * FULL_SOURCE_V * np.sin(omega * time)
    ripple = envelope * np.cos(2 * omega * time)
    return {
        "time":     time,
        "v(out)":   envelope * growth * peak_for_dbm(pout_dbm, RLOAD) * np.sin(omega * time + 0.6),
        "v(vddpa)": FULL_VPA + FULL_RIPPLE_V * ripple,
        "i(vpa)":   -(ipa + FULL_RIPPLE_A * ripple),
        "v(vdd)":   np.full_like(time, FULL_VPA),
        "i(vcore)": np.full_like(time, -STEP_ICORE_A),
        "v(sp)":    source,
        "v(inp)":   FULL_INPUT_DIV * source,
        "v(sn)":    -source,
        "v(inn)":   -FULL_INPUT_DIV * source,
    }


def step_off_columns():
    """Off state on a longer run, its output falling by STEP_OFF_DRIFT from
    the first half of the window to the second. The window's mean amplitude
    gives STEP_OFF_DBM."""
    columns = step_columns(STEP_OFF_DBM, STEP_OFF_IPA_A, cycles=3.5)
    time = columns["time"]
    ratio = 10.0 ** (STEP_OFF_DRIFT / 20.0)
    first = 2.0 / (1.0 + ratio)
    scale = np.where(time < 2.5 * PERIOD, first, first * ratio)
    columns["v(out)"] = scale * np.sin(2 * np.pi * F0 * time) * peak_for_dbm(STEP_OFF_DBM, RLOAD)
    return columns


def steps_meta():
    meta = full_meta() | {"off_tstop": 3.5 * PERIOD, "off_tstart": 1.4 * PERIOD, "pavs": 0.0}
    for index, (name, _, _) in enumerate(step_levels()):
        meta |= {f"{peak}_{name}": step_peak(peak, index) for peak in STEP_PEAK_BASE}
    return meta


def steps_expected():
    side = FULL_INPUT_DIV * (1.0 - FULL_INPUT_DIV) * FULL_SOURCE_V ** 2 / (2.0 * RSRC)
    pin = 2.0 * side
    pcore = FULL_VPA * STEP_ICORE_A
    expected = {}
    for index, (name, pout_dbm, ipa) in enumerate(step_levels()):
        pout = 1e-3 * 10.0 ** (pout_dbm / 10.0)
        ppa = FULL_VPA * ipa + FULL_RIPPLE_V * FULL_RIPPLE_A / 2.0
        expected |= {
            f"pout_dbm_{name}":      pout_dbm,
            f"drain_eff_pct_{name}": 100.0 * pout / ppa,
            f"pae_pct_{name}":       100.0 * (pout - pin) / (ppa + pcore),
            f"idd_pa_ma_{name}":     1e3 * ipa,
            f"idd_core_ma_{name}":   1e3 * STEP_ICORE_A,
        }
        expected |= {f"{peak}_{name}": step_peak(peak, index) for peak in STEP_PEAK_BASE}
    expected |= {
        "off_drift_db":       STEP_OFF_DRIFT,
        "off_settle_db":      -STEP_OFF_DRIFT,
        "off_settle_idd_pct": 0.0,
    }
    steps = np.diff(STEP_POUT_DBM)
    expected |= {
        "step_min_db":       float(min(steps)),
        "step_max_db":       float(max(steps)),
        "pout_low_dbm":      STEP_POUT_DBM[0],
        "pout_off_dbm":      STEP_OFF_DBM,
        "off_under_low_db":  STEP_POUT_DBM[0] - STEP_OFF_DBM,
        "off_under_full_db": STEP_POUT_DBM[-1] - STEP_OFF_DBM,
    }
    expected |= {peak: step_peak(peak, len(STEP_POUT_DBM) - 1) for peak in STEP_PEAK_BASE}
    return expected


def steps_cases():
    cases = {}
    for name, pout_dbm, ipa in step_levels():
        columns = step_off_columns() if name == "off" else step_columns(pout_dbm, ipa)
        cases[f"steps_ok_{name}.dat"] = wrdata_text(list(columns), columns.values())
    cases["steps_ok.meta"] = meta_text(steps_meta())

    # level 3 still rising through the window
    columns = step_columns(STEP_POUT_DBM[3], STEP_IPA_A[3], drift=STEP_RAMP)
    cases["steps_rising_3.dat"] = wrdata_text(list(columns), columns.values())
    return cases


def all_cases():
    cases = {}
    for group in (reader_cases, measure_cases, full_cases, compression_cases,
                  sparam_cases, cm_kick_cases):
        cases.update(group())
    return cases


# Kept out of all_cases, because tests/test_waveform.py counts the files of
# all_cases by the prefixes of its own groups. tests/test_post.py checks these.
RECORD_PREFIXES = ("checkpoints_", "two_tone_")


def record_cases():
    return checkpoints_cases() | two_tone_cases()


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in (all_cases() | record_cases() | steps_cases()).items():
        (folder / name).write_text(text)


if __name__ == "__main__":
    write_cases(sys.argv[1] if len(sys.argv) > 1 else CASES)

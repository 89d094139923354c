# ============================================================================
# test_model.py    Tests of the envelope model and its table files
# ============================================================================
import math

import numpy as np
import pytest

from make_cases import RAPP_GAIN_DB, SWEEP_DBM, rapp_ip1db_dbm, rapp_pout_dbm
from tramp19 import measure
from tramp19.model import (MIN_ROWS, TABLE_COLUMNS, Model, ModelError, TwoTone, agreement, fit,
                           read_table, write_table)

VDD       = 3.3
NOISE     = -150.0
GENERATOR = "tests/test_model.py"


def watt(dbm):
    return 1e-3 * 10.0 ** (np.asarray(dbm, dtype=float) / 10.0)


def wrap(angle):
    return 180.0 - np.mod(180.0 - np.asarray(angle), 360.0)


def table(pin, gain, phase=None, idd_pa=None, idd_core=None, meta=None):
    pin = np.asarray(pin, dtype=float)
    return Model(pin_dbm=pin,
                 gain_db=np.broadcast_to(gain, pin.shape),
                 phase_deg=np.zeros_like(pin) if phase is None else phase,
                 idd_pa_ma=np.full_like(pin, 40.0) if idd_pa is None else idd_pa,
                 idd_core_ma=np.full_like(pin, 5.0) if idd_core is None else idd_core,
                 vdd=VDD, noise_dbm_hz=NOISE, meta=meta or {})


# ----------------------------------------------------------------------------
# Rapp amplifier with AM-PM
# ----------------------------------------------------------------------------
AM_PM_SLOPE = 0.4
AM_PM_START = -30.0
PHASE_ZERO  = 175.0


def rapp_am_pm_deg(pin):
    return AM_PM_SLOPE * np.clip(np.asarray(pin) - AM_PM_START, 0.0, None)


def rapp_gain_db(pin, expansion_db=0.0):
    # The bump lies 14 dB below the 1 dB point and 15 dB above the lowest
    # row, so it leaves the closed-form compression point unchanged.
    bump = expansion_db * np.exp(-(((np.asarray(pin) + 25.0) / 2.0) ** 2))
    return rapp_pout_dbm(pin) - pin + bump


def rapp_model(expansion_db=0.0):
    pin = np.arange(-40.0, 5.0 + 1e-9, 0.25)
    return table(pin, rapp_gain_db(pin, expansion_db), rapp_am_pm_deg(pin))


def ramp_readings(low, high, count, seed):
    """Per-cycle readings of a ramp rising at an uneven rate."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, count - 1)
    position = np.concatenate(([0.0], np.cumsum(steps)))
    pin = low + (high - low) * position / position[-1]
    pout = rapp_pout_dbm(pin)
    return {
        "pin_dbm":     pin,
        "phase_deg":   wrap(PHASE_ZERO + rapp_am_pm_deg(pin)),
        "idd_pa_ma":   10.0 + 30.0 * 10.0 ** ((pout - 20.0) / 10.0),
        "idd_core_ma": np.full_like(pin, 4.0),
    }


def fit_readings(readings, gain_db, step_db=0.25):
    return fit(readings["pin_dbm"], gain_db, readings["phase_deg"], readings["idd_pa_ma"],
               readings["idd_core_ma"], VDD, NOISE, {"corner": "tt"}, step_db)


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("expansion_db", [0.0, 0.3])
def test_fit_recovers_rapp_compression(expansion_db):
    readings = ramp_readings(-40.0, 5.0, 3000, seed=19)
    model = fit_readings(readings, rapp_gain_db(readings["pin_dbm"], expansion_db))

    op1db = rapp_ip1db_dbm() + RAPP_GAIN_DB - 1.0
    assert model.op1db_dbm == pytest.approx(op1db, abs=0.05)
    assert model.ip1db_dbm == pytest.approx(rapp_ip1db_dbm(), abs=0.05)
    assert model.gain_ss_db == pytest.approx(RAPP_GAIN_DB, abs=0.01)
    assert model.compression().gain_expansion_db == pytest.approx(expansion_db, abs=0.02)

    # the wrapped phase readings come back unwrapped and relative
    assert model.phase_deg[0] == 0.0
    pins = np.array([-35.0, -20.0, -11.0, 4.0])
    assert model.am_pm_deg(pins) == pytest.approx(rapp_am_pm_deg(pins), abs=0.01)
    assert model.meta == {"corner": "tt"}


def test_fit_bins_no_wider_than_step():
    readings = ramp_readings(-40.0, 5.0, 3000, seed=7)
    model = fit_readings(readings, rapp_gain_db(readings["pin_dbm"]), step_db=0.25)
    assert model.pin_dbm.size == 180
    assert np.all(np.diff(model.pin_dbm) < 0.3)


def test_fit_gap_refused():
    readings = ramp_readings(-40.0, 5.0, 3000, seed=19)
    kept = (readings["pin_dbm"] < -20.0) | (readings["pin_dbm"] > -19.0)
    readings = {name: values[kept] for name, values in readings.items()}
    with pytest.raises(ModelError, match=r"holds 0 reading"):
        fit_readings(readings, rapp_gain_db(readings["pin_dbm"]))


def test_fit_fast_ramp_refused():
    pin = np.arange(-40.0, 5.0, 0.3)
    readings = {"pin_dbm": pin, "phase_deg": np.zeros_like(pin),
                "idd_pa_ma": np.full_like(pin, 40.0), "idd_core_ma": np.full_like(pin, 4.0)}
    with pytest.raises(ModelError, match=r"holds [01] reading\(s\), fewer than two"):
        fit_readings(readings, rapp_gain_db(pin))


def test_fit_falling_ramp_refused():
    readings = ramp_readings(-40.0, 5.0, 3000, seed=19)
    readings["pin_dbm"][1500] = readings["pin_dbm"][1498]
    with pytest.raises(ModelError, match="reading 1501"):
        fit_readings(readings, rapp_gain_db(readings["pin_dbm"]))


# ----------------------------------------------------------------------------
# AM-PM
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("slope", [2.0, -2.0])
def test_am_pm_sign_and_slope(slope):
    pin = np.arange(-30.0, 0.0 + 1e-9, 1.0)
    model = table(pin, 20.0, slope * (pin - pin[0]))

    pins = np.array([-29.3, -17.45, -8.0, -0.2, 0.0])
    expected = slope * (pins - pin[0])
    assert model.am_pm_deg(pins) == pytest.approx(expected, abs=1e-9)
    rise = (model.am_pm_deg(-5.0) - model.am_pm_deg(-25.0)) / 20.0
    assert rise == pytest.approx(slope, abs=1e-12)

    a = np.sqrt(watt(pins)) * np.exp(0.7j)
    assert model.phase(a) == pytest.approx(np.radians(expected), abs=1e-9)
    turned = np.angle(model.output(a) / a)
    assert np.sign(turned).tolist() == [math.copysign(1.0, slope)] * 5
    assert turned == pytest.approx(np.radians(expected), abs=1e-9)
    assert np.abs(model.output(a)) == pytest.approx(10.0 * np.abs(a), rel=1e-12)

    # small signal holds the lowest row, down to zero drive
    assert model.am_pm_deg(-45.0) == 0.0
    assert model.phase(np.array([0.0, 1e-6]))[0] == 0.0
    assert model.output(0.0) == 0.0


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
TONE_DBM = -10.0
C1       = 10.0 * np.exp(0.5j)


def cubic_model(c3, tone_dbm):
    pin = np.arange(tone_dbm - 50.0, tone_dbm + 6.6, 0.05)
    response = C1 + c3 * watt(pin)
    phase = np.degrees(np.unwrap(np.angle(response)))
    return table(pin, 20.0 * np.log10(np.abs(response)), phase - phase[0])


@pytest.mark.parametrize("ratio", [-0.03 * np.exp(0.3j), 0.02 * np.exp(-0.4j)],
                         ids=["compressive", "expansive"])
def test_two_tone_of_cubic(ratio):
    amplitude = math.sqrt(float(watt(TONE_DBM)))
    c3 = ratio * C1 / amplitude ** 2
    model = cubic_model(c3, TONE_DBM)
    result = model.two_tone(TONE_DBM, spacing_hz=1e6)

    tone = abs(C1 * amplitude + 3.0 * c3 * amplitude ** 3)
    product = abs(c3) * amplitude ** 3

    # A DFT bin is a mean of samples times unit phasors, so the model's
    # departure from the exact cubic moves a bin by no more than the
    # largest departure over the envelope range 0 to 2A. That maximum is
    # taken on a grid 50 times finer than the table rows and doubled to
    # cover the grid. It also covers any folding of high-order products.
    grid = np.linspace(0.0, 2.0 * amplitude, 200001)
    rotation = np.exp(-1j * np.angle(C1 + c3 * watt(model.pin_dbm[0])))
    exact = (C1 + c3 * grid ** 2) * rotation * grid
    bound = 2.0 * float(np.max(np.abs(model.output(grid) - exact)))
    tone_tolerance = -20.0 * math.log10(1.0 - bound / tone)
    product_tolerance = -20.0 * math.log10(1.0 - bound / product)
    assert product_tolerance < 0.01

    assert result.pout_tone_dbm == pytest.approx(10.0 * math.log10(tone ** 2 / 1e-3),
                                                 abs=tone_tolerance)
    expected_dbc = 20.0 * math.log10(product / tone)
    for measured in (result.im3_low_dbc, result.im3_high_dbc, result.im3_dbc):
        assert measured == pytest.approx(expected_dbc, abs=tone_tolerance + product_tolerance)


def test_two_tone_peak_above_table_refused():
    model = cubic_model(-0.03 * C1 / float(watt(TONE_DBM)), TONE_DBM)
    top = model.pin_dbm[-1]
    model.two_tone(top - 6.03)
    with pytest.raises(ModelError, match="peak at .* above the table's top row"):
        model.two_tone(top - 6.0)


@pytest.mark.parametrize("low, high", [(-30.0, -35.0), (-35.0, -30.0)])
def test_im3_is_worse_of_two(low, high):
    assert TwoTone(10.0, low, high).im3_dbc == -30.0


# ----------------------------------------------------------------------------
# Range
# ----------------------------------------------------------------------------
def test_drive_above_table_refused():
    model = rapp_model()
    assert model.gain(math.sqrt(float(watt(5.0)))) == pytest.approx(
        10.0 ** (model.gain_db[-1] / 20.0), rel=1e-12)
    assert model.gain(0.0) == 10.0 ** (model.gain_db[0] / 20.0)

    a = np.array([0.01, math.sqrt(float(watt(5.2)))])
    for call in (model.gain, model.phase, model.output, model.supply_current,
                 model.pa_current):
        with pytest.raises(ModelError, match=r"5\.2 dBm .* top row at 5 dBm"):
            call(a)
    for call in (model.gain_db_at, model.am_pm_deg, model.pout_dbm, model.efficiency):
        with pytest.raises(ModelError, match=r"5\.2 dBm .* top row at 5 dBm"):
            call(5.2)


def test_psat_and_currents():
    model = rapp_model()
    assert model.psat_dbm == pytest.approx(float(np.max(rapp_pout_dbm(model.pin_dbm))))
    pin = np.array([-40.0, -12.0, 5.0])
    a = np.sqrt(watt(pin))
    pa = 1e-3 * np.interp(pin, model.pin_dbm, model.idd_pa_ma)
    assert model.pa_current(a) == pytest.approx(pa, rel=1e-12)
    assert model.supply_current(a) == pytest.approx(pa + 5e-3, rel=1e-12)
    assert model.pout_dbm(pin) == pytest.approx(pin + model.gain_db_at(pin), abs=1e-12)


# ----------------------------------------------------------------------------
# Efficiency and noise
# ----------------------------------------------------------------------------
def test_efficiency_hand_values():
    pin = np.arange(-30.0, 5.0 + 1e-9, 1.0)
    model = table(pin, 15.0, idd_pa=40.0 + 10.0 * np.clip(pin, 0.0, None))

    # 0 dBm in, 31.623 mW out, 40 mA and 5 mA from 3.3 V
    drain, pae = model.efficiency(0.0)
    assert drain == pytest.approx(23.9566, abs=1e-3)
    assert pae == pytest.approx(20.6214, abs=1e-3)

    # 0.5 dBm in (1.1220 mW), 35.481 mW out, 45 mA and 5 mA from 3.3 V
    drain, pae = model.efficiency(np.array([0.5]))
    assert drain == pytest.approx([23.8932], abs=1e-3)
    assert pae == pytest.approx([20.8238], abs=1e-3)


def test_noise_density():
    model = rapp_model()
    samples = model.noise(100000, 2e9, seed=19)

    # -150 dBm/Hz is 1e-18 W/Hz, times 2 GHz gives 2 nW. The mean of
    # 100000 values of |n|^2 has a relative spread of 0.32 %.
    power = np.abs(samples) ** 2
    assert samples.dtype == complex
    assert np.mean(power) == pytest.approx(2e-9, rel=0.02)
    assert np.mean(samples.real ** 2) == pytest.approx(1e-9, rel=0.02)
    assert np.mean(samples.imag ** 2) == pytest.approx(1e-9, rel=0.02)
    assert abs(np.mean(samples)) < 5.0 * math.sqrt(2e-9 / 100000)

    assert np.array_equal(samples, model.noise(100000, 2e9, seed=19))
    assert not np.array_equal(samples, model.noise(100000, 2e9, seed=20))


@pytest.mark.parametrize("count, rate, seed", [(0, 1e9, 1), (2.5, 1e9, 1), (10, 0.0, 1),
                                               (10, 1e9, None)])
def test_noise_arguments_refused(count, rate, seed):
    with pytest.raises(ModelError):
        rapp_model().noise(count, rate, seed)


# ----------------------------------------------------------------------------
# Agreement with the transistor steps
# ----------------------------------------------------------------------------
SHUFFLE = [3, 0, 5, 1, 4, 2]


def transistor_steps(gain_offset, phase_offset):
    pin = np.array(SWEEP_DBM)
    gain = rapp_gain_db(pin) + gain_offset
    phase = wrap(PHASE_ZERO + rapp_am_pm_deg(pin) + phase_offset)
    return pin[SHUFFLE], gain[SHUFFLE], phase[SHUFFLE]


@pytest.mark.parametrize("first, second", [(0.2, -0.5), (-0.5, 0.2)])
def test_agreement_am_am_is_largest(first, second):
    model = rapp_model()
    result = agreement(model, *transistor_steps(np.array([0, first, 0, 0, 0, second]), 0.0),
                       model.gain_ss_db)
    assert result.am_am_db == pytest.approx(0.5, abs=1e-3)
    assert result.am_pm_deg == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(3.0, -7.0), (-7.0, 3.0)])
def test_agreement_am_pm_is_largest(first, second):
    model = rapp_model()
    offset = np.array([0, 0, first, 0, second, 0])
    result = agreement(model, *transistor_steps(0.0, offset), model.gain_ss_db)

    # every step above the lowest lies past 180 degrees and is folded
    assert model.am_pm_deg(-14.0) + PHASE_ZERO > 180.0
    assert result.am_pm_deg == pytest.approx(7.0, abs=1e-9)
    assert result.am_am_db == pytest.approx(0.0, abs=1e-3)


def test_agreement_small_signal_and_compression():
    model = rapp_model()
    pin, gain, phase = transistor_steps(np.array([-0.15, 0, 0, 0, 0, 0]), 0.0)
    result = agreement(model, pin, gain, phase, model.gain_ss_db - 0.15)

    assert result.gain_ss_db == pytest.approx(0.15, abs=1e-12)
    assert agreement(model, pin, gain, phase, model.gain_ss_db + 0.25).gain_ss_db == \
        pytest.approx(0.25, abs=1e-12)
    transistor = measure.compression(pin, pin + gain)
    assert result.transistor_op1db_dbm == transistor.op1db_dbm
    assert result.model_op1db_dbm == model.op1db_dbm
    assert result.model_op1db_dbm < result.transistor_op1db_dbm
    assert result.op1db_db == pytest.approx(result.transistor_op1db_dbm
                                            - result.model_op1db_dbm, abs=1e-12)
    for value in (result.am_am_db, result.am_pm_deg, result.gain_ss_db, result.op1db_db):
        assert value >= 0.0


def test_agreement_am_pm_starts_at_the_lowest_step():
    # the model turns by 5 degrees between its lowest row and the lowest
    # step, which the transistor steps cannot see
    pin = np.arange(-40.0, 5.0 + 1e-9, 0.25)
    model = table(pin, rapp_gain_db(pin), 0.5 * (pin + 40.0))
    steps = np.array(SWEEP_DBM)
    phase = PHASE_ZERO + 0.5 * (steps - steps[0])
    result = agreement(model, steps, rapp_gain_db(steps), phase, model.gain_ss_db)
    assert model.am_pm_deg(steps[0]) > 3.0
    assert result.am_pm_deg == pytest.approx(0.0, abs=1e-9)


def test_agreement_steps_above_model_refused():
    pin = np.arange(-40.0, -10.25, 0.25)
    model = table(pin, rapp_gain_db(pin))
    model.compression()
    with pytest.raises(ModelError, match=r"-10 dBm lies above the table's top row at -10\.5"):
        agreement(model, *transistor_steps(0.0, 0.0), model.gain_ss_db)


# ----------------------------------------------------------------------------
# Table files
# ----------------------------------------------------------------------------
def odd_model():
    pin = np.linspace(-40.0, 5.0, 31) + 1.0 / 3.0
    return table(pin, 30.0 - 0.1 * np.exp(pin / 7.0), np.sin(pin) * 0.1 + 1e-17,
                 idd_pa=10.0 + np.exp(pin / 10.0), idd_core=np.full_like(pin, 0.1 + 0.2),
                 meta={"corner": "tt", "netlist": "spice/tramp19.spice"})


def test_table_round_trip(tmp_path):
    model = odd_model()
    path = tmp_path / "model.csv"
    write_table(path, model, GENERATOR)
    lines = path.read_text().splitlines()
    assert lines[0] == f"# Generated by {GENERATOR}; do not edit"
    assert lines[5] == ",".join(TABLE_COLUMNS)

    again = read_table(path)
    for name in TABLE_COLUMNS:
        assert np.array_equal(getattr(again, name), getattr(model, name)), name
    assert again.vdd == model.vdd
    assert again.noise_dbm_hz == model.noise_dbm_hz
    assert again.meta == model.meta


def written_lines(tmp_path):
    path = tmp_path / "model.csv"
    write_table(path, odd_model(), GENERATOR)
    return path, path.read_text().splitlines()


def field_edit(line, column, text):
    def edit(lines):
        fields = lines[line - 1].split(",")
        fields[column] = text
        lines[line - 1] = ",".join(fields)
    return edit


def line_edit(line, text):
    def edit(lines):
        lines[line - 1] = text
    return edit


def line_drop(line):
    def edit(lines):
        del lines[line - 1]
    return edit


def rows_swapped(lines):
    lines[9], lines[10] = lines[10], lines[9]


def row_repeated(lines):
    fields = lines[12].split(",")
    fields[0] = lines[11].split(",")[0]
    lines[12] = ",".join(fields)


def too_few_rows(lines):
    del lines[6 + MIN_ROWS - 1:]


# banner on line 1, vdd 2, noise_dbm_hz 3, corner 4, netlist 5, header 6
GARBLED = {
    "letter":         (field_edit(8, 1, "1.2x"), r"line 8, gain_db: '1\.2x' is not a number"),
    "nan":            (field_edit(9, 2, "nan"), r"line 9, phase_deg: 'nan' is not a number"),
    "inf":            (field_edit(10, 3, "-inf"), r"line 10, idd_pa_ma: '-inf' is not"),
    "empty field":    (field_edit(11, 4, ""), r"line 11, idd_core_ma: '' is not a number"),
    "overflow":       (field_edit(11, 1, "1e999"), r"line 11, gain_db: '1e999' is out of range"),
    "short row":      (line_edit(12, "1.0,2.0,3.0,4.0"), r"line 12 has 4 fields, header has 5"),
    "long row":       (line_edit(12, "1.0,2.0,3.0,4.0,5.0,6.0"), r"line 12 has 6 fields"),
    "blank row":      (line_edit(13, ""), r"line 13 is blank"),
    "misspelt":       (line_edit(6, "pin_dbm,gain_db,phase_deg,idd_pa_ma,idd_cor_ma"),
                       r"line 6: header must be"),
    "missing column": (line_edit(6, "pin_dbm,gain_db,phase_deg,idd_pa_ma"),
                       r"line 6: header must be"),
    "no header":      (line_drop(6), r"line 6: header must be"),
    "no banner":      (line_drop(1), r"line 1 is not"),
    "no vdd":         (line_drop(2), r"missing metadata key\(s\) vdd"),
    "no noise":       (line_drop(3), r"missing metadata key\(s\) noise_dbm_hz"),
    "garbled vdd":    (line_edit(2, "# vdd = 3.3V"), r"line 2, vdd: '3\.3V' is not a number"),
    "bad meta":       (line_edit(4, "# corner tt"), r"line 4 is not '# key = value'"),
    "twice":          (line_edit(5, "# corner = ff"), r"line 5: key corner given twice"),
    "swapped":        (rows_swapped, r"line 11: pin_dbm .* does not exceed"),
    "repeated":       (row_repeated, r"line 13: pin_dbm .* does not exceed"),
    "few rows":       (too_few_rows, rf"7 table rows, fewer than {MIN_ROWS}"),
}


@pytest.mark.parametrize("kind", list(GARBLED))
def test_garbled_table_refused(tmp_path, kind):
    edit, reason = GARBLED[kind]
    path, lines = written_lines(tmp_path)
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match=reason) as caught:
        read_table(path)
    assert str(path) in str(caught.value)


def test_missing_and_empty_table_refused(tmp_path):
    with pytest.raises(ModelError, match="model.csv: file not found"):
        read_table(tmp_path / "model.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ModelError, match="empty.csv: empty file"):
        read_table(tmp_path / "empty.csv")


def test_cut_table_refused(tmp_path):
    path, _ = written_lines(tmp_path)
    path.write_text(path.read_text()[:-3])
    with pytest.raises(ModelError, match="incomplete"):
        read_table(path)


# ----------------------------------------------------------------------------
# Model checks
# ----------------------------------------------------------------------------
def broken(change):
    pin = np.arange(-30.0, 0.0, 1.0)
    columns = {"pin_dbm": pin, "gain_db": np.full_like(pin, 20.0),
               "phase_deg": np.zeros_like(pin), "idd_pa_ma": np.full_like(pin, 40.0),
               "idd_core_ma": np.full_like(pin, 5.0), "vdd": VDD, "noise_dbm_hz": NOISE,
               "meta": {}}
    columns.update(change(pin))
    return columns


MODEL_FAULTS = {
    "lengths":    (lambda pin: {"gain_db": np.full(pin.size - 1, 20.0)}, "differ in length"),
    "few rows":   (lambda pin: {name: np.zeros(MIN_ROWS - 1) + 1.0 for name in TABLE_COLUMNS}
                   | {"pin_dbm": np.arange(MIN_ROWS - 1.0)}, "fewer than"),
    "nan":        (lambda pin: {"gain_db": np.where(pin == -3.0, np.nan, 20.0)},
                   "gain_db is not finite in row 28"),
    "repeated":   (lambda pin: {"pin_dbm": np.where(pin == -3.0, -4.0, pin)},
                   "does not increase from row 27 to row 28"),
    "vdd zero":   (lambda pin: {"vdd": 0.0}, "vdd must be positive"),
    "noise nan":  (lambda pin: {"noise_dbm_hz": float("nan")}, "noise_dbm_hz is not finite"),
    "no current": (lambda pin: {"idd_pa_ma": np.zeros_like(pin)}, "idd_pa_ma must be positive"),
    "meta":       (lambda pin: {"meta": {"corner": "tt\nff"}}, "not a single line"),
    "meta key":   (lambda pin: {"meta": {"vdd": "3.3"}}, "field of the model"),
}


@pytest.mark.parametrize("kind", list(MODEL_FAULTS))
def test_model_checks(kind):
    change, reason = MODEL_FAULTS[kind]
    with pytest.raises(ModelError, match=reason):
        Model(**broken(change))


def test_model_columns_are_read_only():
    model = rapp_model()
    with pytest.raises(ValueError):
        model.gain_db[0] = 0.0

# ============================================================================
# test_waveform.py    Tests of the wrdata and meta readers
# ============================================================================
import numpy as np
import pytest

from make_cases import CASES, F0, NGSPICE_CASES, all_cases
from tramp19.waveform import WaveformError, read_meta, read_waveform

BASE_STOP = 2.0 / F0
BASE_COLUMNS = ["v(out)", "i(vpa)"]


# ----------------------------------------------------------------------------
# Valid files
# ----------------------------------------------------------------------------
def test_base_file_reads():
    wave = read_waveform(CASES / "wave_base.dat", BASE_COLUMNS, stop=BASE_STOP)
    assert set(wave) == {"time", "v(out)", "i(vpa)"}
    assert wave["time"].size == 33
    assert wave["time"][-1] == pytest.approx(BASE_STOP, rel=1e-8)
    assert wave["i(vpa)"][0] == pytest.approx(-0.03)
    assert np.all(np.diff(wave["time"]) > 0)


def test_column_names_ignore_case():
    wave = read_waveform(CASES / "wave_base.dat", ["V(OUT)"])
    assert wave["V(OUT)"].size == 33


def test_stop_within_tolerance():
    read_waveform(CASES / "wave_base.dat", BASE_COLUMNS, stop=BASE_STOP * (1 + 0.9e-6))
    with pytest.raises(WaveformError, match="short of"):
        read_waveform(CASES / "wave_base.dat", BASE_COLUMNS, stop=BASE_STOP * (1 + 2e-6))


def test_repeated_name_reads_as_complex():
    wave = read_waveform(CASES / "sparam_ok.dat", ["S_2_1"], scale="frequency")
    assert "frequency" in wave
    assert np.iscomplexobj(wave["S_2_1"])
    assert np.any(wave["S_2_1"].imag != 0)


def test_cases_match_generator():
    expected = all_cases()
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name
    written = {path.name for path in CASES.iterdir()
               if path.name.startswith(("wave_", "full_", "compression_", "sparam_", "cm_kick_"))}
    assert written == set(expected) | NGSPICE_CASES


# ----------------------------------------------------------------------------
# Refused files
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("case, reason", [
    ("wave_missing.dat",        "not found"),
    ("wave_empty.dat",          "empty"),
    ("wave_header_only.dat",    "no data rows"),
    ("wave_cut_mid_line.dat",   "cut mid-line"),
    ("wave_cut_mid_number.dat", "cut mid-line"),
    ("wave_cut_short.dat",      "short of"),
    ("wave_garbled.dat",        "not a number"),
    ("wave_underscore.dat",     "not a number"),
    ("wave_nan.dat",            "non-finite"),
    ("wave_inf.dat",            "non-finite"),
    ("wave_repeat.dat",         "does not increase"),
])
def test_bad_file_refused(case, reason):
    with pytest.raises(WaveformError, match=reason):
        read_waveform(CASES / case, BASE_COLUMNS, stop=BASE_STOP)


def test_missing_case_is_absent():
    assert not (CASES / "wave_missing.dat").exists()


def test_missing_column_refused():
    with pytest.raises(WaveformError, match="no column 'v\\(vddpa\\)'"):
        read_waveform(CASES / "wave_base.dat", ["v(out)", "v(vddpa)"])


def test_wrong_scale_refused():
    with pytest.raises(WaveformError, match="first column is 'frequency', expected time"):
        read_waveform(CASES / "sparam_ok.dat", ["S_2_1"])


def test_row_with_extra_field_refused(tmp_path):
    lines = (CASES / "wave_base.dat").read_text().splitlines(keepends=True)
    lines[7] = lines[7].rstrip("\n") + " 1.00000000e+00 \n"
    path = tmp_path / "extra.dat"
    path.write_text("".join(lines))
    with pytest.raises(WaveformError, match="line 8 has 4 fields"):
        read_waveform(path, BASE_COLUMNS)


# ----------------------------------------------------------------------------
# Meta files
# ----------------------------------------------------------------------------
def test_meta_reads():
    meta = read_meta(CASES / "wave_base.meta", ["tstop", "f0", "cycles"])
    assert meta == {"tstop": pytest.approx(BASE_STOP), "f0": 1.9e9, "cycles": 2.0}


@pytest.mark.parametrize("case, keys, reason", [
    ("wave_base.meta",    ["tstop", "tstart"], "missing key"),
    ("wave_bad.meta",     ["tstop", "f0"],     "line 2 is not 'key = value'"),
    ("wave_garbled.meta", ["tstop", "f0"],     "not a number"),
    ("wave_missing.meta", ["tstop"],           "not found"),
])
def test_bad_meta_refused(case, keys, reason):
    with pytest.raises(WaveformError, match=reason):
        read_meta(CASES / case, keys)

# ============================================================================
# test_post.py    End-to-end tests of the bench post scripts
# ============================================================================
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from make_cases import (CASES, CHECK_PIN_DBM, FULL_HD2_DBC, FULL_HD3_DBC, FULL_HD4_DBC,
                      KICK_PEAK_V, KICK_TAU_S, RECORD_PREFIXES, STEP_POUT_DBM, SWEEP_DBM,
                      TONE_K3, TONE_PIN_DBM, TONE_SKEW_DBC, checkpoints_expected,
                      full_expected, meta_text, rapp_ip1db_dbm, record_cases, sparam_mixed,
                      step_levels, steps_cases, steps_expected,
                      two_tone_columns, two_tone_expected, two_tone_meta, two_tone_text)
from tramp19 import post
from tramp19.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent

FULL_CASE = {"full_ok.dat": "full.dat", "full_ok.meta": "full.meta"}
SPARAM_CASE = {"sparam_ok.dat": "sparam.dat", "sparam_ok.meta": "sparam.meta"}
CM_KICK_CASE = {"cm_kick_ok.dat": "cm_kick.dat", "cm_kick_ok.meta": "cm_kick.meta"}
COMPRESSION_CASE = {f"compression_ok_{step}.dat": f"compression_{step}.dat"
                    for step in range(1, len(SWEEP_DBM) + 1)}
COMPRESSION_CASE["compression_ok.meta"] = "compression.meta"


def stepped_case(stem, bench, steps):
    pairs = {f"{stem}_{step}.dat": f"{bench}_{step}.dat" for step in range(1, steps + 1)}
    pairs[f"{stem}.meta"] = f"{bench}.meta"
    return pairs


CHECKPOINTS_CASE = stepped_case("checkpoints_ok", "checkpoints", len(CHECK_PIN_DBM))
TWO_TONE_CASE = stepped_case("two_tone_ok", "two_tone", len(TONE_PIN_DBM))
TWO_TONE_SKEW = stepped_case("two_tone_skew", "two_tone", len(TONE_SKEW_DBC))
STEPS_CASE = {f"steps_ok_{name}.dat": f"steps_{name}.dat" for name, _, _ in step_levels()}
STEPS_CASE["steps_ok.meta"] = "steps.meta"


def run_post(bench, folder=None, arguments=()):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "tramp19.post", bench, *arguments],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, line
        assert name not in result
        result[name] = float(value)
    return result


def refused(completed, reason):
    assert completed.returncode == 1
    assert completed.stdout == ""
    lines = completed.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("error: ")
    assert reason in lines[0]


# ----------------------------------------------------------------------------
# full
# ----------------------------------------------------------------------------
FULL_TOLERANCE = {
    "pout_dbm":            0.01,
    "pin_dbm":             0.01,
    "drain_eff_pct":       0.05,
    "pae_pct":             0.05,
    "hd2_dbc":             0.05,
    "hd3_dbc":             0.05,
    "hd4_dbc":             0.05,
    "idd_pa_ma":           1e-6,
    "idd_core_ma":         1e-6,
    "drain_swing_p_v":     2e-3,
    "drain_swing_n_v":     2e-3,
    "drain_swing_min_v":   2e-3,
    "drain_imbalance_pct": 0.02,
    "cm_swing_v":          1e-4,
    "settle_pout_db":      1e-6,
    "settle_idd_pct":      1e-6,
}


def test_full_end_to_end(stage):
    completed = run_post("full", stage(FULL_CASE))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    result = figures(completed.stdout)
    expected = full_expected()
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=FULL_TOLERANCE[name]), name


def test_full_even_harmonics_by_order(stage):
    # full_ok has -22, -30 and -34 dBc at 2f, 3f and 4f, full_swapped trades 2f and 4f
    ok = figures(run_post("full", stage(FULL_CASE)).stdout)
    assert ok["hd4_dbc"] == pytest.approx(FULL_HD4_DBC, abs=0.05)
    assert ok["hd2_dbc"] - ok["hd4_dbc"] == pytest.approx(FULL_HD2_DBC - FULL_HD4_DBC, abs=0.05)

    folder = stage({"full_swapped.dat": "full.dat", "full_swapped.meta": "full.meta"})
    swapped = figures(run_post("full", folder).stdout)
    assert swapped["hd2_dbc"] == pytest.approx(FULL_HD4_DBC, abs=0.05)
    assert swapped["hd3_dbc"] == pytest.approx(FULL_HD3_DBC, abs=0.05)
    assert swapped["hd4_dbc"] == pytest.approx(FULL_HD2_DBC, abs=0.05)
    assert swapped["pout_dbm"] == pytest.approx(ok["pout_dbm"], abs=1e-6)


def test_full_garbled_output_refused(stage):
    folder = stage(FULL_CASE)
    lines = (folder / "full.dat").read_text().splitlines(keepends=True)
    fields = lines[40].split()
    fields[1] = fields[1].replace("e", "x")
    lines[40] = " ".join(fields) + "\n"
    (folder / "full.dat").write_text("".join(lines))
    refused(run_post("full", folder), "not a number")


def test_full_inverted_supply_refused(stage):
    folder = stage({"full_flipped.dat": "full.dat", "full_flipped.meta": "full.meta"})
    refused(run_post("full", folder), "inverted current sign")


def test_full_window_before_tstart_refused(stage):
    folder = stage(FULL_CASE)
    meta = (folder / "full.meta").read_text().replace("cycles = 2", "cycles = 4")
    (folder / "full.meta").write_text(meta)
    with pytest.raises(WaveformError, match="before tstart"):
        post.run("full", folder)


def test_full_run_cut_short_refused(stage):
    folder = stage(FULL_CASE)
    lines = (folder / "full.dat").read_text().splitlines(keepends=True)
    (folder / "full.dat").write_text("".join(lines[:-10]))
    assert post.main(["full", "--dir", str(folder)]) == 1


# ----------------------------------------------------------------------------
# compression
# ----------------------------------------------------------------------------
def test_compression_end_to_end(stage):
    completed = run_post("compression", stage(COMPRESSION_CASE))
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    names = ["op1db_dbm", "ip1db_dbm", "gain_ss_db", "gain_expansion_db"]
    for step in range(1, len(SWEEP_DBM) + 1):
        names += [f"pin_avs_dbm_{step}", f"pout_dbm_{step}", f"gain_db_{step}"]
    assert list(result) == names
    assert result["ip1db_dbm"] == pytest.approx(rapp_ip1db_dbm(), abs=0.05)
    assert result["op1db_dbm"] == pytest.approx(rapp_ip1db_dbm() + 29.0, abs=0.05)
    assert result["gain_ss_db"] == pytest.approx(30.0, abs=0.01)
    assert result["gain_expansion_db"] == 0.0
    for step, pin in enumerate(SWEEP_DBM, start=1):
        assert result[f"pin_avs_dbm_{step}"] == pytest.approx(pin, abs=0.01)


def test_compression_missing_step_refused(stage):
    folder = stage(COMPRESSION_CASE)
    (folder / "compression_4.dat").unlink()
    refused(run_post("compression", folder), "step 4")


# ----------------------------------------------------------------------------
# sparam
# ----------------------------------------------------------------------------
def test_sparam_end_to_end(stage):
    completed = run_post("sparam", stage(SPARAM_CASE))
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert list(result) == ["gain_db", "k_min", "delta_max", "sdd11_db", "f_kmin_ghz"]

    frequency = np.linspace(1e8, 1e10, 41)
    mixed = sparam_mixed(frequency)
    s11, s12, s21, s22 = mixed[:, 0, 0], mixed[:, 0, 2], mixed[:, 2, 0], mixed[:, 2, 2]
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2) / (2 * np.abs(s12 * s21))

    assert result["gain_db"] == pytest.approx(20.0, abs=1e-5)
    assert result["sdd11_db"] == pytest.approx(20 * math.log10(abs(0.2 + 0.1j)), abs=1e-5)
    assert result["k_min"] == pytest.approx(k.min(), rel=1e-5)
    assert result["delta_max"] == pytest.approx(delta.max(), rel=1e-5)
    assert result["f_kmin_ghz"] == pytest.approx(frequency[np.argmin(k)] / 1e9, rel=1e-5)


def test_sparam_narrow_sweep_refused(stage):
    folder = stage({"sparam_narrow.dat": "sparam.dat", "sparam_narrow.meta": "sparam.meta"})
    refused(run_post("sparam", folder), "does not cover")


@pytest.mark.parametrize("key", ["rsource", "rload"])
def test_sparam_port_impedance_refused(stage, key):
    folder = stage(SPARAM_CASE)
    meta = (folder / "sparam.meta").read_text()
    (folder / "sparam.meta").write_text(meta.replace(f"{key} = 5.00000000e+01",
                                                     f"{key} = 7.50000000e+01"))
    refused(run_post("sparam", folder), f"{key} of 75 ohm")


def test_sparam_port_impedance_missing_refused(stage):
    folder = stage(SPARAM_CASE)
    meta = (folder / "sparam.meta").read_text().splitlines()
    (folder / "sparam.meta").write_text("\n".join(line for line in meta
                                                  if not line.startswith("rload")) + "\n")
    refused(run_post("sparam", folder), "missing key(s) rload")


# ----------------------------------------------------------------------------
# cm_kick
# ----------------------------------------------------------------------------
def test_cm_kick_end_to_end(stage):
    result = dict(post.run("cm_kick", stage(CM_KICK_CASE)))
    assert list(result) == ["cm_decay_ns", "cm_peak_mv"]
    assert result["cm_decay_ns"] == pytest.approx(1e9 * KICK_TAU_S * math.log(10), rel=1e-3)
    assert result["cm_peak_mv"] == pytest.approx(1e3 * KICK_PEAK_V, rel=1e-6)


def test_cm_kick_by_dir_option(stage, tmp_path):
    folder = stage(CM_KICK_CASE)
    completed = run_post("cm_kick", tmp_path / "elsewhere", ["--dir", str(folder)])
    assert completed.returncode == 0, completed.stderr
    assert list(figures(completed.stdout)) == ["cm_decay_ns", "cm_peak_mv"]


# ----------------------------------------------------------------------------
# Record cases
# ----------------------------------------------------------------------------
def test_record_cases_match_generator():
    expected = record_cases()
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name
    written = {path.name for path in CASES.iterdir() if path.name.startswith(RECORD_PREFIXES)}
    assert written == set(expected)


# ----------------------------------------------------------------------------
# steps
# ----------------------------------------------------------------------------
def steps_tolerance(name):
    # dB, dBm and efficiency points to 1e-3, currents in mA, peaks as echoed
    if "_peak_v" in name:
        return 1e-9
    if name.startswith("idd_"):
        return 1e-6
    return 1e-3


def test_steps_cases_match_generator():
    expected = steps_cases()
    for name, text in expected.items():
        assert (CASES / name).read_text() == text, name
    written = {path.name for path in CASES.iterdir() if path.name.startswith("steps_")}
    assert written == set(expected)


def test_steps_end_to_end(stage):
    completed = run_post("steps", stage(STEPS_CASE))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    result = figures(completed.stdout)
    expected = steps_expected()
    assert list(result) == list(expected)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=steps_tolerance(name)), name


def test_steps_known_levels(stage):
    result = dict(post.run("steps", stage(STEPS_CASE)))
    assert [result[f"pout_dbm_{level}"] for level in range(8)] == pytest.approx(
        list(STEP_POUT_DBM), abs=1e-3)
    assert result["step_min_db"] == pytest.approx(2.0, abs=1e-3)
    assert result["step_max_db"] == pytest.approx(3.5, abs=1e-3)
    assert result["off_under_low_db"] == pytest.approx(17.0, abs=1e-3)
    assert result["vgs_thin_peak_v"] == pytest.approx(1.2, abs=1e-9)


def test_steps_falling_off_state_printed(stage):
    # the off case falls by 0.1 dB from the first half of its window to the second
    result = dict(post.run("steps", stage(STEPS_CASE)))
    assert result["off_drift_db"] == pytest.approx(-0.1, abs=1e-3)
    assert result["off_settle_db"] == pytest.approx(0.1, abs=1e-3)
    assert result["pout_off_dbm"] == pytest.approx(-16.0, abs=1e-3)


def test_steps_swapped_levels_read_as_a_fall(stage):
    # levels 3 and 4 trade files: level 3 now reads 12 dBm and level 4 10 dBm
    pairs = dict(STEPS_CASE)
    pairs["steps_ok_3.dat"], pairs["steps_ok_4.dat"] = "steps_4.dat", "steps_3.dat"
    result = dict(post.run("steps", stage(pairs)))
    assert result["step_min_db"] == pytest.approx(-2.0, abs=1e-3)
    assert result["step_max_db"] == pytest.approx(5.0, abs=1e-3)


def test_steps_missing_level_refused(stage):
    folder = stage(STEPS_CASE)
    (folder / "steps_5.dat").unlink()
    refused(run_post("steps", folder), "level 5")


def test_steps_missing_off_state_refused(stage):
    folder = stage(STEPS_CASE)
    (folder / "steps_off.dat").unlink()
    refused(run_post("steps", folder), "level off")


def test_steps_missing_stress_peak_refused(stage):
    folder = stage(STEPS_CASE)
    meta = folder / "steps.meta"
    meta.write_text("".join(line for line in meta.read_text().splitlines(keepends=True)
                            if not line.startswith("vdg_thin_peak_v_6 ")))
    refused(run_post("steps", folder), "vdg_thin_peak_v_6")


def test_steps_garbled_line_refused(stage):
    folder = stage(STEPS_CASE)
    garble(folder / "steps_2.dat", 40, 3)
    refused(run_post("steps", folder), "is not a number")


def test_steps_unsettled_level_refused(stage):
    folder = stage(STEPS_CASE | {"steps_rising_3.dat": "steps_3.dat"})
    refused(run_post("steps", folder), "level 3: not settled")


def test_steps_run_cut_short_refused(stage):
    folder = stage(STEPS_CASE)
    lines = (folder / "steps_7.dat").read_text().splitlines(keepends=True)
    (folder / "steps_7.dat").write_text("".join(lines[:-10]))
    refused(run_post("steps", folder), "level 7")


# ----------------------------------------------------------------------------
# checkpoints
# ----------------------------------------------------------------------------
CHECKPOINT_TOLERANCE = {
    "pin_avs_dbm":   1e-4,
    "pout_dbm":      1e-4,
    "gain_db":       1e-4,
    "phase_deg":     1e-3,
    "drain_eff_pct": 1e-3,
    "pae_pct":       1e-3,
    "idd_pa_ma":     1e-6,
    "idd_core_ma":   1e-6,
}


def garble(path, line, field):
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[line].split()
    fields[field] = fields[field].replace("e", "#", 1)
    lines[line] = " ".join(fields) + "\n"
    path.write_text("".join(lines))


def test_checkpoints_end_to_end(stage):
    completed = run_post("checkpoints", stage(CHECKPOINTS_CASE))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    result = figures(completed.stdout)
    expected = checkpoints_expected()
    assert list(result) == list(expected)
    for name, value in expected.items():
        tolerance = CHECKPOINT_TOLERANCE[name.rsplit("_", 1)[0]]
        assert result[name] == pytest.approx(value, abs=tolerance), name


def test_checkpoints_phase_wraps_into_half_turn(stage):
    result = dict(post.run("checkpoints", stage(CHECKPOINTS_CASE)))
    assert result["phase_deg_2"] == pytest.approx(-160.0, abs=1e-3)
    assert all(-180.0 < result[f"phase_deg_{step}"] <= 180.0
               for step in range(1, len(CHECK_PIN_DBM) + 1))


def test_checkpoints_missing_step_refused(stage):
    folder = stage(CHECKPOINTS_CASE)
    (folder / "checkpoints_2.dat").unlink()
    refused(run_post("checkpoints", folder), "step 2")


def test_checkpoints_garbled_line_refused(stage):
    folder = stage(CHECKPOINTS_CASE)
    garble(folder / "checkpoints_3.dat", 40, 4)
    refused(run_post("checkpoints", folder), "is not a number")


def test_checkpoints_window_before_tstart_refused(stage):
    folder = stage(CHECKPOINTS_CASE)
    meta = (folder / "checkpoints.meta").read_text().replace("cycles = 2", "cycles = 4")
    (folder / "checkpoints.meta").write_text(meta)
    with pytest.raises(WaveformError, match="step 1: .*before tstart"):
        post.run("checkpoints", folder)


# ----------------------------------------------------------------------------
# two_tone
# ----------------------------------------------------------------------------
def test_two_tone_cubic_end_to_end(stage):
    completed = run_post("two_tone", stage(TWO_TONE_CASE))
    assert completed.returncode == 0, completed.stderr
    assert completed.stderr == ""
    result = figures(completed.stdout)
    names = []
    for step, pin_dbm in enumerate(TONE_PIN_DBM, start=1):
        expected = two_tone_expected(pin_dbm)
        names += [f"{name}_{step}" for name in expected]
        for name, value in expected.items():
            assert result[f"{name}_{step}"] == pytest.approx(value, abs=1e-3), (name, step)
    assert list(result) == names


def test_two_tone_slope_of_a_cubic(stage):
    result = dict(post.run("two_tone", stage(TWO_TONE_CASE)))
    slope = ((result["im3_dbc_2"] - result["im3_dbc_1"])
             / (result["pin_tone_dbm_2"] - result["pin_tone_dbm_1"]))
    assert slope == pytest.approx(2.0, abs=0.1)


def test_two_tone_worse_product_picked(stage):
    result = dict(post.run("two_tone", stage(TWO_TONE_SKEW)))
    for step, (low, high) in enumerate(TONE_SKEW_DBC, start=1):
        assert result[f"im3_low_dbc_{step}"] == pytest.approx(low, abs=1e-3)
        assert result[f"im3_high_dbc_{step}"] == pytest.approx(high, abs=1e-3)
        assert result[f"im3_dbc_{step}"] == pytest.approx(max(low, high), abs=1e-3)
    assert TONE_SKEW_DBC[0][1] > TONE_SKEW_DBC[0][0] and TONE_SKEW_DBC[1][0] > TONE_SKEW_DBC[1][1]


def test_two_tone_missing_step_refused(stage):
    folder = stage(TWO_TONE_CASE)
    (folder / "two_tone_3.dat").unlink()
    refused(run_post("two_tone", folder), "step 3")


def test_two_tone_missing_meta_refused(stage):
    folder = stage(TWO_TONE_CASE)
    (folder / "two_tone.meta").unlink()
    refused(run_post("two_tone", folder), "file not found")


def test_two_tone_garbled_line_refused(stage):
    folder = stage(TWO_TONE_CASE)
    garble(folder / "two_tone_1.dat", 300, 2)
    refused(run_post("two_tone", folder), "is not a number")


def test_two_tone_run_cut_short_refused(stage):
    folder = stage(TWO_TONE_CASE)
    lines = (folder / "two_tone_2.dat").read_text().splitlines(keepends=True)
    (folder / "two_tone_2.dat").write_text("".join(lines[:-3]))
    refused(run_post("two_tone", folder), "short of")


def test_two_tone_window_of_part_periods_refused(stage):
    folder = stage(TWO_TONE_CASE)
    meta = two_tone_meta(len(TONE_PIN_DBM)) | {"f2": 1.9e9 + 1.5e8}
    (folder / "two_tone.meta").write_text(meta_text(meta))
    refused(run_post("two_tone", folder), "whole periods")


def test_two_tone_window_before_tstart_refused(stage):
    folder = stage(TWO_TONE_CASE)
    meta = two_tone_meta(len(TONE_PIN_DBM)) | {"tstart": 4e-9}
    (folder / "two_tone.meta").write_text(meta_text(meta))
    with pytest.raises(WaveformError, match="step 1: .*before tstart"):
        post.run("two_tone", folder)


def test_two_tone_settling_window_before_tstart_refused(stage):
    folder = stage(TWO_TONE_CASE)
    meta = two_tone_meta(len(TONE_PIN_DBM)) | {"cycles": 8}
    (folder / "two_tone.meta").write_text(meta_text(meta))
    with pytest.raises(WaveformError, match="settling window begins"):
        post.run("two_tone", folder)


def test_two_tone_coarse_steps_refused(tmp_path):
    columns = two_tone_columns(TONE_PIN_DBM[0], TONE_K3)
    coarse = {name: values[::2] for name, values in columns.items()}
    (tmp_path / "two_tone_1.dat").write_text(two_tone_text(coarse))
    (tmp_path / "two_tone.meta").write_text(meta_text(two_tone_meta(1)))
    with pytest.raises(WaveformError, match="too coarse for harmonic"):
        post.run("two_tone", tmp_path)


def test_two_tone_unequal_tones_refused(tmp_path):
    columns = two_tone_columns(TONE_PIN_DBM[0], TONE_K3, upper_scale=1.02)
    (tmp_path / "two_tone_1.dat").write_text(two_tone_text(columns))
    (tmp_path / "two_tone.meta").write_text(meta_text(two_tone_meta(1)))
    refused(run_post("two_tone", tmp_path), "source tones differ")


def test_two_tone_drifting_output_refused(tmp_path):
    columns = two_tone_columns(TONE_PIN_DBM[0], TONE_K3, drift=0.02)
    (tmp_path / "two_tone_1.dat").write_text(two_tone_text(columns))
    (tmp_path / "two_tone.meta").write_text(meta_text(two_tone_meta(1)))
    refused(run_post("two_tone", tmp_path), "not settled")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_no_run_folder_refused():
    refused(run_post("full"), "SIGNOFF_DIR")


def test_unknown_bench_refused(tmp_path, capsys):
    assert post.main(["nobench", "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("error: unknown bench")


def test_empty_run_folder_refused(tmp_path, capsys):
    assert post.main(["sparam", "--dir", str(tmp_path)]) == 1
    assert "not found" in capsys.readouterr().err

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

from conftest import (KICK_PEAK_V, KICK_TAU_S, SWEEP_DBM, full_expected, rapp_ip1db_dbm,
                      sparam_mixed)
from tramp19 import post
from tramp19.waveform import WaveformError

ROOT = Path(__file__).resolve().parent.parent

FULL_CASE = {"full_ok.dat": "full.dat", "full_ok.meta": "full.meta"}
SPARAM_CASE = {"sparam_ok.dat": "sparam.dat", "sparam_ok.meta": "sparam.meta"}
CM_KICK_CASE = {"cm_kick_ok.dat": "cm_kick.dat", "cm_kick_ok.meta": "cm_kick.meta"}
COMPRESSION_CASE = {f"compression_ok_{step}.dat": f"compression_{step}.dat"
                    for step in range(1, len(SWEEP_DBM) + 1)}
COMPRESSION_CASE["compression_ok.meta"] = "compression.meta"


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

# ============================================================================
# test_burst.py    burst post on cases of known levels
# ============================================================================
import math

import pytest

from make_burst_cases import (IPA_A, LEVEL_DBM, OFF_DBM, STEP_CYCLES, VPA_V, burst_cases)
from make_cases import CASES, PERIOD
from test_post import figures, garble, refused, run_post

CASE      = {"burst_ok.dat": "burst.dat", "burst_ok.meta": "burst.meta"}
FLAT_CASE = {"burst_flat.dat": "burst.dat", "burst_ok.meta": "burst.meta"}


def test_cases_match_their_generator():
    for name, text in burst_cases().items():
        assert (CASES / name).read_text() == text, name


def edit_meta(folder, key, value):
    path = folder / "burst.meta"
    lines = [f"{key} = {value:.8e}" if line.startswith(f"{key} ") else line
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_burst_end_to_end(stage):
    completed = run_post("burst", stage(CASE))
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["pout_dbm"] == pytest.approx(LEVEL_DBM[-1], abs=1e-3)
    pout = 1e-3 * 10 ** (LEVEL_DBM[-1] / 10)
    assert result["drain_eff_pct"] == pytest.approx(100 * pout / (VPA_V * IPA_A), rel=1e-4)
    assert result["non_rising_steps"] == 0
    assert result["ramp_ns"] == pytest.approx(1e9 * 7 * STEP_CYCLES * PERIOD, rel=1e-6)
    levels = (OFF_DBM,) + LEVEL_DBM
    for level in range(8):
        assert result[f"step_rise_db_{level}"] == pytest.approx(
            levels[level + 1] - levels[level], abs=1e-3)


def test_flat_step_counted(stage):
    completed = run_post("burst", stage(FLAT_CASE))
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["non_rising_steps"] == 1
    assert result["step_rise_db_5"] == pytest.approx(0.0, abs=1e-4)
    assert result["step_rise_db_6"] == pytest.approx(LEVEL_DBM[6] - LEVEL_DBM[4], abs=1e-3)


# ----------------------------------------------------------------------------
# Refused runs
# ----------------------------------------------------------------------------
def test_bits_out_of_order_refused(stage):
    folder = stage(CASE)
    edit_meta(folder, "tstep3", 1e-12)
    refused(run_post("burst", folder), "thermometer order")


def test_window_past_the_run_refused(stage):
    folder = stage(CASE)
    edit_meta(folder, "tsettle", 1e-6)
    refused(run_post("burst", folder), "after the run's end")


def test_missing_step_refused(stage):
    folder = stage(CASE)
    path = folder / "burst.meta"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("tstep7")))
    refused(run_post("burst", folder), "missing key(s) tstep7")


def test_cut_run_refused(stage):
    folder = stage(CASE)
    path = folder / "burst.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    refused(run_post("burst", folder), "short of")


def test_garbled_run_refused(stage):
    folder = stage(CASE)
    garble(folder / "burst.dat", 500, 1)
    refused(run_post("burst", folder), "not a number")


def test_inverted_supply_refused(stage):
    folder = stage(CASE)
    path = folder / "burst.dat"
    text = path.read_text().splitlines(keepends=True)
    header, rows = text[0], text[1:]
    flipped = []
    for row in rows:
        fields = row.split()
        fields[3] = repr(-float(fields[3]))
        flipped.append(" ".join(fields) + "\n")
    path.write_text(header + "".join(flipped))
    refused(run_post("burst", folder), "inverted current sign")

# ============================================================================
# test_level_step.py    Envelope reader and level_step post
# ============================================================================
import math

import numpy as np
import pytest

from make_cases import CASES, F0, PERIOD, wrdata_text
from make_level_step_cases import (EXCURSION_DB, LEVEL_CYCLES, RIPPLE_MV, RUNS, SETTLE_CYCLES,
                                   STEP_ANSWERS, VTB_MOVE_MV, level_step_cases,
                                   level_step_meta, run_columns)
from test_post import figures, refused, run_post
from tramp19 import envelope
from tramp19.waveform import WaveformError

CASE = {"level_step_ok_high.dat": "level_step_high.dat",
        "level_step_ok_low.dat":  "level_step_low.dat",
        "level_step_ok.meta":     "level_step.meta"}


def test_cases_match_their_generator():
    for name, text in level_step_cases().items():
        assert (CASES / name).read_text() == text, name


# ----------------------------------------------------------------------------
# Envelope reader
# ----------------------------------------------------------------------------
def test_envelope_of_a_steady_sine():
    time = np.arange(8 * 40 + 1) * (PERIOD / 40)
    values = 2.0 * np.sin(2 * np.pi * F0 * time + 0.7)
    ends, levels = envelope.cycle_envelope(time, values, F0, 0.0, time[-1])
    assert len(levels) == 8
    assert ends[-1] == pytest.approx(time[-1])
    assert levels == pytest.approx(20 * math.log10(2.0), abs=1e-6)
    assert envelope.level_db(time, values, F0, time[-1], 4) == pytest.approx(6.0206, abs=1e-4)


@pytest.mark.parametrize("run, edge", sorted(STEP_ANSWERS))
def test_each_step_has_its_known_answer(run, edge):
    names, columns = run_columns(run)
    time, out = columns[0], columns[1]
    meta = level_step_meta()
    if edge == "up":
        step = envelope.level_step(time, out, F0, meta["tup"], meta["tdown"], True, LEVEL_CYCLES)
    else:
        step = envelope.level_step(time, out, F0, meta["tdown"], meta["tend"], False, LEVEL_CYCLES)
    excursion, settle_cycles = STEP_ANSWERS[(run, edge)]
    low, high = RUNS[run]["levels"]
    change = high - low if edge == "up" else low - high
    assert step.after_db - step.before_db == pytest.approx(change, abs=1e-6)
    assert step.excursion_db == pytest.approx(excursion, abs=1e-6)
    assert step.settle_time == pytest.approx(settle_cycles * PERIOD, rel=1e-6)


def test_undershoot_counts_below_the_lower_level():
    # the low run's fall dips 0.35 dB under the lower level and never rises
    # above the higher one
    names, columns = run_columns("low")
    meta = level_step_meta()
    step = envelope.level_step(columns[0], columns[1], F0, meta["tdown"], meta["tend"], False,
                               LEVEL_CYCLES)
    assert step.excursion_db == pytest.approx(0.35, abs=1e-6)
    assert step.before_db > step.after_db


def test_swapped_edge_refused():
    names, columns = run_columns("high", swapped=True)
    meta = level_step_meta()
    with pytest.raises(WaveformError, match="rising edge"):
        envelope.level_step(columns[0], columns[1], F0, meta["tup"], meta["tdown"], True,
                            LEVEL_CYCLES)


def test_level_window_outside_the_record_refused():
    names, columns = run_columns("high")
    meta = level_step_meta()
    with pytest.raises(WaveformError, match="outside the record"):
        envelope.level_step(columns[0], columns[1], F0, meta["tup"], 2 * meta["tend"], True,
                            LEVEL_CYCLES)


# ----------------------------------------------------------------------------
# Post
# ----------------------------------------------------------------------------
def test_level_step_end_to_end(stage):
    completed = run_post("level_step", stage(CASE))
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert list(result) == ["step_excursion_db", "step_settle_ns", "vtb_move_mv",
                            "line_ripple_mv"]
    assert result["step_excursion_db"] == pytest.approx(EXCURSION_DB, abs=1e-3)
    assert result["step_settle_ns"] == pytest.approx(1e9 * SETTLE_CYCLES * PERIOD, abs=1e-4)
    assert result["vtb_move_mv"] == pytest.approx(VTB_MOVE_MV, abs=1e-3)
    assert result["line_ripple_mv"] == pytest.approx(RIPPLE_MV, abs=1e-3)


def test_level_step_missing_run_refused(stage):
    folder = stage(CASE)
    (folder / "level_step_low.dat").unlink()
    refused(run_post("level_step", folder), "file not found")


def test_level_step_garbled_run_refused(stage):
    folder = stage(CASE)
    path = folder / "level_step_high.dat"
    lines = path.read_text().splitlines(keepends=True)
    fields = lines[300].split()
    fields[1] = fields[1].replace("e", "#")
    lines[300] = " ".join(fields) + "\n"
    path.write_text("".join(lines))
    refused(run_post("level_step", folder), "not a number")


def test_level_step_cut_run_refused(stage):
    folder = stage(CASE)
    path = folder / "level_step_high.dat"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:len(lines) // 2]))
    refused(run_post("level_step", folder), "short of")


def test_level_step_missing_meta_key_refused(stage):
    folder = stage(CASE)
    path = folder / "level_step.meta"
    path.write_text("".join(line for line in path.read_text().splitlines(keepends=True)
                            if not line.startswith("tdown")))
    refused(run_post("level_step", folder), "missing key(s) tdown")


def test_level_step_swapped_run_refused(stage, tmp_path):
    folder = stage(CASE)
    (folder / "level_step_high.dat").write_text(wrdata_text(*run_columns("high", swapped=True)))
    refused(run_post("level_step", folder), "run high")

# ============================================================================
# test_gate_path.py    Tests of the gate path read from an rc netlist
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import gate_path  # noqa: E402

RC = Path(__file__).parent / "cases" / "merge_rc.spice"
POLY_OHM = 48.2 * 0.42 / 4


def broken(tmp_path, old, new):
    text = RC.read_text()
    assert old in text
    path = tmp_path / "rc.spice"
    path.write_text(text.replace(old, new))
    return path


def test_paths_to_gates(capsys):
    assert gate_path.main([str(RC), "in", "in"]) == 0
    assert gate_path.main([str(RC), "cas", "cg"]) == 0
    out = capsys.readouterr().out
    assert "gate_path_in_ohm = 1.0000" in out
    assert f"gate_path_cg_ohm = {POLY_OHM + 3:.4f}" in out


def test_gates_in_parallel():
    resistors, gates, _ = gate_path.read_network(RC, 48.2)
    # Two 2 ohm branches in parallel, one cut, so the path doubles
    assert gate_path.path_ohm(resistors, gates, "in", "in") == pytest.approx(1.0)
    single = [r for r in resistors if r[1] != "in__2"]
    assert gate_path.path_ohm(single, gates, "in", "in") == pytest.approx(2.0)


@pytest.mark.parametrize("old, new, message", [
    ("Rw7 cg__2 cg__1 3", "", "no resistive path"),
    ("Rw5 in in__1 2", "Rw5 in in__1 2x", "no number"),
    ("Rw5 in in__1 2", "Rw5 in in__1", "cannot be parsed"),
])
def test_refusals(tmp_path, old, new, message):
    resistors_path = broken(tmp_path, old, new)
    with pytest.raises(gate_path.PathError, match=message):
        resistors, gates, _ = gate_path.read_network(resistors_path, 48.2)
        gate_path.path_ohm(resistors, gates, "cas", "cg")


def test_c_only_netlist_fails(capsys):
    status = gate_path.main([str(Path(__file__).parent / "cases" / "merge_extracted_ok.spice"), "in", "in"])
    assert status == 1
    assert "no rc extraction" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    assert gate_path.main([str(tmp_path / "none.spice"), "in", "in"]) == 1

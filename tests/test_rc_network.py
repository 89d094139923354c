# ============================================================================
# test_rc_network.py    Tests of the rc netlist reader and its reductions
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import rc_network  # noqa: E402

CASES = Path(__file__).parent / "cases"
PAIR  = CASES / "rc_pair.spice"

# Thin finger 2/0.15 and cascode finger 2/0.5 at 48.2 ohm/sq, each with
# 50 and 10 ohm of poly beyond the channel on either side
THIN_POLY, THIN_BEYOND = 48.2 * 2 / 0.15, 50.0
CASCODE_POLY, CASCODE_BEYOND = 48.2 * 2 / 0.5, 10.0


def broken(tmp_path, old, new):
    text = PAIR.read_text()
    assert old in text
    path = tmp_path / "rc.spice"
    path.write_text(text.replace(old, new))
    return path


def outward(netlist, node):
    return 1.0 / sum(1.0 / resistor.ohm for resistor in netlist.resistors if node in (resistor.first, resistor.second))


# ----------------------------------------------------------------------------
# Distributed fingers
# ----------------------------------------------------------------------------
def test_magic_splits_each_finger_at_its_middle():
    netlist = rc_network.read(PAIR)
    assert outward(netlist, "in__t0") == pytest.approx((THIN_BEYOND + THIN_POLY / 2) / 2, rel=1e-6)


@pytest.mark.parametrize("node, poly, beyond", [
    ("in__t0", THIN_POLY, THIN_BEYOND),
    ("in__t3", THIN_POLY, THIN_BEYOND),
    ("cg__t2", CASCODE_POLY, CASCODE_BEYOND),
])
def test_distributed_finger_is_r_over_twelve(node, poly, beyond):
    distributed = rc_network.distribute(rc_network.read(PAIR))
    # both ends contacted: the poly beyond the channel in parallel, and R/12
    assert outward(distributed, node) == pytest.approx(beyond / 2 + poly / 12, rel=1e-6)


def test_only_finger_poly_is_scaled_and_marked():
    read = rc_network.read(PAIR)
    distributed = rc_network.distribute(read)
    before = {resistor.name: resistor for resistor in read.resistors}
    for resistor in distributed.resistors:
        touches = any(node.startswith(("in__t", "cg__t")) for node in (resistor.first, resistor.second))
        assert resistor.poly == touches
        if not touches:
            assert resistor.ohm == before[resistor.name].ohm


def test_gate_path_falls(tmp_path):
    read = rc_network.read(PAIR)
    distributed = rc_network.distribute(read)
    gates = [finger.gate for finger in read.fingers if finger.gate.startswith("in__")]
    lumped = rc_network.path_ohm([r for r in read.resistors if r.first.startswith("in")], "in", gates)
    spread = rc_network.path_ohm([r for r in distributed.resistors if r.first.startswith("in")], "in", gates)
    # four fingers in parallel, each R/6 lower
    assert lumped - spread == pytest.approx(THIN_POLY / 6 / 4, rel=1e-3)


def test_written_poly_follows_the_sheet_and_reads_back(tmp_path):
    distributed = rc_network.distribute(rc_network.read(PAIR))
    out = tmp_path / "pair.spice"
    rc_network.write(distributed, out, PAIR)
    text = out.read_text()
    assert "scale={rp1/48.2} tc1={tc1rsgpu} tc2={tc2rsgpu}" in text
    again = rc_network.read(out)
    assert [(r.name, r.poly) for r in again.resistors] == [(r.name, r.poly) for r in distributed.resistors]
    assert [r.ohm for r in again.resistors] == pytest.approx([r.ohm for r in distributed.resistors], rel=1e-5)


# ----------------------------------------------------------------------------
# Bodies
# ----------------------------------------------------------------------------
def test_bodies_tied_to_their_port():
    tied = rc_network.tie_bodies(rc_network.read(PAIR))
    assert {finger.bulk for finger in tied.fingers} == {"vss"}
    names = {resistor.name for resistor in tied.resistors}
    assert "Rw31" not in names and "Rw32" not in names and "Rw22" in names
    assert ("Cw4", "vss", "out__1", 0.25e-15) in tied.capacitors


# ----------------------------------------------------------------------------
# Reduction
# ----------------------------------------------------------------------------
def ladder():
    return [rc_network.Resistor("R1", "a", "m", 30.0), rc_network.Resistor("R2", "m", "b", 10.0, poly=True)]


def test_reduction_of_a_ladder():
    names, conductances, weights = rc_network.reduce(ladder(), {"a": "a", "b": "b"})
    assert names == ["a", "b"]
    assert 1.0 / conductances[("a", "b")] == pytest.approx(40.0)
    # the middle node sits a quarter of the way from b to a
    assert weights["m"]["a"] == pytest.approx(0.25)
    assert weights["m"]["b"] == pytest.approx(0.75)


def test_reduction_scales_poly_alone():
    _, conductances, _ = rc_network.reduce(ladder(), {"a": "a", "b": "b"}, 1.5)
    assert 1.0 / conductances[("a", "b")] == pytest.approx(45.0)


def test_joined_group():
    _, conductances, _ = rc_network.reduce(ladder() + [rc_network.Resistor("R3", "m", "c", 10.0)],
                                          {"a": "a", "b": "ends", "c": "ends"})
    assert 1.0 / conductances[("a", "ends")] == pytest.approx(35.0)


def test_no_path():
    with pytest.raises(rc_network.NetworkError, match="no resistive path"):
        rc_network.path_ohm(ladder(), "a", ["z"])


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("Rw0 in in__a 1", "Rw0 in in__a 1x", "no number"),
    ("Rw0 in in__a 1", "Rw0 in in__a -1", "resistor of"),
    ("Rw0 in in__a 1", "Rw0 in in__a 1 scale=2", "cannot be parsed"),
    ("Cw2 mid out 3e-15", "Cw2 mid out", "cannot be parsed"),
    ("Cw2 mid out 3e-15", "Cw2 mid out -3e-15", "negative capacitance"),
    ("ad=1 pd=4 as=1 ps=4 w=2 l=0.5\nX6", "ad=1 pd=4 w=2 l=0.5\nX6", "MOS line cannot be parsed"),
    ("Cw0 in__t0 mid__1 1e-15", "L0 in__t0 mid__1 1n", "cannot be parsed"),
    (".ends pair", "", "no .ends"),
    (".subckt pair in cas out vss", "", "outside the subcircuit"),
])
def test_read_refuses(tmp_path, old, new, message):
    with pytest.raises(rc_network.NetworkError, match=message):
        rc_network.read(broken(tmp_path, old, new))


def test_c_only_netlist_refused(tmp_path):
    text = "\n".join(line for line in PAIR.read_text().splitlines() if not line.startswith("Rw"))
    path = tmp_path / "c_only.spice"
    path.write_text(text + "\n")
    with pytest.raises(rc_network.NetworkError, match="no rc extraction"):
        rc_network.read(path)


def test_finger_not_split_at_its_middle(tmp_path):
    path = broken(tmp_path, "Rw2 in__a in__t0 371.333333", "Rw2 in__a in__t0 3.71333333")
    with pytest.raises(rc_network.NetworkError, match="no finger split at its middle"):
        rc_network.distribute(rc_network.read(path))


def test_command_fails_loudly(tmp_path, capsys):
    assert rc_network.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 1
    assert "missing.spice" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_command_writes(tmp_path, capsys):
    assert rc_network.main([str(PAIR), str(tmp_path / "out.spice")]) == 0
    assert "9 fingers, 16 of 31 resistors as finger poly" in capsys.readouterr().out

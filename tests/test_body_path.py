# ============================================================================
# test_body_path.py    Tests of the body paths read from an rc netlist
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import body_path  # noqa: E402
from rc_network import NetworkError, read  # noqa: E402

RC = Path(__file__).parent / "cases" / "body_rc.spice"
CASES = Path(__file__).parent / "cases"


def broken(tmp_path, old, new):
    text = RC.read_text()
    assert old in text
    path = tmp_path / "rc.spice"
    path.write_text(text.replace(old, new))
    return path


def test_each_body_with_the_others_open():
    ohms = body_path.body_ohms(read(RC), "vss")
    # 4 ohm against 8 + 24, 24 against 8 + 4, and 30 in series with the last
    assert ohms["X0"] == pytest.approx(4 * 32 / 36)
    assert ohms["X1"] == pytest.approx(8.0)
    assert ohms["X2"] == pytest.approx(38.0)


def test_figures(capsys):
    assert body_path.main([str(RC)]) == 0
    out = capsys.readouterr().out
    assert "body_path_bodies = 3" in out
    assert "body_path_worst_ohm = 38.0000" in out
    assert "body_path_median_ohm = 8.0000" in out
    assert "body_path_over_limit = 1" in out
    assert body_path.main([str(RC), "--limit", "3"]) == 0
    assert "body_path_over_limit = 3" in capsys.readouterr().out


@pytest.mark.parametrize("old, new, message", [
    ("Rw3 vss__2 vss__3 30", "", "no resistive path"),
    ("Rw1 vss__1 vss__2 8", "Rw1 vss__1 vss__2 8x", "no number"),
    ("Rw1 vss__1 vss__2 8", "Rw1 vss__1 vss__2 -8", "resistor of -8.0 ohm"),
    ("X1 mid__2 in__2 vss__1 vss__2 ", "X1 mid__2 in__2 vss__2 ", "MOS line cannot be parsed"),
])
def test_refusals(tmp_path, old, new, message):
    path = broken(tmp_path, old, new)
    with pytest.raises(NetworkError, match=message):
        body_path.body_ohms(read(path), "vss")


def test_wrong_port_fails(capsys):
    assert body_path.main([str(RC), "--port", "gnd"]) == 1
    assert "no resistive path from gnd" in capsys.readouterr().err


def test_netlist_without_devices_fails(tmp_path, capsys):
    path = tmp_path / "rc.spice"
    path.write_text("\n".join(line for line in RC.read_text().splitlines()
                              if not line.startswith(("X", "+"))) + "\n")
    assert body_path.main([str(path)]) == 1
    assert "no MOS finger" in capsys.readouterr().err


def test_c_only_netlist_fails(capsys):
    assert body_path.main([str(CASES / "merge_extracted_ok.spice")]) == 1
    assert "no rc extraction" in capsys.readouterr().err


def test_cut_netlist_fails(tmp_path, capsys):
    text = RC.read_text()
    path = tmp_path / "rc.spice"
    path.write_text(text[:text.index("Rw1 vss__1 vss__2") + len("Rw1 vss__1 vss")])
    assert body_path.main([str(path)]) == 1
    assert "cannot be parsed" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path):
    assert body_path.main([str(tmp_path / "none.spice")]) == 1

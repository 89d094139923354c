# ============================================================================
# test_current_density.py    Tests of the power-path current-density check
# ============================================================================
import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import current_density  # noqa: E402

AVERAGE_MA = 1.0
MET1_MA_PER_UM = 2.8
SPEC = current_density.Spec(halves={"a": current_density.Half({"g": ("d", "s")}, AVERAGE_MA, AVERAGE_MA)},
                            ports=["d", "s"])

LAYER = {"diff": (65, 20), "poly": (66, 20), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20)}
LABEL = {"li": (67, 5), "met1": (68, 5)}


@pytest.fixture(scope="module")
def limits():
    return current_density.read_limits(current_density.default_lef())


def box(cell, layer, x0, y0, x1, y1):
    number, datatype = LAYER[layer]
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))


def cuts(cell, layer, x0, y0, x1, y1, size=0.17, pitch=0.36):
    x = x0
    while x + size <= x1 + 1e-9:
        y = y0
        while y + size <= y1 + 1e-9:
            box(cell, layer, x, y, x + size, y + size)
            y += pitch
        x += pitch


def write_finger(path, drain_width, source_width, name="probe"):
    """One finger whose drain and source reach their labels on met1 wires of the given widths."""
    cell = gdstk.Cell(name)
    box(cell, "diff", 0.0, 0.0, 4.15, 2.0)
    box(cell, "poly", 2.0, -0.2, 2.15, 2.2)
    box(cell, "poly", 1.5, 2.2, 2.65, 2.9)
    cuts(cell, "licon", 1.99, 2.45, 2.16, 2.62)
    box(cell, "li", 1.9, 2.35, 2.25, 2.75)
    cell.add(gdstk.Label("g", (2.07, 2.55), layer=LABEL["li"][0], texttype=LABEL["li"][1]))
    for x0, x1 in ((0.2, 1.8), (2.35, 3.95)):
        cuts(cell, "licon", x0 + 0.1, 0.2, x1 - 0.1, 1.8)
        box(cell, "li", x0, 0.1, x1, 1.9)
        cuts(cell, "mcon", x0 + 0.1, 0.2, x1 - 0.1, 1.8)
        box(cell, "met1", x0, 0.1, x1, 1.9)
    box(cell, "met1", 3.95 - 0.1, 1.0 - drain_width / 2, 14.0, 1.0 + drain_width / 2)
    box(cell, "met1", -10.0, 1.0 - source_width / 2, 0.3, 1.0 + source_width / 2)
    cell.add(gdstk.Label("d", (13.8, 1.0), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    cell.add(gdstk.Label("s", (-9.8, 1.0), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path


def write_row(path, strips, gates, bus_width=0.2):
    """Fingers side by side, each strip on a met1 bus of its net: d above at bus_width, s below at 2 um."""
    cell = gdstk.Cell("row")
    pitch = 2.15
    box(cell, "diff", 0.0, 0.0, pitch * (len(strips) - 1) + 2.0, 2.0)
    for index, net in enumerate(gates):
        x = 2.0 + pitch * index
        box(cell, "poly", x, -0.2, x + 0.15, 2.2)
        box(cell, "poly", x - 0.5, 2.2, x + 0.65, 2.9)
        cuts(cell, "licon", x - 0.01, 2.45, x + 0.16, 2.62)
        box(cell, "li", x - 0.1, 2.35, x + 0.25, 2.75)
        cell.add(gdstk.Label(net, (x + 0.07, 2.55), layer=LABEL["li"][0], texttype=LABEL["li"][1]))
    right = pitch * len(strips) + 10.0
    box(cell, "met1", 0.2, 4.0, right, 4.0 + bus_width)
    box(cell, "met1", -10.0, -3.5, pitch * len(strips), -1.5)
    for index, net in enumerate(strips):
        x0, x1 = 0.2 + pitch * index, 1.8 + pitch * index
        cuts(cell, "licon", x0 + 0.1, 0.2, x1 - 0.1, 1.8)
        box(cell, "li", x0, 0.1, x1, 1.9)
        cuts(cell, "mcon", x0 + 0.1, 0.2, x1 - 0.1, 1.8)
        box(cell, "met1", x0, 0.1, x1, 1.9)
        if net == "d":
            box(cell, "met1", x0, 1.9, x0 + 0.3, 4.0)
        else:
            box(cell, "met1", x0, -1.5, x0 + 0.3, 0.1)
    cell.add(gdstk.Label("d", (right - 0.2, 4.0 + bus_width / 2), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    cell.add(gdstk.Label("s", (-9.8, -2.5), layer=LABEL["met1"][0], texttype=LABEL["met1"][1]))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(path)
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_narrow_wire_exceeds_and_double_width_halves(tmp_path, limits):
    narrow = current_density.check(write_finger(tmp_path / "narrow.gds", 0.2, 2.0), SPEC, limits)
    wide = current_density.check(write_finger(tmp_path / "wide.gds", 0.4, 2.0), SPEC, limits)
    assert narrow.ratio == pytest.approx(AVERAGE_MA / (MET1_MA_PER_UM * 0.2), rel=1e-3)
    assert narrow.ratio > 1.0
    assert wide.ratio == pytest.approx(narrow.ratio / 2, rel=1e-3)
    assert (narrow.net, narrow.layer, narrow.kind) == ("d", "met1", "wire")
    assert narrow.average_ma == pytest.approx(AVERAGE_MA, rel=1e-6)


@pytest.mark.parametrize("drain, source, net", [(0.25, 0.5, "d"), (0.5, 0.25, "s")])
def test_worst_of_either_path(tmp_path, limits, drain, source, net):
    worst = current_density.check(write_finger(tmp_path / "finger.gds", drain, source), SPEC, limits)
    assert worst.net == net
    assert worst.ratio == pytest.approx(AVERAGE_MA / (MET1_MA_PER_UM * 0.25), rel=1e-3)


def test_gate_nets_of_one_entry_share_its_current(tmp_path, limits):
    path = write_row(tmp_path / "row.gds", ["s", "d", "s"], ["g", "h"])
    shared = current_density.Spec(halves={"a": current_density.Half({("g", "h"): ("d", "s")}, AVERAGE_MA,
                                                                    AVERAGE_MA)}, ports=["d", "s"])
    apart = current_density.Spec(halves={"a": current_density.Half({"g": ("d", "s"), "h": ("d", "s")}, AVERAGE_MA,
                                                                   AVERAGE_MA)}, ports=["d", "s"])
    worst = current_density.check(path, shared, limits)
    assert (worst.net, worst.layer) == ("d", "met1")
    assert worst.ratio == pytest.approx(AVERAGE_MA / (MET1_MA_PER_UM * 0.2), rel=1e-3)
    assert current_density.check(path, apart, limits).ratio == pytest.approx(2 * worst.ratio, rel=1e-3)


def test_idle_finger_carries_nothing(tmp_path, limits):
    # The second finger lies wholly on d, so the first carries the whole current
    path = write_row(tmp_path / "row.gds", ["s", "d", "d"], ["g", "g"])
    spec = current_density.Spec(halves=SPEC.halves, ports=["d", "s"], idle={"g": "d"})
    worst = current_density.check(path, spec, limits)
    assert worst.ratio == pytest.approx(AVERAGE_MA / (MET1_MA_PER_UM * 0.2), rel=1e-3)
    with pytest.raises(current_density.DensityError, match="not d and s"):
        current_density.check(path, SPEC, limits)


def test_lef_limits_read(limits):
    assert limits.average["met1"] == pytest.approx(2.8)
    assert limits.rms["met3"] == pytest.approx(14.9)
    assert limits.average["via4"] == pytest.approx(2.49)


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path, capsys):
    status = current_density.main([str(tmp_path / "none.gds")])
    output = capsys.readouterr()
    assert status == 1
    assert "current_density_ratio" not in output.out
    assert "no such file" in output.err


def test_garbled_gds_fails(tmp_path, capsys):
    good = write_finger(tmp_path / "good.gds", 0.4, 2.0)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(good.read_bytes()[:40] + b"\x00\x07garbage" * 8)
    status = current_density.main([str(garbled)])
    assert status == 1
    assert "current_density_ratio" not in capsys.readouterr().out


def test_cell_without_design_currents_fails(tmp_path, capsys):
    status = current_density.main([str(write_finger(tmp_path / "probe.gds", 0.4, 2.0))])
    assert status == 1
    assert "no design currents for cell probe" in capsys.readouterr().err


def test_missing_port_label_fails(tmp_path, limits):
    path = write_finger(tmp_path / "finger.gds", 0.4, 2.0)
    spec = current_density.Spec(halves=SPEC.halves, ports=["d", "s", "vss"])
    spec.halves = {"a": current_density.Half({"g": ("d", "vss")}, AVERAGE_MA, AVERAGE_MA)}
    with pytest.raises(current_density.DensityError, match="not d and vss"):
        current_density.check(path, spec, limits)


def test_gate_net_without_fingers_fails(tmp_path, limits):
    path = write_row(tmp_path / "row.gds", ["s", "d", "s"], ["g", "g"])
    spec = current_density.Spec(halves={"a": current_density.Half({("g", "h"): ("d", "s")}, AVERAGE_MA, AVERAGE_MA)},
                                ports=["d", "s"])
    with pytest.raises(current_density.DensityError, match="no finger with its gate on h"):
        current_density.check(path, spec, limits)


def test_broken_path_fails(tmp_path, limits):
    path = tmp_path / "cut.gds"
    library = gdstk.read_gds(str(write_finger(tmp_path / "finger.gds", 0.4, 2.0)))
    cell = library.top_level()[0]
    # Drop the drain wire, so the drain no longer reaches its label
    cell.remove(*[polygon for polygon in cell.polygons if polygon.layer == 68 and polygon.bounding_box()[1][0] > 13])
    library.write_gds(str(path))
    with pytest.raises(current_density.DensityError):
        current_density.check(path, SPEC, limits)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(current_density.DensityError, match="technology LEF"):
        current_density.read_limits(tmp_path / "nokit.tlef")

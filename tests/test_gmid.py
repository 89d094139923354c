# ============================================================================
# test_gmid.py    Tests of the gm/ID tables and sizing
# ============================================================================
"""Tests of tramp19.gmid on small tables written by hand or by ekv_table() below.

gmid_ekv.csv is regenerated with `python tests/test_gmid.py`.
"""

import math
from pathlib import Path

import pytest

from tramp19 import gmid

CASES     = Path(__file__).parent / "cases"
EKV_TABLE = CASES / "gmid_ekv.csv"

# ----------------------------------------------------------------------------
# Synthetic EKV device
# ----------------------------------------------------------------------------
SLOPE      = 1.3
THERMAL    = 0.02585
THRESHOLD  = 0.45
SPECIFIC   = 1e-6
LEAKAGE    = 1e-11
MODULATION = 0.05
WIDTH      = 10.0
VGS_STEP   = 0.01
VGS_STOP   = 1.2
VDS        = (0.5, 1.0)


def ekv_point(vgs, vds):
    """Exact values per um of width, with a constant leakage floor below the peak."""
    x = (vgs - THRESHOLD) / (2 * SLOPE * THERMAL)
    charge = math.log1p(math.exp(x))
    sigmoid = 1 / (1 + math.exp(-x))
    scale = 1 + MODULATION * vds

    id_w = (SPECIFIC * charge**2 + LEAKAGE) * scale
    gm_w = SPECIFIC * charge * sigmoid / (SLOPE * THERMAL) * scale
    cgg_w = 1e-15 * (0.5 + sigmoid)
    return {
        "id_w": id_w,
        "gm_id": gm_w / id_w,
        "ft": gm_w / (2 * math.pi * cgg_w),
        "row": (
            id_w * WIDTH, id_w, gm_w * WIDTH, id_w * WIDTH * MODULATION / scale,
            gm_w / id_w, cgg_w * WIDTH, gm_w / (2 * math.pi * cgg_w),
        ),
    }


def ekv_table():
    lines = [
        "# synthetic EKV table written by ekv_table() in tests/test_gmid.py",
        ",".join(gmid.COLUMNS),
    ]
    points = round(VGS_STOP / VGS_STEP) + 1
    for vds in VDS:
        for k in range(points):
            vgs = round(k * VGS_STEP, 6)
            values = ekv_point(vgs, vds)["row"]
            lines.append(",".join([f"{vgs:g}", f"{vds:g}", "0"] + [f"{v:.7e}" for v in values]))
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def table():
    return gmid.load_table(EKV_TABLE)


def test_case_file_matches_generator(tmp_path):
    fresh = tmp_path / "gmid_ekv.csv"
    fresh.write_text(ekv_table())
    stored = gmid.load_table(EKV_TABLE).data
    for name, values in gmid.load_table(fresh).data.items():
        assert stored[name] == pytest.approx(values, rel=1e-6, abs=1e-30), name


# ----------------------------------------------------------------------------
# Sizing against the closed form
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("vgs", [0.305, 0.455, 0.605, 0.855])
@pytest.mark.parametrize("vds", VDS)
def test_width_between_rows(table, vgs, vds):
    exact = ekv_point(vgs, vds)
    current = 3e-3

    result = gmid.size(table, exact["gm_id"], current, vds)

    assert result.width_um == pytest.approx(current / exact["id_w"], rel=0.01)
    assert result.vgs_v == pytest.approx(vgs, abs=0.002)
    assert result.ft_hz == pytest.approx(exact["ft"], rel=0.01)


def test_width_on_a_row(table):
    exact = ekv_point(0.5, 0.5)
    result = gmid.size(table, exact["gm_id"], 1e-3, 0.5)
    assert result.width_um == pytest.approx(1e-3 / exact["id_w"], rel=1e-5)
    assert result.vgs_v == pytest.approx(0.5, abs=1e-4)


def test_row_order_does_not_matter(table, tmp_path):
    lines = EKV_TABLE.read_text().splitlines()
    header, rows = lines[:2], lines[2:]
    reversed_table = tmp_path / "gmid_ekv_reversed.csv"
    reversed_table.write_text("\n".join(header + rows[::-1]) + "\n")

    for gm_id in (6.0, 12.0, 20.0):
        forward = gmid.size(table, gm_id, 2e-3, 1.0)
        backward = gmid.size(gmid.load_table(reversed_table), gm_id, 2e-3, 1.0)
        assert backward == forward


def test_leakage_side_is_ignored(table):
    # gm/ID = 10 is also crossed on the leakage side near vgs = 0.
    result = gmid.size(table, 10.0, 1e-3, 0.5)
    assert result.vgs_v > THRESHOLD


def test_width_scales_with_current(table):
    small = gmid.size(table, 12.0, 1e-3, 0.5)
    large = gmid.size(table, 12.0, 4e-3, 0.5)
    assert large.width_um == pytest.approx(4 * small.width_um, rel=1e-9)
    assert large.vgs_v == small.vgs_v


# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------
def test_gm_id_above_peak_is_refused(table):
    with pytest.raises(gmid.OutOfRange):
        gmid.size(table, 1 / (SLOPE * THERMAL) + 1, 1e-3, 0.5)


def test_gm_id_below_range_is_refused(table):
    with pytest.raises(gmid.OutOfRange):
        gmid.size(table, 0.5, 1e-3, 0.5)


def test_absent_bias_is_refused(table):
    with pytest.raises(gmid.TableError, match="vds 0.9"):
        gmid.size(table, 12.0, 1e-3, 0.9)


def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.TableError, match="no such table"):
        gmid.load_table(tmp_path / "gmid_absent.csv")


def test_garbled_table_fails():
    with pytest.raises(gmid.TableError, match=":6: cannot parse"):
        gmid.load_table(CASES / "gmid_garbled.csv")


def test_non_finite_table_fails():
    with pytest.raises(gmid.TableError, match="non-finite"):
        gmid.load_table(CASES / "gmid_nonfinite.csv")


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "gmid_header.csv"
    path.write_text("vgs,vds,id\n0,0.5,1e-6\n")
    with pytest.raises(gmid.TableError, match="header"):
        gmid.load_table(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_size_command(capsys):
    exact = ekv_point(0.605, 0.5)
    code = gmid.main([
        "size", str(EKV_TABLE), "--gm-id", repr(exact["gm_id"]), "--id", "3e-3", "--vds", "0.5",
    ])
    assert code == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"width_um", "vgs_v", "ft_ghz"}
    assert float(printed["width_um"]) == pytest.approx(3e-3 / exact["id_w"], rel=0.01)
    assert float(printed["vgs_v"]) == pytest.approx(0.605, abs=0.002)
    assert float(printed["ft_ghz"]) == pytest.approx(exact["ft"] / 1e9, rel=0.01)


def test_size_command_fails_out_of_range(capsys):
    code = gmid.main(["size", str(EKV_TABLE), "--gm-id", "60", "--id", "3e-3", "--vds", "0.5"])
    assert code == 1
    assert "outside" in capsys.readouterr().err


def test_size_command_fails_on_missing_table(tmp_path, capsys):
    code = gmid.main([
        "size", str(tmp_path / "gmid_absent.csv"), "--gm-id", "12", "--id", "3e-3", "--vds", "0.5",
    ])
    assert code == 1
    assert "no such table" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Sweep decks and ngspice output, without running ngspice
# ----------------------------------------------------------------------------
def test_decks_name_the_kit_devices(tmp_path):
    decks = gmid.write_decks(gmid.load_plan(), tmp_path)
    texts = {deck.name: deck.read_text() for deck in decks}
    everything = "\n".join(texts.values())

    for model in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5",
                  "sky130_fd_pr__pfet_g5v0d10v5"):
        assert f" {model} w=10 " in everything
        assert f"@m.xm1.m{model}[cgg]" in everything
    for name, text in texts.items():
        assert "set num_threads=1" in text, name
        assert " ad=" in text and " as=" in text and " pd=" in text and " ps=" in text, name
    assert "alter vb dc = -0.9" in texts["nfet_g5v0d10v5_l0p50_tt_27c.sp"]
    assert "dc vg 0 -3.3 -0.01" in texts["pfet_g5v0d10v5_l0p50_tt_27c.sp"]


def test_plan_takes_the_kit_from_pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kits/nokit")
    models = {sweep.models for sweep in gmid.load_plan()}
    assert models == {"/kits/nokit/sky130A/libs.tech/combined/sky130.lib.spice"}


def test_plan_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ValueError, match="PDK_ROOT"):
        gmid.load_plan()


def test_junctions_of_two_fingers():
    area = gmid.junctions(10.0, 2)
    assert area["ad"] == pytest.approx(1.45)
    assert area["as"] == pytest.approx(2.9)
    assert area["pd"] == pytest.approx(10.58)
    assert area["ps"] == pytest.approx(21.16)


def small_sweep():
    return gmid.Sweep(
        name="nfet_01v8", model="sky130_fd_pr__nfet_01v8", polarity="n", length=0.15,
        width=10.0, fingers=2, vgs_stop=0.03, vgs_step=0.01, conditions=((0.9, 0.0),),
        models="unused", corner="tt", temperature=27.0,
    )


def test_garbled_data_fails():
    with pytest.raises(gmid.SweepError, match=":4: cannot parse"):
        gmid.read_data(CASES / "gmid_garbled.dat", small_sweep())


def test_short_data_fails(tmp_path):
    lines = (CASES / "gmid_garbled.dat").read_text().splitlines()
    path = tmp_path / "gmid_short.dat"
    path.write_text("\n".join(lines[:3]) + "\n")
    with pytest.raises(gmid.SweepError, match="2 points, 4 expected"):
        gmid.read_data(path, small_sweep())


def test_missing_data_fails(tmp_path):
    with pytest.raises(gmid.SweepError, match="no data"):
        gmid.read_data(tmp_path / "gmid_absent.dat", small_sweep())


def test_ngspice_error_in_log_fails():
    with pytest.raises(gmid.SweepError, match="no such vector"):
        gmid.check_log(CASES / "gmid_error.log")


if __name__ == "__main__":
    EKV_TABLE.write_text(ekv_table())

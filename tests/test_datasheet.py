# ============================================================================
# test_datasheet.py    Tests of the datasheet generator
# ============================================================================
import re

import pytest

from tramp19 import datasheet, stamp
from tramp19 import datasheet_inputs as inputs
from tramp19 import datasheet_plots as plots
from tramp19 import datasheet_text as text
from tramp19.datasheet_inputs import Place

CELLS = ("tramp19_driver", "tramp19_output_stage")
STAMP = "stamp: commit 0123456789ab, ngspice 45, signoff 1.6c"

LIMITS = """\
[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 3.6
temp    = -40
res     = "low"
cap     = "low"

[[spec]]
name    = "function_tt"
figure  = "full.pout_dbm"
min     = 15.0
unit    = "dBm"
corners = ["tt"]
about   = "Output power, typical corner"

[[spec]]
name   = "pout"
figure = "full.pout_dbm"
min    = 15.0
unit   = "dBm"
about  = "Output power into 50 ohm at full drive"

[[spec]]
name   = "thin_vds_peak"
figure = "full.vds_thin_peak_v"
max    = 1.95
unit   = "V"
about  = "Peak drain-source voltage of the thin-oxide device"

[[spec]]
name   = "startup"
figure = "startup.bias_error_pct"
max    = 1.0
unit   = "%"
at     = {temp = [-40, 85]}
about  = "Bias error after the supply ramp"

[[spec]]
name    = "pae"
figure  = "full.pae_pct"
min     = 30.0
unit    = "%"
corners = ["tt"]
stretch = true
about   = "Power-added efficiency"

[[spec]]
name    = "hd3"
figure  = "full.hd3_dbc"
max     = -35.0
unit    = "dBc"
samples = 3
stretch = true
about   = "Third harmonic at the load"
"""

FLOW_ROWS = (("flow_setup_slow", "setup_slack_slow_ns", "min", "ns"),
             ("flow_hold_slow", "hold_slack_slow_ns", "min", "ns"),
             ("flow_setup_fast", "setup_slack_fast_ns", "min", "ns"),
             ("flow_hold_fast", "hold_slack_fast_ns", "min", "ns"),
             ("flow_route_violations", "route_violations", "max", ""),
             ("flow_cell_count", "cell_count", None, ""),
             ("flow_area", "area_um2", None, "um2"))


def flow_config():
    entries = []
    for name, figure, bound, unit in FLOW_ROWS:
        lines = ["[[spec]]", f'name    = "{name}"', f'figure  = "flow.{figure}"']
        lines.append(f"{bound}     = 0.0" if bound else "stretch = true")
        lines += [f'unit    = "{unit}"', 'corners = ["tt"]', f'about   = "Flow figure {name}"']
        entries.append("\n".join(lines))
    entries.append("\n".join(['[[spec]]', 'name    = "burst_ramp_time"',
                               'figure  = "burst.ramp_ns"', 'unit    = "ns"', 'stretch = true',
                               'about   = "First to last seg step"']))
    return "\n\n".join(entries) + "\n"


CONFIG = """\
include = "signoff/tramp19.limits.toml"

[[corner]]
name    = "ff_hot_high"
process = "ff"
vdd     = 3.6
temp    = 85
res     = "high"
cap     = "high"

[[spec]]
name    = "model_gain"
figure  = "model.gain_ss_db"
min     = 15.0
unit    = "dB"
corners = ["tt"]
about   = "Small-signal gain of the model"

[[spec]]
name    = "quiescent_mismatch"
figure  = "quiescent.idd_ma"
max     = 30.0
unit    = "mA"
samples = 3
corners = ["tt"]
about   = "Quiescent supply current"

[[spec]]
name    = "hd2"
figure  = "full.hd2_dbc"
max     = -30.0
unit    = "dBc"
samples = 3
stretch = true
about   = "Second harmonic at the load"
"""

README = """\
# tramp19

## 1 Block diagram

<!-- begin diagram, written by make datasheet from doc/product.toml -->
<!-- end diagram -->

<!-- begin pins, written by make datasheet from doc/product.toml -->
| old | table |
<!-- end pins -->

<!-- begin conditions, written by make datasheet from doc/product.toml -->
<!-- end conditions -->

## 3 Layout

<!-- begin layout, written by make datasheet from doc/product.toml -->
<!-- end layout -->
"""

PRODUCT = """\
diagram = '''
 inp --||-- [driver] -- [output stage] -- out
'''

[[pin]]
name        = "vdd"
type        = "Supply"
description = "Core supply."

[[pin]]
name        = "vddpa"
type        = "Supply"
description = "Output-stage supply."

[[pin]]
name        = "vss"
type        = "Ground"
description = "Ground."

[[pin]]
name        = "inp"
type        = "RF input"
description = "Positive RF input."

[[pin]]
name        = "inn"
type        = "RF input"
description = "Negative RF input."

[[pin]]
name        = "iref"
type        = "Bias input"
description = "Reference current."

[[pin]]
name        = "out"
type        = "RF output"
description = "RF output."

[[operating]]
parameter = "Supply voltage"
min       = "3.0"
typ       = "3.3"
max       = "3.6"
unit      = "V"

[[absolute_maximum]]
parameter = "Supply voltage"
max       = "3.6"
unit      = "V"
held_by   = "thin_vds_peak"

[[layout]]
cell    = "tramp19_driver"
area    = "2821"
content = "Pair rows"

[[layout]]
cell    = "tramp19_output_stage"
area    = "11635"
content = "Thin row"

[[logic_pin]]
name        = "clk"
direction   = "in"
width       = "1"
description = "Clock."

[[logic_pin]]
name        = "level"
direction   = "in"
width       = "3"
description = "Power level."

[[logic_pin]]
name        = "seg"
direction   = "out"
width       = "8"
description = "Segment enables."
"""

RTL = """\
module tramp19_ctrl #(
    parameter int BLANK = 5
) (
    input  logic       clk,
    input  logic [2:0] level,
    output logic [7:0] seg
);
endmodule
"""

PROVENANCE = f"""\
# Generated by make records (python -m tramp19.records); do not edit
command: make records
{STAMP}
"""

BURST_COMMAND = "make burst-record"
BURST_PROVENANCE = f"""\
# Generated by make burst-record (python -m tramp19.burst_record); do not edit
command: {BURST_COMMAND}
{STAMP}
"""

NETLIST = """\
.subckt tramp19 vdd vddpa vss inp inn iref out
.ends tramp19
"""

CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot_high")
UNITS = {"function_tt": "dBm", "pout": "dBm", "thin_vds_peak": "V", "startup": "%",
         "pae": "%", "hd3": "dBc", "model_gain": "dB", "quiescent_mismatch": "mA",
         "hd2": "dBc", "burst_ramp_time": "ns"}
UNITS.update({name: unit for name, _, _, unit in FLOW_ROWS})
FLOW_VALUES = (4.27, 0.253, 4.81, 0.108, 0.0, 263.0, 2613.76)


SCHEMATIC_CONFIG = """\
kind = "models"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 3.0
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot_low"
process = "ff"
vdd     = 3.0
temp    = 85
res     = "low"
cap     = "low"

[[spec]]
name   = "pout_schematic"
figure = "full.pout_dbm"
min    = 15.0
unit   = "dBm"
about  = "Output power on the schematic"
"""
SCHEMATIC_VALUES = {"pout_schematic": {"tt": 20.9, "ss_hot": 18.5, "ff_hot_low": 17.3}}
UNITS_SCHEMATIC = {"pout_schematic": "dBm"}


def full_values():
    """Values of every row at every place it is held, each met but hd2."""
    values = {
        "pout":          {"tt": 20.4, "ss_hot": 18.2, "ff_cold": 21.4, "ff_hot_high": 20.6},
        "thin_vds_peak": {"tt": 1.21, "ss_hot": 1.02, "ff_cold": 1.37, "ff_hot_high": 1.50},
        "startup":       {f"{corner} temp={temp}": 1e-5 * (index + 1)
                          for index, corner in enumerate(CORNERS) for temp in (-40, 85)},
        "pae":           {"tt": 46.9},
        "hd3":           {"tt sample 1": -40.3, "tt sample 2": -35.4, "tt sample 3": -37.2},
        "model_gain":    {"tt": 20.1},
        "quiescent_mismatch": {"tt sample 1": 8.6, "tt sample 2": 12.1, "tt sample 3": 10.0},
        "hd2":           {"tt sample 1": -20.9, "tt sample 2": -22.5, "tt sample 3": -21.8},
    }
    values["function_tt"] = {"tt": values["pout"]["tt"]}
    for (name, _, _, _), value in zip(FLOW_ROWS, FLOW_VALUES):
        values[name] = {"tt": value}
    values["burst_ramp_time"] = {corner: 506.37 for corner in CORNERS}
    return values


def values_text(values):
    lines = ["row,where,value,unit,netlist"]
    for row, places in values.items():
        for where, value in places.items():
            lines.append(f"{row},{where},{value!r},{(UNITS | UNITS_SCHEMATIC)[row]},schematic")
    return "\n".join(lines) + "\n"


def record_text(name, columns, rows, command="make records"):
    lines = [f"# Generated by {command}; do not edit",
             f"# command: {command}",
             f"# {name} of the test project",
             ",".join(("corner", "source", "status") + columns)]
    for corner, source, status, numbers in rows:
        lines.append(",".join([corner, source, status] + [f"{value:.4f}" for value in numbers]))
    return "\n".join(lines) + "\n"


def records():
    """Small records of a soft-limiting amplifier at the three corners."""
    corners = CORNERS[:3]
    texts = {}
    texts["model"] = [(corner, "model", "ok", (20.0 + index, 18.0 + index, -1.0, 21.0, -140.0))
                      for index, corner in enumerate(corners)]
    sweep, efficiency, tones, network = [], [], [], []
    for index, corner in enumerate(corners):
        for step in range(12):
            pin = -20.0 + 2.0 * step
            gain = 20.0 + index - 0.02 * max(pin + 6.0, 0.0) ** 2
            pout = pin + gain
            sweep.append((corner, "model", "ok", (pin, pout, gain, -0.5 * step, 10.0 + 5 * step)))
            efficiency.append((corner, "model", "ok", (18.0 - pout, pin, pout, 4.0 * step,
                                                       3.5 * step)))
            tones.append((corner, "model", "ok", (pin - 6.0, pout - 6.0, -40.0 + 2.0 * step)))
        for step in range(10):
            frequency = 0.1 * 1.6 ** step
            network.append((corner, "extracted", "ok",
                            (frequency, 20.0 - abs(step - 5), -10.0, 5.0 + 10.0 * step)))
    for pin in (-20.0, 0.0, 4.0):
        sweep.append(("tt", "extracted", "ok", (pin, pin + 20.0, 20.0, -2.0, 40.0)))
        efficiency.append(("tt", "extracted", "ok", (2.0 - pin, pin, pin + 20.0, 40.0, 35.0)))
        tones.append(("tt", "extracted", "ok", (pin - 6.0, pin + 14.0, -30.0)))
    levels = []
    for index, corner in enumerate(corners):
        for level in list(range(8)) + [-1]:
            pout = -40.0 if level < 0 else 4.0 + 2.0 * level + index
            levels.append((corner, "extracted", "ok", (level, pout, 5.0 * (level + 1),
                                                       4.0 * (level + 1))))
    texts.update(power_sweep=sweep, efficiency=efficiency, two_tone=tones, sparam=network,
                 levels=levels)
    burst = [("tt", "extracted", "ok", (0.5 * cycle, -20.0 + 0.1 * cycle, min(cycle // 20 - 1, 7)))
             for cycle in range(1, 200)]
    result = {name: record_text(name, inputs.RECORD_COLUMNS[name], rows)
              for name, rows in texts.items()}
    result["burst"] = record_text("burst", inputs.RECORD_COLUMNS["burst"], burst,
                                  BURST_COMMAND)
    return result


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A small project tree, with the values of a sign-off run in build/values.csv."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "tramp19.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "tramp19.toml").write_text(CONFIG + "\n" + flow_config())
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "tramp19_ctrl.sv").write_text(RTL)
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "tramp19.spice").write_text(NETLIST)
    (tmp_path / "README.md").write_text(README)
    (tmp_path / "doc" / "records").mkdir(parents=True)
    (tmp_path / "doc" / "product.toml").write_text(PRODUCT)
    (tmp_path / "doc" / "records" / "provenance.txt").write_text(PROVENANCE)
    (tmp_path / "doc" / "records" / "burst_provenance.txt").write_text(BURST_PROVENANCE)
    monkeypatch.setattr(stamp, "stamp", lambda: STAMP)
    for cell in CELLS:
        (tmp_path / "doc" / f"{cell}.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    for name, record in records().items():
        (tmp_path / "doc" / "records" / f"{name}.csv").write_text(record)
    (tmp_path / "signoff" / "tramp19_schematic.toml").write_text(SCHEMATIC_CONFIG)
    (tmp_path / "doc" / "records" / "signoff_schematic_values.csv").write_text(
        inputs.SCHEMATIC_COPY_HEADER + "\n# " + STAMP + "\n" + values_text(SCHEMATIC_VALUES))
    (tmp_path / "build").mkdir()
    (tmp_path / "build" / "values.csv").write_text(values_text(full_values()))
    (tmp_path / "build" / "schematic_values.csv").write_text(values_text(SCHEMATIC_VALUES))
    monkeypatch.chdir(tmp_path)
    return tmp_path


@pytest.fixture
def no_curves(monkeypatch):
    """Plots stand in as empty files, for tests of the text alone."""
    plan = plots.plan_plots

    def stubs(*arguments):
        return [(plot, lambda records, corners, path: path.write_bytes(b""))
                for plot, _ in plan(*arguments)]

    monkeypatch.setattr(plots, "plan_plots", stubs)


def refused(capsys, argv, *words):
    assert datasheet.main(argv) == 1
    message = capsys.readouterr().err
    assert message.startswith("error: ")
    for word in words:
        assert word in message, message
    assert not inputs.OUT.exists()
    assert not inputs.VALUES_COPY.exists()
    return message


def electrical(project, values, schematic_values=None):
    config = inputs.read_config()
    parsed = inputs.parse_values(values_text(values), "values.csv", config)
    model = inputs.read_record("model", config.spec_names)
    schematic = ()
    if schematic_values is not None:
        own = inputs.read_config(inputs.SCHEMATIC_CONFIG, own_limits=True)
        schematic = text.schematic_lines(
            own, inputs.parse_values(values_text(schematic_values), "schematic.csv", own))
    lines = text.electrical_lines(config, parsed, model, schematic)
    return {name: line for line in lines for name in line.names}, config, parsed


# ----------------------------------------------------------------------------
# Picking
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("low, high", [("ss", "ff"), ("ff", "ss")])
def test_spread_takes_least_and_greatest(low, high):
    by_corner = {"tt": 2.0, low: 1.0, high: 3.0, "extra": 9.0}
    assert text.spread(by_corner, ["tt", "ss", "ff"]) == (1.0, 2.0, 3.0)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_worst_follows_the_limit(order):
    upper = inputs.Row("a", "b.c", None, 5.0, "", "", None, 2, False, ())
    lower = inputs.Row("a", "b.c", 0.0, None, "", "", None, 2, False, ())
    values = {Place("tt", (), 1): order[0], Place("tt", (), 2): order[1]}
    assert text.worst(values, upper)[1] == 3.0
    assert text.worst(values, lower)[1] == 1.0
    assert text.worst(values, upper)[0] == Place("tt", (), 1 + order.index(3.0))


@pytest.mark.parametrize("swap", [False, True])
def test_table_min_max_over_spec_corners(project, swap):
    values = full_values()
    if swap:
        for row in ("pout", "thin_vds_peak"):
            places = values[row]
            places["ss_hot"], places["ff_cold"] = places["ff_cold"], places["ss_hot"]
    lines, _, _ = electrical(project, values)

    # cells: parameter, conditions, min, typ, max, unit, limit, source, run
    assert lines["pout"].cells[2:5] == ("18.2", "20.4", "21.4")
    assert lines["thin_vds_peak"].cells[2:5] == ("1.02", "1.21", "1.37")
    assert lines["pae"].cells[2:5] == ("", "46.9", "")
    assert lines["pout"].cells[7:] == ("extracted core", inputs.SIGNOFF_RUN)
    assert lines["model_gain"].cells[7] == "model"


@pytest.mark.parametrize("low", ["ss_hot", "ff_hot_low"])
def test_schematic_row_over_its_own_corners(project, low):
    schematic = {"pout_schematic": {"tt": 20.9, "ss_hot": 18.5, "ff_hot_low": 18.5}}
    schematic["pout_schematic"][low] = 14.1
    lines, _, _ = electrical(project, full_values(), schematic)
    ordered = list({id(line): line for line in lines.values()}.values())

    # cells: parameter, conditions, min, typ, max, unit, limit, source, run
    line = lines["pout_schematic"]
    assert line.cells[2:5] == ("14.1", "20.9", "20.9")
    assert line.cells[6] == f"at least 15, **missed** at {low}"
    assert line.cells[7:] == ("schematic", inputs.SCHEMATIC_RUN)
    assert lines["pout"].cells[7:] == ("extracted core", inputs.SIGNOFF_RUN)
    assert ordered.index(line) == ordered.index(lines["pout"]) + 1


def test_schematic_config_with_an_include_refused(project):
    path = project / "signoff" / "tramp19_schematic.toml"
    path.write_text('include = "signoff/tramp19.limits.toml"\n' + SCHEMATIC_CONFIG)
    with pytest.raises(inputs.DatasheetError, match="expected limits of its own"):
        inputs.read_config(inputs.SCHEMATIC_CONFIG, own_limits=True)


def test_rows_of_one_figure_share_a_line(project):
    lines, _, _ = electrical(project, full_values())
    assert lines["pout"] is lines["function_tt"]
    assert "``function_tt``, ``pout``" in lines["pout"].cells[0]


def test_conditions_split_a_row(project):
    config = inputs.read_config()
    values = inputs.parse_values(values_text(full_values()), "values.csv", config)
    model = inputs.read_record("model", config.spec_names)
    startup = [line for line in text.electrical_lines(config, values, model)
               if line.names == ("startup",)]
    assert [line.cells[1] for line in startup] == ["10 us supply ramp, -40 C",
                                                   "10 us supply ramp, 85 C"]


@pytest.mark.parametrize("order", [(8.6, 12.1, 10.0), (12.1, 8.6, 10.0)])
def test_mismatch_worst_of_samples(project, order):
    values = full_values()
    values["quiescent_mismatch"] = {f"tt sample {index}": value
                                    for index, value in enumerate(order, start=1)}
    config = inputs.read_config()
    parsed = inputs.parse_values(values_text(values), "values.csv", config)
    lines = {line.names[0]: line for line in text.mismatch_lines(config, parsed)}

    # cells: parameter, conditions, worst, sample, samples, unit, limit, source, run
    cells = lines["quiescent_mismatch"].cells
    assert cells[2:5] == ("12.1", f"tt sample {1 + order.index(12.1)}", "3")
    assert lines["hd3"].cells[2:4] == ("-35.4", "tt sample 2")


def test_missed_rows_are_marked(project):
    values = full_values()
    values["thin_vds_peak"]["ff_hot_high"] = 2.0
    lines, config, parsed = electrical(project, values)
    mismatch = {line.names[0]: line for line in text.mismatch_lines(config, parsed)}

    assert "**missed** at ff_hot_high" in lines["thin_vds_peak"].cells[6]
    assert mismatch["hd2"].cells[6] == "at most -30, stretch, **missed** in 3 of 3 samples"
    assert "missed" not in mismatch["hd3"].cells[6]
    assert "missed" not in lines["pout"].cells[6]


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("ending", ["\n", "\r\n"])
def test_values_copied_under_the_header(project, no_curves, ending):
    source = project / "build" / "values.csv"
    source.write_bytes(values_text(full_values()).replace("\n", ending).encode())
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    copy = inputs.VALUES_COPY.read_bytes()
    assert copy == (inputs.COPY_HEADER + ending + "# " + STAMP + ending).encode() + source.read_bytes()

    # the copy alone makes the same datasheet
    document = inputs.OUT.read_text()
    assert datasheet.main([]) == 0
    assert inputs.OUT.read_text() == document


@pytest.mark.parametrize("ending", ["\n", "\r\n"])
def test_schematic_values_copied_under_their_header(project, no_curves, ending):
    source = project / "build" / "schematic_values.csv"
    source.write_bytes(values_text(SCHEMATIC_VALUES).replace("\n", ending).encode())
    assert datasheet.main(["--values", "build/values.csv",
                           "--schematic-values", "build/schematic_values.csv"]) == 0
    copy = inputs.SCHEMATIC_VALUES_COPY.read_bytes()
    assert copy == ((inputs.SCHEMATIC_COPY_HEADER + ending + "# " + STAMP + ending).encode()
                    + source.read_bytes())
    document = inputs.OUT.read_text()
    assert "(``pout_schematic``)\n     - 0 dBm available\n     - 17.3\n     - 20.9\n     - 20.9" in document
    assert "     - schematic\n     - signoff run signoff/tramp19_schematic.toml" in document
    assert ("three corners of that configuration, tt, ss_hot and ff_hot_low (process ff, "
            "3.0 V, 85 C, low passives)") in " ".join(document.split())

    # the copies alone make the same datasheet
    assert datasheet.main([]) == 0
    assert inputs.OUT.read_text() == document


def test_missing_schematic_values_refused(project, capsys):
    inputs.SCHEMATIC_VALUES_COPY.unlink()
    refused(capsys, ["--values", "build/values.csv"], "signoff_schematic_values.csv: file not found")
    refused(capsys, ["--values", "build/values.csv", "--schematic-values", "build/none.csv"],
            "build/none.csv: file not found")


def test_schematic_values_missing_a_corner_refused(project, capsys):
    values = {"pout_schematic": dict(SCHEMATIC_VALUES["pout_schematic"])}
    del values["pout_schematic"]["ff_hot_low"]
    (project / "build" / "schematic_values.csv").write_text(values_text(values))
    refused(capsys, ["--values", "build/values.csv", "--schematic-values", "build/schematic_values.csv"],
            "row pout_schematic has no value at ff_hot_low")
    values = full_values()
    (project / "build" / "schematic_values.csv").write_text(values_text(values))
    refused(capsys, ["--values", "build/values.csv", "--schematic-values", "build/schematic_values.csv"],
            "is not a row of signoff/tramp19_schematic.toml")


def test_every_figure_names_source_and_run(project):
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    document = inputs.OUT.read_text()
    assert document.splitlines()[0] == text.RST_HEADER

    blocks = re.findall(r"^\.\. figure:: (\S+)\n\n((?:   .*\n)+)", document, re.MULTILINE)
    captions = {file: " ".join(line.strip() for line in caption.splitlines())
                for file, caption in blocks}
    written = {path.name for path in (project / "doc").glob("datasheet_*.png")}
    assert len(written) == 7
    assert set(captions) == written | {f"{cell}.png" for cell in CELLS}
    for file, caption in captions.items():
        assert re.search(r"\bmodel\b|extracted core|layout/render\.py", caption), file
        assert re.search(r"make (records|burst-record|pictures)", caption), file
    for file in written:
        size = (project / "doc" / file).stat().st_size
        assert 0 < size < plots.PNG_MAX_BYTES


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def test_level_table_min_typ_max(project, no_curves):
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    text = (project / "doc" / "datasheet.rst").read_text()
    table = text[text.index("6. Power levels"):text.index("7. Control logic")]
    cells = [line.split("-", 1)[1].strip() for line in table.splitlines()
             if line.strip().startswith(("* -", "-"))]
    top = cells.index("7")
    assert cells[top:top + 8] == ["7", "seg0 to seg7", "15", "18.00", "18.00", "20.00",
                                  "40.0", "32.0"]
    off = cells.index("off")
    assert cells[off:off + 6] == ["off", "none", "0", "-40.00", "-40.00", "-40.00"]


def test_level_missing_at_a_corner_refused(project, capsys):
    path = project / "doc" / "records" / "levels.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if not line.startswith("tt,extracted,ok,3.")))
    refused(capsys, ["--values", "build/values.csv"], "level 3", "tt")


def test_missing_values_file_refused(project, capsys):
    refused(capsys, ["--values", "build/none.csv"], "build/none.csv: file not found")
    refused(capsys, [], "signoff_values.csv: file not found")


@pytest.mark.parametrize("old, new, words", [
    ("pout,ss_hot,18.2,", "pout,ss_hot,18.2x,", ("line", "'18.2x' is not a number")),
    ("pout,ss_hot,18.2,", "pout,ss_hot,nan,", ("'nan' is not a number",)),
    ("pout,ss_hot,18.2,", "pout,ss_hot,,", ("'' is not a number",)),
    ("row,where,value,unit,netlist", "row,where,value,unit", ("line 1 must be",)),
    (",schematic\npout,ss_hot", "\npout,ss_hot", ("fields",)),
    ("pout,ss_hot,18.2,dBm", "pout,ss_hot,18.2,dB", ("unit 'dB'",)),
    ("pout,ss_hot,", "pout,ss_cold,", ("not held at 'ss_cold'",)),
    ("hd2,tt sample 1,", "hd2,tt sample one,", ("'tt sample one'",)),
])
def test_garbled_values_refused(project, capsys, old, new, words):
    path = project / "build" / "values.csv"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    refused(capsys, ["--values", "build/values.csv"], *words)


def test_values_cut_mid_line_refused(project, capsys):
    path = project / "build" / "values.csv"
    path.write_text(path.read_text()[:-3])
    refused(capsys, ["--values", "build/values.csv"], "last line is incomplete")


def test_missing_rows_named(project, capsys):
    values = full_values()
    del values["model_gain"], values["hd2"]
    del values["pout"]["ff_hot_high"]
    (project / "build" / "values.csv").write_text(values_text(values))
    refused(capsys, ["--values", "build/values.csv"], "no values for row(s) model_gain, hd2")

    values = full_values()
    del values["startup"]["ss_hot temp=85"]
    (project / "build" / "values.csv").write_text(values_text(values))
    refused(capsys, ["--values", "build/values.csv"], "row startup has no value at ss_hot temp=85")


def test_copy_without_header_refused(project, capsys):
    (project / "doc" / "records" / "signoff_values.csv").write_text(
        values_text(full_values()))
    assert datasheet.main([]) == 1
    assert "not the header written by make datasheet" in capsys.readouterr().err
    assert not inputs.OUT.exists()


def test_failed_record_refused(project, capsys):
    path = project / "doc" / "records" / "two_tone.csv"
    lines = path.read_text().splitlines()
    lines[-1] = "tt,extracted,failed: post.log: file not found,,,"
    path.write_text("\n".join(lines) + "\n")
    refused(capsys, ["--values", "build/values.csv"],
            "two_tone.csv: line", "tt extracted failed: post.log: file not found")


@pytest.mark.parametrize("edit, words", [
    (lambda text: text.replace("im3_dbc", "im3"), ("lacks im3_dbc",)),
    (lambda text: text.replace("-40.0000", "-4o.0000", 1), ("'-4o.0000' is not a number",)),
    (lambda text: "".join(line for line in text.splitlines(keepends=True)
                          if not line.startswith("ff_cold,model")), ("no model rows at ff_cold",)),
    (lambda text: text[:-3], ("last line is incomplete",)),
    (lambda text: text.replace("# command: make records\n", ""), ("three '# ' lines",)),
])
def test_garbled_record_refused(project, capsys, edit, words):
    path = project / "doc" / "records" / "two_tone.csv"
    path.write_text(edit(path.read_text()))
    refused(capsys, ["--values", "build/values.csv"], "two_tone.csv", *words)


def test_missing_record_refused(project, capsys):
    (project / "doc" / "records" / "sparam.csv").unlink()
    refused(capsys, ["--values", "build/values.csv"], "sparam.csv: file not found")


def test_pin_table_follows_the_netlist(project, capsys):
    (project / "spice" / "tramp19.spice").write_text(NETLIST.replace(" iref", ""))
    refused(capsys, ["--values", "build/values.csv"], "do not match the pin table")


# ----------------------------------------------------------------------------
# Product data, README blocks and provenance
# ----------------------------------------------------------------------------
def test_readme_blocks_follow_the_product_data(project, no_curves):
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    readme = (project / "README.md").read_text()
    assert "| old | table |" not in readme
    assert "| iref | Bias input | Reference current. |" in readme
    assert "| Supply voltage | 3.0 | 3.3 | 3.6 | V |" in readme
    assert "| tramp19_output_stage | 11635 um2 | Thin row |" in readme
    assert "```\n inp --||-- [driver] -- [output stage] -- out\n```\n<!-- end diagram -->" in readme

    # a second run changes nothing
    assert datasheet.main([]) == 0
    assert (project / "README.md").read_text() == readme


def test_readme_without_a_block_refused(project, capsys):
    readme = project / "README.md"
    readme.write_text(README.replace("<!-- end pins -->", ""))
    refused(capsys, ["--values", "build/values.csv"], "README.md", "no marked block pins")
    assert "| old | table |" in readme.read_text()


def test_provenance_stamped_once(project, no_curves):
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    document = inputs.OUT.read_text()
    assert document.count("0123456789ab") == 4
    assert "10. Provenance" in document
    assert inputs.VALUES_COPY.read_text().splitlines()[1] == "# " + STAMP


def test_failed_stamp_refused(project, capsys, monkeypatch):
    def broken():
        raise stamp.StampError("ngspice -v: no version")
    monkeypatch.setattr(stamp, "stamp", broken)
    refused(capsys, ["--values", "build/values.csv"], "ngspice -v: no version")


@pytest.mark.parametrize("old, new, words", [
    (STAMP, "stamp: commit 0123456789ab, ngspice 45", ("is not a stamp line",)),
    ("command: make records", "command:", ("line 2 is not",)),
    ("command: make records", "command: make other", ("provenance.txt names make other",)),
])
def test_garbled_provenance_refused(project, capsys, old, new, words):
    path = project / "doc" / "records" / "provenance.txt"
    path.write_text(path.read_text().replace(old, new))
    refused(capsys, ["--values", "build/values.csv"], *words)


def test_burst_record_of_another_command_refused(project, capsys):
    path = project / "doc" / "records" / "burst_provenance.txt"
    path.write_text(path.read_text().replace(BURST_COMMAND, "make records"))
    refused(capsys, ["--values", "build/values.csv"], "burst_provenance.txt names make records")


def test_maximum_names_its_rows(project, no_curves):
    values = full_values()
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    document = inputs.OUT.read_text()
    # thin_vds_peak is 1.50 V at ff_hot_high against 1.95 V
    assert "least margin 0.450 V (``thin_vds_peak`` at ff_hot_high)" in document

    values["thin_vds_peak"]["ff_cold"] = 2.0
    (project / "build" / "values.csv").write_text(values_text(values))
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    assert "**missed** by thin_vds_peak" in inputs.OUT.read_text()


def test_maximum_of_an_unknown_row_refused(project, capsys):
    path = project / "doc" / "product.toml"
    path.write_text(PRODUCT.replace('held_by   = "thin_vds_peak"', 'held_by   = "no_such_row"'))
    refused(capsys, ["--values", "build/values.csv"], "no row named no_such_row")


@pytest.mark.parametrize("line", [
    "stamp: commit , ngspice 45, signoff 1.6c",
    "stamp: commit abc, ngspice 45",
    "commit abc, ngspice 45, signoff 1.6c",
])
def test_garbled_stamp_line_refused(line):
    with pytest.raises(stamp.StampError):
        stamp.parse(line, "test")
    assert stamp.parse(STAMP, "test") == {"commit": "0123456789ab", "ngspice": "45",
                                          "signoff": "1.6c"}


def test_stamp_of_this_checkout():
    fields = stamp.parse(stamp.stamp(), "this checkout")
    assert re.fullmatch(r"[0-9a-f]{12}( with uncommitted changes)?", fields["commit"])
    assert fields["ngspice"] and fields["signoff"]


def test_logic_section_tables(project, no_curves):
    assert datasheet.main(["--values", "build/values.csv"]) == 0
    document = (project / "doc" / "datasheet.rst").read_text()
    section = document[document.index("7. Control logic"):
                       document.index("8. Typical performance curves")]
    assert "   * - level\n     - in\n     - 3\n     - Power level." in section
    assert "ramp code 3 (8 clocks a step)\n     - 64\n     - 4627.2" in section
    assert "ovp ignored after a fold (BLANK = 5)\n     - 5\n     - 361.5" in section
    assert "506.4" in section
    assert "(``flow_hold_fast``)\n     - 0.108\n     - ns\n     - at least 0" in section
    assert "(``flow_area``)\n     - 2613.8\n     - um2" in section
    assert "(``flow_cell_count``)\n     - 263\n" in section


def test_logic_pins_follow_the_rtl(project, capsys):
    rtl = project / "rtl" / "tramp19_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("logic [2:0] level", "logic [3:0] level"))
    refused(capsys, ["--values", "build/values.csv"], "do not match the logic pin table")


def test_logic_without_blank_refused(project, capsys):
    rtl = project / "rtl" / "tramp19_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("parameter int BLANK = 5", "parameter int HOLD = 5"))
    refused(capsys, ["--values", "build/values.csv"], "BLANK")

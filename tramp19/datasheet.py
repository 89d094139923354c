# ============================================================================
# datasheet.py    Datasheet and README tables from the records
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

from . import datasheet_plots as plots
from . import stamp
from .datasheet_inputs import (BURST_PROVENANCE, BURST_RECORDS, CONFIG, DOC, OUT, PRODUCT,
                               RECORD_COLUMNS, RECORDS, SCHEMATIC_CONFIG,
                               SCHEMATIC_VALUES_COPY, TOP_NETLIST, VALUES_COPY, DatasheetError,
                               copy_values, listing, parse_values, read_config, read_ports,
                               read_logic, read_product, read_provenance, read_record,
                               read_text, read_values, words)
from .datasheet_text import compose

README = Path("README.md")

_BLOCK = re.compile(r"(<!-- begin (?P<name>[a-z]+), written by make datasheet from "
                    r"doc/product\.toml -->\n)(?P<body>.*?)(<!-- end (?P=name) -->)", re.DOTALL)


# ----------------------------------------------------------------------------
# README blocks
# ----------------------------------------------------------------------------
def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def readme_blocks(product):
    return {
        "diagram": "```\n" + "\n".join(product.diagram) + "\n```\n",
        "pins": markdown_table(("Pin", "Type", "Description"),
                               [(pin["name"], pin["type"], pin["description"])
                                for pin in product.pins]),
        "conditions": markdown_table(("Parameter", "Min", "Typ", "Max", "Unit"),
                                     [(entry["parameter"], entry.get("min", ""),
                                       entry.get("typ", ""), entry.get("max", ""),
                                       entry["unit"]) for entry in product.operating]),
        "layout": markdown_table(("Cell", "Size", "Content"),
                                 [(entry["cell"], f"{entry['area']} um2", entry["content"])
                                  for entry in product.layout]),
    }


def fill_readme(text, blocks, path):
    """The README with each marked block replaced, every block present exactly once."""
    found = [match["name"] for match in _BLOCK.finditer(text)]
    missing = [name for name in blocks if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no marked block {listing(missing)}")
    extra = sorted({name for name in found if name not in blocks or found.count(name) > 1})
    if extra:
        raise DatasheetError(f"{path}: unknown or repeated block {listing(extra)}")
    return _BLOCK.sub(lambda match: match[1] + blocks[match["name"]] + match[4], text)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def _values(source, copy, config):
    """Values, stamp and the stamp line for the copy, from a run's values.csv or else
    from the committed copy, which needs no new stamp line."""
    if source is None:
        return *read_values(copy, config), None
    values = parse_values(read_text(source), source, config)
    try:
        stamp_line = stamp.stamp()
    except stamp.StampError as error:
        raise DatasheetError(str(error)) from None
    return values, stamp.parse(stamp_line, "stamp"), stamp_line


def generate(values_source=None, schematic_source=None):
    config = read_config(CONFIG)
    schematic_config = read_config(SCHEMATIC_CONFIG, own_limits=True)
    spec = config.spec_names
    product = read_product(PRODUCT)

    ports = read_ports(TOP_NETLIST)
    pins = tuple(pin["name"] for pin in product.pins)
    if ports != pins:
        raise DatasheetError(f"{TOP_NETLIST}: ports {' '.join(ports)} do not match the pin "
                             f"table {' '.join(pins)}")
    logic = read_logic()
    garbled = [pin["name"] for pin in product.logic_pins if not pin["width"].isdigit()]
    if garbled:
        raise DatasheetError(f"{PRODUCT}: logic pin width of {listing(garbled)} is no count")
    logic_pins = tuple((pin["name"], pin["direction"], int(pin["width"]))
                       for pin in product.logic_pins)
    if logic_pins != logic.ports:
        raise DatasheetError(f"rtl/tramp19_ctrl.sv: ports {logic.ports} do not match the "
                             f"logic pin table {logic_pins}")
    for entry in product.layout:
        if not (DOC / f"{entry['cell']}.png").is_file():
            raise DatasheetError(f"{DOC / (entry['cell'] + '.png')}: file not found")
    readme = fill_readme(read_text(README), readme_blocks(product), README)

    records = {name: read_record(name, spec) for name in RECORD_COLUMNS}
    record_command, record_stamp = read_provenance()
    burst_command, burst_stamp = read_provenance(BURST_PROVENANCE)
    for names, command, path in (
            ([name for name in records if name not in BURST_RECORDS], record_command,
             "provenance.txt"),
            (list(BURST_RECORDS), burst_command, BURST_PROVENANCE.name)):
        commands = sorted({records[name].command for name in names})
        if commands != [command]:
            raise DatasheetError(f"{RECORDS}: records {listing(names)} made by "
                                 f"{listing(commands)}, {path} names {command}")

    # every input is read before anything is written
    values, values_stamp, stamp_line = _values(values_source, VALUES_COPY, config)
    schematic_values, schematic_stamp, schematic_line = _values(
        schematic_source, SCHEMATIC_VALUES_COPY, schematic_config)

    planned = plots.plan_plots(record_command, words(len(spec)), burst_command)
    provenance = (("Records in doc/records", record_command, record_stamp),
                  ("Burst record in doc/records/burst.csv", burst_command, burst_stamp),
                  ("Values of the sign-off run", "make signoff, make datasheet", values_stamp),
                  ("Values of the schematic run", "make signoff, make datasheet",
                   schematic_stamp))
    document = compose(config, values, records, product, [plot for plot, _ in planned],
                       provenance, logic, (schematic_config, schematic_values))

    if values_source is not None:
        copy_values(values_source, VALUES_COPY, stamp_line, config.path)
        print(f"wrote {VALUES_COPY}")
    if schematic_source is not None:
        copy_values(schematic_source, SCHEMATIC_VALUES_COPY, schematic_line,
                    schematic_config.path)
        print(f"wrote {SCHEMATIC_VALUES_COPY}")
    import matplotlib

    with matplotlib.rc_context(plots.STYLE):
        for plot, draw in planned:
            draw(records, spec, DOC / plot.file)
            print(f"wrote {DOC / plot.file}")
    OUT.write_text(document, encoding="utf-8")
    print(f"wrote {OUT}")
    README.write_text(readme, encoding="utf-8")
    print(f"wrote the marked blocks of {README}")


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise DatasheetError(message)


def main(argv=None):
    parser = _Parser(prog="python -m tramp19.datasheet",
                     description="Write doc/datasheet.rst, its curves and the README's "
                                 "product tables.")
    parser.add_argument("--values", metavar="PATH",
                        help="spec/values.csv of a whole signoff run, copied to "
                             f"{VALUES_COPY} first")
    parser.add_argument("--schematic-values", metavar="PATH",
                        help=f"spec/values.csv of a whole signoff run of {SCHEMATIC_CONFIG}, "
                             f"copied to {SCHEMATIC_VALUES_COPY} first")
    try:
        arguments = parser.parse_args(argv)
        generate(arguments.values, arguments.schematic_values)
    except (DatasheetError, OSError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

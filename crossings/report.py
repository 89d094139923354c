# ============================================================================
# report.py    Crossing runs of signoff sim, tabulated
# ============================================================================
import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

SCRIPT  = "crossings/report.py"
COMMAND = "make crossings"

FIGURE_LINE  = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=\S+)*): (?P<body>.*)$")
FIGURE_PAIR  = re.compile(r"^(?P<name>\w+)=(?P<value>\S+)$")
# signoff shortens a long figure line to its first figures and a count
FIGURE_MORE  = re.compile(r"^(?P<body>.*\S) and (?P<more>[1-9][0-9]*) more$")
VERDICT_LINE = re.compile(
    r"^row (?P<row>\w+), (?P<status>met|missed)(?: on the (?P<netlist>[\w -]+?))?: "
    r"(?P<value>[-+0-9.eE]+)(?: (?P<unit>[^()]+?))? \((?P<limit>at (?:most|least) [-+0-9.eE]+)\) "
    r"at (?P<corner>\w+)(?P<where>.*)$")
ROW_LINE     = re.compile(r"^row \w+, ")
TRAILER      = "Not a sign-off."


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------
def read_config(path, root):
    try:
        with open(root / path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ReportError(f"{path}: {error}") from error


def includes_of(config):
    include = config.get("include", [])
    return [include] if isinstance(include, str) else list(include)


def merged(path, root, seen=()):
    """Benches and rows of a configuration and of everything it includes."""
    if path in seen:
        raise ReportError(f"{path}: includes itself")
    config = read_config(path, root)
    benches = [bench["name"] for bench in config.get("bench", [])]
    rows = {spec["name"]: spec for spec in config.get("spec", [])}
    for include in includes_of(config):
        more_benches, more_rows = merged(include, root, seen + (path,))
        benches = more_benches + benches
        rows = {**more_rows, **rows}
    return benches, rows


def load_plan(path, root):
    """The crossings are the configuration's own corners, not the included ones."""
    corners = read_config(path, root).get("corner", [])
    benches, rows = merged(path, root)
    if not corners:
        raise ReportError(f"{path}: no [[corner]] of its own")
    if not benches:
        raise ReportError(f"{path}: no bench, even through its includes")
    return corners, benches, rows


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------
def read_run(folder, corner, bench):
    log = folder / corner / f"{bench}.log"
    status_file = folder / corner / f"{bench}.status"
    where = f"{corner}/{bench}"
    if not log.is_file():
        raise ReportError(f"{where}: no output ({log} is missing)")
    if not status_file.is_file():
        raise ReportError(f"{where}: no exit status ({status_file} is missing)")
    try:
        status = int(status_file.read_text().strip())
    except ValueError as error:
        raise ReportError(f"{where}: exit status unreadable") from error

    printed = 0
    verdicts = []
    trailer = False
    for number, line in enumerate(log.read_text().splitlines(), 1):
        line = line.rstrip()
        place = f"{log}:{number}"
        if not line:
            continue
        if trailer:
            raise ReportError(f"{place}: output after the closing line: {line}")

        if line.startswith(TRAILER):
            trailer = True
            continue

        if ROW_LINE.match(line):
            verdict = VERDICT_LINE.match(line)
            if not verdict:
                raise ReportError(f"{place}: row not judged or line not understood: {line}")
            if verdict["corner"] != corner:
                raise ReportError(f"{place}: judged at {verdict['corner']}, not {corner}")
            found = verdict.groupdict()
            # a row read from the drawn layout alone names no netlist
            found["netlist"] = found["netlist"] or "drawn layout"
            verdicts.append(dict(found, line=line))
            continue

        figure = FIGURE_LINE.match(line)
        if not figure or figure["bench"] != bench or figure["corner"] != corner:
            raise ReportError(f"{place}: line not understood: {line}")
        body, more = figure["body"], 0
        shortened = FIGURE_MORE.match(body)
        if shortened:
            body, more = shortened["body"], int(shortened["more"])
        pairs = [FIGURE_PAIR.match(item) for item in body.split(", ")]
        if not all(pairs):
            raise ReportError(f"{place}: run failed or figures unreadable: {line}")
        printed += len(pairs) + more

    if not printed:
        raise ReportError(f"{where}: no figure printed")
    if not trailer:
        raise ReportError(f"{where}: output ends before signoff's closing line")
    # exit 1 is a missed row or a failed run, and only a printed miss tells which
    if status not in (0, 1):
        raise ReportError(f"{where}: signoff sim exited {status}")
    if status == 1 and not any(verdict["status"] == "missed" for verdict in verdicts):
        raise ReportError(f"{where}: signoff sim exited 1 with no missed row")
    return verdicts


def collect(config, folder, root):
    corners, benches, rows = load_plan(config, root)
    results = {}
    for corner in corners:
        for bench in benches:
            results[corner["name"], bench] = read_run(folder, corner["name"], bench)
    return corners, benches, rows, results


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
def heading(number, title):
    text = f"{number}. {title}"
    return [text, "=" * len(text), ""]


def list_table(widths, header, body):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + body:
        for index, cell in enumerate(cells):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell if cell else ' '}")
    return lines + [""]


def passives(corner):
    res, cap = corner.get("res", "typical"), corner.get("cap", "typical")
    return res if res == cap else f"res {res}, cap {cap}"


def quantity(verdict):
    text = verdict["value"] + (f" {verdict['unit']}" if verdict["unit"] else "")
    extra = verdict["where"].strip()
    return f"{text} ({extra})" if extra else text


def row_label(verdict, rows):
    spec = rows.get(verdict["row"], {})
    return verdict["row"] + (" (stretch)" if spec.get("stretch") else "")


def paragraph(text, indent=""):
    return textwrap.wrap(text, 78, initial_indent=indent,
                         subsequent_indent=" " * len(indent), break_on_hyphens=False)


def render(config, corners, benches, rows, results, history=""):
    verdicts = [(corner["name"], bench, verdict)
                for corner in corners for bench in benches
                for verdict in results[corner["name"], bench]]
    misses = [entry for entry in verdicts if entry[2]["status"] == "missed"]
    netlists = sorted({verdict["netlist"] for _, _, verdict in verdicts})
    limited = sorted({verdict["row"] for _, _, verdict in verdicts
                      if "corners" in rows.get(verdict["row"], {})})

    lines = [
        f".. Generated by {SCRIPT} in `{COMMAND}`; rerun the target instead of editing.",
        ".. " + "=" * 76,
        ".. crossings.rst    Corner crossings of tramp19 outside CI",
        ".. " + "=" * 76,
        "",
        "=========================",
        "tramp19 corner crossings",
        "=========================",
        "",
    ]
    lines += heading(1, "Crossings")
    lines += paragraph(
        "tramp19 is signed off at the locked corners of the specification, which leave "
        "out the following crossings of process, supply, temperature and passives. Each "
        "was run once outside CI, with every bench, by the following command.")
    lines += ["", "::", "", f"    signoff sim {config} BENCH --corner NAME --samples 0", ""]
    lines += paragraph(
        f"``{COMMAND}`` runs it and ``{SCRIPT}`` writes this document from its output. The "
        "figures and verdicts below are those that signoff printed, and nothing here is "
        "judged again.")
    lines.append("")
    lines += list_table(
        (22, 12, 12, 16, 16),
        ["Crossing", "Process", "Supply", "Temperature", "Passives"],
        [[corner["name"], corner["process"], f"{corner['vdd']} V", f"{corner['temp']} C",
          passives(corner)] for corner in corners])
    text = f"The benches run at every crossing are {', '.join(benches)}. "
    text += (f"Every row was judged on the {' and '.join(netlists)}."
             if netlists else "No row was judged.")
    if limited:
        text += (" Note that signoff sim also judged rows that sign-off holds at named "
                 f"corners only ({', '.join(limited)}).")
    lines += paragraph(text) + [""]

    lines += heading(2, "Summary")
    lines += paragraph("The following table counts the rows that signoff judged at each "
                       "crossing.") + [""]
    body = []
    for corner in corners:
        judged = [entry for entry in verdicts if entry[0] == corner["name"]]
        missed = [entry for entry in judged if entry[2]["status"] == "missed"]
        body.append([corner["name"], str(len(judged)), str(len(judged) - len(missed)),
                     str(len(missed))])
    lines += list_table((34, 22, 22, 22), ["Crossing", "Rows judged", "Met", "Missed"], body)

    lines += heading(3, "Missed rows")
    if misses:
        count = "One row was" if len(misses) == 1 else f"{len(misses)} rows were"
        lines += [f"{count} missed at the crossings:", ""]
        for corner, bench, verdict in misses:
            lines += paragraph(f"At {corner}, bench {bench}, row {row_label(verdict, rows)} "
                               f"missed with {quantity(verdict)} against {verdict['limit']}.",
                               "- ")
        lines.append("")
    else:
        lines += ["No row was missed at any crossing.", ""]

    for number, corner in enumerate(corners, 4):
        name = corner["name"]
        lines += heading(number, f"Crossing {name}")
        lines += paragraph(f"The following table gives every row that signoff judged at {name}, "
                           "with the figure that the row reads.") + [""]
        body = []
        for bench in benches:
            for verdict in results[name, bench]:
                figure = rows.get(verdict["row"], {}).get("figure", "")
                body.append([bench, row_label(verdict, rows), f"``{figure}``" if figure else "",
                             quantity(verdict), verdict["limit"],
                             f"{verdict['status']} on the {verdict['netlist']}"])
        lines += list_table((12, 18, 22, 18, 12, 18),
                            ["Bench", "Row", "Figure", "Value", "Limit", "Verdict"], body)
        lines += [f"signoff printed these verdict lines at {name}:", "", "::", ""]
        lines += [f"   {verdict['line']}" for bench in benches for verdict in results[name, bench]]
        lines.append("")

    if history.strip():
        lines += heading(len(corners) + 4, "Earlier runs")
        lines += [history.strip(), ""]

    return "\n".join(lines).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="Tabulate the crossing runs of signoff sim.")
    parser.add_argument("--root", type=Path, default=Path("."))
    commands = parser.add_subparsers(dest="command", required=True)
    plan = commands.add_parser("plan", help="print one 'CROSSING BENCH' line a run")
    plan.add_argument("config")
    write = commands.add_parser("write", help="write the document from the kept output")
    write.add_argument("config")
    write.add_argument("runs", type=Path)
    write.add_argument("out", type=Path)
    write.add_argument("--history", type=Path, help="hand-written record of earlier runs, appended")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "plan":
            corners, benches, _ = load_plan(arguments.config, arguments.root)
            for corner in corners:
                for bench in benches:
                    print(corner["name"], bench)
            return 0

        corners, benches, rows, results = collect(arguments.config, arguments.runs, arguments.root)
        history = arguments.history.read_text() if arguments.history else ""
        text = render(arguments.config, corners, benches, rows, results, history)
    except ReportError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"{SCRIPT}: {arguments.config}: a corner, bench or row lacks the key {error}",
              file=sys.stderr)
        return 1
    except OSError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        return 1

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    missed = sum(verdict["status"] == "missed"
                 for verdicts in results.values() for verdict in verdicts)
    print(f"{SCRIPT}: wrote {arguments.out}, {missed} missed row{'s' if missed != 1 else ''}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

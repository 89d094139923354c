# ============================================================================
# flow.py    Stock OpenROAD flow of the control logic, with its figures
# ============================================================================
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

CONFIG = Path("flow/config.mk")
SDC    = Path("flow/constraint.sdc")
TIMING = Path("flow/corner_timing.tcl")
WORK   = Path("build/flow")

PLATFORM = "sky130hd"
DESIGN   = "tramp19_ctrl"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
THREADS  = 2

# Physical-only classes that the cell count and area leave out
PHYSICAL = ("fill_cell", "tap_cell", "endcap_cell")

_LIBERTY = re.compile(r"^read_liberty -corner (\S+) (\S+)$", re.MULTILINE)
_SLACK   = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
_METRIC  = re.compile(r"^finish__design__instance__(count|area)__class:(.+)$")

# OpenSTA prints a slack of 1e30 where no path is constrained
UNCONSTRAINED = 1e20


class FlowError(Exception):
    """The flow failed, or a report or a figure that it should give is missing."""


# ----------------------------------------------------------------------------
# Running
# ----------------------------------------------------------------------------
def _flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"{home}: no flow Makefile")
    return home


def _tail(path, lines=20):
    try:
        return "\n".join(path.read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run_flow(work):
    """Runs every step of the flow afresh in work, with its log in work/flow.log."""
    home = _flow_home()
    for path in (CONFIG, SDC, TIMING):
        if not path.is_file():
            raise FlowError(f"{path}: file not found")

    # A clean start, so that no result of an earlier run is read as this one's
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"

    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG.resolve()}",
               f"WORK_HOME={work.resolve()}"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    # A make above this one (make signoff runs the configurations with -j)
    # would hand the flow its job server, and the stock flow's steps then run
    # out of order, so the flow gets none of its flags.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    if result.returncode != 0:
        raise FlowError(f"flow exited {result.returncode}, see {log}:\n{_tail(log)}")
    return cpu, wall


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------
def _folder(work, kind):
    return work / kind / PLATFORM / DESIGN / VARIANT


def _read_json(path):
    if not path.is_file():
        raise FlowError(f"{path}: report not found")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: {error}") from None


def _number(metrics, key, where):
    if key not in metrics:
        raise FlowError(f"{where}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{where}: {key} is {value!r}, not a number")
    return value


def route_violations(work):
    """Violations left after the last iteration of detailed routing."""
    path = _folder(work, "logs") / "5_2_route.json"
    count = _number(_read_json(path), "detailedroute__route__drc_errors", path)
    if count != int(count) or count < 0:
        raise FlowError(f"{path}: violation count {count} is not a count")
    return int(count)


def cells(work):
    """Count and area of the standard cells, fill, taps and endcaps left out."""
    path = _folder(work, "logs") / "6_report.json"
    metrics = _read_json(path)

    classes = {}
    for key in metrics:
        match = _METRIC.match(key)
        if match:
            classes.setdefault(match[2], {})[match[1]] = _number(metrics, key, path)
    if not classes:
        raise FlowError(f"{path}: no cell classes")
    for name, figures in classes.items():
        if set(figures) != {"count", "area"}:
            raise FlowError(f"{path}: class {name} lacks a count or an area")

    # The classes must add up to the flow's own total, which leaves fill out,
    # or a class of an unknown kind went unseen
    total = _number(metrics, "finish__design__instance__count", path)
    placed = sum(figures["count"] for name, figures in classes.items() if name != "fill_cell")
    if placed != total:
        raise FlowError(f"{path}: the classes hold {placed} cells against {total} in all")

    kept = [figures for name, figures in classes.items() if name not in PHYSICAL]
    count = sum(figures["count"] for figures in kept)
    area = sum(figures["area"] for figures in kept)
    if count <= 0 or area <= 0:
        raise FlowError(f"{path}: no logic cells")
    return int(count), area


def corner_libraries(work):
    """The Liberty files that the flow's final report read for each corner."""
    path = _folder(work, "logs") / "6_report.log"
    if not path.is_file():
        raise FlowError(f"{path}: log not found")
    libraries = {}
    for corner, liberty in _LIBERTY.findall(path.read_text(errors="replace")):
        libraries.setdefault(corner, []).append(liberty)
    if sorted(libraries) != sorted(CORNERS):
        raise FlowError(f"{path}: corners {sorted(libraries)}, expected {list(CORNERS)}")
    return libraries


# ----------------------------------------------------------------------------
# Timing at each corner
# ----------------------------------------------------------------------------
def parse_slack(text, where):
    """Worst setup and hold slack from report_worst_slack's two lines."""
    found = {}
    for kind, value in _SLACK.findall(text):
        if kind in found:
            raise FlowError(f"{where}: worst {kind} slack given twice")
        try:
            found[kind] = float(value)
        except ValueError:
            raise FlowError(f"{where}: worst {kind} slack {value!r} is not a number") from None
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"{where}: no worst {kind} slack")
        if not math.isfinite(found[kind]) or abs(found[kind]) >= UNCONSTRAINED:
            raise FlowError(f"{where}: worst {kind} slack {found[kind]} means no constrained path")
    return found["max"], found["min"]


def corner_slack(work, corner, libraries):
    """Worst setup and hold slack in ns with one corner's Liberty loaded alone."""
    results = _folder(work, "results")
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"{path}: result not found")

    environment = dict(os.environ, TIMING_LIBERTY=" ".join(libraries), TIMING_ODB=str(odb),
                       TIMING_SPEF=str(spef), TIMING_SDC=str(SDC.resolve()))
    log = work / f"timing_{corner}.log"
    command = ["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(TIMING.resolve())]
    with log.open("w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    # A warning here means a constraint or a parasitic went unread
    if result.returncode != 0 or re.search(r"^(\[ERROR|\[WARNING|Error|Warning)", text, re.MULTILINE):
        raise FlowError(f"timing at {corner} failed, see {log}:\n{_tail(log)}")
    return parse_slack(text, log)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def figures(work):
    values = []
    libraries = corner_libraries(work)
    for corner in CORNERS:
        setup, hold = corner_slack(work, corner, libraries[corner])
        values += [(f"setup_slack_{corner}_ns", setup), (f"hold_slack_{corner}_ns", hold)]
    count, area = cells(work)
    values += [("route_violations", route_violations(work)), ("cell_count", count),
               ("area_um2", area)]
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the stock flow on the control logic.")
    parser.add_argument("--work", type=Path, help="flow work folder, under build/")
    args = parser.parse_args(argv)

    # Under sign-off the flow runs in the bench's own folder, so that a run
    # of make flow beside it can't overwrite its results
    work = args.work
    if work is None:
        signoff_dir = os.environ.get("SIGNOFF_DIR")
        work = Path(signoff_dir) / "flow" if signoff_dir else WORK

    try:
        build = Path("build").resolve()
        work = work.resolve()
        if work == build or not work.is_relative_to(build):
            raise FlowError(f"{work}: the work folder must lie under build/")
        cpu, wall = run_flow(work)
        print(f"flow: {cpu:.0f} s CPU, {wall:.0f} s wall", file=sys.stderr)
        values = figures(work)
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Nothing is printed until every figure has been read
    for name, value in values:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

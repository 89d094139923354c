# ============================================================================
# gmid.py    gm/ID tables from ngspice and transistor sizing
# ============================================================================
"""gm/ID tables of the kit transistors, swept in ngspice, and sizing from them."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS    = ("vgs", "vds", "vsb", "id", "id_w", "gm", "gds", "gm_id", "cgg", "ft")
PARAMETERS = ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")

DEFAULT_PLAN        = Path(__file__).resolve().parents[1] / "sizing" / "gmid_sweep.toml"
DIFFUSION_EXTENSION = 0.29
MAX_JOBS            = 2
BIAS_MATCH          = 1e-6
GRID_MATCH          = 1e-6

# ngspice exits with 0 after most errors, so the log is searched instead.
LOG_FAULT = re.compile(r"error|warning|abort|singular|converge|too small", re.IGNORECASE)


class TableError(ValueError):
    """A table that is missing, garbled or lacks the asked bias."""


class OutOfRange(ValueError):
    """A gm/ID target outside the usable part of a table."""


class SweepError(RuntimeError):
    """A failed ngspice run or an output that cannot be trusted."""


# ============================================================================
# Sweep plan
# ============================================================================

@dataclass(frozen=True)
class Sweep:
    name: str
    model: str
    polarity: str
    length: float
    width: float
    fingers: int
    vgs_stop: float
    vgs_step: float
    conditions: tuple
    models: str
    corner: str
    temperature: float

    @property
    def stem(self):
        length = f"{self.length:.2f}".replace(".", "p")
        return f"{self.name}_l{length}_{self.corner}_{self.temperature:g}c"

    @property
    def sign(self):
        return 1.0 if self.polarity == "n" else -1.0

    @property
    def points(self):
        return round(self.vgs_stop / self.vgs_step) + 1

    def vectors(self):
        return [f"@m.xm1.m{self.model}[{name}]" for name in PARAMETERS]

    def data_file(self, index):
        return f"{self.stem}_{index:02d}.dat"


def kit_path(text, where):
    """The plan's model path with $PDK_ROOT taken from the environment."""
    if "$PDK_ROOT" in text:
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise ValueError(f"{where}: models names $PDK_ROOT, which is not set")
        text = text.replace("$PDK_ROOT", root)
    if "$" in text:
        raise ValueError(f"{where}: models holds an unknown variable: {text}")
    return text


def load_plan(path=DEFAULT_PLAN):
    path = Path(path)
    with path.open("rb") as handle:
        plan = tomllib.load(handle)

    models = kit_path(plan["models"], path)
    sweeps = []
    for device in plan["device"]:
        if device["polarity"] not in ("n", "p"):
            raise ValueError(f"{path}: polarity of {device['name']} must be n or p")
        conditions = tuple(
            (float(vds), float(vsb)) for vsb in device["vsb"] for vds in device["vds"]
        )
        for length in device["lengths"]:
            sweeps.append(Sweep(
                name=device["name"],
                model=device["model"],
                polarity=device["polarity"],
                length=float(length),
                width=float(device["width"]),
                fingers=int(device["fingers"]),
                vgs_stop=float(device["vgs_stop"]),
                vgs_step=float(plan["vgs_step"]),
                conditions=conditions,
                models=models,
                corner=plan["corner"],
                temperature=float(plan["temperature"]),
            ))
    return sweeps


# ============================================================================
# Deck writer
# ============================================================================

def junctions(width, fingers, extension=DIFFUSION_EXTENSION):
    """Drain and source areas (um^2) and perimeters (um), drain on the inner strips."""
    finger = width / fingers
    drains = (fingers + 1) // 2
    sources = fingers // 2 + 1
    return {
        "ad": drains * finger * extension,
        "as": sources * finger * extension,
        "pd": 2 * drains * (finger + extension),
        "ps": 2 * sources * (finger + extension),
    }


def deck_text(sweep):
    area = junctions(sweep.width, sweep.fingers)
    vectors = " ".join(sweep.vectors())
    stop = sweep.sign * sweep.vgs_stop
    step = sweep.sign * sweep.vgs_step

    lines = [
        f"* gm/ID sweep of {sweep.model}, L = {sweep.length:g} um",
        f".lib {sweep.models} {sweep.corner}",
        f".temp {sweep.temperature:g}",
        "",
        "vd d 0 0",
        "vg g 0 0",
        "vb b 0 0",
        f"xm1 d g 0 b {sweep.model} w={sweep.width:g} l={sweep.length:g} nf={sweep.fingers}"
        f" ad={area['ad']:.6g} as={area['as']:.6g} pd={area['pd']:.6g} ps={area['ps']:.6g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        f"save {vectors}",
    ]

    for index, (vds, vsb) in enumerate(sweep.conditions):
        lines += [
            "",
            f"* vds {vds:g} V, vsb {vsb:g} V",
            f"alter vd dc = {sweep.sign * vds:g}",
            f"alter vb dc = {-sweep.sign * vsb:g}",
            f"dc vg 0 {stop:g} {step:g}",
            f"wrdata {sweep.data_file(index)} {vectors}",
        ]

    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def write_decks(sweeps, out):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    decks = []
    for sweep in sweeps:
        deck = out / f"{sweep.stem}.sp"
        deck.write_text(deck_text(sweep))
        decks.append(deck)
    return decks


# ============================================================================
# ngspice runs
# ============================================================================

def run_deck(sweep, out, timeout):
    out = Path(out)
    deck = out / f"{sweep.stem}.sp"
    log = out / f"{sweep.stem}.log"
    table = out / f"{sweep.stem}.csv"

    stale = [out / sweep.data_file(index) for index in range(len(sweep.conditions))]
    for path in stale + [table, log]:
        path.unlink(missing_ok=True)

    with log.open("w") as handle:
        try:
            result = subprocess.run(
                ["ngspice", "-b", deck.name],
                cwd=out, stdout=handle, stderr=subprocess.STDOUT, timeout=timeout,
            )
        except subprocess.TimeoutExpired:
            raise SweepError(f"{deck}: ngspice did not finish within {timeout:g} s")

    if result.returncode != 0:
        raise SweepError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)

    rows = []
    for index, (vds, vsb) in enumerate(sweep.conditions):
        data = read_data(out / sweep.data_file(index), sweep)
        rows += table_rows(data, sweep, vds, vsb)
    write_table(table, sweep, rows)
    return table, len(rows)


def check_log(path):
    path = Path(path)
    faults = [line.strip() for line in path.read_text().splitlines() if LOG_FAULT.search(line)]
    if faults:
        raise SweepError(f"{path}: {faults[0]}")


def read_data(path, sweep):
    if not path.is_file():
        raise SweepError(f"{path}: ngspice wrote no data")
    lines = path.read_text().splitlines()
    if not lines:
        raise SweepError(f"{path}: empty")

    names = lines[0].split()
    expected = ["v-sweep"] + sweep.vectors()
    if names != expected:
        raise SweepError(f"{path}: columns {names} differ from {expected}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}:{number}: cannot parse {line.strip()!r}")
        if len(row) != len(expected) or not all(math.isfinite(value) for value in row):
            raise SweepError(f"{path}:{number}: bad row {line.strip()!r}")
        values.append(row)

    data = np.array(values)
    if len(data) != sweep.points:
        raise SweepError(f"{path}: {len(data)} points, {sweep.points} expected")
    grid = np.arange(sweep.points) * sweep.vgs_step
    if np.max(np.abs(sweep.sign * data[:, 0] - grid)) > GRID_MATCH:
        raise SweepError(f"{path}: gate voltages off the {sweep.vgs_step:g} V grid")
    return data


def table_rows(data, sweep, vds, vsb):
    column = {name: data[:, 1 + index] for index, name in enumerate(PARAMETERS)}
    vgs = np.round(np.arange(sweep.points) * sweep.vgs_step, 6)
    gm = column["gm"]
    gds = column["gds"]

    # BSIM4 already reports the id of a pfet as a magnitude.
    current = column["id"]

    # The intrinsic cgg leaves out the overlap capacitances.
    cgg = column["cgg"] + column["cgso"] + column["cgdo"] + column["cgbo"]

    if np.any(current <= 0) or np.any(cgg <= 0):
        raise SweepError(
            f"{sweep.stem}: non-positive id or cgg at vds {vds:g} V, vsb {vsb:g} V"
        )
    gm_id = gm / current
    ft = gm / (2 * math.pi * cgg)

    rows = []
    for k in range(sweep.points):
        rows.append((vgs[k], vds, vsb, current[k], current[k] / sweep.width,
                     gm[k], gds[k], gm_id[k], cgg[k], ft[k]))
    return rows


def write_table(path, sweep, rows):
    lines = [
        f"# {sweep.model}  w = {sweep.width:g} um  l = {sweep.length:g} um"
        f"  nf = {sweep.fingers}  {sweep.corner}  {sweep.temperature:g} C",
        "# gm and gds are intrinsic model values, vgs and vds are terminal voltages",
        "# cgg includes the overlap capacitances cgso, cgdo and cgbo",
        ",".join(COLUMNS),
    ]
    for row in rows:
        bias = [f"{value:g}" for value in row[:3]]
        rest = [f"{value:.7e}" for value in row[3:]]
        lines.append(",".join(bias + rest))
    path.write_text("\n".join(lines) + "\n")


def sweep_all(out, plan=DEFAULT_PLAN, jobs=MAX_JOBS, timeout=900.0):
    if shutil.which("ngspice") is None:
        raise SweepError("ngspice not found on PATH")
    sweeps = load_plan(plan)
    models = {sweep.models for sweep in sweeps}
    for path in models:
        if not Path(path).is_file():
            raise SweepError(f"{path}: model library not found")

    write_decks(sweeps, out)
    failures = []
    written = []
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, MAX_JOBS))) as pool:
        futures = [pool.submit(run_deck, sweep, out, timeout) for sweep in sweeps]
        for future in futures:
            try:
                written.append(future.result())
            except (SweepError, OSError) as error:
                failures.append(str(error))
    return written, failures


# ============================================================================
# Table reader
# ============================================================================

@dataclass(frozen=True)
class Table:
    path: Path
    data: dict

    def conditions(self):
        pairs = zip(self.data["vds"], self.data["vsb"])
        return sorted({(float(vds), float(vsb)) for vds, vsb in pairs})

    def curve(self, vds, vsb=0.0):
        mask = (np.abs(self.data["vds"] - vds) < BIAS_MATCH) & (
            np.abs(self.data["vsb"] - vsb) < BIAS_MATCH
        )
        if not np.any(mask):
            listed = ", ".join(f"({a:g}, {b:g})" for a, b in self.conditions())
            raise TableError(
                f"{self.path}: no rows at vds {vds:g} V, vsb {vsb:g} V; (vds, vsb) in table: {listed}"
            )
        order = np.argsort(self.data["vgs"][mask])
        return {name: values[mask][order] for name, values in self.data.items()}


def load_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such table")
    lines = path.read_text().splitlines()

    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    if start == len(lines):
        raise TableError(f"{path}: no header line")
    header = tuple(field.strip() for field in lines[start].split(","))
    if header != COLUMNS:
        raise TableError(f"{path}:{start + 1}: header must be {','.join(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}:{number}: cannot parse {line!r}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise TableError(f"{path}:{number}: cannot parse {line!r}")
        if not all(math.isfinite(value) for value in row):
            raise TableError(f"{path}:{number}: non-finite value in {line!r}")
        rows.append(row)
    if not rows:
        raise TableError(f"{path}: no data rows")

    array = np.array(rows)
    return Table(path, {name: array[:, index] for index, name in enumerate(COLUMNS)})


# ============================================================================
# Sizing
# ============================================================================

@dataclass(frozen=True)
class Sizing:
    width_um: float
    vgs_v: float
    ft_hz: float
    id_w: float


def usable_range(curve):
    """Index span from the top of the vgs sweep down to the first local peak of gm/ID."""
    gm_id = curve["gm_id"]
    end = len(gm_id) - 1
    peak = end
    while peak > 0 and gm_id[peak - 1] > gm_id[peak]:
        peak -= 1
    return peak, end


def size(table, gm_id, current, vds, vsb=0.0):
    if not (math.isfinite(gm_id) and gm_id > 0):
        raise OutOfRange(f"gm/ID must be positive, got {gm_id}")
    if not (math.isfinite(current) and current > 0):
        raise ValueError(f"drain current must be positive, got {current}")

    curve = table.curve(vds, vsb)
    peak, end = usable_range(curve)
    if end == peak:
        raise TableError(f"{table.path}: gm/ID does not fall towards high vgs at vds {vds:g} V")
    span = slice(peak, end + 1)
    for name in ("id_w", "ft"):
        if np.any(curve[name][span] <= 0):
            raise TableError(f"{table.path}: non-positive {name} at vds {vds:g} V")

    # gm/ID falls along the span, so reverse it for np.interp.
    x = curve["gm_id"][span][::-1]
    low, high = x[0], x[-1]
    if not low <= gm_id <= high:
        raise OutOfRange(
            f"gm/ID {gm_id:g} outside {low:.4g} to {high:.4g} 1/V in {table.path}"
            f" at vds {vds:g} V, vsb {vsb:g} V"
        )

    # id_w and ft grow exponentially in weak inversion, so they are interpolated as logs.
    # Close to the peak gm/ID hardly changes with vgs and the width becomes uncertain.
    id_w = math.exp(np.interp(gm_id, x, np.log(curve["id_w"][span][::-1])))
    ft = math.exp(np.interp(gm_id, x, np.log(curve["ft"][span][::-1])))
    vgs = float(np.interp(gm_id, x, curve["vgs"][span][::-1]))
    return Sizing(width_um=current / id_w, vgs_v=vgs, ft_hz=ft, id_w=id_w)


# ============================================================================
# Command line
# ============================================================================

def command_sweep(arguments):
    started = time.monotonic()
    written, failures = sweep_all(
        arguments.out, plan=arguments.plan, jobs=arguments.jobs, timeout=arguments.timeout
    )
    for table, count in written:
        print(f"wrote {table} ({count} rows)")
    for failure in failures:
        print(f"error: {failure}", file=sys.stderr)
    print(f"{len(written)} tables in {time.monotonic() - started:.1f} s")
    return 1 if failures else 0


def command_size(arguments):
    table = load_table(arguments.table)
    result = size(table, arguments.gm_id, arguments.id, arguments.vds, arguments.vsb)
    print(f"width_um = {result.width_um:.4g}")
    print(f"vgs_v = {result.vgs_v:.4f}")
    print(f"ft_ghz = {result.ft_hz / 1e9:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tramp19.gmid")
    commands = parser.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="run the ngspice sweeps and write the tables")
    sweep.add_argument("--out", type=Path, required=True)
    sweep.add_argument("--plan", type=Path, default=DEFAULT_PLAN)
    sweep.add_argument("--jobs", type=int, default=MAX_JOBS, choices=range(1, MAX_JOBS + 1))
    sweep.add_argument("--timeout", type=float, default=900.0, help="seconds per deck")
    sweep.set_defaults(handler=command_sweep)

    sizing = commands.add_parser("size", help="width, vgs and ft at a gm/ID and current")
    sizing.add_argument("table", type=Path)
    sizing.add_argument("--gm-id", type=float, required=True, help="1/V")
    sizing.add_argument("--id", type=float, required=True, help="drain current, A")
    sizing.add_argument("--vds", type=float, required=True, help="V")
    sizing.add_argument("--vsb", type=float, default=0.0, help="V")
    sizing.set_defaults(handler=command_size)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (ValueError, SweepError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

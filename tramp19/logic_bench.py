# ============================================================================
# logic_bench.py    Icarus runs of the logic and reset benches
# ============================================================================
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

RTL     = Path("rtl/tramp19_ctrl.sv")
BENCHES = Path("benches/logic")


@dataclass(frozen=True)
class Bench:
    top: str
    sources: tuple
    kind: str
    sections: tuple
    clock_limit: int


PHASES = 16

BENCH = {
    "logic": Bench(top="tb_logic",
                   sources=("tramp19_ctrl_model.sv", "tb_logic.sv"),
                   kind="failures",
                   sections=("random", "ovp_at_rise", "ovp_with_level_change",
                             "ovp_held_at_level_0", "ovp_during_ramp", "reset_mid_ramp"),
                   clock_limit=100_000),
    "reset": Bench(top="tb_reset",
                   sources=("tb_reset.sv",),
                   kind="unknowns",
                   sections=tuple(f"release_phase_{phase}" for phase in range(PHASES)),
                   clock_limit=2_000),
}

_SECTION  = re.compile(r"section (\w+) checks = (\d+) (failures|unknowns) = (\d+)")
_COVERAGE = re.compile(r"coverage (\w+) = (\d+)")
_FIGURE   = re.compile(r"(failures|checks|unknowns) = (\d+)")
_NOTE     = re.compile(r"(mismatch|failure|unknown) at \d+\.\d+ ns in \w+\S* .*")
_END      = re.compile(r"end of (\w+) bench")


class BenchError(Exception):
    """A logic bench could not be built or run, or its output can't be read."""


@dataclass
class Result:
    figures: dict
    sections: dict = field(default_factory=dict)
    coverage: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


# ----------------------------------------------------------------------------
# Output of a run
# ----------------------------------------------------------------------------
def parse(text, name):
    """Figures of one bench's output, refusing anything it does not expect."""
    bench = BENCH[name]
    wanted = (bench.kind, "checks")
    result = Result(figures={})
    ended = False

    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if ended:
            raise BenchError(f"line {number} follows the end marker: {line!r}")

        match = _SECTION.fullmatch(line)
        if match:
            section, checks, kind, count = match.groups()
            if kind != bench.kind:
                raise BenchError(f"line {number}: section counts {kind}, not {bench.kind}")
            if section not in bench.sections:
                raise BenchError(f"line {number}: unknown section {section}")
            if section in result.sections:
                raise BenchError(f"line {number}: section {section} appears twice")
            result.sections[section] = (int(checks), int(count))
            continue

        match = _COVERAGE.fullmatch(line)
        if match:
            if match.group(1) in result.coverage:
                raise BenchError(f"line {number}: coverage {match.group(1)} appears twice")
            result.coverage[match.group(1)] = int(match.group(2))
            continue

        match = _FIGURE.fullmatch(line)
        if match:
            figure, value = match.groups()
            if figure not in wanted:
                raise BenchError(f"line {number}: figure {figure} does not belong to {name}")
            if figure in result.figures:
                raise BenchError(f"line {number}: figure {figure} appears twice")
            result.figures[figure] = int(value)
            continue

        if _NOTE.fullmatch(line):
            result.notes.append(line)
            continue

        match = _END.fullmatch(line)
        if match and match.group(1) == name:
            ended = True
            continue

        raise BenchError(f"line {number} not understood: {line!r}")

    if not ended:
        raise BenchError(f"end marker of the {name} bench missing, the output is cut")
    for figure in wanted:
        if figure not in result.figures:
            raise BenchError(f"figure {figure} missing")
    missing = [section for section in bench.sections if section not in result.sections]
    if missing:
        raise BenchError("sections missing: " + ", ".join(missing))

    checks = sum(checks for checks, _ in result.sections.values())
    count = sum(count for _, count in result.sections.values())
    if checks != result.figures["checks"] or count != result.figures[bench.kind]:
        raise BenchError("totals differ from the sum of the sections")
    if result.figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    if (count == 0) != (not result.notes):
        raise BenchError(f"{count} {bench.kind} against {len(result.notes)} lines that show them")
    return result


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found on PATH")
    return path


def execute(command, log):
    """Runs one tool, keeps its output in log, and returns it with the CPU seconds."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        done = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"{command[0]} could not start: {error}") from error
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log.write_text(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} exited with {done.returncode}, see {log}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return done.stdout, cpu


def run(name, folder, rtl=RTL):
    bench = BENCH[name]
    iverilog = tool("iverilog")
    vvp = tool("vvp")

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(rtl).resolve()] + [(BENCHES / source).resolve() for source in bench.sources]
    for source in sources:
        if not source.is_file():
            raise BenchError(f"source {source} missing")

    compiled = folder / f"{name}.vvp"
    compiled.unlink(missing_ok=True)
    execute([iverilog, "-g2012", "-s", bench.top, "-o", str(compiled)] + [str(s) for s in sources],
            folder / f"{name}_compile.log")
    text, cpu = execute([vvp, "-n", str(compiled), f"+clock_limit={bench.clock_limit}"],
                        folder / f"{name}.log")
    return parse(text, name), cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tramp19.logic_bench")
    parser.add_argument("bench", choices=sorted(BENCH))
    parser.add_argument("--rtl", default=str(RTL), help="RTL of tramp19_ctrl")
    parser.add_argument("--work", help="work folder, else $SIGNOFF_DIR, else build/logic/BENCH")
    options = parser.parse_args(argv)

    folder = options.work or os.environ.get("SIGNOFF_DIR") or f"build/logic/{options.bench}"
    try:
        result, cpu = run(options.bench, folder, options.rtl)
    except (BenchError, OSError) as error:
        print("error: " + " ".join(str(error).split()), file=sys.stderr)
        return 1

    for line in result.notes:
        print(line, file=sys.stderr)
    for section, (checks, count) in result.sections.items():
        print(f"{section}: {checks} checks, {count} {BENCH[options.bench].kind}", file=sys.stderr)
    for name, value in result.coverage.items():
        print(f"coverage of {name}: {value}", file=sys.stderr)
    print(f"vvp CPU time: {cpu:.2f} s", file=sys.stderr)

    for name, value in result.figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

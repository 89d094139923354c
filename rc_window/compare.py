# ============================================================================
# compare.py    Short rc window against the 51 ns deck, figure by figure
# ============================================================================
import argparse
import re
import sys
from pathlib import Path

# Figure, unit and the largest difference that lets the short deck stand in
BOUNDS = (
    ("pout_dbm",        "dB",     0.05),
    ("drain_eff_pct",   "points", 0.5),
    ("vgs_thin_peak_v", "V",      0.010),
    ("vds_thin_peak_v", "V",      0.010),
    ("vdg_thin_peak_v", "V",      0.010),
    ("vgd_cas_peak_v",  "V",      0.010),
    ("vgd_drv_peak_v",  "V",      0.010),
    ("idrain_peak_ma",  "mA",     0.5),
)

LOGS   = ("run.log", "post.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class CompareError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures of one run
# ----------------------------------------------------------------------------
def figures(folder):
    """Every bounded figure printed into a run folder's logs, each exactly once."""
    found = {}
    for log in LOGS:
        path = folder / log
        if not path.is_file():
            raise CompareError(f"{path}: missing")
        text = path.read_text(errors="replace")
        for name, _, _ in BOUNDS:
            values = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
            if len(values) > 1 or (values and name in found):
                raise CompareError(f"{folder}: {name} printed more than once")
            if values:
                found[name] = float(values[0])
    missing = [name for name, _, _ in BOUNDS if name not in found]
    if missing:
        raise CompareError(f"{folder}: no {', '.join(missing)}")
    return found


def corners(bench_folder):
    if not bench_folder.is_dir():
        raise CompareError(f"{bench_folder}: missing")
    found = sorted(entry.name for entry in bench_folder.iterdir() if entry.is_dir())
    if not found:
        raise CompareError(f"{bench_folder}: no corner")
    return found


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------
def compare(long_folder, short_folder):
    """Rows of (corner, figure, long, short, difference, bound, unit) and the misses."""
    long_corners = corners(long_folder)
    short_corners = corners(short_folder)
    if long_corners != short_corners:
        raise CompareError(f"corners differ: {' '.join(long_corners)} against "
                           f"{' '.join(short_corners)}")
    rows = []
    misses = 0
    for corner in long_corners:
        long_figures = figures(long_folder / corner)
        short_figures = figures(short_folder / corner)
        for name, unit, bound in BOUNDS:
            difference = short_figures[name] - long_figures[name]
            misses += abs(difference) > bound
            rows.append((corner, name, long_figures[name], short_figures[name],
                         difference, bound, unit))
    return rows, misses


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rc_window/compare.py",
                                     description="Compare the short rc deck with the 51 ns deck.")
    parser.add_argument("long", type=Path, help="bench folder of the 51 ns deck (spec/BENCH)")
    parser.add_argument("short", type=Path, help="bench folder of the short deck (spec/BENCH)")
    arguments = parser.parse_args(argv)
    try:
        rows, misses = compare(arguments.long, arguments.short)
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"{'corner':<18} {'figure':<16} {'51 ns':>10} {'short':>10} {'short-51':>10}  bound")
    for corner, name, long_value, short_value, difference, bound, unit in rows:
        verdict = "outside" if abs(difference) > bound else "within"
        print(f"{corner:<18} {name:<16} {long_value:10.4f} {short_value:10.4f} "
              f"{difference:+10.4f}  {verdict} {bound:g} {unit}")
    print(f"{misses} of {len(rows)} figures outside their bounds")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())

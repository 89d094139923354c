# ============================================================================
# burst_record.py    Envelope record of one burst under the control logic
# ============================================================================
import argparse
import sys
from pathlib import Path

from . import envelope
from . import measure
from . import stamp
from .post import BURST_KEYS, BURST_STEPS
from .records import Record, RecordError, provenance_text
from .waveform import WaveformError, read_meta, read_waveform

GENERATOR = "make burst-record (python -m tramp19.burst_record)"
COMMAND   = "make burst-record"
RUNS      = Path("build/records/burst/spec/burst/tt")
OUT       = Path("doc/records")
CORNER    = "tt"
OFF_LEVEL = -1


def burst_rows(folder):
    """Each carrier cycle's end, output envelope in dBm and present level."""
    meta = read_meta(folder / "burst.meta", BURST_KEYS + BURST_STEPS)
    wave = read_waveform(folder / "burst.dat", ("v(out)",), stop=meta["tstop"])
    f0 = meta["f0"]
    edges = [meta[key] for key in BURST_STEPS]
    ends, levels_db = envelope.cycle_envelope(wave["time"], wave["v(out)"], f0, 0.0,
                                              meta["tstop"])
    rows = []
    for end, level_db in zip(ends, levels_db):
        peak = 10.0 ** (level_db / 20.0)
        present = OFF_LEVEL + sum(1 for edge in edges if edge < end)
        rows.append({"time_ns": 1e9 * end,
                     "envelope_dbm": measure.dbm(measure.sine_power(peak, meta["rload"])),
                     "level": float(present)})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tramp19.burst_record",
                                     description="Write the burst envelope record under "
                                                 "doc/records.")
    parser.add_argument("--runs", default=str(RUNS))
    parser.add_argument("--out", default=str(OUT))
    arguments = parser.parse_args(argv)

    record = Record("burst", ("time_ns", "envelope_dbm", "level"),
                    "output envelope of each carrier cycle and the present level during a "
                    "ramp from off to level 7 under the control logic, from the burst bench",
                    GENERATOR)
    try:
        for row in burst_rows(Path(arguments.runs)):
            record.add(corner=CORNER, source="extracted", **row)
        stamp_line = stamp.stamp()
    except (WaveformError, RecordError, OSError) as error:
        print(f"error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    except stamp.StampError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "burst_provenance.txt").write_text(provenance_text(GENERATOR, COMMAND, stamp_line))
    (out / "burst.csv").write_text(record.text(COMMAND))
    print(f"wrote {out / 'burst_provenance.txt'} and {out / 'burst.csv'}, "
          f"{len(record.rows)} rows")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ============================================================================
# body_path.py    Resistance from every MOS body to the substrate port
# ============================================================================
import argparse
import statistics
import sys

from rc_network import NetworkError, driving_points, read

LIMIT = 10.0


def body_ohms(netlist, port):
    """Driving-point resistance from each finger's body to port, the other bodies left open."""
    figures = driving_points(netlist.resistors, port, sorted({finger.bulk for finger in netlist.fingers}))
    return {finger.name: figures[finger.bulk] for finger in netlist.fingers}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Resistance from every MOS body node to the substrate port")
    parser.add_argument("netlist", help="Magic's rc netlist")
    parser.add_argument("--port", default="vss", help="the net that taps the substrate")
    parser.add_argument("--limit", type=float, default=LIMIT, help="ohm, bodies above it are counted")
    args = parser.parse_args(argv)
    try:
        ohms = body_ohms(read(args.netlist), args.port)
    except (NetworkError, OSError) as error:
        print(f"body_path: {error}", file=sys.stderr)
        return 1
    values = list(ohms.values())
    print(f"body_path_bodies = {len(values)}")
    print(f"body_path_worst_ohm = {max(values):.4f}")
    print(f"body_path_median_ohm = {statistics.median(values):.4f}")
    print(f"body_path_over_limit = {sum(value > args.limit for value in values)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

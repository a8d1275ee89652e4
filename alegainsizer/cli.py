"""Command line of alegainsizer."""

import argparse
import sys
from pathlib import Path

from . import devices, record, stage, theory


def stage_curve(args):
    """Simulated stage gain beside eq. (1) and the weak-inversion ratio."""
    sizing = record.load(args.record)
    k = sizing["gain_cell"]["k"]
    points, run = stage.parse(Path(args.log).read_text())
    print(f"stage curve from {args.log}, K = {k:g}")
    print(f"{'x':>6} {'simulated':>10} {'eq. (1)':>8} {'weak inv.':>10}  dB")
    for point in sorted(points, key=lambda p: p.x):
        print(f"{point.x:6.2f} {point.gain_db:10.2f} {theory.eq1_gain_db(point.x, k):8.2f} "
              f"{theory.weak_inversion_gain_db(point.x, k):10.2f}")
    low, high = min(p.x for p in points), max(p.x for p in points)
    figures = stage.figures(points, run)
    print(f"span {figures['span_db']:.2f} dB simulated, "
          f"{theory.span_db(theory.eq1_gain_db, low, high, k):.2f} dB by eq. (1), "
          f"{theory.span_db(theory.weak_inversion_gain_db, low, high, k):.2f} dB in weak inversion")
    return 0


def check_netlist(args):
    found = devices.check(Path(args.netlist).read_text())
    print(f"{args.netlist}: {len(found)} devices, all of the allowed kit set")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alegainsizer")
    commands = parser.add_subparsers(dest="command", required=True)
    curve = commands.add_parser("stage", help="stage bench curve against eq. (1)")
    curve.add_argument("log", help="ngspice log of the stage bench")
    curve.add_argument("--record", default=str(record.DEFAULT))
    curve.set_defaults(run=stage_curve)
    names = commands.add_parser("check-netlist", help="device names of a generated netlist")
    names.add_argument("netlist")
    names.set_defaults(run=check_netlist)
    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (OSError, record.RecordError, stage.FigureError, devices.NetlistError) as error:
        print(f"alegainsizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

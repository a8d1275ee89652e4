"""Figures of the stage bench, read from its ngspice log."""

import sys
from dataclasses import dataclass

from . import post

POINT_NAMES = ("x", "cm_error_v", "gain_db")
RUN_NAMES = ("f3db_hz", "supply_p_db", "supply_n_db", "cm_dip_v", "cm_ring_v")

# a kick whose first excursion is smaller than this says nothing about settling
SMALLEST_DIP_V = 1e-3


class FigureError(ValueError):
    pass


@dataclass
class Point:
    x: float
    cm_error_v: float
    gain_db: float


def parse(text):
    """The points of the sweep and the figures of the run at the top of the window."""
    points, current, run = [], {}, {}
    for name, value in post.figure_lines(text, POINT_NAMES + RUN_NAMES, FigureError):
        if name in RUN_NAMES:
            if name in run:
                raise FigureError(f"{name} is printed twice")
            run[name] = value
        elif name == "x":
            if current:
                raise FigureError(f"point x = {current.get('x')} is incomplete")
            current = {"x": value}
        else:
            if "x" not in current or name in current:
                raise FigureError(f"{name} outside a point")
            current[name] = value
            if len(current) == len(POINT_NAMES):
                points.append(Point(**current))
                current = {}
    if current:
        raise FigureError(f"point x = {current.get('x')} is incomplete")
    if len(points) < 2:
        raise FigureError(f"{len(points)} points; the span needs both ends")
    missing = [name for name in RUN_NAMES if name not in run]
    if missing:
        raise FigureError(f"{', '.join(missing)} missing")
    return points, run


def worst_cm_error(points):
    """The common-mode error of largest size, with its sign."""
    return max((p.cm_error_v for p in points), key=abs)


def figures(points, run):
    ordered = sorted(points, key=lambda p: p.x)
    if run["f3db_hz"] <= 0:
        raise FigureError(f"f3db_hz = {run['f3db_hz']} is not a frequency")
    if run["cm_dip_v"] > -SMALLEST_DIP_V:
        raise FigureError(f"the kick moved the common mode by {run['cm_dip_v']} V only")
    if run["cm_ring_v"] < 0:
        raise FigureError(f"cm_ring_v = {run['cm_ring_v']} is negative")
    return {
        "span_db": ordered[-1].gain_db - ordered[0].gain_db,
        "gain_top_db": ordered[-1].gain_db,
        "cm_error_mv": 1e3 * worst_cm_error(points),
        "f3db_mhz": run["f3db_hz"] / 1e6,
        "supply_db": max(run["supply_p_db"], run["supply_n_db"]),
        "cm_ringing": run["cm_ring_v"] / -run["cm_dip_v"],
    }


def main(argv=None):
    return post.run("stage", argv, lambda log, corner: figures(*parse(log.read_text())), (FigureError,))


if __name__ == "__main__":
    sys.exit(main())

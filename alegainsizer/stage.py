"""Figures of the stage bench, read from its ngspice log."""

import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^(x|cm_error_v|gain_db|f3db_hz) = ({NUMBER})\s*$")
NAMES = re.compile(r"^(x|cm_error_v|gain_db|f3db_hz) = ")


class FigureError(ValueError):
    pass


@dataclass
class Point:
    x: float
    cm_error_v: float
    gain_db: float


def parse(text):
    """The points of the sweep and the -3 dB frequency at the top."""
    points, current, f3db = [], {}, None
    for raw in text.splitlines():
        line = raw.strip()
        if not NAMES.match(line):
            continue
        match = LINE.match(line)
        if not match:
            raise FigureError(f"unreadable figure line: {line!r}")
        name, value = match.group(1), float(match.group(2))
        if name == "f3db_hz":
            if f3db is not None:
                raise FigureError("f3db_hz is printed twice")
            f3db = value
        elif name == "x":
            if current:
                raise FigureError(f"point x = {current.get('x')} is incomplete")
            current = {"x": value}
        else:
            if "x" not in current or name in current:
                raise FigureError(f"{name} outside a point")
            current[name] = value
            if len(current) == 3:
                points.append(Point(**current))
                current = {}
    if current:
        raise FigureError(f"point x = {current.get('x')} is incomplete")
    if len(points) < 2:
        raise FigureError(f"{len(points)} points; the span needs both ends")
    if f3db is None:
        raise FigureError("f3db_hz is missing")
    return points, f3db


def worst_cm_error(points):
    """The common-mode error of largest size, with its sign."""
    return max((p.cm_error_v for p in points), key=abs)


def figures(points, f3db_hz):
    ordered = sorted(points, key=lambda p: p.x)
    if f3db_hz <= 0:
        raise FigureError(f"f3db_hz = {f3db_hz} is not a frequency")
    return {
        "span_db": ordered[-1].gain_db - ordered[0].gain_db,
        "gain_top_db": ordered[-1].gain_db,
        "cm_error_mv": 1e3 * worst_cm_error(points),
        "f3db_mhz": f3db_hz / 1e6,
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("stage: give the log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(*parse(log.read_text()))
    except (OSError, FigureError) as error:
        print(f"stage: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Predicted stage curve against the stage curve bench, read from its ngspice log."""

import csv
import io
import math
import os
import sys
from pathlib import Path

from . import post

PREDICTION = Path("design/gain_cell.prediction.csv")
COLUMNS = ("corner", "x", "gain_db", "square_law_db", "pole_mhz", "loaded_pole_mhz")
# x values of the log and of the prediction must be the same points
SAME_X = 1e-6


class CurveError(ValueError):
    pass


def parse(text):
    """(x, gain_db) pairs of the log, in the order printed."""
    points = post.pairs(text, "x", "gain_db", CurveError)
    if len(points) < 2:
        raise CurveError(f"{len(points)} points; a curve needs two or more")
    xs = [x for x, _ in points]
    if len(set(xs)) != len(xs):
        raise CurveError("an x is printed twice")
    return points


def read_prediction(text):
    """Rows of the prediction file by corner: {corner: {x: row}}."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(lines)))
    if tuple(reader.fieldnames or ()) != COLUMNS:
        raise CurveError(f"prediction columns are {reader.fieldnames}, not {list(COLUMNS)}")
    found = {}
    for row in reader:
        try:
            values = {name: float(row[name]) for name in COLUMNS[1:]}
        except (TypeError, ValueError):
            raise CurveError(f"unreadable prediction row: {row}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise CurveError(f"prediction row with a value that is not finite: {row}")
        found.setdefault(row["corner"], {})[values["x"]] = values
    if not found:
        raise CurveError("the prediction holds no rows")
    return found


def figures(points, predicted):
    """Largest distance of the table prediction and of the square law from the simulated curve."""
    model, square_law = [], []
    for x, gain in points:
        match = [row for key, row in predicted.items() if abs(key - x) < SAME_X]
        if not match:
            raise CurveError(f"no prediction at x = {x:g}")
        model.append(match[0]["gain_db"] - gain)
        square_law.append(match[0]["square_law_db"] - gain)
    worst = max(model, key=abs)
    return {
        "model_error_db": abs(worst),
        "model_offset_db": worst,
        "square_law_error_db": max(abs(value) for value in square_law),
        "points": len(points),
    }


def compute(log, corner):
    prediction = Path(os.environ.get("CURVE_PREDICTION", PREDICTION))
    if not corner:
        raise CurveError("no corner given")
    table = read_prediction(prediction.read_text())
    if corner not in table:
        raise CurveError(f"{prediction} has no corner {corner}")
    return figures(parse(log.read_text()), table[corner])


def main(argv=None):
    return post.run("curve", argv, compute, (CurveError,))


if __name__ == "__main__":
    sys.exit(main())

"""Predicted stage curve against the stage curve bench, read from its ngspice log."""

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
    found = {}
    for row in post.read_table(text, COLUMNS, CurveError, "prediction"):
        corner = row.pop("corner")
        found.setdefault(corner, {})[row["x"]] = row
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

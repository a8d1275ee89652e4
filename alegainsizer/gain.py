"""Range, gain error and slope of the gain bench, read from its ngspice log."""

import sys

from . import post
from .figures import FigureError, error_db, line_fit, range_db

POINTS = 31


class GainError(ValueError):
    pass


def parse(text):
    """(vctrl, gain_db) pairs of the log, in the order printed."""
    points = post.pairs(text, "vctrl", "gain_db", GainError)
    if len(points) != POINTS:
        raise GainError(f"{len(points)} points; the bench sweeps the window at {POINTS}")
    return points


def figures(points):
    ordered = sorted(points)
    control = [vctrl for vctrl, _ in ordered]
    gain = [gain_db for _, gain_db in ordered]
    span = range_db(control, gain)
    deviation = error_db(control, gain)
    slope, _ = line_fit(control, gain)

    # the gain_error row is a lone max, so the figure it judges is the size of the deviation
    return {
        "range_db": span.span_db,
        "range_start_v": span.start,
        "range_stop_v": span.stop,
        "error_db": abs(deviation),
        "error_signed_db": deviation,
        "gain_top_db": gain[-1],
        "gain_bottom_db": gain[0],
        "db_per_volt": slope,
    }


def main(argv=None):
    return post.run("gain", argv, lambda log, corner: figures(parse(log.read_text())), (GainError, FigureError))


if __name__ == "__main__":
    sys.exit(main())

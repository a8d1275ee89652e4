"""Range and gain error of a gain curve against the control."""

from dataclasses import dataclass

import numpy as np

# a part that meets the limit exactly must not fail on rounding in the fit
ROUNDING_DB = 1e-9
# a part of two or three points always lies near some line, so a step between neighbours would count as range
MIN_POINTS = 5


class FigureError(ValueError):
    pass


@dataclass
class Range:
    span_db: float
    start: float
    stop: float
    first: int
    last: int


def checked(control, gain_db):
    """Both curves as float arrays, or FigureError for anything the figures cannot use."""
    try:
        control = np.asarray(control, dtype=float)
        gain_db = np.asarray(gain_db, dtype=float)
    except (TypeError, ValueError) as error:
        raise FigureError(f"not a curve of numbers: {error}") from None
    if control.ndim != 1 or gain_db.ndim != 1:
        raise FigureError("control and gain must be flat sequences")
    if control.size != gain_db.size:
        raise FigureError(f"{control.size} control values against {gain_db.size} gains")
    if control.size < 2:
        raise FigureError(f"{control.size} points; a line needs two")
    if not (np.all(np.isfinite(control)) and np.all(np.isfinite(gain_db))):
        raise FigureError("the curve holds a value that is not finite")
    if np.any(np.diff(control) <= 0):
        raise FigureError("the control does not rise strictly")
    return control, gain_db


def _fit(control, gain_db):
    mean_control = control.mean()
    mean_gain = gain_db.mean()
    offset = control - mean_control
    slope = np.dot(offset, gain_db - mean_gain) / np.dot(offset, offset)
    return slope, mean_gain - slope * mean_control


def line_fit(control, gain_db):
    """Least-squares slope and intercept of the gain in dB against the control."""
    slope, intercept = _fit(*checked(control, gain_db))
    return float(slope), float(intercept)


def error_db(control, gain_db):
    """The deviation of largest size from the curve's own line, with its sign."""
    control, gain_db = checked(control, gain_db)
    slope, intercept = _fit(control, gain_db)
    deviation = gain_db - (slope * control + intercept)
    return float(deviation[np.argmax(np.abs(deviation))])


def range_db(control, gain_db, limit_db=2.0, min_points=MIN_POINTS):
    """Widest span of a contiguous part of at least min_points points that stays within limit_db of its own line.

    Ties go to the longer part, then to the lower start. Where no such part holds, the span is 0 at the first point.
    """
    control, gain_db = checked(control, gain_db)
    count = control.size
    if count < min_points:
        raise FigureError(f"{count} points; a range needs a part of {min_points}")
    best_key, best = (0.0, 0), (0, 0)
    for first in range(count - min_points + 1):
        # shifted so the running sums keep their precision
        shifted = control[first:] - control[first]
        gains = gain_db[first:]
        size = shifted.size

        # fit of every part that starts here
        points = np.arange(1, size + 1)
        sum_x = np.cumsum(shifted)
        sum_y = np.cumsum(gains)
        mean_x = sum_x / points
        mean_y = sum_y / points
        spread = (np.cumsum(shifted * shifted) - sum_x * mean_x)[1:]
        moment = (np.cumsum(shifted * gains) - sum_x * mean_y)[1:]
        slope = moment / spread
        intercept = mean_y[1:] - slope * mean_x[1:]

        # worst miss inside each part
        miss = np.abs(gains[None, :] - (slope[:, None] * shifted[None, :] + intercept[:, None]))
        outside = np.arange(size)[None, :] > np.arange(1, size)[:, None]
        miss[outside] = 0.0
        inside = miss.max(axis=1) <= limit_db + ROUNDING_DB

        # widest, then longest, among the parts of min_points or more that pass; entry k holds k + 2 points
        span = (np.maximum.accumulate(gains) - np.minimum.accumulate(gains))[1:]
        passing = np.flatnonzero(inside)
        passing = passing[passing >= min_points - 2]
        if not passing.size:
            continue
        widest = passing[span[passing] == span[passing].max()]
        end = int(widest.max()) + 1
        key = (float(span[end - 1]), end)
        if key > best_key:
            best_key, best = key, (first, first + end)

    first, last = best
    return Range(span_db=best_key[0], start=float(control[first]), stop=float(control[last]),
                 first=first, last=last)

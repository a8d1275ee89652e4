"""Range, gain error and slope of the gain bench, read from its ngspice log."""

import os
import sys
from pathlib import Path

from . import guard, post
from .figures import FigureError, error_db, line_fit, range_db

POINTS = 31
PREDICTION = Path("design/vga.prediction.csv")
VGA_COLUMNS = ("corner", "temp", "vctrl", "gain_db", "x")
# VCTRL of the log and of the prediction must be the same points
SAME_VCTRL = 1e-5
# the outputs sit at VREF; a point far from it is a false operating point of ngspice, not of the VGA
VCM = 1.2
CM_BAND = 0.15


class GainError(ValueError):
    pass


def parse(text):
    """(vctrl, gain_db) pairs of the log, in the order printed."""
    points = post.pairs(text, "vctrl", "gain_db", GainError)
    if len(points) != POINTS:
        raise GainError(f"{len(points)} points; the bench sweeps the window at {POINTS}")
    levels = [value for _, value in post.figure_lines(text, ("output_cm_v",), GainError)]
    if len(levels) != len(points):
        raise GainError(f"{len(levels)} output common modes for {len(points)} points")
    for (vctrl, _), level in zip(points, levels):
        if abs(level - VCM) > CM_BAND:
            raise GainError(f"output common mode {level:g} V at VCTRL = {vctrl:g} V lies more than {CM_BAND:g} V "
                            f"from {VCM:g} V: a false operating point")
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


def read_prediction(text):
    """The predicted gain by corner and temperature: {(corner, temp): [(vctrl, gain_db)]}."""
    found = {}
    for row in post.read_table(text, VGA_COLUMNS, GainError, "prediction"):
        found.setdefault((row["corner"], row["temp"]), []).append((row["vctrl"], row["gain_db"]))
    return found


def prediction_at(predicted, corner, temp, source):
    """The points of one corner at one temperature."""
    match = [points for (name, warm), points in predicted.items() if name == corner and abs(warm - temp) < 1e-6]
    if not match:
        raise GainError(f"{source} has no prediction at {corner}, {temp:g} C; `alegainsizer predict vga --corner "
                        f"{corner} --temp {temp:g} --out FILE` writes one, and GAIN_PREDICTION=FILE names it")
    return match[0]


def model_error(points, predicted):
    """Largest distance between the predicted and the simulated gain, with its sign (predicted less simulated)."""
    differences = []
    for vctrl, gain in points:
        match = [value for control, value in predicted if abs(control - vctrl) < SAME_VCTRL]
        if len(match) != 1:
            raise GainError(f"no single prediction at VCTRL = {vctrl:g} V")
        differences.append(match[0] - gain)
    return max(differences, key=abs)


def operating_points(folder, count=POINTS):
    """Every point's operating point (op_N.raw beside the log) within the supply."""
    for point in range(count):
        post.within_supply(Path(folder) / f"op_{point}.raw", GainError)


def retries(text):
    """Points that the bench solved a second time, those of them with a supply current that no operating point of the
    VGA has, and those that its test of the labelled nets sent back (a point can have both)."""
    every = [value for _, value in post.figure_lines(text, ("retried_vctrl",), GainError)]
    counts = [len(every)]
    for name in ("retried_supply_vctrl", "retried_nets_vctrl"):
        left = list(every)
        for _, vctrl in post.figure_lines(text, (name,), GainError):
            if vctrl not in left:
                raise GainError(f"{name} = {vctrl:g} without a retried_vctrl of its own")
            left.remove(vctrl)
        counts.append(len(every) - len(left))
    return tuple(counts)


def compute(log, corner, temp):
    text = log.read_text()
    points = parse(text)
    if not corner:
        raise GainError("no corner given, so no prediction to compare")
    if temp is None:
        raise GainError("no temperature given (SIGNOFF_TEMP), so no prediction to compare")
    try:
        temp = float(temp)
    except ValueError:
        raise GainError(f"temperature {temp!r} is not a number") from None
    operating_points(log.parent)
    result = figures(points)
    path = Path(os.environ.get("GAIN_PREDICTION", PREDICTION))
    predicted = prediction_at(read_prediction(path.read_text()), corner, temp, path)
    guard.check(text, GainError, [f"op_{index}.raw (VCTRL = {vctrl:g} V)" for index, (vctrl, _) in enumerate(points)],
                temp)
    difference = model_error(points, predicted)
    every, supply, nets = retries(text)
    return {**result, "model_error_db": abs(difference), "model_offset_db": difference, "retries": every,
            "supply_retries": supply, "net_retries": nets}


def main(argv=None):
    """The log and the corner as post.run takes them, and the temperature third or in SIGNOFF_TEMP."""
    argv = sys.argv[1:] if argv is None else argv
    temp = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_TEMP")
    return post.run("gain", argv[:2], lambda log, corner: compute(log, corner, temp), (GainError, FigureError))


if __name__ == "__main__":
    sys.exit(main())

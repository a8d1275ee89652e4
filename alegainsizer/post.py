"""The frame of the post scripts that signoff runs after a bench."""

import csv
import io
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure_lines(text, names, error):
    """(name, value) of every line that prints one of names; a line that starts so but does not parse fails."""
    start = re.compile(rf"^({'|'.join(names)}) = ")
    whole = re.compile(rf"^({'|'.join(names)}) = ({NUMBER})\s*$")
    for raw in text.splitlines():
        line = raw.strip()
        if not start.match(line):
            continue
        match = whole.match(line)
        if not match:
            raise error(f"unreadable figure line: {line!r}")
        yield match.group(1), float(match.group(2))


def pairs(text, first, second, error):
    """(first, second) values of every point the log prints as two lines, in the order printed."""
    points, pending = [], None
    for name, value in figure_lines(text, (first, second), error):
        if name == first:
            if pending is not None:
                raise error(f"{first} = {pending} has no {second}")
            pending = value
        else:
            if pending is None:
                raise error(f"{second} = {value} outside a point")
            points.append((pending, value))
            pending = None
    if pending is not None:
        raise error(f"{first} = {pending} has no {second}")
    return points


def read_table(text, columns, error, what):
    """Rows of a CSV file with these columns, "#" lines left out: the first column as text, the rest as
    finite numbers. A wrong header, an unreadable or infinite value and an empty table fail."""
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(lines)))
    if tuple(reader.fieldnames or ()) != tuple(columns):
        raise error(f"{what} columns are {reader.fieldnames}, not {list(columns)}")
    rows = []
    for row in reader:
        try:
            values = {name: float(row[name]) for name in columns[1:]}
        except (TypeError, ValueError):
            raise error(f"unreadable {what} row: {row}") from None
        if not all(math.isfinite(value) for value in values.values()):
            raise error(f"{what} row with a value that is not finite: {row}")
        rows.append({columns[0]: row[columns[0]], **values})
    if not rows:
        raise error(f"the {what} holds no rows")
    return rows


def single_figures(text, names, error):
    """{name: value} of a log that prints each of names exactly once."""
    found = {}
    for name, value in figure_lines(text, names, error):
        if name in found:
            raise error(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"{', '.join(missing)} missing")
    return found


# no node of a circuit fed from 0 V and VDD can sit outside that range at DC, so a solution that puts one
# there is false; the kit's res_xhigh_po model has such solutions, with tens of volts across its body
SUPPLY_MARGIN_V = 0.05


def outside_supply(path, error, supply="v(vdd)", margin=SUPPLY_MARGIN_V, every_point=False, after=None):
    """Why an operating point, written by ngspice as a binary raw file, has a node outside 0 V to VDD, or None.

    Only the first point of the file is read, unless every_point is set, as for a dc sweep, or after gives
    the time from which every point of a transient is read. A missing or unreadable file, one without the
    supply, a transient without a point from that time and a voltage that is not finite raise error."""
    try:
        vectors = ngspice.read_raw(path)
    except ngspice.SpiceError as problem:
        raise error(str(problem)) from None
    if supply not in vectors:
        raise error(f"{path}: no {supply} among the node voltages")
    count = len(vectors[supply]) if every_point else 1
    if len(vectors[supply]) < 1:
        raise error(f"{path}: no point")
    points = range(count)
    if after is not None:
        if "time" not in vectors:
            raise error(f"{path}: no time")
        points = [index for index, time in enumerate(vectors["time"]) if time >= after]
        if not points:
            raise error(f"{path}: ends before {after * 1e6:g} us")
    nodes = {name: values for name, values in vectors.items() if name.startswith("v(")}
    for index in points:
        if after is not None:
            where = f"{path}, at {vectors['time'][index] * 1e6:g} us"
        else:
            where = f"{path}, point {index} of {count}" if every_point else f"{path}"
        top = float(vectors[supply][index])
        voltages = {name: float(values[index]) for name, values in nodes.items()}
        if not all(math.isfinite(value) for value in voltages.values()):
            raise error(f"{where}: a node voltage that is not finite")
        outside = {name: value for name, value in voltages.items() if not -margin <= value <= top + margin}
        if outside:
            name = max(outside, key=lambda node: max(-outside[node], outside[node] - top))
            return (f"{where}: {len(outside)} of {len(voltages)} nodes lie outside 0 to {top:g} V, "
                    f"{name} at {outside[name]:g} V")
    return None


def within_supply(path, error, supply="v(vdd)", margin=SUPPLY_MARGIN_V, every_point=False):
    """Refuse an operating point with a node outside 0 V to VDD (outside_supply); the count of node voltages."""
    problem = outside_supply(path, error, supply, margin, every_point)
    if problem:
        raise error(f"{problem}: a false operating point")
    return sum(name.startswith("v(") for name in ngspice.read_raw(path))


def operating_points(folder, names, error, every_point=False):
    """within_supply for each of these raw files of a run folder; the node count of each."""
    return {name: within_supply(Path(folder) / name, error, every_point=every_point) for name in names}


def read_columns(path, error):
    """Time (or frequency) and value, the two columns that wrdata writes for one vector."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: not written by the bench") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise error(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != 2 or not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: not two finite numbers")
        rows.append(values)
    if len(rows) < 3:
        raise error(f"{path}: {len(rows)} points")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise error(f"{path}: the first column does not rise")
    return data[:, 0], data[:, 1]


def report(name, where, compute, errors, form=".6g"):
    """Print the figures that compute() returns as "name = value"; 1 on any error, named with where.

    form "" prints each value exactly, in the fewest digits that read back to the same number."""
    try:
        result = compute()
    except (OSError, *errors) as error:
        print(f"{name}: {where}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:{form}}")
    return 0


def run(name, argv, compute, errors, form=".6g"):
    """Find the bench log, compute its figures and print them; 1 on any error."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log, corner = Path(argv[0]), argv[1] if len(argv) > 1 else None
    elif "SIGNOFF_DIR" in os.environ:
        log, corner = Path(os.environ["SIGNOFF_DIR"]) / "run.log", os.environ.get("SIGNOFF_CORNER")
    else:
        print(f"{name}: give the log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report(name, log, lambda: compute(log, corner), errors, form)


def run_folder(name, argv, compute, errors, form=".6g"):
    """As run, for a post script that reads the whole run folder: its run.log and the waveforms beside it."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    return report(name, folder, lambda: compute(folder), errors, form)

"""The frame of the post scripts that signoff runs after a bench."""

import os
import re
import sys
from pathlib import Path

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


def run(name, argv, compute, errors):
    """Find the bench log, compute its figures and print them as "name = value"; 1 on any error."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log, corner = Path(argv[0]), argv[1] if len(argv) > 1 else None
    elif "SIGNOFF_DIR" in os.environ:
        log, corner = Path(os.environ["SIGNOFF_DIR"]) / "run.log", os.environ.get("SIGNOFF_CORNER")
    else:
        print(f"{name}: give the log or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = compute(log, corner)
    except (OSError, *errors) as error:
        print(f"{name}: {log}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0


def run_folder(name, argv, compute, errors):
    """As run, for a post script that reads the whole run folder: its run.log and the waveforms beside it."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder = Path(argv[0])
    elif "SIGNOFF_DIR" in os.environ:
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        print(f"{name}: give the run folder or set SIGNOFF_DIR", file=sys.stderr)
        return 2
    try:
        result = compute(folder)
    except (OSError, *errors) as error:
        print(f"{name}: {folder}: {error}", file=sys.stderr)
        return 1
    for figure, value in result.items():
        print(f"{figure} = {value:.6g}")
    return 0

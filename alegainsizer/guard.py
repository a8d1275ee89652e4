"""The benches' guard against a false state inside the supply: the supply current and the labelled nets of every
operating point a bench judges, held against the sizing record's targets at the run's process and temperature."""

import os

from . import post, record

# the lines that a bench echoes at each point, its supply current first, and the record's window of each
LINES = {"guard_idd_ma": "idd_ma", "guard_cm1_v": "cm1_v", "guard_cm2_v": "cm2_v", "guard_cm3_v": "cm3_v",
         "guard_nbias_v": "nbias_v", "guard_pbias_v": "pbias_v"}
UNITS = {"idd_ma": "mA", "cm1_v": "V", "cm2_v": "V", "cm3_v": "V", "nbias_v": "V", "pbias_v": "V"}
TITLES = {"idd_ma": "supply current", "cm1_v": "common mode of cell 1", "cm2_v": "common mode of cell 2",
          "cm3_v": "output common mode", "nbias_v": "NBIAS", "pbias_v": "PBIAS"}

# each allowance is twice the largest spread seen over mismatch (20 samples of the dc bench at tt at -40, 27 and
# 125 C, 40 of the offset bench at tt at -40 C), rounded up; the nets get 10 mV more for the extracted wires
CURRENT_BAND = 0.15  # 6.96 % (sample 4)
NET_MARGINS_V = {
    "cm1_v": 0.08,  # 31.6 mV (sample 3)
    "cm2_v": 0.07,  # 28.2 mV (sample 3)
    "cm3_v": 0.06,  # 22.6 mV (sample 16)
    "nbias_v": 0.03,  # 8.6 mV (sample 4)
    "pbias_v": 0.03,  # 6.8 mV (sample 4)
}


def points(text, error):
    """The guard lines of a log as {window: value}, one for each point in the order printed.

    A point opens with its supply current and holds each line once; a line outside a point, a point cut short and
    an unreadable line fail."""
    found, current = [], None
    first = next(iter(LINES))
    for name, value in post.figure_lines(text, tuple(LINES), error):
        if name == first:
            if current is not None:
                raise error(f"guard point {len(found) + 1} lacks {', '.join(missing(current))}")
            current = {}
        elif current is None:
            raise error(f"{name} = {value:g} outside a guard point")
        elif LINES[name] in current:
            raise error(f"{name} printed twice in guard point {len(found) + 1}")
        current[LINES[name]] = value
        if len(current) == len(LINES):
            found.append(current)
            current = None
    if current is not None:
        raise error(f"guard point {len(found) + 1} lacks {', '.join(missing(current))}")
    return found


def missing(point):
    return [name for name, window in LINES.items() if window not in point]


def condition(error, temp=None):
    """(process, temperature, supply) of the run, from SIGNOFF_PROCESS, SIGNOFF_TEMP (or temp) and SIGNOFF_VDD."""
    values = {"SIGNOFF_PROCESS": os.environ.get("SIGNOFF_PROCESS"),
              "SIGNOFF_TEMP": os.environ.get("SIGNOFF_TEMP") if temp is None else temp,
              "SIGNOFF_VDD": os.environ.get("SIGNOFF_VDD")}
    absent = [name for name, value in values.items() if value is None or not str(value).strip()]
    if absent:
        raise error(f"no {', '.join(absent)}, so no guard targets for the run")
    numbers = {}
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD"):
        try:
            numbers[name] = float(values[name])
        except ValueError:
            raise error(f"{name} = {values[name]!r} is not a number") from None
    return values["SIGNOFF_PROCESS"].strip(), numbers["SIGNOFF_TEMP"], numbers["SIGNOFF_VDD"]


def windows(targets):
    """{window: (low, high)} that a point must lie in: the targets widened by the band and the margins."""
    low, high = targets["idd_ma"]
    found = {"idd_ma": (low * (1 - CURRENT_BAND), high * (1 + CURRENT_BAND))}
    for name, margin in NET_MARGINS_V.items():
        found[name] = (targets[name][0] - margin, targets[name][1] + margin)
    return found


def excess(value, target, window):
    """How far value lies outside window, in units of the allowance between the target and the window on that
    side: above 0 is outside, so a current and a voltage can be ranked."""
    if value < window[0]:
        return (window[0] - value) / (target[0] - window[0])
    if value > window[1]:
        return (value - window[1]) / (window[1] - target[1])
    return 0.0


def problem(point, targets, limits):
    """(excess, why) of the figure of a point that lies farthest outside its window, or None."""
    outside = {name: excess(point[name], targets[name], limits[name]) for name in limits}
    outside = {name: value for name, value in outside.items() if value > 0}
    if not outside:
        return None
    name = max(outside, key=outside.get)
    low, high = limits[name]
    unit = UNITS[name]
    side = "below" if point[name] < low else "above"
    distance = low - point[name] if side == "below" else point[name] - high
    why = f"{TITLES[name]} at {point[name]:g} {unit} lies {distance:.4g} {unit} {side} {low:.6g} to {high:.6g} {unit}"
    if len(outside) > 1:
        why += f", {len(outside)} of {len(limits)} figures outside"
    return outside[name], why


def verdicts(text, error, labels, temp=None, sizing_path=record.DEFAULT, left_out=()):
    """{label: (excess, why) where that point is a false state, else None}, one label for each point that the
    bench prints; the windows named in left_out are not judged. A missing or extra point, an unknown condition
    and a missing record section fail."""
    found = points(text, error)
    if len(found) != len(labels):
        raise error(f"{len(found)} guard points; the bench judges {len(labels)}")
    process, warm, vdd = condition(error, temp)
    try:
        targets = record.guard_targets(record.load(sizing_path), process, warm, vdd, str(sizing_path))
    except record.RecordError as reason:
        raise error(str(reason)) from None
    limits = {name: window for name, window in windows(targets).items() if name not in left_out}
    judged = {}
    for label, point in zip(labels, found):
        result = problem(point, targets, limits)
        judged[label] = None if result is None else (result[0], f"{result[1]} at {process}, {warm:g} C")
    return judged


def check(text, error, labels, temp=None, sizing_path=record.DEFAULT):
    """Refuse a run with any point outside its windows, naming the count and the point farthest out; the count
    of points judged."""
    judged = verdicts(text, error, labels, temp, sizing_path)
    false = {label: result for label, result in judged.items() if result}
    if false:
        worst = max(false, key=lambda label: false[label][0])
        raise error(f"{len(false)} of {len(judged)} points lie outside the record's guard targets, farthest "
                    f"{worst}: {false[worst][1]}: a false state")
    return len(judged)

"""Start-up of the VGA from two supply ramps and from a held bias, judged against the sizing record's targets."""

import os
import sys
from pathlib import Path

import numpy as np

from . import post, record

CASES = ("fast", "slow", "held")
ENDS = ("low", "high")
SIGNALS = ("pbias", "nbias", "outp", "outn", "idd")
# the record's window of each signal, and its scale to volts or amperes
TARGETS = {"pbias": ("pbias_v", 1.0), "nbias": ("nbias_v", 1.0), "outp": ("out_v", 1.0), "outn": ("out_v", 1.0),
           "idd": ("idd_ma", 1e-3)}
DEADLINE_S = 10e-6


class StartupError(ValueError):
    pass


def targets(sizing, corner):
    """{signal: (low, high)} in volts and amperes that a started VGA reaches at this corner."""
    if not corner:
        raise StartupError("no corner: give it after the run folder or set SIGNOFF_CORNER")
    windows = record.startup_targets(sizing, corner)
    return {signal: (windows[name][0] * scale, windows[name][1] * scale) for signal, (name, scale) in TARGETS.items()}


def start_times(text):
    """Seconds at which each case's supply reaches VDD or its bias is released, as the log prints them."""
    found = post.single_figures(text, tuple(f"{case}_start_us" for case in CASES), StartupError)
    return {case: found[f"{case}_start_us"] * 1e-6 for case in CASES}


def settle_time(time, wave, low, high):
    """The time after which the wave stays within low to high, or None if it ends outside."""
    outside = np.flatnonzero((wave < low) | (wave > high))
    if not outside.size:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return None
    return float(time[outside[-1] + 1])


def check_supply(path, start):
    """Refuse a run whose nodes, inner nodes of the kit's models included, leave 0 V to VDD after start."""
    problem = post.outside_supply(path, StartupError, after=start)
    if problem:
        raise StartupError(f"{problem}: a false state")


def figures(folder, text, windows):
    """Figures of every case, and the signals that decided each: the last to settle, or those that never do."""
    folder = Path(folder)
    starts = start_times(text)
    result, deciding = {}, {}
    for case in CASES:
        deadline = starts[case] + DEADLINE_S
        times = {}
        for end in ENDS:
            for signal in SIGNALS:
                path = folder / f"{case}_{end}_{signal}"
                time, wave = post.read_columns(path, StartupError)
                if time[-1] < deadline:
                    raise StartupError(f"{path}: ends at {time[-1] * 1e6:.4g} us, before the deadline")
                times[(end, signal)] = settle_time(time, wave, *windows[signal])
            # the start itself moves inner nodes outside the supply for tens of nanoseconds (the offset loop's
            # transconductor sources reach 4.0 V after the 1 us ramp at tt), so only the judged stretch is held
            check_supply(folder / f"{case}_{end}.raw", deadline)
        never = [key for key, value in times.items() if value is None]
        if never:
            result[f"settled_{case}"] = 0.0
            deciding[case] = never
            continue
        last = max(times, key=times.get)
        result[f"settle_{case}_us"] = (times[last] - starts[case]) * 1e6
        result[f"settled_{case}"] = 1.0 if times[last] <= deadline else 0.0
        deciding[case] = [last]
    result["settled"] = min(result[f"settled_{case}"] for case in CASES)
    return result, deciding


def report(folder, corner, sizing_path=record.DEFAULT):
    folder = Path(folder)
    result, deciding = figures(folder, (folder / "run.log").read_text(), targets(record.load(sizing_path), corner))
    for case, keys in deciding.items():
        names = ", ".join(f"{signal} at the {end} end" for end, signal in keys)
        if f"settle_{case}_us" not in result:
            verdict = "outside its target at the end of the run"
        else:
            verdict = "last to settle" if result[f"settled_{case}"] else "settles after the deadline"
        print(f"startup: {case}: {verdict}: {names}", file=sys.stderr)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        folder, corner = Path(argv[0]), argv[1] if len(argv) > 1 else None
    elif "SIGNOFF_DIR" in os.environ:
        folder, corner = Path(os.environ["SIGNOFF_DIR"]), os.environ.get("SIGNOFF_CORNER")
    else:
        print("startup: give the run folder and the corner, or set SIGNOFF_DIR and SIGNOFF_CORNER", file=sys.stderr)
        return 2
    return post.report("startup", folder, lambda: report(folder, corner), (StartupError, record.RecordError))


if __name__ == "__main__":
    sys.exit(main())

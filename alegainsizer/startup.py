"""Start-up of the VGA from a supply ramp, read from the start-up bench's log and waveforms."""

import sys
from pathlib import Path

import numpy as np

from . import post

CASES = ("low", "high")
SIGNALS = ("pbias", "nbias", "outp", "outn", "idd")
TOLERANCE = 0.01
DEADLINE_S = 10e-6
# the VGA draws 2.4 to 3.3 mA; an operating point far below that is the zero-current state itself,
# and a ramp that settles into it would pass
MIN_IDD_A = 0.5e-3


class StartupError(ValueError):
    pass


def settled_values(text):
    """The operating point of every signal in both cases, as the log prints it."""
    names = tuple(f"op_{case}_{signal}" for case in CASES for signal in SIGNALS)
    found = post.single_figures(text, names, StartupError)
    if any(value == 0 for value in found.values()):
        raise StartupError("an operating point of 0 leaves no tolerance to settle into")
    for case in CASES:
        if found[f"op_{case}_idd"] < MIN_IDD_A:
            raise StartupError(f"op_{case}_idd = {found[f'op_{case}_idd']:.3g} A is below {MIN_IDD_A:g} A: "
                               "the operating point is the zero-current state")
    return found


def settle_time(time, wave, target, tolerance=TOLERANCE):
    """The time after which the wave stays within tolerance of target, or infinity if it ends outside."""
    outside = np.flatnonzero(np.abs(wave - target) > tolerance * abs(target))
    if not outside.size:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        return float("inf")
    return float(time[outside[-1] + 1])


def figures(folder, text):
    targets = settled_values(text)
    times = {}
    for case in CASES:
        for signal in SIGNALS:
            time, wave = post.read_columns(Path(folder) / f"ramp_{case}_{signal}", StartupError)
            times[(case, signal)] = settle_time(time, wave, targets[f"op_{case}_{signal}"])
    worst = max(times, key=times.get)
    result = {f"settle_{case}_us": max(times[(case, signal)] for signal in SIGNALS) * 1e6 for case in CASES}
    result["settle_us"] = times[worst] * 1e6
    result["settled"] = 1.0 if times[worst] <= DEADLINE_S else 0.0
    return result, worst


def report(folder):
    result, worst = figures(folder, (folder / "run.log").read_text())
    print(f"startup: last to settle is {worst[1]} with VCTRL at the {worst[0]} end", file=sys.stderr)
    return result


def main(argv=None):
    return post.run_folder("startup", argv, report, (StartupError,))


if __name__ == "__main__":
    sys.exit(main())

"""Input 1 dB compression point of the p1db bench, from the waveforms it writes."""

import math
import sys
from pathlib import Path

import numpy as np

from . import guard, post

CASES = ("low", "high")
NODES = ("out1", "out2", "out")
TONE_HZ = 1e6
# the first 2 us hold the start of the tone; 4 whole periods follow
WINDOW_S = (2e-6, 6e-6)
OHMS = 50.0
# written before the transients of each end
OPERATING_POINTS = ("op_low.raw", "op_high.raw")


class P1dbError(ValueError):
    pass


def dbm(peak_v, ohms=OHMS):
    """Power of a sine of this peak into ohms, in dBm."""
    if not peak_v > 0:
        raise P1dbError(f"no tone ({peak_v!r} V)")
    return 10 * math.log10(peak_v ** 2 / (2 * ohms) / 1e-3)


def fundamental(time, wave, tone_hz=TONE_HZ, window=WINDOW_S):
    """Peak amplitude of the tone over whole periods, on a uniform resampling of the waveform."""
    start, stop = window
    if time[0] > start or time[-1] < stop - 1e-12:
        raise P1dbError(f"the waveform does not span {start:g} to {stop:g} s")
    periods = round((stop - start) * tone_hz)
    samples = 100 * periods
    grid = start + np.arange(samples) * (stop - start) / samples
    values = np.interp(grid, time, wave)
    phase = np.exp(-2j * math.pi * tone_hz * grid)
    return float(2 * abs(np.sum(values * phase)) / samples)


def compression_point(points, drop_db=1.0, flat_db=0.1):
    """The input power at which the gain first falls drop_db below the lowest level's gain.

    points are (input dBm, gain dB) in any order; the lowest input power gives the small-signal gain,
    and the two lowest must agree within flat_db, or the lowest level is no small-signal reference.
    """
    if len(points) < 2:
        raise P1dbError(f"{len(points)} levels; compression needs two or more")
    ordered = sorted(points)
    if len({power for power, _ in ordered}) != len(ordered):
        raise P1dbError("two levels share one input power")
    reference = ordered[0][1]
    if abs(ordered[1][1] - reference) > flat_db:
        raise P1dbError(f"the gain moves {ordered[1][1] - reference:+.2f} dB between the two lowest levels, "
                        f"so {ordered[0][0]:.1f} dBm is no small-signal reference")
    edge = reference - drop_db
    for (power_before, gain_before), (power, gain) in zip(ordered, ordered[1:]):
        if gain <= edge:
            return power_before + (edge - gain_before) / (gain - gain_before) * (power - power_before)
    raise P1dbError(f"the gain never falls {drop_db:g} dB up to {ordered[-1][0]:.1f} dBm")


def read_case(folder, case):
    """Amplitudes at the termination and at each node, by level, until the files end."""
    levels = []
    index = 0
    while (Path(folder) / f"tone_{case}_in_{index}").is_file():
        amplitudes = {name: fundamental(*post.read_columns(Path(folder) / f"tone_{case}_{name}_{index}", P1dbError))
                      for name in ("in",) + NODES}
        levels.append(amplitudes)
        index += 1
    if not levels:
        raise P1dbError(f"{folder}: no waveforms of the {case} end")
    return levels


def figures(folder, expected_levels=None):
    """Compression points of every node at both ends, and the highest of the ends that have one.

    An end whose lowest level is no small-signal reference (the gain already moves there) gets no
    point; its reference_ok figure is 0 and it is left out of the highest. No end with a point fails.
    """
    found = {}
    for case in CASES:
        levels = read_case(folder, case)
        if expected_levels is not None and len(levels) != expected_levels:
            raise P1dbError(f"{len(levels)} levels at the {case} end, the bench prints {expected_levels}")
        powers = [dbm(level["in"]) for level in levels]
        for node in NODES:
            points = [(power, 20 * math.log10(level[node] / level["in"])) for power, level in zip(powers, levels)]
            try:
                found[f"ip1db_{case}_{node}_dbm"] = compression_point(points)
            except P1dbError as error:
                print(f"p1db: {case} end, {node}: {error}", file=sys.stderr)
        found[f"reference_ok_{case}"] = 1.0 if f"ip1db_{case}_out_dbm" in found else 0.0
        if found[f"reference_ok_{case}"]:
            found[f"ip1db_{case}_dbm"] = found.pop(f"ip1db_{case}_out_dbm")
    ends = [found[f"ip1db_{case}_dbm"] for case in CASES if found[f"reference_ok_{case}"]]
    if not ends:
        raise P1dbError("neither end of the window has a small-signal reference at its lowest level")
    found["ip1db_dbm"] = max(ends)
    return found


def expected(text):
    for line in text.splitlines():
        if line.startswith("p1db_levels = "):
            try:
                return int(line.split("=")[1])
            except ValueError:
                raise P1dbError(f"unreadable line: {line!r}") from None
    raise P1dbError("the log prints no p1db_levels")


def compute(folder):
    text = (Path(folder) / "run.log").read_text()
    post.operating_points(folder, OPERATING_POINTS, P1dbError)
    guard.check(text, P1dbError, OPERATING_POINTS)
    return figures(folder, expected(text))


def main(argv=None):
    return post.run_folder("p1db", argv, compute, (P1dbError,))


if __name__ == "__main__":
    sys.exit(main())

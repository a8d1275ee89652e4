"""Spread of the guard lines over mismatch samples, against the sizing record's targets.

Reads the run folders that signoff sim leaves for one bench with --samples, and
the nominal run beside them. For every point whose nodes all lie within the
supply it takes how far each guard line lies outside the record's target at the
given process and temperature (the supply current as a fraction of the target,
the nets in volts) and how far it lies from the nominal run's same point. It
prints the largest of each, the sample that holds it, and the points left out.

    .venv/bin/python benches/probes/guard_spread.py BENCH PROCESS TEMP NOMINAL SAMPLE...
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import gain, guard, ngspice, post, record  # noqa: E402

# the raw file behind each guard point, and the point within it
RAW = {
    "dc": [("sweep.raw", index) for index in range(41)] + [("op_rail_low.raw", 0), ("op_rail_high.raw", 0)],
    "offset": [("first.raw", 0), ("refined.raw", 0)],
    "gain": [(f"op_{index}.raw", 0) for index in range(gain.POINTS)],
    "bw": [("op.raw", 0)],
    "psrr": [("op.raw", 0)],
}


class SpreadError(ValueError):
    pass


def within_supply(path, index):
    vectors = ngspice.read_raw(path)
    top = float(vectors["v(vdd)"][index])
    values = np.array([values[index] for name, values in vectors.items() if name.startswith("v(")])
    return bool(np.all(np.isfinite(values)) and np.all(values >= -post.SUPPLY_MARGIN_V)
                and np.all(values <= top + post.SUPPLY_MARGIN_V))


def beyond(name, value, window):
    low, high = window
    if name == "idd_ma":
        return max(low / value - 1 if value < low else 0.0, value / high - 1 if value > high else 0.0)
    return max(low - value, value - high, 0.0)


def sound_points(folder, bench):
    found = guard.points((folder / "run.log").read_text(), SpreadError)
    if len(found) != len(RAW[bench]):
        raise SpreadError(f"{folder}: {len(found)} guard points, not {len(RAW[bench])}")
    return {index: point for index, point in enumerate(found) if within_supply(folder / RAW[bench][index][0],
                                                                                RAW[bench][index][1])}


def main(argv):
    bench, process, temp, nominal, *samples = argv
    targets = record.guard_targets(record.load(), process, float(temp), 1.8)
    reference = {} if nominal == "-" else sound_points(Path(nominal), bench)
    outside = {name: (0.0, None) for name in record.GUARD_WINDOWS}
    apart = {name: (0.0, None) for name in record.GUARD_WINDOWS}
    left_out, judged = [], 0
    for folder in map(Path, samples):
        points = sound_points(folder, bench)
        left_out += [f"{folder.name} point {index}" for index in range(len(RAW[bench])) if index not in points]
        for index, point in points.items():
            judged += 1
            for name in record.GUARD_WINDOWS:
                distance = beyond(name, point[name], targets[name])
                if distance > outside[name][0]:
                    outside[name] = (distance, f"{folder.name} point {index}")
                if index in reference:
                    shift = point[name] - reference[index][name]
                    if name == "idd_ma":
                        shift /= reference[index][name]
                    if abs(shift) > abs(apart[name][0]):
                        apart[name] = (shift, f"{folder.name} point {index}")
    print(f"{bench} at {process}, {temp} C: {judged} sound points of {len(samples)} samples")
    for name in record.GUARD_WINDOWS:
        unit = "of the target" if name == "idd_ma" else "V"
        line = f"{name}: at most {outside[name][0]:.4g} {unit} outside the target ({outside[name][1]})"
        if reference:
            line += f", at most {apart[name][0]:+.4g} {unit} from the nominal point ({apart[name][1]})"
        print(line)
    if left_out:
        print(f"left out, with a node outside the supply: {', '.join(left_out)}")


if __name__ == "__main__":
    main(sys.argv[1:])

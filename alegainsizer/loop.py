"""High-pass corner and step response of the offset loop bench, read from the files it writes."""

import math
import sys
from pathlib import Path

import numpy as np

from . import guard, post

SWEEPS = ("bottom", "top", "rail_low", "rail_high")
STEPS = ("top", "rail_high", "rail_low")
# with VCTRL at 0 V the loop gain stays below one, so the step stays in the output there
SETTLING = ("top", "rail_high")
# the bench steps its input at this time; the output before it is the settled offset
STEP_S = 20e-6
OPERATING_POINTS = tuple(f"op_{name}.raw" for name in SWEEPS) + tuple(f"op_step_{name}.raw" for name in STEPS)


class LoopError(ValueError):
    pass


def highpass_hz(frequency, gain_db, reference_hz=1e6):
    """The highest frequency below reference_hz where the gain is 3 dB under its value there."""
    logs = np.log10(frequency)
    if not frequency[0] < reference_hz <= frequency[-1]:
        raise LoopError(f"the sweep does not hold {reference_hz:g} Hz")
    edge = float(np.interp(math.log10(reference_hz), logs, gain_db)) - 3.0103
    below = np.flatnonzero((frequency < reference_hz) & (gain_db < edge))
    if not below.size:
        raise LoopError(f"the gain stays within 3 dB down to {frequency[0]:g} Hz")
    index = int(below[-1])
    fraction = (edge - gain_db[index]) / (gain_db[index + 1] - gain_db[index])
    return float(10 ** (logs[index] + fraction * (logs[index + 1] - logs[index])))


def step_response(time, output, step_s=STEP_S):
    """Ringing past the final value and the part of the step left at the end, both over the initial jump."""
    before = output[time < step_s]
    after = time >= step_s
    if not before.size or after.sum() < 3:
        raise LoopError("the response does not hold both sides of the step")
    start, response = float(before[-1]), output[after] - before[-1]
    final = float(response[-1])
    peak_index = int(np.argmax(np.abs(response)))
    peak = float(response[peak_index])
    jump = peak - final
    if abs(peak) < 1e-7:
        raise LoopError(f"the step moved the output by {abs(peak):.3g} V only")
    # past the peak the output should fall towards its final value and not beyond it
    beyond = (final - response[peak_index:]) * math.copysign(1.0, jump)
    return {"ringing": max(float(beyond.max()), 0.0) / abs(jump), "residual": abs(final) / abs(peak),
            "offset_before_v": start}


def drop_db(frequency, gain_db, reference_hz=1e6):
    """How far the gain at the lowest frequency lies below its value at reference_hz."""
    return float(np.interp(math.log10(reference_hz), np.log10(frequency), gain_db) - gain_db[0])


def figures(folder):
    found = {}
    for name in SWEEPS:
        sweep = post.read_columns(Path(folder) / f"ac_{name}", LoopError)
        found[f"drop_{name}_db"] = drop_db(*sweep)
        # where the loop gain stays below one the gain never falls 3 dB, and there is no corner
        if name == "top" or found[f"drop_{name}_db"] > 3.0103:
            found[f"fhp_{name}_khz"] = highpass_hz(*sweep) / 1e3
    responses = {name: step_response(*post.read_columns(Path(folder) / f"step_{name}", LoopError))
                 for name in STEPS}
    for name, result in responses.items():
        found[f"ringing_{name}"] = result["ringing"]
        found[f"residual_{name}"] = result["residual"]
    found["ringing"] = max(result["ringing"] for result in responses.values())
    found["residual"] = max(responses[name]["residual"] for name in SETTLING)
    return found


def compute(folder):
    post.operating_points(folder, OPERATING_POINTS, LoopError)
    guard.check((Path(folder) / "run.log").read_text(), LoopError, OPERATING_POINTS)
    return figures(folder)


def main(argv=None):
    return post.run_folder("loop", argv, compute, (LoopError,))


if __name__ == "__main__":
    sys.exit(main())

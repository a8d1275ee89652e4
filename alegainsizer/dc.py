"""Supply current of the dc bench, from the raw files it writes once every point is shown sound."""

import math
import sys
from pathlib import Path

import numpy as np

from . import guard, ngspice, post

NAMES = ("idd_ma", "idd_rail_low_ma", "idd_rail_high_ma")
SWEEP = "sweep.raw"
RAILS = {"idd_rail_low_ma": "op_rail_low.raw", "idd_rail_high_ma": "op_rail_high.raw"}
# the log's echo holds six significant digits
AGREEMENT = 1e-5


class DcError(ValueError):
    pass


def supply_ma(path, error=DcError):
    """Current into VDD at every point of a raw file, in mA."""
    try:
        vectors = ngspice.read_raw(path)
    except ngspice.SpiceError as problem:
        raise error(str(problem)) from None
    if "i(vdd)" not in vectors:
        raise error(f"{path}: no i(vdd)")
    current = -1e3 * vectors["i(vdd)"]
    if not current.size or not np.all(np.isfinite(current)):
        raise error(f"{path}: no finite supply current")
    return current


def figures(folder):
    """The largest current over the sweep and the current at each rail, checked against the log's echo."""
    folder = Path(folder)
    text = (folder / "run.log").read_text()
    printed = post.single_figures(text, NAMES, DcError)
    post.within_supply(folder / SWEEP, DcError, every_point=True)
    post.operating_points(folder, RAILS.values(), DcError)
    count = supply_ma(folder / SWEEP).size
    guard.check(text, DcError, [f"{SWEEP}, point {index} of {count}" for index in range(count)] + list(RAILS.values()))

    found = {"idd_ma": float(supply_ma(folder / SWEEP).max())}
    for name, raw in RAILS.items():
        current = supply_ma(folder / raw)
        if current.size != 1:
            raise DcError(f"{folder / raw}: {current.size} points, not one operating point")
        found[name] = float(current[0])
    for name in NAMES:
        if not math.isclose(found[name], printed[name], rel_tol=AGREEMENT, abs_tol=1e-6):
            raise DcError(f"{name} is {found[name]:g} in the raw files and {printed[name]:g} in the log")
    return found


def main(argv=None):
    return post.run_folder("dc", argv, figures, (DcError,), form="")


if __name__ == "__main__":
    sys.exit(main())

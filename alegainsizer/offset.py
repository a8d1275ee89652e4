"""Output offset of the offset bench, read from its ngspice log."""

import math
import sys

from . import post

NAMES = ("outp_v", "outn_v")
# the outputs sit at VREF; far from it is a false operating point of ngspice, not of the VGA
VCM = 1.2
CM_BAND = 0.15
SUPPLY = 1.8


class OffsetError(ValueError):
    pass


def parse(text):
    found = {}
    for name, value in post.figure_lines(text, NAMES, OffsetError):
        if name in found:
            raise OffsetError(f"{name} is printed twice")
        found[name] = value
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise OffsetError(f"{', '.join(missing)} missing")
    if not all(math.isfinite(value) for value in found.values()):
        raise OffsetError("an output voltage is not finite")
    for name, value in found.items():
        if not -0.1 <= value <= SUPPLY + 0.1:
            raise OffsetError(f"{name} = {value:g} V lies outside the supply: a false operating point")
    level = 0.5 * (found["outp_v"] + found["outn_v"])
    if abs(level - VCM) > CM_BAND:
        raise OffsetError(f"output common mode {level:g} V lies more than {CM_BAND:g} V from {VCM:g} V: "
                          "a false operating point")
    return found


def figures(outputs):
    """OUTP less OUTN in mV, so a higher OUTP reads positive."""
    return {"vos_mv": 1e3 * (outputs["outp_v"] - outputs["outn_v"]),
            "output_cm_v": 0.5 * (outputs["outp_v"] + outputs["outn_v"])}


def main(argv=None):
    return post.run("offset", argv, lambda log, corner: figures(parse(log.read_text())), (OffsetError,))


if __name__ == "__main__":
    sys.exit(main())

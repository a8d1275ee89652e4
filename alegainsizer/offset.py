"""Output offset of the offset bench, read from its ngspice log."""

import math
import sys

from . import post, record

SOLUTIONS = ("first_", "")
NAMES = tuple(f"{solution}{node}_v" for solution in SOLUTIONS
              for node in ("outp", "outn", "ainp", "ainn", "gsp", "gsn")) + \
    tuple(f"{solution}ladder_a" for solution in SOLUTIONS)
# at DC no current flows in the integrator's resistors (OUTP to ainn, OUTN to ainp), so a drop across
# one marks an unsettled solution; 20 uV is 0.2 nA in 100 kOhm, and a false one showed 8 mV
DROP_LIMIT = 20e-6
VREF = 1.2
# the outputs sit at VREF; far from it is a false operating point of ngspice, not of the VGA
VCM = VREF
CM_BAND = 0.15
SUPPLY = 1.8


class OffsetError(ValueError):
    pass


def parse(text, units=None):
    found = post.single_figures(text, NAMES, OffsetError)
    if not all(math.isfinite(value) for value in found.values()):
        raise OffsetError("an output voltage is not finite")
    return choose(found, units or record_units())


def drop(found, solution):
    """The larger voltage across the two integrator resistors in one solution."""
    return max(abs(found[f"{solution}outp_v"] - found[f"{solution}ainn_v"]),
               abs(found[f"{solution}outn_v"] - found[f"{solution}ainp_v"]))


def outside_supply(found, solution):
    """Why this solution is no operating point of any circuit fed from 0 V and VDD, or None."""
    label = "refined" if solution == "" else "first"
    for node in ("outp", "outn"):
        value = found[f"{solution}{node}_v"]
        if not -0.1 <= value <= SUPPLY + 0.1:
            return f"{label}: {node}_v = {value:g} V lies outside the supply: a false operating point"
    return None


def unsettled(found, solution):
    """Why this solution is not the VGA's settled operating point, or None.

    A broken loop can hold either condition at DC, so neither refuses the run: the offset is still
    printed, with settled = 0, and the row loop_offset_settled judges it.
    """
    label = "refined" if solution == "" else "first"
    level = 0.5 * (found[f"{solution}outp_v"] + found[f"{solution}outn_v"])
    if abs(level - VCM) > CM_BAND:
        return f"{label}: output common mode {level:g} V lies more than {CM_BAND:g} V from {VCM:g} V"
    if drop(found, solution) > DROP_LIMIT:
        return (f"{label}: {1e3 * drop(found, solution):.3g} mV across an integrator resistor, "
                "which carries no current at DC when the loop has settled")
    return None


def correction(found, solution, units):
    """The current in uA that the transconductor's degeneration carries from one side to the other.

    None where the ladder carries no current, since the degeneration's value is then unknown.

    Half the difference of the pair's drain currents is this current plus half the mismatch of
    their tails. The degeneration is units ladder units in series, and the ladder's ladder_units
    units carry the ladder current from VREF.
    """
    ladder = found[f"{solution}ladder_a"]
    if ladder <= 0:
        return None
    degeneration = units["degeneration"] * VREF / (units["ladder"] * ladder)
    return 1e6 * abs(found[f"{solution}gsp_v"] - found[f"{solution}gsn_v"]) / degeneration


def choose(found, units):
    """The refined solution where it has settled, else the first; else the first possible one, unsettled.

    Only a run whose two solutions both lie outside the supply is refused.
    """
    possible = [solution for solution in ("", "first_") if outside_supply(found, solution) is None]
    if not possible:
        raise OffsetError("; ".join(outside_supply(found, solution) for solution in ("", "first_")))
    settled = [solution for solution in possible if unsettled(found, solution) is None]
    solution = (settled or possible)[0]
    return {"outp_v": found[f"{solution}outp_v"], "outn_v": found[f"{solution}outn_v"],
            "refined": 1.0 if solution == "" else 0.0,
            "settled": 1.0 if settled else 0.0,
            "correction_ua": correction(found, solution, units)}


def record_units(path=record.DEFAULT):
    """Ladder and degeneration units of the sizing record."""
    sizing = record.load(path)
    return {"ladder": sizing["bias"]["ladder_units"],
            "degeneration": sizing["offset_loop"]["gm"]["degeneration_units"]}


def figures(outputs):
    """OUTP less OUTN in mV, so a higher OUTP reads positive."""
    result = {"vos_mv": 1e3 * (outputs["outp_v"] - outputs["outn_v"]),
              "output_cm_v": 0.5 * (outputs["outp_v"] + outputs["outn_v"])}
    for name in ("refined", "settled", "correction_ua"):
        if outputs.get(name) is not None:
            result[name] = outputs[name]
    return result


def main(argv=None):
    return post.run("offset", argv, lambda log, corner: figures(parse(log.read_text())),
                    (OffsetError, record.RecordError))


if __name__ == "__main__":
    sys.exit(main())

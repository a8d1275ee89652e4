"""Output offset of the offset bench, read from its ngspice log and the operating points it writes."""

import math
import sys
from pathlib import Path

from . import guard, post, record

SOLUTIONS = ("first_", "")
# the order in which solutions are taken: the refined one, then the first
ORDER = ("", "first_")
RAW = {"first_": "first.raw", "": "refined.raw"}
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
# at most one tail's current crosses the degeneration, when one side of the pair takes both tails;
# the half on top covers the tails' mirror error and the unit's value read from the ladder current
CORRECTION_MARGIN = 1.5


class OffsetError(ValueError):
    pass


def label(solution):
    return "refined" if solution == "" else "first"


def parse(text, units=None, folder=None):
    """The figures of the first sound solution; folder holds the operating points beside the log."""
    found = post.single_figures(text, NAMES, OffsetError)
    if not all(math.isfinite(value) for value in found.values()):
        raise OffsetError("an output voltage is not finite")
    if folder is None:
        raise OffsetError("no folder with the operating points of the solutions")
    # a broken loop rails the outputs and moves their common mode, and such a run must still give its offset,
    # so the output common mode is left to unsettled() and the row loop_offset_settled
    judged = guard.verdicts(text, OffsetError, [label(solution) for solution in SOLUTIONS], left_out=("cm3_v",))
    refused = {}
    for solution in ORDER:
        refused[solution] = post.outside_supply(Path(folder) / RAW[solution], OffsetError)
        if not refused[solution] and judged[label(solution)]:
            refused[solution] = judged[label(solution)][1] + ": a false state"
    return choose(found, units or record_units(), refused)


def drop(found, solution):
    """The larger voltage across the two integrator resistors in one solution."""
    return max(abs(found[f"{solution}outp_v"] - found[f"{solution}ainn_v"]),
               abs(found[f"{solution}outn_v"] - found[f"{solution}ainp_v"]))


def unsettled(found, solution):
    """Why this solution is not the VGA's settled operating point, or None.

    A broken loop can hold either condition at DC, so neither refuses the run: the offset is still
    printed, with settled = 0, and the row loop_offset_settled judges it.
    """
    level = 0.5 * (found[f"{solution}outp_v"] + found[f"{solution}outn_v"])
    if abs(level - VCM) > CM_BAND:
        return f"{label(solution)}: output common mode {level:g} V lies more than {CM_BAND:g} V from {VCM:g} V"
    if drop(found, solution) > DROP_LIMIT:
        return (f"{label(solution)}: {1e3 * drop(found, solution):.3g} mV across an integrator resistor, "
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


def tail_ua(found, solution, units):
    """Each transconductor tail in uA: tail units of I_B over the units per I_B, with I_B the tap over R_B."""
    ib = units["tap"] * units["r_b_parallel"] * found[f"{solution}ladder_a"]
    return 1e6 * ib * units["tail"] / units["per_ib"]


def false_state(found, solution, units, refused):
    """Why this solution is no operating point of the VGA, or None; refused holds the reason of the supply check
    or the guard, where either refused it."""
    if refused[solution]:
        return f"{label(solution)}: {refused[solution]}"
    steered = correction(found, solution, units)
    if steered is not None and steered > CORRECTION_MARGIN * tail_ua(found, solution, units):
        return (f"{label(solution)}: a correction of {steered:.4g} uA, more than {CORRECTION_MARGIN:g} times "
                f"the {tail_ua(found, solution, units):.3g} uA that a transconductor tail carries")
    return None


def choose(found, units, refused):
    """The refined solution where it is sound and has settled, else the first; else the first sound one, unsettled.

    A run with no sound solution is refused.
    """
    sound = [solution for solution in ORDER if false_state(found, solution, units, refused) is None]
    if not sound:
        raise OffsetError("no sound solution: " + "; ".join(false_state(found, solution, units, refused)
                                                            for solution in ORDER))
    settled = [solution for solution in sound if unsettled(found, solution) is None]
    solution = (settled or sound)[0]
    return {"outp_v": found[f"{solution}outp_v"], "outn_v": found[f"{solution}outn_v"],
            "refined": 1.0 if solution == "" else 0.0,
            "settled": 1.0 if settled else 0.0,
            "sound_solutions": float(len(sound)),
            "correction_ua": correction(found, solution, units)}


def record_units(path=record.DEFAULT):
    """The ladder, R_B, degeneration and tail units of the sizing record."""
    sizing = record.load(path)
    bias, gm = sizing["bias"], sizing["offset_loop"]["gm"]
    return {"ladder": bias["ladder_units"], "tap": bias["tap_units"], "r_b_parallel": bias["r_b_parallel"],
            "per_ib": sizing["gain_cell"]["ib_ua"] / bias["unit_ua"],
            "degeneration": gm["degeneration_units"], "tail": gm["tail_units"]}


def figures(outputs):
    """OUTP less OUTN in mV, so a higher OUTP reads positive."""
    result = {"vos_mv": 1e3 * (outputs["outp_v"] - outputs["outn_v"]),
              "output_cm_v": 0.5 * (outputs["outp_v"] + outputs["outn_v"])}
    for name in ("refined", "settled", "sound_solutions", "correction_ua"):
        if outputs.get(name) is not None:
            result[name] = outputs[name]
    return result


def main(argv=None):
    return post.run("offset", argv, lambda log, corner: figures(parse(log.read_text(), folder=log.parent)),
                    (OffsetError, record.RecordError))


if __name__ == "__main__":
    sys.exit(main())

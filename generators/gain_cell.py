"""Hdl21 generator of the gain cell, from the sizing record.

Runs in .venv-hdl and reads the record as plain JSON, so that it imports
nothing from the alegainsizer package.
"""

import json
import sys
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

NMOS_KEY = "NMOS_1p8V_STD"
PMOS_KEY = "PMOS_1p8V_STD"
SENSE_KEYS = {0.35: "PM_PREC_0p35", 0.69: "PM_PREC_0p69", 1.41: "PM_PREC_1p41",
              2.85: "PM_PREC_2p85", 5.73: "PM_PREC_5p73"}


def _xtor(name):
    for key, module in sky.xtors.items():
        if key[0] == name:
            return module
    raise KeyError(f"sky130-hdl21 has no transistor {name}")


NMOS = _xtor(NMOS_KEY)
PMOS = _xtor(PMOS_KEY)


class RecordError(ValueError):
    pass


def whole(value, what):
    """A device count that must come out as a whole number of units."""
    count = Fraction(str(value))
    if count.denominator != 1 or count <= 0:
        raise RecordError(f"{what} is {float(count):g}, not a positive whole number of units")
    return int(count)


@dataclass
class Counts:
    input_units: int
    load_fingers: int
    source_fingers: int
    bias_fingers: int
    trim_fingers: int


def counts(cell):
    """Unit and finger counts that K and the trim share fix."""
    k = Fraction(str(cell["k"]))
    trim = Fraction(str(cell["trim"]))
    units = whole(cell["input"]["units"], "input units per side")
    mirror = whole(cell["mirror"]["fingers"], "mirror fingers")
    if k < Fraction(3, 2) and k != 1:
        raise RecordError(f"K = {float(k):g} is below 1.5")
    return Counts(
        input_units=units,
        load_fingers=whole(k * units, "K times the input units"),
        # the PMOS diode has two fingers and carries I_B
        source_fingers=whole(2 * (k + 1 + trim), "2 (K + 1 + trim) source fingers"),
        bias_fingers=mirror,
        # each trim sink carries trim * I_B against I_B / 2 in its one-finger diode
        trim_fingers=whole(2 * trim, "trim sink fingers"),
    )


def nmos(w, l, nf=1):
    return NMOS(sky.Sky130MosParams(w=w * nf, l=l, nf=nf))


def pmos(w, l, nf=1):
    return PMOS(sky.Sky130MosParams(w=w * nf, l=l, nf=nf))


def gain_cell(cell):
    n = counts(cell)
    inp, mir, src = cell["input"], cell["mirror"], cell["source"]
    pair, cload, sense = cell["cmfb_pair"], cell["cmfb_load"], cell["sense"]
    trim_mirror = cell["trim_mirror"]
    try:
        resistor = sky.ress[SENSE_KEYS[float(sense["w"])]]
    except KeyError:
        raise RecordError(f"sense width {sense['w']} is not a res_xhigh_po width") from None

    m = h.Module(name="gain_cell")
    for port in ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "ITAIL", "ILOAD", "IBP", "IBN", "VCM"):
        m.add(h.Port(name=port))
    for net in ("tail", "ltail", "cms", "ctail", "cd1", "cd2", "trimg"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS

    def add(name, device, **conns):
        m.add(device(**conns), name=name)

    # input pair, one instance per common-centroid unit
    for unit in range(n.input_units):
        add(f"m1_{unit}", nmos(inp["w"], inp["l"]), d=m.OUTN, g=m.INP, s=m.tail, b=vss)
        add(f"m2_{unit}", nmos(inp["w"], inp["l"]), d=m.OUTP, g=m.INN, s=m.tail, b=vss)

    # diode loads, K times the input pair
    add("m3", nmos(inp["w"], inp["l"], n.load_fingers), d=m.OUTN, g=m.OUTN, s=m.ltail, b=vss)
    add("m4", nmos(inp["w"], inp["l"], n.load_fingers), d=m.OUTP, g=m.OUTP, s=m.ltail, b=vss)

    # tail sinks
    unit_nf, double_nf = n.bias_fingers, 2 * n.bias_fingers
    add("mdi", nmos(mir["w"], mir["l"], unit_nf), d=m.ITAIL, g=m.ITAIL, s=vss, b=vss)
    add("mti", nmos(mir["w"], mir["l"], double_nf), d=m.tail, g=m.ITAIL, s=vss, b=vss)
    add("mdl", nmos(mir["w"], mir["l"], unit_nf), d=m.ILOAD, g=m.ILOAD, s=vss, b=vss)
    add("mtl", nmos(mir["w"], mir["l"], double_nf), d=m.ltail, g=m.ILOAD, s=vss, b=vss)

    # PMOS sources
    add("mpd", pmos(src["w"], src["l"], 2), d=m.IBP, g=m.IBP, s=vdd, b=vdd)
    add("mpn", pmos(src["w"], src["l"], n.source_fingers), d=m.OUTN, g=m.IBP, s=vdd, b=vdd)
    add("mpp", pmos(src["w"], src["l"], n.source_fingers), d=m.OUTP, g=m.IBP, s=vdd, b=vdd)

    # common-mode sense
    length = sense["l"]
    add("rl1", resistor(sky.Sky130PrecResParams(l=length)), p=m.OUTP, n=m.cms, b=vss)
    add("rl2", resistor(sky.Sky130PrecResParams(l=length)), p=m.OUTN, n=m.cms, b=vss)

    # common-mode feedback on two trim sinks at the outputs
    add("mbn", nmos(mir["w"], mir["l"], unit_nf), d=m.IBN, g=m.IBN, s=vss, b=vss)
    add("mct", nmos(mir["w"], mir["l"], unit_nf), d=m.ctail, g=m.IBN, s=vss, b=vss)
    add("mc1", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.cd1, g=m.cms, s=m.ctail, b=vss)
    add("mc2", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.cd2, g=m.VCM, s=m.ctail, b=vss)
    add("mpc1", pmos(cload["w"], cload["l"]), d=m.cd1, g=m.cd1, s=vdd, b=vdd)
    add("mpc3", pmos(cload["w"], cload["l"]), d=m.cd2, g=m.cd2, s=vdd, b=vdd)
    add("mpc2", pmos(cload["w"], cload["l"]), d=m.trimg, g=m.cd1, s=vdd, b=vdd)
    add("mnd", nmos(trim_mirror["w"], trim_mirror["l"]), d=m.trimg, g=m.trimg, s=vss, b=vss)
    add("mtr1", nmos(trim_mirror["w"], trim_mirror["l"], n.trim_fingers), d=m.OUTN, g=m.trimg, s=vss, b=vss)
    add("mtr2", nmos(trim_mirror["w"], trim_mirror["l"], n.trim_fingers), d=m.OUTP, g=m.trimg, s=vss, b=vss)
    return m


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        return record["gain_cell"]
    except FileNotFoundError:
        raise RecordError(f"{path}: no sizing record") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a sizing record with a gain_cell ({error})") from None


def write(argv, name, build, read):
    """The command line of a generator: RECORD OUTPUT, or a message and a non-zero exit."""
    if len(argv) != 3:
        print(f"usage: {name}.py RECORD OUTPUT", file=sys.stderr)
        return 2
    try:
        module = build(read(argv[1]))
    except (RecordError, KeyError, TypeError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    out = Path(argv[2])
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w") as stream:
        stream.write(f"* generated by generators/{name}.py from {argv[1]}\n")
        h.netlist(module, stream, fmt="spice")
    return 0


def main(argv):
    return write(argv, "gain_cell", gain_cell, read_record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Hdl21 generator of the VGA's bias, controller and top level, from the sizing record.

Runs in .venv-hdl and reads the record as plain JSON. The gain cell is the
subcircuit of generators/gain_cell.py, referenced here by name.
"""

import json
import sys
from fractions import Fraction
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky

from gain_cell import SENSE_KEYS, RecordError, nmos, pmos, whole, write

PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL", "VREF")
CELL_PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "ITAIL", "ILOAD", "IBP", "IBN", "VCM")
CELLS = 3
CONTROL_PORTS = ("VDD", "VSS", "VREF", "VCTRL", "PBIAS", "NBIAS") + tuple(
    f"{line}{n}" for line in ("ITAIL", "ILOAD", "IBP", "IBN") for n in range(1, CELLS + 1))

GainCell = h.ExternalModule(name="gain_cell", port_list=[h.Inout(name=port) for port in CELL_PORTS],
                            desc="generators/gain_cell.py")


def resistor(unit):
    try:
        kind = sky.ress[SENSE_KEYS[float(unit["w"])]]
    except KeyError:
        raise RecordError(f"resistor width {unit['w']} is not a res_xhigh_po width") from None
    return kind(sky.Sky130PrecResParams(l=unit["l"]))


def bias_module(record):
    bias = record["bias"]
    unit, punit, nunit = bias["resistor"], bias["pmos_unit"], bias["nmos_unit"]
    ib_units = whole(Fraction(str(record["gain_cell"]["ib_ua"])) / Fraction(str(bias["unit_ua"])), "I_B in units")
    ladder = whole(bias["ladder_units"], "ladder units")
    tap, middle = whole(bias["tap_units"], "tap units"), whole(bias["mid_units"], "mid units")
    if not 0 < tap < ladder or not 0 < middle < ladder or tap == middle:
        raise RecordError(f"taps {tap} and {middle} do not fit a ladder of {ladder} units")

    m = h.Module(name="vga_bias")
    for port in ("VDD", "VSS", "VREF", "PBIAS", "NBIAS", "VTAP", "VMID"):
        m.add(h.Port(name=port))
    for net in ("rb", "atail", "aload", "aout", "startup"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS

    def add(name, device, **conns):
        m.add(device(**conns), name=name)

    # reference ladder from VREF
    nodes = [vss]
    for index in range(1, ladder):
        if index == tap:
            nodes.append(m.VTAP)
        elif index == middle:
            nodes.append(m.VMID)
        else:
            nodes.append(m.add(h.Signal(name=f"ladder{index}")))
    nodes.append(m.VREF)
    for index in range(ladder):
        add(f"rlad{index}", resistor(unit), p=nodes[index + 1], n=nodes[index], b=vss)

    # R_B, held at the tap by the amplifier and the follower
    for index in range(whole(bias["r_b_parallel"], "R_B units")):
        add(f"rb{index}", resistor(unit), p=m.rb, n=vss, b=vss)
    amp = bias["amp"]
    add("pa1", pmos(amp["pair"]["w"], amp["pair"]["l"], amp["pair"]["fingers"]), d=m.aload, g=m.VTAP, s=m.atail, b=vdd)
    add("pa2", pmos(amp["pair"]["w"], amp["pair"]["l"], amp["pair"]["fingers"]), d=m.aout, g=m.rb, s=m.atail, b=vdd)
    add("na1", nmos(amp["load"]["w"], amp["load"]["l"]), d=m.aload, g=m.aload, s=vss, b=vss)
    add("na2", nmos(amp["load"]["w"], amp["load"]["l"]), d=m.aout, g=m.aload, s=vss, b=vss)
    add("pat", pmos(punit["w"], punit["l"], amp["tail_units"]), d=m.atail, g=m.PBIAS, s=vdd, b=vdd)
    follower = bias["follower"]
    add("mb", nmos(follower["w"], follower["l"], follower["fingers"]), d=m.PBIAS, g=m.aout, s=m.rb, b=vss)
    if amp.get("compensation"):
        cap = amp["compensation"]
        add("cc", sky.caps["MIM_M3"](sky.Sky130MimParams(w=cap["w"], l=cap["l"])), p=m.aout, n=vss)

    # I_B into the PMOS diode, and a copy into the NMOS diode
    add("pbd", pmos(punit["w"], punit["l"], ib_units), d=m.PBIAS, g=m.PBIAS, s=vdd, b=vdd)
    add("pbn", pmos(punit["w"], punit["l"], ib_units), d=m.NBIAS, g=m.PBIAS, s=vdd, b=vdd)
    add("nbd", nmos(nunit["w"], nunit["l"], ib_units), d=m.NBIAS, g=m.NBIAS, s=vss, b=vss)

    # start-up: pulls PBIAS down until NBIAS carries current
    start = bias["startup"]
    add("ps1", pmos(start["pull_up"]["w"], start["pull_up"]["l"]), d=m.startup, g=vss, s=vdd, b=vdd)
    add("ps2", nmos(start["sense"]["w"], start["sense"]["l"]), d=m.startup, g=m.NBIAS, s=vss, b=vss)
    add("ps3", nmos(start["kick"]["w"], start["kick"]["l"]), d=m.PBIAS, g=m.startup, s=vss, b=vss)
    return m, ib_units


def controller_module(record, ib_units):
    bias, control = record["bias"], record["controller"]
    punit = bias["pmos_unit"]
    k = Fraction(str(record["gain_cell"]["k"]))
    centre, half = Fraction(str(control["x_centre"])), Fraction(str(control["x_half"]))
    scale = Fraction(ib_units, 1)

    def fingers(share, what):
        return whole(share * scale, what)

    tail_fingers = fingers(half, "controller half tail")
    input_fixed = fingers(1 + half + centre, "input tail offset")
    load_fixed = fingers(k + half - centre, "load tail share")

    m = h.Module(name="vga_controller")
    ports = ["VDD", "VSS", "VCTRL", "VMID", "PBIAS"] + [f"ITAIL{n}" for n in range(1, CELLS + 1)] + \
        [f"ILOAD{n}" for n in range(1, CELLS + 1)]
    for port in ports:
        m.add(h.Port(name=port))
    for net in ("s1", "s2", "d1", "d2"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS

    def add(name, device, **conns):
        m.add(device(**conns), name=name)

    # degenerated pair: V_MID side carries (x_half - x_centre + x) I_B
    pair, diode = control["pair"], control["diode"]
    add("pt1", pmos(punit["w"], punit["l"], tail_fingers), d=m.s1, g=m.PBIAS, s=vdd, b=vdd)
    add("pt2", pmos(punit["w"], punit["l"], tail_fingers), d=m.s2, g=m.PBIAS, s=vdd, b=vdd)
    series, parallel = whole(control["r_c"]["series"], "R_C series"), whole(control["r_c"]["parallel"], "R_C parallel")
    for branch in range(parallel):
        previous = m.s1
        for index in range(series):
            following = m.s2 if index == series - 1 else m.add(h.Signal(name=f"rc{branch}_{index}"))
            add(f"rc{branch}x{index}", resistor(bias["resistor"]), p=previous, n=following, b=vss)
            previous = following
    add("pc1", pmos(pair["w"], pair["l"], pair["fingers"]), d=m.d1, g=m.VMID, s=m.s1, b=m.s1)
    add("pc2", pmos(pair["w"], pair["l"], pair["fingers"]), d=m.d2, g=m.VCTRL, s=m.s2, b=m.s2)
    add("nd1", nmos(diode["w"], diode["l"], tail_fingers), d=m.d1, g=m.d1, s=vss, b=vss)
    add("nd2", nmos(diode["w"], diode["l"], tail_fingers), d=m.d2, g=m.d2, s=vss, b=vss)

    # each input tail: a fixed share less the VCTRL side; each load tail: its share less the V_MID side
    for n in range(1, CELLS + 1):
        itail, iload = getattr(m, f"ITAIL{n}"), getattr(m, f"ILOAD{n}")
        add(f"pi{n}", pmos(punit["w"], punit["l"], input_fixed), d=itail, g=m.PBIAS, s=vdd, b=vdd)
        add(f"ni{n}", nmos(diode["w"], diode["l"], tail_fingers), d=itail, g=m.d2, s=vss, b=vss)
        add(f"pl{n}", pmos(punit["w"], punit["l"], load_fixed), d=iload, g=m.PBIAS, s=vdd, b=vdd)
        add(f"nl{n}", nmos(diode["w"], diode["l"], tail_fingers), d=iload, g=m.d1, s=vss, b=vss)
    return m


def loop_module(record):
    """The offset loop: a Miller integrator on the outputs and a degenerated pair sinking at cell 1's outputs."""
    bias, loop = record["bias"], record["offset_loop"]
    nunit = bias["nmos_unit"]
    amp, gm = loop["amp"], loop["gm"]

    m = h.Module(name="vga_offset_loop")
    for port in ("VDD", "VSS", "OUTP", "OUTN", "INJP", "INJN", "VCM", "NBIAS"):
        m.add(h.Port(name=port))
    for net in ("ainp", "ainn", "aoutp", "aoutn", "atail", "cmc", "cfold", "gs1", "gs2"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS

    def add(name, device, **conns):
        m.add(device(**conns), name=name)

    # integrator: R from each output into the amplifier, C from its input to the opposite output
    add("rip", resistor(loop["r"]), p=m.OUTP, n=m.ainn, b=vss)
    add("rin", resistor(loop["r"]), p=m.OUTN, n=m.ainp, b=vss)
    cap = loop["c"]
    for index in range(whole(cap["units"], "integrator capacitor units")):
        add(f"cip{index}", sky.caps["MIM_M3"](sky.Sky130MimParams(w=cap["w"], l=cap["l"])), p=m.ainn, n=m.aoutp)
        add(f"cin{index}", sky.caps["MIM_M3"](sky.Sky130MimParams(w=cap["w"], l=cap["l"])), p=m.ainp, n=m.aoutn)

    # amplifier: NMOS pair on PMOS loads that its common-mode feedback steers
    pair, load = amp["pair"], amp["load"]
    add("ma1", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.aoutn, g=m.ainp, s=m.atail, b=vss)
    add("ma2", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.aoutp, g=m.ainn, s=m.atail, b=vss)
    add("mat", nmos(nunit["w"], nunit["l"], amp["tail_units"]), d=m.atail, g=m.NBIAS, s=vss, b=vss)
    ratio = whole(amp["load_ratio"], "load ratio")
    add("mal1", pmos(load["w"], load["l"], ratio * load["fingers"]), d=m.aoutn, g=m.cmc, s=vdd, b=vdd)
    add("mal2", pmos(load["w"], load["l"], ratio * load["fingers"]), d=m.aoutp, g=m.cmc, s=vdd, b=vdd)

    # common-mode feedback: each output against V_CM in a pair of its own, so nothing loads the outputs;
    # the V_CM sides' diode sets the loads, and a high output common mode cuts them back
    cmfb = amp["cmfb_pair"]
    for side, output in (("p", m.aoutp), ("n", m.aoutn)):
        tail = m.add(h.Signal(name=f"ctail{side}"))
        add(f"mcs{side}", nmos(cmfb["w"], cmfb["l"]), d=m.cfold, g=output, s=tail, b=vss)
        add(f"mcr{side}", nmos(cmfb["w"], cmfb["l"]), d=m.cmc, g=m.VCM, s=tail, b=vss)
        add(f"mct{side}", nmos(nunit["w"], nunit["l"], amp["cmfb_tail_units"]), d=tail, g=m.NBIAS, s=vss, b=vss)
    add("mcd", pmos(load["w"], load["l"], load["fingers"]), d=m.cmc, g=m.cmc, s=vdd, b=vdd)
    add("mcf", pmos(load["w"], load["l"], load["fingers"]), d=m.cfold, g=m.cfold, s=vdd, b=vdd)

    # transconductor: a rise of OUTP over OUTN sinks more from cell 1's positive output
    pair = gm["pair"]
    add("mg1", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.INJP, g=m.aoutn, s=m.gs1, b=vss)
    add("mg2", nmos(pair["w"], pair["l"], pair["fingers"]), d=m.INJN, g=m.aoutp, s=m.gs2, b=vss)
    add("mgt1", nmos(nunit["w"], nunit["l"], gm["tail_units"]), d=m.gs1, g=m.NBIAS, s=vss, b=vss)
    add("mgt2", nmos(nunit["w"], nunit["l"], gm["tail_units"]), d=m.gs2, g=m.NBIAS, s=vss, b=vss)
    previous = m.gs1
    count = whole(gm["degeneration_units"], "degeneration units")
    for index in range(count):
        following = m.gs2 if index == count - 1 else m.add(h.Signal(name=f"rd{index}"))
        add(f"rd{index}x", resistor(bias["resistor"]), p=previous, n=following, b=vss)
        previous = following
    return m


def control_module(record):
    """The bias and the controller as one cell, with the per-cell copies of I_B from PBIAS and NBIAS."""
    bias_cell, ib_units = bias_module(record)
    controller = controller_module(record, ib_units)
    punit, nunit = record["bias"]["pmos_unit"], record["bias"]["nmos_unit"]

    m = h.Module(name="vga_control")
    for port in CONTROL_PORTS:
        m.add(h.Port(name=port))
    for net in ("vtap", "vmid"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS
    m.add(bias_cell(VDD=vdd, VSS=vss, VREF=m.VREF, PBIAS=m.PBIAS, NBIAS=m.NBIAS, VTAP=m.vtap, VMID=m.vmid),
          name="xbias")
    m.add(controller(VDD=vdd, VSS=vss, VCTRL=m.VCTRL, VMID=m.vmid, PBIAS=m.PBIAS,
                     **{f"ITAIL{n}": getattr(m, f"ITAIL{n}") for n in range(1, CELLS + 1)},
                     **{f"ILOAD{n}": getattr(m, f"ILOAD{n}") for n in range(1, CELLS + 1)}), name="xcontroller")
    for n in range(1, CELLS + 1):
        m.add(pmos(punit["w"], punit["l"], ib_units)(d=getattr(m, f"IBN{n}"), g=m.PBIAS, s=vdd, b=vdd),
              name=f"pbn{n}")
        m.add(nmos(nunit["w"], nunit["l"], ib_units)(d=getattr(m, f"IBP{n}"), g=m.NBIAS, s=vss, b=vss),
              name=f"nbp{n}")
    return m


def vga_module(record):
    control = control_module(record)

    m = h.Module(name="vga")
    for port in PORTS:
        m.add(h.Port(name=port))
    for net in ("pbias", "nbias"):
        m.add(h.Signal(name=net))
    vdd, vss = m.VDD, m.VSS
    lines = {}
    for n in range(1, CELLS + 1):
        for name in (f"itail{n}", f"iload{n}", f"ibp{n}", f"ibn{n}"):
            lines[name] = m.add(h.Signal(name=name))
    m.add(control(VDD=vdd, VSS=vss, VREF=m.VREF, VCTRL=m.VCTRL, PBIAS=m.pbias, NBIAS=m.nbias,
                  **{name.upper(): net for name, net in lines.items()}), name="xcontrol")

    inputs = (m.INP, m.INN)
    for n in range(1, CELLS + 1):
        if n == CELLS:
            outputs = (m.OUTP, m.OUTN)
        else:
            outputs = (m.add(h.Signal(name=f"out{n}p")), m.add(h.Signal(name=f"out{n}n")))
        m.add(GainCell()(VDD=vdd, VSS=vss, INP=inputs[0], INN=inputs[1], OUTP=outputs[0], OUTN=outputs[1],
                       ITAIL=lines[f"itail{n}"], ILOAD=lines[f"iload{n}"], IBP=lines[f"ibp{n}"],
                       IBN=lines[f"ibn{n}"], VCM=m.VREF), name=f"xcell{n}")
        inputs = outputs

    # the offset loop senses the outputs and injects at the outputs of cell 1
    if "offset_loop" in record:
        m.add(loop_module(record)(VDD=vdd, VSS=vss, OUTP=m.OUTP, OUTN=m.OUTN, INJP=m.out1p, INJN=m.out1n,
                                  VCM=m.VREF, NBIAS=m.nbias), name="xloop")
    return m


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
        for key in ("gain_cell", "bias", "controller"):
            record[key]
        return record
    except FileNotFoundError:
        raise RecordError(f"{path}: no sizing record") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RecordError(f"{path}: not a sizing record with bias and controller ({error})") from None


def main(argv):
    return write(argv, "vga", vga_module, read_record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))

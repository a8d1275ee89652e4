"""Table models of the VGA's cells."""

import math
from dataclasses import dataclass
from fractions import Fraction

from .lookup import SquareLaw, TableError

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"


@dataclass
class Device:
    """One device at its bias: widths in um, currents in A, voltages in V, capacitances in F."""
    name: str
    width: float
    length: float
    fingers: int
    vgs: float
    vds: float
    vsb: float
    current: float
    gm: float
    gds: float
    vdsat: float
    cgg: float
    cgd: float
    cdd: float
    cdg: float

    @property
    def margin(self):
        return self.vds - self.vdsat


@dataclass
class StagePoint:
    x: float
    gain_db: float
    square_law_db: float
    pole_hz: float
    loaded_pole_hz: float
    conductance: float
    capacitance: float
    devices: dict


def drain_share(fingers):
    """Drain diffusion of an nf-finger device over that of nf separate fingers."""
    return ((fingers + 1) // 2) / fingers


def bias(table, name, width, length, fingers, current, vds, vsb=0.0):
    """A device of given total width carrying current, looked up at its density."""
    point = table.at_current_density(length, current / width, vds, vsb)
    return device(name, point, width, length, fingers, vds, vsb)


def device(name, point, width, length, fingers, vds, vsb):
    values = point.scaled(width)
    junction = values["cdb"] * (1 - drain_share(fingers))
    return Device(name=name, width=width, length=length, fingers=fingers, vgs=point.vgs, vds=vds, vsb=vsb,
                  current=values["id"], gm=values["gm"], gds=values["gds"], vdsat=point.vdsat,
                  cgg=values["cgg"], cgd=values["cgd"], cdd=values["cdd"] - junction, cdg=values["cdg"])


def diode(table, name, width, length, fingers, current, vsb=0.0):
    """A diode-connected device: VDS equals VGS."""
    vgs = 0.7
    for _ in range(50):
        point = table.at_current_density(length, current / width, vgs, vsb)
        if abs(point.vgs - vgs) < 1e-6:
            break
        vgs = point.vgs
    return device(name, point, width, length, fingers, point.vgs, vsb)


def copy(table, name, width, length, fingers, vgs, vds, vsb=0.0):
    """A mirror output at the gate voltage of its diode."""
    return device(name, table.at_vgs(length, vgs, vds, vsb), width, length, fingers, vds, vsb)


class GainCell:
    """The folded source-coupled pair with diode loads, at one corner, from the tables.

    The input and output common modes are both V_CM, as in a chain of cells, and the
    common-mode feedback is taken to hold the outputs there.
    """

    def __init__(self, record, tables, corner):
        self.cell = record["gain_cell"]
        self.vcm = record["vcm"]
        self.corner = corner
        self.nmos = tables.mos(NMOS, corner.process, corner.temp)
        self.pmos = tables.mos(PMOS, corner.process, corner.temp)
        sense = self.cell["sense"]
        self.r_load = tables.resistor(corner.res).ohms(sense["w"], sense["l"], corner.temp, self.vcm)

        cell = self.cell
        k, units = Fraction(str(cell["k"])), int(cell["input"]["units"])
        self.k = float(k)
        self.ib = cell["ib_ua"] * 1e-6
        self.trim = cell["trim"]
        self.input_fingers = units
        self.load_fingers = int(k * units)
        self.source_fingers = int(2 * (k + 1 + Fraction(str(cell["trim"]))))
        self.trim_fingers = int(2 * Fraction(str(cell["trim"])))
        self.mirror_fingers = int(cell["mirror"]["fingers"])

    def _tail(self, name, current, vds):
        mirror = self.cell["mirror"]
        unit = self.mirror_fingers
        reference = diode(self.nmos, name + "_diode", mirror["w"] * unit, mirror["l"], unit, current)
        return reference, copy(self.nmos, name, mirror["w"] * 2 * unit, mirror["l"], 2 * unit,
                               reference.vgs, vds)

    def operating_point(self, x):
        if not -1 < x < self.k:
            raise ValueError(f"x = {x} lies outside (-1, K = {self.k:g})")
        cell, vcm, vdd = self.cell, self.vcm, self.corner.vdd
        inp, src, trim = cell["input"], cell["source"], cell["trim_mirror"]
        width_in = inp["w"] * self.input_fingers
        width_load = inp["w"] * self.load_fingers

        # input pair on its tail mirror
        vgs1, tail_current = 0.8, 2 * (1 + x) * self.ib
        for _ in range(50):
            tail_node = vcm - vgs1
            if tail_node <= 0:
                raise TableError(f"x = {x}: no headroom for the input tail at {self.corner.name}")
            tail_diode, tail = self._tail("tail", (1 + x) * self.ib, tail_node)
            m1 = bias(self.nmos, "m1", width_in, inp["l"], 1, tail.current / 2, vcm - tail_node, tail_node)
            if abs(m1.vgs - vgs1) < 1e-6:
                break
            vgs1 = m1.vgs

        # diode loads on theirs
        vgs3 = 0.8
        for _ in range(50):
            load_node = vcm - vgs3
            if load_node <= 0:
                raise TableError(f"x = {x}: no headroom for the load tail at {self.corner.name}")
            load_diode, load_tail = self._tail("load_tail", (self.k - x) * self.ib, load_node)
            m3 = bias(self.nmos, "m3", width_load, inp["l"], self.load_fingers, load_tail.current / 2,
                      vgs3, load_node)
            m3.vds = m3.vgs
            if abs(m3.vgs - vgs3) < 1e-6:
                break
            vgs3 = m3.vgs

        # PMOS sources from their diode, trim sinks take the rest
        source_diode = diode(self.pmos, "source_diode", src["w"] * 2, src["l"], 2, self.ib)
        source = copy(self.pmos, "source", src["w"] * self.source_fingers, src["l"], self.source_fingers,
                      source_diode.vgs, vdd - vcm)
        trim_current = source.current - m1.current - m3.current
        if trim_current <= 0:
            raise TableError(f"x = {x}: the PMOS sources do not cover the pair and the loads at "
                             f"{self.corner.name}")
        sink = bias(self.nmos, "trim_sink", trim["w"] * self.trim_fingers, trim["l"], self.trim_fingers,
                    trim_current, vcm)
        devices = [tail_diode, tail, m1, load_diode, load_tail, m3, source_diode, source, sink]
        return {part.name: part for part in devices}

    def at(self, x, square_law=None):
        """Stage gain at low frequency, its output pole alone and loaded by the next cell."""
        parts = self.operating_point(x)
        m1, m3, source, sink = parts["m1"], parts["m3"], parts["source"], parts["trim_sink"]
        others = m3.gds + m1.gds + source.gds + sink.gds + 1 / self.r_load
        conductance = m3.gm + others
        gain = m1.gm / conductance

        # output node: M1's drain, the M3 diode, the source and the trim sink
        diode_node = m3.cgg + m3.cdd - m3.cgd - m3.cdg
        capacitance = m1.cdd + diode_node + source.cdd + sink.cdd
        next_input = m1.cgg + gain * m1.cgd

        if square_law is None:
            square_law_db = math.nan
        else:
            law_in, law_load = square_law
            gm1 = law_in.gm(m1.width, m1.current)
            gm3 = law_load.gm(m3.width, m3.current)
            square_law_db = 20 * math.log10(gm1 / (gm3 + others))
        return StagePoint(
            x=x, gain_db=20 * math.log10(gain), square_law_db=square_law_db,
            pole_hz=conductance / (2 * math.pi * capacitance),
            loaded_pole_hz=conductance / (2 * math.pi * (capacitance + next_input)),
            conductance=conductance, capacitance=capacitance, devices=parts)


__all__ = ["Corner", "Device", "GainCell", "SquareLaw", "StagePoint"]

"""Table models of the VGA's cells."""

import math

import numpy as np
from dataclasses import dataclass, replace
from fractions import Fraction

from .lookup import SquareLaw, TableError, as_rows

NMOS = "nfet_01v8"
PMOS = "pfet_01v8"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"
    cap: str = "nom"


@dataclass
class Device:
    """One device at its bias: widths in um, currents in A, voltages in V, capacitances in F.

    The bias fields hold one value per point, as arrays, until row() takes one point out.
    """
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

    def row(self, index):
        return replace(self, **{name: float(getattr(self, name)[index]) for name in BIAS_FIELDS})


BIAS_FIELDS = ("vgs", "vds", "vsb", "current", "gm", "gds", "vdsat", "cgg", "cgd", "cdd", "cdg")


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

    def row(self, index):
        values = {name: float(getattr(self, name)[index])
                  for name in ("x", "gain_db", "square_law_db", "pole_hz", "loaded_pole_hz", "conductance",
                               "capacitance")}
        return StagePoint(devices={name: part.row(index) for name, part in self.devices.items()}, **values)


def drain_share(fingers):
    """Drain diffusion of an nf-finger device over that of nf separate fingers."""
    return ((fingers + 1) // 2) / fingers


def bias(table, name, width, length, fingers, current, vds, vsb=0.0):
    """A device of given total width carrying current, looked up at its density."""
    point = table.at_current_densities(length, as_rows(current) / width, vds, vsb)
    return device(name, point, width, length, fingers, vds, vsb)


def device(name, point, width, length, fingers, vds, vsb):
    values = point.scaled(width)
    junction = values["cdb"] * (1 - drain_share(fingers))
    shape = np.shape(point.vgs)
    return Device(name=name, width=width, length=length, fingers=fingers, vgs=point.vgs,
                  vds=np.broadcast_to(np.asarray(vds, dtype=float), shape),
                  vsb=np.broadcast_to(np.asarray(vsb, dtype=float), shape),
                  current=values["id"], gm=values["gm"], gds=values["gds"], vdsat=point.vdsat,
                  cgg=values["cgg"], cgd=values["cgd"], cdd=values["cdd"] - junction, cdg=values["cdg"])


def diode(table, name, width, length, fingers, current, vsb=0.0):
    """Diode-connected devices, VDS equal to VGS, one per current."""
    density = as_rows(current) / width
    vgs = np.full(density.shape, 0.7)
    for _ in range(50):
        found = table.gate_voltages_at_densities(length, density, vgs, vsb)
        settled = np.abs(found - vgs) < 1e-6
        if settled.all():
            break
        vgs = np.where(settled, vgs, found)
    point = table.at_current_densities(length, density, vgs, vsb)
    return device(name, point, width, length, fingers, point.vgs, vsb)


def copy(table, name, width, length, fingers, vgs, vds, vsb=0.0):
    """Mirror outputs at the gate voltage of their diode."""
    return device(name, table.at_gate_voltages(length, vgs, vds, vsb), width, length, fingers, vds, vsb)


class GainCell:
    """The folded source-coupled pair with diode loads, at one corner, from the tables.

    The input and output common modes are both V_CM, as in a chain of cells, and the
    common-mode feedback is taken to hold the outputs there. Every point of a curve is
    solved at once, in arrays.
    """

    def __init__(self, record, tables, corner):
        self.cell = record["gain_cell"]
        self.vcm = record["vcm"]
        self.corner = corner
        self.nmos = tables.mos(NMOS, corner.process, corner.temp)
        self.pmos = tables.mos(PMOS, corner.process, corner.temp)
        sense = self.cell["sense"]
        self.r_load = tables.resistor(corner.res, corner.temp).ohms(sense["w"], sense["l"], corner.temp, self.vcm)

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

    def _on_tail(self, xs, label, name, current, pair, units, fingers, diode_load):
        """Pairs on their tail mirrors, with the source node where half the tail current and the VGS agree.

        pair names one side of the pair, units input devices wide and drawn with fingers fingers; a diode
        load has VDS = VGS.
        """
        mirror, unit, inp = self.cell["mirror"], self.mirror_fingers, self.cell["input"]
        reference = diode(self.nmos, name + "_diode", mirror["w"] * unit, mirror["l"], unit, current)
        tail_width, width = mirror["w"] * 2 * unit, inp["w"] * units
        vgs = np.full(len(xs), 0.8)
        for _ in range(50):
            node = self.vcm - vgs
            if np.any(node <= 0):
                raise TableError(f"x = {xs[np.argmax(node <= 0)]:g}: no headroom for the {label} at "
                                 f"{self.corner.name}")
            tail = self.nmos.currents_at_gate_voltages(mirror["l"], reference.vgs, node) * tail_width
            found = self.nmos.gate_voltages_at_densities(inp["l"], tail / 2 / width, vgs, node)
            settled = np.abs(found - vgs) < 1e-6
            if settled.all():
                break
            vgs = np.where(settled, vgs, found)
        else:
            raise TableError(f"x = {xs[np.argmin(settled)]:g}: the {label}'s source node does not settle in 50 "
                             f"steps at {self.corner.name}")
        tail = copy(self.nmos, name, tail_width, mirror["l"], 2 * unit, reference.vgs, node)
        side = bias(self.nmos, pair, width, inp["l"], fingers, tail.current / 2, vgs, node)
        if diode_load:
            side.vds = side.vgs
        return reference, tail, side

    def operating_points(self, xs, itail=None, iload=None, ib=None):
        """Every device at each x, or at the given currents into ITAIL and ILOAD and the given I_B."""
        xs = as_rows(xs)
        if itail is None and not np.all((-1 < xs) & (xs < self.k)):
            raise ValueError(f"x = {xs[~((-1 < xs) & (xs < self.k))][0]:g} lies outside (-1, K = {self.k:g})")
        ib = self.ib if ib is None else ib
        itail = (1 + xs) * ib if itail is None else as_rows(itail)
        iload = (self.k - xs) * ib if iload is None else as_rows(iload)
        if np.any(itail <= 0) or np.any(iload <= 0):
            row = np.argmax((itail <= 0) | (iload <= 0))
            raise TableError(f"no current into a tail ({itail[row]:.3g} A, {iload[row]:.3g} A) at "
                             f"{self.corner.name}")
        cell, vcm, vdd = self.cell, self.vcm, self.corner.vdd
        src, trim = cell["source"], cell["trim_mirror"]

        # input pair on its tail mirror, diode loads on theirs; the input units are separate single-finger
        # devices, the loads one device of many fingers
        tail_diode, tail, m1 = self._on_tail(xs, "input tail", "tail", itail, "m1", self.input_fingers, 1, False)
        load_diode, load_tail, m3 = self._on_tail(xs, "load tail", "load_tail", iload, "m3", self.load_fingers,
                                                  self.load_fingers, True)

        # PMOS sources from their diode, trim sinks take the rest
        source_diode = diode(self.pmos, "source_diode", src["w"] * 2, src["l"], 2, np.full(len(xs), ib))
        source = copy(self.pmos, "source", src["w"] * self.source_fingers, src["l"], self.source_fingers,
                      source_diode.vgs, vdd - vcm)
        trim_current = source.current - m1.current - m3.current
        if np.any(trim_current <= 0):
            raise TableError(f"x = {xs[np.argmax(trim_current <= 0)]:g}: the PMOS sources do not cover the pair "
                             f"and the loads at {self.corner.name}")
        sink = bias(self.nmos, "trim_sink", trim["w"] * self.trim_fingers, trim["l"], self.trim_fingers,
                    trim_current, vcm)
        devices = [tail_diode, tail, m1, load_diode, load_tail, m3, source_diode, source, sink]
        return {part.name: part for part in devices}

    def operating_point(self, x, itail=None, iload=None, ib=None):
        """Every device at one x, or at the given currents, as floats."""
        parts = self.operating_points(x, itail, iload, ib)
        return {name: part.row(0) for name, part in parts.items()}

    def points(self, xs, square_law=None, **currents):
        """Stage gain at low frequency, its output pole alone and loaded by the next cell, at each x."""
        xs = as_rows(xs)
        parts = self.operating_points(xs, **currents)
        m1, m3, source, sink = parts["m1"], parts["m3"], parts["source"], parts["trim_sink"]
        others = m3.gds + m1.gds + source.gds + sink.gds + 1 / self.r_load
        conductance = m3.gm + others
        gain = m1.gm / conductance

        # output node: M1's drain, the M3 diode, the source and the trim sink
        diode_node = m3.cgg + m3.cdd - m3.cgd - m3.cdg
        capacitance = m1.cdd + diode_node + source.cdd + sink.cdd
        next_input = m1.cgg + gain * m1.cgd

        if square_law is None:
            square_law_db = np.full(len(xs), math.nan)
        else:
            law_in, law_load = square_law
            gm1 = law_in.gm(m1.width, m1.current)
            gm3 = law_load.gm(m3.width, m3.current)
            square_law_db = 20 * np.log10(gm1 / (gm3 + others))
        return StagePoint(
            x=xs, gain_db=20 * np.log10(gain), square_law_db=square_law_db,
            pole_hz=conductance / (2 * math.pi * capacitance),
            loaded_pole_hz=conductance / (2 * math.pi * (capacitance + next_input)),
            conductance=conductance, capacitance=capacitance, devices=parts)

    def at(self, x, square_law=None, **currents):
        """points() at one x, as floats."""
        return self.points(x, square_law, **currents).row(0)


__all__ = ["Corner", "Device", "GainCell", "SquareLaw", "StagePoint"]


class Controller:
    """The V-to-I bias and the degenerated controller pair at one corner, from the tables.

    The bias amplifier is taken as ideal, so I_B is the ladder's tap over R_B. The pair is
    solved for the current in R_C, and each cell's input and load currents are the fixed
    PMOS shares less the copies of the two sides.
    """

    SOURCE_VSD = 1.15
    VSD_GRID = (0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3)

    def __init__(self, record, tables, corner):
        self.record, self.corner = record, corner
        bias, control = record["bias"], record["controller"]
        self.nmos = tables.mos(NMOS, corner.process, corner.temp)
        self.pmos = tables.mos(PMOS, corner.process, corner.temp)
        resistors = tables.resistor(corner.res, corner.temp)
        unit = bias["resistor"]
        tap = bias["tap_units"] / bias["ladder_units"] * record["vref"]
        self.v_mid = bias["mid_units"] / bias["ladder_units"] * record["vref"]
        r_b = resistors.ohms(unit["w"], unit["l"], corner.temp, tap / 2) / bias["r_b_parallel"]
        self.ib = tap / r_b
        self.units_per_ib = round(record["gain_cell"]["ib_ua"] / bias["unit_ua"])
        self.r_c = resistors.ohms(unit["w"], unit["l"], corner.temp, 1.3) * control["r_c"]["series"] \
            / control["r_c"]["parallel"]
        k = Fraction(str(record["gain_cell"]["k"]))
        centre, half = Fraction(str(control["x_centre"])), Fraction(str(control["x_half"]))
        self.punit, self.pair, self.diode = bias["pmos_unit"], control["pair"], control["diode"]
        self.tail_fingers = int(half * self.units_per_ib)
        self.input_fingers = int((1 + half + centre) * self.units_per_ib)
        self.load_fingers = int((k + half - centre) * self.units_per_ib)
        reference = diode(self.pmos, "pbias", self.punit["w"] * self.units_per_ib, self.punit["l"],
                          self.units_per_ib, self.ib)
        self.pbias_vsg = float(reference.vgs[0])
        self.tail = float(self._share(self.tail_fingers, 0.3)[0])
        self.mirror = record["gain_cell"]["mirror"]
        self._grid()

    def _share(self, fingers, vsd):
        width = self.punit["w"] * fingers
        return self.pmos.currents_at_gate_voltages(self.punit["l"], self.pbias_vsg, vsd) * width

    def _vsg(self, densities, vsd):
        """VSG of a pair device; below the table's gm/ID branch, the branch's first slope carries on."""
        start = self.pmos.at_gm_id(self.pair["l"], self.pmos.gm_id_range(self.pair["l"], vsd)[1], vsd)
        # the leakage floor of the table rises with VSD and temperature
        below = densities < start.id
        vsg = np.empty(len(densities))
        vsg[below] = start.vgs + np.log(densities[below] / start.id) / start.gm_id
        if not below.all():
            vsg[~below] = self.pmos.at_current_densities(self.pair["l"], densities[~below], vsd).vgs
        return vsg

    def _grid(self):
        """VSG of a pair device against current and VSD, and VGS of its drain diode against current."""
        width = self.pair["w"] * self.pair["fingers"]
        self.currents_grid = np.geomspace(2e-3 * self.ib, 2.05 * self.tail, 48)
        self.log_currents = np.log(self.currents_grid)
        self.vsd_grid = np.array([vsd for vsd in self.VSD_GRID if self.pmos.vds[0] <= vsd <= self.pmos.vds[-1]])
        self.vsg = np.stack([self._vsg(self.currents_grid / width, vsd) for vsd in self.vsd_grid], axis=1)
        fingers = self.tail_fingers
        self.drain = diode(self.nmos, "d", self.diode["w"] * fingers, self.diode["l"], fingers,
                           self.currents_grid).vgs

    def _source(self, gate, current):
        where = np.log(np.minimum(np.maximum(current, self.currents_grid[0]), self.currents_grid[-1]))
        drain, column = self._at_current(where)

        # VSG is piecewise linear in VSD, so VSD = gate - drain + VSG(VSD) is solved on each segment, and on
        # the flat ends outside the grid; VSG changes far slower than VSD, so one segment holds the root
        grid, offset = self.vsd_grid, gate - drain
        slope = np.diff(column, axis=1) / np.diff(grid)
        vsd = (offset[:, None] + column[:, :-1] - slope * grid[:-1]) / (1 - slope)
        inside = (grid[:-1] <= vsd) & (vsd <= grid[1:])
        below, above = offset + column[:, 0], offset + column[:, -1]
        found = np.where(inside.any(axis=1), vsd[np.arange(len(vsd)), np.argmax(inside, axis=1)],
                         np.where(below < grid[0], below, above))
        return drain + found

    def _at_current(self, where):
        """The drain diode's VGS and the pair's VSG at every VSD of the grid, at log currents inside the grid."""
        grid = self.log_currents
        high = np.minimum(np.maximum(np.searchsorted(grid, where, side="right"), 1), len(grid) - 1)
        low = high - 1
        fraction = (where - grid[low]) / (grid[high] - grid[low])
        drain = self.drain[low] + fraction * (self.drain[high] - self.drain[low])
        column = self.vsg[low] + fraction[:, None] * (self.vsg[high] - self.vsg[low])
        return drain, column

    def _node(self, current):
        """The gate of a cell's tail diode, which the share and the copy drive."""
        fingers = int(self.mirror["fingers"])
        return diode(self.nmos, "tail", self.mirror["w"] * fingers, self.mirror["l"], fingers, current).vgs

    def currents(self, vctrl):
        """currents_at() at one control voltage, as floats."""
        return {name: float(np.asarray(value).flat[0]) for name, value in self.currents_at(vctrl).items()}

    def currents_at(self, vctrls):
        """I_B and the currents into one cell's ITAIL and ILOAD diodes at each control voltage."""
        vctrl = as_rows(vctrls)
        tails = [np.full(len(vctrl), self.tail)] * 2
        for _ in range(3):
            mid_tail, control_tail = tails

            def mismatch(shift):
                # shift flows from the V_MID side's source to the VCTRL side's source through R_C
                return (self._source(self.v_mid, mid_tail - shift)
                        - self._source(vctrl, control_tail + shift)) / self.r_c - shift

            low, high = -control_tail * (1 - 1e-4), mid_tail * (1 - 1e-4)
            low_end, high_end = mismatch(low) < 0, mismatch(high) > 0
            bottom, top = low, high
            for _ in range(40):
                middle = 0.5 * (bottom + top)
                above = mismatch(middle) > 0
                bottom, top = np.where(above, middle, bottom), np.where(above, top, middle)
            shift = np.where(low_end, low, np.where(high_end, high, 0.5 * (bottom + top)))
            mid_current, control_current = mid_tail - shift, control_tail + shift
            sources = (self._source(self.v_mid, mid_current), self._source(vctrl, control_current))
            tails = [self._share(self.tail_fingers, np.maximum(self.corner.vdd - source, 0.0)) for source in sources]
        margins = self._margins(sources, (mid_current, control_current))

        result = {"ib": self.ib}
        fingers = self.tail_fingers
        width = self.diode["w"] * fingers
        for name, share_fingers, side in (("itail", self.input_fingers, control_current),
                                          ("iload", self.load_fingers, mid_current)):
            # the copy of one pair side, whose drain sits at the cell's tail diode
            reference = diode(self.nmos, "d", width, self.diode["l"], fingers, np.maximum(side, 1e-3 * self.ib))
            node = np.full(len(vctrl), 0.65)
            current = np.zeros(len(vctrl))
            running = np.ones(len(vctrl), dtype=bool)
            for _ in range(6):
                copied = self.nmos.currents_at_gate_voltages(self.diode["l"], reference.vgs, node) * width
                current = np.where(running, self._share(share_fingers, self.corner.vdd - node) - copied, current)
                running &= current > 0
                if not running.any():
                    break
                node[running] = self._node(current[running])
            result[name] = current
        result["x"] = result["itail"] / self.ib - 1
        result["margin"] = margins
        return result

    def _margins(self, sources, currents):
        """Smallest VDS - VDSAT of the pair and of its tails, in V."""
        width = self.pair["w"] * self.pair["fingers"]
        found = []
        for source, current in zip(sources, currents):
            current = np.maximum(current, 2e-3 * self.ib)
            drain = np.interp(np.log(current), self.log_currents, self.drain)
            vsd = np.maximum(source - drain, 0.0)
            # a side whose current lies outside the table has no pair margin
            inside = self.pmos.covers_densities(self.pair["l"], current / width, vsd)
            pair = np.full(len(current), np.nan)
            if inside.any():
                pair[inside] = vsd[inside] - self.pmos.at_current_densities(
                    self.pair["l"], current[inside] / width, vsd[inside]).vdsat
            found.append(pair)
            tail = copy(self.pmos, "tail", self.punit["w"] * self.tail_fingers, self.punit["l"], self.tail_fingers,
                        self.pbias_vsg, np.maximum(self.corner.vdd - source, 0.0))
            found.append(tail.margin)
        return np.fmin.reduce(found)


def vga_gain_db(record, tables, corner, vctrls, cells=3):
    """The three-cell gain at 1 MHz against VCTRL, from the controller and the gain cell models."""
    currents = Controller(record, tables, corner).currents_at(vctrls)
    point = GainCell(record, tables, corner).points(currents["x"], itail=currents["itail"], iload=currents["iload"],
                                                    ib=currents["ib"])
    return [(vctrl, cells * float(gain), float(x)) for vctrl, gain, x in zip(vctrls, point.gain_db, currents["x"])]


# cap_mim_m3_1 at tt: 1.818 pF for 30 um by 30 um in an .ac run of the kit's model
MIM_F_PER_UM2 = 2.02e-15


def loop_highpass(record, tables, corner, vctrl):
    """f_hp = f_int A_total gm_fb / gm1 of the built offset loop at one control voltage, with its parts."""
    loop, bias = record["offset_loop"], record["bias"]
    resistors = tables.resistor(corner.res, corner.temp)
    resistance = resistors.ohms(loop["r"]["w"], loop["r"]["l"], corner.temp, record["vcm"])
    capacitance = loop["c"]["units"] * loop["c"]["w"] * loop["c"]["l"] * MIM_F_PER_UM2
    f_int = 1 / (2 * math.pi * resistance * capacitance)

    control = Controller(record, tables, corner)
    currents = control.currents(vctrl)
    point = GainCell(record, tables, corner).at(currents["x"], itail=currents["itail"], iload=currents["iload"],
                                                ib=currents["ib"])
    a_total = 10 ** (3 * point.gain_db / 20)
    gm1 = point.devices["m1"].gm

    # each side of the transconductor sinks its tail, and the pair's sources sit near 0.33 V
    gm_stage, pair = loop["gm"], loop["gm"]["pair"]
    width = pair["w"] * pair["fingers"]
    tail = gm_stage["tail_units"] * control.ib / control.units_per_ib
    nmos = tables.mos(NMOS, corner.process, corner.temp)
    gm_pair = nmos.at_current_density(pair["l"], tail / width, 0.85, 0.33).gm * width
    unit = bias["resistor"]
    degeneration = gm_stage["degeneration_units"] * resistors.ohms(unit["w"], unit["l"], corner.temp, 0.33)
    gm_fb = 2 / (degeneration + 2 / gm_pair)
    return {"f_int": f_int, "a_total": a_total, "gm1": gm1, "gm_fb": gm_fb, "f_hp": f_int * a_total * gm_fb / gm1}

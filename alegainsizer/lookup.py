"""Lookups in the device tables by gm/ID and length, and the square law fitted to the same data."""

import zipfile
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from .tables import QUANTITIES, RESISTOR, RESISTOR_WIDTHS, TEMPS, TableError, add, check_temp, table_name

MOS_KEYS = ("device", "corner", "temp", "width_um", "lengths_um", "vgs", "vds", "vsb") + QUANTITIES
RESISTOR_KEYS = ("device", "corner", "widths_um", "lengths_um", "temps", "vcm", "resistance")

# below this current density the gm/ID curve is leakage, not the device
FLOOR_A_PER_UM = 1e-12
# quantities that span decades along VGS, interpolated in log
LOGARITHMIC = ("id", "gm", "gds", "gmb")


@dataclass(frozen=True)
class OperatingPoint:
    """One bias of a device, per um of width except vgs, gm_id, vth and vdsat."""
    vgs: float
    gm_id: float
    id: float
    gm: float
    gds: float
    gmb: float
    vth: float
    vdsat: float
    cgg: float
    cgd: float
    cgs: float
    cdd: float
    cdg: float
    cdb: float
    csb: float

    def scaled(self, width_um):
        """The same bias for a device of the given total width."""
        per_width = {"vgs", "gm_id", "vth", "vdsat"}
        return {field.name: getattr(self, field.name) * (1 if field.name in per_width else width_um)
                for field in fields(self)}


def read(path, keys):
    path = Path(path)
    try:
        with np.load(path, allow_pickle=False) as data:
            missing = [key for key in keys if key not in data.files]
            if missing:
                raise TableError(f"{path}: not a device table, {', '.join(missing)} missing")
            return {key: data[key] for key in data.files}
    except FileNotFoundError:
        raise TableError(f"{path}: no table; run `make tables` first") from None
    except (zipfile.BadZipFile, ValueError, OSError, EOFError) as error:
        raise TableError(f"{path}: not a readable table ({error})") from None


class MosTable:
    def __init__(self, path):
        data = read(path, MOS_KEYS)
        self.path = Path(path)
        self.device = str(data["device"])
        self.corner = str(data["corner"])
        self.temp = float(data["temp"])
        self.width_um = float(data["width_um"])
        self.lengths = np.asarray(data["lengths_um"], dtype=float)
        self.vgs = np.asarray(data["vgs"], dtype=float)
        self.vds = np.asarray(data["vds"], dtype=float)
        self.vsb = np.asarray(data["vsb"], dtype=float)
        shape = (len(self.lengths), len(self.vsb), len(self.vds), len(self.vgs))
        # one array (length, VSB, VDS, quantity, VGS) for the row lookups, and a view of it per quantity
        self.stack = np.empty(shape[:3] + (len(QUANTITIES),) + shape[3:])
        self.data = {}
        for index, name in enumerate(QUANTITIES):
            values = data[name]
            if values.shape != shape:
                raise TableError(f"{path}: {name} has shape {values.shape}, not {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{path}: {name} holds values that are not finite")
            self.stack[:, :, :, index] = values
            self.data[name] = self.stack[:, :, :, index]
        self.logarithmic = np.array([name in LOGARITHMIC for name in QUANTITIES])
        for axis in ("lengths", "vgs", "vds", "vsb"):
            values = getattr(self, axis)
            if len(values) > 1 and not np.all(np.diff(values) > 0):
                raise TableError(f"{path}: axis {axis} is not increasing")

    def __repr__(self):
        return f"MosTable({self.device}, {self.corner}, {self.temp:g} C)"

    def _weights(self, axis, value, name):
        values = getattr(self, axis)
        if len(values) == 1:
            if abs(value - values[0]) > 1e-9:
                raise TableError(f"{self.path}: {name} = {value:g} V, the table holds {values[0]:g} V only")
            return [(0, 1.0)]
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            raise TableError(f"{self.path}: {name} = {value:g} V lies outside {values[0]:g} to {values[-1]:g} V")
        upper = int(np.clip(np.searchsorted(values, value), 1, len(values) - 1))
        fraction = (value - values[upper - 1]) / (values[upper] - values[upper - 1])
        return [(upper - 1, 1 - fraction), (upper, fraction)]

    def _length_index(self, length):
        matches = np.flatnonzero(np.isclose(self.lengths, length, atol=1e-6))
        return int(matches[0]) if matches.size else None

    def curves(self, length, vds, vsb):
        """Every quantity against VGS at one table length, interpolated in VDS and VSB."""
        index = self._length_index(length)
        if index is None:
            raise TableError(f"{self.path}: no length {length:g} um in the table")
        result = {}
        for name, values in self.data.items():
            total = 0.0
            for v_index, v_weight in self._weights("vsb", vsb, "VSB"):
                for d_index, d_weight in self._weights("vds", vds, "VDS"):
                    total = total + v_weight * d_weight * values[index, v_index, d_index]
            result[name] = total
        return result

    def _branch(self, length, vds, vsb):
        """The curves from the peak of gm/ID upward, where gm/ID falls with VGS."""
        curves = self.curves(length, vds, vsb)
        current = curves["id"]
        gm_id = np.where(current > FLOOR_A_PER_UM, curves["gm"] / np.maximum(current, FLOOR_A_PER_UM), 0.0)
        # the pfet's curve has a shoulder near 16 /V, where points that do not fall are dropped
        keep = [int(np.argmax(gm_id))]
        for index in range(keep[0] + 1, len(gm_id)):
            if gm_id[index] < gm_id[keep[-1]]:
                keep.append(index)
        return gm_id[keep], {"vgs": self.vgs[keep], **{name: value[keep] for name, value in curves.items()}}

    def _branches(self, length, vds, vsb):
        """(weight, gm/ID axis, curves) of the table lengths that bracket length."""
        return [(weight, *self._branch(table_length, vds, vsb)) for table_length, weight in self._bracket(length)]

    @staticmethod
    def _evaluate(curves, vgs):
        """Every quantity at one VGS of a branch: currents and conductances in log, the rest linear."""
        grid = curves["vgs"]
        values = {"vgs": float(vgs)}
        for name, value in curves.items():
            if name == "vgs":
                continue
            if name in LOGARITHMIC and np.all(value > 0):
                values[name] = float(np.exp(np.interp(vgs, grid, np.log(value))))
            else:
                values[name] = float(np.interp(vgs, grid, value))
        return values

    def _at_gm_id_on(self, axis, curves, gm_id):
        # gm/ID falls along the branch, so reverse it for np.interp
        vgs = np.interp(gm_id, axis[::-1], curves["vgs"][::-1])
        values = self._evaluate(curves, vgs)
        values["gm"] = gm_id * values["id"]
        return values

    def _point(self, branches, gm_id, length):
        total = {}
        for weight, axis, curves in branches:
            if not axis[-1] - 1e-9 <= gm_id <= axis[0] + 1e-9:
                raise TableError(f"{self.path}: gm/ID = {gm_id:.3g} /V lies outside {axis[-1]:.3g} to "
                                 f"{axis[0]:.3g} at L = {length:g} um")
            for name, value in self._at_gm_id_on(axis, curves, gm_id).items():
                total[name] = total.get(name, 0.0) + weight * value
        cdg = total.pop("cdg")
        return OperatingPoint(gm_id=gm_id, cdg=cdg, **total)

    def _bracket(self, length):
        index = self._length_index(length)
        if index is not None:
            return [(self.lengths[index], 1.0)]
        if not self.lengths[0] < length < self.lengths[-1]:
            raise TableError(f"{self.path}: L = {length:g} um lies outside the table's lengths")
        upper = int(np.searchsorted(self.lengths, length))
        low, high = self.lengths[upper - 1], self.lengths[upper]
        # quantities at equal gm/ID go nearly as 1/L, so interpolate in 1/L
        fraction = (1 / length - 1 / low) / (1 / high - 1 / low)
        return [(low, 1 - fraction), (high, fraction)]

    def at_gm_id(self, length, gm_id, vds, vsb=0.0):
        """The operating point at a gm/ID, interpolated in gm/ID and then in length."""
        return self._point(self._branches(length, vds, vsb), gm_id, length)

    def gm_id_range(self, length, vds, vsb=0.0):
        branches = self._branches(length, vds, vsb)
        return max(axis[-1] for _, axis, _ in branches), min(axis[0] for _, axis, _ in branches)

    def at_current_density(self, length, id_per_um, vds, vsb=0.0):
        """The operating point that carries id_per_um (A/um), found on the gm/ID axis."""
        if not id_per_um > 0:
            raise TableError(f"current density {id_per_um!r} A/um is not positive")
        branches = self._branches(length, vds, vsb)
        low = max(axis[-1] for _, axis, _ in branches)
        high = min(axis[0] for _, axis, _ in branches)
        target = np.log(id_per_um)

        def density(gm_id):
            current = sum(weight * self._at_gm_id_on(axis, curves, gm_id)["id"] for weight, axis, curves in branches)
            return np.log(max(current, FLOOR_A_PER_UM))

        if not density(low) >= target >= density(high):
            raise TableError(f"{self.path}: {id_per_um:.3g} A/um lies outside the table at L = {length:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V")
        if len(branches) == 1:
            _, axis, curves = branches[0]
            vgs = np.interp(target, np.log(curves["id"]), curves["vgs"])
            values = self._evaluate(curves, vgs)
            values["id"] = id_per_um
            cdg = values.pop("cdg")
            return OperatingPoint(gm_id=values["gm"] / id_per_um, cdg=cdg, **values)
        for _ in range(60):
            middle = 0.5 * (low + high)
            if density(middle) > target:
                low = middle
            else:
                high = middle
            if high - low < 1e-6:
                break
        return self._point(branches, 0.5 * (low + high), length)

    def at_vgs(self, length, vgs, vds, vsb=0.0):
        """The quantities at one VGS, interpolated on the grid (for checks against ngspice)."""
        values = self._evaluate({"vgs": self.vgs, **self.curves(length, vds, vsb)}, vgs)
        cdg = values.pop("cdg")
        return OperatingPoint(gm_id=values["gm"] / values["id"], cdg=cdg, **values)

    # the same lookups for many bias points at once: one row per point, in numpy arrays

    def _row_weights(self, axis, values, name):
        grid = getattr(self, axis)
        if len(grid) == 1:
            stray = np.abs(values - grid[0]) > 1e-9
            if stray.any():
                raise TableError(f"{self.path}: {name} = {values[stray][0]:g} V, the table holds {grid[0]:g} V only")
            zeros = np.zeros(len(values), dtype=int)
            return zeros, zeros, np.zeros(len(values))
        outside = ~((grid[0] - 1e-9 <= values) & (values <= grid[-1] + 1e-9))
        if outside.any():
            raise TableError(f"{self.path}: {name} = {values[outside][0]:g} V lies outside {grid[0]:g} to "
                             f"{grid[-1]:g} V")
        upper = np.clip(np.searchsorted(grid, values), 1, len(grid) - 1)
        fraction = (values - grid[upper - 1]) / (grid[upper] - grid[upper - 1])
        return upper - 1, upper, fraction

    def _row_curves(self, length, vds, vsb, core=False):
        """Every quantity against VGS for each (VDS, VSB) row, as an array (row, quantity, VGS); with core, the
        current and gm alone."""
        index = self._length_index(length)
        if index is None:
            raise TableError(f"{self.path}: no length {length:g} um in the table")
        vds, vsb = as_rows(vds, vsb)
        s_low, s_high, s_fraction = self._row_weights("vsb", vsb, "VSB")
        d_low, d_high, d_fraction = self._row_weights("vds", vds, "VDS")
        stack = self.stack[index, :, :, :CORE] if core else self.stack[index]
        total = 0.0
        for s_index, s_weight in ((s_low, 1 - s_fraction), (s_high, s_fraction)):
            for d_index, d_weight in ((d_low, 1 - d_fraction), (d_high, d_fraction)):
                total = total + (s_weight * d_weight)[:, None, None] * stack[s_index, d_index]
        return total

    def _row_branch(self, length, vds, vsb, core=False):
        """The gm/ID branch of every row, packed to the front of each row, as _branch keeps it."""
        curves = self._row_curves(length, vds, vsb, core)
        rows, columns = curves.shape[0], curves.shape[2]
        current, gm = curves[:, ID], curves[:, GM]
        gm_id = np.where(current > FLOOR_A_PER_UM, gm / np.maximum(current, FLOOR_A_PER_UM), 0.0)
        peak = np.argmax(gm_id, axis=1)
        index = np.arange(columns)
        after = np.where(index >= peak[:, None], gm_id, np.inf)
        lowest_before = np.concatenate([np.full((rows, 1), np.inf), np.minimum.accumulate(after, axis=1)[:, :-1]],
                                       axis=1)
        keep = (index == peak[:, None]) | ((index > peak[:, None]) & (gm_id < lowest_before))
        place = np.cumsum(keep, axis=1) - 1
        row, column = np.nonzero(keep)
        packed = curves.copy()
        packed[row, :, place[row, column]] = curves[row, :, column]
        packed_vgs = np.broadcast_to(self.vgs, (rows, columns)).copy()
        packed_vgs[row, place[row, column]] = self.vgs[column]
        packed_gm_id = gm_id.copy()
        packed_gm_id[row, place[row, column]] = gm_id[row, column]
        return Branch(packed_vgs, packed_gm_id, packed, keep.sum(axis=1), self.logarithmic[:curves.shape[1]])

    def _row_branches(self, length, vds, vsb, core=False):
        return [(weight, self._row_branch(table_length, vds, vsb, core))
                for table_length, weight in self._bracket(length)]

    def _row_point(self, branches, gm_id, length):
        total = 0.0
        for weight, branch in branches:
            outside = ~((branch.lowest - 1e-9 <= gm_id) & (gm_id <= branch.highest + 1e-9))
            if outside.any():
                row = int(np.flatnonzero(outside)[0])
                raise TableError(f"{self.path}: gm/ID = {gm_id[row]:.3g} /V lies outside {branch.lowest[row]:.3g} "
                                 f"to {branch.highest[row]:.3g} at L = {length:g} um")
            total = total + weight * branch.at_gm_id(gm_id)
        return _operating_point(total, gm_id=gm_id)

    def at_gm_ids(self, length, gm_id, vds, vsb=0.0):
        """at_gm_id for many points; every argument may be an array, and the fields come back as arrays."""
        gm_id, vds, vsb = as_rows(gm_id, vds, vsb)
        return self._row_point(self._row_branches(length, vds, vsb), gm_id, length)

    @staticmethod
    def _log_density(branches, gm_id):
        current = sum(weight * branch.at_gm_id(gm_id)[:, ID] for weight, branch in branches)
        return np.log(np.maximum(current, FLOOR_A_PER_UM))

    def _inside(self, branches, target):
        """Rows whose log current density the branches reach."""
        if len(branches) == 1:
            branch = branches[0][1]
            with np.errstate(divide="ignore"):
                log_current = np.log(np.maximum(branch.curves[:, ID], FLOOR_A_PER_UM))
            top = log_current[np.arange(len(target)), branch.count - 1]
            return (top >= target) & (target >= log_current[:, 0])
        low, high = gm_id_span(branches)
        return (self._log_density(branches, low) >= target) & (target >= self._log_density(branches, high))

    def covers_densities(self, length, id_per_um, vds, vsb=0.0):
        """Which of the current densities (A/um) the table holds at these biases."""
        density, vds, vsb = as_rows(id_per_um, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            return (density > 0) & self._inside(self._row_branches(length, vds, vsb), np.log(density))

    def at_current_densities(self, length, id_per_um, vds, vsb=0.0):
        """at_current_density for many points; every argument may be an array, and the fields come back as arrays."""
        density, vds, vsb, branches = self._density_branches(length, id_per_um, vds, vsb, core=False)
        if len(branches) == 1:
            values = self._single(branches[0][1], density)
            values[:, ID] = density
            return _operating_point(values, gm_id=values[:, GM] / density)
        return self._bisect(branches, density, length)

    def gate_voltages_at_densities(self, length, id_per_um, vds, vsb=0.0):
        """VGS of at_current_densities alone, found from the current and gm curves."""
        density, vds, vsb, branches = self._density_branches(length, id_per_um, vds, vsb, core=True)
        if len(branches) == 1:
            return self._single(branches[0][1], density)[:, -1]
        return self.at_current_densities(length, density, vds, vsb).vgs

    def _density_branches(self, length, id_per_um, vds, vsb, core):
        density, vds, vsb = as_rows(id_per_um, vds, vsb)
        if not np.all(density > 0):
            raise TableError(f"current density {density[~(density > 0)][0]!r} A/um is not positive")
        branches = self._row_branches(length, vds, vsb, core)
        outside = ~self._inside(branches, np.log(density))
        if outside.any():
            row = int(np.argmax(outside))
            raise TableError(f"{self.path}: {density[row]:.3g} A/um lies outside the table at L = {length:g} um, "
                             f"VDS = {vds[row]:g} V, VSB = {vsb[row]:g} V")
        return density, vds, vsb, branches

    @staticmethod
    def _single(branch, density):
        return branch.at(np.log(density), np.log(np.maximum(branch.curves[:, ID], FLOOR_A_PER_UM)))

    def _bisect(self, branches, density, length):
        target = np.log(density)
        low, high = gm_id_span(branches)
        running = np.ones(len(target), dtype=bool)
        for _ in range(60):
            middle = 0.5 * (low + high)
            above = self._log_density(branches, middle) > target
            low = np.where(running & above, middle, low)
            high = np.where(running & ~above, middle, high)
            running &= ~(high - low < 1e-6)
            if not running.any():
                break
        return self._row_point(branches, 0.5 * (low + high), length)

    def at_gate_voltages(self, length, vgs, vds, vsb=0.0):
        """at_vgs for many points; every argument may be an array, and the fields come back as arrays."""
        vgs, values = self._at_grid(length, vgs, vds, vsb, core=False)
        return _operating_point(values, gm_id=values[:, GM] / values[:, ID], vgs=vgs)

    def currents_at_gate_voltages(self, length, vgs, vds, vsb=0.0):
        """The current density (A/um) of at_gate_voltages alone."""
        return self._at_grid(length, vgs, vds, vsb, core=True)[1][:, ID]

    def _at_grid(self, length, vgs, vds, vsb, core):
        vgs, vds, vsb = as_rows(vgs, vds, vsb)
        curves = self._row_curves(length, vds, vsb, core)
        grid = np.broadcast_to(self.vgs, (len(vgs), len(self.vgs)))
        branch = Branch(grid, None, curves, np.full(len(vgs), len(self.vgs)), self.logarithmic[:curves.shape[1]])
        return vgs, branch.at(vgs, grid)


def as_rows(*values):
    """Scalars and arrays as 1-D arrays of one common length, one row per point."""
    found = np.broadcast_arrays(*(np.atleast_1d(np.asarray(value, dtype=float)) for value in values))
    return found if len(values) > 1 else found[0]


def gm_id_span(branches):
    """The gm/ID that every branch of each row reaches: its least and its greatest."""
    return (np.max([branch.lowest for _, branch in branches], axis=0),
            np.min([branch.highest for _, branch in branches], axis=0))


# id and gm lead QUANTITIES, so the lookups that need VGS or the current alone read the first two
ID, GM, CORE = 0, 1, 2


def segments(x, grid, count):
    """Where x falls on each row of grid, which rises over its first count entries: the two points and the
    fraction between them, held at the ends as np.interp holds them."""
    rows = np.arange(len(x))
    below = ((grid <= x[:, None]) & (np.arange(grid.shape[1]) < count[:, None])).sum(axis=1)
    last = count - 1
    low = np.clip(below - 1, 0, np.maximum(last - 1, 0))
    high = np.minimum(low + 1, last)
    start, stop = grid[rows, low], grid[rows, high]
    with np.errstate(invalid="ignore", divide="ignore"):
        fraction = np.where(high > low, (x - start) / (stop - start), 0.0)
    return low, high, np.clip(fraction, 0.0, 1.0)


class Branch:
    """Curves against VGS of many rows, each valid over its first count points."""

    def __init__(self, vgs, gm_id, curves, count, logarithmic):
        self.vgs, self.gm_id, self.curves, self.count = vgs, gm_id, curves, count
        valid = np.arange(curves.shape[2]) < count[:, None]
        positive = np.all((curves > 0) | ~valid[:, None, :], axis=2)
        self.logarithmic = logarithmic[None, :] & positive
        if gm_id is not None:
            rows = np.arange(len(count))
            self.highest, self.lowest = gm_id[:, 0], gm_id[rows, count - 1]

    def at(self, x, grid):
        """Every quantity where each row's grid reaches x: currents and conductances in log, the rest linear."""
        low, high, fraction = segments(x, grid, self.count)
        rows = np.arange(len(x))
        start, stop = self.curves[rows, :, low], self.curves[rows, :, high]
        fraction = fraction[:, None]
        linear = start + fraction * (stop - start)
        with np.errstate(invalid="ignore", divide="ignore"):
            logarithmic = np.exp(np.log(start) + fraction * (np.log(stop) - np.log(start)))
        values = np.where(self.logarithmic, logarithmic, linear)
        vgs = self.vgs[rows, low] + fraction[:, 0] * (self.vgs[rows, high] - self.vgs[rows, low])
        return np.concatenate([values, vgs[:, None]], axis=1)

    def at_gm_id(self, gm_id):
        # gm/ID falls along the branch, so its negative rises
        values = self.at(-gm_id, -self.gm_id)
        values[:, GM] = gm_id * values[:, ID]
        return values


def _operating_point(values, gm_id, vgs=None):
    """An OperatingPoint of arrays from the rows that Branch.at gives (the quantities, then VGS)."""
    quantities = {name: values[:, index] for index, name in enumerate(QUANTITIES)}
    return OperatingPoint(vgs=values[:, len(QUANTITIES)] if vgs is None else vgs, gm_id=gm_id, **quantities)


@dataclass(frozen=True)
class SquareLaw:
    """ID/W = (kp / 2) (1/L) (VGS - vt)^2, with W and L in um and kp in A/V^2."""
    length: float
    vt: float
    kp: float

    def current_density(self, vgs):
        return 0.5 * self.kp / self.length * max(vgs - self.vt, 0.0) ** 2

    def gm(self, width_um, current):
        return np.sqrt(2 * self.kp * width_um / self.length * current)

    def gm_id(self, id_per_um):
        return np.sqrt(2 * self.kp / (self.length * id_per_um))


def fit_square_law(table, length, vds=0.9, vsb=0.0, gm_id_low=5.0, gm_id_high=10.0):
    """Square law fitted to sqrt(ID) against VGS where gm/ID lies between the two bounds."""
    gm_id, curves = table._branch(length, vds, vsb)
    keep = (gm_id >= gm_id_low) & (gm_id <= gm_id_high)
    if keep.sum() < 3:
        raise TableError(f"{table.path}: fewer than 3 points between gm/ID {gm_id_low:g} and {gm_id_high:g}")
    slope, intercept = np.polyfit(curves["vgs"][keep], np.sqrt(curves["id"][keep]), 1)
    return SquareLaw(length=length, vt=-intercept / slope, kp=2 * slope ** 2 * length)


class ResistorTable:
    def __init__(self, path):
        data = read(path, RESISTOR_KEYS)
        self.path = Path(path)
        self.corner = str(data["corner"])
        self.widths = np.asarray(data["widths_um"], dtype=float)
        self.lengths = np.asarray(data["lengths_um"], dtype=float)
        self.temps = np.asarray(data["temps"], dtype=float)
        self.vcm = np.asarray(data["vcm"], dtype=float)
        self.resistance = np.asarray(data["resistance"], dtype=float)
        shape = (len(self.widths), len(self.lengths), len(self.temps), len(self.vcm))
        if self.resistance.shape != shape or not np.all(np.isfinite(self.resistance)):
            raise TableError(f"{path}: resistance table of shape {self.resistance.shape}, not {shape}")

    def ohms(self, width_um, length_um, temp, vcm=1.2):
        """res_xhigh_po of one drawn width and length, linear in length and common mode."""
        width = np.flatnonzero(np.isclose(self.widths, width_um))
        warm = np.flatnonzero(np.isclose(self.temps, temp))
        if not width.size or not warm.size:
            raise TableError(f"{self.path}: no res_xhigh_po of width {width_um:g} um at {temp:g} C")
        by_length = [np.interp(vcm, self.vcm, self.resistance[width[0], index, warm[0]])
                     for index in range(len(self.lengths))]
        slope, offset = np.polyfit(self.lengths, by_length, 1)
        return float(offset + slope * length_um)


class Tables:
    """The tables of one kit in one folder, opened when first asked for.

    A temperature that `make tables` does not sweep gets its tables swept on first use and kept in the folder.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        if not self.folder.is_dir():
            raise TableError(f"{self.folder}: no table folder; run `make tables` first")
        self._open = {}

    def _path(self, device, corner, temp):
        check_temp(temp)
        path = self.folder / table_name(device, corner, temp)
        if path.is_file():
            return path
        if temp in TEMPS:
            raise TableError(f"{path}: no {device} table at {corner}, {temp:g} C; `make tables` builds it")
        add(self.folder, device, corner, temp)
        return path

    def mos(self, device, corner, temp):
        key = (device, corner, float(temp))
        if key not in self._open:
            table = MosTable(self._path(device, corner, temp))
            if (table.device, table.corner, table.temp) != key:
                raise TableError(f"{table.path}: holds {table.device} at {table.corner}, {table.temp:g} C")
            self._open[key] = table
        return self._open[key]

    def resistor(self, corner, temp):
        key = (RESISTOR, corner, float(temp))
        if key not in self._open:
            self._open[key] = ResistorTable(self._path(RESISTOR, corner, temp))
        return self._open[key]


__all__ = ["MosTable", "OperatingPoint", "ResistorTable", "SquareLaw", "Tables", "TableError",
           "fit_square_law", "RESISTOR_WIDTHS"]

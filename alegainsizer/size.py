"""Search of the controller's R_C, its centre and the control window from the device tables."""

import copy
import itertools
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import figures, ngspice, post
from .cells import Controller, GainCell
from .gain import POINTS
from .lookup import Tables, TableError

SUPPLY = Path("design/vga.supply.csv")
SUPPLY_COLUMNS = ("corner", "supply_db")
# the gain sweep that every candidate's windows are cut from
SWEEP = tuple(round(0.05 + 0.025 * index, 4) for index in range(43))
R_C_PARALLEL = (3, 4, 5)
MID_UNITS = (6, 7, 8)
LOWS = tuple(round(0.1 + 0.05 * index, 2) for index in range(7))
HIGHS = tuple(round(0.7 + 0.05 * index, 2) for index in range(8))
OPENED = {}


@dataclass(frozen=True)
class Budgets:
    range_db: float
    error_db: float
    psrr_db: float
    bandwidth_mhz: float
    current_ma: float
    margin_v: float


# the design's own margins first, then the specification's limits; saturation keeps 25 mV in both,
# which covers the model's few mV against ngspice
DESIGN = Budgets(range_db=45, error_db=1.5, psrr_db=46, bandwidth_mhz=12, current_ma=4, margin_v=0.025)
LIMITS = Budgets(range_db=45, error_db=2, psrr_db=40, bandwidth_mhz=10, current_ma=6, margin_v=0.025)
CHECKS = (("range_db", True), ("error_db", False), ("psrr_db", True), ("bandwidth_mhz", True),
          ("current_ma", False), ("margin_v", True))


@dataclass(frozen=True)
class Candidate:
    r_c_parallel: int
    mid_units: int
    window: tuple


@dataclass
class Score:
    candidate: Candidate
    corners: dict = field(default_factory=dict)

    @property
    def worst_range(self):
        return min(figures["range_db"] for figures in self.corners.values())

    def shortfalls(self, budgets):
        """Every budget missed, as 'figure value at corner'."""
        found = []
        for corner, values in self.corners.items():
            for name, at_least in CHECKS:
                value, limit = values[name], getattr(budgets, name)
                if (at_least and value < limit) or (not at_least and value > limit):
                    found.append(f"{name} {value:.3g} at {corner}")
        return found


class SizeError(ValueError):
    pass


def read_supply(text):
    """The single-ended supply gain of the VGA at the top of the window, by corner, in dB."""
    found = {}
    for row in post.read_table(text, SUPPLY_COLUMNS, SizeError, "supply gain table"):
        if row["supply_db"] >= 0:
            raise SizeError(f"supply gain {row['supply_db']:g} dB at {row['corner']} is not a loss")
        found[row["corner"]] = row["supply_db"]
    return found


def supply_units(record):
    """Mirror units of I_B / 10 that the VGA draws from VDD: bias, controller and three cells."""
    bias, control, cell = record["bias"], record["controller"], record["gain_cell"]
    per_ib = round(cell["ib_ua"] / bias["unit_ua"])
    half, centre, k, trim = control["x_half"], control["x_centre"], cell["k"], cell["trim"]
    bias_units = 2 * per_ib + bias["amp"]["tail_units"]
    controller_units = 2 * round(half * per_ib)
    # each cell: its I_B copy, its two shares, the PMOS diode, the sources and the CMFB branches
    cell_units = per_ib + round((1 + half + centre) * per_ib) + round((k + half - centre) * per_ib) \
        + per_ib * (1 + 2 * (k + 1 + trim) + 1)
    loop_units = 0
    if "offset_loop" in record:
        # the integrator's amplifier, its two common-mode pairs and the transconductor's two tails
        amp, gm = record["offset_loop"]["amp"], record["offset_loop"]["gm"]
        loop_units = amp["tail_units"] + 2 * amp["cmfb_tail_units"] + 2 * gm["tail_units"]
    return bias_units + controller_units + 3 * cell_units + loop_units


def with_candidate(record, candidate):
    changed = copy.deepcopy(record)
    changed["controller"]["r_c"] = {"series": 1, "parallel": candidate.r_c_parallel}
    changed["bias"]["mid_units"] = candidate.mid_units
    changed["controller"]["window"] = list(candidate.window)
    return changed


def sweep(record, folder, corner, r_c_parallel, mid_units):
    """Gain, x and the controller's margin over SWEEP at one corner, and the cell's poles at the top."""
    changed = with_candidate(record, Candidate(r_c_parallel, mid_units, (SWEEP[0], SWEEP[-1])))
    # a worker sweeps several candidates at one corner, so it keeps the tables it has read
    if str(folder) not in OPENED:
        OPENED[str(folder)] = Tables(folder)
    tables = OPENED[str(folder)]
    control, cell = Controller(changed, tables, corner), GainCell(changed, tables, corner)
    currents = control.currents_at(SWEEP)
    points = cell.points(currents["x"], itail=currents["itail"], iload=currents["iload"], ib=currents["ib"])
    # cell 3 drives 1 pF, cells 1 and 2 the next cell's input
    loads = points.conductance / (2 * math.pi * (points.capacitance + 1e-12))
    rows = [(vctrl, 3 * float(points.gain_db[index]), float(currents["x"][index]), float(currents["margin"][index]),
             float(points.loaded_pole_hz[index]), float(loads[index]), currents["ib"])
            for index, vctrl in enumerate(SWEEP)]
    return corner.name, rows


def _sweep(job):
    return (job[3], job[4]), sweep(*job)


def bandwidth_hz(loaded_pole, last_pole):
    """The -3 dB point of two equal poles and a third, found on the magnitude."""
    low, high = 1.0, 10 * max(loaded_pole, last_pole)
    for _ in range(100):
        middle = math.sqrt(low * high)
        loss = 2 * math.log10(1 + (middle / loaded_pole) ** 2) + math.log10(1 + (middle / last_pole) ** 2)
        if 10 * loss > 3.0103:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


def judge(candidate, sweeps, supply, units):
    """Every figure of one candidate at every corner, from the sweeps of its R_C and centre."""
    score = Score(candidate)
    low, high = candidate.window
    control = np.linspace(low, high, POINTS)
    for corner, rows in sweeps.items():
        grid = np.array([row[0] for row in rows])
        if not grid[0] <= low < high <= grid[-1]:
            raise SizeError(f"window {low:g} to {high:g} V lies outside the sweep at {corner}")
        gain = np.interp(control, grid, [row[1] for row in rows])
        margin = min(float(np.interp(end, grid, [row[3] for row in rows])) for end in (low, high))
        top = rows[int(np.argmin(np.abs(grid - high)))]
        if corner not in supply:
            raise SizeError(f"no supply gain for corner {corner}")
        score.corners[corner] = {
            "range_db": figures.range_db(control, gain).span_db,
            "error_db": abs(figures.error_db(control, gain)),
            "top_gain_db": float(gain[-1]),
            "psrr_db": float(gain[-1]) - supply[corner],
            "margin_v": margin,
            "bandwidth_mhz": bandwidth_hz(top[4], top[5]) / 1e6,
            "current_ma": units * top[6] / 10 * 1e3,
            "slope_db_per_v": figures.line_fit(control, gain)[0],
        }
    return score


def best(scores, tiers=(("design budgets", DESIGN), ("specification limits", LIMITS))):
    """The widest corner-worst range among the candidates of the first tier that any candidate meets."""
    for name, budgets in tiers:
        kept = [score for score in scores if not score.shortfalls(budgets)]
        if kept:
            chosen = max(kept, key=lambda score: (round(score.worst_range, 6), -score.candidate.window[0],
                                                  score.candidate.window[1]))
            return chosen, name
    raise SizeError(f"none of {len(scores)} candidates meets the specification's limits")


def search(record, folder, corner_list, supply, workers=None, progress=sys.stderr, r_c_options=R_C_PARALLEL,
           mid_options=MID_UNITS, lows=LOWS, highs=HIGHS):
    """Score every candidate; one process per corner and controller sizing."""
    Tables(folder)
    jobs = [(record, folder, corner, r_c, mid) for r_c in r_c_options for mid in mid_options for corner in corner_list]
    groups = {}
    with ProcessPoolExecutor(max_workers=workers or ngspice.cores()) as pool:
        for (r_c, mid), (corner, rows) in pool.map(_sweep, jobs):
            groups.setdefault((r_c, mid), {})[corner] = rows
            if len(groups[(r_c, mid)]) == len(corner_list) and progress:
                print(f"size: R_C of {r_c} units in parallel, V_MID at {mid} units: swept at "
                      f"{len(corner_list)} corners", file=progress, flush=True)
    units = supply_units(record)
    return [judge(Candidate(r_c, mid, (low, high)), sweeps, supply, units)
            for (r_c, mid), sweeps in groups.items() for low, high in itertools.product(lows, highs)]


def sized_record(record, candidate, generator):
    changed = with_candidate(record, candidate)
    changed["generator"] = generator
    return changed


__all__ = ["Budgets", "Candidate", "DESIGN", "LIMITS", "Score", "SizeError", "TableError", "best", "judge",
           "read_supply", "search", "sized_record", "supply_units"]

"""The sizing record, the one interface between the sizer and the generators."""

import json
import math
from fractions import Fraction
from pathlib import Path

DEFAULT = Path("design/vga.sizing.json")

CELL_FIELDS = {
    "k": (int, float),
    "ib_ua": (int, float),
    "trim": (int, float),
    "input": dict,
    "mirror": dict,
    "source": dict,
    "cmfb_pair": dict,
    "cmfb_load": dict,
    "trim_mirror": dict,
    "sense": dict,
}
DEVICE_FIELDS = {
    "input": ("w", "l", "units"),
    "mirror": ("w", "l", "fingers"),
    "source": ("w", "l"),
    "cmfb_pair": ("w", "l", "fingers"),
    "cmfb_load": ("w", "l"),
    "trim_mirror": ("w", "l"),
    "sense": ("w", "l"),
}


CONTROLLER_NUMBERS = ("x_centre", "x_half")
BIAS_NUMBERS = ("unit_ua", "ladder_units", "tap_units", "mid_units", "r_b_parallel")
STARTUP_WINDOWS = ("idd_ma", "pbias_v", "nbias_v", "out_v")
# the zero-current state draws microamps with PBIAS near VDD and NBIAS near VSS, and no window may reach it
DEAD_GUARD_V = 0.3
DEAD_GUARD_MA = 0.5
GUARD_CONDITION = ("process", "temp", "vdd")
GUARD_WINDOWS = ("idd_ma", "cm1_v", "cm2_v", "cm3_v", "nbias_v", "pbias_v")
# a run's temperature and supply come as text from signoff, so these only absorb float noise
SAME_TEMP = 1e-6
SAME_VDD = 1e-6


class RecordError(ValueError):
    pass


def load(path=DEFAULT):
    """Read and check a sizing record; raise RecordError with the reason."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RecordError(f"{path}: no sizing record at this path") from None
    try:
        record = json.loads(text)
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    check(record, path)
    return record


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def check(record, path="record"):
    if not isinstance(record, dict):
        raise RecordError(f"{path}: the record is not a JSON object")
    for key in ("generator", "kit", "vdd", "vcm", "gain_cell"):
        if key not in record:
            raise RecordError(f"{path}: field {key} is missing")
    cell = record["gain_cell"]
    if not isinstance(cell, dict):
        raise RecordError(f"{path}: gain_cell is not an object")
    for key, kind in CELL_FIELDS.items():
        if key not in cell:
            raise RecordError(f"{path}: gain_cell.{key} is missing")
        if not isinstance(cell[key], kind) or isinstance(cell[key], bool):
            raise RecordError(f"{path}: gain_cell.{key} has the wrong type")
    for device, fields in DEVICE_FIELDS.items():
        for field in fields:
            value = cell[device].get(field)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or value <= 0:
                raise RecordError(f"{path}: gain_cell.{device}.{field} must be a positive number")
    k = cell["k"]
    if k != 1 and k < 1.5:
        raise RecordError(f"{path}: K = {k} is below 1.5")
    units = Fraction(str(cell["input"]["units"]))
    if (Fraction(str(k)) * units).denominator != 1:
        raise RecordError(f"{path}: K times the input units is not a whole number")
    if (2 * (Fraction(str(k)) + 1 + Fraction(str(cell["trim"])))).denominator != 1:
        raise RecordError(f"{path}: 2 (K + 1 + trim) is not a whole number of source fingers")
    if (2 * Fraction(str(cell["trim"]))).denominator != 1 or cell["trim"] <= 0:
        raise RecordError(f"{path}: 2 trim is not a positive whole number of trim sink fingers")
    check_controller(record, path)
    check_startup(record, path)
    check_guard(record, path)
    return record


def check_controller(record, path):
    """The bias and the controller, when the record carries them (they came after the gain cell)."""
    if "bias" not in record and "controller" not in record:
        return
    for key in ("vref", "bias", "controller"):
        if key not in record:
            raise RecordError(f"{path}: field {key} is missing")
    bias, control = record["bias"], record["controller"]
    for name in BIAS_NUMBERS:
        if not number(bias.get(name)) or bias[name] <= 0:
            raise RecordError(f"{path}: bias.{name} must be a positive number")
    if not bias["tap_units"] < bias["ladder_units"] or not bias["mid_units"] < bias["ladder_units"]:
        raise RecordError(f"{path}: a tap lies outside the ladder")
    for name in CONTROLLER_NUMBERS:
        if not number(control.get(name)):
            raise RecordError(f"{path}: controller.{name} must be a number")
    window = control.get("window")
    if not (isinstance(window, list) and len(window) == 2 and all(number(v) for v in window)
            and 0 <= window[0] < window[1] <= record["vdd"]):
        raise RecordError(f"{path}: controller.window must be two rising voltages within the supply")
    units = Fraction(str(record["gain_cell"]["ib_ua"])) / Fraction(str(bias["unit_ua"]))
    k, half, centre = (Fraction(str(value)) for value in (record["gain_cell"]["k"], control["x_half"],
                                                          control["x_centre"]))
    for share in (half, 1 + half + centre, k + half - centre):
        if (share * units).denominator != 1:
            raise RecordError(f"{path}: a controller share of {float(share):g} I_B is not a whole number of "
                              "mirror units")


def check_startup(record, path):
    """The start-up targets by corner, when the record carries them: each window two rising numbers, the
    supply current positive and the voltages within the supply."""
    if "startup" not in record:
        return
    section = record["startup"]
    if not isinstance(section, dict) or not isinstance(section.get("source"), str) or not section["source"].strip():
        raise RecordError(f"{path}: startup must be an object with a source")
    corners = section.get("corners")
    if not isinstance(corners, dict) or not corners:
        raise RecordError(f"{path}: startup.corners must name at least one corner")
    for corner, windows in corners.items():
        if not isinstance(windows, dict) or set(windows) != set(STARTUP_WINDOWS):
            raise RecordError(f"{path}: startup.corners.{corner} must hold exactly {', '.join(STARTUP_WINDOWS)}")
        for name, window in windows.items():
            where = f"{path}: startup.corners.{corner}.{name}"
            if not (isinstance(window, list) and len(window) == 2 and all(number(value) for value in window)
                    and all(math.isfinite(value) for value in window)):
                raise RecordError(f"{where} must be two numbers")
            if not window[0] < window[1]:
                raise RecordError(f"{where} does not rise")
            if name != "idd_ma" and not 0 <= window[0] < window[1] <= record["vdd"]:
                raise RecordError(f"{where} lies outside the supply")
            if (name == "idd_ma" and window[0] < DEAD_GUARD_MA
                    or name == "pbias_v" and window[1] > record["vdd"] - DEAD_GUARD_V
                    or name == "nbias_v" and window[0] < DEAD_GUARD_V):
                raise RecordError(f"{where} reaches the zero-current state")


def startup_targets(record, corner, path="record"):
    """The windows that a started VGA must reach at one corner, as {name: (low, high)}."""
    if "startup" not in record:
        raise RecordError(f"{path}: no startup section")
    check_startup(record, path)
    corners = record["startup"]["corners"]
    if corner not in corners:
        raise RecordError(f"{path}: startup has no targets for corner {corner!r}, only {', '.join(corners)}")
    return {name: tuple(window) for name, window in corners[corner].items()}


def check_guard(record, path):
    """The false-state targets by process, temperature and supply, when the record carries them: each window two
    numbers that do not fall, the supply current positive and the voltages within the supply."""
    if "guard" not in record:
        return
    section = record["guard"]
    if not isinstance(section, dict) or not isinstance(section.get("source"), str) or not section["source"].strip():
        raise RecordError(f"{path}: guard must be an object with a source")
    conditions = section.get("conditions")
    if not isinstance(conditions, list) or not conditions:
        raise RecordError(f"{path}: guard.conditions must list at least one condition")
    seen = set()
    for index, entry in enumerate(conditions):
        where = f"{path}: guard.conditions[{index}]"
        if not isinstance(entry, dict) or set(entry) != {*GUARD_CONDITION, *GUARD_WINDOWS}:
            raise RecordError(f"{where} must hold exactly {', '.join((*GUARD_CONDITION, *GUARD_WINDOWS))}")
        if not isinstance(entry["process"], str) or not entry["process"]:
            raise RecordError(f"{where}.process must be a name")
        for name in ("temp", "vdd"):
            if not number(entry[name]) or not math.isfinite(entry[name]):
                raise RecordError(f"{where}.{name} must be a number")
        if entry["vdd"] <= 0:
            raise RecordError(f"{where}.vdd must be positive")
        key = (entry["process"], float(entry["temp"]), float(entry["vdd"]))
        if key in seen:
            raise RecordError(f"{where} repeats {entry['process']} at {entry['temp']:g} C and {entry['vdd']:g} V")
        seen.add(key)
        for name in GUARD_WINDOWS:
            window = entry[name]
            if not (isinstance(window, list) and len(window) == 2 and all(number(value) for value in window)
                    and all(math.isfinite(value) for value in window)):
                raise RecordError(f"{where}.{name} must be two numbers")
            if window[0] > window[1]:
                raise RecordError(f"{where}.{name} falls")
            if name == "idd_ma" and window[0] <= 0:
                raise RecordError(f"{where}.{name} must be positive")
            if name != "idd_ma" and not 0 <= window[0] <= window[1] <= entry["vdd"]:
                raise RecordError(f"{where}.{name} lies outside the supply")


def guard_targets(record, process, temp, vdd, path="record"):
    """The supply current and labelled nets of the schematic at one process, temperature and supply, as
    {name: (low, high)} over the dc bench's points."""
    if "guard" not in record:
        raise RecordError(f"{path}: no guard section")
    check_guard(record, path)
    conditions = record["guard"]["conditions"]
    match = [entry for entry in conditions if entry["process"] == process and abs(entry["temp"] - temp) < SAME_TEMP
             and abs(entry["vdd"] - vdd) < SAME_VDD]
    if not match:
        known = ", ".join(f"{entry['process']} at {entry['temp']:g} C and {entry['vdd']:g} V" for entry in conditions)
        raise RecordError(f"{path}: guard has no targets for {process} at {temp:g} C and {vdd:g} V, only {known}")
    return {name: tuple(match[0][name]) for name in GUARD_WINDOWS}


def stage_points(record):
    """The x values of the stage bench: -0.6, 0, the centre (K-1)/2 and K - 0.5."""
    k = record["gain_cell"]["k"]
    return [-0.6, 0.0, (k - 1) / 2, k - 0.5]


def differences(before, after, path=""):
    """(path, before, after) of every leaf that differs between two records."""
    if isinstance(before, dict) and isinstance(after, dict):
        found = []
        for key in sorted(set(before) | set(after)):
            found += differences(before.get(key), after.get(key), f"{path}.{key}" if path else key)
        return found
    return [] if before == after else [(path, before, after)]

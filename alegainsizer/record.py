"""The sizing record, the one interface between the sizer and the generators."""

import json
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
    return record


def stage_points(record):
    """The x values of the stage bench: -0.6, 0, the centre (K-1)/2 and K - 0.5."""
    k = record["gain_cell"]["k"]
    return [-0.6, 0.0, (k - 1) / 2, k - 0.5]

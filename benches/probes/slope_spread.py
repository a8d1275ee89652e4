"""Spread of the gain slope over resistor mismatch, by hand from the kit, against a signoff sim run.

The hand figure takes the body and head mismatch coefficients of res_xhigh_po from the kit under
$PDK_ROOT, the unit and the unit counts of R_B, R_C and the ladder from the sizing record, and
the nominal slope of the run. To first order the slope follows R_B/(R_C a), so each relative
spread counts once. --weights puts in the slope's own sensitivities d ln slope / d ln X to R_B,
R_C, the tap a and the V_MID tap, where the first-order law gives 1, -1, -1 and 0. The simulated
figure is the standard deviation of db_per_volt over the samples that values.csv lists, read
from each sample's post.log beside it, because values.csv holds only the rows of the
specification.

    .venv/bin/python benches/probes/slope_spread.py VALUES_CSV [--weights RB,RC,TAP,MID] [--out CSV]

For example `build/signoff/vga.sim.gain/spec/values.csv --out build/probe/slope_spread/samples.csv`
after `signoff sim signoff/vga.toml gain --schematic --samples 20 --corner tt`. Weights that begin
with a minus sign go after an equals sign (--weights=-1,...).
"""

import argparse
import csv
import json
import math
import os
import re
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from alegainsizer import prove  # noqa: E402

KIT = Path("sky130A/libs.tech/combined/continuous")
DEVICE = "sky130_fd_pr__res_xhigh_po"
BODY = f"sw_mm_{DEVICE}"
HEAD = "sw_mm_sky130_fd_pr__res_generic_po_head"
SHEET = f"sw_{DEVICE}_rs"
FIGURES = ("range_db", "error_db", "db_per_volt")


class ProbeError(Exception):
    pass


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ProbeError(f"cannot read {path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise ProbeError(f"{path} is not text") from None


def number(text, name, path):
    """The value of .param NAME in a kit file, as the first number after its equals sign."""
    match = re.search(rf"\b{re.escape(name)}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise ProbeError(f"no value of {name} in {path}")
    value = float(match.group(1))
    if not math.isfinite(value) or value <= 0:
        raise ProbeError(f"{name} = {match.group(1)} in {path} is not a positive number")
    return value


def evaluate(expression, names, path):
    try:
        return float(eval(expression, {"__builtins__": {}, "max": max, "min": min, "sqrt": math.sqrt}, names))
    except Exception as error:
        raise ProbeError(f"cannot evaluate {expression!r} of {path}: {error}") from None


def kit_unit(pdk, width, length):
    """Nominal body and head resistance of one unit and the relative sigma of each, from the kit."""
    folder = pdk / KIT
    coefficients = read(folder / "models_global.spice")
    models = read(folder / "models_resistors.spice")
    sheet = number(read(folder / "parameters_res_nom.spice"), SHEET, folder / "parameters_res_nom.spice")
    body = number(coefficients, BODY, folder / "models_global.spice")
    head = number(coefficients, HEAD, folder / "models_global.spice")

    match = re.search(rf"^\.subckt\s+{DEVICE}\s.*?^\.ends\b", models, re.M | re.S | re.I)
    if not match:
        raise ProbeError(f"no subcircuit {DEVICE} in {folder / 'models_resistors.spice'}")
    text = match.group(0)
    names = {"w": width, "l": length, "mult": 1.0, "sw_polycd": 0.0, SHEET: sheet}
    for name in ("leff", "weff", "rhead0", "rbody0"):
        found = re.search(rf"\b{name}\s*=\s*\{{([^}}]*)\}}", text)
        if not found:
            raise ProbeError(f"no {name} in {DEVICE} of {folder / 'models_resistors.spice'}")
        names[name] = evaluate(found.group(1), names, folder)

    # the area that each coefficient is divided by, as the kit writes it
    areas = {}
    for name, coefficient in (("rbody", BODY), ("rhead", HEAD)):
        found = re.search(rf"^\+\s*{name}\s*=.*?{coefficient}\b.*?/\s*sqrt\(([^)]*)\)", text, re.M)
        if not found:
            raise ProbeError(f"no mismatch term of {coefficient} in {name} of {DEVICE}")
        areas[name] = (found.group(1), evaluate(found.group(1), names, folder))
    return {"body_ohm": names["rbody0"], "head_ohm": names["rhead0"], "body": body, "head": head,
            "areas": areas, "file": folder / "models_global.spice"}


def unit_sigma(unit, factor):
    """Relative sigma of one unit: the body's own term and one head term for each end."""
    total = unit["body_ohm"] + 2 * unit["head_ohm"]
    body = unit["body_ohm"] / total * factor * unit["body"] / math.sqrt(unit["areas"]["rbody"][1])
    # ngspice draws {rhead} afresh at each end, so the two heads of a unit are independent
    head = unit["head_ohm"] / total * factor * unit["head"] / math.sqrt(unit["areas"]["rhead"][1])
    return total, math.sqrt(body ** 2 + 2 * head ** 2)


def record_units(path):
    try:
        record = json.loads(read(path))
        bias, controller = record["bias"], record["controller"]
        units = {
            "width": float(bias["resistor"]["w"]),
            "length": float(bias["resistor"]["l"]),
            "ladder": int(bias["ladder_units"]),
            "tap": int(bias["tap_units"]),
            "mid": int(bias["mid_units"]),
            "r_b": int(bias["r_b_parallel"]),
            "r_c_series": int(controller["r_c"]["series"]),
            "r_c_parallel": int(controller["r_c"]["parallel"]),
        }
    except json.JSONDecodeError as error:
        raise ProbeError(f"{path} is not JSON: {error}") from None
    except (KeyError, TypeError, ValueError) as error:
        raise ProbeError(f"{path}: missing or unreadable field {error}") from None
    if not 0 < units["tap"] < units["mid"] < units["ladder"] or min(units.values()) <= 0:
        raise ProbeError(f"{path}: unit counts {units} do not make a ladder with two taps")
    return units


def post_figures(path):
    """FIGURES of a run's post.log, through the reader that alegainsizer prove uses."""
    try:
        figures = prove.read_log(read(path), FIGURES)
    except prove.ProveError as error:
        raise ProbeError(f"{path}: {error}") from None
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise ProbeError(f"{path}: no finite {', '.join(missing)}")
    return figures


def switches(path):
    """MC_MM_SWITCH and mismatch_factor of a run's deck; the last .param of each is in force."""
    text = read(path)
    found = {}
    for name in ("MC_MM_SWITCH", "mismatch_factor"):
        values = re.findall(rf"^\.param\s+{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M | re.I)
        if not values:
            raise ProbeError(f"{path}: no .param {name}")
        found[name] = float(values[-1])
    return found


def runs(values, bench):
    """Nominal and sample runs of values.csv, each with its post script's figures and switches."""
    try:
        table = prove.read_values(read(values))
    except (prove.ProveError, csv.Error) as error:
        raise ProbeError(f"{values}: {error}") from None
    places = list(dict.fromkeys(where for row in table.values() for where in row))
    samples = [place for place in places if re.fullmatch(r"\S+ sample \d+", place)]
    nominal = [place for place in places if " " not in place]
    if len(samples) < 2 or len(nominal) != 1:
        raise ProbeError(f"{values}: {len(samples)} samples and {len(nominal)} nominal runs; need 2 or more and 1")

    found = {}
    for place in nominal + samples:
        folder = values.parent / bench / place.replace(" ", "_")
        found[place] = {**post_figures(folder / "post.log"), **switches(folder / "run.sp")}
    if found[nominal[0]]["MC_MM_SWITCH"] != 0:
        raise ProbeError(f"{nominal[0]} ran with mismatch on")
    factors = {found[place]["mismatch_factor"] for place in samples}
    if any(found[place]["MC_MM_SWITCH"] != 1 for place in samples) or len(factors) != 1:
        raise ProbeError("the samples do not all run with MC_MM_SWITCH = 1 and one mismatch_factor")
    return nominal[0], samples, found


def ladder_sigma(units, sigma, tap_weight, mid_weight):
    """Relative sigma of tap_weight ln a + mid_weight ln m, from each ladder unit's share of both taps."""
    count = units["ladder"]
    total = 0.0
    for index in range(count):
        tap = (index < units["tap"]) / units["tap"] - 1 / count
        mid = (index < units["mid"]) / units["mid"] - 1 / count
        total += (tap_weight * tap + mid_weight * mid) ** 2
    return sigma * math.sqrt(total)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff sim run with samples")
    parser.add_argument("--bench", default="gain")
    parser.add_argument("--record", type=Path, default=ROOT / "design" / "vga.sizing.json")
    parser.add_argument("--weights", default="1,-1,-1,0", metavar="RB,RC,TAP,MID",
                        help="d ln slope / d ln of R_B, R_C, a and the V_MID tap")
    parser.add_argument("--out", type=Path, help="write range_db, error_db and db_per_volt of each sample as CSV")
    args = parser.parse_args()

    try:
        weights = [float(text) for text in args.weights.split(",")]
    except ValueError:
        raise ProbeError(f"--weights {args.weights}: not four numbers") from None
    if len(weights) != 4:
        raise ProbeError(f"--weights {args.weights}: not four numbers")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ProbeError("PDK_ROOT is not set")

    units = record_units(args.record)
    nominal, samples, found = runs(args.values, args.bench)
    factor = found[samples[0]]["mismatch_factor"]
    unit = kit_unit(Path(pdk), units["width"], units["length"])
    resistance, sigma = unit_sigma(unit, factor)

    # hand figure
    r_b = sigma / math.sqrt(units["r_b"])
    r_c = sigma / math.sqrt(units["r_c_series"] * units["r_c_parallel"])
    ratio = math.hypot(r_b, r_c)
    tap = ladder_sigma(units, sigma, 1, 0)
    mid = ladder_sigma(units, sigma, 0, 1)
    # a and V_MID share the lower units, so their weighted sum is taken unit by unit
    taps = ladder_sigma(units, sigma, weights[2], weights[3])
    relative = math.sqrt((weights[0] * r_b) ** 2 + (weights[1] * r_c) ** 2 + taps ** 2)
    slope = found[nominal]["db_per_volt"]
    hand = relative * slope

    # simulated figure
    slopes = [found[place]["db_per_volt"] for place in samples]
    simulated = statistics.stdev(slopes)
    if simulated <= 0:
        raise ProbeError("every sample has the same slope")

    area_body, area_head = unit["areas"]["rbody"], unit["areas"]["rhead"]
    shown = str(unit["file"]).replace(pdk.rstrip("/"), "$PDK_ROOT", 1)
    print(f"coefficient  {BODY} = {unit['body']:g} / sqrt({area_body[0]}), "
          f"{HEAD} = {unit['head']:g} / sqrt({area_head[0]}), mismatch_factor {factor:g} ({shown})")
    print(f"unit         {units['width']:g} um x {units['length']:g} um, {resistance:.1f} Ohm, "
          f"body {unit['body_ohm'] / resistance:.2%}, sigma {sigma:.3%}")
    print(f"R_B          {units['r_b']} in parallel, sigma {r_b:.3%}")
    print(f"R_C          {units['r_c_parallel']} in parallel, {units['r_c_series']} in series, sigma {r_c:.3%}")
    print(f"R_B/R_C      sigma {ratio:.3%}")
    print(f"tap a        {units['tap']} of {units['ladder']}, sigma {tap:.3%}")
    print(f"V_MID tap    {units['mid']} of {units['ladder']}, sigma {mid:.3%}")
    print(f"slope        weights {args.weights}, sigma {relative:.3%} of {slope:.3f} dB/V ({nominal}) "
          f"= {hand:.3f} dB/V")
    print(f"simulated    {len(slopes)} samples, mean {statistics.mean(slopes):.3f} dB/V, sigma {simulated:.3f} dB/V")
    print(f"ratio        hand / simulated {hand / simulated:.3f}")

    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        with args.out.open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["run", *FIGURES])
            for place in [nominal, *samples]:
                writer.writerow([place, *(f"{found[place][name]:.6g}" for name in FIGURES)])
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ProbeError as error:
        print(f"slope_spread: {error}", file=sys.stderr)
        sys.exit(1)

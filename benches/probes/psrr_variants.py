"""Supply rejection of record variants at the eleven corners, on the schematic.

Each variant changes fields of design/vga.sizing.json, or of the record of the commit
that --base names, has both generators write its netlists into build/probe/NAME, and
runs the psrr bench through signoff sim at the locked corners and the crossings.
--samples N adds N mismatch samples at tt, --gain the gain bench, --stage the gain
cell's stage bench, --saturation the saturation check, and --false-points counts the
gain runs at tt over 20 samples that refuse a false operating point.

    .venv/bin/python benches/probes/psrr_variants.py [--base COMMIT] [--gain] [--stage] [NAME ...]
"""

import argparse
import copy
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
HDL = ROOT / ".venv-hdl" / "bin" / "python"
FOLDER = ROOT / "build" / "probe"

# dotted record fields and their values
VARIANTS = {
    "design": {},
    "k 1": {"gain_cell.k": 1},
    "trim 1.5": {"gain_cell.trim": 1.5},
    "trim 2": {"gain_cell.trim": 2},
    "cmfb pair 2": {"gain_cell.cmfb_pair.fingers": 2},
    "cmfb pair 4": {"gain_cell.cmfb_pair.fingers": 4},
    "trim 2, cmfb pair 2": {"gain_cell.trim": 2, "gain_cell.cmfb_pair.fingers": 2},
    "trim 2, cmfb pair 4": {"gain_cell.trim": 2, "gain_cell.cmfb_pair.fingers": 4},
    "trim 2, controller 120": {"gain_cell.trim": 2, "controller.pair.fingers": 120},
    "trim 2, loop loads 16 / 1": {"gain_cell.trim": 2, "offset_loop.amp.load.l": 1},
    "trim 2, cmfb pair 2, loop loads 16 / 1": {"gain_cell.trim": 2, "gain_cell.cmfb_pair.fingers": 2,
                                               "offset_loop.amp.load.l": 1},
    "trim 2, cmfb pair 2, cmfb loads 8 / 0.3, loop loads 16 / 1": {
        "gain_cell.trim": 2, "gain_cell.cmfb_pair.fingers": 2, "gain_cell.cmfb_load.w": 8,
        "offset_loop.amp.load.l": 1},
    "trim 2, cmfb loads 8 / 0.3, loop loads 16 / 1": {
        "gain_cell.trim": 2, "gain_cell.cmfb_load.w": 8, "offset_loop.amp.load.l": 1},
    "loop loads 16 / 1": {"offset_loop.amp.load.l": 1},
    "unit 16": {"bias.pmos_unit.w": 16},
    "sources 16 / 2": {"gain_cell.source.l": 2, "gain_cell.source.w": 16},
    "pair 2, sources 16 / 2": {"gain_cell.cmfb_pair.fingers": 2, "gain_cell.source.l": 2, "gain_cell.source.w": 16,
                               "offset_loop.amp.load.l": 1},
    "unit 16, pair 2 of 4 / 0.5, sources 16 / 2": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                                   "gain_cell.cmfb_pair.l": 0.5, "gain_cell.source.l": 2,
                                                   "gain_cell.source.w": 16, "offset_loop.amp.load.l": 1},
    "unit 16, sources 16 / 2": {"bias.pmos_unit.w": 16, "gain_cell.source.l": 2, "gain_cell.source.w": 16,
                                "offset_loop.amp.load.l": 1},
    "unit 16, pair 2, sources 16 / 2": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                        "gain_cell.source.l": 2, "gain_cell.source.w": 16,
                                        "offset_loop.amp.load.l": 1},
    "unit 16, pair 2, cmfb loads 8": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                      "gain_cell.cmfb_load.w": 8, "offset_loop.amp.load.l": 1},
    "unit 16, pair 2, cmfb loads 8, sources 8 / 2": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                                     "gain_cell.cmfb_load.w": 8, "gain_cell.source.l": 2,
                                                     "offset_loop.amp.load.l": 1},
    "unit 16, pair 2, cmfb loads 8, sources 16 / 2": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                                      "gain_cell.cmfb_load.w": 8, "gain_cell.source.l": 2,
                                                      "gain_cell.source.w": 16, "offset_loop.amp.load.l": 1},
    "cmfb pair 4, loop loads 16 / 1": {"gain_cell.cmfb_pair.fingers": 4, "offset_loop.amp.load.l": 1},
    "trim 1.5, loop loads 16 / 1": {"gain_cell.trim": 1.5, "offset_loop.amp.load.l": 1},
    "trim 1.5, cmfb pair 2, loop loads 16 / 1": {"gain_cell.trim": 1.5, "gain_cell.cmfb_pair.fingers": 2,
                                                 "offset_loop.amp.load.l": 1},
    "cmfb pair 4, sense 20, loop loads 16 / 1": {"gain_cell.cmfb_pair.fingers": 4, "gain_cell.sense.l": 20,
                                                 "offset_loop.amp.load.l": 1},
    "trim 2, sense 20, loop loads 16 / 1": {"gain_cell.trim": 2, "gain_cell.sense.l": 20,
                                            "offset_loop.amp.load.l": 1},
    "pmos unit 16 / 2, loop loads 16 / 1": {"bias.pmos_unit.w": 16, "offset_loop.amp.load.l": 1},
    "pmos unit 16 / 2, cmfb pair 2, loop loads 16 / 1": {"bias.pmos_unit.w": 16, "gain_cell.cmfb_pair.fingers": 2,
                                                         "offset_loop.amp.load.l": 1},
    "pmos unit 24 / 2, cmfb pair 2, loop loads 16 / 1": {"bias.pmos_unit.w": 24, "gain_cell.cmfb_pair.fingers": 2,
                                                         "offset_loop.amp.load.l": 1},
    "cmfb pair 2, loop loads 16 / 1": {"gain_cell.cmfb_pair.fingers": 2, "offset_loop.amp.load.l": 1},
}


def slug(name):
    return re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_")


def changed(record, fields):
    result = copy.deepcopy(record)
    for path, value in fields.items():
        *parents, last = path.split(".")
        node = result
        for key in parents:
            node = node[key]
        if last not in node:
            raise SystemExit(f"psrr_variants: the record has no field {path}")
        node[last] = value
    return result


def config(name, folder):
    """A configuration of the locked limits, the crossings' six corners and this variant's netlists."""
    crossings = tomllib.loads((ROOT / "signoff" / "crossings.toml").read_text())
    lines = ['include = "signoff/vga.limits.toml"', f'name = "{name}"', "",
             "[spice]", f'options = "{crossings["spice"]["options"]}"', ""]
    for corner in crossings["corner"]:
        lines.append("[[corner]]")
        lines += [f"{key} = {json.dumps(value)}" for key, value in corner.items()]
        lines.append("")
    for cell in ("gain_cell", "vga"):
        lines += ["[[cell]]", f'name = "{cell}"', 'layout = ""',
                  f'schematic = "{(folder / f"{cell}.spice").relative_to(ROOT)}"', 'parasitics = "rc"', ""]
    lines += ["[[bench]]", 'name = "stage"', 'deck = "benches/stage.sp"',
              'post = ".venv/bin/python -m alegainsizer.stage"', ""]
    lines += ["[[bench]]", 'name = "psrr"', 'deck = "benches/psrr.sp"',
              'post = ".venv/bin/python -m alegainsizer.psrr"', "",
              "[[bench]]", 'name = "gain"', 'deck = "benches/gain.sp"',
              # the committed design's prediction at the eleven corners: the probe reads range and error, not the model error
              'post = "env GAIN_PREDICTION=build/crossings/vga.prediction.csv .venv/bin/python -m alegainsizer.gain"', ""]
    path = folder / "probe.toml"
    path.write_text("\n".join(lines))
    return path


def base_record(commit):
    """The record as committed, or as it stood at an earlier commit."""
    if not commit:
        return json.loads((ROOT / "design" / "vga.sizing.json").read_text())
    return json.loads(subprocess.run(["git", "show", f"{commit}:design/vga.sizing.json"], cwd=ROOT, check=True,
                                     capture_output=True, text=True).stdout)


def build(name, fields, commit=None):
    folder = FOLDER / slug(name)
    folder.mkdir(parents=True, exist_ok=True)
    record = changed(base_record(commit), fields)
    (folder / "vga.sizing.json").write_text(json.dumps(record, indent=2))
    for cell in ("gain_cell", "vga"):
        subprocess.run([str(HDL), str(ROOT / "generators" / f"{cell}.py"), str(folder / "vga.sizing.json"),
                        str(folder / f"{cell}.spice")], check=True, cwd=ROOT / "generators")
    return folder, config(slug(name), folder)


def simulate(path, bench, samples=0, corner=None):
    where = ["--corner", corner] if corner else []
    result = subprocess.run(["signoff", "sim", str(path.relative_to(ROOT)), bench, "--schematic",
                             "--samples", str(samples), *where], cwd=ROOT, capture_output=True, text=True)
    return result.stdout


def figures(output, bench, name):
    """{corner: value} of one figure from the lines that signoff sim prints for each run."""
    found = {}
    for corner, text in re.findall(rf"^{bench} (\S+): (.*)$", output, re.M):
        value = re.search(rf"\b{name}=(\S+?)(?:,|$)", text)
        if value:
            found[corner] = float(value.group(1))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="*", default=list(VARIANTS))
    parser.add_argument("--gain", action="store_true")
    parser.add_argument("--base", metavar="COMMIT", help="apply the variants to the record of this commit")
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--saturation", action="store_true")
    parser.add_argument("--stage", action="store_true")
    parser.add_argument("--false-points", action="store_true",
                        help="count the gain runs at tt over 20 mismatch samples that refuse a false operating point")
    parser.add_argument("--keep-log", metavar="FILE", help="with --gain and one variant: copy its tt gain log here")
    args = parser.parse_args()

    for name in args.names:
        folder, path = build(name, VARIANTS[name], args.base)
        print(f"== {name}: {VARIANTS[name] or 'the record as committed'}")
        output = simulate(path, "psrr")
        psrr, supply = figures(output, "psrr", "psrr_db"), figures(output, "psrr", "worse_supply_db")
        for corner in psrr:
            print(f"  {corner:<16} psrr {psrr[corner]:6.2f} dB   supply {supply[corner]:7.2f} dB")
        if psrr:
            print(f"  worst psrr {min(psrr.values()):.2f} dB at {min(psrr, key=psrr.get)}")
        if args.samples:
            spread = re.search(r"^psrr tt mismatch: .*?psrr_db=(\S+?)\.\.(\S+?)\(", simulate(path, "psrr", args.samples),
                               re.M)
            print(f"  {args.samples} samples at tt: psrr {spread.group(1)} to {spread.group(2)} dB" if spread
                  else "  mismatch: no psrr spread printed")
        if args.saturation:
            result = subprocess.run([str(ROOT / ".venv" / "bin" / "alegainsizer"), "prove", "vga", "--saturation",
                                     "--record", str(folder / "vga.sizing.json"), "--netlists", str(folder)],
                                    cwd=ROOT, capture_output=True, text=True)
            rows = re.findall(r"^(\S+) +(\S+)  (\S+) +(-?\d+\.\d) mV +\d+$", result.stdout, re.M)
            for corner, vctrl, device, margin in rows:
                if float(margin) < 40:
                    print(f"  saturation {corner:<16} VCTRL {vctrl}  {device:<18} {margin} mV")
            worst = re.search(r"^overall worst: (.*)$", result.stdout, re.M)
            print(f"  saturation worst: {worst.group(1) if worst else 'not found; ' + result.stderr[-300:]}")
        if args.false_points:
            simulate(path, "gain", 20, "tt")
            runs = sorted((ROOT / "build" / "signoff" / f"{slug(name)}.sim.gain" / "spec" / "gain").glob("tt*"))
            refused = [run.name for run in runs if "false operating point" in (run / "post.log").read_text()]
            print(f"  gain runs at tt with a false operating point: {len(refused)} of {len(runs)} {refused}")
        if args.stage:
            output = simulate(path, "stage")
            columns = ("span_db", "f3db_mhz", "cm_error_mv", "cm_ringing", "supply_db")
            found = {name: figures(output, "stage", name) for name in columns}
            for corner in found["span_db"]:
                print(f"  stage {corner:<16} " + "  ".join(f"{name} {found[name].get(corner, float('nan')):.4g}"
                                                         for name in columns))
        if args.gain:
            output = simulate(path, "gain")
            span, error = figures(output, "gain", "range_db"), figures(output, "gain", "error_db")
            for corner in span:
                print(f"  {corner:<16} range {span[corner]:6.2f} dB   error {error[corner]:5.2f} dB")
            if args.keep_log:
                log = ROOT / "build" / "signoff" / f"{slug(name)}.sim.gain" / "spec" / "gain" / "tt" / "run.log"
                Path(args.keep_log).write_text(f"* written by benches/probes/psrr_variants.py --gain '{name}': the gain "
                                               f"bench at tt on the record with {VARIANTS[name]}\n" + log.read_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())

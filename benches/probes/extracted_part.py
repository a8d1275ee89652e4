"""Benches of the schematic VGA with one part's extracted netlist in place of its subcircuit.

The part is extracted by `signoff extract signoff/vga.toml CELL` into build/extracted,
spliced into build/netlist/vga.spice, and each bench runs through signoff sim on that
netlist and on the plain schematic, from the same configuration and the same seeds.

    .venv/bin/python benches/probes/extracted_part.py CELL BENCH[:SAMPLES[:TEMP,...]] ...

For example `vga_offset_loop loop offset:40:-40,27,125` runs the loop bench at the five
corners and the offset bench over 40 samples at tt at each of three temperatures.
"""

import argparse
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probe"


class ProbeError(Exception):
    pass


def subcircuit(text, name):
    """The span of .subckt NAME ... .ends in a netlist, continuation lines included."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\b.*?^\.ends\b[^\n]*\n?", text, re.M | re.S | re.I)
    if not match:
        raise ProbeError(f"no subcircuit {name}")
    return match.span()


def splice(netlist, extracted, name):
    """The netlist with its subcircuit NAME replaced by the one of the extracted netlist."""
    start, end = subcircuit(netlist, name)
    first, last = subcircuit(extracted, name)
    return netlist[:start] + extracted[first:last].rstrip("\n") + "\n" + netlist[end:]


def value(item):
    return json.dumps(item) if not isinstance(item, dict) else \
        "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"


def config(name, folder, netlist):
    """The sign-off configuration with the top cell's schematic taken from netlist, its benches and
    its own rows."""
    source = tomllib.loads((ROOT / "signoff" / "vga.toml").read_text())
    lines = [f'include = {json.dumps(source["include"])}', f'name = "{name}"', "", "[spice]"]
    lines += [f"{key} = {value(entry)}" for key, entry in source["spice"].items()]
    for cell in source["cell"]:
        schematic = str(netlist.relative_to(ROOT)) if cell["name"] == "vga" else cell["schematic"]
        lines += ["", "[[cell]]", f'name = "{cell["name"]}"', 'layout = ""', f'schematic = "{schematic}"']
    for bench in source["bench"]:
        lines += ["", "[[bench]]"] + [f"{key} = {value(entry)}" for key, entry in bench.items()]
    # the project's own rows, among them those over mismatch samples, which spec/values.csv lists
    for row in source.get("spec", []):
        lines += ["", "[[spec]]"] + [f"{key} = {value(entry)}" for key, entry in row.items()]
    path = folder / f"{name}.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def sample_values(name, bench):
    """{run: {row: value}} from spec/values.csv of a signoff sim run; a row's second value at one
    place (the upper end of a 3 sigma span) gets _high, its first _low."""
    found = {}
    path = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / "values.csv"
    with path.open() as stream:
        for entry in csv.DictReader(stream):
            figures = found.setdefault(entry["where"], {})
            if entry["row"] in figures:
                figures[f"{entry['row']}_low"] = figures.pop(entry["row"])
                figures[f"{entry['row']}_high"] = float(entry["value"])
            else:
                figures[entry["row"]] = float(entry["value"])
    if not found:
        raise ProbeError(f"no values in {path}")
    return found


def simulate(path, bench, samples, temp):
    command = ["signoff", "sim", str(path.relative_to(ROOT)), bench, "--schematic", "--samples", str(samples)]
    if samples:
        command += ["--corner", "tt"]
    if temp is not None:
        command += ["--at", f"temp={temp}"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise ProbeError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def runs(output, bench):
    """{run: {figure: value}} from the lines that signoff sim prints, one per corner or sample; a figure
    printed several times comes as its least and greatest value, LOW..HIGH, which give _low and _high."""
    found = {}
    for run, text in re.findall(rf"^{bench} (\S+): (.*)$", output, re.M):
        figures = found.setdefault(run, {})
        for key, low, high in re.findall(r"\b(\w+)=([-+0-9.eE]+?)(?:\.\.([-+0-9.eE]+))?(?=[\s,]|$)", text):
            if high:
                figures[f"{key}_low"], figures[f"{key}_high"] = float(low), float(high)
            else:
                figures[key] = float(low)
    if not found:
        raise ProbeError(f"no {bench} figures in:\n{output}")
    return found


def parse_bench(text):
    parts = text.split(":")
    samples = int(parts[1]) if len(parts) > 1 else 0
    temps = [float(temp) for temp in parts[2].split(",")] if len(parts) > 2 else [None]
    return parts[0], samples, temps


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell")
    parser.add_argument("benches", nargs="+", metavar="BENCH[:SAMPLES[:TEMPS]]")
    parser.add_argument("--out", type=Path, help="write every figure of every run as CSV")
    args = parser.parse_args()

    folder = FOLDER / f"extracted_{args.cell}"
    folder.mkdir(parents=True, exist_ok=True)
    subprocess.run(["signoff", "extract", "signoff/vga.toml", args.cell], cwd=ROOT, check=True)
    netlist = (ROOT / "build" / "netlist" / "vga.spice").read_text()
    extracted = (ROOT / "build" / "extracted" / f"{args.cell}.spice").read_text()
    spliced = folder / "vga.spice"
    spliced.write_text(f"* build/netlist/vga.spice with {args.cell} from build/extracted, "
                       "written by benches/probes/extracted_part.py\n" + splice(netlist, extracted, args.cell))
    configs = {"schematic": config(f"schematic_{args.cell}", folder, ROOT / "build" / "netlist" / "vga.spice"),
               "extracted": config(f"extracted_{args.cell}", folder, spliced)}

    rows = []
    for text in args.benches:
        bench, samples, temps = parse_bench(text)
        for temp in temps:
            found = {}
            for view, path in configs.items():
                output = simulate(path, bench, samples, temp)
                found[view] = sample_values(path.stem, bench) if samples else runs(output, bench)
            at = "" if temp is None else f" at {temp:g} C"
            print(f"== {bench}{at}, {samples or 'no'} samples")
            for run in found["schematic"]:
                for figure, reference in found["schematic"][run].items():
                    other = found["extracted"].get(run, {}).get(figure)
                    rows.append((bench, "" if temp is None else f"{temp:g}", run, figure, reference, other))
                    shown = "missing" if other is None else f"{other:.6g}"
                    print(f"  {run:<12} {figure:<22} schematic {reference:<12.6g} extracted {shown}")

    if args.out:
        with args.out.open("w", newline="") as stream:
            writer = csv.writer(stream)
            writer.writerow(["bench", "temp", "run", "figure", "schematic", "extracted"])
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ProbeError as error:
        print(f"extracted_part: {error}", file=sys.stderr)
        sys.exit(1)

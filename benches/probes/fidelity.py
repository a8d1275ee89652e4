"""Fidelity of the compact RC view of the top cell against signoff's own RC netlist.

Both netlists run the same benches, exported from one commit with the post scripts of that
commit, so that a change of a deck while the long reference runs go on cannot enter the
comparison. The runs are:

    dc, bw and psrr at tt
    gain at five points of the window (gain5), at tt
    offset with mismatch off and 1 mV between the inputs (offset_fixed), at tt
    startup at tt, ss_cold and ff_hot

    .venv/bin/python benches/probes/fidelity.py run reference --jobs 4     signoff's own netlist (hours)
    .venv/bin/python benches/probes/fidelity.py run compact --jobs 4       build/extract/vga.spice
    .venv/bin/python benches/probes/fidelity.py spread schematic --jobs 3  offset samples, -40, 27, 125 C
    .venv/bin/python benches/probes/fidelity.py spread compact --jobs 3
    .venv/bin/python benches/probes/fidelity.py compare                    the table for doc/vga.rst

Every operating point of both runs must pass the false-state guards (no node outside the supply,
the supply current and the labelled nets against the sizing record) before it is compared.
"""

import argparse
import io
import math
import os
import re
import subprocess
import sys
import tarfile
from collections import defaultdict
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from alegainsizer import guard as record_guard, ngspice, post, record  # noqa: E402

FOLDER = ROOT / "build" / "probe" / "fidelity"
FROZEN = FOLDER / "frozen"
COMPACT = "build/extract/vga.spice"
RUNS = [("dc", "tt"), ("bw", "tt"), ("psrr", "tt"), ("gain5", "tt"), ("offset_fixed", "tt"),
        ("startup", "tt"), ("startup", "ss_cold"), ("startup", "ff_hot")]
# the fixed input of offset_fixed, INN above INP
OFFSET_INPUT = "1m"
TOLERANCE = {"idd": ("relative", 0.01), "f3db": ("relative", 0.03), "psrr": ("absolute", 0.5),
             "gain": ("absolute", 0.1), "offset": ("absolute", 0.2), "startup": ("relative", 0.05),
             "net": ("absolute", 1e-3)}
# offset samples at each of -40, 27 and 125 C, as the offset rows run them
SAMPLES = 40
LABELLED = ["OUTP", "OUTN", "xdut.out1p", "xdut.out1n", "xdut.out2p", "xdut.out2n", "xdut.nbias", "xdut.pbias",
            "xdut.xxloop_ainp", "xdut.xxloop_ainn", "xdut.xxloop_aoutp", "xdut.xxloop_aoutn",
            "xdut.xxloop_gs1", "xdut.xxloop_gs2"]


# process, temperature and supply of the runs at tt
TT = ("tt", 27.0, 1.8)


class ProbeError(RuntimeError):
    pass


def export(commit):
    """The benches and the package of one commit, with the two variant decks beside them."""
    archive = subprocess.run(["git", "archive", commit, "alegainsizer", "benches", "design"], cwd=ROOT, check=True,
                             capture_output=True).stdout
    FROZEN.mkdir(parents=True, exist_ok=True)
    with tarfile.open(fileobj=io.BytesIO(archive)) as tar:
        tar.extractall(FROZEN, filter="data")
    (FROZEN / "commit").write_text(commit + "\n")

    gain = (FROZEN / "benches" / "gain.sp").read_text()
    points = re.search(r"^foreach point ([\d ]+)$", gain, re.MULTILINE)
    if not points or "/ 30" not in gain:
        raise ProbeError("the gain deck has no 31-point loop to shorten")
    gain = gain.replace(points.group(0), "foreach point 0 1 2 3 4").replace("(vhi - vlo) / 30", "(vhi - vlo) / 4")
    title, rest = gain.split("\n", 1)
    gain = "* gain bench at five points of the window (benches/probes/fidelity.py), 1 pF on each output\n" + rest
    (FROZEN / "benches" / "gain5.sp").write_text(gain)

    offset = (FROZEN / "benches" / "offset.sp").read_text()
    if "vshort INN INP 0\n" not in offset:
        raise ProbeError("the offset deck has no vshort INN INP 0 to replace")
    offset = offset.replace("vshort INN INP 0\n", f"vshort INN INP {OFFSET_INPUT}\n")
    title, rest = offset.split("\n", 1)
    offset = (f"* offset bench with INN {OFFSET_INPUT}V above INP (benches/probes/fidelity.py), top of the control "
              f"window, offset loop closed\n{rest}")
    (FROZEN / "benches" / "offset_fixed.sp").write_text(offset)


def config(which):
    """The sign-off configuration of the probe: the benches of the export, no post scripts."""
    text = (ROOT / "signoff" / "vga.toml").read_text()
    text = re.sub(r'^extracted = .*\n', "", text, flags=re.MULTILINE)
    if which == "compact":
        text = text.replace('schematic = "build/netlist/vga.spice"\nparasitics = "rc"\n',
                            f'schematic = "build/netlist/vga.spice"\nparasitics = "rc"\nextracted = "{COMPACT}"\n')
        if f'extracted = "{COMPACT}"' not in text:
            raise ProbeError("the vga cell of signoff/vga.toml is not written as this probe expects")
    relative = FROZEN.relative_to(ROOT)
    text = re.sub(r'deck = "benches/(\w+)\.sp"', rf'deck = "{relative}/benches/\1.sp"', text)
    text = re.sub(r'^post = .*\n', "", text, flags=re.MULTILINE)
    for name in ("gain5", "offset_fixed"):
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{relative}/benches/{name}.sp"\nminutes = 6000\n'
    text = re.sub(r"^minutes = \d+", "minutes = 6000", text, flags=re.MULTILINE)

    # KLU solves an operating point of signoff's own netlist in about a minute, where Sparse 1.3 takes
    # half an hour; both netlists run with it
    options = re.search(r'^options = "([^"]*)"$', text, re.MULTILINE)
    if not options:
        raise ProbeError("signoff/vga.toml has no [spice] options line")
    text = text.replace(options.group(0), f'options = "{options.group(1)} klu"')
    path = FOLDER / f"{which}.toml"
    path.write_text(text)
    return path


def run_one(which, bench, corner):
    out = FOLDER / which / f"{bench}_{corner}"
    command = ["signoff", "sim", str((FOLDER / f"{which}.toml").relative_to(ROOT)), bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(ROOT))]
    with open(FOLDER / which / f"{bench}_{corner}.out", "w") as log:
        code = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode
    return bench, corner, code


def run(which, jobs, commit, only):
    if which not in ("reference", "compact"):
        raise ProbeError(f"run reference or compact, not {which}")
    if which == "compact" and not (ROOT / COMPACT).is_file():
        raise ProbeError(f"{COMPACT} is missing: make extract")
    if not (FROZEN / "commit").is_file():
        export(commit)
    elif (FROZEN / "commit").read_text().strip() != commit:
        raise ProbeError(f"{FROZEN} holds commit {(FROZEN / 'commit').read_text().strip()}, not {commit}")
    config(which)
    (FOLDER / which).mkdir(parents=True, exist_ok=True)
    runs = [item for item in RUNS if not only or f"{item[0]}_{item[1]}" in only or item[0] in only]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for bench, corner, code in pool.map(lambda item: run_one(which, *item), runs):
            print(f"{which} {bench} {corner}: signoff sim exited with {code}")


# comparison

def run_folder(which, bench, corner):
    folder = FOLDER / which / f"{bench}_{corner}" / "spec" / bench / corner
    if not (folder / "run.log").is_file():
        raise ProbeError(f"{folder}: no run.log")
    return folder


def frozen_post(module, *arguments):
    """Figures that a post script of the exported commit prints for one run."""
    # run from the export, whose package and record then come first on the path
    environment = {**os.environ, "PYTHONPATH": str(FROZEN)}
    result = subprocess.run([str(ROOT / ".venv" / "bin" / "python"), "-m", f"alegainsizer.{module}", *arguments],
                            cwd=FROZEN, capture_output=True, text=True, env=environment)
    if f"{FROZEN}/alegainsizer" not in subprocess.run(
            [str(ROOT / ".venv" / "bin" / "python"), "-c", f"import alegainsizer.{module} as m; print(m.__file__)"],
            cwd=FROZEN, capture_output=True, text=True, env=environment).stdout:
        raise ProbeError(f"alegainsizer.{module} is not taken from {FROZEN}")
    if result.returncode:
        raise ProbeError(f"{module} {' '.join(arguments)}: {result.stderr.strip()}")
    return {name: value for name, value in
            re.findall(rf"^(\w+) = ({post.NUMBER})$", result.stdout, re.MULTILINE)}


def guard(raw, condition, error=ProbeError, every_point=False):
    """The node guard and the record's guard on the operating points of a raw file; the labelled nets and the
    supply current of its first point."""
    problem = post.outside_supply(raw, error, every_point=every_point)
    if problem:
        raise error(f"{problem}: a false operating point")
    vectors = ngspice.read_raw(raw)
    missing = [name for name in [f"v({net.lower()})" for net in LABELLED] + ["i(vdd)"] if name not in vectors]
    if missing:
        raise error(f"{raw}: no {', '.join(missing)}")
    try:
        targets = record.guard_targets(record.load(record.DEFAULT), *condition, str(record.DEFAULT))
    except record.RecordError as reason:
        raise error(str(reason)) from None
    count = len(vectors["i(vdd)"]) if every_point else 1
    for index in range(count):
        nets = {net: float(vectors[f"v({net.lower()})"][index]) for net in LABELLED}
        idd = -1e3 * float(vectors["i(vdd)"][index])
        point = {"idd_ma": idd, "cm1_v": (nets["xdut.out1p"] + nets["xdut.out1n"]) / 2,
                 "cm2_v": (nets["xdut.out2p"] + nets["xdut.out2n"]) / 2, "cm3_v": (nets["OUTP"] + nets["OUTN"]) / 2,
                 "nbias_v": nets["xdut.nbias"], "pbias_v": nets["xdut.pbias"]}
        result = record_guard.problem(point, targets, record_guard.windows(targets))
        if result:
            raise error(f"{raw}, point {index}: {result[1]}: a false state")
        if index == 0:
            first = idd, nets
    return first


def measure_dc(which, found):
    folder = run_folder(which, "dc", "tt")
    guard(folder / "sweep.raw", TT, every_point=True)
    for name, value in frozen_post("dc", str(folder)).items():
        found[("idd", f"dc {name}")] = float(value)
    for raw in ("op_rail_low.raw", "op_rail_high.raw"):
        idd, nets = guard(folder / raw, TT)
        found.update({("net", f"dc {raw[3:-4]} {net}"): value for net, value in nets.items()})


def measure_bw(which, found):
    folder = run_folder(which, "bw", "tt")
    idd, nets = guard(folder / "op.raw", TT)
    found[("f3db", "bw")] = float(frozen_post("bw", str(folder / "run.log"))["f3db_mhz"])
    found[("idd", "bw op")] = idd
    found.update({("net", f"bw {net}"): value for net, value in nets.items()})


def measure_psrr(which, found):
    folder = run_folder(which, "psrr", "tt")
    idd, nets = guard(folder / "op.raw", TT)
    found[("psrr", "psrr")] = float(frozen_post("psrr", str(folder / "run.log"))["psrr_db"])
    found[("idd", "psrr op")] = idd


def measure_gain(which, found):
    folder = run_folder(which, "gain5", "tt")
    points = post.pairs((folder / "run.log").read_text(), "vctrl", "gain_db", ProbeError)
    if len(points) != 5:
        raise ProbeError(f"{folder}: {len(points)} gain points, not 5")
    for index, (vctrl, gain) in enumerate(points):
        idd, nets = guard(folder / f"op_{index}.raw", TT)
        found[("gain", f"gain at {vctrl:.4f} V")] = gain
        found[("idd", f"gain op at {vctrl:.4f} V")] = idd


def measure_offset(which, found):
    folder = run_folder(which, "offset_fixed", "tt")
    figures = frozen_post("offset", str(folder / "run.log"), "tt")
    for raw in ("refined.raw", "first.raw"):
        try:
            idd, nets = guard(folder / raw, TT)
        except ProbeError:
            continue
        found[("offset", "offset_fixed vos_mv")] = float(figures["vos_mv"])
        found.update({("net", f"offset {net}"): value for net, value in nets.items()})
        return
    raise ProbeError(f"{folder}: neither solution passes the guards")


def measure_startup(which, found, corner):
    folder = run_folder(which, "startup", corner)
    figures = frozen_post("startup", str(folder), corner)
    if float(figures.get("settled", 0)) != 1:
        raise ProbeError(f"{folder}: the VGA does not settle into its targets")
    for name, value in figures.items():
        if name.startswith("settle_") and name.endswith("_us"):
            found[("startup", f"startup {corner} {name}")] = float(value)


MEASURES = [("dc", measure_dc), ("bw", measure_bw), ("psrr", measure_psrr), ("gain5", measure_gain),
            ("offset_fixed", measure_offset)]
MEASURES += [(f"startup {corner}", lambda which, found, corner=corner: measure_startup(which, found, corner))
             for corner in ("tt", "ss_cold", "ff_hot")]


def measurements(which):
    """{(quantity, where): value} of one netlist's runs, each operating point guarded first, the runs refused
    by the guards or without a result with the reason, and the retries that the decks printed."""
    found, refused, retried = {}, {}, 0
    for name, measure in MEASURES:
        try:
            measure(which, found)
        except (ProbeError, ngspice.SpiceError) as problem:
            refused[name] = str(problem)
    for log in (FOLDER / which).glob("*/spec/*/*/run.log"):
        retried += len(re.findall(r"^retried(_refined)?(_vctrl)? = ", log.read_text(), re.MULTILINE))
    return found, refused, retried


def spread_run(which, jobs, samples=SAMPLES):
    """The offset bench's samples at -40, 27 and 125 C, on the compact netlist or the schematic."""
    out = FOLDER / f"spread_{which}"
    command = ["signoff", "sim", str((FOLDER / "compact.toml").relative_to(ROOT)), "offset", "--corner", "tt",
               "--samples", str(samples), "--at", "temp=-40,27,125", "-j", str(jobs), "--out", str(out.relative_to(ROOT))]
    if which == "schematic":
        command.insert(4, "--schematic")
    with open(FOLDER / f"spread_{which}.out", "w") as log:
        return subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode


def spread(which):
    """{temperature: offsets} of the finished samples of a spread run; a finished run without an offset fails."""
    found = defaultdict(list)
    for folder in sorted((FOLDER / f"spread_{which}" / "spec" / "offset").glob("tt_temp_*_sample_*")):
        if not list(folder.glob("refined.raw")) or "ladder_a = " not in (folder / "run.log").read_text():
            continue
        temperature = float(re.search(r"tt_temp_(-?[\d.]+)_sample_", folder.name).group(1))
        found[temperature].append(float(frozen_post("offset", str(folder / "run.log"), "tt")["vos_mv"]))
    if not found:
        raise ProbeError(f"spread_{which}: no finished sample")
    return found


def within(quantity, reference, compact):
    kind, limit = TOLERANCE[quantity]
    error = abs(compact - reference)
    if kind == "relative":
        error = error / abs(reference) if reference else math.inf
    return error, error <= limit


def compare():
    (reference, reference_refused, reference_retried) = measurements("reference")
    (compact, compact_refused, compact_retried) = measurements("compact")
    rows, failed = [], 0
    for key in sorted(set(reference) & set(compact)):
        quantity, where = key
        error, good = within(quantity, reference[key], compact[key])
        failed += not good
        kind, limit = TOLERANCE[quantity]
        rows.append((where, reference[key], compact[key], error, limit, kind, good))
    commit = (FROZEN / "commit").read_text().strip()
    print(f"fidelity of {COMPACT} against signoff's own RC netlist, benches of {commit}")
    print(f"{'where':<44} {'reference':>12} {'compact':>12} {'error':>10} {'bound':>8}")
    for where, first, second, error, limit, kind, good in rows:
        shown = f"{error * 100:.2f}%" if kind == "relative" else f"{error:.4g}"
        bound = f"{limit * 100:g}%" if kind == "relative" else f"{limit:g}"
        print(f"{where:<44} {first:12.6g} {second:12.6g} {shown:>10} {bound:>8} {'' if good else 'OUTSIDE'}")
    print(f"fidelity: {len(rows) - failed} of {len(rows)} within their tolerance")
    for which, refused, retried in (("reference", reference_refused, reference_retried),
                                    ("compact", compact_refused, compact_retried)):
        print(f"{which}: {retried} points solved again by the decks, {len(refused)} runs refused or without a result")
        for name, reason in refused.items():
            print(f"  {name}: {reason}")
    failed += len(compact_refused) + len(reference_refused)

    # an estimate of sigma from n samples is off by about sqrt(1/(2 n)) of it rms; the sigma is taken about
    # each temperature's own mean, over the temperatures that both runs reached
    first, second = spread("schematic"), spread("compact")
    temperatures = sorted(set(first) & set(second))
    if not temperatures:
        raise ProbeError("the spread runs share no temperature")

    def sigma(samples):
        centred = np.concatenate([np.array(samples[t]) - np.mean(samples[t]) for t in temperatures])
        return math.sqrt(float(np.sum(centred ** 2)) / (len(centred) - len(temperatures))), len(centred)

    (schematic, count_first), (extracted, count_second) = sigma(first), sigma(second)
    allowed = 2 * math.sqrt(1 / (2 * count_first) + 1 / (2 * count_second))
    ratio = extracted / schematic - 1
    good = abs(ratio) <= allowed
    failed += not good
    where = ", ".join(f"{t:g} C" for t in temperatures)
    print(f"offset sigma at {where}: schematic {schematic:.4g} mV over {count_first} samples, compact "
          f"{extracted:.4g} mV over {count_second}, {ratio * 100:+.1f}% against twice the sampling error, "
          f"{allowed * 100:.1f}% {'' if good else 'OUTSIDE'}")
    return 0 if not failed else 1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    runner = commands.add_parser("run")
    runner.add_argument("which", choices=["reference", "compact"])
    runner.add_argument("--jobs", type=int, default=2)
    runner.add_argument("--commit", default="HEAD")
    runner.add_argument("--only", nargs="*", default=[], help="bench or bench_corner names")
    spreads = commands.add_parser("spread")
    spreads.add_argument("which", choices=["schematic", "compact"])
    spreads.add_argument("--jobs", type=int, default=2)
    spreads.add_argument("--samples", type=int, default=SAMPLES, help="at each temperature")
    commands.add_parser("compare")
    args = parser.parse_args(argv)
    try:
        if args.command == "run":
            commit = subprocess.run(["git", "rev-parse", args.commit], cwd=ROOT, check=True, capture_output=True,
                                    text=True).stdout.strip()
            run(args.which, args.jobs, commit, args.only)
            return 0
        if args.command == "spread":
            return spread_run(args.which, args.jobs, args.samples)
        return compare()
    except (ProbeError, ngspice.SpiceError) as error:
        print(f"fidelity: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

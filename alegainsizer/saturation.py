"""Saturation margin of every MOS device of the VGA at its operating point."""

import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import ngspice, post, predict, record
from .devices import positional, statements

NETLISTS = (Path("build/netlist/gain_cell.spice"), Path("build/netlist/vga.spice"))
# the locked corners and the crossings of the specification's ranges
LIMITS = Path("signoff/crossings.toml")
FOLDER = Path("build/saturation")
TOP = "vga"
INSTANCE = "xdut"
PARAMETERS = ("vds", "vdsat", "vgs", "id")
BEGIN, END = "saturation-begin", "saturation-end"
WORKERS = 3

# the start-up branch: ps2 holds the start-up node near VSS in triode once I_B flows, which keeps ps3 off
STARTUP = tuple(f"xdut.xxcontrol.xxbias.xps{n}" for n in (1, 2, 3))

KIT_MOS = re.compile(r"^sky130_fd_pr__([np])fet_", re.I)
HEADER = re.compile(r"^m\.(\S+)\.(\S+):$")
MODEL = re.compile(r"^ {4}model {14}= \S+$")
VALUE = re.compile(r"^ +(\w+) +(\S+)$")


class SaturationError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    path: str
    polarity: str
    vds: float
    vdsat: float
    vgs: float
    id: float

    @property
    def margin(self):
        # ngspice prints vds, vgs and vdsat of a pfet multiplied by its type, so they are positive
        # in normal operation and vds - vdsat serves both polarities. A device conducting backwards
        # prints a negative vds and so a negative margin, which |vds| - |vdsat| would hide.
        return self.vds - self.vdsat

    @property
    def startup(self):
        return self.path in STARTUP

    @property
    def short(self):
        return self.path.removeprefix(INSTANCE + ".")


# deck
def deck(corner, vctrl, netlists=NETLISTS):
    includes = [f".include {Path(path).resolve()}" for path in netlists]
    return "\n".join([
        f"* saturation of the vga at {corner.name}, VCTRL = {vctrl:g} V",
        *predict.signoff_header(corner),
        *includes,
        "",
        f"vdd VDD 0 {corner.vdd:g}",
        "vref VREF 0 1.2",
        "vinp INP 0 1.2",
        "vinn INN 0 1.2",
        f"vctrl VCTRL 0 {vctrl:g}",
        "cloadp OUTP 0 1p",
        "cloadn OUTN 0 1p",
        f"{INSTANCE} VDD 0 INP INN OUTP OUTN VCTRL VREF {TOP}",
        "",
        # ngspice otherwise settles on a false operating point in rare cases
        ".nodeset v(xdut.out1p)=1.2 v(xdut.out1n)=1.2 v(xdut.out2p)=1.2 v(xdut.out2n)=1.2 "
        "v(OUTP)=1.2 v(OUTN)=1.2",
        "",
        ".control",
        "op",
        # a supply current outside 0 to 10 mA marks a false operating point: solve again by source stepping
        "let idd_op = -i(vdd)",
        "let suspect = (idd_op lt 0) or (idd_op gt 10m)",
        "if suspect",
        "reset",
        "option noopiter",
        "op",
        "end",
        "write op.raw",
        # altshow prints one device per block under its full name; the table form cuts names at 21 characters
        "set altshow",
        f"echo {BEGIN}",
        "show m : " + " ".join(PARAMETERS),
        f"echo {END}",
        ".endc",
        ".end",
        "",
    ])


# parser
def read_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SaturationError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SaturationError(f"{where}: {text} is not finite")
    return value


def parse(output):
    """Every device of the show block that the deck prints; raise SaturationError on anything else."""
    lines = output.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    stops = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(stops) != 1 or stops[0] < starts[0]:
        raise SaturationError(f"expected one {BEGIN} ... {END} block, found {len(starts)} starts and {len(stops)} ends")

    blocks, current = [], None
    for line_number, line in enumerate(lines[starts[0] + 1:stops[0]], start=starts[0] + 2):
        header = HEADER.match(line)
        if header:
            current = {"path": header.group(1), "element": header.group(2), "line": line_number,
                       "model": False, "values": {}}
            blocks.append(current)
            continue
        if current is None:
            raise SaturationError(f"line {line_number}: {line!r} before any device")
        if MODEL.match(line) and not current["model"] and not current["values"]:
            current["model"] = True
            continue
        value = VALUE.match(line)
        if not value or value.group(1) not in PARAMETERS or value.group(1) in current["values"]:
            raise SaturationError(f"line {line_number}: cannot read {line!r}")
        current["values"][value.group(1)] = read_number(value.group(2), f"line {line_number}")

    if not blocks:
        raise SaturationError("no device in the show block")
    devices, seen = [], set()
    for block in blocks:
        where = f"line {block['line']}, m.{block['path']}"
        missing = [name for name in PARAMETERS if name not in block["values"]]
        if not block["model"] or missing:
            raise SaturationError(f"{where}: incomplete, missing {', '.join(missing) or 'the model line'}")
        kind = re.search(r"([np])fet", block["element"])
        if not kind:
            raise SaturationError(f"{where}: neither an nfet nor a pfet")
        if block["path"] in seen:
            raise SaturationError(f"{where}: printed twice")
        seen.add(block["path"])
        values = block["values"]
        if values["vdsat"] < 0:
            raise SaturationError(f"{where}: vdsat {values['vdsat']:g} is negative, not the sign convention this check assumes")
        devices.append(Device(block["path"], kind.group(1), **values))
    return devices


# expected devices
def mos_instances(texts, top=TOP, prefix=INSTANCE):
    """{path: polarity} of every kit MOS device below the top cell, as ngspice names the path."""
    cells, current = {}, None
    for text in texts:
        for line in statements(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                current = cells.setdefault(words[1].lower(), [])
            elif head == ".ends":
                current = None
            elif head.startswith("x") and current is not None:
                plain = positional(words[1:])
                if len(plain) < 2:
                    raise SaturationError(f"{words[0]}: no subcircuit name")
                current.append((head, plain[-1].lower()))
    if top not in cells:
        raise SaturationError(f"no subcircuit {top} in the netlists")

    found = {}

    def walk(cell, path, depth):
        if depth > 20:
            raise SaturationError(f"{path}: subcircuits nested too deep")
        for instance, model in cells[cell]:
            kind = KIT_MOS.match(model)
            if model in cells:
                walk(model, f"{path}.{instance}", depth + 1)
            elif kind:
                found[f"{path}.{instance}"] = kind.group(1).lower()

    walk(top, prefix, 0)
    return found


def compare(devices, expected):
    """What differs between the reported devices and the netlist's MOS devices."""
    reported = {device.path: device.polarity for device in devices}
    problems = [f"{path} is in the netlist but not reported" for path in sorted(set(expected) - set(reported))]
    problems += [f"{path} is reported but not in the netlist" for path in sorted(set(reported) - set(expected))]
    problems += [f"{path} is a {reported[path]}fet in ngspice, a {expected[path]}fet in the netlist"
                 for path in sorted(set(expected) & set(reported)) if expected[path] != reported[path]]
    return problems


# margins
def worst(devices):
    """The device with the least margin, start-up devices left out."""
    counted = [device for device in devices if not device.startup]
    if not counted:
        raise SaturationError("no device outside the start-up")
    return min(counted, key=lambda device: device.margin)


def below(devices, limit=0.0):
    return [device for device in devices if not device.startup and device.margin < limit]


def listing(devices):
    """Every device of one run, least margin first, start-up devices marked."""
    lines = [f"{'device':<24} {'type':>4} {'vds':>9} {'vdsat':>9} {'vgs':>9} {'id':>11} {'margin':>10}  note"]
    for device in sorted(devices, key=lambda device: device.margin):
        note = "start-up" if device.startup else ("below 0" if device.margin < 0 else "")
        lines.append(f"{device.short:<24} {device.polarity + 'fet':>4} {device.vds:9.4f} {device.vdsat:9.4f} "
                     f"{device.vgs:9.4f} {device.id:11.3e} {device.margin * 1e3:7.1f} mV  {note}".rstrip())
    return "\n".join(lines) + "\n"


# runs
def folder_name(corner, vctrl):
    return f"{corner.name}_vctrl{vctrl:g}"


def simulate(jobs, workers=WORKERS):
    """(output, error) of each (folder, deck) job, no more than workers ngspice runs at once."""
    def one(job):
        try:
            return ngspice.run(*job), None
        except ngspice.SpiceError as error:
            return None, str(error)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, ngspice.cores()))) as pool:
        return list(pool.map(one, jobs))


def sweep(ends, expected, limits, netlists, folder):
    """(corner, VCTRL, devices) of every run that reads cleanly, and (corner, VCTRL, reason) of the others."""
    cases = [(corner, vctrl) for corner in predict.corners(limits) for vctrl in ends]
    jobs = [(Path(folder) / folder_name(corner, vctrl), deck(corner, vctrl, netlists))
            for corner, vctrl in cases]
    shutil.rmtree(folder, ignore_errors=True)
    results = simulate(jobs)

    rows, failures = [], []
    for (corner, vctrl), (run_folder, _), (output, error) in zip(cases, jobs, results):
        if error is None:
            try:
                devices = parse(output)
                post.within_supply(run_folder / "op.raw", SaturationError)
                problems = compare(devices, expected)
                if problems:
                    raise SaturationError("; ".join(problems))
                worst(devices)
            except SaturationError as problem:
                error = f"{run_folder / 'run.log'}: {problem}"
        if error is not None:
            failures.append((corner.name, vctrl, f"{corner.name} at VCTRL = {vctrl:g} V: {error}"))
            continue
        (run_folder / "margins.txt").write_text(listing(devices))
        rows.append((corner.name, vctrl, devices))
    return rows, failures


def report(rows, failures, count, ends, netlist, folder):
    print(f"saturation margin vds - vdsat at the operating point, {count} MOS devices of {netlist}, "
          f"VCTRL at the ends of the window {ends[0]:g} V and {ends[1]:g} V")
    width = max([8] + [len(name) for name, _, _ in rows + failures])
    print(f"{'corner':<{width}} {'VCTRL':>6}  {'worst device':<22} {'margin':>10} {'below 0 mV':>11}")
    for name, vctrl, devices in rows:
        least = worst(devices)
        print(f"{name:<{width}} {vctrl:6.2f}  {least.short:<22} {least.margin * 1e3:7.1f} mV {len(below(devices)):11d}")
    for name, vctrl, _ in failures:
        print(f"{name:<{width}} {vctrl:6.2f}  run failed")
    if not rows:
        return

    name, vctrl, devices = min(rows, key=lambda row: worst(row[2]).margin)
    least = worst(devices)
    print(f"overall worst: {least.short} at {name}, VCTRL = {vctrl:g} V, {least.margin * 1e3:.1f} mV")

    print()
    print("start-up devices, kept out of the worst margin")
    print(f"{'corner':<{width}} {'VCTRL':>6}  " + " ".join(f"{path.removeprefix(INSTANCE + '.'):>26}"
                                                         for path in STARTUP))
    for name, vctrl, devices in rows:
        found = {device.path: device for device in devices}
        columns = [f"{found[path].margin * 1e3:7.1f} mV at {found[path].id:9.2e} A" if path in found else "absent"
                   for path in STARTUP]
        print(f"{name:<{width}} {vctrl:6.2f}  " + " ".join(f"{column:>26}" for column in columns))

    print()
    failing = [(name, vctrl, device) for name, vctrl, devices in rows for device in below(devices)]
    if failing:
        print("devices out of saturation")
        print(f"{'corner':<{width}} {'VCTRL':>6}  {'device':<22} {'vds':>8} {'vdsat':>8} {'vgs':>8} {'id':>10} "
              f"{'margin':>10}")
        for name, vctrl, device in failing:
            print(f"{name:<{width}} {vctrl:6.2f}  {device.short:<22} {device.vds:8.4f} {device.vdsat:8.4f} "
                  f"{device.vgs:8.4f} {device.id:10.2e} {device.margin * 1e3:7.1f} mV")
    else:
        print("every device outside the start-up is in saturation")
    print(f"every device of each run is listed in {Path(folder)}/<corner>_vctrl<V>/margins.txt")


def prove(block=TOP, record_path=record.DEFAULT, limits=LIMITS, netlists=NETLISTS, folder=FOLDER):
    """Margin of every device at every corner and both ends of the control window; 1 if any falls short."""
    if block != TOP:
        raise SaturationError(f"no saturation check for {block}; {TOP} is the one")
    for path in netlists:
        if not Path(path).is_file():
            raise SaturationError(f"{path} not found; run make netlist first")
    window = record.load(record_path).get("controller", {}).get("window")
    if not isinstance(window, list) or len(window) != 2:
        raise SaturationError(f"{record_path}: controller.window is not a pair of voltages")
    ends = [float(value) for value in window]
    expected = mos_instances([Path(path).read_text() for path in netlists])

    rows, failures = sweep(ends, expected, limits, netlists, folder)
    report(rows, failures, len(expected), ends, netlists[-1], folder)
    for _, _, failure in failures:
        print(f"alegainsizer: {failure}", file=sys.stderr)
    return 1 if failures or any(below(devices) for _, _, devices in rows) else 0

import json
import os
import re
import shutil
import struct
import tempfile
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the unit tests' small device tables (tt, 27 C), swept by ngspice once per session, since
# table output is never committed; tables_fixture() writes them on first use
TABLES = Path(tempfile.gettempdir()) / f"alegainsizer-tables-{os.getpid()}" / "tables"


@pytest.fixture
def record_dict():
    return json.loads((ROOT / "design" / "vga.sizing.json").read_text())


def tables_fixture():
    """The fixture grid of alegainsizer tables --fixture in TABLES, swept on the first call."""
    if not TABLES.is_dir():
        from alegainsizer import tables
        tables.build(TABLES, grid=tables.FIXTURE, workers=3, temps=(27,), corners=("tt",), pnp=False,
                     resistors=("nom",), generator=tables.FIXTURE_GENERATOR)
    return TABLES


@pytest.fixture(scope="session")
def fixture_tables():
    yield tables_fixture()
    shutil.rmtree(TABLES.parent, ignore_errors=True)


def write_raw(path, vectors):
    """A binary ngspice raw file from {name: value}, names as ngspice writes them; a list of values per name
    makes one point per value, as a dc sweep or a transient."""
    names = list(vectors)
    columns = [list(vectors[name]) if numpy.ndim(vectors[name]) else [vectors[name]] for name in names]
    points = max(len(column) for column in columns)
    columns = [column * points if len(column) == 1 else column for column in columns]
    assert all(len(column) == points for column in columns)
    header = ["Title: test operating point", "Plotname: Operating Point", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}"
               for index, name in enumerate(names)]
    rows = [float(column[point]) for point in range(points) for column in columns]
    body = struct.pack(f"<{len(rows)}d", *rows)
    Path(path).write_bytes(("\n".join(header) + "\nBinary:\n").encode("ascii") + body)
    return Path(path)


def read_listing(path):
    """{name: value} of an operating point kept as "name value" text, "#" lines left out."""
    found = {}
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            name, value = line.split()
            found[name] = float(value)
    return found


def sane_point(vdd=1.8):
    return {"v(vdd)": vdd, "v(outp)": 1.2, "v(outn)": 1.2, "i(vdd)": -2.8e-3, "v(xdut.tail)": 0.0}


# the VGA as sources, on which the benches' test of the labelled nets runs in ngspice

LABELLED = ("outp", "outn", "xdut.out1p", "xdut.out1n", "xdut.out2p", "xdut.out2n", "xdut.nbias", "xdut.pbias",
            "xdut.xxloop.ainp", "xdut.xxloop.ainn", "xdut.xxloop.aoutp", "xdut.xxloop.aoutn", "xdut.xxloop.gs1",
            "xdut.xxloop.gs2")
STUB_VDD = 1.8


def sound_nets():
    found = {f"v({net})": 1.2 for net in LABELLED}
    found.update({"v(xdut.nbias)": 0.72, "v(xdut.pbias)": 0.65, "v(xdut.xxloop.aoutp)": 1.14,
                  "v(xdut.xxloop.aoutn)": 1.14, "v(xdut.xxloop.gs1)": 0.39, "v(xdut.xxloop.gs2)": 0.39,
                  "i(vdd)": -2.8e-3})
    return found


def stub(point):
    """The VGA as sources: each labelled net at its voltage in point, the supply current of its i(vdd), and
    outputs that follow the input by 5 and the supply by 0.01 in the ac runs."""
    def level(net):
        return f"{point[f'v({net})']:.10g}"

    lines = [".subckt vga VDD VSS INP INN OUTP OUTN VCTRL VREF", f"iload VDD VSS {-point['i(vdd)']:.10g}"]
    for net in ("out1p", "out1n", "out2p", "out2n", "nbias", "pbias"):
        lines.append(f"v{net} {net} VSS {level('xdut.' + net)}")
    for side, first, second in (("p", "INP", "INN"), ("n", "INN", "INP")):
        lines += [f"eout{side} OUT{side.upper()} sup{side} {first} {second} 5",
                  f"esup{side} sup{side} lev{side} VDD VSS 0.01",
                  f"vlev{side} lev{side} VSS {point[f'v(out{side})'] - 0.01 * STUB_VDD:.10g}"]
    lines += ["xxloop VSS vga_offset_loop", ".ends", ".subckt vga_offset_loop VSS"]
    for net in ("ainp", "ainn", "aoutp", "aoutn", "gs1", "gs2"):
        lines.append(f"v{net} {net} VSS {level('xdut.xxloop.' + net)}")
    return "\n".join(lines + [".ends"]) + "\n"


def run_stub(folder, bench, point):
    """What the bench prints when every operating point it solves is point."""
    from alegainsizer import ngspice
    body = (ROOT / "benches" / f"{bench}.sp").read_text().split("\n", 1)[1]
    text = f"* {bench} bench on a stand-in for the VGA\n.param vdd={STUB_VDD}\n" + stub(point) + body
    return ngspice.run(folder, text)


def retried(output, name):
    return len(re.findall(rf"^{name} = ", output, re.M))


# the run's condition as signoff sets it for a post script, and the guard lines of a sound point there

GUARD_ORDER = ("idd_ma", "cm1_v", "cm2_v", "cm3_v", "nbias_v", "pbias_v")


@pytest.fixture
def signoff_tt(monkeypatch):
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_TEMP", "27"),
                        ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)


def guard_point(process="tt", temp=27.0):
    """The middle of each guard target of the committed record."""
    from alegainsizer import record
    targets = record.guard_targets(record.load(ROOT / "design" / "vga.sizing.json"), process, temp, 1.8)
    return {name: (low + high) / 2 for name, (low, high) in targets.items()}


def guard_of(listing):
    """The guard lines' values of an operating point kept as a listing of its raw file."""
    def mean(first, second):
        return (listing[f"v({first})"] + listing[f"v({second})"]) / 2
    return {"idd_ma": -1e3 * listing["i(vdd)"], "cm1_v": mean("xdut.out1p", "xdut.out1n"),
            "cm2_v": mean("xdut.out2p", "xdut.out2n"), "cm3_v": mean("outp", "outn"),
            "nbias_v": listing["v(xdut.nbias)"], "pbias_v": listing["v(xdut.pbias)"]}


def guard_lines(count=1, point=None, **changes):
    """count points of guard lines as a bench echoes them, each at point (default guard_point()) with changes."""
    values = {**(point or guard_point()), **changes}
    return "".join(f"guard_{name} = {values[name]:.10g}\n" for name in GUARD_ORDER) * count

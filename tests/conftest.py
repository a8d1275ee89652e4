import json
import os
import shutil
import struct
import tempfile
from pathlib import Path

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
    makes one point per value, as a dc sweep."""
    names = list(vectors)
    columns = [list(vectors[name]) if isinstance(vectors[name], (list, tuple)) else [vectors[name]] for name in names]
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

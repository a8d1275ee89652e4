import json
import os
import re
import shutil
import subprocess

import pytest

from conftest import ROOT

# script, the variable that names its record, and the GDS it writes
CELLS = {
    "gain_cell": ("gain_cell.tcl", "GAIN_CELL_RECORD", "gain_cell.gds"),
    "offset_loop": ("offset_loop.tcl", "OFFSET_LOOP_RECORD", "vga_offset_loop.gds"),
    "control": ("control.tcl", "CONTROL_RECORD", "vga_control.gds"),
}


def magic(folder, script, env=None):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(ROOT / "layout" / script)],
                          cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env={**os.environ, **(env or {})})


def build(folder, record, cell="gain_cell"):
    script, variable, _ = CELLS[cell]
    return magic(folder, script, {variable: str(record)})


def gds(folder, cell):
    return folder / "build" / "layout" / CELLS[cell][2]


@pytest.mark.parametrize("cell", CELLS)
def test_layout_builds_from_the_record(tmp_path, cell):
    result = build(tmp_path, ROOT / "design" / "vga.sizing.json", cell)
    assert result.returncode == 0, result.stderr
    assert gds(tmp_path, cell).stat().st_size > 0


@pytest.mark.parametrize("cell", CELLS)
def test_layout_refuses_a_missing_record(tmp_path, cell):
    result = build(tmp_path, tmp_path / "absent.json", cell)
    assert result.returncode == 1
    assert not gds(tmp_path, cell).exists()


@pytest.mark.parametrize("cell", CELLS)
def test_layout_refuses_a_garbled_record(tmp_path, cell):
    record = tmp_path / "garbled.json"
    record.write_text('{"gain_cell": {"k": 2,')
    result = build(tmp_path, record, cell)
    assert result.returncode == 1
    assert not gds(tmp_path, cell).exists()


def test_layout_refuses_a_fractional_load(tmp_path, record_dict):
    record_dict["gain_cell"]["k"] = 2.25
    record = tmp_path / "fraction.json"
    record.write_text(json.dumps(record_dict))
    result = build(tmp_path, record)
    assert result.returncode == 1
    assert "whole number" in result.stderr + result.stdout


def test_loop_layout_refuses_units_that_do_not_fill_the_array(tmp_path, record_dict):
    record_dict["offset_loop"]["c"]["units"] = 21
    record = tmp_path / "odd.json"
    record.write_text(json.dumps(record_dict))
    result = build(tmp_path, record, "offset_loop")
    assert result.returncode == 1
    assert "do not fill" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda record: record["bias"]["amp"].update(compensation={"w": 10, "l": 10}), "no compensation capacitor"),
    (lambda record: record["controller"]["r_c"].update(series=2), "in series"),
    (lambda record: record["bias"].update(r_b_parallel=3), "do not stand symmetric"),
    (lambda record: record["bias"].update(tap_units=3), "upper end"),
    (lambda record: record["bias"].update(tap_units=16), "do not fit"),
])
def test_control_layout_refuses_what_it_cannot_draw(tmp_path, record_dict, change, message):
    change(record_dict)
    record = tmp_path / "changed.json"
    record.write_text(json.dumps(record_dict))
    result = build(tmp_path, record, "control")
    assert result.returncode == 1
    assert message in result.stderr
    assert not gds(tmp_path, "control").exists()


# the top cell

PARTS = {"gain_cell": "gain_cell", "vga_offset_loop": "offset_loop", "vga_control": "control"}
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL", "VREF")
PROBES = ("out1p", "out1n", "out2p", "out2n", "nbias", "pbias", "xxloop_ainn", "xxloop_ainp",
          "xxloop_aoutn", "xxloop_aoutp", "xxloop_gs1", "xxloop_gs2")
TOP_TEXTS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
print("top", top.name)
for index in layout.layer_indexes():
    for shape in top.shapes(index).each():
        if shape.is_text():
            print("text", shape.text.string, layout.get_info(index).layer)
"""


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("parts")
    for cell in PARTS.values():
        result = build(folder, ROOT / "design" / "vga.sizing.json", cell)
        assert result.returncode == 0, result.stderr
    return folder / "build" / "layout"


def top(folder, parts, missing=None):
    (folder / "build" / "layout").mkdir(parents=True)
    for name in PARTS:
        if name != missing:
            shutil.copy(parts / f"{name}.gds", folder / "build" / "layout")
    return magic(folder, "vga.tcl")


def test_top_layout_labels_every_port_and_probe_in_the_top_cell(tmp_path, parts):
    from test_guard_ring import python
    result = top(tmp_path, parts)
    assert result.returncode == 0, result.stderr
    listing = subprocess.run([python(), "-c", TOP_TEXTS, str(tmp_path / "build" / "layout" / "vga.gds")],
                             capture_output=True, text=True, timeout=60)
    assert listing.returncode == 0, listing.stderr
    lines = listing.stdout.splitlines()
    assert lines[0] == "top vga"
    texts = [line.split()[1] for line in lines[1:]]
    # each once, so that no net carries two names
    assert sorted(texts) == sorted(PORTS + PROBES)


def test_top_layout_places_the_cells_at_one_pitch(tmp_path, parts):
    result = top(tmp_path, parts)
    assert result.returncode == 0, result.stderr
    found = re.search(r"gain cells at x = ([-\d.]+), ([-\d.]+), ([-\d.]+) um", result.stdout)
    first, second, third = (float(value) for value in found.groups())
    assert second - first == pytest.approx(third - second, abs=0.01)
    assert second - first > 58


@pytest.mark.parametrize("missing", PARTS)
def test_top_layout_refuses_a_missing_part(tmp_path, parts, missing):
    result = top(tmp_path, parts, missing)
    assert result.returncode == 1
    assert f"{missing}.gds is missing" in result.stderr
    assert not (tmp_path / "build" / "layout" / "vga.gds").exists()

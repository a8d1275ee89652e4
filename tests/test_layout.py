import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "gain_cell.tcl"
LOOP_SCRIPT = ROOT / "layout" / "offset_loop.tcl"


def build(folder, record, script=SCRIPT, variable="GAIN_CELL_RECORD"):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(script)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env={**os.environ, variable: str(record)})


def build_loop(folder, record):
    return build(folder, record, LOOP_SCRIPT, "OFFSET_LOOP_RECORD")


def test_layout_builds_from_the_record(tmp_path):
    result = build(tmp_path, ROOT / "design" / "vga.sizing.json")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "layout" / "gain_cell.gds").stat().st_size > 0


def test_layout_refuses_a_missing_record(tmp_path):
    result = build(tmp_path, tmp_path / "absent.json")
    assert result.returncode == 1
    assert not (tmp_path / "build" / "layout" / "gain_cell.gds").exists()


def test_layout_refuses_a_garbled_record(tmp_path):
    record = tmp_path / "garbled.json"
    record.write_text('{"gain_cell": {"k": 2,')
    result = build(tmp_path, record)
    assert result.returncode == 1
    assert not (tmp_path / "build" / "layout" / "gain_cell.gds").exists()


def test_layout_refuses_a_fractional_load(tmp_path, record_dict):
    record_dict["gain_cell"]["k"] = 2.25
    record = tmp_path / "fraction.json"
    record.write_text(json.dumps(record_dict))
    result = build(tmp_path, record)
    assert result.returncode == 1
    assert "whole number" in result.stderr + result.stdout


def test_loop_layout_builds_from_the_record(tmp_path):
    result = build_loop(tmp_path, ROOT / "design" / "vga.sizing.json")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "build" / "layout" / "vga_offset_loop.gds").stat().st_size > 0
    assert "vga_offset_loop:" in result.stdout


def test_loop_layout_refuses_a_missing_record(tmp_path):
    result = build_loop(tmp_path, tmp_path / "absent.json")
    assert result.returncode == 1
    assert not (tmp_path / "build" / "layout" / "vga_offset_loop.gds").exists()


def test_loop_layout_refuses_a_garbled_record(tmp_path):
    record = tmp_path / "garbled.json"
    record.write_text('{"offset_loop": {"r":')
    result = build_loop(tmp_path, record)
    assert result.returncode == 1
    assert not (tmp_path / "build" / "layout" / "vga_offset_loop.gds").exists()


def test_loop_layout_refuses_units_that_do_not_fill_the_array(tmp_path, record_dict):
    record_dict["offset_loop"]["c"]["units"] = 21
    record = tmp_path / "odd.json"
    record.write_text(json.dumps(record_dict))
    result = build_loop(tmp_path, record)
    assert result.returncode == 1
    assert "do not fill" in result.stderr

import json
import os
import shutil
import subprocess

import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "gain_cell.tcl"


def build(folder, record):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    return subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, str(SCRIPT)], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300,
                          env={**os.environ, "GAIN_CELL_RECORD": str(record)})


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

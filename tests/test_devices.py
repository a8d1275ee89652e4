import os
import subprocess

import pytest

from alegainsizer import devices
from conftest import ROOT

HDL_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"

GOOD = """.SUBCKT cell a b vss
xm1
+ a b vss vss
+ sky130_fd_pr__nfet_01v8
+ w='4' l='0.3' ad='int((nf+1)/2) * w/nf * 0.29'
xr1 a b vss sky130_fd_pr__res_xhigh_po_0p69 l='40'
.ENDS
"""


def test_allowed_devices_pass():
    assert [m for _, m in devices.check(GOOD)] == ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__res_xhigh_po_0p69"]


def test_twenty_volt_device_fails():
    text = GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_20v0")
    with pytest.raises(devices.NetlistError, match="nfet_20v0"):
        devices.check(text)


def test_near_name_fails():
    text = GOOD.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(devices.NetlistError, match="01v8_lvt"):
        devices.check(text)


def test_ideal_element_fails():
    with pytest.raises(devices.NetlistError, match="primitive"):
        devices.check(GOOD.replace(".ENDS", "r9 a b 1k\n.ENDS"))


def test_garbled_netlist_fails():
    with pytest.raises(devices.NetlistError):
        devices.check("+ a b vss\n")
    with pytest.raises(devices.NetlistError, match="no device"):
        devices.check("* nothing\n")


def generate(record_path, out_path):
    if not HDL_PYTHON.exists():
        pytest.fail(f"{HDL_PYTHON} is missing: run make venvs")
    return subprocess.run([str(HDL_PYTHON), str(ROOT / "generators" / "gain_cell.py"), str(record_path), str(out_path)],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})


def test_generated_netlist_uses_only_kit_devices(tmp_path):
    out = tmp_path / "gain_cell.spice"
    result = generate(ROOT / "design" / "vga.sizing.json", out)
    assert result.returncode == 0, result.stderr
    found = devices.check(out.read_text())
    models = {m for _, m in found}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_0p69"}


def test_generator_follows_k(tmp_path, record_dict):
    import json
    record_dict["gain_cell"]["k"] = 1
    path = tmp_path / "k1.json"
    path.write_text(json.dumps(record_dict))
    out = tmp_path / "k1.spice"
    assert generate(path, out).returncode == 0
    text = out.read_text()
    # K = 1: loads as wide as the input pair, sources 2 (1 + 1 + trim) fingers
    fingers = round(2 * (2 + record_dict["gain_cell"]["trim"]))
    source = record_dict["gain_cell"]["source"]
    width = fingers * source["w"]
    assert "xm3\n+ OUTN OUTN ltail VSS \n+ sky130_fd_pr__nfet_01v8\n+ w='8' l='0.3' nf='2'" in text
    assert f"xmpn\n+ OUTN IBP VDD VDD \n+ sky130_fd_pr__pfet_01v8\n+ w='{width}' l='{source['l']}' nf='{fingers}'" in text


def test_generator_refuses_missing_and_garbled_records(tmp_path):
    missing = generate(tmp_path / "absent.json", tmp_path / "a.spice")
    assert missing.returncode == 1 and "no sizing record" in missing.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    result = generate(garbled, tmp_path / "b.spice")
    assert result.returncode == 1 and "not a sizing record" in result.stderr
    assert not (tmp_path / "a.spice").exists() and not (tmp_path / "b.spice").exists()

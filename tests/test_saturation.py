import json
import os
import shutil

import pytest

from alegainsizer import cells, ngspice, post, saturation
from alegainsizer.saturation import Device, SaturationError
from conftest import ROOT

# six of the 105 blocks that ngspice 45 printed at tt, VCTRL = 0.15 V
SNIPPET = """\
No. of Data Rows : 1
saturation-begin
m.xdut.xxcell3.xmpc2.msky130_fd_pr__pfet_01v8:
    model              = xdut.xxcell3.xmpc2:pshort_model.22
        vds              0.911508
      vdsat              0.218203
        vgs                1.1341
         id           2.32432e-05
m.xdut.xxcell1.xm1_0.msky130_fd_pr__nfet_01v8:
    model              = xdut.xxcell1.xm1_0:nshort_model.22
        vds              0.786453
      vdsat              0.084147
        vgs              0.785344
         id            1.0604e-05
m.xdut.xxcontrol.xxcontroller.xpc2.msky130_fd_pr__pfet_01v8:
    model              = xdut.xxcontrol.xxcontroller.xpc2:pshort_model.24
        vds              0.267832
      vdsat             0.0660275
        vgs              0.705978
         id           0.000110836
m.xdut.xxcontrol.xxbias.xps3.msky130_fd_pr__nfet_01v8:
    model              = xdut.xxcontrol.xxbias.xps3:nshort_model.37
        vds               0.59188
      vdsat             0.0449821
        vgs              0.011122
         id           3.62012e-14
m.xdut.xxcontrol.xxbias.xps2.msky130_fd_pr__nfet_01v8:
    model              = xdut.xxcontrol.xxbias.xps2:nshort_model.21
        vds              0.011028
      vdsat              0.137071
        vgs               0.72626
         id           1.39131e-06
m.xdut.xxcontrol.xxbias.xps1.msky130_fd_pr__pfet_01v8:
    model              = xdut.xxcontrol.xxbias.xps1:pshort_model.42
        vds               1.78437
      vdsat              0.736147
        vgs               1.79774
         id           1.39131e-06
saturation-end
Note: Simulation executed from .control section
"""


def by_path(devices):
    return {device.path: device for device in devices}


def device(path, vds, vdsat, polarity="n"):
    return Device(path, polarity, vds, vdsat, 0.8, 1e-5)


def test_every_block_is_read():
    found = by_path(saturation.parse(SNIPPET))
    assert len(found) == 6
    assert found["xdut.xxcell3.xmpc2"].polarity == "p"
    assert found["xdut.xxcell1.xm1_0"].polarity == "n"
    assert found["xdut.xxcontrol.xxbias.xps3"].id == pytest.approx(3.62012e-14)
    assert found["xdut.xxcell1.xm1_0"].vgs == pytest.approx(0.785344)


def test_nfet_margin_by_hand():
    pair = by_path(saturation.parse(SNIPPET))["xdut.xxcell1.xm1_0"]
    assert pair.margin == pytest.approx(0.786453 - 0.084147)


def test_pfet_margin_by_hand():
    # node voltages of the same run: source at VDD = 1.8 V, drain (trimg) at 0.8831695 V, and
    # vbs = -2.66118 mV, the drop over each of the internal source and drain resistances
    load = by_path(saturation.parse(SNIPPET))["xdut.xxcell3.xmpc2"]
    assert load.vds > 0
    assert load.vds == pytest.approx((1.8 - 0.8831695) - 2 * 0.00266118, abs=1e-6)
    assert load.margin == pytest.approx(0.911508 - 0.218203)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_either_order(order):
    devices = [device("xdut.xxcell1.xmti", 0.40, 0.30), device("xdut.xxcell2.xmti", 0.40, 0.35)][::order]
    assert saturation.worst(devices).path == "xdut.xxcell2.xmti"
    assert saturation.worst(devices).margin == pytest.approx(0.05)


def test_startup_kept_out_of_the_worst():
    # the pull-up here is pushed deep into triode, below every other device, and the
    # sense device ps2 sits in triode by design; the worst is the next device
    devices = [item for item in saturation.parse(SNIPPET) if item.path != "xdut.xxcontrol.xxbias.xps1"]
    devices.append(device("xdut.xxcontrol.xxbias.xps1", 0.01, 0.70, "p"))
    assert saturation.worst(devices).path == "xdut.xxcontrol.xxcontroller.xpc2"
    assert saturation.below(devices) == []
    text = saturation.listing(devices)
    assert len(text.splitlines()) == len(devices) + 1
    assert [line.split()[0] for line in text.splitlines() if line.endswith("start-up")] == \
        ["xxcontrol.xxbias.xps1", "xxcontrol.xxbias.xps2", "xxcontrol.xxbias.xps3"]


@pytest.mark.parametrize("output", [
    "",
    "saturation-begin\nsaturation-end\n",
    SNIPPET.replace("saturation-end\n", ""),
    SNIPPET.replace("0.911508", "?????????"),
    SNIPPET.replace("         id           3.62012e-14\n", ""),
    SNIPPET.replace("        vgs                1.1341\n", "        vgs                1.1341\n        vbs         -0.00266\n"),
    SNIPPET.replace("m.xdut.xxcontrol.xxbias.xps1.", "m.xdut.xxcontrol.xxbias.xps2."),
    SNIPPET.replace("m.xdut.xxcell1.xm1_0.msky130_fd_pr__nfet_01v8:", "m.xdut.xxcell1.xm1_0. m.xdut.xxcell1.xm2"),
])
def test_garbled_output_fails(output):
    with pytest.raises(SaturationError):
        saturation.parse(output)


def test_missing_device_is_named():
    expected = {"xdut.xxcell1.xm1_0": "n", "xdut.xxcell1.xm2_0": "n"}
    problems = saturation.compare([device("xdut.xxcell1.xm1_0", 0.8, 0.1)], expected)
    assert problems == ["xdut.xxcell1.xm2_0 is in the netlist but not reported"]


NETLISTS = [ROOT / "build" / "netlist" / "gain_cell.spice", ROOT / "build" / "netlist" / "vga.spice"]


@pytest.mark.skipif(not NETLISTS[-1].is_file() or not os.environ.get("PDK_ROOT") or not shutil.which("ngspice"),
                    reason="needs the built netlist, the kit and ngspice")
def test_every_device_reported_at_tt(tmp_path):
    window = json.loads((ROOT / "design" / "vga.sizing.json").read_text())["controller"]["window"]
    corner = cells.Corner("tt", "tt", 27, 1.8, "nom")
    output = ngspice.run(tmp_path, saturation.deck(corner, window[0], NETLISTS))
    devices = saturation.parse(output)
    expected = saturation.mos_instances([path.read_text() for path in NETLISTS])
    assert len(devices) == len(expected)
    assert saturation.compare(devices, expected) == []
    found = by_path(devices)
    for half in ("xm1_0", "xm2_0", "xm1_1", "xm2_1"):
        assert found[f"xdut.xxcell1.{half}"].margin > 0
    assert post.within_supply(tmp_path / "op.raw", SaturationError) > 100


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
def test_deck_loads_the_resistor_and_capacitor_corner():
    low = saturation.deck(cells.Corner("ss_cold_low_rc", "ss", -40, 1.8, "low", "low"), 0.9)
    assert "parameters_res_low.spice" in low and "rescap/res_low__cap_low.spice" in low
    assert "parameters_fet_ss.spice" in low and "corners/ss.spice" in low
    typical = saturation.deck(cells.Corner("tt", "tt", 27, 1.8), 0.9)
    assert "rescap/res_typical__cap_typical.spice" in typical and "parameters_res_nom.spice" in typical


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit")
@pytest.mark.parametrize("process, res, cap, kit", [("xx", "nom", "nom", "sky130A"), ("ss", "low", "high2", "sky130A"),
                                                    ("tt", "nom", "nom", "nokit")])
def test_unknown_corner_or_kit_fails(process, res, cap, kit):
    with pytest.raises(ngspice.KitError):
        ngspice.corner_models(process, res, cap, kit)

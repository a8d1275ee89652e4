import json
import os
import re
import subprocess

import pytest

from alegainsizer import devices, record
from conftest import ROOT

HDL_PYTHON = ROOT / ".venv-hdl" / "bin" / "python"


def generate(record_path, out_path):
    if not HDL_PYTHON.exists():
        pytest.fail(f"{HDL_PYTHON} is missing: run make venvs")
    return subprocess.run([str(HDL_PYTHON), str(ROOT / "generators" / "vga.py"), str(record_path), str(out_path)],
                          capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})


def gain_cell_netlist(tmp_path, record_path):
    out = tmp_path / "gain_cell.spice"
    subprocess.run([str(HDL_PYTHON), str(ROOT / "generators" / "gain_cell.py"), str(record_path), str(out)],
                   check=True, capture_output=True, env={**os.environ, "PYTHONPATH": ""})
    return out.read_text()


def fingers(text, instance):
    found = re.search(rf"^{instance}\n(?:\+ [^\n]*\n)*?\+ w='[^']+' l='[^']+' nf='(\d+)'", text, re.M)
    assert found, f"no {instance} in the netlist"
    return int(found.group(1))


def test_vga_uses_only_kit_devices_and_its_own_cells(tmp_path):
    out = tmp_path / "vga.spice"
    result = generate(ROOT / "design" / "vga.sizing.json", out)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert ".SUBCKT gain_cell" not in text
    found = devices.check(gain_cell_netlist(tmp_path, ROOT / "design" / "vga.sizing.json") + text)
    models = {model for _, model in found}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_xhigh_po_0p69",
                      "sky130_fd_pr__cap_mim_m3_1", "gain_cell", "vga_control", "vga_bias", "vga_controller",
                      "vga_offset_loop"}
    # 22 MIM units per side make the two 40 pF integrator capacitors
    assert sum(model == "sky130_fd_pr__cap_mim_m3_1" for _, model in found) == 44
    assert sum(model == "gain_cell" for _, model in found) == 3
    assert not re.search(r"^\+ .*\bm='[^1']", text, re.M)


def test_vga_ports_in_order(tmp_path):
    out = tmp_path / "vga.spice"
    assert generate(ROOT / "design" / "vga.sizing.json", out).returncode == 0
    header = re.search(r"^\.SUBCKT vga\n\+ ([^\n]+)", out.read_text(), re.M).group(1).split()
    assert header == ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "VCTRL", "VREF"]


def test_control_cell_holds_the_bias_the_controller_and_the_copies(tmp_path):
    out = tmp_path / "vga_control.spice"
    result = subprocess.run([str(HDL_PYTHON), str(ROOT / "generators" / "control.py"),
                             str(ROOT / "design" / "vga.sizing.json"), str(out)],
                            capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    header = re.search(r"^\.SUBCKT vga_control\n\+ ([^\n]+)", text, re.M).group(1).split()
    assert header == ["VDD", "VSS", "VREF", "VCTRL", "PBIAS", "NBIAS"] + \
        [f"{line}{n}" for line in ("ITAIL", "ILOAD", "IBP", "IBN") for n in (1, 2, 3)]
    body = re.search(r"^\.SUBCKT vga_control\n(.*?)^\.ENDS", text, re.M | re.S).group(1)
    instances = re.findall(r"^(x\w+)$", body, re.M)
    assert sorted(instances) == sorted(["xxbias", "xxcontroller"] + [f"x{kind}{n}" for kind in ("pbn", "nbp")
                                                                       for n in (1, 2, 3)])
    # each copy of I_B into a cell is as large as the bias's own diode
    assert fingers(text, "xpbn1") == fingers(text, "xpbd") == 10
    assert fingers(text, "xnbp3") == fingers(text, "xnbd") == 10


def test_load_share_follows_k_and_the_rest_does_not(tmp_path, record_dict):
    """Input tail share 10 (1 + 1.2 + 0.5) = 27 units; load share 10 (K + 1.2 - 0.5), 27 at K = 2 and 17 at K = 1."""
    shares = {}
    for k in (2, 1):
        record_dict["gain_cell"]["k"] = k
        path = tmp_path / f"k{k}.json"
        path.write_text(json.dumps(record_dict))
        out = tmp_path / f"k{k}.spice"
        assert generate(path, out).returncode == 0
        text = out.read_text()
        shares[k] = (fingers(text, "xpi1"), fingers(text, "xpl1"), fingers(text, "xpt1"))
    assert shares[2] == (27, 27, 12)
    assert shares[1] == (27, 17, 12)


def test_fractional_share_fails(tmp_path, record_dict):
    record_dict["controller"]["x_half"] = 1.25
    path = tmp_path / "half.json"
    path.write_text(json.dumps(record_dict))
    result = generate(path, tmp_path / "half.spice")
    assert result.returncode == 1 and "not a positive whole number" in result.stderr
    with pytest.raises(record.RecordError, match="whole number of mirror units"):
        record.check(record_dict)


def test_record_without_controller_fails_in_the_generator(tmp_path, record_dict):
    del record_dict["controller"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record_dict))
    result = generate(path, tmp_path / "short.spice")
    assert result.returncode == 1 and "bias and controller" in result.stderr
    with pytest.raises(record.RecordError, match="controller is missing"):
        record.check(record_dict)


@pytest.mark.parametrize("window", [[0.9, 0.15], [0.15], [0.15, 2.5], "0.15 0.9"])
def test_bad_window_fails(record_dict, window):
    record_dict["controller"]["window"] = window
    with pytest.raises(record.RecordError, match="window"):
        record.check(record_dict)


def test_benches_use_the_record_window(record_dict):
    low, high = record_dict["controller"]["window"]
    for bench in ("bw", "dc", "gain", "loop", "offset", "p1db", "psrr", "startup"):
        deck = (ROOT / "benches" / f"{bench}.sp").read_text()
        found = dict(re.findall(r"^\.param (vlo|vhi) = (\S+)", deck, re.M))
        assert float(found["vhi"]) == high, bench
        if "vlo" in found:
            assert float(found["vlo"]) == low, bench


def bench_deck(bench, netlists, corner=None):
    """A bench deck on the given netlists, at tt with the options that sign-off uses, or at a corner of
    signoff/vga.limits.toml with the header that signoff sim writes."""
    from alegainsizer import ngspice, predict
    text = (ROOT / "benches" / bench).read_text().splitlines()
    if corner is None:
        header = [f".lib {ngspice.model_library()} tt", ".temp 27", ".param vdd = 1.8",
                  ".option rshunt=1e12 itl1=500 gminsteps=0"]
    else:
        found = {entry.name: entry for entry in predict.corners(ROOT / "signoff" / "vga.limits.toml")}
        header = predict.signoff_header(found[corner], config=ROOT / "signoff" / "vga.toml")
    return "\n".join([text[0]] + header + [f".include {path}" for path in netlists] + text[1:]) + "\n"


def bench_run(folder, bench, netlists, corner=None):
    from alegainsizer import ngspice
    return ngspice.run(folder, bench_deck(bench, netlists, corner))


def patched_netlists(tmp_path, patch):
    import shutil
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "generators", copy / "generators")
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    netlists = []
    for name in ("gain_cell", "vga"):
        out = tmp_path / f"{name}.spice"
        result = subprocess.run([str(HDL_PYTHON), str(copy / "generators" / f"{name}.py"),
                                 str(ROOT / "design" / "vga.sizing.json"), str(out)], capture_output=True, text=True,
                                env={**os.environ, "PYTHONPATH": ""})
        assert result.returncode == 0, result.stderr
        netlists.append(out)
    return netlists


NO_KICK_CORNERS = ("tt", "ss_cold", "ff_hot")


@pytest.fixture(scope="module")
def startup_runs(tmp_path_factory):
    """The start-up bench on the schematic at tt, and on the copy without the kick device at three corners,
    two runs at a time; {name: (run folder, log)}."""
    from alegainsizer import ngspice
    work = tmp_path_factory.mktemp("startup")
    intact = [ROOT / "build" / "netlist" / "gain_cell.spice", ROOT / "build" / "netlist" / "vga.spice"]
    no_kick = patched_netlists(work, "no_startup_kick.patch")
    assert "xps3" not in no_kick[1].read_text()
    jobs = {"intact_tt": (intact, "tt")} | {f"no_kick_{corner}": (no_kick, corner) for corner in NO_KICK_CORNERS}
    logs = ngspice.run_all([(work / name, bench_deck("startup.sp", netlists, corner))
                            for name, (netlists, corner) in jobs.items()], workers=2)
    return {name: (work / name, log) for name, log in zip(jobs, logs)}


def startup_figures(startup_runs, name, corner):
    from alegainsizer import record, startup
    folder, log = startup_runs[name]
    sizing = record.load(ROOT / "design" / "vga.sizing.json")
    return startup.figures(folder, log, startup.targets(sizing, corner))[0]


def test_startup_at_tt(startup_runs):
    from alegainsizer import post, startup
    result = startup_figures(startup_runs, "intact_tt", "tt")
    print(result)
    assert result["settled"] == 1
    assert all(result[f"settle_{case}_us"] < 5 for case in ("fast", "slow", "held"))
    # the switches hold the zero-current state until the release at 2 us
    folder = startup_runs["intact_tt"][0]
    for end in ("low", "high"):
        for signal, held in (("pbias", 1.8), ("nbias", 0.0)):
            time, wave = post.read_columns(folder / f"held_{end}_{signal}", startup.StartupError)
            assert abs(wave[time < 1.99e-6] - held).max() < 1e-3


def without_kick(corner, figure, reason=None):
    marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
    return pytest.param(corner, figure, marks=marks, id=f"{corner}-{figure}")


# without ps3 the bias amplifier still starts the bias: in the zero-current state R_B sits at VSS, below the
# tap, so the subthreshold current of the amplifier's tail drives its output up until the follower conducts
# and pulls PBIAS down (on the 1 ms ramp at tt from VDD = 1.2 V on)
RAMP_STARTS = "the copy without the kick starts on this ramp through the bias amplifier's tail leakage"


@pytest.mark.parametrize("corner, figure", [
    *(without_kick(corner, figure, RAMP_STARTS) for corner in NO_KICK_CORNERS
      for figure in ("settled_fast", "settled_slow")),
    without_kick("tt", "settled_held"),
    without_kick("ss_cold", "settled_held"),
    without_kick("ff_hot", "settled_held", "at 125 C the held copy starts once released, through the same leakage"),
    without_kick("tt", "settled"),
    without_kick("ss_cold", "settled"),
    without_kick("ff_hot", "settled", "at 125 C every case starts the copy, so the row misses the fault"),
])
def test_without_the_startup_kick(startup_runs, corner, figure):
    result = startup_figures(startup_runs, f"no_kick_{corner}", corner)
    print(result)
    assert result[figure] == 0


@pytest.mark.usefixtures("signoff_tt")
def test_open_integrator_resistor_fails_the_offset_rows(tmp_path):
    from alegainsizer import offset
    netlists = patched_netlists(tmp_path, "open_integrator_resistor.patch")
    assert "open_end" in netlists[1].read_text()
    text = bench_run(tmp_path / "run", "offset.sp", netlists)
    # signoff counts a refused run as no catch, so the railed loop must still give its offset
    found = offset.figures(offset.parse(text, folder=tmp_path / "run"))
    assert abs(found["vos_mv"]) > 20 and found["settled"] == 0, found


def k_equals_one_run(tmp_path):
    """The gain bench's log on the schematic at tt of the record that the fault k_equals_one patches."""
    copy = tmp_path / "copy"
    (copy / "design").mkdir(parents=True)
    (copy / "design" / "vga.sizing.json").write_text((ROOT / "design" / "vga.sizing.json").read_text())
    patch = ROOT / "tests" / "faults" / "k_equals_one.patch"
    result = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    patched = copy / "design" / "vga.sizing.json"
    assert json.loads(patched.read_text())["gain_cell"]["k"] == 1
    netlists = []
    for name in ("gain_cell", "vga"):
        out = tmp_path / f"{name}.spice"
        made = subprocess.run([str(HDL_PYTHON), str(ROOT / "generators" / f"{name}.py"), str(patched), str(out)],
                              capture_output=True, text=True, env={**os.environ, "PYTHONPATH": ""})
        assert made.returncode == 0, made.stderr
        netlists.append(out)
    return bench_run(tmp_path / "run", "gain.sp", netlists)


def test_k_equals_one_fails_the_range_at_tt(tmp_path):
    # the fault k_equals_one patches the record, so it runs at a release only on the extracted top
    # cell (signoff/vga.toml); here its record is generated and the gain bench runs on the schematic
    from alegainsizer import gain
    found = gain.figures(gain.parse(k_equals_one_run(tmp_path)))["range_db"]
    print(f"range at tt with K = 1: {found:.2f} dB")
    assert found < 45


@pytest.mark.xfail(strict=True, reason="the guard refuses the run: with K = 1 the VGA draws 2.32 to 2.35 mA at tt, "
                   "16 to 17 % below the record's target and past its 15 % band, and signoff counts a refused run "
                   "as no catch of the fault")
@pytest.mark.usefixtures("signoff_tt")
def test_k_equals_one_run_is_judged_not_refused(tmp_path):
    from alegainsizer import gain
    k_equals_one_run(tmp_path)
    assert gain.main([str(tmp_path / "run" / "run.log"), "tt", "27"]) == 0


@pytest.mark.usefixtures("signoff_tt")
def test_intact_loop_meets_the_offset_at_tt(tmp_path):
    from alegainsizer import offset
    text = bench_run(tmp_path / "run", "offset.sp", [ROOT / "build" / "netlist" / "gain_cell.spice",
                                                      ROOT / "build" / "netlist" / "vga.spice"])
    assert abs(offset.figures(offset.parse(text, folder=tmp_path / "run"))["vos_mv"]) < 1

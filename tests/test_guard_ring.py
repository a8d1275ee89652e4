import functools
import hashlib
import os
import re
import subprocess

import pytest

from conftest import ROOT

CHECK = ROOT / "layout" / "guard_ring.py"
BUILDER = ROOT / "tests" / "guard_ring_cases.py"
SUMMARY = re.compile(r"ring ([\d.]+) um wide, largest licon gap ([\d.]+) um, largest mcon gap ([\d.]+) um")


@functools.lru_cache(maxsize=None)
def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        return None, "PYTHON_EXE is not set, it must name a Python with the klayout module"
    try:
        probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    except OSError as error:
        return None, f"PYTHON_EXE={python} cannot be run: {error}"
    if probe.returncode != 0:
        return None, f"PYTHON_EXE={python} has no klayout module: {probe.stderr.strip()}"
    return python, None


def python():
    found, problem = klayout_python()
    if problem:
        pytest.fail(problem)
    return found


def build(folder, case):
    path = folder / f"{case}.gds"
    result = subprocess.run([python(), str(BUILDER), case, str(path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    drawn = {}
    for line in result.stdout.splitlines():
        name, value = re.fullmatch(r"drawn (.+) ([\d.]+) um", line).groups()
        drawn[name] = float(value)
    return path, drawn


def check(path, *options):
    result = subprocess.run([python(), str(CHECK), str(path), *options], capture_output=True, text=True,
                            timeout=60)
    return result.returncode, result.stdout + result.stderr


def failures(output):
    return [line for line in output.splitlines() if line.startswith("guard_ring: FAIL:")]


# passing layouts

@pytest.mark.parametrize("case", ["closed", "outer_around_closed", "tap_050", "licon_gap_195", "mcon_gap_195",
                                  "two_closed"])
def test_guard_ring_passes(tmp_path, case):
    path, _ = build(tmp_path, case)
    code, output = check(path)
    assert code == 0, output
    assert output.splitlines()[-1] == "guard_ring: PASS"
    assert not failures(output)


def test_guard_ring_prints_what_the_builder_drew(tmp_path):
    path, drawn = build(tmp_path, "closed")
    code, output = check(path)
    assert code == 0, output
    width, licon, mcon = (float(value) for value in SUMMARY.search(output).groups())
    assert width == pytest.approx(drawn["width"], abs=0.01)
    assert licon == pytest.approx(drawn["licon gap"], abs=0.01)
    assert mcon == pytest.approx(drawn["mcon gap"], abs=0.01)
    assert "vga_integrator at (100.00, 200.00)" in output
    assert "ring met1 -> via -> met2 -> VSS (69/5) at (140.00, 186.00)" in output


@pytest.mark.parametrize("case, name", [("tap_050", "width"), ("licon_gap_195", "licon gap"),
                                        ("mcon_gap_195", "mcon gap")])
def test_guard_ring_limit_values_are_measured(tmp_path, case, name):
    path, drawn = build(tmp_path, case)
    code, output = check(path)
    assert code == 0, output
    measured = dict(zip(("width", "licon gap", "mcon gap"), (float(value) for value in SUMMARY.search(output).groups())))
    assert measured[name] == pytest.approx(drawn[name], abs=0.01)


def test_guard_ring_inner_ring_counts_as_a_device(tmp_path):
    path, _ = build(tmp_path, "inner_ring")
    code, output = check(path)
    assert code == 0, output
    assert "ring 0.60 um wide" in output
    assert "tap 2)" in output


def test_guard_ring_nested_instance_is_transformed(tmp_path):
    path, _ = build(tmp_path, "nested")
    code, output = check(path)
    assert code == 0, output
    assert "vga_integrator at (320.00, 370.00)" in output


def test_guard_ring_other_cell_by_option(tmp_path):
    path, _ = build(tmp_path, "no_cell")
    code, output = check(path, "--cell", "vga_output")
    assert code == 0, output
    assert "vga_output at (100.00, 200.00)" in output


# failing layouts

@pytest.mark.parametrize("case, phrase", [
    ("no_ring", "no closed ptap ring in vga_integrator"),
    ("gapped", "no closed ptap ring in vga_integrator"),
    ("device_outside", "diff at (95.50, 212.00) lies outside the ring"),
    ("not_joined", "the ring's net does not reach a VSS label of top cell TOP through metal"),
    ("joined_to_vdd", "does not reach a VSS label of top cell TOP through metal (it reaches VDD)"),
    ("outer_only", "no closed ptap ring in vga_integrator"),
    ("outer_around_gapped", "no closed ptap ring in vga_integrator"),
    ("outer_joined_inner_not", "the ring's net does not reach a VSS label"),
    ("tap_049", "ring tap 0.49 um wide"),
    ("licon_gap_205", "licon gap of 2.05 um"),
    ("mcon_gap_205", "mcon gap of 2.05 um"),
    ("met1_cut", "met1 over the ring is not closed"),
])
def test_guard_ring_fails(tmp_path, case, phrase):
    path, _ = build(tmp_path, case)
    code, output = check(path)
    assert code == 1, output
    assert any(phrase in line for line in failures(output)), output
    assert "guard_ring: PASS" not in output


def test_guard_ring_met1_cut_is_the_only_fault(tmp_path):
    path, _ = build(tmp_path, "met1_cut")
    code, output = check(path)
    assert code == 1, output
    assert len(failures(output)) == 1, output


@pytest.mark.parametrize("case, phrase", [
    ("two_unjoined_last", "does not reach a VSS label"),
    ("two_unjoined_first", "does not reach a VSS label"),
    ("two_magnified_last", "licon gap of 2.31 um"),
    ("two_magnified_first", "licon gap of 2.31 um"),
])
def test_guard_ring_judges_each_instance(tmp_path, case, phrase):
    path, _ = build(tmp_path, case)
    code, output = check(path)
    assert code == 1, output
    bad = failures(output)
    assert bad and all("vga_integrator at (300.00, 200.00)" in line for line in bad), output
    assert any(phrase in line for line in bad), output
    assert "guard_ring: vga_integrator at (100.00, 200.00): ring 0.60 um wide" in output
    assert "guard_ring: PASS" not in output


# layouts the check cannot judge

@pytest.mark.parametrize("case, phrase", [
    ("no_vss_label", "no VSS label in top cell TOP"),
    ("label_in_cell", "no VSS label in top cell TOP"),
    ("no_cell", "no cell vga_integrator"),
    ("no_cells", "no top cell"),
    ("two_tops", "2 top cells"),
])
def test_guard_ring_refuses_layout(tmp_path, case, phrase):
    path, _ = build(tmp_path, case)
    code, output = check(path)
    assert code == 2, output
    assert phrase in output
    assert "guard_ring: PASS" not in output


def test_guard_ring_refuses_unknown_net(tmp_path):
    path, _ = build(tmp_path, "closed")
    code, output = check(path, "--net", "VDD")
    assert code == 2, output
    assert "no VDD label in top cell TOP" in output


def test_guard_ring_refuses_missing_file(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2, output
    assert "guard_ring: FAIL: no such file" in output


def test_guard_ring_refuses_empty_file(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, output = check(path)
    assert code == 2, output
    assert "guard_ring: FAIL:" in output


def test_guard_ring_refuses_garbled_file(tmp_path):
    # fixed bytes that look random, the same on every run
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"".join(hashlib.sha256(str(index).encode()).digest() for index in range(64)))
    code, output = check(path)
    assert code == 2, output
    assert "guard_ring: FAIL: cannot read" in output


def test_guard_ring_refuses_truncated_file(tmp_path):
    path, _ = build(tmp_path, "closed")
    path.write_bytes(path.read_bytes()[:3000])
    code, output = check(path)
    assert code == 2, output
    assert "guard_ring: FAIL: cannot read" in output

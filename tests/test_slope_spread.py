"""benches/probes/slope_spread.py: the hand figure of the slope's spread and the runs it reads."""

import importlib.util
import json
import math
import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("slope_spread", ROOT / "benches" / "probes" / "slope_spread.py")
slope_spread = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(slope_spread)

KIT = Path(os.environ.get("PDK_ROOT", "/nonexistent"))


def made_up_unit():
    return {"body_ohm": 9800.0, "head_ohm": 100.0, "body": 0.04, "head": 0.06,
            "areas": {"rbody": ("w*l*mult", 4.0), "rhead": ("w*mult", 1.0)}}


def test_unit_sigma_weighs_the_body_and_both_heads():
    # by hand: 0.98 * 0.04 / sqrt(4) = 0.0196 and 0.01 * 0.06 / sqrt(1) = 0.0006 for each head
    total, sigma = slope_spread.unit_sigma(made_up_unit(), 1.0)
    assert total == pytest.approx(10000.0)
    assert sigma == pytest.approx(math.sqrt(0.0196 ** 2 + 2 * 0.0006 ** 2), rel=1e-9)
    _, doubled = slope_spread.unit_sigma(made_up_unit(), 2.0)
    assert doubled == pytest.approx(2 * sigma, rel=1e-9)


def test_ladder_sigma_of_a_quarter_tap():
    # a = R1 / (R1 + R2 + R3 + R4): d ln a = 0.75 e1 - 0.25 (e2 + e3 + e4), variance 0.75 sigma^2
    units = {"ladder": 4, "tap": 1, "mid": 2}
    assert slope_spread.ladder_sigma(units, 0.01, 1, 0) == pytest.approx(0.01 * math.sqrt(0.75))
    # the middle tap: 0.25 (e1 + e2) - 0.25 (e3 + e4), variance 0.25 sigma^2
    assert slope_spread.ladder_sigma(units, 0.01, 0, 1) == pytest.approx(0.005)
    # a and the middle tap share the ladder, so their difference is 0.5 e1 - 0.5 e2, variance
    # 0.5 sigma^2, not the two added in quadrature (1.0 sigma^2)
    both = slope_spread.ladder_sigma(units, 0.01, 1, -1)
    assert both == pytest.approx(0.01 * math.sqrt(0.5))


@pytest.mark.skipif(not (KIT / "sky130A").is_dir(), reason="needs sky130A under PDK_ROOT")
def test_kit_unit_of_the_record():
    # by hand from the kit's lines: 4.64e-2 / sqrt(0.69 * 3.8) = 2.866% for the body and
    # 6.3e-2 / sqrt(0.69) = 7.584% for each head, the heads 184 Ohm of about 12 kOhm
    unit = slope_spread.kit_unit(KIT, 0.69, 3.8)
    assert unit["body"] == pytest.approx(4.64e-2)
    assert unit["head"] == pytest.approx(6.3e-2)
    total, sigma = slope_spread.unit_sigma(unit, 1.0)
    assert 11000 < total < 13000
    assert unit["head_ohm"] == pytest.approx(188.2 / (0.69 - 0.056 + 1.41), rel=1e-6)
    assert sigma == pytest.approx(0.02823, abs=0.0002)


@pytest.mark.skipif(not (KIT / "sky130A").is_dir(), reason="needs sky130A under PDK_ROOT")
def test_kit_unit_refuses_a_kit_without_the_coefficient(tmp_path):
    folder = tmp_path / slope_spread.KIT
    folder.mkdir(parents=True)
    for name in ("models_global.spice", "models_resistors.spice", "parameters_res_nom.spice"):
        shutil.copy(KIT / slope_spread.KIT / name, folder / name)
    text = (folder / "models_global.spice").read_text()
    (folder / "models_global.spice").write_text(text.replace(slope_spread.BODY, "sw_mm_gone"))
    with pytest.raises(slope_spread.ProbeError, match="no value of"):
        slope_spread.kit_unit(tmp_path, 0.69, 3.8)


def test_kit_unit_refuses_a_missing_kit(tmp_path):
    with pytest.raises(slope_spread.ProbeError, match="cannot read"):
        slope_spread.kit_unit(tmp_path / "nokit", 0.69, 3.8)


def test_record_units_of_the_record():
    units = slope_spread.record_units(ROOT / "design" / "vga.sizing.json")
    assert (units["ladder"], units["tap"], units["mid"], units["r_b"], units["r_c_parallel"]) == (16, 4, 8, 2, 5)


def test_record_units_refuse_a_garbled_record(tmp_path, record_dict):
    path = tmp_path / "record.json"
    path.write_text("{not json")
    with pytest.raises(slope_spread.ProbeError, match="not JSON"):
        slope_spread.record_units(path)
    del record_dict["bias"]["r_b_parallel"]
    path.write_text(json.dumps(record_dict))
    with pytest.raises(slope_spread.ProbeError, match="missing"):
        slope_spread.record_units(path)


def test_record_units_refuse_a_tap_above_the_middle(tmp_path, record_dict):
    record_dict["bias"]["tap_units"] = record_dict["bias"]["mid_units"] + 1
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record_dict))
    with pytest.raises(slope_spread.ProbeError, match="do not make a ladder"):
        slope_spread.record_units(path)


def write_run(folder, place, slope, switch, factor=1.0, post=None):
    run = folder / "gain" / place.replace(" ", "_")
    run.mkdir(parents=True)
    (run / "post.log").write_text(post if post is not None else
                                  f"range_db = 58.0\nerror_db = 0.4\ndb_per_volt = {slope}\n")
    (run / "run.sp").write_text(f".param MC_MM_SWITCH = 0\n.param mismatch_factor = 1\n"
                                f".param MC_MM_SWITCH = {switch}\n.param mismatch_factor = {factor}\n")


def write_values(folder, places):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value"] + [f"range,{place},58.0" for place in places]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "values.csv"


def test_runs_read_the_nominal_run_and_the_samples(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    write_run(tmp_path, "tt", 90.0, 0)
    write_run(tmp_path, "tt sample 1", 88.0, 1)
    write_run(tmp_path, "tt sample 2", 93.0, 1)
    nominal, samples, found = slope_spread.runs(values, "gain")
    assert nominal == "tt" and samples == ["tt sample 1", "tt sample 2"]
    assert [found[place]["db_per_volt"] for place in samples] == [88.0, 93.0]
    # the last .param of the deck is in force
    assert found["tt sample 2"]["MC_MM_SWITCH"] == 1


def test_runs_refuse_a_nominal_run_with_mismatch(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    write_run(tmp_path, "tt", 90.0, 1)
    write_run(tmp_path, "tt sample 1", 88.0, 1)
    write_run(tmp_path, "tt sample 2", 93.0, 1)
    with pytest.raises(slope_spread.ProbeError, match="mismatch on"):
        slope_spread.runs(values, "gain")


def test_runs_refuse_samples_of_two_factors(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    write_run(tmp_path, "tt", 90.0, 0)
    write_run(tmp_path, "tt sample 1", 88.0, 1, factor=1.0)
    write_run(tmp_path, "tt sample 2", 93.0, 1, factor=2.0)
    with pytest.raises(slope_spread.ProbeError, match="one mismatch_factor"):
        slope_spread.runs(values, "gain")


def test_runs_refuse_one_sample(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1"])
    write_run(tmp_path, "tt", 90.0, 0)
    write_run(tmp_path, "tt sample 1", 88.0, 1)
    with pytest.raises(slope_spread.ProbeError, match="need 2 or more"):
        slope_spread.runs(values, "gain")


def test_runs_refuse_a_post_log_without_a_slope_or_with_a_garbled_one(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    write_run(tmp_path, "tt", 90.0, 0)
    write_run(tmp_path, "tt sample 1", 88.0, 1, post="range_db = 58.0\nerror_db = 0.4\n")
    write_run(tmp_path, "tt sample 2", 93.0, 1, post="range_db = 58.0\nerror_db = 0.4\ndb_per_volt = nan\n")
    with pytest.raises(slope_spread.ProbeError, match="no finite db_per_volt"):
        slope_spread.runs(values, "gain")
    (tmp_path / "gain" / "tt_sample_1" / "post.log").write_text("db_per_volt = 9x\n")
    with pytest.raises(slope_spread.ProbeError, match="unreadable figure line"):
        slope_spread.runs(values, "gain")
    (tmp_path / "gain" / "tt_sample_1" / "post.log").write_text(
        "range_db = 58.0\nerror_db = 0.4\ndb_per_volt = 88.0\ndb_per_volt = 89.0\n")
    with pytest.raises(slope_spread.ProbeError, match="printed twice"):
        slope_spread.runs(values, "gain")


def test_runs_refuse_a_garbled_values_table(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    values.write_text(values.read_text().replace("tt sample 1,58.0", "tt sample 1,fifty"))
    with pytest.raises(slope_spread.ProbeError, match="unreadable value"):
        slope_spread.runs(values, "gain")
    values.write_text("row;where;value\n")
    with pytest.raises(slope_spread.ProbeError, match="columns"):
        slope_spread.runs(values, "gain")


def test_runs_refuse_a_missing_post_log(tmp_path):
    values = write_values(tmp_path, ["tt", "tt sample 1", "tt sample 2"])
    write_run(tmp_path, "tt", 90.0, 0)
    write_run(tmp_path, "tt sample 1", 88.0, 1)
    with pytest.raises(slope_spread.ProbeError, match="cannot read"):
        slope_spread.runs(values, "gain")

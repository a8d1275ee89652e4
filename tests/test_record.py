import json

import pytest

from alegainsizer import record
from conftest import ROOT


def test_committed_record_reads():
    sizing = record.load(ROOT / "design" / "vga.sizing.json")
    assert sizing["gain_cell"]["k"] >= 1.5
    assert "generator" in sizing


def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="no sizing record"):
        record.load(tmp_path / "absent.json")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"gain_cell": {"k": 2,')
    with pytest.raises(record.RecordError, match="not JSON"):
        record.load(path)


def test_record_without_cell_fails(tmp_path, record_dict):
    del record_dict["gain_cell"]
    path = tmp_path / "short.json"
    path.write_text(json.dumps(record_dict))
    with pytest.raises(record.RecordError, match="gain_cell is missing"):
        record.load(path)


@pytest.mark.parametrize("field", ["k", "trim", "input", "sense"])
def test_record_missing_cell_field_fails(record_dict, field):
    del record_dict["gain_cell"][field]
    with pytest.raises(record.RecordError, match=field):
        record.check(record_dict)


def test_negative_width_fails(record_dict):
    record_dict["gain_cell"]["input"]["w"] = -4
    with pytest.raises(record.RecordError, match="input.w"):
        record.check(record_dict)


def test_k_just_below_limit_fails(record_dict):
    record_dict["gain_cell"]["k"] = 1.49
    with pytest.raises(record.RecordError, match="below 1.5"):
        record.check(record_dict)


def test_k_at_limit_and_conventional_cell_pass(record_dict):
    record_dict["gain_cell"]["k"] = 1.5
    record.check(record_dict)
    record_dict["gain_cell"]["k"] = 1
    record.check(record_dict)


def test_fractional_load_units_fail(record_dict):
    record_dict["gain_cell"]["k"] = 2.25
    with pytest.raises(record.RecordError, match="whole number"):
        record.check(record_dict)


def test_stage_points_follow_k(record_dict):
    record_dict["gain_cell"]["k"] = 3
    assert record.stage_points(record_dict) == [-0.6, 0.0, 1.0, 2.5]


@pytest.mark.parametrize("trim, passes", [(0.5, True), (0, False), (0.75, False)])
def test_trim_must_give_whole_sink_fingers(record_dict, trim, passes):
    record_dict["gain_cell"]["trim"] = trim
    if passes:
        record.check(record_dict)
    else:
        with pytest.raises(record.RecordError, match="trim|source fingers"):
            record.check(record_dict)


def test_committed_record_has_start_up_targets_at_every_corner():
    from alegainsizer import predict
    sizing = record.load(ROOT / "design" / "vga.sizing.json")
    corners = [corner.name for corner in predict.corners(ROOT / "signoff" / "vga.limits.toml")]
    assert sorted(sizing["startup"]["corners"]) == sorted(corners)
    for corner in corners:
        windows = record.startup_targets(sizing, corner)
        assert windows["idd_ma"][0] > 2 and windows["pbias_v"][1] < 1 and windows["nbias_v"][0] > 0.6


def test_record_without_start_up_targets_reads(record_dict):
    del record_dict["startup"]
    record.check(record_dict)
    with pytest.raises(record.RecordError, match="no startup section"):
        record.startup_targets(record_dict, "tt")


@pytest.mark.parametrize("change, message", [
    (lambda section: section["corners"]["tt"].pop("nbias_v"), "must hold exactly"),
    (lambda section: section["corners"]["tt"].update(vdd_v=[1.7, 1.9]), "must hold exactly"),
    (lambda section: section["corners"]["ss_cold"].update(pbias_v=[0.57, 0.53]), "does not rise"),
    (lambda section: section["corners"]["ss_cold"].update(pbias_v=[0.55, 0.55]), "does not rise"),
    (lambda section: section["corners"]["ff_hot"].update(out_v=[1.16, "1.26"]), "two numbers"),
    (lambda section: section["corners"]["ff_hot"].update(out_v=[1.16, True]), "two numbers"),
    (lambda section: section["corners"]["ff_hot"].update(out_v=[float("nan"), 1.26]), "two numbers"),
    (lambda section: section["corners"]["ff_hot"].update(out_v=[1.16]), "two numbers"),
    (lambda section: section["corners"]["tt"].update(out_v=[1.16, 1.81]), "outside the supply"),
    (lambda section: section["corners"]["tt"].update(nbias_v=[-0.01, 0.75]), "outside the supply"),
    (lambda section: section.update(corners={}), "at least one corner"),
    (lambda section: section.pop("source"), "with a source"),
])
def test_garbled_start_up_targets_fail(record_dict, change, message):
    change(record_dict["startup"])
    with pytest.raises(record.RecordError, match=message):
        record.check(record_dict)


@pytest.mark.parametrize("name, window, passes", [
    ("pbias_v", [0.6, 1.51], False), ("pbias_v", [0.6, 1.49], True),
    ("nbias_v", [0.29, 0.8], False), ("nbias_v", [0.31, 0.8], True),
    ("idd_ma", [0.49, 3.0], False), ("idd_ma", [0.51, 3.0], True),
])
def test_start_up_window_must_not_reach_the_zero_current_state(record_dict, name, window, passes):
    record_dict["startup"]["corners"]["tt"][name] = window
    if passes:
        record.check(record_dict)
    else:
        with pytest.raises(record.RecordError, match="zero-current state"):
            record.check(record_dict)

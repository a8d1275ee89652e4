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

import re

import pytest

from alegainsizer import stage
from conftest import CASES, ROOT


def log(points, f3db="2.5e+07"):
    lines = ["Circuit: stage", "No. of Data Rows : 1"]
    for x, cm, gain in points:
        lines += [f"x = {x}", f"cm_error_v = {cm}", f"gain_1meg  =  {gain}", f"gain_db = {gain}"]
    if f3db is not None:
        lines.append(f"f3db_hz = {f3db}")
    return "\n".join(lines) + "\n"


GOOD = [(-0.6, -0.001, -13.0), (0, 0.002, -6.0), (0.5, 0.001, -2.5), (1.5, 0.003, 4.5)]


def test_figures_of_a_good_sweep():
    result = stage.figures(*stage.parse(log(GOOD)))
    assert result["span_db"] == pytest.approx(17.5)
    assert result["cm_error_mv"] == pytest.approx(3.0)
    assert result["f3db_mhz"] == pytest.approx(25.0)


def test_span_just_below_limit():
    points = [(-0.6, 0, -12.0), (1.5, 0, 4.99)]
    assert stage.figures(*stage.parse(log(points)))["span_db"] == pytest.approx(16.99)


def test_span_uses_the_ends_in_any_order():
    shuffled = [GOOD[3], GOOD[1], GOOD[0], GOOD[2]]
    assert stage.figures(*stage.parse(log(shuffled)))["span_db"] == pytest.approx(17.5)


def test_bandwidth_just_below_limit():
    assert stage.figures(*stage.parse(log(GOOD, "2.399e7")))["f3db_mhz"] == pytest.approx(23.99)


@pytest.mark.parametrize("first, second, worst", [
    (0.0501, -0.0499, 50.1),
    (-0.0499, 0.0501, 50.1),
    (-0.0501, 0.0499, -50.1),
    (0.0499, -0.0501, -50.1),
])
def test_worst_common_mode_in_both_orders(first, second, worst):
    points = [(-0.6, first, -13.0), (1.5, second, 5.0)]
    assert stage.figures(*stage.parse(log(points)))["cm_error_mv"] == pytest.approx(worst)


def test_missing_bandwidth_fails():
    with pytest.raises(stage.FigureError, match="f3db_hz is missing"):
        stage.parse(log(GOOD, None))


def test_garbled_figure_fails():
    text = log(GOOD).replace("gain_db = 4.5", "gain_db = nan")
    with pytest.raises(stage.FigureError, match="unreadable"):
        stage.parse(text)


def test_incomplete_point_fails():
    text = log(GOOD).replace("cm_error_v = 0.003\n", "")
    with pytest.raises(stage.FigureError, match="outside a point|incomplete"):
        stage.parse(text)


def test_single_point_fails():
    with pytest.raises(stage.FigureError, match="both ends"):
        stage.parse(log(GOOD[:1]))


def test_empty_log_fails():
    with pytest.raises(stage.FigureError):
        stage.parse("")


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(GOOD))
    assert stage.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert re.search(r"^span_db = 17\.5$", out, re.M)


def test_main_fails_on_missing_log(tmp_path, capsys):
    assert stage.main([str(tmp_path / "absent.log")]) == 1


def test_committed_tt_run_parses():
    points, f3db = stage.parse((CASES / "stage_tt_schematic.txt").read_text())
    assert [p.x for p in points] == [-0.6, 0.0, 0.5, 1.5]
    assert f3db > 24e6


def test_bench_sweeps_the_record_points(record_dict):
    from alegainsizer import record
    deck = (ROOT / "benches" / "stage.sp").read_text()
    k = float(re.search(r"^\.param k = (\S+)", deck, re.M).group(1))
    sweep = [float(v) for v in re.search(r"^foreach xv (.+)$", deck, re.M).group(1).split()]
    assert k == record_dict["gain_cell"]["k"]
    assert sweep == pytest.approx(record.stage_points(record_dict))

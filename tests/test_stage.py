import re

import pytest

from alegainsizer import stage
from conftest import CASES, ROOT


RUN = {"f3db_hz": "2.5e+07", "supply_p_db": "-30.5", "supply_n_db": "-31.5",
       "cm_dip_v": "-0.02", "cm_ring_v": "0.0002"}


def log(points, **changes):
    lines = ["Circuit: stage", "No. of Data Rows : 1"]
    for x, cm, gain in points:
        lines += [f"x = {x}", f"cm_error_v = {cm}", f"gain_1meg  =  {gain}", f"gain_db = {gain}"]
    for name, value in {**RUN, **changes}.items():
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


GOOD = [(-0.6, -0.001, -13.0), (0, 0.002, -6.0), (0.5, 0.001, -2.5), (1.5, 0.003, 4.5)]


def test_figures_of_a_good_sweep():
    result = stage.figures(*stage.parse(log(GOOD)))
    assert result["span_db"] == pytest.approx(17.5)
    assert result["cm_error_mv"] == pytest.approx(3.0)
    assert result["f3db_mhz"] == pytest.approx(25.0)
    assert result["supply_db"] == pytest.approx(-30.5)
    assert result["cm_ringing"] == pytest.approx(0.01)


def test_span_just_below_limit():
    points = [(-0.6, 0, -12.0), (1.5, 0, 4.99)]
    assert stage.figures(*stage.parse(log(points)))["span_db"] == pytest.approx(16.99)


def test_span_uses_the_ends_in_any_order():
    shuffled = [GOOD[3], GOOD[1], GOOD[0], GOOD[2]]
    assert stage.figures(*stage.parse(log(shuffled)))["span_db"] == pytest.approx(17.5)


def test_bandwidth_just_below_limit():
    assert stage.figures(*stage.parse(log(GOOD, f3db_hz="2.399e7")))["f3db_mhz"] == pytest.approx(23.99)


def test_ringing_just_past_limit():
    figures = stage.figures(*stage.parse(log(GOOD, cm_dip_v="-0.02", cm_ring_v="0.000402")))
    assert figures["cm_ringing"] == pytest.approx(0.0201)


@pytest.mark.parametrize("positive, negative", [("-20.1", "-25"), ("-25", "-20.1")])
def test_worse_supply_gain_in_both_orders(positive, negative):
    figures = stage.figures(*stage.parse(log(GOOD, supply_p_db=positive, supply_n_db=negative)))
    assert figures["supply_db"] == pytest.approx(-20.1)


def test_kick_without_excursion_fails():
    with pytest.raises(stage.FigureError, match="kick"):
        stage.figures(*stage.parse(log(GOOD, cm_dip_v="-0.0005")))


def test_negative_ringing_fails():
    with pytest.raises(stage.FigureError, match="negative"):
        stage.figures(*stage.parse(log(GOOD, cm_ring_v="-0.001")))


def test_figure_printed_twice_fails():
    with pytest.raises(stage.FigureError, match="twice"):
        stage.parse(log(GOOD) + "f3db_hz = 3e7\n")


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
    with pytest.raises(stage.FigureError, match="f3db_hz missing"):
        stage.parse(log(GOOD, f3db_hz=None))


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
    points, run = stage.parse((CASES / "stage_tt_schematic.txt").read_text())
    assert [p.x for p in points] == [-0.6, 0.0, 0.5, 1.5]
    assert run["f3db_hz"] > 24e6


def test_bench_sweeps_the_record_points(record_dict):
    from alegainsizer import record
    deck = (ROOT / "benches" / "stage.sp").read_text()
    k = float(re.search(r"^\.param k = (\S+)", deck, re.M).group(1))
    sweep = [float(v) for v in re.search(r"^foreach xv (.+)$", deck, re.M).group(1).split()]
    assert k == record_dict["gain_cell"]["k"]
    assert sweep == pytest.approx(record.stage_points(record_dict))

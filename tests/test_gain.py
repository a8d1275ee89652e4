import re

import pytest

from alegainsizer import figures, gain, ngspice
from conftest import CASES, ROOT, STUB_VDD, guard_lines, guard_of, guard_point, read_listing, retried, run_stub, \
    sane_point, sound_nets, stub, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")

CONTROL = [0.1 + index * 0.8 / 30 for index in range(31)]
SLOPE = 75.0

# zero mean and no slope over the 31 points, so it leaves the least-squares line where it is;
# 145 at both ends and -80 at the middle
BOW = [(index - 15) ** 2 - 80 for index in range(31)]


def line(control=CONTROL):
    return [-20 + SLOPE * (vctrl - 0.1) for vctrl in control]


def log(control, gains, levels=None, guard=None):
    """A bench log; each point holds guard lines at guard (a point of the record's targets, default tt at 27 C)."""
    lines = ["Circuit: gain bench"]
    levels = levels or [1.2] * len(control)
    block = guard_lines(point=guard).rstrip("\n").split("\n")
    for vctrl, gain_db, level in zip(control, gains, levels):
        lines += [f"vctrl = {vctrl:.6g}", "No. of Data Rows : 1", f"gain_db = {gain_db:.6g}",
                  f"output_cm_v = {level:.6g}"] + block
    return "\n".join(lines) + "\n"


def result(gains, control=CONTROL):
    return gain.figures(gain.parse(log(control, gains)))


def operating_points(folder, point=sane_point(), others=None):
    """op_N.raw of every point of the bench; others gives some points a different operating point."""
    for index in range(gain.POINTS):
        write_raw(folder / f"op_{index}.raw", (others or {}).get(index, point))


def bowed(size_db):
    return [value + size_db * bow / 145 for value, bow in zip(line(), BOW)]


def test_straight_curve_spans_the_window():
    found = result(line())
    assert found["range_db"] == pytest.approx(60, abs=1e-3)
    assert found["range_start_v"] == pytest.approx(0.1)
    assert found["range_stop_v"] == pytest.approx(0.9)
    assert found["error_db"] == pytest.approx(0, abs=1e-4)
    assert found["db_per_volt"] == pytest.approx(SLOPE, rel=1e-5)
    assert found["gain_bottom_db"] == pytest.approx(-20)
    assert found["gain_top_db"] == pytest.approx(40)


def test_error_just_past_two_db():
    found = result(bowed(2.01))
    assert found["error_db"] == pytest.approx(2.01, abs=1e-4)
    assert found["range_db"] < 60


@pytest.mark.parametrize("size, signed", [(2.01, 2.01), (-2.01, -2.01)])
def test_unequal_deviations_in_both_orders(size, signed):
    # ends and middle miss the line by 2.01 and 1.11 dB, with opposite signs
    found = result(bowed(size))
    assert found["error_db"] == pytest.approx(2.01, abs=1e-4)
    assert found["error_signed_db"] == pytest.approx(signed, abs=1e-4)


def test_points_in_falling_order_give_the_same_figures():
    assert result(line()[::-1], CONTROL[::-1]) == pytest.approx(result(line()))


@pytest.mark.parametrize("count", [30, 32])
def test_other_point_counts_fail(count):
    control = [0.1 + index * 0.8 / (count - 1) for index in range(count)]
    with pytest.raises(gain.GainError, match=f"{count} points"):
        gain.parse(log(control, line(control)))


def test_garbled_line_fails():
    text = log(CONTROL, line()).replace("gain_db = 40\n", "gain_db = 40dB\n")
    with pytest.raises(gain.GainError, match="unreadable"):
        gain.parse(text)


def test_gain_without_vctrl_fails():
    with pytest.raises(gain.GainError, match="outside a point"):
        gain.parse("gain_db = -20\n" + log(CONTROL, line()))


def test_vctrl_without_gain_fails():
    text = log(CONTROL, line()).replace("gain_db = -20\n", "")
    with pytest.raises(gain.GainError, match="has no gain"):
        gain.parse(text)


def test_repeated_vctrl_fails():
    control = CONTROL[:-1] + [CONTROL[-2]]
    with pytest.raises(figures.FigureError, match="rise strictly"):
        gain.figures(gain.parse(log(control, line())))


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CONTROL, bowed(-2.01)))
    operating_points(tmp_path)
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    assert gain.main([str(path), "tt", "27"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_db"]) == pytest.approx(2.01, abs=1e-4)
    assert float(printed["error_signed_db"]) == pytest.approx(-2.01, abs=1e-4)


def test_main_without_a_corner_fails(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CONTROL, line()))
    assert gain.main([str(path)]) == 1
    assert "no corner" in capsys.readouterr().err


def test_main_fails_on_short_log(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(log(CONTROL[:5], line()[:5]))
    assert gain.main([str(path)]) == 1


def deck(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


def window(name):
    found = {}
    for param in ("vlo", "vhi"):
        match = re.search(rf"^\.param {param} = (\S+)\s*$", deck(name), re.M)
        if match:
            found[param] = float(match.group(1))
    return found


def test_gain_bench_sweeps_31_points():
    text = deck("gain")
    indices = re.search(r"^\s*foreach point (.+)$", text, re.M).group(1).split()
    assert [int(index) for index in indices] == list(range(gain.POINTS))
    assert "$point * (vhi - vlo) / 30" in text


def test_benches_share_one_window():
    windows = {name: window(name) for name in ("gain", "bw", "dc", "psrr")}
    assert set(windows["gain"]) == set(windows["dc"]) == {"vlo", "vhi"}
    assert "vhi" in windows["bw"] and "vhi" in windows["psrr"]
    for name, found in windows.items():
        for param, value in found.items():
            assert value == windows["gain"][param], f"{name}.sp has {param} = {value}"
    assert windows["gain"]["vlo"] < windows["gain"]["vhi"]


def test_benches_use_the_record_window(record_dict):
    if "window" not in record_dict.get("controller", {}):
        pytest.fail("design/vga.sizing.json has no controller.window to check the benches' vlo and vhi against")
    low, high = record_dict["controller"]["window"]
    for name in ("gain", "bw", "dc", "psrr"):
        for param, value in window(name).items():
            wanted = low if param == "vlo" else high
            assert value == pytest.approx(wanted), f"{name}.sp has {param} = {value}, the record {wanted}"


def prediction(shifts, corner="tt", control=CONTROL, temp=27):
    rows = "".join(f"{corner},{temp:g},{vctrl:.6f},{value + shift:.4f},0\n"
                   for vctrl, value, shift in zip(control, line(control), shifts))
    return "# generated for a test\ncorner,temp,vctrl,gain_db,x\n" + rows


def model(shifts, corner="tt"):
    points = gain.parse(log(CONTROL, line()))
    return gain.model_error(points, gain.read_prediction(prediction(shifts))[(corner, 27.0)])


def test_model_error_just_past_three_db():
    assert model([0] * 30 + [3.01]) == pytest.approx(3.01, abs=1e-3)


@pytest.mark.parametrize("first, last", [(2.5, -2.6), (-2.6, 2.5)])
def test_model_error_keeps_the_larger_in_both_orders(first, last):
    # predicted less simulated: the larger size wins and keeps its sign
    assert model([first] + [0] * 29 + [last]) == pytest.approx(-2.6, abs=1e-3)


def test_model_error_needs_every_point():
    text = prediction([0] * 31).splitlines()
    del text[10]
    points = gain.parse(log(CONTROL, line()))
    with pytest.raises(gain.GainError, match="no single prediction"):
        gain.model_error(points, gain.read_prediction("\n".join(text))[("tt", 27.0)])


def test_garbled_prediction_fails():
    with pytest.raises(gain.GainError, match="unreadable"):
        gain.read_prediction("corner,temp,vctrl,gain_db,x\ntt,27,0.2,minus,0\n")
    with pytest.raises(gain.GainError, match="unreadable"):
        gain.read_prediction("corner,temp,vctrl,gain_db,x\ntt,warm,0.2,-3,0\n")
    with pytest.raises(gain.GainError, match="columns"):
        gain.read_prediction("corner,vctrl,gain_db,x\ntt,0.2,-3,0\n")


def test_main_compares_with_the_corner_of_the_run(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    operating_points(tmp_path)
    (tmp_path / "prediction.csv").write_text(prediction([0.4] * 31, corner="ss_hot"))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    assert gain.main([str(tmp_path / "run.log"), "ss_hot", "27"]) == 0
    assert "model_error_db = 0.4\n" in capsys.readouterr().out
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1
    assert "no prediction at tt, 27 C" in capsys.readouterr().err


def test_main_compares_with_the_temperature_of_the_run(tmp_path, monkeypatch, capsys):
    # the guard holds every point to the record's targets at the same temperature, so each run's log has its own
    operating_points(tmp_path)
    text = prediction([0.4] * 31) + prediction([-0.7] * 31, temp=125).split("\n", 2)[2]
    (tmp_path / "prediction.csv").write_text(text)
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    (tmp_path / "run.log").write_text(log(CONTROL, line(), guard=guard_point("tt", 125.0)))
    assert gain.main([str(tmp_path / "run.log"), "tt"]) == 0
    assert "model_offset_db = -0.7\n" in capsys.readouterr().out
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 0
    assert "model_offset_db = 0.4\n" in capsys.readouterr().out
    assert gain.main([str(tmp_path / "run.log"), "tt", "124.9"]) == 1
    assert "no prediction at tt, 124.9 C; `alegainsizer predict vga --corner tt --temp 124.9" in capsys.readouterr().err


def test_main_without_a_temperature_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    operating_points(tmp_path)
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert gain.main([str(tmp_path / "run.log"), "tt"]) == 1
    assert "no temperature given" in capsys.readouterr().err
    assert gain.main([str(tmp_path / "run.log"), "tt", "warm"]) == 1
    assert "temperature 'warm' is not a number" in capsys.readouterr().err


def test_committed_prediction_follows_the_bench_window(record_dict):
    from alegainsizer import predict
    committed = gain.read_prediction((ROOT / gain.PREDICTION).read_text())
    assert set(committed) == {(corner.name, corner.temp) for corner in predict.corners(ROOT / predict.LIMITS)}
    for points in committed.values():
        assert [vctrl for vctrl, _ in points] == pytest.approx(predict.control_points(record_dict), abs=1e-6)


@pytest.mark.parametrize("level", [1.351, 1.049])
def test_false_operating_point_fails(level):
    levels = [1.2] * 31
    levels[17] = level
    with pytest.raises(gain.GainError, match="false operating point"):
        gain.parse(log(CONTROL, line(), levels))


def test_common_mode_just_inside_passes():
    levels = [1.2] * 30 + [1.349]
    assert len(gain.parse(log(CONTROL, line(), levels))) == 31


def test_missing_common_mode_fails():
    text = log(CONTROL, line()).replace("output_cm_v = 1.2\n", "", 1)
    with pytest.raises(gain.GainError, match="30 output common modes"):
        gain.parse(text)


def test_point_outside_the_supply_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path, others={30: {**sane_point(), "v(xdut.out2p)": 2.6}})
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1
    assert "op_30.raw" in capsys.readouterr().err


def test_missing_operating_point_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path)
    (tmp_path / "op_12.raw").unlink()
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1
    assert "op_12.raw: no raw file" in capsys.readouterr().err


def test_false_point_at_tt_and_85_c_is_refused(tmp_path, monkeypatch, capsys):
    # the run's log keeps its -242.6 dB point; only the operating point behind it tells it apart
    case = CASES / "false_point"
    (tmp_path / "run.log").write_text((case / "run.txt").read_text())
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31, control=[0.25 + index * 0.65 / 30
                                                                             for index in range(31)], temp=85))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    sane, false = read_listing(case / "op_5.txt"), read_listing(case / "op_6.txt")
    operating_points(tmp_path, point=sane, others={6: false})
    assert gain.main([str(tmp_path / "run.log"), "tt", "85"]) == 1
    assert "op_6.raw: 26 of 513 nodes" in capsys.readouterr().err

    # judged on its figures alone, the glitch no longer counts as range either
    points = gain.parse((case / "run.txt").read_text())
    found = gain.figures(points)
    assert 40 < found["range_db"] < 45
    assert found["range_start_v"] > 0.38


def test_retried_points_are_counted(tmp_path, monkeypatch, capsys):
    text = log(CONTROL, line())
    text = text.replace("vctrl = 0.1\n", "retried_vctrl = 0.1\nvctrl = 0.1\n", 1)
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path)
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 0
    assert "retries = 1\nsupply_retries = 0\nnet_retries = 0\n" in capsys.readouterr().out
    assert gain.retries(log(CONTROL, line())) == (0, 0, 0)


def retried_log(reasons):
    """A log whose points at these VCTRL were solved again, each with its reasons (supply, nets)."""
    text = log(CONTROL, line())
    for vctrl, names in reasons.items():
        lines = "".join(f"retried_{name}_vctrl = {vctrl}\n" for name in names)
        text = text.replace(f"vctrl = {vctrl}\n", f"{lines}retried_vctrl = {vctrl}\nvctrl = {vctrl}\n", 1)
    return text


def test_retries_are_counted_by_reason():
    text = retried_log({"0.1": ["supply"], "0.9": ["nets"], "0.5": ["supply", "nets"]})
    assert gain.retries(text) == (3, 2, 2)


@pytest.mark.parametrize("name", ["supply", "nets"])
def test_reason_without_its_retry_fails(name):
    text = log(CONTROL, line()).replace("vctrl = 0.1\n", f"retried_{name}_vctrl = 0.1\nvctrl = 0.1\n", 1)
    with pytest.raises(gain.GainError, match="without a retried_vctrl"):
        gain.retries(text)
    text = retried_log({"0.1": [name, name]})
    with pytest.raises(gain.GainError, match="without a retried_vctrl"):
        gain.retries(text)
    garbled = retried_log({"0.1": [name]}).replace(f"retried_{name}_vctrl = 0.1", f"retried_{name}_vctrl = low")
    with pytest.raises(gain.GainError, match="unreadable"):
        gain.retries(garbled)


# the deck's test of the labelled nets, run in ngspice on a stand-in for the VGA

def test_sound_point_is_solved_once(tmp_path):
    output = run_stub(tmp_path, "gain", sound_nets())
    assert retried(output, "retried_vctrl") == 0
    assert retried(output, "retried_nets_vctrl") == 0
    assert len(gain.parse(output)) == gain.POINTS


@pytest.mark.parametrize("net, level, fires", [
    ("outp", -0.051, True), ("outp", -0.049, False), ("xdut.out1n", 1.851, True), ("xdut.out1n", 1.849, False),
    ("xdut.xxloop.gs1", 1.851, True), ("xdut.xxloop.gs2", -0.051, True)])
def test_labelled_net_just_past_the_supply_is_solved_again(tmp_path, net, level, fires):
    point = sound_nets()
    point[f"v({net})"] = level
    if net == "outp":
        point["v(xdut.xxloop.ainn)"] = level
    if net.startswith("xdut.xxloop.gs"):
        point["v(xdut.xxloop.gs1)"] = point["v(xdut.xxloop.gs2)"] = level
    output = run_stub(tmp_path, "gain", point)
    assert retried(output, "retried_nets_vctrl") == (gain.POINTS if fires else 0)
    assert retried(output, "retried_vctrl") == (gain.POINTS if fires else 0)


@pytest.mark.parametrize("first, second, fires", [(0.9, 0.399, True), (0.399, 0.9, True), (0.9, 0.401, False),
                                                  (0.401, 0.9, False)])
def test_degeneration_just_past_half_a_volt_in_both_orders(tmp_path, first, second, fires):
    point = {**sound_nets(), "v(xdut.xxloop.gs1)": first, "v(xdut.xxloop.gs2)": second}
    output = run_stub(tmp_path, "gain", point)
    assert retried(output, "retried_nets_vctrl") == (gain.POINTS if fires else 0)


@pytest.mark.parametrize("shift, fires", [(0.501, True), (-0.501, True), (0.499, False), (-0.499, False)])
@pytest.mark.parametrize("side", ["outp", "outn"])
def test_sense_resistor_just_past_half_a_volt_on_both_sides(tmp_path, side, shift, fires):
    # the integrator's input draws no current, so its sense resistors carry none at DC
    point = {**sound_nets(), f"v({side})": 1.2 + shift}
    output = run_stub(tmp_path, "gain", point)
    assert retried(output, "retried_nets_vctrl") == (gain.POINTS if fires else 0)


# half and twice the record's 2.81 mA
@pytest.mark.parametrize("current, fires", [(5.63e-3, True), (5.61e-3, False), (1.41e-3, False),
                                            (1.40e-3, True)])
def test_supply_current_alone_is_not_a_net_retry(tmp_path, current, fires):
    output = run_stub(tmp_path, "gain", {**sound_nets(), "i(vdd)": -current})
    assert retried(output, "retried_vctrl") == (gain.POINTS if fires else 0)
    assert retried(output, "retried_supply_vctrl") == (gain.POINTS if fires else 0)
    assert retried(output, "retried_nets_vctrl") == 0
    assert gain.retries(output) == ((gain.POINTS, gain.POINTS, 0) if fires else (0, 0, 0))


def test_missing_labelled_net_fails(tmp_path):
    point = sound_nets()
    text = deck("gain").split("\n", 1)[1]
    stand_in = stub(point).replace("vgs2 gs2 VSS 0.39\n", "")
    with pytest.raises(ngspice.SpiceError, match=r"v\(xdut\.xxloop\.gs2\).*invalid"):
        ngspice.run(tmp_path, f"* gain bench without gs2\n.param vdd={STUB_VDD}\n" + stand_in + text)


# the false point of sample 26 at tt on commit 0a1260b (issue 23), from benches/probes/gain_false_state.py

FALSE_STATE = CASES / "gain_false_state"


def test_false_point_of_sample_26_is_refused_without_the_retry(tmp_path, monkeypatch, capsys):
    # the deck of the run tested the supply current alone, which this state leaves at 2.83 mA
    (tmp_path / "run.log").write_text((FALSE_STATE / "0a1260b_sample_26_run.txt").read_text())
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31, control=[0.25 + index * 0.65 / 30
                                                                             for index in range(31)]))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    false = read_listing(FALSE_STATE / "0a1260b_sample_26_op_4.txt")
    operating_points(tmp_path, others={4: false})
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1
    assert "op_4.raw: 15 of 513 nodes lie outside 0 to 1.8 V, v(xdut.xxloop.xrd0x.x0.t1) at 43.0163 V" in \
        capsys.readouterr().err
    assert gain.retries((tmp_path / "run.log").read_text()) == (0, 0, 0)


def test_false_point_of_sample_26_is_solved_again(tmp_path):
    false = read_listing(FALSE_STATE / "0a1260b_sample_26_op_4.txt")
    assert 0 < -false["i(vdd)"] < 10e-3
    output = run_stub(tmp_path, "gain", false)
    assert gain.retries(output) == (gain.POINTS, 0, gain.POINTS)


def test_false_point_of_sample_23_is_refused_without_the_retry(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text((FALSE_STATE / "73f2342_sample_23_run.txt").read_text())
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31, control=[0.25 + index * 0.65 / 30
                                                                             for index in range(31)]))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path, others={9: read_listing(FALSE_STATE / "73f2342_sample_23_op_9.txt")})
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1
    assert "output common mode -0.758608 V at VCTRL = 0.445 V" in capsys.readouterr().err
    with pytest.raises(gain.GainError, match="op_9.raw: 14 of 513 nodes"):
        gain.operating_points(tmp_path)


def test_false_point_of_sample_23_is_solved_again(tmp_path):
    false = read_listing(FALSE_STATE / "73f2342_sample_23_op_9.txt")
    assert 0 < -false["i(vdd)"] < 10e-3
    output = run_stub(tmp_path, "gain", false)
    assert gain.retries(output) == (gain.POINTS, 0, gain.POINTS)


def test_false_point_of_b5488bf_is_left_to_the_supply_current(tmp_path):
    # every labelled net of this state lies within the supply; only its -124 mA of supply current marks it
    false = read_listing(CASES / "false_point" / "op_6.txt")
    output = run_stub(tmp_path, "gain", false)
    assert gain.retries(output) == (gain.POINTS, gain.POINTS, 0)


@pytest.mark.parametrize("bench", ["gain", "psrr"])
def test_ac_after_a_retry_starts_from_a_fresh_circuit(bench):
    text = deck(bench)
    after = text[text.index("write op"):]
    block = re.search(r"^\s*if \$retry\n(.*?)^\s*end\n", after, re.M | re.S).group(1)
    lines = [line.strip() for line in block.splitlines()]
    assert (lines[0], lines[-1]) == ("reset", "option noopiter")
    assert after.index("if $retry") < after.index("ac lin")


def test_sample_35_read_a_false_gain_after_its_retry():
    # the retry solved point 25 again on its supply current, then the ac solved its own operating point
    text = (FALSE_STATE / "73f2342_sample_35_run.txt").read_text()
    assert gain.retries(text) == (1, 0, 0)
    point = [value for vctrl, value in gain.parse(text) if abs(vctrl - 0.791667) < 1e-5]
    assert point == [pytest.approx(-28.111, abs=1e-3)]
    sound = read_listing(FALSE_STATE / "73f2342_sample_35_op_25.txt")
    assert all(-0.05 <= value <= 1.85 for name, value in sound.items() if name.startswith("v("))


@pytest.mark.xfail(strict=True, reason="the post script reads the op files alone, and the ac analysis solves an "
                   "operating point of its own, which can be false behind a sound op file")
def test_false_ac_point_behind_a_sound_operating_point_is_refused(tmp_path, monkeypatch, capsys):
    # the run's deck printed no guard lines; those of its sound op_25 stand in at every point, so the guard passes
    # as it would on the op files alone
    sound = guard_lines(gain.POINTS, point=guard_of(read_listing(FALSE_STATE / "73f2342_sample_35_op_25.txt")))
    (tmp_path / "run.log").write_text((FALSE_STATE / "73f2342_sample_35_run.txt").read_text() + sound)
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31, control=[0.25 + index * 0.65 / 30
                                                                             for index in range(31)]))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path, others={25: read_listing(FALSE_STATE / "73f2342_sample_35_op_25.txt")})
    assert gain.main([str(tmp_path / "run.log"), "tt", "27"]) == 1


# the guard: every point's supply current and labelled nets against the record's targets at the run's temperature

def guarded_run(tmp_path, monkeypatch, text):
    (tmp_path / "run.log").write_text(text)
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path)
    return gain.main([str(tmp_path / "run.log"), "tt", "27"])


@pytest.mark.parametrize("index", [0, 17, 30])
def test_point_off_the_guard_targets_is_refused(tmp_path, monkeypatch, capsys, index):
    # the output common mode is 1.21 V, well within the post script's own 0.15 V of V_CM; cell 1's is not
    text = log(CONTROL, line())
    blocks = text.split("guard_idd_ma = ")
    blocks[index + 1] = re.sub(r"guard_cm1_v = \S+", "guard_cm1_v = 1.05", blocks[index + 1])
    assert guarded_run(tmp_path, monkeypatch, "guard_idd_ma = ".join(blocks)) == 1
    vctrl = f"{CONTROL[index]:.6g}"
    assert f"1 of 31 points lie outside the record's guard targets, farthest op_{index}.raw (VCTRL = {vctrl} V): " \
        "common mode of cell 1 at 1.05 V" in capsys.readouterr().err


def test_gain_at_a_temperature_without_targets_is_refused(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(log(CONTROL, line()))
    (tmp_path / "prediction.csv").write_text(prediction([0] * 31, temp=85))
    monkeypatch.setenv("GAIN_PREDICTION", str(tmp_path / "prediction.csv"))
    operating_points(tmp_path)
    assert gain.main([str(tmp_path / "run.log"), "tt", "85"]) == 1
    assert "guard has no targets for tt at 85 C" in capsys.readouterr().err


def test_point_without_guard_lines_fails(tmp_path, monkeypatch, capsys):
    text = log(CONTROL, line())
    cut = text.index("guard_idd_ma = ", text.index("vctrl = ", len(text) // 2))
    text = text[:cut] + text[cut:].split("\n", 6)[6]
    assert guarded_run(tmp_path, monkeypatch, text) == 1
    assert "30 guard points; the bench judges 31" in capsys.readouterr().err

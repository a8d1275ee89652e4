import re

import pytest

from alegainsizer import figures, gain
from conftest import ROOT

CONTROL = [0.1 + index * 0.8 / 30 for index in range(31)]
SLOPE = 75.0

# zero mean and no slope over the 31 points, so it leaves the least-squares line where it is;
# 145 at both ends and -80 at the middle
BOW = [(index - 15) ** 2 - 80 for index in range(31)]


def line(control=CONTROL):
    return [-20 + SLOPE * (vctrl - 0.1) for vctrl in control]


def log(control, gains):
    lines = ["Circuit: gain bench"]
    for vctrl, gain_db in zip(control, gains):
        lines += [f"vctrl = {vctrl:.6g}", "No. of Data Rows : 1", f"gain_db = {gain_db:.6g}"]
    return "\n".join(lines) + "\n"


def result(gains, control=CONTROL):
    return gain.figures(gain.parse(log(control, gains)))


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


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(CONTROL, bowed(-2.01)))
    assert gain.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["error_db"]) == pytest.approx(2.01, abs=1e-4)
    assert float(printed["error_signed_db"]) == pytest.approx(-2.01, abs=1e-4)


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

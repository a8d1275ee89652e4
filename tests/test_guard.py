import copy
import json
import re

import pytest

from alegainsizer import bw, cells, guard, ngspice, post, predict, record
from conftest import CASES, GUARD_ORDER, LABELLED, ROOT, guard_lines, guard_point, run_stub, sound_nets

pytestmark = pytest.mark.usefixtures("signoff_tt")

TARGETS = CASES / "guard_targets"
SIZING = ROOT / "design" / "vga.sizing.json"
NETLISTS = [ROOT / "build" / "netlist" / "gain_cell.spice", ROOT / "build" / "netlist" / "vga.spice"]
# just past and just inside an edge, as a fraction of the allowance there
PAST, INSIDE = 1.001, 0.999


class CheckError(ValueError):
    pass


def targets(process="tt", temp=27.0):
    return record.guard_targets(record.load(SIZING), process, temp, 1.8)


def check(text, count=1):
    return guard.check(text, CheckError, [f"point {index}" for index in range(count)])


def edge(name, side, fraction, process="tt", temp=27.0):
    """A value of one figure beyond its target on one side by fraction of the allowance there."""
    low, high = targets(process, temp)[name]
    if name == "idd_ma":
        allowance = (low if side == "low" else high) * guard.CURRENT_BAND
    else:
        allowance = guard.NET_MARGINS_V[name]
    return low - fraction * allowance if side == "low" else high + fraction * allowance


# reading the guard lines

def test_sound_points_pass():
    assert check(guard_lines(3), 3) == 3


def test_points_are_read_in_the_order_printed():
    text = guard_lines(cm1_v=1.15) + guard_lines(cm1_v=1.19)
    assert [point["cm1_v"] for point in guard.points(text, CheckError)] == [1.15, 1.19]


@pytest.mark.parametrize("name", GUARD_ORDER)
def test_missing_line_fails(name):
    text = "".join(line + "\n" for line in guard_lines(2).splitlines() if not line.startswith(f"guard_{name} "))
    message = "guard_cm1_v = .* outside a guard point" if name == "idd_ma" else f"guard point 1 lacks guard_{name}"
    with pytest.raises(CheckError, match=message):
        check(text, 2)


@pytest.mark.parametrize("name", GUARD_ORDER[1:])
def test_line_missing_from_the_last_point_fails(name):
    lines = guard_lines(2).splitlines()
    del lines[len(GUARD_ORDER) + GUARD_ORDER.index(name)]
    with pytest.raises(CheckError, match=f"guard point 2 lacks guard_{name}"):
        check("\n".join(lines) + "\n", 2)


def test_log_without_guard_lines_fails():
    with pytest.raises(CheckError, match="0 guard points; the bench judges 1"):
        check("gain_1meg_db = 19.9\nf3db_mhz = 76.7\n")


@pytest.mark.parametrize("count", [2, 4])
def test_other_point_counts_fail(count):
    with pytest.raises(CheckError, match=f"{count} guard points; the bench judges 3"):
        check(guard_lines(count), 3)


@pytest.mark.parametrize("line, message", [
    ("guard_cm2_v = nan", "unreadable figure line"), ("guard_cm2_v = 1.2 V", "unreadable figure line"),
    ("guard_cm2_v = 1.2.1", "unreadable figure line"), ("guard_cm2_v = ", "guard point 1 lacks guard_cm2_v"),
    ("guard_cm2_v =", "guard point 1 lacks guard_cm2_v")])
def test_garbled_line_fails(line, message):
    text = re.sub(r"^guard_cm2_v = .*$", line, guard_lines(), flags=re.M)
    with pytest.raises(CheckError, match=message):
        check(text)


def test_line_before_its_supply_current_fails():
    with pytest.raises(CheckError, match="guard_nbias_v = 0.7 outside a guard point"):
        check("guard_nbias_v = 0.7\n" + guard_lines())


def test_line_printed_twice_in_a_point_fails():
    text = guard_lines().replace("guard_cm3_v", "guard_cm1_v", 1)
    with pytest.raises(CheckError, match="guard_cm1_v printed twice in guard point 1"):
        check(text)


def test_lines_of_other_names_are_left_alone():
    assert check("guard_ring_um = 3\nretried = 1\n" + guard_lines()) == 1


# the band of the supply current and the margins of the nets

@pytest.mark.parametrize("side", ["low", "high"])
def test_supply_current_just_past_the_band_is_refused(side):
    with pytest.raises(CheckError, match=f"supply current at .* lies .* {'below' if side == 'low' else 'above'}"):
        check(guard_lines(idd_ma=edge("idd_ma", side, PAST)))


@pytest.mark.parametrize("side", ["low", "high"])
def test_supply_current_just_inside_the_band_passes(side):
    assert check(guard_lines(idd_ma=edge("idd_ma", side, INSIDE))) == 1


def test_band_is_a_fraction_of_the_target():
    low, high = targets()["idd_ma"]
    limits = guard.windows(targets())
    assert limits["idd_ma"] == pytest.approx((low * (1 - guard.CURRENT_BAND), high * (1 + guard.CURRENT_BAND)))


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("name", list(guard.NET_MARGINS_V))
def test_net_just_past_its_margin_is_refused(name, side):
    with pytest.raises(CheckError, match=f"{guard.TITLES[name]} at .* lies .*: a false state"):
        check(guard_lines(**{name: edge(name, side, PAST)}))


@pytest.mark.parametrize("side", ["low", "high"])
@pytest.mark.parametrize("name", list(guard.NET_MARGINS_V))
def test_net_just_inside_its_margin_passes(name, side):
    assert check(guard_lines(**{name: edge(name, side, INSIDE)})) == 1


def test_every_net_has_a_margin_and_a_reason():
    assert set(guard.NET_MARGINS_V) | {"idd_ma"} == set(record.GUARD_WINDOWS) == set(GUARD_ORDER)
    text = (ROOT / "alegainsizer" / "guard.py").read_text()
    for name in guard.NET_MARGINS_V:
        assert re.search(rf'^\s+"{name}": [\d.]+,  # [\d.]+ mV \(sample \d+\)$', text, re.M), name
    assert re.search(r"^CURRENT_BAND = [\d.]+  # [\d.]+ % \(sample \d+\)$", text, re.M)


# the figure and the point that the message names

@pytest.mark.parametrize("first, second, named", [(2.0, 1.5, "common mode of cell 1"), (1.5, 2.0, "NBIAS")])
def test_farther_figure_of_a_point_is_named_in_both_orders(first, second, named):
    text = guard_lines(cm1_v=edge("cm1_v", "low", first), nbias_v=edge("nbias_v", "high", second))
    with pytest.raises(CheckError, match=f"farthest point 0: {named} at .*, 2 of 6 figures outside"):
        check(text)


@pytest.mark.parametrize("current, net, named", [(1.3, 1.2, "supply current"), (1.2, 1.3, "output common mode")])
def test_current_and_voltage_are_ranked_by_their_allowance(current, net, named):
    text = guard_lines(idd_ma=edge("idd_ma", "high", current), cm3_v=edge("cm3_v", "low", net))
    with pytest.raises(CheckError, match=f"farthest point 0: {named} at "):
        check(text)


@pytest.mark.parametrize("first, second, named", [(1.5, 1.2, "point 0"), (1.2, 1.5, "point 1")])
def test_farther_point_is_named_in_both_orders(first, second, named):
    text = guard_lines(cm2_v=edge("cm2_v", "high", first)) + guard_lines(cm2_v=edge("cm2_v", "high", second))
    with pytest.raises(CheckError, match=f"2 of 3 points lie outside .* farthest {named}: "):
        check(text + guard_lines(), 3)


def test_verdicts_leave_a_sound_point_as_none():
    text = guard_lines() + guard_lines(pbias_v=edge("pbias_v", "low", PAST))
    judged = guard.verdicts(text, CheckError, ["first", "refined"])
    assert judged["first"] is None
    assert judged["refined"][0] > 0 and "PBIAS" in judged["refined"][1] and judged["refined"][1].endswith("at tt, 27 C")


# the run's condition

@pytest.mark.parametrize("process, temp", [("tt", 27.0), ("ss", 125.0), ("ss", -40.0), ("ff", -40.0), ("ff", 125.0),
                                           ("tt", -40.0), ("tt", 125.0)])
def test_each_condition_holds_its_own_targets(monkeypatch, process, temp):
    monkeypatch.setenv("SIGNOFF_PROCESS", process)
    monkeypatch.setenv("SIGNOFF_TEMP", f"{temp:g}")
    assert check(guard_lines(point=guard_point(process, temp))) == 1
    low = edge("pbias_v", "low", PAST, process, temp)
    with pytest.raises(CheckError, match=f"PBIAS at .* at {process}, {temp:g} C"):
        check(guard_lines(point=guard_point(process, temp), pbias_v=low))


def test_targets_follow_the_temperature_not_the_corner_name(monkeypatch):
    # the offset rows run corner tt at -40, 27 and 125 C through at, where PBIAS moves by 0.24 V
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(CheckError, match="PBIAS"):
        check(guard_lines())
    assert check(guard_lines(point=guard_point("tt", -40.0))) == 1


@pytest.mark.parametrize("name, value, message", [
    ("SIGNOFF_PROCESS", "sf", "no targets for sf at 27 C"),
    ("SIGNOFF_TEMP", "85", "no targets for tt at 85 C"),
    ("SIGNOFF_TEMP", "26.9", "no targets for tt at 26.9 C"),
    ("SIGNOFF_VDD", "1.62", "no targets for tt at 27 C and 1.62 V"),
    ("SIGNOFF_TEMP", "warm", "SIGNOFF_TEMP = 'warm' is not a number"),
    ("SIGNOFF_VDD", "1.8 V", "SIGNOFF_VDD = '1.8 V' is not a number"),
])
def test_unknown_or_garbled_condition_fails(monkeypatch, name, value, message):
    monkeypatch.setenv(name, value)
    with pytest.raises(CheckError, match=re.escape(message)):
        check(guard_lines())


@pytest.mark.parametrize("name", ["SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD"])
def test_missing_condition_fails(monkeypatch, name):
    monkeypatch.delenv(name)
    with pytest.raises(CheckError, match=f"no {name}, so no guard targets"):
        check(guard_lines())


def test_temperature_given_by_the_post_script_wins(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert guard.check(guard_lines(point=guard_point("tt", 125.0)), CheckError, ["op"], temp="125") == 1


# the record's section

def write(tmp_path, sizing):
    path = tmp_path / "vga.sizing.json"
    path.write_text(json.dumps(sizing))
    return path


def test_record_without_a_guard_section_fails(tmp_path, record_dict):
    del record_dict["guard"]
    record.check(record_dict)
    with pytest.raises(CheckError, match="no guard section"):
        guard.check(guard_lines(), CheckError, ["op"], sizing_path=write(tmp_path, record_dict))


def test_missing_record_fails(tmp_path):
    with pytest.raises(CheckError, match="no sizing record at this path"):
        guard.check(guard_lines(), CheckError, ["op"], sizing_path=tmp_path / "none.json")


def entry(sizing, process="tt", temp=27.0):
    return next(item for item in sizing["guard"]["conditions"] if item["process"] == process and item["temp"] == temp)


@pytest.mark.parametrize("change, message", [
    (lambda section: entry({"guard": section}).pop("nbias_v"), "must hold exactly"),
    (lambda section: entry({"guard": section}).update(vctrl_v=[0.2, 0.9]), "must hold exactly"),
    (lambda section: entry({"guard": section}).update(cm1_v=[1.18, 1.17]), "cm1_v falls"),
    (lambda section: entry({"guard": section}).update(cm1_v=[1.17, "1.18"]), "two numbers"),
    (lambda section: entry({"guard": section}).update(cm1_v=[1.17, True]), "two numbers"),
    (lambda section: entry({"guard": section}).update(cm1_v=[float("nan"), 1.18]), "two numbers"),
    (lambda section: entry({"guard": section}).update(cm1_v=[1.17]), "two numbers"),
    (lambda section: entry({"guard": section}).update(cm2_v=[1.2, 1.81]), "outside the supply"),
    (lambda section: entry({"guard": section}).update(nbias_v=[-0.01, 0.7]), "outside the supply"),
    (lambda section: entry({"guard": section}).update(idd_ma=[0.0, 2.8]), "must be positive"),
    (lambda section: entry({"guard": section}).update(temp="27"), "temp must be a number"),
    (lambda section: entry({"guard": section}).update(temp=False), "temp must be a number"),
    (lambda section: entry({"guard": section}).update(vdd=0), "vdd must be positive"),
    (lambda section: entry({"guard": section}).update(process=""), "process must be a name"),
    (lambda section: section["conditions"].append(copy.deepcopy(section["conditions"][0])), "repeats tt at 27 C"),
    (lambda section: section.update(conditions=[]), "at least one condition"),
    (lambda section: section.update(conditions={"tt": {}}), "at least one condition"),
    (lambda section: section.pop("source"), "with a source"),
    (lambda section: section.update(source=" "), "with a source"),
])
def test_garbled_guard_section_fails(tmp_path, record_dict, change, message):
    change(record_dict["guard"])
    with pytest.raises(record.RecordError, match=message):
        record.check(record_dict)
    with pytest.raises(CheckError, match=message):
        guard.check(guard_lines(), CheckError, ["op"], sizing_path=write(tmp_path, record_dict))


# the targets and their source

def case_windows(path):
    points = guard.points(path.read_text(), CheckError)
    return {name: [min(point[name] for point in points), max(point[name] for point in points)]
            for name in GUARD_ORDER}


def test_record_holds_every_corner_and_the_offset_temperatures():
    corners = predict.corners(ROOT / "signoff" / "vga.limits.toml")
    wanted = {(corner.process, corner.temp, corner.vdd) for corner in corners}
    wanted |= {("tt", temp, 1.8) for temp in (-40.0, 27.0, 125.0)}
    held = {(item["process"], item["temp"], item["vdd"]) for item in record.load(SIZING)["guard"]["conditions"]}
    assert held == wanted


def test_record_targets_are_the_probe_runs_kept_as_cases():
    sizing = record.load(SIZING)
    source = sizing["guard"]["source"]
    commit = re.search(r"benches/probes/guard_targets\.py on the design of commit (\w+)", source).group(1)
    for item in sizing["guard"]["conditions"]:
        path = TARGETS / f"{item['process']}_{item['temp']:g}.txt"
        header = path.read_text().splitlines()[0]
        assert "written by benches/probes/guard_targets.py" in header and f"commit {commit}" in header
        assert f"at {item['process']}, {item['temp']:g} C, {item['vdd']:g} V" in header
        assert len(guard.points(path.read_text(), CheckError)) == 43
        assert case_windows(path) == {name: item[name] for name in GUARD_ORDER}, path.name


def test_targets_lie_within_the_start_up_windows_of_an_earlier_run():
    # the start-up section came from the same circuit on commit 73f2342 and adds 5 %, 20 mV and 50 mV
    sizing = record.load(SIZING)
    for corner in predict.corners(ROOT / "signoff" / "vga.limits.toml"):
        windows = record.startup_targets(sizing, corner.name)
        found = record.guard_targets(sizing, corner.process, corner.temp, corner.vdd)
        for guard_name, startup_name in (("idd_ma", "idd_ma"), ("nbias_v", "nbias_v"), ("pbias_v", "pbias_v"),
                                         ("cm3_v", "out_v")):
            low, high = windows[startup_name]
            assert low < found[guard_name][0] <= found[guard_name][1] < high, (corner.name, guard_name)


def test_probe_writes_the_section_it_names():
    text = (ROOT / "benches" / "probes" / "guard_targets.py").read_text()
    assert 'sizing["guard"] = {' in text
    assert 'f"generated by benches/probes/guard_targets.py on the design of commit {revision}' in text


# a false state inside the supply, in ngspice

def held_deck(bench, lines):
    """A bench on the schematic at tt with the header that signoff sim writes and test-only lines put in
    above its control section."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    start = text.index(".control")
    corner = cells.Corner("tt", "tt", 27.0, 1.8)
    return "\n".join([text[0]] + predict.signoff_header(corner) + [f".include {path}" for path in NETLISTS]
                     + text[1:start] + lines + text[start:]) + "\n"


def test_false_state_inside_the_supply_is_refused(tmp_path, capsys):
    # 50 uA drawn out of each output of cell 1 stands in for a false state: its common mode falls to 0.69 V and
    # cell 2's rises to 1.67 V, the gain reads 4.5 dB for 19.9, and every node stays within the supply
    hold = ["* test only: holds cell 1's output common mode off its true value",
            "iholdp xdut.out1p 0 50u", "iholdn xdut.out1n 0 50u"]
    output = ngspice.run(tmp_path, held_deck("bw", hold))
    assert post.outside_supply(tmp_path / "op.raw", CheckError) is None
    assert "retried" not in output
    point = guard.points(output, CheckError)[0]
    low, high = guard.windows(targets())["idd_ma"]
    assert low < point["idd_ma"] < high
    assert bw.main([str(tmp_path / "run.log")]) == 1
    error = capsys.readouterr().err
    assert "op.raw: common mode of cell" in error and "2 of 6 figures outside" in error and "a false state" in error


# the decks' guard lines, on a stand-in for the VGA

@pytest.mark.parametrize("bench, count", [("gain", 31), ("bw", 1), ("psrr", 1), ("offset", 2), ("dc", 43), ("loop", 7),
                                          ("p1db", 2)])
def test_every_bench_prints_a_guard_point_for_each_point_it_judges(tmp_path, bench, count):
    point = {**sound_nets(), "v(xdut.out1p)": 1.25, "v(xdut.out1n)": 1.15, "v(xdut.out2p)": 1.3,
             "v(xdut.out2n)": 1.2, "v(outp)": 1.23, "v(outn)": 1.19}
    try:
        output = run_stub(tmp_path, bench, point)
    except ngspice.SpiceError as error:
        # the stand-in has no pole, so the bw bench's measure of f3 fails after it has printed its guard lines
        if bench != "bw" or "measure  f3" not in str(error):
            raise
        output = (tmp_path / "run.log").read_text()
    found = guard.points(output, CheckError)
    assert len(found) == count
    expected = {"idd_ma": 2.8, "cm1_v": 1.2, "cm2_v": 1.25, "cm3_v": 1.21, "nbias_v": 0.72, "pbias_v": 0.65}
    for printed in found:
        assert printed == pytest.approx(expected, abs=1e-5)


def test_guard_lines_probe_the_labelled_nets_alone():
    labelled = {net.lower() for net in LABELLED}
    for bench in ("gain", "bw", "psrr", "offset", "dc", "loop", "p1db"):
        text = (ROOT / "benches" / f"{bench}.sp").read_text()
        probed = re.findall(r"^\s*let guard_\w+ = (.*)$", text, re.M)
        assert probed, bench
        for expression in probed:
            nets = {net.lower() for net in re.findall(r"\bv\(([^)]+)\)", expression)}
            assert nets <= labelled, (bench, nets - labelled)


def test_left_out_window_is_not_judged():
    text = guard_lines(cm3_v=edge("cm3_v", "low", 2.0), nbias_v=edge("nbias_v", "low", 1.5))
    judged = guard.verdicts(text, CheckError, ["op"], left_out=("cm3_v",))
    assert "NBIAS" in judged["op"][1] and "figures outside" not in judged["op"][1]
    assert guard.verdicts(guard_lines(cm3_v=edge("cm3_v", "low", 2.0)), CheckError, ["op"],
                          left_out=("cm3_v",)) == {"op": None}

import re

import pytest

from alegainsizer import offset, record, size
from conftest import CASES, ROOT, guard_lines, guard_of, guard_point, read_listing, sane_point, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")

UNITS = {"ladder": 16, "tap": 4, "r_b_parallel": 2, "per_ib": 10, "degeneration": 1, "tail": 3}
# 1.2 V across 16 units of 12 kOhm; I_B is 8 times this, 50 uA, and each transconductor tail 15 uA
LADDER = 1.2 / (16 * 12e3)


def log(outp="1.205", outn="1.195", first=None, drop=0.0, first_drop=0.0, refined_sources=(0.5, 0.5), guard=None):
    """A bench log: the first and the refined solution, each with the integrator's inputs and its guard lines
    (sound ones unless guard gives them).

    The first solution copies the refined one unless given; drop puts that many volts across the
    OUTP resistor (ainn below OUTP). The transconductor's sources sit at 0.5 V each in the first
    solution and at refined_sources in the refined one, and the ladder carries LADDER in both.
    """
    lines = ["Circuit: offset bench"]
    sources = ((0.5, 0.5), refined_sources)
    for prefix, (p, n), d in (("first_", first or (outp, outn), first_drop), ("", (outp, outn), drop)):
        if p is not None:
            lines.append(f"{prefix}outp_v = {p}")
            lines.append(f"{prefix}ainn_v = {p if d == 0 else f'{float(p) - d:.9f}'}")
        if n is not None:
            lines.append(f"{prefix}outn_v = {n}")
            lines.append(f"{prefix}ainp_v = {n}")
        gsp, gsn = sources[1 if prefix == "" else 0]
        lines.append(f"{prefix}gsp_v = {gsp}")
        lines.append(f"{prefix}gsn_v = {gsn}")
        lines.append(f"{prefix}ladder_a = {LADDER}")
    return "\n".join(lines) + "\n" + (guard_lines(2) if guard is None else guard)


def solutions(folder, first=None, refined=None):
    """first.raw and refined.raw: a sound operating point, with the given nodes put in."""
    write_raw(folder / "first.raw", {**sane_point(), **(first or {})})
    write_raw(folder / "refined.raw", {**sane_point(), **(refined or {})})
    return folder


@pytest.fixture
def folder(tmp_path):
    return solutions(tmp_path)


def parse(text, folder):
    return offset.parse(text, UNITS, folder)


def test_higher_outp_reads_positive(folder):
    assert offset.figures(parse(log(), folder))["vos_mv"] == pytest.approx(10.0)
    assert offset.figures(parse(log("1.195", "1.205"), folder))["vos_mv"] == pytest.approx(-10.0)


def test_just_past_twenty_millivolts(folder):
    assert offset.figures(parse(log("1.21005", "1.18995"), folder))["vos_mv"] == pytest.approx(20.1)


@pytest.mark.parametrize("outp, outn", [(None, "1.2"), ("1.2", None)])
def test_missing_output_fails(folder, outp, outn):
    with pytest.raises(offset.OffsetError, match="missing"):
        parse(log(outp, outn), folder)


def test_garbled_output_fails(folder):
    with pytest.raises(offset.OffsetError, match="unreadable"):
        parse(log("1.2V"), folder)


def test_printed_twice_fails(folder):
    with pytest.raises(offset.OffsetError, match="twice"):
        parse(log() + "outp_v = 1.2\n", folder)


def test_unsettled_refined_solution_gives_way_to_the_first(folder):
    # the refined run fell back to the transient op and left 8 mV across the OUTP resistor
    found = parse(log("1.21281", "1.20463", first=("1.20917", "1.20857"), drop=8.3e-3), folder)
    assert found["refined"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(0.6)


@pytest.mark.parametrize("drop, refined", [(21e-6, 0), (19e-6, 1)])
def test_resistor_drop_just_past_the_limit(folder, drop, refined):
    found = parse(log("1.2052", "1.1952", first=("1.205", "1.195"), drop=drop), folder)
    assert found["refined"] == refined


def test_no_settled_solution_prints_the_refined_offset_as_unsettled(folder):
    found = parse(log(drop=1e-3, first_drop=1e-3), folder)
    assert found["refined"] == 1 and found["settled"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(10.0)


def test_settled_solution_is_marked(folder):
    found = parse(log(), folder)
    assert found["refined"] == 1 and found["settled"] == 1 and found["sound_solutions"] == 2


def test_railed_loop_prints_its_offset(folder):
    # an integrator resistor cut at the amplifier's end: ainn floats to 0 V and the loop rails
    text = log("1.70221", "0.447959", first=("1.70221", "0.447944"), drop=1.70221, first_drop=1.70221)
    found = parse(text, folder)
    assert found["settled"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(1254.25, abs=0.01)


@pytest.mark.parametrize("level, settled", [("1.0495", 0), ("1.0505", 1), ("1.3505", 0), ("1.3495", 1)])
def test_common_mode_just_past_its_band(folder, level, settled):
    assert parse(log(level, level), folder)["settled"] == settled


def test_dead_bias_is_printed_unsettled(folder):
    # with every current at zero both outputs pull up towards VDD; the offset reads near zero, and
    # only settled = 0 (row loop_offset_settled) tells the run apart
    found = parse(log("1.75", "1.75").replace(f"ladder_a = {LADDER}", "ladder_a = 0"), folder)
    assert found["settled"] == 0 and offset.figures(found)["vos_mv"] == pytest.approx(0.0)


def test_common_mode_far_off_is_printed_unsettled(folder):
    found = parse(log("0.6", "0.6"), folder)
    assert found["settled"] == 0 and offset.figures(found)["vos_mv"] == pytest.approx(0.0)


# a node of an operating point just past 50 mV outside either rail makes the solution false
@pytest.mark.parametrize("voltage, refined", [(-0.0501, 0), (-0.0499, 1), (1.8501, 0), (1.8499, 1)])
def test_node_just_past_the_supply(tmp_path, voltage, refined):
    solutions(tmp_path, refined={"v(xdut.xxloop.xrd0x.x0.t1)": voltage})
    assert parse(log(), tmp_path)["refined"] == refined


@pytest.mark.parametrize("false, chosen", [("refined", 0), ("first", 1)])
def test_false_solution_gives_way_in_both_orders(tmp_path, false, chosen):
    solutions(tmp_path, **{false: {"v(xdut.xxloop.gs1)": 49.79}})
    found = parse(log(), tmp_path)
    assert found["refined"] == chosen and found["settled"] == 1 and found["sound_solutions"] == 1


def test_both_solutions_false_fail(tmp_path):
    solutions(tmp_path, first={"v(outp)": -0.96}, refined={"v(xdut.xxcontrol.xxbias.rb)": 483.9})
    with pytest.raises(offset.OffsetError, match="no sound solution.*rb.*outp"):
        parse(log(), tmp_path)


def test_false_refined_solution_is_taken_over_by_the_first_sound_one(tmp_path):
    # the first solution settled; the refined one is false, and would give 10 mV if taken
    solutions(tmp_path, refined={"v(xdut.xxloop.gs1)": 49.79})
    found = parse(log("1.205", "1.195", first=("1.2001", "1.2"), drop=8.3e-3), tmp_path)
    assert found["refined"] == 0 and offset.figures(found)["vos_mv"] == pytest.approx(0.1)


# 1.5 times a 15 uA tail is 22.5 uA, 0.27 V across the 12 kOhm unit
@pytest.mark.parametrize("across, refined", [(0.2706, 0), (0.2694, 1)])
def test_correction_just_past_what_the_tails_can_steer(folder, across, refined):
    found = parse(log(refined_sources=(0.5 + across, 0.5)), folder)
    assert found["refined"] == refined


def test_correction_past_the_tails_in_both_solutions_fails(folder):
    text = log(refined_sources=(0.9, 0.5)).replace("first_gsp_v = 0.5", "first_gsp_v = 0.9")
    with pytest.raises(offset.OffsetError, match="more than 1.5 times the 15 uA"):
        parse(text, folder)


def test_tail_follows_the_ladder_current():
    found = {"ladder_a": 2 * LADDER}
    assert offset.tail_ua(found, "", UNITS) == pytest.approx(30.0)


def test_missing_operating_point_fails(folder):
    (folder / "refined.raw").unlink()
    with pytest.raises(offset.OffsetError, match="no raw file"):
        parse(log(), folder)


def test_garbled_operating_point_fails(folder):
    (folder / "first.raw").write_text("Title: not a raw file\n")
    with pytest.raises(offset.OffsetError, match="not a binary raw file"):
        parse(log(), folder)


def test_operating_point_without_the_supply_fails(tmp_path):
    write_raw(tmp_path / "first.raw", {"v(outp)": 1.2, "v(outn)": 1.2})
    write_raw(tmp_path / "refined.raw", sane_point())
    with pytest.raises(offset.OffsetError, match="no v\\(vdd\\)"):
        parse(log(), tmp_path)


def test_no_folder_fails():
    with pytest.raises(offset.OffsetError, match="no folder"):
        offset.parse(log(), UNITS)


def test_main_prints_the_offset(folder, capsys):
    (folder / "run.log").write_text(log())
    assert offset.main([str(folder / "run.log")]) == 0
    assert "vos_mv = 10\n" in capsys.readouterr().out


@pytest.mark.parametrize("sources", [(0.536, 0.464), (0.464, 0.536)])
def test_correction_is_the_degeneration_current_in_both_orders(folder, sources):
    # 72 mV across one 12 kOhm unit
    found = parse(log(refined_sources=sources), folder)
    assert offset.figures(found)["correction_ua"] == pytest.approx(6.0)


def test_correction_comes_from_the_chosen_solution(folder):
    # the refined solution is unsettled, so its 6 uA of correction is not the figure
    found = parse(log(drop=1e-3, refined_sources=(0.536, 0.464)), folder)
    assert found["refined"] == 0 and found["correction_ua"] == pytest.approx(0.0)


def test_degeneration_of_two_units_halves_the_correction(folder):
    found = offset.parse(log(refined_sources=(0.536, 0.464)), {**UNITS, "degeneration": 2}, folder)
    assert found["correction_ua"] == pytest.approx(3.0)


def test_ladder_without_current_leaves_out_the_correction(folder):
    found = parse(log().replace(f"ladder_a = {LADDER}", "ladder_a = 0"), folder)
    figures = offset.figures(found)
    assert "correction_ua" not in figures and figures["vos_mv"] == pytest.approx(10.0)


def test_missing_source_fails(folder):
    with pytest.raises(offset.OffsetError, match="gsn_v missing"):
        parse(log().replace("\ngsn_v = 0.5", ""), folder)


def test_units_come_from_the_record():
    assert offset.record_units() == UNITS


def test_sample_80_at_minus_40_c_is_never_judged_on_its_false_solution(tmp_path, monkeypatch, capsys):
    # design of commit 0a1260b: the refined solution holds the transconductor's sources at 49.79 V and
    # -1.11 V and reads -5.55 mV with 4.2 mA of correction; the first solution is sound. The run's deck
    # printed no guard lines, so the test adds those of the two kept solutions.
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    cases = CASES / "offset_false_state"
    guard = "".join(guard_lines(point=guard_of(read_listing(cases / f"{solution}.txt")))
                    for solution in ("first", "refined"))
    (tmp_path / "run.log").write_text((cases / "run.txt").read_text() + guard)
    for solution in ("first", "refined"):
        write_raw(tmp_path / f"{solution}.raw", read_listing(cases / f"{solution}.txt"))
    assert offset.main([str(tmp_path / "run.log")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["vos_mv"]) != pytest.approx(-5.55, abs=0.01)
    assert float(printed["refined"]) == 0 and float(printed["vos_mv"]) == pytest.approx(-0.23, abs=0.01)
    assert float(printed["correction_ua"]) < 15


def test_sample_80_refined_solution_alone_is_false(tmp_path):
    cases = CASES / "offset_false_state"
    write_raw(tmp_path / "refined.raw", read_listing(cases / "refined.txt"))
    problem = offset.post.outside_supply(tmp_path / "refined.raw", offset.OffsetError)
    assert problem.endswith("13 of 511 nodes lie outside 0 to 1.8 V, v(xdut.xxloop.xrd0x.x0.t1) at 50.482 V")


@pytest.mark.parametrize("bench", ["gain", "psrr", "bw", "offset"])
def test_retry_band_of_the_deck_follows_the_record(bench):
    deck = (ROOT / "benches" / f"{bench}.sp").read_text()
    band = {name: float(value[:-1]) * 1e-3 for name, value in re.findall(r"^\.param (idd_min|idd_max) = (\S+m)$",
                                                                          deck, re.M)}
    sizing = record.load()
    predicted = size.supply_units(sizing) * sizing["bias"]["unit_ua"] * 1e-6
    assert band == {"idd_min": pytest.approx(predicted / 2), "idd_max": pytest.approx(2 * predicted)}


def test_deck_solves_the_false_refined_solution_of_sample_80_again(tmp_path, monkeypatch, capsys):
    from alegainsizer import ngspice
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    cases = CASES / "offset_false_state"
    header = (cases / "header.txt").read_text().replace("$PDK_ROOT", str(ngspice.kit_root().parent))
    bench = (ROOT / "benches" / "offset.sp").read_text().splitlines()[1:]
    (tmp_path / "cells.spice").write_text((cases / "cells.spice").read_text())
    text = ngspice.run(tmp_path, header + ".include cells.spice\n" + "\n".join(bench) + "\n", "run.sp")
    assert "retried_refined = 1" in text
    assert offset.main([str(tmp_path / "run.log")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["refined"]) == 1 and float(printed["vos_mv"]) == pytest.approx(-0.23, abs=0.01)


# a solution off the record's guard targets, with every node within the supply, is no sound solution

OFF_TARGET = guard_lines(cm1_v=1.0)


@pytest.mark.parametrize("false, chosen", [("refined", 0), ("first", 1)])
def test_solution_off_the_guard_targets_gives_way_in_both_orders(folder, false, chosen):
    guard = OFF_TARGET + guard_lines() if false == "first" else guard_lines() + OFF_TARGET
    found = parse(log(guard=guard), folder)
    assert found["refined"] == chosen and found["settled"] == 1 and found["sound_solutions"] == 1


def test_both_solutions_off_the_guard_targets_fail(folder):
    guard = OFF_TARGET + guard_lines(idd_ma=2.0)
    with pytest.raises(offset.OffsetError, match="no sound solution: refined: supply current at 2 mA.*; first: "
                                                 "common mode of cell 1 at 1 V.* a false state"):
        parse(log(guard=guard), folder)


def test_off_target_refined_solution_is_not_taken_even_when_settled(folder):
    # the first solution is unsettled and the refined one settled, so only the guard sends it back
    text = log("1.205", "1.195", first=("1.2001", "1.2"), first_drop=8.3e-3, guard=guard_lines() + OFF_TARGET)
    found = parse(text, folder)
    assert found["refined"] == 0 and found["settled"] == 0 and found["sound_solutions"] == 1
    assert offset.figures(found)["vos_mv"] == pytest.approx(0.1)


@pytest.mark.parametrize("count", [0, 1, 3])
def test_other_guard_point_counts_fail(folder, count):
    with pytest.raises(offset.OffsetError, match=f"{count} guard points; the bench judges 2"):
        parse(log(guard=guard_lines(count)), folder)


def test_garbled_guard_line_fails(folder):
    with pytest.raises(offset.OffsetError, match="unreadable figure line"):
        parse(log(guard=guard_lines(2).replace("guard_pbias_v = ", "guard_pbias_v = low", 1)), folder)


def test_offset_row_temperatures_have_their_own_targets(folder, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    with pytest.raises(offset.OffsetError, match="no sound solution"):
        parse(log(), folder)
    assert parse(log(guard=guard_lines(2, point=guard_point("tt", 125.0))), folder)["sound_solutions"] == 2


def test_output_common_mode_is_left_to_the_settled_test(folder):
    # an open integrator resistor rails the outputs at 1.70 V and 0.45 V (output common mode 1.075 V), and the
    # run must still print its offset for the fault's row
    found = parse(log(guard=guard_lines(2, cm3_v=1.075)), folder)
    assert found["sound_solutions"] == 2 and found["refined"] == 1
    railed = log("1.70221", "0.447959", first=("1.70221", "0.447944"), drop=1.70221, first_drop=1.70221,
                 guard=guard_lines(2, cm3_v=1.075))
    assert parse(railed, folder)["settled"] == 0

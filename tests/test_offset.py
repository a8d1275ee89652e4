import pytest

from alegainsizer import offset


UNITS = {"ladder": 16, "degeneration": 1}
# 1.2 V across 16 units of 12 kOhm
LADDER = 1.2 / (16 * 12e3)


def log(outp="1.205", outn="1.195", first=None, drop=0.0, first_drop=0.0, refined_sources=(0.5, 0.5)):
    """A bench log: the first and the refined solution, each with the integrator's inputs.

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
    return "\n".join(lines) + "\n"


def parse(text):
    return offset.parse(text, UNITS)


def test_higher_outp_reads_positive():
    assert offset.figures(parse(log()))["vos_mv"] == pytest.approx(10.0)
    assert offset.figures(parse(log("1.195", "1.205")))["vos_mv"] == pytest.approx(-10.0)


def test_just_past_twenty_millivolts():
    assert offset.figures(parse(log("1.21005", "1.18995")))["vos_mv"] == pytest.approx(20.1)


@pytest.mark.parametrize("outp, outn", [(None, "1.2"), ("1.2", None)])
def test_missing_output_fails(outp, outn):
    with pytest.raises(offset.OffsetError, match="missing"):
        parse(log(outp, outn))


def test_garbled_output_fails():
    with pytest.raises(offset.OffsetError, match="unreadable"):
        parse(log("1.2V"))


def test_printed_twice_fails():
    with pytest.raises(offset.OffsetError, match="twice"):
        parse(log() + "outp_v = 1.2\n")


def test_unsettled_refined_solution_gives_way_to_the_first():
    # the refined run fell back to the transient op and left 8 mV across the OUTP resistor
    found = parse(log("1.21281", "1.20463", first=("1.20917", "1.20857"), drop=8.3e-3))
    assert found["refined"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(0.6)


@pytest.mark.parametrize("drop, refined", [(21e-6, 0), (19e-6, 1)])
def test_resistor_drop_just_past_the_limit(drop, refined):
    found = parse(log("1.2052", "1.1952", first=("1.205", "1.195"), drop=drop))
    assert found["refined"] == refined


def test_no_settled_solution_prints_the_refined_offset_as_unsettled():
    found = parse(log(drop=1e-3, first_drop=1e-3))
    assert found["refined"] == 1 and found["settled"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(10.0)


def test_settled_solution_is_marked():
    found = parse(log())
    assert found["refined"] == 1 and found["settled"] == 1


def test_railed_loop_prints_its_offset():
    # an integrator resistor cut at the amplifier's end: ainn floats to 0 V and the loop rails
    text = log("1.70221", "0.447959", first=("1.70221", "0.447944"), drop=1.70221, first_drop=1.70221)
    found = parse(text)
    assert found["settled"] == 0
    assert offset.figures(found)["vos_mv"] == pytest.approx(1254.25, abs=0.01)


@pytest.mark.parametrize("level, settled", [("1.0495", 0), ("1.0505", 1), ("1.3505", 0), ("1.3495", 1)])
def test_common_mode_just_past_its_band(level, settled):
    assert parse(log(level, level))["settled"] == settled


def test_dead_bias_is_printed_unsettled():
    # with every current at zero both outputs pull up towards VDD; the offset reads near zero, and
    # only settled = 0 (row loop_offset_settled) tells the run apart
    found = parse(log("1.75", "1.75").replace(f"ladder_a = {LADDER}", "ladder_a = 0"))
    assert found["settled"] == 0 and offset.figures(found)["vos_mv"] == pytest.approx(0.0)


def test_common_mode_far_off_is_printed_unsettled():
    found = parse(log("0.6", "0.6"))
    assert found["settled"] == 0 and offset.figures(found)["vos_mv"] == pytest.approx(0.0)


def test_both_solutions_outside_the_supply_fail():
    with pytest.raises(offset.OffsetError, match="outside the supply"):
        parse(log("2.4", "2.4"))


@pytest.mark.parametrize("refined, first, chosen", [(("1.95", "0.45"), ("1.205", "1.195"), 0),
                                                    (("1.205", "1.195"), ("1.95", "0.45"), 1)])
def test_solution_outside_the_supply_gives_way_in_both_orders(refined, first, chosen):
    found = parse(log(*refined, first=first))
    assert found["refined"] == chosen and found["settled"] == 1


def test_main_prints_the_offset(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    assert offset.main([str(tmp_path / "run.log")]) == 0
    assert "vos_mv = 10\n" in capsys.readouterr().out


@pytest.mark.parametrize("outp, outn", [("-1.616", "4.137"), ("1.95", "0.45"), ("1.2", "1.91"), ("-0.11", "1.2")])
def test_output_outside_the_supply_fails(outp, outn):
    # both pairs centre near 1.2 V, so only the supply range tells them from a real offset
    with pytest.raises(offset.OffsetError, match="outside the supply"):
        parse(log(outp, outn))


@pytest.mark.parametrize("sources", [(0.536, 0.464), (0.464, 0.536)])
def test_correction_is_the_degeneration_current_in_both_orders(sources):
    # 72 mV across one 12 kOhm unit
    found = parse(log(refined_sources=sources))
    assert offset.figures(found)["correction_ua"] == pytest.approx(6.0)


def test_correction_comes_from_the_chosen_solution():
    # the refined solution is unsettled, so its 6 uA of correction is not the figure
    found = parse(log(drop=1e-3, refined_sources=(0.536, 0.464)))
    assert found["refined"] == 0 and found["correction_ua"] == pytest.approx(0.0)


def test_degeneration_of_two_units_halves_the_correction():
    found = offset.parse(log(refined_sources=(0.536, 0.464)), {"ladder": 16, "degeneration": 2})
    assert found["correction_ua"] == pytest.approx(3.0)


def test_ladder_without_current_leaves_out_the_correction():
    found = parse(log().replace(f"ladder_a = {LADDER}", "ladder_a = 0"))
    figures = offset.figures(found)
    assert "correction_ua" not in figures and figures["vos_mv"] == pytest.approx(10.0)


def test_missing_source_fails():
    with pytest.raises(offset.OffsetError, match="gsn_v missing"):
        parse(log().replace("\ngsn_v = 0.5", ""))


def test_units_come_from_the_record():
    assert offset.record_units() == {"ladder": 16, "degeneration": 1}

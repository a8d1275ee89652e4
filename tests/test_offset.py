import pytest

from alegainsizer import offset


def log(outp="1.205", outn="1.195"):
    lines = ["Circuit: offset bench"]
    if outp is not None:
        lines.append(f"outp_v = {outp}")
    if outn is not None:
        lines.append(f"outn_v = {outn}")
    return "\n".join(lines) + "\n"


def test_higher_outp_reads_positive():
    assert offset.figures(offset.parse(log()))["vos_mv"] == pytest.approx(10.0)
    assert offset.figures(offset.parse(log("1.195", "1.205")))["vos_mv"] == pytest.approx(-10.0)


def test_just_past_twenty_millivolts():
    assert offset.figures(offset.parse(log("1.21005", "1.18995")))["vos_mv"] == pytest.approx(20.1)


@pytest.mark.parametrize("outp, outn", [(None, "1.2"), ("1.2", None)])
def test_missing_output_fails(outp, outn):
    with pytest.raises(offset.OffsetError, match="missing"):
        offset.parse(log(outp, outn))


def test_garbled_output_fails():
    with pytest.raises(offset.OffsetError, match="unreadable"):
        offset.parse(log("1.2V"))


def test_printed_twice_fails():
    with pytest.raises(offset.OffsetError, match="twice"):
        offset.parse(log() + "outp_v = 1.2\n")


@pytest.mark.parametrize("level", ["2.4", "0.6"])
def test_false_operating_point_fails(level):
    with pytest.raises(offset.OffsetError, match="false operating point"):
        offset.parse(log(level, level))


def test_main_prints_the_offset(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    assert offset.main([str(tmp_path / "run.log")]) == 0
    assert "vos_mv = 10\n" in capsys.readouterr().out


@pytest.mark.parametrize("outp, outn", [("-1.616", "4.137"), ("1.95", "0.45")])
def test_output_outside_the_supply_fails(outp, outn):
    # both pairs centre near 1.2 V, so only the supply range tells them from a real offset
    with pytest.raises(offset.OffsetError, match="outside the supply"):
        offset.parse(log(outp, outn))

import math
import re

import pytest

from alegainsizer import ngspice, psrr
from conftest import CASES, LABELLED, ROOT, STUB_VDD, guard_lines, read_listing, retried, run_stub, sane_point, \
    sound_nets, stub, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")


def db(magnitude):
    return 20 * math.log10(magnitude)


def log(diff=db(10), positive=db(0.05), negative=db(0.02), guard=None):
    lines = ["Circuit: psrr bench", f"diff_gain_db = {diff:.6g}"]
    if positive is not None:
        lines.append(f"supply_p_db = {positive:.6g}")
    if negative is not None:
        lines.append(f"supply_n_db = {negative:.6g}")
    return "\n".join(lines) + "\n" + (guard_lines() if guard is None else guard)


@pytest.mark.parametrize("positive, negative", [(0.05, 0.02), (0.02, 0.05)])
def test_against_the_worse_output_in_both_orders(positive, negative):
    # differential gain 10 over supply gain 0.05 is 200, 46.0206 dB
    found = psrr.figures(psrr.parse(log(positive=db(positive), negative=db(negative))))
    assert found["psrr_db"] == pytest.approx(46.0206, abs=1e-3)
    assert found["worse_supply_db"] == pytest.approx(-26.0206, abs=1e-3)


def test_garbled_line_fails():
    with pytest.raises(psrr.PsrrError, match="unreadable"):
        psrr.parse(log().replace("supply_n_db = -33.9794", "supply_n_db = -33.98 dB"))


@pytest.mark.parametrize("missing", ["positive", "negative"])
def test_missing_output_fails(missing):
    with pytest.raises(psrr.PsrrError, match="missing"):
        psrr.parse(log(**{missing: None}))


def test_figure_printed_twice_fails():
    with pytest.raises(psrr.PsrrError, match="twice"):
        psrr.parse(log() + "supply_p_db = -20\n")


def test_main_prints_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log())
    write_raw(tmp_path / "op.raw", sane_point())
    assert psrr.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["psrr_db"]) == pytest.approx(46.0206, abs=1e-3)


def test_operating_point_outside_the_supply_is_refused(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    write_raw(tmp_path / "op.raw", {**sane_point(), "v(xdut.xxcontrol.s1)": -19.8})
    assert psrr.main([str(tmp_path / "run.log")]) == 1
    assert "false operating point" in capsys.readouterr().err


def test_missing_operating_point_fails(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log())
    assert psrr.main([str(tmp_path / "run.log")]) == 1
    assert "no raw file" in capsys.readouterr().err


def test_point_off_the_guard_targets_is_refused(tmp_path, capsys):
    # the supply current of a state whose nets all lie within the supply, 20 % above the record's
    (tmp_path / "run.log").write_text(log(guard=guard_lines(idd_ma=3.35)))
    write_raw(tmp_path / "op.raw", sane_point())
    assert psrr.main([str(tmp_path / "run.log")]) == 1
    assert "op.raw: supply current at 3.35 mA lies" in capsys.readouterr().err


def test_missing_guard_lines_fail(tmp_path, capsys):
    (tmp_path / "run.log").write_text(log(guard=""))
    write_raw(tmp_path / "op.raw", sane_point())
    assert psrr.main([str(tmp_path / "run.log")]) == 1
    assert "0 guard points" in capsys.readouterr().err


def test_retries_are_counted(tmp_path, capsys):
    (tmp_path / "run.log").write_text("retried_nets = 1\nretried = 1\n" + log())
    write_raw(tmp_path / "op.raw", sane_point())
    assert psrr.main([str(tmp_path / "run.log")]) == 0
    assert "retries = 1\nsupply_retries = 0\nnet_retries = 1\n" in capsys.readouterr().out
    assert psrr.retries(log()) == (0, 0, 0)
    assert psrr.retries("retried_supply = 1\nretried = 1\n" + log()) == (1, 1, 0)
    assert psrr.retries("retried_supply = 1\nretried_nets = 1\nretried = 1\n" + log()) == (1, 1, 1)


@pytest.mark.parametrize("text, message", [
    ("retried_nets = 1\n", "retried_nets without retried"), ("retried_supply = 1\n", "retried_supply without"),
    ("retried = 1\nretried = 1\n", "printed as"), ("retried = 1\nretried_nets = 0\n", "printed as"),
    ("retried = 2\n", "printed as"), ("retried = yes\n", "unreadable")])
def test_garbled_retries_fail(text, message):
    with pytest.raises(psrr.PsrrError, match=message):
        psrr.retries(text + log())


def signature(bench):
    """The deck's test of the labelled nets, from its list of nets to the line that counts it."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    listing = re.search(r"^set labelled = .*$", text, re.M).group(0)
    body = re.search(r"^\s*let supply_suspect = .*?^\s*let suspect = .*?$", text, re.M | re.S).group(0)
    return listing, [line.strip() for line in body.splitlines()]


def test_gain_and_psrr_decks_share_one_test():
    gain_listing, gain_body = signature("gain")
    psrr_listing, psrr_body = signature("psrr")
    assert gain_listing == psrr_listing
    assert [line.replace("_vctrl = $&vc", " = 1") for line in gain_body] == psrr_body
    assert gain_listing.split()[4:-1] == [net if net.startswith("xdut.") else net.upper() for net in LABELLED]


def test_bw_and_offset_decks_share_the_same_test():
    listing, body = signature("psrr")
    assert signature("bw") == (listing, body)
    text = (ROOT / "benches" / "offset.sp").read_text()
    assert re.search(r"^set labelled = .*$", text, re.M).group(0) == listing
    blocks = [[line.strip() for line in block.splitlines()]
              for block in re.findall(r"^\s*let supply_suspect = .*?^\s*let suspect = .*?$", text, re.M | re.S)]
    assert blocks == [body, [line.replace(" = 1", "_refined = 1") for line in body]]


@pytest.mark.parametrize("net", LABELLED)
@pytest.mark.parametrize("level, fires", [(-0.051, True), (-0.049, False), (1.849, False), (1.851, True)])
def test_each_labelled_net_just_past_the_supply(tmp_path, net, level, fires):
    point = sound_nets()
    point[f"v({net})"] = level

    # keep the degeneration and the sense resistors level, so that only the net's own bound decides
    partners = {"outp": "xdut.xxloop.ainn", "outn": "xdut.xxloop.ainp", "xdut.xxloop.gs1": "xdut.xxloop.gs2"}
    partners.update({value: key for key, value in partners.items()})
    if net in partners:
        point[f"v({partners[net]})"] = level
    output = run_stub(tmp_path, "psrr", point)
    assert retried(output, "retried_nets") == int(fires)
    assert retried(output, "retried") == int(fires)


@pytest.mark.parametrize("first, second, fires", [(0.9, 0.399, True), (0.399, 0.9, True), (0.9, 0.401, False),
                                                  (0.401, 0.9, False)])
def test_degeneration_just_past_half_a_volt_in_both_orders(tmp_path, first, second, fires):
    point = {**sound_nets(), "v(xdut.xxloop.gs1)": first, "v(xdut.xxloop.gs2)": second}
    assert retried(run_stub(tmp_path, "psrr", point), "retried_nets") == int(fires)


@pytest.mark.parametrize("output_level, input_level, fires", [(1.2, 0.699, True), (0.699, 1.2, True),
                                                              (1.2, 0.701, False), (0.701, 1.2, False)])
@pytest.mark.parametrize("side, other", [("outp", "xdut.xxloop.ainn"), ("outn", "xdut.xxloop.ainp")])
def test_sense_resistor_just_past_half_a_volt_in_both_orders(tmp_path, side, other, output_level, input_level,
                                                              fires):
    point = {**sound_nets(), f"v({side})": output_level, f"v({other})": input_level}
    assert retried(run_stub(tmp_path, "psrr", point), "retried_nets") == int(fires)


# half and twice the record's 2.81 mA
@pytest.mark.parametrize("current, fires", [(5.63e-3, True), (5.61e-3, False), (1.41e-3, False),
                                            (1.40e-3, True)])
def test_supply_current_alone_is_not_a_net_retry(tmp_path, current, fires):
    output = run_stub(tmp_path, "psrr", {**sound_nets(), "i(vdd)": -current})
    assert psrr.retries(output) == ((1, 1, 0) if fires else (0, 0, 0))


def test_missing_labelled_net_fails(tmp_path):
    body = (ROOT / "benches" / "psrr.sp").read_text().split("\n", 1)[1]
    stand_in = stub(sound_nets()).replace("vpbias pbias VSS 0.65\n", "")
    with pytest.raises(ngspice.SpiceError, match=r"v\(xdut\.pbias\).*invalid"):
        ngspice.run(tmp_path, f"* psrr bench without pbias\n.param vdd={STUB_VDD}\n" + stand_in + body)


# the psrr deck of commit 73f2342 walked to the gain bench's false point of sample 26 on commit 0a1260b

FALSE_STATE = CASES / "gain_false_state"


def test_false_point_is_refused_without_the_retry(tmp_path, capsys):
    text = (FALSE_STATE / "psrr_0a1260b_sample_26_run.txt").read_text()
    assert psrr.parse(text)["diff_gain_db"] == pytest.approx(-106.051)
    assert psrr.retries(text) == (0, 0, 0)
    (tmp_path / "run.log").write_text(text)
    write_raw(tmp_path / "op.raw", read_listing(FALSE_STATE / "psrr_0a1260b_sample_26_op.txt"))
    assert psrr.main([str(tmp_path / "run.log")]) == 1
    assert "15 of 513 nodes lie outside 0 to 1.8 V, v(xdut.xxloop.xrd0x.x0.t1) at 43.0163 V" in capsys.readouterr().err


def test_false_point_is_solved_again(tmp_path):
    false = read_listing(FALSE_STATE / "psrr_0a1260b_sample_26_op.txt")
    assert 0 < -false["i(vdd)"] < 10e-3
    output = run_stub(tmp_path, "psrr", false)
    assert psrr.retries(output) == (1, 0, 1)

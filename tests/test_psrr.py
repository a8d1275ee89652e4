import math

import pytest

from alegainsizer import psrr
from conftest import sane_point, write_raw


def db(magnitude):
    return 20 * math.log10(magnitude)


def log(diff=db(10), positive=db(0.05), negative=db(0.02)):
    lines = ["Circuit: psrr bench", f"diff_gain_db = {diff:.6g}"]
    if positive is not None:
        lines.append(f"supply_p_db = {positive:.6g}")
    if negative is not None:
        lines.append(f"supply_n_db = {negative:.6g}")
    return "\n".join(lines) + "\n"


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

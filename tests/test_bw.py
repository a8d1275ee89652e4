import pytest

from alegainsizer import bw
from conftest import CASES, guard_lines, read_listing, sane_point, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")

CASE = CASES / "bench_false_points"
LOG = "gain_1meg_db = 19.9419\nf3db_mhz = 76.7543\n" + guard_lines()


def run(tmp_path, log=LOG, point=None):
    (tmp_path / "run.log").write_text(log)
    if point is not None:
        write_raw(tmp_path / "op.raw", point)
    return bw.main([str(tmp_path / "run.log")])


def test_sound_point_prints_the_figures_as_read(tmp_path, capsys):
    assert run(tmp_path, point=sane_point()) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"gain_1meg_db": "19.9419", "f3db_mhz": "76.7543"}


def test_figures_survive_every_digit(tmp_path, capsys):
    # signoff judges the post script's value in place of the deck's, so it must read back the same
    assert run(tmp_path, log="gain_1meg_db = 1.994194123456789e+01\nf3db_mhz = 7.675429871234567e+01\n" +
               guard_lines(), point=sane_point()) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["f3db_mhz"]) == 7.675429871234567e+01
    assert float(printed["gain_1meg_db"]) == 1.994194123456789e+01


def test_false_point_of_the_bw_bench_is_refused(tmp_path, capsys):
    # cell 2's sense midpoint at -10.6 V, drawing 1.5 uA, which the supply-current retry lets through
    log = (CASE / "bw_run.txt").read_text()
    assert run(tmp_path, log=log, point=read_listing(CASE / "bw_op.txt")) == 1
    error = capsys.readouterr().err
    assert "op.raw: 5 of" in error and "xxcell2" in error and "false operating point" in error


@pytest.mark.parametrize("value", [1.851, -0.051])
def test_node_just_past_a_rail_is_refused(tmp_path, capsys, value):
    assert run(tmp_path, point={**sane_point(), "v(xdut.tail)": value}) == 1
    assert "false operating point" in capsys.readouterr().err


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_node_just_inside_a_rail_passes(tmp_path, value):
    assert run(tmp_path, point={**sane_point(), "v(xdut.tail)": value}) == 0


def test_missing_operating_point_fails(tmp_path, capsys):
    assert run(tmp_path) == 1
    assert "no raw file" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["gain_1meg_db", "f3db_mhz"])
def test_missing_figure_fails(tmp_path, capsys, name):
    log = "".join(line + "\n" for line in LOG.splitlines() if not line.startswith(name))
    assert run(tmp_path, log=log, point=sane_point()) == 1
    assert f"{name} missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["f3db_mhz = nan", "f3db_mhz = 76.7 MHz", "f3db_mhz = 7.6e+01x"])
def test_garbled_figure_fails(tmp_path, capsys, line):
    assert run(tmp_path, log=f"gain_1meg_db = 19.9\n{line}\n", point=sane_point()) == 1
    assert "unreadable figure line" in capsys.readouterr().err


def test_figure_printed_twice_fails(tmp_path, capsys):
    assert run(tmp_path, log=LOG + "f3db_mhz = 12.0\n", point=sane_point()) == 1
    assert "printed twice" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    write_raw(tmp_path / "op.raw", sane_point())
    assert bw.main([str(tmp_path / "run.log")]) == 1


def test_figure_line_without_a_value_fails(tmp_path, capsys):
    assert run(tmp_path, log="gain_1meg_db = 19.9\nf3db_mhz =\n", point=sane_point()) == 1
    assert "f3db_mhz missing" in capsys.readouterr().err


def test_point_off_the_guard_targets_is_refused(tmp_path, capsys):
    log = "gain_1meg_db = 19.9419\nf3db_mhz = 76.7543\n" + guard_lines(cm2_v=1.4)
    assert run(tmp_path, log=log, point=sane_point()) == 1
    assert "op.raw: common mode of cell 2 at 1.4 V" in capsys.readouterr().err


def test_missing_guard_lines_fail(tmp_path, capsys):
    assert run(tmp_path, log="gain_1meg_db = 19.9419\nf3db_mhz = 76.7543\n", point=sane_point()) == 1
    assert "0 guard points; the bench judges 1" in capsys.readouterr().err

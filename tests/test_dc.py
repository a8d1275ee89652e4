import pytest

from alegainsizer import dc
from conftest import CASES, guard_lines, read_listing, sane_point, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")

CASE = CASES / "bench_false_points"
POINTS = 41


def repaired(point):
    """The probe's false point with every node outside the supply put back at V_CM."""
    return {name: 1.2 if name.startswith("v(") and not -0.05 <= value <= 1.85 else value
            for name, value in point.items()}


def sweep(currents_ma, base=None, false=None, false_at=None):
    base = base or sane_point()
    points = [dict(base) for _ in currents_ma]
    if false is not None:
        points[false_at] = dict(false)
    for point, current in zip(points, currents_ma):
        point["i(vdd)"] = -current / 1e3
    return {name: [point[name] for point in points] for name in base}


def folder(tmp_path, currents_ma=(2.5,) * POINTS, low=2.4, high=2.45, log=None, base=None, guard=None, **false):
    """A run folder of the dc bench; the log holds sound guard lines for every point unless guard gives them."""
    vectors = sweep(currents_ma, base, **false)
    write_raw(tmp_path / "sweep.raw", vectors)
    base = base or sane_point()
    write_raw(tmp_path / "op_rail_low.raw", {**base, "i(vdd)": -low / 1e3})
    write_raw(tmp_path / "op_rail_high.raw", {**base, "i(vdd)": -high / 1e3})
    if log is None:
        log = f"idd_ma = {max(currents_ma):.6g}\nidd_rail_low_ma = {low:.6g}\nidd_rail_high_ma = {high:.6g}\n"
    (tmp_path / "run.log").write_text(log + (guard_lines(len(currents_ma) + 2) if guard is None else guard))
    return tmp_path


def test_sound_run_prints_the_figures(tmp_path, capsys):
    assert dc.main([str(folder(tmp_path))]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    assert printed == pytest.approx({"idd_ma": 2.5, "idd_rail_low_ma": 2.4, "idd_rail_high_ma": 2.45}, rel=1e-12)


@pytest.mark.parametrize("currents", [(3.3, 2.4, 2.9), (2.4, 2.9, 3.3), (2.9, 3.3, 2.4)])
def test_largest_current_in_every_order(tmp_path, currents):
    assert dc.figures(folder(tmp_path, currents))["idd_ma"] == pytest.approx(3.3, rel=1e-12)


@pytest.mark.parametrize("low, high", [(2.4, 2.45), (2.45, 2.4)])
def test_rails_are_not_swapped(tmp_path, low, high):
    found = dc.figures(folder(tmp_path, low=low, high=high))
    assert (found["idd_rail_low_ma"], found["idd_rail_high_ma"]) == pytest.approx((low, high), rel=1e-12)


def test_false_point_in_the_middle_of_the_sweep_is_refused(tmp_path, capsys):
    # the dc bench's own false point (cell 2's sense midpoint at -10.7 V) between sound ones
    false = read_listing(CASE / "dc_op.txt")
    path = folder(tmp_path, base=repaired(false), false=false, false_at=20)
    assert dc.main([str(path)]) == 1
    error = capsys.readouterr().err
    assert "sweep.raw, point 20 of 41: 5 of" in error and "xxcell2" in error


def test_false_sweep_of_the_probe_is_refused(tmp_path, capsys):
    false = read_listing(CASE / "dc_op.txt")
    path = folder(tmp_path, base=false, log=(CASE / "dc_run.txt").read_text())
    assert dc.main([str(path)]) == 1
    assert "point 0 of 41" in capsys.readouterr().err


@pytest.mark.parametrize("rail", ["op_rail_low.raw", "op_rail_high.raw"])
def test_false_rail_point_is_refused(tmp_path, rail):
    path = folder(tmp_path)
    write_raw(path / rail, {**sane_point(), "v(xdut.tail)": -10.7})
    with pytest.raises(dc.DcError, match=f"{rail}: 1 of 4 nodes"):
        dc.figures(path)


@pytest.mark.parametrize("value", [1.851, -0.051])
def test_sweep_node_just_past_a_rail_is_refused(tmp_path, value):
    false = {**sane_point(), "v(xdut.tail)": value}
    with pytest.raises(dc.DcError, match="point 33 of 41"):
        dc.figures(folder(tmp_path, false=false, false_at=33))


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_sweep_node_just_inside_a_rail_passes(tmp_path, value):
    false = {**sane_point(), "v(xdut.tail)": value}
    assert dc.figures(folder(tmp_path, false=false, false_at=33))["idd_ma"] == pytest.approx(2.5)


@pytest.mark.parametrize("missing", ["sweep.raw", "op_rail_low.raw", "op_rail_high.raw"])
def test_missing_raw_file_fails(tmp_path, capsys, missing):
    path = folder(tmp_path)
    (path / missing).unlink()
    assert dc.main([str(path)]) == 1
    assert f"{missing}: no raw file" in capsys.readouterr().err


def test_missing_supply_current_fails(tmp_path):
    path = folder(tmp_path)
    vectors = sweep((2.5,) * 3)
    del vectors["i(vdd)"]
    write_raw(path / "sweep.raw", vectors)
    with pytest.raises(dc.DcError, match="no i\\(vdd\\)"):
        dc.figures(path)


def test_rail_file_of_two_points_fails(tmp_path):
    path = folder(tmp_path)
    write_raw(path / "op_rail_low.raw", sweep((2.4, 2.4)))
    with pytest.raises(dc.DcError, match="2 points"):
        dc.figures(path)


@pytest.mark.parametrize("name", dc.NAMES)
def test_missing_figure_fails(tmp_path, capsys, name):
    log = "idd_ma = 2.5\nidd_rail_low_ma = 2.4\nidd_rail_high_ma = 2.45\n"
    path = folder(tmp_path, log="".join(line + "\n" for line in log.splitlines() if not line.startswith(name + " ")))
    assert dc.main([str(path)]) == 1
    assert f"{name} missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["idd_ma = nan", "idd_ma = 2.5 mA", "idd_ma = 2.5.1"])
def test_garbled_figure_fails(tmp_path, capsys, line):
    path = folder(tmp_path, log=f"{line}\nidd_rail_low_ma = 2.4\nidd_rail_high_ma = 2.45\n")
    assert dc.main([str(path)]) == 1
    assert "unreadable figure line" in capsys.readouterr().err


@pytest.mark.parametrize("printed", [2.5 * (1 + 2e-5), 2.5 * (1 - 2e-5)])
def test_log_that_disagrees_with_the_sweep_fails(tmp_path, printed):
    path = folder(tmp_path, log=f"idd_ma = {printed!r}\nidd_rail_low_ma = 2.4\nidd_rail_high_ma = 2.45\n")
    with pytest.raises(dc.DcError, match="idd_ma is 2.5 in the raw files"):
        dc.figures(path)


def test_log_rounded_to_six_digits_agrees(tmp_path):
    path = folder(tmp_path, currents_ma=(2.4567849,) * 3, log="idd_ma = 2.45678\nidd_rail_low_ma = 2.4\n"
                  "idd_rail_high_ma = 2.45\n")
    assert dc.figures(path)["idd_ma"] == pytest.approx(2.4567849, rel=1e-12)


@pytest.mark.parametrize("at, named", [(20, "sweep.raw, point 20 of 41"), (42, "op_rail_high.raw")])
def test_point_off_the_guard_targets_is_refused(tmp_path, capsys, at, named):
    lines = guard_lines(at) + guard_lines(nbias_v=0.6) + guard_lines(POINTS + 1 - at)
    assert dc.main([str(folder(tmp_path, guard=lines))]) == 1
    assert f"1 of 43 points lie outside the record's guard targets, farthest {named}: NBIAS at 0.6 V" in \
        capsys.readouterr().err


@pytest.mark.parametrize("count", [POINTS + 1, POINTS + 3])
def test_guard_points_of_another_count_fail(tmp_path, count):
    with pytest.raises(dc.DcError, match=f"{count} guard points; the bench judges 43"):
        dc.figures(folder(tmp_path, guard=guard_lines(count)))

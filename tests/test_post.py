import pytest

from alegainsizer import post
from conftest import CASES, read_listing, sane_point, write_raw


class CheckError(ValueError):
    pass


def check(tmp_path, vectors):
    return post.within_supply(write_raw(tmp_path / "op.raw", vectors), CheckError)


def test_sane_point_passes(tmp_path):
    assert check(tmp_path, sane_point()) == 4


@pytest.mark.parametrize("value", [1.851, -0.051])
def test_node_just_past_the_supply_fails(tmp_path, value):
    with pytest.raises(CheckError, match="v\\(xdut.tail\\) at .*false operating point"):
        check(tmp_path, {**sane_point(), "v(xdut.tail)": value})


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_node_just_inside_the_margin_passes(tmp_path, value):
    assert check(tmp_path, {**sane_point(), "v(xdut.tail)": value}) == 4


def test_currents_are_not_node_voltages(tmp_path):
    assert check(tmp_path, {**sane_point(), "i(vdd)": -5.0}) == 4


def test_the_top_follows_the_supply_of_the_run(tmp_path):
    with pytest.raises(CheckError, match="outside 0 to 1.6 V"):
        check(tmp_path, {**sane_point(vdd=1.6), "v(outp)": 1.7})


@pytest.mark.parametrize("low, high", [(-3.0, 2.5), (-0.5, 9.0)])
def test_the_farther_node_is_named_in_both_orders(tmp_path, low, high):
    far = "v(a)" if -low > high - 1.8 else "v(b)"
    for vectors in ({**sane_point(), "v(a)": low, "v(b)": high}, {"v(b)": high, "v(a)": low, **sane_point()}):
        with pytest.raises(CheckError, match=rf"2 of \d+ nodes .*{far.replace('(', '.').replace(')', '.')} at"):
            check(tmp_path, vectors)


def test_missing_supply_fails(tmp_path):
    vectors = sane_point()
    del vectors["v(vdd)"]
    with pytest.raises(CheckError, match="no v\\(vdd\\)"):
        check(tmp_path, vectors)


def test_value_that_is_not_finite_fails(tmp_path):
    with pytest.raises(CheckError, match="not finite"):
        check(tmp_path, {**sane_point(), "v(outp)": float("nan")})


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(CheckError, match="no raw file"):
        post.within_supply(tmp_path / "op.raw", CheckError)
    (tmp_path / "op.raw").write_text("Title: op\nNo. Variables: 2\n")
    with pytest.raises(CheckError, match="not a binary raw file"):
        post.within_supply(tmp_path / "op.raw", CheckError)


def test_false_point_of_the_gain_bench_fails(tmp_path):
    # R_C's units at tens of volts: the point that read -242.6 dB at tt and 85 C
    with pytest.raises(CheckError, match="26 of 513 nodes .*xxcontrol.xrc"):
        check(tmp_path, read_listing(CASES / "false_point" / "op_6.txt"))
    assert check(tmp_path, read_listing(CASES / "false_point" / "op_5.txt")) == 513


def sweep(points, false_at=None, value=-30.0):
    """A dc sweep of sane points, one node taken to value at false_at."""
    vectors = {name: [value_ * 1.0] * points for name, value_ in sane_point().items()}
    vectors["v(vctrl)"] = [0.25 + index * 0.65 / (points - 1) for index in range(points)]
    if false_at is not None:
        vectors["v(xdut.tail)"][false_at] = value
    return vectors


def check_sweep(tmp_path, vectors):
    return post.within_supply(write_raw(tmp_path / "sweep.raw", vectors), CheckError, every_point=True)


def test_sane_sweep_passes(tmp_path):
    assert check_sweep(tmp_path, sweep(41)) == 5


@pytest.mark.parametrize("point", [0, 20, 40])
def test_false_point_anywhere_in_a_sweep_fails(tmp_path, point):
    with pytest.raises(CheckError, match=rf"point {point} of 41: 1 of 5 nodes .*v\(xdut.tail\) at -30"):
        check_sweep(tmp_path, sweep(41, false_at=point))


@pytest.mark.parametrize("value", [1.851, -0.051])
def test_sweep_node_just_past_the_supply_fails(tmp_path, value):
    with pytest.raises(CheckError, match="point 7 of 41"):
        check_sweep(tmp_path, sweep(41, false_at=7, value=value))


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_sweep_node_just_inside_the_margin_passes(tmp_path, value):
    assert check_sweep(tmp_path, sweep(41, false_at=7, value=value)) == 5


def test_the_first_false_point_of_a_sweep_is_named(tmp_path):
    vectors = sweep(5, false_at=3)
    vectors["v(outp)"][1] = 4.0
    with pytest.raises(CheckError, match=r"point 1 of 5: .*v\(outp\) at 4"):
        check_sweep(tmp_path, vectors)


def test_without_every_point_only_the_first_is_read(tmp_path):
    # the callers before every_point read one operating point per file
    assert check(tmp_path, sweep(5, false_at=3)) == 5
    with pytest.raises(CheckError, match="op.raw: 1 of 5 nodes"):
        check(tmp_path, sweep(5, false_at=0))


def test_sweep_top_follows_the_supply_of_each_point(tmp_path):
    vectors = sweep(3)
    vectors["v(vdd)"] = [1.8, 1.6, 1.8]
    vectors["v(outp)"] = [1.7, 1.7, 1.7]
    with pytest.raises(CheckError, match="point 1 of 3: .*outside 0 to 1.6 V"):
        check_sweep(tmp_path, vectors)


def test_file_without_points_fails(tmp_path):
    path = tmp_path / "sweep.raw"
    path.write_bytes(b"Title: t\nFlags: real\nNo. Variables: 1\nNo. Points: 0\nVariables:\n\t0\tv(vdd)\tvoltage\n"
                     b"Binary:\n")
    for every_point in (False, True):
        with pytest.raises(CheckError, match="no point"):
            post.within_supply(path, CheckError, every_point=every_point)


def test_operating_points_of_a_folder(tmp_path):
    write_raw(tmp_path / "op_a.raw", sane_point())
    write_raw(tmp_path / "op_b.raw", {**sane_point(), "v(outn)": -2.0})
    assert post.operating_points(tmp_path, ["op_a.raw"], CheckError) == {"op_a.raw": 4}
    with pytest.raises(CheckError, match="op_b.raw: 1 of 4"):
        post.operating_points(tmp_path, ["op_a.raw", "op_b.raw"], CheckError)
    with pytest.raises(CheckError, match="op_c.raw: no raw file"):
        post.operating_points(tmp_path, ["op_a.raw", "op_c.raw"], CheckError)


@pytest.mark.parametrize("form, printed", [(".6g", "f = 76.7543"), ("", "f = 76.75429871")])
def test_report_prints_in_the_form_asked(capsys, form, printed):
    assert post.report("x", "here", lambda: {"f": 76.75429871}, (CheckError,), form) == 0
    assert capsys.readouterr().out.strip() == printed

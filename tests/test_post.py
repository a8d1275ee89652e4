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

import numpy as np
import pytest

from alegainsizer import figures, gain
from conftest import CASES


def test_straight_line():
    # y = 5 x - 3 over x = 0..4 spans 20 dB and sits on its own line
    control = [0, 1, 2, 3, 4]
    gains = [5 * x - 3 for x in control]
    found = figures.range_db(control, gains)
    assert found.span_db == pytest.approx(20)
    assert (found.start, found.stop) == (0, 4)
    assert figures.error_db(control, gains) == pytest.approx(0, abs=1e-12)
    assert figures.line_fit(control, gains) == pytest.approx((5, -3))


def test_kink_keeps_the_steep_piece():
    # flat at 0 dB up to x = 5, then 10 dB per step to 50 dB at x = 10
    # x = 5..10 is straight and spans 50 dB. Adding x = 4: mean x 7, mean y 150/7 = 21.43,
    # slope 250/28 = 8.93, so x = 4 misses by 21.43 - 3 * 8.93 = -5.36 dB and the part fails
    control = list(range(11))
    gains = [0] * 6 + [10 * (x - 5) for x in range(6, 11)]
    found = figures.range_db(control, gains)
    assert found.span_db == pytest.approx(50)
    assert (found.start, found.stop) == (5, 10)
    assert (found.first, found.last) == (5, 10)


def wiggle(size):
    # deviations c (1, -1, 0, -1, 1) sum to zero and have no first moment over x = 0..4,
    # so the fitted line stays 10 x and every point misses it by c exactly
    control = [0, 1, 2, 3, 4]
    return control, [10 * x + size * sign for x, sign in zip(control, (1, -1, 0, -1, 1))]


def test_deviation_just_inside_the_limit():
    # 41.99 - 1.99 = 40 dB over the whole window
    found = figures.range_db(*wiggle(1.99))
    assert (found.first, found.last) == (0, 4)
    assert found.span_db == pytest.approx(40)


def test_deviation_just_past_the_limit():
    # the whole window misses by 2.01, and no shorter part has the five points a range needs
    found = figures.range_db(*wiggle(2.01))
    assert found.span_db == 0
    assert (found.first, found.last) == (0, 0)


def steps(ramp):
    """Flat at 0 dB, a straight ramp of len(ramp) points that starts 100 dB up, then flat at 300 dB."""
    gains = [0.0] * 10 + list(ramp)
    gains += [300.0] * (31 - len(gains))
    return [0.02 * index for index in range(31)], gains


def test_ramp_of_exactly_five_points_counts():
    found = figures.range_db(*steps([100, 110, 120, 130, 140]))
    assert found.span_db == pytest.approx(40)
    assert (found.first, found.last) == (10, 14)


def test_ramp_of_exactly_four_points_does_not_count():
    # only the flat parts hold five points within 2 dB of a line
    found = figures.range_db(*steps([100, 110, 120, 130]))
    assert found.span_db == pytest.approx(0)


def test_one_point_glitch_is_not_range():
    # 2 dB per step over 31 points, point 6 at -240 dB: the straight part after it spans 2 * 23 = 46 dB,
    # where a two-point part across the glitch would have counted 250 dB
    control = [0.02 * index for index in range(31)]
    gains = [2.0 * index for index in range(31)]
    gains[6] = -240.0
    found = figures.range_db(control, gains)
    assert found.span_db == pytest.approx(46)
    assert (found.first, found.last) == (7, 30)


def test_three_point_runaway_of_the_k_equals_one_curve_is_not_range():
    # the gain bench at tt on the record with K = 1: the load tail empties and the gain jumps
    # 9.5 dB per step near 0.7 V, which the two-point parts used to count
    points = gain.parse((CASES / "gain_k1_tt.txt").read_text())
    control, gains = zip(*points)
    found = figures.range_db(control, gains)
    assert found.span_db < 45
    assert found.last - found.first + 1 >= 5
    assert found.stop < 0.7


def test_fewer_points_than_a_range_needs_fail():
    with pytest.raises(figures.FigureError, match="a range needs a part of 5"):
        figures.range_db([0, 1, 2, 3], [0, 10, 20, 30])


def test_error_keeps_the_sign_of_the_larger_deviation():
    # deviations (2.1, -1.9, -0.4, -1.9, 2.1) are even in x and sum to zero,
    # so the fitted line stays 10 x + 5 and the largest is +2.1; mirrored it is -2.1
    control = [-2, -1, 0, 1, 2]
    deviation = np.array([2.1, -1.9, -0.4, -1.9, 2.1])
    line = 10 * np.array(control) + 5
    assert figures.error_db(control, line + deviation) == pytest.approx(2.1)
    assert figures.error_db(control, line - deviation) == pytest.approx(-2.1)


@pytest.mark.parametrize("control, gains", [
    ([0.5], [1.0]),
    ([0, 1, 2], [0, float("nan"), 2]),
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 2]),
])
def test_unusable_curves_fail(control, gains):
    with pytest.raises(figures.FigureError):
        figures.range_db(control, gains)
    with pytest.raises(figures.FigureError):
        figures.error_db(control, gains)


def test_three_hundred_points():
    control = np.linspace(-0.6, 1.5, 300)
    gains = 30 * np.log10((1 + control) / (2 * (2 - control)))
    found = figures.range_db(control, gains)
    assert found.last - found.first >= 1

import numpy as np
import pytest

from alegainsizer import figures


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
    # deviations c (1, -1, -1, 1) sum to zero and have no first moment over x = 0..3,
    # so the fitted line stays 10 x and every point misses it by c exactly
    control = [0, 1, 2, 3]
    return control, [10 * x + size * sign for x, sign in zip(control, (1, -1, -1, 1))]


def test_deviation_just_inside_the_limit():
    # 31.99 - 1.99 = 30 dB over the whole window
    found = figures.range_db(*wiggle(1.99))
    assert (found.first, found.last) == (0, 3)
    assert found.span_db == pytest.approx(30)


def test_deviation_just_past_the_limit():
    # the whole window misses by 2.01. x = 1..3 has deviations (-c, -c, c), which
    # its own line takes to (1, -2, 1) * 2c / 6, at most 1.34 dB, and spans 32.01 - 7.99 = 24.02 dB
    found = figures.range_db(*wiggle(2.01))
    assert (found.first, found.last) == (1, 3)
    assert found.span_db == pytest.approx(24.02)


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

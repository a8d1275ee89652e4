import math

import pytest

from alegainsizer import stage, theory
from conftest import CASES


def test_eq1_at_two_points():
    # K = 2: x = 0 gives sqrt(1/4) = 0.5, x = 1.5 gives sqrt(2.5 / (2 * 0.5)) = 1.5811
    assert theory.eq1_gain(0, 2) == pytest.approx(0.5)
    assert theory.eq1_gain(1.5, 2) == pytest.approx(1.58114, rel=1e-5)


def test_eq1_centre_is_one_over_root_k():
    assert theory.eq1_gain_db(0.5, 2) == pytest.approx(-3.0103, abs=1e-4)


def test_eq1_span_by_hand():
    # 10 log10(2.5) - 10 log10(0.4 / 5.2) = 3.979 + 11.139 = 15.118 dB
    assert theory.span_db(theory.eq1_gain_db, -0.6, 1.5, 2) == pytest.approx(15.118, abs=0.01)


def test_weak_inversion_span_by_hand():
    # 20 log10(2.5 / 0.5) - 20 log10(0.4 / 2.6) = 13.979 + 16.258 = 30.237 dB
    assert theory.span_db(theory.weak_inversion_gain_db, -0.6, 1.5, 2) == pytest.approx(30.237, abs=0.01)


def test_x_outside_the_law_fails():
    with pytest.raises(ValueError):
        theory.eq1_gain(2, 2)
    with pytest.raises(ValueError):
        theory.eq1_gain(-1, 2)


def test_simulated_stage_against_hand_calculation():
    """The tt stage run lies between the square law and weak inversion, and meets eq. (1) at the centre.

    A factor of 2 in the gain moves the centre by 6 dB and a swapped sign of x makes the span negative,
    so either would fail here.
    """
    points, _ = stage.parse((CASES / "stage_tt_schematic.txt").read_text())
    by_x = {p.x: p.gain_db for p in points}
    span = by_x[1.5] - by_x[-0.6]
    assert theory.span_db(theory.eq1_gain_db, -0.6, 1.5, 2) < span
    assert span < theory.span_db(theory.weak_inversion_gain_db, -0.6, 1.5, 2)
    assert by_x[0.5] == pytest.approx(theory.eq1_gain_db(0.5, 2), abs=1.0)
    assert by_x[0.0] == pytest.approx(theory.eq1_gain_db(0.0, 2), abs=1.0)

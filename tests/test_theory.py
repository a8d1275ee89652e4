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


def test_exponential_meets_eq1_at_zero():
    # K = 2, x = 0: (1/2) exp(0) = 0.5 and sqrt(1 / (2 * 2)) = 0.5
    assert theory.exp_approx_gain(0, 2) == pytest.approx(theory.eq1_gain(0, 2))
    assert theory.exp_approx_gain_db(0, 2) == pytest.approx(-6.0206, abs=1e-4)


def test_departure_from_the_exponential_at_k_2():
    # D(x) = exp - eq. (1) in dB = 6.5144 x - 10 log10(2 (1 + x) / (2 - x)), roots of D = +-limit
    # found by bisection on this closed form and checked by putting them back in:
    #   D(-0.4349) = -2.8331 + 3.3333 = +0.500, D(-0.5621) = -3.6618 + 4.6619 = +1.000
    #   D(1.5609) = 10.1684 - 10.6686 = -0.500, D(1.6428) = 10.7019 - 11.7018 = -1.000
    # D(1) = 6.5144 - 6.0206 = +0.494 is the most D reaches above zero, so the + side departs downwards
    assert theory.departure_x(2, 0.5, -1) == pytest.approx(-0.4349, abs=1e-3)
    assert theory.departure_x(2, 1.0, -1) == pytest.approx(-0.5621, abs=1e-3)
    assert theory.departure_x(2, 0.5, 1) == pytest.approx(1.5609, abs=1e-3)
    assert theory.departure_x(2, 1.0, 1) == pytest.approx(1.6428, abs=1e-3)


def test_integrator_unity_gain_frequency():
    # R C = 100e3 * 40e-12 = 4 us, 1 / 4 us = 250e3 rad/s, / 2 pi = 39.79 kHz
    hz = theory.integrator_unity_hz(theory.INTEGRATOR_R, theory.INTEGRATOR_C)
    rad = theory.integrator_rad_per_s(theory.INTEGRATOR_R, theory.INTEGRATOR_C)
    assert hz == pytest.approx(39.789e3, abs=1)
    assert rad == pytest.approx(250e3)
    assert 2 * math.pi * hz == pytest.approx(rad)
    assert theory.PAPER_INTEGRATOR_HZ == pytest.approx(hz, rel=0.02)


def test_eq3_by_hand():
    # kp = 100 uA/V2, W/L = 15, (K + 1) I_B = 3 * 10 uA = 30 uA
    # square law: sqrt(2 * 100e-6 * 15 * 30e-6) = sqrt(9e-8) = 0.3 mS
    # as printed: sqrt(4.5e-8) = 0.21213 mS
    # R_L = 20 kohm: eq. (2) 20e3 * 0.3e-3 = 6 (15.563 dB), eq. (3) 2 * 6 = 12 (21.584 dB)
    # as printed eq. (3) is 2 * 20e3 * 0.21213e-3 = 8.485 (18.573 dB), 3.01 dB less
    gm = theory.gm_square_law(100e-6, 15, 30e-6)
    printed = theory.gm_as_printed(100e-6, 15, 30e-6)
    assert gm == pytest.approx(0.3e-3, rel=1e-6)
    assert printed == pytest.approx(0.21213e-3, rel=1e-4)
    assert theory.eq2_gain_max(20e3, gm) == pytest.approx(6.0, rel=1e-6)
    assert theory.eq2_gain_max_db(20e3, gm) == pytest.approx(15.563, abs=1e-3)
    assert theory.eq3_range(2, 20e3, gm) == pytest.approx(12.0, rel=1e-6)
    assert theory.eq3_range_db(2, 20e3, gm) == pytest.approx(21.584, abs=1e-3)
    assert theory.eq3_range_db(2, 20e3, printed) == pytest.approx(18.573, abs=1e-3)


def test_composite_clips_at_k_minus_d():
    # K = 1, d = 0.3: x stops at 0.7, 3 * 10 log10(1.7 / 0.3) = 22.600 dB
    # x = 0.6 is below the stop: 3 * 10 log10(1.6 / 0.4) = 18.062 dB
    gains = theory.composite_db([0.6, 0.7, 1.5], 1)
    assert gains[1] == pytest.approx(22.600, abs=1e-3)
    assert gains[2] == gains[1]
    assert gains[0] == pytest.approx(18.062, abs=1e-3)


def test_highpass_corner():
    # 100 kHz * 0.4 mS / (40 kHz * 5) = 0.2 mS, and back: 40 kHz * 5 * 0.2 / 0.4 = 100 kHz
    # at a cascade gain of 1 the same gm_fb gives 40 kHz * 0.5 = 20 kHz
    gm_fb = theory.gm_fb_for(100e3, 40e3, 5, 0.4e-3)
    assert gm_fb == pytest.approx(0.2e-3)
    assert theory.highpass_hz(40e3, 5, gm_fb, 0.4e-3) == pytest.approx(100e3)
    assert theory.highpass_hz(40e3, 1, gm_fb, 0.4e-3) == pytest.approx(20e3)


def test_window_report_at_k_2():
    # nothing is clipped (K - d = 1.7), so the curve is 3 * eq. (1) with a whole span of
    # 3 * 15.1188 = 45.356 dB, which no part can exceed
    # the whole window misses its line by more than 2 dB, so the range must drop an end
    report = theory.window_report(2, -0.6, 1.5)
    found = report["range"]
    assert report["gain_db"][-1] - report["gain_db"][0] == pytest.approx(45.356, abs=1e-3)
    assert 0 < found.span_db <= 45.357
    assert abs(report["error_db"]) > 2
    assert found.first > 0 or found.last < len(report["x"]) - 1


def test_window_report_clipped_at_k_1():
    # the planted K = 1 holds x at 0.7 over the top 0.8 of the window
    fault = theory.window_report(1, -0.6, 1.5)
    record = theory.window_report(2, -0.6, 1.5)
    assert fault["range"].span_db < record["range"].span_db
    assert fault["gain_db"][-1] == pytest.approx(22.600, abs=1e-3)

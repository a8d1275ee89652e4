"""Closed forms of the gain cell and the offset loop."""

import math

import numpy as np
from scipy.optimize import brentq

from . import figures


def eq1_gain(x, k):
    """Stage gain of eq. (1), gm1/gm3 in the square law: sqrt((1/K)(1+x)/(K-x))."""
    if not -1 < x < k:
        raise ValueError(f"x = {x} lies outside (-1, K = {k})")
    return math.sqrt((1 + x) / (k * (k - x)))


def eq1_gain_db(x, k):
    return 20 * math.log10(eq1_gain(x, k))


def weak_inversion_gain(x, k):
    """gm1/gm3 with both devices in weak inversion and equal slope factors: the current ratio."""
    if not -1 < x < k:
        raise ValueError(f"x = {x} lies outside (-1, K = {k})")
    return (1 + x) / (k - x)


def weak_inversion_gain_db(x, k):
    return 20 * math.log10(weak_inversion_gain(x, k))


def span_db(gain_db, low, high, k):
    """Gain at the top of a window over the gain at its bottom, for one of the laws above."""
    return gain_db(high, k) - gain_db(low, k)


def exp_approx_gain(x, k):
    """The exponential that eq. (1) approximates: (1/K) exp((1 + K) x / (2K))."""
    return math.exp((1 + k) * x / (2 * k)) / k


def exp_approx_gain_db(x, k):
    return 20 * math.log10(exp_approx_gain(x, k))


def departure_x(k, limit_db, side):
    """The x nearest 0 on one side (+1 or -1) at which eq. (1) leaves its exponential by limit_db."""
    if side not in (1, -1):
        raise ValueError(f"side = {side}; give +1 or -1")
    if limit_db <= 0:
        raise ValueError(f"limit_db = {limit_db} must be positive")

    def excess(x):
        return abs(exp_approx_gain_db(x, k) - eq1_gain_db(x, k)) - limit_db

    # scan first because the gap can turn back towards zero before it grows again
    end = k if side == 1 else -1
    grid = np.linspace(0, end, 4001)[1:-1]
    previous = 0.0
    for x in grid:
        if excess(x) >= 0:
            return brentq(excess, previous, x, xtol=1e-12)
        previous = x
    raise ValueError(f"eq. (1) stays within {limit_db} dB of the exponential on side {side} inside (-1, {k})")


def gm_square_law(kp, w_over_l, current):
    """sqrt(2 kp W/L I), from ID = (kp/2)(W/L) Vov^2."""
    return math.sqrt(2 * kp * w_over_l * current)


def gm_as_printed(kp, w_over_l, current):
    """sqrt(kp W/L I), as eqs. (2) and (3) are printed; 3 dB below the square law."""
    return math.sqrt(kp * w_over_l * current)


def eq2_gain_max(r_l, gm_max):
    """Top gain of one cell, R_L gm1 with gm1 taken at (K + 1) I_B."""
    return r_l * gm_max


def eq2_gain_max_db(r_l, gm_max):
    return 20 * math.log10(eq2_gain_max(r_l, gm_max))


def eq3_range(k, r_l, gm_max):
    """Top gain over bottom gain of one cell, K R_L gm1 with gm1 taken at (K + 1) I_B."""
    return k * r_l * gm_max


def eq3_range_db(k, r_l, gm_max):
    return 20 * math.log10(eq3_range(k, r_l, gm_max))


def composite_db(x, k, cells=3, d=0.3):
    """Gain of the cascade in dB by eq. (1), every cell at the same x, with x stopped at K - d."""
    x = np.asarray(x, dtype=float)
    if np.any(x <= -1):
        raise ValueError("x reaches -1 or below; eq. (1) holds for x > -1")
    if k - d <= -1:
        raise ValueError(f"K - d = {k - d} leaves no room above x = -1")

    # the controller stops x at K - d so the load tail keeps 2 d I_B
    held = np.minimum(x, k - d)
    gain_db = cells * 10 * np.log10((1 + held) / (k * (k - held)))
    return gain_db if gain_db.ndim else float(gain_db)


INTEGRATOR_R = 100e3
INTEGRATOR_C = 40e-12

# the paper's figure is 1/(RC) = 250 krad/s read as hertz and rounded
PAPER_INTEGRATOR_HZ = 39e3


def integrator_unity_hz(r, c):
    return 1 / (2 * math.pi * r * c)


def integrator_rad_per_s(r, c):
    return 1 / (r * c)


def highpass_hz(f_int, a_total, gm_fb, gm1):
    """Corner of the offset loop: f_int A_total gm_fb / gm1, with A_total the linear cascade gain."""
    return f_int * a_total * gm_fb / gm1


def gm_fb_for(f_hp_max, f_int, a_top, gm1_top):
    """The feedback gm that puts the corner at f_hp_max at the top of the window, where it is highest."""
    return f_hp_max * gm1_top / (f_int * a_top)


def window_report(k, x_low, x_high, d=0.3, points=141):
    """The cascade curve over a window of x, with its range and gain error."""
    x = np.linspace(x_low, x_high, points)
    gain_db = composite_db(x, k, d=d)
    return {
        "k": k,
        "x": x,
        "gain_db": gain_db,
        "x_stop": k - d,
        "range": figures.range_db(x, gain_db),
        "error_db": figures.error_db(x, gain_db),
    }

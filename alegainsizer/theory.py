"""Closed forms of the gain cell and the offset loop."""

import math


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

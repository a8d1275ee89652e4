import math

import numpy as np
import pytest

from alegainsizer import p1db


def test_zero_dbm_into_fifty_ohm_by_hand():
    # 1 mW into 50 Ohm: V_rms = sqrt(0.05) = 0.2236 V, 0.3162 V peak, 0.632 V peak to peak
    assert p1db.dbm(0.632456 / 2) == pytest.approx(0.0, abs=1e-4)
    assert p1db.dbm(0.632456) == pytest.approx(6.0206, abs=1e-3)


def test_fundamental_of_a_tone_with_harmonics():
    time = np.linspace(0, 6e-6, 6001)
    wave = 0.3 * np.sin(2 * math.pi * 1e6 * time) + 0.05 * np.sin(2 * math.pi * 2e6 * time) + 0.01
    assert p1db.fundamental(time, wave) == pytest.approx(0.3, rel=1e-3)


def test_short_waveform_fails():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(p1db.P1dbError, match="does not span"):
        p1db.fundamental(time, np.sin(2 * math.pi * 1e6 * time))


def curve(drop_at_top):
    return [(-30, 20.0), (-20, 20.0), (-10, 20.0 - drop_at_top / 2), (0, 20.0 - drop_at_top)]


def test_just_past_one_db():
    # 19.495 dB at -10 dBm, 18.99 dB at 0 dBm: 19.0 dB at -10 + 10 (0.495 / 0.505) = -0.198 dBm
    assert p1db.compression_point(curve(1.01)) == pytest.approx(-0.198, abs=1e-3)


def test_just_short_of_one_db_never_compresses():
    with pytest.raises(p1db.P1dbError, match="never falls"):
        p1db.compression_point(curve(0.99))


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_steps_in_both_orders(order):
    # steps of 10, 3 and 1 dB; 1 dB down is crossed between -17 and -16 dBm, a quarter of the way
    points = [(-30, 10.0), (-20, 9.9), (-17, 9.2), (-16, 8.4)][::order]
    assert p1db.compression_point(points) == pytest.approx(-17 + 0.2 / 0.8, abs=1e-6)


def test_one_level_fails():
    with pytest.raises(p1db.P1dbError, match="two or more"):
        p1db.compression_point([(-30, 10.0)])


def test_garbled_waveform_fails(tmp_path):
    (tmp_path / "run.log").write_text("p1db_levels = 1\n")
    for name in ("in", "out1", "out2", "out"):
        for case in p1db.CASES:
            (tmp_path / f"tone_{case}_{name}_0").write_text(" 0.0  0.1 \n 1e-6  garbled \n")
    assert p1db.main([str(tmp_path)]) == 1


def test_missing_level_count_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: p1db bench\n")
    assert p1db.main([str(tmp_path)]) == 1

import math

import numpy as np
import pytest

from alegainsizer import p1db
from conftest import CASES, guard_lines, read_listing, sane_point, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")
GUARD = guard_lines(len(p1db.OPERATING_POINTS))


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
    points = [(-30, 10.0), (-20, 9.95), (-17, 9.2), (-16, 8.4)][::order]
    assert p1db.compression_point(points) == pytest.approx(-17 + 0.2 / 0.8, abs=1e-6)


def test_one_level_fails():
    with pytest.raises(p1db.P1dbError, match="two or more"):
        p1db.compression_point([(-30, 10.0)])


def sound_points(folder):
    for name in p1db.OPERATING_POINTS:
        write_raw(folder / name, sane_point())


def test_garbled_waveform_fails(tmp_path, capsys):
    sound_points(tmp_path)
    (tmp_path / "run.log").write_text("p1db_levels = 1\n" + GUARD)
    for name in ("in", "out1", "out2", "out"):
        for case in p1db.CASES:
            (tmp_path / f"tone_{case}_{name}_0").write_text(" 0.0  0.1 \n 1e-6  garbled \n")
    assert p1db.main([str(tmp_path)]) == 1
    assert "unreadable line" in capsys.readouterr().err


def test_missing_level_count_fails(tmp_path, capsys):
    sound_points(tmp_path)
    (tmp_path / "run.log").write_text("Circuit: p1db bench\n" + GUARD)
    write_end(tmp_path, "low", [20.0, 20.0, 19.0, 15.0], POWERS)
    write_end(tmp_path, "high", [20.0, 20.0, 19.0, 15.0], POWERS)
    assert p1db.main([str(tmp_path)]) == 1
    assert "no p1db_levels" in capsys.readouterr().err


def test_expansion_is_not_compression():
    # a gain that rises 1 dB and comes back to 20 dB has not compressed
    with pytest.raises(p1db.P1dbError, match="never falls"):
        p1db.compression_point([(-30, 20.0), (-20, 20.0), (-10, 21.5), (0, 20.0)])


def test_lowest_level_already_moving_is_no_reference():
    with pytest.raises(p1db.P1dbError, match="no small-signal reference"):
        p1db.compression_point([(-30, 20.0), (-28, 20.11), (-10, 15.0)])


def write_end(folder, case, gains_db, powers_dbm):
    """Tone files of one end: the termination's tone at each power, every node at gain_db above it."""
    time = np.linspace(0, 6e-6, 1201)
    for index, (power, gain) in enumerate(zip(powers_dbm, gains_db)):
        peak = math.sqrt(2 * 50 * 1e-3 * 10 ** (power / 10))
        for name, scale in (("in", 1.0),) + tuple((node, 10 ** (gain / 20)) for node in p1db.NODES):
            wave = scale * peak * np.sin(2 * math.pi * 1e6 * time)
            np.savetxt(folder / f"tone_{case}_{name}_{index}", np.column_stack([time, wave]))


POWERS = [-30, -20, -10, 0]


@pytest.mark.parametrize("low_first", [True, False])
def test_highest_end_in_both_orders(tmp_path, low_first):
    # one end compresses near -10 dBm, the other near 0 dBm; the figure is the higher, whichever end
    early = [20.0, 20.0, 19.0, 15.0]
    late = [-30.0, -30.0, -30.0, -31.0]
    write_end(tmp_path, "low", late if low_first else early, POWERS)
    write_end(tmp_path, "high", early if low_first else late, POWERS)
    result = p1db.figures(tmp_path, expected_levels=4)
    assert result["ip1db_dbm"] == pytest.approx(0.0, abs=0.05)
    assert result["ip1db_dbm"] == max(result["ip1db_low_dbm"], result["ip1db_high_dbm"])


def test_end_without_reference_is_left_out(tmp_path):
    write_end(tmp_path, "low", [-30.0, -30.0, -30.5, -31.0], POWERS)
    write_end(tmp_path, "high", [20.0, 23.0, 26.0, 15.0], POWERS)
    result = p1db.figures(tmp_path, expected_levels=4)
    assert result["reference_ok_high"] == 0.0
    assert result["ip1db_dbm"] == pytest.approx(0.0, abs=0.05)


def test_no_end_with_a_reference_fails(tmp_path, capsys):
    sound_points(tmp_path)
    (tmp_path / "run.log").write_text("p1db_levels = 4\n" + GUARD)
    for case in p1db.CASES:
        write_end(tmp_path, case, [20.0, 23.0, 26.0, 15.0], POWERS)
    assert p1db.main([str(tmp_path)]) == 1
    assert "neither end" in capsys.readouterr().err


def sound_run(folder):
    sound_points(folder)
    (folder / "run.log").write_text(GUARD + "p1db_levels = 4\n")
    write_end(folder, "low", [20.0, 20.0, 19.0, 15.0], POWERS)
    write_end(folder, "high", [-30.0, -30.0, -30.0, -31.0], POWERS)


def test_sound_run_prints_the_figures(tmp_path, capsys):
    sound_run(tmp_path)
    assert p1db.main([str(tmp_path)]) == 0
    assert "ip1db_dbm = " in capsys.readouterr().out


@pytest.mark.parametrize("name", p1db.OPERATING_POINTS)
def test_false_point_of_the_p1db_bench_is_refused(tmp_path, capsys, name):
    # the probe's state at the bottom of the window (cell 2's sense midpoint at -10.7 V), at either end
    sound_run(tmp_path)
    write_raw(tmp_path / name, read_listing(CASES / "bench_false_points" / "p1db_op.txt"))
    assert p1db.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"{name}: 5 of" in error and "xxcell2" in error and "false operating point" in error


@pytest.mark.parametrize("value", [1.851, -0.051])
@pytest.mark.parametrize("name", p1db.OPERATING_POINTS)
def test_node_just_past_a_rail_is_refused(tmp_path, capsys, name, value):
    sound_run(tmp_path)
    write_raw(tmp_path / name, {**sane_point(), "v(xdut.tail)": value})
    assert p1db.main([str(tmp_path)]) == 1
    assert f"{name}: 1 of 4 nodes" in capsys.readouterr().err


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_node_just_inside_a_rail_passes(tmp_path, value):
    sound_run(tmp_path)
    for name in p1db.OPERATING_POINTS:
        write_raw(tmp_path / name, {**sane_point(), "v(xdut.tail)": value})
    assert p1db.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("name", p1db.OPERATING_POINTS)
def test_missing_operating_point_fails(tmp_path, capsys, name):
    sound_run(tmp_path)
    (tmp_path / name).unlink()
    assert p1db.main([str(tmp_path)]) == 1
    assert f"{name}: no raw file" in capsys.readouterr().err


@pytest.mark.parametrize("index", [0, 1])
def test_point_off_the_guard_targets_is_refused(tmp_path, capsys, index):
    sound_run(tmp_path)
    lines = guard_lines(index) + guard_lines(cm3_v=1.05) + guard_lines(1 - index)
    (tmp_path / "run.log").write_text(lines + "p1db_levels = 4\n")
    assert p1db.main([str(tmp_path)]) == 1
    assert f"farthest {p1db.OPERATING_POINTS[index]}: output common mode at 1.05 V" in capsys.readouterr().err


def test_missing_guard_lines_fail(tmp_path, capsys):
    sound_run(tmp_path)
    (tmp_path / "run.log").write_text("p1db_levels = 4\n")
    assert p1db.main([str(tmp_path)]) == 1
    assert "0 guard points; the bench judges 2" in capsys.readouterr().err

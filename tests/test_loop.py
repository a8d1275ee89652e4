import math

import numpy as np
import pytest

from alegainsizer import loop, post
from conftest import CASES, guard_lines, read_listing, sane_point, write_raw

pytestmark = pytest.mark.usefixtures("signoff_tt")

FREQUENCY = np.logspace(-3, 7, 201)


def first_order(corner_hz, gain_db=20.0):
    # a high-pass R C of corner 1/(2 pi R C) under a flat gain
    return gain_db + 20 * np.log10(FREQUENCY / np.sqrt(FREQUENCY ** 2 + corner_hz ** 2))


def test_highpass_of_a_first_order_rc_by_hand():
    # R = 1 kOhm and C = 1 uF: 1/(2 pi R C) = 159.15 Hz, and 1/(R C) = 1000 would be off by 2 pi
    corner = 1 / (2 * math.pi * 1e3 * 1e-6)
    assert loop.highpass_hz(FREQUENCY, first_order(corner)) == pytest.approx(159.15, rel=0.01)


def test_highpass_just_past_the_reference():
    assert loop.highpass_hz(FREQUENCY, first_order(90e3)) == pytest.approx(90e3, rel=0.01)


def test_shallow_dip_has_no_corner():
    shallow = 20 - 2.9 * (FREQUENCY < 100)
    with pytest.raises(loop.LoopError, match="within 3 dB"):
        loop.highpass_hz(FREQUENCY, shallow.astype(float))
    assert loop.drop_db(FREQUENCY, shallow.astype(float)) == pytest.approx(2.9)


def decay(time, tau, ringing=0.0, period=None):
    after = time >= loop.STEP_S
    shape = np.exp(-(time - loop.STEP_S) / tau)
    if period:
        shape = shape * np.cos(2 * math.pi * (time - loop.STEP_S) / period)
    return np.where(after, 0.01 * shape, 0.0)


def test_clean_decay_does_not_ring():
    time = np.linspace(0, 400e-6, 2001)
    result = loop.step_response(time, decay(time, 10e-6))
    assert result["ringing"] == pytest.approx(0, abs=1e-9)
    assert result["residual"] == pytest.approx(math.exp(-38), abs=1e-9)


def test_damped_ringing_by_hand():
    # exp(-t/tau) cos(w t) with w tau = 2 pi has its first trough where tan(w t) = -1/(w tau):
    # w t = pi - atan(1/(2 pi)) = 2.9836, t/tau = 0.4749, so the trough is exp(-0.4749) cos(2.9836) = -0.6142
    time = np.linspace(0, 400e-6, 40001)
    result = loop.step_response(time, decay(time, 20e-6, period=20e-6))
    assert result["ringing"] == pytest.approx(0.6142, rel=0.005)


def test_step_without_a_jump_fails():
    time = np.linspace(0, 400e-6, 101)
    with pytest.raises(loop.LoopError, match="moved the output"):
        loop.step_response(time, np.zeros_like(time))


def write(folder, name, rows):
    (folder / name).write_text("".join(f" {x:.8e}  {y:.8e} \n" for x, y in rows))


def test_figures_of_a_run_folder(tmp_path):
    for name in loop.SWEEPS:
        write(tmp_path, f"ac_{name}", zip(FREQUENCY, first_order(20e3 if name != "rail_low" else 1e-5)))
    time = np.linspace(0, 400e-6, 2001)
    for name in loop.STEPS:
        write(tmp_path, f"step_{name}", zip(time, decay(time, 8e-6)))
    found = loop.figures(tmp_path)
    assert found["fhp_top_khz"] == pytest.approx(20, rel=0.01)
    assert "fhp_rail_low_khz" not in found and found["drop_rail_low_db"] < 3
    assert found["ringing"] == pytest.approx(0, abs=1e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="not written"):
        loop.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "ac_top").write_text(" 1.0e-3  2.0e1 \n 1.0e-2  minus \n")
    with pytest.raises(loop.LoopError, match="unreadable"):
        post.read_columns(tmp_path / "ac_top", loop.LoopError)


def test_falling_first_column_fails(tmp_path):
    write(tmp_path, "ac_top", [(3, 1), (2, 1), (1, 1)])
    with pytest.raises(loop.LoopError, match="does not rise"):
        post.read_columns(tmp_path / "ac_top", loop.LoopError)


def sound_run(folder):
    for name in loop.SWEEPS:
        write(folder, f"ac_{name}", zip(FREQUENCY, first_order(20e3 if name != "rail_low" else 1e-5)))
    time = np.linspace(0, 400e-6, 2001)
    for name in loop.STEPS:
        write(folder, f"step_{name}", zip(time, decay(time, 8e-6)))
    for name in loop.OPERATING_POINTS:
        write_raw(folder / name, sane_point())
    (folder / "run.log").write_text("Circuit: offset loop bench\n" + guard_lines(len(loop.OPERATING_POINTS)) +
                                    "loop_runs = 7\n")


def test_every_analysis_has_its_operating_point():
    assert len(loop.OPERATING_POINTS) == 7 == len(set(loop.OPERATING_POINTS))


def test_sound_run_prints_the_figures(tmp_path, capsys):
    sound_run(tmp_path)
    assert loop.main([str(tmp_path)]) == 0
    assert "fhp_top_khz = " in capsys.readouterr().out


@pytest.mark.parametrize("name", loop.OPERATING_POINTS)
def test_false_point_of_the_loop_bench_is_refused(tmp_path, capsys, name):
    # the probe's state at the bottom of the window (cell 2's sense midpoint at -10.7 V), before any analysis
    sound_run(tmp_path)
    write_raw(tmp_path / name, read_listing(CASES / "bench_false_points" / "loop_op.txt"))
    assert loop.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert f"{name}: 5 of" in error and "xxcell2" in error and "false operating point" in error


@pytest.mark.parametrize("value", [1.851, -0.051])
def test_node_just_past_a_rail_is_refused(tmp_path, capsys, value):
    sound_run(tmp_path)
    write_raw(tmp_path / "op_step_rail_high.raw", {**sane_point(), "v(xdut.tail)": value})
    assert loop.main([str(tmp_path)]) == 1
    assert "op_step_rail_high.raw: 1 of 4 nodes" in capsys.readouterr().err


@pytest.mark.parametrize("value", [1.849, -0.049])
def test_node_just_inside_a_rail_passes(tmp_path, value):
    sound_run(tmp_path)
    for name in loop.OPERATING_POINTS:
        write_raw(tmp_path / name, {**sane_point(), "v(xdut.tail)": value})
    assert loop.main([str(tmp_path)]) == 0


@pytest.mark.parametrize("name", ["op_bottom.raw", "op_step_rail_low.raw"])
def test_missing_operating_point_fails(tmp_path, capsys, name):
    sound_run(tmp_path)
    (tmp_path / name).unlink()
    assert loop.main([str(tmp_path)]) == 1
    assert f"{name}: no raw file" in capsys.readouterr().err


@pytest.mark.parametrize("index", [0, 6])
def test_point_off_the_guard_targets_is_refused(tmp_path, capsys, index):
    sound_run(tmp_path)
    lines = guard_lines(index) + guard_lines(pbias_v=0.75) + guard_lines(6 - index)
    (tmp_path / "run.log").write_text(lines)
    assert loop.main([str(tmp_path)]) == 1
    assert f"farthest {loop.OPERATING_POINTS[index]}: PBIAS at 0.75 V" in capsys.readouterr().err


def test_missing_log_fails(tmp_path, capsys):
    sound_run(tmp_path)
    (tmp_path / "run.log").unlink()
    assert loop.main([str(tmp_path)]) == 1
    assert "run.log" in capsys.readouterr().err


def test_guard_point_missing_from_the_log_fails(tmp_path, capsys):
    sound_run(tmp_path)
    (tmp_path / "run.log").write_text(guard_lines(6))
    assert loop.main([str(tmp_path)]) == 1
    assert "6 guard points; the bench judges 7" in capsys.readouterr().err

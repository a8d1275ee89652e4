import numpy as np
import pytest

from alegainsizer import startup

TIME = np.linspace(0, 20e-6, 2001)


def wave(target, settle_s, error=0.0):
    """Zero until settle_s, then target times (1 + error)."""
    return np.where(TIME < settle_s, 0.0, target * (1 + error))


def run_folder(tmp_path, settles=None, errors=None):
    settles, errors = settles or {}, errors or {}
    lines = ["Circuit: start-up bench"]
    for case in startup.CASES:
        for signal in startup.SIGNALS:
            target = {"outp": 1.2, "outn": 1.2, "idd": 2.7e-3}.get(signal, 0.6)
            lines.append(f"op_{case}_{signal} = {target}")
            values = wave(target, settles.get((case, signal), 1.3e-6), errors.get((case, signal), 0.0))
            (tmp_path / f"ramp_{case}_{signal}").write_text(
                "".join(f" {t:.8e}  {v:.8e} \n" for t, v in zip(TIME, values)))
    return "\n".join(lines) + "\n"


def test_settles_in_time(tmp_path):
    result, _ = startup.figures(tmp_path, run_folder(tmp_path))
    assert result["settled"] == 1 and result["settle_us"] == pytest.approx(1.3, abs=0.02)


@pytest.mark.parametrize("late, early", [(("high", "outp"), ("low", "idd")), (("low", "idd"), ("high", "outp"))])
def test_latest_signal_decides_in_both_orders(tmp_path, late, early):
    text = run_folder(tmp_path, settles={late: 10.1e-6, early: 9.9e-6})
    result, worst = startup.figures(tmp_path, text)
    assert worst == late and result["settled"] == 0
    assert result["settle_us"] == pytest.approx(10.1, abs=0.02)


def test_just_inside_the_deadline(tmp_path):
    result, _ = startup.figures(tmp_path, run_folder(tmp_path, settles={("low", "pbias"): 9.9e-6}))
    assert result["settled"] == 1


@pytest.mark.parametrize("error, settled", [(0.0101, 0), (0.0099, 1)])
def test_one_percent_band(tmp_path, error, settled):
    result, _ = startup.figures(tmp_path, run_folder(tmp_path, errors={("high", "nbias"): error}))
    assert result["settled"] == settled


def test_missing_waveform_fails(tmp_path):
    text = run_folder(tmp_path)
    (tmp_path / "ramp_low_idd").unlink()
    with pytest.raises(startup.StartupError, match="not written"):
        startup.figures(tmp_path, text)


def test_missing_operating_point_fails(tmp_path):
    text = run_folder(tmp_path).replace("op_high_outn = 1.2\n", "")
    with pytest.raises(startup.StartupError, match="op_high_outn missing"):
        startup.figures(tmp_path, text)


def test_garbled_operating_point_fails(tmp_path):
    text = run_folder(tmp_path).replace("op_low_pbias = 0.6", "op_low_pbias = 0.6V")
    with pytest.raises(startup.StartupError, match="unreadable"):
        startup.figures(tmp_path, text)


@pytest.mark.parametrize("idd, fails", [(0.49e-3, True), (0.51e-3, False)])
def test_operating_point_in_the_zero_current_state_fails(tmp_path, idd, fails):
    text = run_folder(tmp_path).replace("op_low_idd = 0.0027", f"op_low_idd = {idd}")
    if fails:
        with pytest.raises(startup.StartupError, match="zero-current state"):
            startup.figures(tmp_path, text)
    else:
        # the waves still settle to 2.7 mA, so only the refusal is at stake here
        assert "settled" in startup.figures(tmp_path, text)[0]

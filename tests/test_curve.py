import pytest

from alegainsizer import curve

HEADER = "# generated for a test\ncorner,x,gain_db,square_law_db,pole_mhz,loaded_pole_mhz\n"


def prediction(rows):
    return HEADER + "".join(f"{corner},{x},{gain},{law},2000,1400\n" for corner, x, gain, law in rows)


def log(points):
    return "Circuit: stage curve\n" + "".join(f"x = {x}\ngain_db = {gain}\n" for x, gain in points)


PREDICTED = prediction([("tt", -0.6, -13.5, -11.4), ("tt", 0, -6.3, -6.3), ("tt", 1.5, 6.9, 3.2),
                        ("ss_hot", -0.6, -13.7, -11.4), ("ss_hot", 0, -6.4, -6.4), ("ss_hot", 1.5, 6.8, 3.1)])


def figures(points, corner="tt", text=PREDICTED):
    return curve.figures(curve.parse(log(points)), curve.read_prediction(text)[corner])


def test_good_curve():
    result = figures([(-0.6, -13.4), (0, -6.3), (1.5, 6.8)])
    assert result["model_error_db"] == pytest.approx(0.1)
    assert result["square_law_error_db"] == pytest.approx(3.6)


def test_just_past_one_db():
    assert figures([(-0.6, -13.5), (0, -6.3), (1.5, 5.89)])["model_error_db"] == pytest.approx(1.01)


@pytest.mark.parametrize("low, high, worst", [(-14.4, 6.1, 0.9), (-12.6, 7.7, -0.9)])
def test_larger_error_in_both_orders(low, high, worst):
    # the larger of 0.9 and 0.8 dB comes back with its sign, wherever it lies
    result = figures([(-0.6, low), (0, -6.3), (1.5, high)])
    assert result["model_error_db"] == pytest.approx(0.9)
    assert result["model_offset_db"] == pytest.approx(worst)


def test_corner_picks_its_own_rows():
    assert figures([(-0.6, -13.7), (0, -6.4), (1.5, 6.8)], "ss_hot")["model_error_db"] == pytest.approx(0)


def test_point_without_prediction_fails():
    with pytest.raises(curve.CurveError, match="no prediction at x = 0.5"):
        figures([(-0.6, -13.5), (0.5, -2.5)])


def test_garbled_log_fails():
    with pytest.raises(curve.CurveError, match="unreadable"):
        curve.parse("x = 0\ngain_db = -6.3dB\nx = 1\ngain_db = 1\n")


def test_gain_without_x_fails():
    with pytest.raises(curve.CurveError, match="outside a point"):
        curve.parse("gain_db = -6.3\nx = 0\ngain_db = -6.3\n")


def test_x_without_gain_fails():
    with pytest.raises(curve.CurveError, match="has no gain"):
        curve.parse("x = 0\nx = 1\ngain_db = 1\n")


def test_one_point_fails():
    with pytest.raises(curve.CurveError, match="two or more"):
        curve.parse(log([(0, -6.3)]))


def test_garbled_prediction_fails():
    with pytest.raises(curve.CurveError, match="unreadable"):
        curve.read_prediction(HEADER + "tt,0,minus six,-6,2000,1400\n")
    with pytest.raises(curve.CurveError, match="columns"):
        curve.read_prediction("corner,x,gain\ntt,0,-6\n")
    with pytest.raises(curve.CurveError, match="no rows"):
        curve.read_prediction(HEADER)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log([(-0.6, -13.4), (0, -6.3)]))
    (tmp_path / "prediction.csv").write_text(PREDICTED)
    monkeypatch.setenv("CURVE_PREDICTION", str(tmp_path / "prediction.csv"))
    return tmp_path


def test_main_needs_a_corner(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert curve.main([]) == 1
    assert "no corner" in capsys.readouterr().err


def test_main_unknown_corner_fails(run_folder, capsys):
    assert curve.main([str(run_folder / "run.log"), "ff_cold"]) == 1
    assert "no corner ff_cold" in capsys.readouterr().err


def test_main_prints_figures(run_folder, capsys):
    assert curve.main([str(run_folder / "run.log"), "tt"]) == 0
    assert "model_error_db = 0.1\n" in capsys.readouterr().out


def test_main_without_prediction_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("CURVE_PREDICTION", str(run_folder / "absent.csv"))
    assert curve.main([str(run_folder / "run.log"), "tt"]) == 1
    assert "absent.csv" in capsys.readouterr().err

import pytest

from alegainsizer import prove

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
ROWS = {"range": "gain", "gain_error": "gain", "bandwidth": "bw", "supply_current": "dc", "psrr": "psrr"}

# every figure a little different at every corner
GOOD = {row: {corner: 10 * number + index for index, corner in enumerate(CORNERS)}
        for number, row in enumerate(ROWS, start=1)}


def values_csv(rows=GOOD, extra=""):
    lines = ["row,where,value,unit,netlist"]
    for row, places in rows.items():
        lines += [f"{row},{corner},{value},dB,schematic" for corner, value in places.items()]
    lines += ["range_mismatch,tt sample 1,58.1,dB,schematic",
              'stage_gain_spread,"tt, sigma of 20 samples",0.12,dB,schematic']
    return "\n".join(lines) + "\n" + extra


def by_bench(text):
    found = prove.read_values(text)
    return {bench: found for bench in prove.BENCHES}


LOGGED = {("gain", corner): {"db_per_volt": 70.0 + index} for index, corner in enumerate(CORNERS)}


def test_values_kept_per_corner():
    table, missing = prove.assemble(by_bench(values_csv()), LOGGED, CORNERS)
    assert missing == []
    assert table["range_db"] == {"tt": 10, "ss_hot": 11, "ss_cold": 12, "ff_cold": 13, "ff_hot": 14}
    assert table["psrr_db"]["ff_hot"] == 54
    assert table["db_per_volt"]["ss_cold"] == 72.0


def test_missing_corner_is_named():
    rows = {row: dict(places) for row, places in GOOD.items()}
    del rows["bandwidth"]["ff_hot"]
    table, missing = prove.assemble(by_bench(values_csv(rows)), LOGGED, CORNERS)
    assert missing == ["f3db_mhz (bw) at ff_hot"]
    text = prove.render(table, CORNERS)
    f3db = next(line for line in text.splitlines() if line.startswith("f3db_mhz"))
    assert f3db.split()[1:] == ["30", "31", "32", "33", "missing"]


def test_missing_logged_figure_is_named():
    logged = {key: value for key, value in LOGGED.items() if key != ("gain", "ss_hot")}
    _, missing = prove.assemble(by_bench(values_csv()), logged, CORNERS)
    assert missing == ["db_per_volt (gain) at ss_hot"]


@pytest.mark.parametrize("value", ["", "n/a", "nan", "3.2.1"])
def test_garbled_number_fails(value):
    with pytest.raises(prove.ProveError, match="range at tt"):
        prove.read_values(values_csv().replace("range,tt,10,", f"range,tt,{value},"))


def test_row_given_twice_fails():
    with pytest.raises(prove.ProveError, match="twice"):
        prove.read_values(values_csv(extra="psrr,tt,41,dB,schematic\n"))


def test_wrong_columns_fail():
    with pytest.raises(prove.ProveError, match="columns"):
        prove.read_values("name,corner,value\nrange,tt,50\n")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A project root whose signoff sim is faked; failing names the benches that exit 1 and leave no rows."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "vga.toml").write_text("")
    (tmp_path / "signoff" / "vga.limits.toml").write_text(
        "".join(f'[[corner]]\nname = "{corner}"\n' for corner in CORNERS))
    failing = set()

    def simulate(block, bench):
        folder = tmp_path / "build" / "signoff" / f"{block}.sim.{bench}" / "spec"
        for corner in CORNERS:
            (folder / bench / corner).mkdir(parents=True, exist_ok=True)
            (folder / bench / corner / "post.log").write_text("range_db = 50\ndb_per_volt = 71.5\n")
            (folder / bench / corner / "run.log").write_text(
                "".join(f"vctrl = {v:.6g}\ngain_db = {10 * v:.6g}\noutput_cm_v = 1.2\n" for v in CONTROL))
        rows = {row: places for row, places in GOOD.items() if ROWS[row] == bench and bench not in failing}
        (folder / "values.csv").write_text(values_csv(rows))
        return (1 if bench in failing else 0), folder

    monkeypatch.setattr(prove, "simulate", simulate)
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "vga.prediction.csv").write_text(prediction_csv(CORNERS))
    return failing


CONTROL = [0.25 + index * 0.65 / 30 for index in range(31)]


def prediction_csv(corners, shift=0.5, temp=27):
    lines = ["# generated for a test", "corner,temp,vctrl,gain_db,x"]
    for corner in corners:
        lines += [f"{corner},{temp},{v:.6f},{10 * v + shift:.4f},0" for v in CONTROL]
    return "\n".join(lines) + "\n"


def test_prove_prints_the_table(project, capsys):
    assert prove.prove("vga") == 0
    captured = capsys.readouterr()
    assert captured.err == ""
    assert "db_per_volt" in captured.out and "missing" not in captured.out


def test_prove_fails_on_a_failed_bench(project, capsys):
    project.add("dc")
    assert prove.prove("vga") == 1
    captured = capsys.readouterr()
    assert "signoff sim dc exited 1" in captured.err
    assert "idd_ma (dc) at tt missing" in captured.err
    assert "range_db" not in captured.err


def test_prediction_against_the_gain_runs(tmp_path):
    from alegainsizer import gain
    for corner in ("tt", "ff_hot", "ss_hot"):
        folder = tmp_path / "gain" / corner
        folder.mkdir(parents=True)
        folder.joinpath("run.log").write_text("".join(f"vctrl = {v:.6g}\ngain_db = {10 * v:.6g}\noutput_cm_v = 1.2\n" for v in CONTROL))
    (tmp_path / "prediction.csv").write_text(prediction_csv(("tt", "ff_hot")))
    curves = prove.against_prediction(tmp_path / "gain", ["tt", "ff_hot"], tmp_path / "prediction.csv")
    assert all(abs(model - simulated - 0.5) < 1e-3 for _, model, simulated in curves["ff_hot"])
    with pytest.raises(gain.GainError, match="0 temperatures of corner ss_hot"):
        prove.against_prediction(tmp_path / "gain", ["ss_hot"], tmp_path / "prediction.csv")
    (tmp_path / "two.csv").write_text(prediction_csv(("tt",)) + prediction_csv(("tt",), temp=85).split("\n", 2)[2])
    with pytest.raises(gain.GainError, match="2 temperatures of corner tt"):
        prove.against_prediction(tmp_path / "gain", ["tt"], tmp_path / "two.csv")

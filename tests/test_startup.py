import json

import numpy as np
import pytest

from alegainsizer import record, startup
from conftest import CASES, ROOT, write_raw

STARTS = {"fast": 1e-6, "slow": 1e-3, "held": 2e-6}
SPANS = {"fast": 20e-6, "slow": 1.02e-3, "held": 20e-6}
WINDOWS = {"pbias": (0.63, 0.67), "nbias": (0.70, 0.75), "outp": (1.16, 1.26), "outn": (1.16, 1.26),
           "idd": (2.6e-3, 2.9e-3)}
# the zero-current state before each signal settles
DEAD = {"pbias": 1.8, "nbias": 0.0, "outp": 1.8, "outn": 1.8, "idd": 1e-6}
NODES = ("v(vdd)", "v(xdut.pbias)", "v(xdut.nbias)", "v(outp)", "v(xdut.xxcell1.xrs0.x0.t1)")
LOG = "Circuit: start-up bench\nfast_start_us = 1\nslow_start_us = 1000\nheld_start_us = 2\nstartup_runs = 6\n"


def grid(case):
    """Steps of 30 ns or less from 10 us before the start to the end, coarser before."""
    before = max(STARTS[case] - 10e-6, 0.0)
    return np.concatenate([np.linspace(0, before, 100 if before else 0, endpoint=False),
                           np.linspace(before, SPANS[case], 1001)])


def run_folder(folder, settles=None, finals=None, nodes=None):
    """Every signal dead until its settle time (after its case's start) and then at its final value, inside its
    window unless finals says otherwise; nodes adds (case, name): wave to each case's all-node file."""
    settles, finals, nodes = settles or {}, finals or {}, nodes or {}
    for case in startup.CASES:
        time = grid(case)
        for end in startup.ENDS:
            for signal in startup.SIGNALS:
                settle = STARTS[case] + settles.get((case, end, signal), 0.4e-6)
                final = finals.get((case, end, signal), sum(WINDOWS[signal]) / 2)
                wave = np.where(time < settle, DEAD[signal], final)
                np.savetxt(folder / f"{case}_{end}_{signal}", np.column_stack([time, wave]), fmt="%.10e")
            coarse = time[::50]
            vectors = {"time": coarse, **{name: np.full(coarse.size, 0.6) for name in NODES}}
            vectors["v(vdd)"] = np.full(coarse.size, 1.8)
            for name, wave in nodes.get(case, {}).items():
                vectors[name] = wave(coarse)
            write_raw(folder / f"{case}_{end}.raw", vectors)
    return LOG


def figures(folder, text):
    return startup.figures(folder, text, WINDOWS)


def test_every_case_settles(tmp_path):
    result, deciding = figures(tmp_path, run_folder(tmp_path))
    assert result["settled"] == 1
    for case in startup.CASES:
        assert result[f"settled_{case}"] == 1
        assert result[f"settle_{case}_us"] == pytest.approx(0.4, abs=0.035)


@pytest.mark.parametrize("case", startup.CASES)
@pytest.mark.parametrize("after, settled", [(10.1e-6, 0), (9.9e-6, 1)])
def test_deadline_is_ten_microseconds_after_the_start(tmp_path, case, after, settled):
    text = run_folder(tmp_path, settles={(case, "high", "nbias"): after})
    result, deciding = figures(tmp_path, text)
    assert result[f"settled_{case}"] == settled and result["settled"] == settled
    assert deciding[case] == [("high", "nbias")]
    assert result[f"settle_{case}_us"] == pytest.approx(after * 1e6, abs=0.035)


@pytest.mark.parametrize("late, early", [(("low", "idd"), ("high", "outn")), (("high", "outn"), ("low", "idd"))])
def test_latest_signal_decides_in_both_orders(tmp_path, late, early):
    text = run_folder(tmp_path, settles={("held", *late): 10.1e-6, ("held", *early): 9.9e-6})
    result, deciding = figures(tmp_path, text)
    assert deciding["held"] == [late] and result["settled_held"] == 0 and result["settled"] == 0
    assert result["settle_held_us"] == pytest.approx(10.1, abs=0.035)
    assert result["settled_fast"] == result["settled_slow"] == 1


@pytest.mark.parametrize("signal", startup.SIGNALS)
@pytest.mark.parametrize("side", [0, 1])
@pytest.mark.parametrize("inside", [True, False])
def test_each_target_just_past_its_bound(tmp_path, signal, side, inside):
    low, high = WINDOWS[signal]
    step = (high - low) * 0.01
    final = (low + step if inside else low - step) if side == 0 else (high - step if inside else high + step)
    text = run_folder(tmp_path, finals={("slow", "low", signal): final})
    result, deciding = figures(tmp_path, text)
    assert result["settled_slow"] == result["settled"] == (1 if inside else 0)
    if not inside:
        assert deciding["slow"] == [("low", signal)] and "settle_slow_us" not in result


def test_dead_copy_fails_every_case(tmp_path):
    never = {(case, end, signal): 1.0 for case in startup.CASES for end in startup.ENDS for signal in startup.SIGNALS}
    result, deciding = figures(tmp_path, run_folder(tmp_path, settles=never))
    assert result == {"settled_fast": 0, "settled_slow": 0, "settled_held": 0, "settled": 0}
    assert len(deciding["fast"]) == 10


def test_missing_waveform_fails(tmp_path):
    text = run_folder(tmp_path)
    (tmp_path / "held_low_idd").unlink()
    with pytest.raises(startup.StartupError, match="not written"):
        figures(tmp_path, text)


def test_missing_node_file_fails(tmp_path):
    text = run_folder(tmp_path)
    (tmp_path / "slow_high.raw").unlink()
    with pytest.raises(startup.StartupError, match="no raw file"):
        figures(tmp_path, text)


def test_garbled_waveform_fails(tmp_path):
    text = run_folder(tmp_path)
    path = tmp_path / "fast_high_pbias"
    path.write_text(path.read_text().replace("e-06", "u", 1))
    with pytest.raises(startup.StartupError, match="unreadable line"):
        figures(tmp_path, text)


def test_waveform_that_ends_before_the_deadline_fails(tmp_path):
    text = run_folder(tmp_path)
    path = tmp_path / "fast_low_outp"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:500]))
    with pytest.raises(startup.StartupError, match="before the deadline"):
        figures(tmp_path, text)


@pytest.mark.parametrize("change, message", [
    (("held_start_us = 2\n", ""), "held_start_us missing"),
    (("slow_start_us = 1000", "slow_start_us = 1m"), "unreadable"),
])
def test_missing_or_garbled_start_fails(tmp_path, change, message):
    text = run_folder(tmp_path).replace(*change)
    with pytest.raises(startup.StartupError, match=message):
        figures(tmp_path, text)


@pytest.mark.parametrize("excess, refused", [(0.051, True), (0.049, False)])
@pytest.mark.parametrize("below", [True, False])
def test_node_outside_the_supply_after_the_deadline_is_refused(tmp_path, excess, refused, below):
    value = -excess if below else 1.8 + excess

    def wave(time):
        return np.where(time > 13e-6, value, 0.6)

    text = run_folder(tmp_path, nodes={"held": {"v(xdut.xxcell1.xrs0.x0.t1)": wave}})
    if refused:
        with pytest.raises(startup.StartupError, match="xrs0.x0.t1.*false state"):
            figures(tmp_path, text)
    else:
        assert figures(tmp_path, text)[0]["settled"] == 1


def test_node_outside_the_supply_before_the_deadline_is_a_transient(tmp_path):
    # during a start the offset loop's nodes leave the supply for tens of nanoseconds (4.0 V at tt), so only
    # the stretch after the deadline, the state that the row judges, is held to the supply
    text = run_folder(tmp_path, nodes={"fast": {"v(xdut.xxloop.gs1)": lambda t: np.where(t < 5e-6, 4.0, 0.6)}})
    assert figures(tmp_path, text)[0]["settled"] == 1


def test_node_that_is_not_finite_is_refused(tmp_path):
    text = run_folder(tmp_path, nodes={"slow": {"v(xdut.pbias)": lambda t: np.full(t.size, np.nan)}})
    with pytest.raises(startup.StartupError, match="not finite"):
        figures(tmp_path, text)


def test_false_state_of_a_start_up_run_is_refused(tmp_path):
    """The nodes of a false state that ngspice accepted for the bench's circuit (the case's first line names the
    run), placed after the deadline with VDD at 1.8 V, refuse the run."""
    lines = (CASES / "startup_false_state" / "nodes.txt").read_text().splitlines()
    assert lines[0].startswith("# written by benches/probes/startup_false_state.py")
    case, start = lines[1].split()[1:3]
    values = {name: float(value) for name, value in (line.split() for line in lines[2:])}
    text = run_folder(tmp_path)
    time = np.array([float(start) + 10.5e-6, float(start) + 11e-6])
    vectors = {"time": time, "v(vdd)": np.full(2, 1.8), **{name: np.full(2, value) for name, value in values.items()}}
    for end in startup.ENDS:
        write_raw(tmp_path / f"{case}_{end}.raw", vectors)
    with pytest.raises(startup.StartupError, match=r"v\(xdut\.xxcell1\.\S+\) at -1\.\d+e\+09 V: a false state"):
        figures(tmp_path, text)


def test_targets_of_the_committed_record():
    sizing = record.load(ROOT / "design" / "vga.sizing.json")
    found = startup.targets(sizing, "ss_cold")
    assert found["idd"][0] == pytest.approx(sizing["startup"]["corners"]["ss_cold"]["idd_ma"][0] * 1e-3)
    assert found["outp"] == found["outn"]


def test_corner_the_record_lacks_fails(record_dict):
    with pytest.raises(record.RecordError, match="no targets for corner 'sf_hot'"):
        startup.targets(record_dict, "sf_hot")


def test_record_without_the_section_fails(record_dict):
    del record_dict["startup"]
    with pytest.raises(record.RecordError, match="no startup section"):
        startup.targets(record_dict, "tt")


def test_garbled_section_fails(record_dict):
    record_dict["startup"]["corners"]["tt"]["nbias_v"] = [0.75, 0.70]
    with pytest.raises(record.RecordError, match="does not rise"):
        startup.targets(record_dict, "tt")


def test_no_corner_fails(record_dict):
    with pytest.raises(startup.StartupError, match="no corner"):
        startup.targets(record_dict, None)


def test_main_fails_without_the_corner(tmp_path, monkeypatch, capsys):
    run_folder(tmp_path)
    (tmp_path / "run.log").write_text(LOG)
    monkeypatch.chdir(ROOT)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert startup.main([]) == 1
    assert "no corner" in capsys.readouterr().err


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    sizing = json.loads((ROOT / "design" / "vga.sizing.json").read_text())
    sizing["startup"]["corners"]["tt"] = {"idd_ma": [2.6, 2.9], "pbias_v": [0.63, 0.67], "nbias_v": [0.70, 0.75],
                                          "out_v": [1.16, 1.26]}
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "vga.sizing.json").write_text(json.dumps(sizing))
    folder = tmp_path / "run"
    folder.mkdir()
    run_folder(folder)
    (folder / "run.log").write_text(LOG)
    monkeypatch.chdir(tmp_path)
    assert startup.main([str(folder), "tt"]) == 0
    assert "settled = 1\n" in capsys.readouterr().out

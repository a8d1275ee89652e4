import os
import re
import shutil
import subprocess

import numpy as np
import pytest

from alegainsizer import cli, lookup, ngspice, tables
from conftest import TABLES

FIXTURE = TABLES
pytestmark = pytest.mark.usefixtures("fixture_tables")


def test_deck_holds_every_length_at_one_width():
    deck = tables.mos_deck("kit.lib", "nfet_01v8", "ss", -40, tables.FULL)
    lengths = re.findall(r"sky130_fd_pr__nfet_01v8 w=4 l=(\S+)", deck)
    assert [float(value) for value in lengths] == list(tables.LENGTHS_UM)
    assert ".lib kit.lib ss" in deck and ".temp -40" in deck
    assert deck.count("dc vg 0 1.8 0.025 vd 0 1.8 0.05") == len(tables.FULL.vsb)


def test_pfet_deck_sweeps_negative_voltages():
    deck = tables.mos_deck("kit.lib", "pfet_01v8", "tt", 27, tables.FULL)
    assert "dc vg 0 -1.8 -0.025 vd 0 -1.8 -0.05" in deck
    assert "alter vb dc = 0.3" in deck


def test_every_deck_of_the_full_build():
    work = tables.jobs("kit.lib", tables.FULL)
    names = {job.name for job in work}
    assert len([name for name in names if name.startswith(("nfet", "pfet"))]) == 2 * 5 * 3
    assert "nfet_01v8_ss_-40.npz" in names and "pfet_01v8_fs_125.npz" in names
    assert {"pnp_05v5_tt.npz", "res_xhigh_po_high_-40.npz", "res_xhigh_po_low_125.npz"} <= names
    assert len([name for name in names if name.startswith("res_xhigh_po")]) == 3 * 3


def test_unknown_kit_fails_and_writes_nothing(tmp_path, capsys):
    out = tmp_path / "tables"
    assert tables.main(["--kit", "nokit", "--out", str(out)]) == 1
    assert "no kit nokit" in capsys.readouterr().err
    assert not out.exists()
    assert list(tmp_path.iterdir()) == []


def test_missing_table_fails_with_the_way_out(tmp_path):
    with pytest.raises(tables.TableError, match="make tables"):
        lookup.MosTable(tmp_path / "nfet_01v8_tt_27.npz")
    with pytest.raises(tables.TableError, match="make tables"):
        lookup.Tables(tmp_path / "absent")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "nfet_01v8_tt_27.npz"
    path.write_bytes(b"PK\x03\x04 not a table at all")
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.MosTable(path)


def test_table_with_a_missing_quantity_fails(tmp_path):
    with np.load(FIXTURE / "nfet_01v8_tt_27.npz") as data:
        kept = {key: data[key] for key in data.files if key != "gds"}
    np.savez(tmp_path / "cut.npz", **kept)
    with pytest.raises(tables.TableError, match="gds missing"):
        lookup.MosTable(tmp_path / "cut.npz")


def test_table_with_nan_fails(tmp_path):
    with np.load(FIXTURE / "nfet_01v8_tt_27.npz") as data:
        kept = {key: data[key] for key in data.files}
    kept["gm"] = kept["gm"].copy()
    kept["gm"][0, 0, 0, 10] = np.nan
    np.savez(tmp_path / "nan.npz", **kept)
    with pytest.raises(tables.TableError, match="not finite"):
        lookup.MosTable(tmp_path / "nan.npz")


def test_predict_without_tables_writes_nothing(tmp_path, capsys):
    out = tmp_path / "prediction.csv"
    code = cli.main(["predict", "gain_cell", "--tables", str(tmp_path / "absent"), "--out", str(out)])
    assert code == 1
    assert "make tables" in capsys.readouterr().err
    assert not out.exists()


def test_theory_without_tables_fails(tmp_path, capsys):
    assert cli.main(["theory", "--tables", str(tmp_path / "absent")]) == 1
    assert "make tables" in capsys.readouterr().err


def test_fixture_names_its_generator():
    with np.load(FIXTURE / "nfet_01v8_tt_27.npz") as data:
        assert "alegainsizer tables --fixture" in str(data["generator"])
        assert float(data["width_um"]) == tables.WIDTH_UM


OP_DECK = """* one operating point against the table
.lib {library} tt
.temp 27
vg g 0 0.85
vd d 0 0.6
vs s 0 0
vb b 0 -0.3
xm d g s b sky130_fd_pr__nfet_01v8 w={width} l=0.3 nf={fingers} ad=2.32 as=2.32 pd=16.58 ps=16.58
.control
op
print @m.xm.msky130_fd_pr__nfet_01v8[id] @m.xm.msky130_fd_pr__nfet_01v8[gm] @m.xm.msky130_fd_pr__nfet_01v8[gds]
.endc
.end
"""


def direct(folder, width, fingers=1):
    deck = OP_DECK.format(library=ngspice.model_library(), width=width, fingers=fingers)
    return {name: float(value) for name, value in re.findall(r"\[(id|gm|gds)\] = (\S+)", ngspice.run(folder, deck))}


def test_lookup_against_an_ngspice_operating_point(tmp_path):
    """Two 4 um fingers at VGS 0.85 V, VDS 0.6 V, VSB 0.3 V, against the 4 um table scaled to 8 um.

    A width scaling the wrong way round would be off by 4, a lost factor of 2 by 2.
    """
    found = direct(tmp_path / "op", 8, fingers=2)
    table = lookup.MosTable(FIXTURE / "nfet_01v8_tt_27.npz")
    point = table.at_vgs(0.3, 0.85, 0.6, 0.3).scaled(8)
    assert point["id"] == pytest.approx(found["id"], rel=0.01)
    assert point["gm"] == pytest.approx(found["gm"], rel=0.01)
    assert point["gds"] == pytest.approx(found["gds"], rel=0.03)

    # the same current found on the gm/ID axis lands on the same VGS
    again = table.at_current_density(0.3, found["id"] / 8, 0.6, 0.3)
    assert again.vgs == pytest.approx(0.85, abs=0.002)
    assert again.gm * 8 == pytest.approx(found["gm"], rel=0.01)


def test_lookup_of_one_wide_finger_within_fifteen_percent(tmp_path):
    found = direct(tmp_path / "op", 8)
    point = lookup.MosTable(FIXTURE / "nfet_01v8_tt_27.npz").at_vgs(0.3, 0.85, 0.6, 0.3).scaled(8)
    assert point["id"] == pytest.approx(found["id"], rel=0.15)


@pytest.mark.xfail(strict=True, reason="listed miss: the tables hold one finger width (4 um), and the kit "
                                       "bins its models by finger width, so one 8 um finger carries 11.6% more "
                                       "per um than the table gives")
def test_lookup_of_one_wide_finger_within_three_percent(tmp_path):
    found = direct(tmp_path / "op", 8)
    point = lookup.MosTable(FIXTURE / "nfet_01v8_tt_27.npz").at_vgs(0.3, 0.85, 0.6, 0.3).scaled(8)
    assert point["id"] == pytest.approx(found["id"], rel=0.03)


def test_predict_with_a_garbled_table_writes_nothing(tmp_path, capsys):
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in FIXTURE.glob("*.npz"):
        (folder / path.name).write_bytes(path.read_bytes())
    (folder / "pfet_01v8_tt_27.npz").write_bytes(b"garbled")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    out = tmp_path / "prediction.csv"
    code = cli.main(["predict", "gain_cell", "--tables", str(folder), "--limits", str(limits), "--out", str(out)])
    assert code == 1
    assert "pfet_01v8_tt_27.npz: not a readable table" in capsys.readouterr().err
    assert not out.exists()


def test_table_built_on_demand_equals_the_one_of_make_tables(tmp_path):
    """The pfet and the resistor at tt, 27 C swept on demand, beside the nfet that gives the kit and the grid,
    hold the same numbers as the fixture's tables from tables.build()."""
    folder = tmp_path / "tables"
    folder.mkdir()
    shutil.copy(FIXTURE / "nfet_01v8_tt_27.npz", folder)
    assert tables.add(folder, "pfet_01v8", "tt", 27) == ["pfet_01v8_tt_27.npz"]
    assert tables.add(folder, "res_xhigh_po", "nom", 27, workers=1) == ["res_xhigh_po_nom_27.npz"]
    for name in ("pfet_01v8_tt_27.npz", "res_xhigh_po_nom_27.npz"):
        with np.load(FIXTURE / name) as made, np.load(folder / name) as demanded:
            assert set(made.files) == set(demanded.files)
            for key in made.files:
                if key != "generator":
                    assert np.array_equal(made[key], demanded[key]), f"{name}: {key}"
    assert tables.add(folder, "pfet_01v8", "tt", 27) == []
    assert sorted(path.name for path in folder.iterdir()) == [
        ".lock", "nfet_01v8_tt_27.npz", "pfet_01v8_tt_27.npz", "res_xhigh_po_nom_27.npz"]


def test_tables_sweep_a_new_temperature_once(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(FIXTURE, folder)
    found = lookup.Tables(folder)
    warm = found.mos("pfet_01v8", "tt", 85)
    assert (warm.device, warm.temp) == ("pfet_01v8", 85.0)
    assert (folder / "nfet_01v8_tt_85.npz").is_file()
    with np.load(folder / "nfet_01v8_tt_85.npz") as data:
        assert "on demand for tt at 85 C" in str(data["generator"])
        assert list(data["lengths_um"]) == list(tables.FIXTURE.lengths)
    stamp = (folder / "nfet_01v8_tt_85.npz").stat().st_mtime_ns
    assert lookup.Tables(folder).mos("nfet_01v8", "tt", 85).temp == 85.0
    assert (folder / "nfet_01v8_tt_85.npz").stat().st_mtime_ns == stamp
    # the threshold falls as the device warms
    cold = found.mos("pfet_01v8", "tt", 27)
    assert warm.at_vgs(1.0, 0.9, 0.9).vth < cold.at_vgs(1.0, 0.9, 0.9).vth - 0.02


def test_missing_table_of_make_tables_is_named(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(FIXTURE, folder)
    with pytest.raises(tables.TableError, match="no nfet_01v8 table at ss, -40 C; `make tables` builds it"):
        lookup.Tables(folder).mos("nfet_01v8", "ss", -40)
    with pytest.raises(tables.TableError, match="no res_xhigh_po table at high, 125 C"):
        lookup.Tables(folder).resistor("high", 125)
    assert not (folder / "nfet_01v8_ss_-40.npz").exists()


def test_demand_that_cannot_be_met_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    with pytest.raises(tables.TableError, match="no MOS table to take the kit and the grid from"):
        lookup.Tables(empty).mos("nfet_01v8", "tt", 85)
    with pytest.raises(tables.TableError, match="no MOS corner xx"):
        tables.add(empty, "nfet_01v8", "xx", 85)
    with pytest.raises(tables.TableError, match="no resistor corner tt"):
        tables.add(empty, "res_xhigh_po", "tt", 85)
    with pytest.raises(tables.TableError, match="-41 C lies outside -40 to 125 C"):
        tables.add(empty, "nfet_01v8", "tt", -41)

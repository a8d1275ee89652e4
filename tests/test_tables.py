import os
import re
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
    assert {"pnp_05v5_tt.npz", "res_xhigh_po_high.npz", "res_xhigh_po_low.npz"} <= names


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

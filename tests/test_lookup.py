import numpy as np
import pytest

from alegainsizer import lookup
from conftest import TABLES

FIXTURE = TABLES
pytestmark = pytest.mark.usefixtures("fixture_tables")


@pytest.fixture(scope="module")
def nfet():
    return lookup.MosTable(FIXTURE / "nfet_01v8_tt_27.npz")


def test_gm_id_and_current_density_agree(nfet):
    point = nfet.at_gm_id(0.3, 12.0, 0.6, 0.3)
    assert point.gm / point.id == pytest.approx(12.0, rel=1e-6)
    back = nfet.at_current_density(0.3, point.id, 0.6, 0.3)
    assert back.gm_id == pytest.approx(12.0, rel=0.01)
    assert back.vgs == pytest.approx(point.vgs, abs=1e-3)


def test_more_current_means_less_gm_id(nfet):
    low = nfet.at_current_density(0.3, 1e-6, 0.6)
    high = nfet.at_current_density(0.3, 3e-6, 0.6)
    assert high.gm_id < low.gm_id
    assert high.vgs > low.vgs


def test_length_between_table_lengths_lies_between(nfet):
    short = nfet.at_gm_id(0.3, 10.0, 0.6)
    middle = nfet.at_gm_id(0.4, 10.0, 0.6)
    long = nfet.at_gm_id(0.5, 10.0, 0.6)
    assert long.id < middle.id < short.id
    found = nfet.at_current_density(0.4, middle.id, 0.6)
    assert found.gm_id == pytest.approx(10.0, rel=0.01)


def test_outside_the_table_fails(nfet):
    with pytest.raises(lookup.TableError, match="outside"):
        nfet.at_gm_id(0.3, 10.0, 1.7)
    with pytest.raises(lookup.TableError, match="outside"):
        nfet.at_gm_id(3.0, 10.0, 0.6)
    with pytest.raises(lookup.TableError, match="outside"):
        nfet.at_gm_id(0.3, 40.0, 0.6)
    with pytest.raises(lookup.TableError, match="not positive"):
        nfet.at_current_density(0.3, 0.0, 0.6)


def test_scaled_keeps_voltages(nfet):
    point = nfet.at_gm_id(0.3, 10.0, 0.6)
    scaled = point.scaled(8)
    assert scaled["id"] == pytest.approx(8 * point.id)
    assert scaled["cgg"] == pytest.approx(8 * point.cgg)
    assert scaled["vgs"] == point.vgs and scaled["vdsat"] == point.vdsat


def test_capacitances_carry_overlap(nfet):
    """Cgd in saturation is mostly overlap: 0.24 fF/um, about 120 times ngspice's intrinsic part."""
    point = nfet.at_gm_id(0.3, 10.0, 0.6)
    assert 0.15e-15 < point.cgd < 0.35e-15
    assert point.cgg > 1.5e-15
    assert point.cdd > point.cdb > 0


def test_square_law_fit_by_hand(nfet):
    """At gm/ID = 10 the square law gives gm/ID = 2 / (VGS - VT), so VGS - VT near 0.2 V."""
    law = lookup.fit_square_law(nfet, 0.3, vds=0.6)
    assert 100e-6 < law.kp < 400e-6
    assert 0.4 < law.vt < 0.8
    point = nfet.at_gm_id(0.3, 8.0, 0.6)
    assert law.gm_id(point.id) == pytest.approx(8.0, rel=0.15)


def test_square_law_departs_in_weak_inversion(nfet):
    point = nfet.at_gm_id(0.3, 20.0, 0.6)
    law = lookup.fit_square_law(nfet, 0.3, vds=0.6)
    assert law.gm_id(point.id) > 1.5 * 20.0


def test_resistor_by_hand():
    """res_xhigh_po of 0.69 um by 40 um: about 2 kOhm per square, 58 squares, plus two heads."""
    table = lookup.ResistorTable(FIXTURE / "res_xhigh_po_nom.npz")
    ohms = table.ohms(0.69, 40, 27)
    assert 100e3 < ohms < 140e3
    assert table.ohms(0.69, 20, 27) == pytest.approx(ohms / 2, rel=0.05)
    with pytest.raises(lookup.TableError, match="width"):
        table.ohms(0.5, 40, 27)

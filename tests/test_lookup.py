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
    table = lookup.ResistorTable(FIXTURE / "res_xhigh_po_nom_27.npz")
    ohms = table.ohms(0.69, 40, 27)
    assert 100e3 < ohms < 140e3
    assert table.ohms(0.69, 20, 27) == pytest.approx(ohms / 2, rel=0.05)
    with pytest.raises(lookup.TableError, match="width"):
        table.ohms(0.5, 40, 27)


def fields_of(point, row=None):
    return {name: value if row is None else value[row] for name, value in vars(point).items()}


def agree(rows, singles, rel=1e-9):
    for index, single in enumerate(singles):
        for name, value in fields_of(single).items():
            assert rows[name][index] == pytest.approx(value, rel=rel, abs=1e-30), f"{name} of point {index}"


# VDS and VSB on the fixture's grid points, then between them; lengths on and between the table's
ON_GRID = [(0.3, 0.6, 0.3), (0.3, 1.0, 0.0), (1.0, 0.4, 0.6), (0.15, 1.6, 0.0)]
BETWEEN = [(0.3, 0.73, 0.17), (0.4, 0.55, 0.05), (1.0, 1.13, 0.44), (0.7, 0.31, 0.29)]


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
@pytest.mark.parametrize("points", [ON_GRID, BETWEEN], ids=["on the grid", "between"])
def test_rows_against_the_scalar_lookup(device, points):
    table = lookup.MosTable(FIXTURE / f"{device}_tt_27.npz")
    for length, vds, vsb in points:
        # the gm/ID grid values and some between them, the densities that they carry, and grid VGS
        gm_ids = np.array([6.0, 9.5, 12.25, 17.0])
        singles = [table.at_gm_id(length, value, vds, vsb) for value in gm_ids]
        agree(fields_of(table.at_gm_ids(length, gm_ids, vds, vsb)), singles)

        densities = np.array([point.id for point in singles] + [1.3 * singles[0].id])
        singles = [table.at_current_density(length, value, vds, vsb) for value in densities]
        agree(fields_of(table.at_current_densities(length, densities, vds, vsb)), singles, rel=1e-7)

        if length in table.lengths:
            gates = np.array([0.6, 0.8125, 1.0, 1.3])
            singles = [table.at_vgs(length, value, vds, vsb) for value in gates]
            agree(fields_of(table.at_gate_voltages(length, gates, vds, vsb)), singles)


def test_rows_at_different_biases_in_one_call(nfet):
    """Each row keeps its own VDS and VSB: one call over four biases equals four calls."""
    vds, vsb = np.array([0.6, 0.73, 1.2, 0.35]), np.array([0.3, 0.0, 0.17, 0.6])
    density = np.full(4, 2e-6)
    together = fields_of(nfet.at_current_densities(0.3, density, vds, vsb))
    for index in range(4):
        alone = nfet.at_current_densities(0.3, density[index], vds[index], vsb[index])
        for name, value in together.items():
            assert value[index] == getattr(alone, name)[0]


def test_rows_outside_the_table_fail(nfet):
    top = nfet.at_gm_id(0.3, nfet.gm_id_range(0.3, 0.6)[0], 0.6).id
    inside = np.array([1e-6, top * 0.999])
    assert nfet.covers_densities(0.3, inside, 0.6).all()
    # one row just past the top of the table fails the whole call, and covers_densities names it
    past = np.array([1e-6, top * 1.001])
    assert list(nfet.covers_densities(0.3, past, 0.6)) == [True, False]
    with pytest.raises(lookup.TableError, match="lies outside the table"):
        nfet.at_current_densities(0.3, past, 0.6)
    with pytest.raises(lookup.TableError, match="VDS = 1.61 V lies outside"):
        nfet.at_current_densities(0.3, 1e-6, np.array([0.6, 1.61]))
    with pytest.raises(lookup.TableError, match="not positive"):
        nfet.at_current_densities(0.3, np.array([1e-6, 0.0]), 0.6)
    with pytest.raises(lookup.TableError, match="outside"):
        nfet.at_gm_ids(0.3, np.array([10.0, 40.0]), 0.6)

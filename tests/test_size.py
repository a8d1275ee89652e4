import json

import pytest

from alegainsizer import cells, record, size
from conftest import CASES, ROOT, TABLES, tables_fixture

FIXTURE = TABLES
pytestmark = pytest.mark.usefixtures("fixture_tables")
EXPECTED = CASES / "size" / "expected.sizing.json"
GENERATOR = "alegainsizer size vga on the tables of alegainsizer tables --fixture at tt; written by .venv/bin/python tests/test_size.py"
TYPICAL = cells.Corner("tt", "tt", 27, 1.8, "nom")
SUPPLY = {"tt": -29.31, "ss_hot": -28.51, "ss_cold": -25.69, "ff_cold": -29.24, "ff_hot": -28.0}


def figures(**changes):
    values = {"range_db": 50.0, "error_db": 1.0, "top_gain_db": 20.0, "psrr_db": 48.0, "margin_v": 0.1,
              "bandwidth_mhz": 60.0, "current_ma": 3.0, "slope_db_per_v": 80.0}
    return {**values, **changes}


def score(window=(0.2, 0.9), **per_corner):
    found = size.Score(size.Candidate(4, 7, window))
    for corner in ("tt", "ff_hot"):
        found.corners[corner] = figures(**per_corner.get(corner, {}))
    return found


def regenerate():
    sizing = json.loads((ROOT / "design" / "vga.sizing.json").read_text())
    scores = size.search(sizing, FIXTURE, [TYPICAL], SUPPLY, workers=4, progress=None, r_c_options=(4, 5),
                         mid_options=(7, 8), lows=(0.2, 0.25), highs=(0.85, 0.9))
    chosen, tier = size.best(scores)
    return size.sized_record(sizing, chosen.candidate, GENERATOR), tier


def test_record_regenerated_from_the_fixture():
    sized, tier = regenerate()
    expected = json.loads(EXPECTED.read_text())
    assert record.differences(expected, sized) == []
    assert tier == "design budgets"
    record.check(sized)


@pytest.mark.parametrize("first, second", [(47.0, 48.5), (48.5, 47.0)])
def test_widest_worst_range_wins_in_both_orders(first, second):
    scores = [score((0.2, 0.9), ff_hot={"range_db": first}), score((0.25, 0.9), ff_hot={"range_db": second})]
    chosen, _ = size.best(scores)
    assert chosen.worst_range == 48.5


def test_falls_back_to_the_limits_and_says_so():
    scores = [score(ff_hot={"psrr_db": 43.0, "range_db": 49.0}), score((0.25, 0.9), ff_hot={"psrr_db": 39.0})]
    chosen, tier = size.best(scores)
    assert tier == "specification limits"
    assert chosen.corners["ff_hot"]["psrr_db"] == 43.0


def test_nothing_within_the_limits_fails():
    with pytest.raises(size.SizeError, match="none of 1 candidates"):
        size.best([score(tt={"error_db": 2.01})])


@pytest.mark.parametrize("name, value", [
    ("range_db", 44.99), ("error_db", 1.51), ("psrr_db", 45.99), ("bandwidth_mhz", 11.99), ("current_ma", 4.01),
    ("margin_v", 0.0249),
])
def test_each_design_budget_just_past(name, value):
    assert size.Score.shortfalls(score(tt={name: value}), size.DESIGN) == [f"{name} {value:.3g} at tt"]
    inside = {"range_db": 45.01, "error_db": 1.49, "psrr_db": 46.01, "bandwidth_mhz": 12.01, "current_ma": 3.99,
              "margin_v": 0.0251}[name]
    assert size.Score.shortfalls(score(tt={name: inside}), size.DESIGN) == []


def test_too_little_top_gain_hot_is_rejected():
    """14.9 dB of top gain over a supply gain of -28.0 dB is 42.9 dB of PSRR, short of the 46 dB budget."""
    hot = score(ff_hot={"top_gain_db": 14.9, "psrr_db": 14.9 - SUPPLY["ff_hot"]})
    assert size.Score.shortfalls(hot, size.DESIGN) == ["psrr_db 42.9 at ff_hot"]


def test_supply_current_by_hand(record_dict):
    # bias 10 + 10 + 2, controller 2 x 12, each cell 10 + 27 + 27 + (1 + 8 + 1) x 10 = 164,
    # offset loop 16 + 2 x 1 + 2 x 3 = 24: 562 units of 5 uA
    assert size.supply_units(record_dict) == 562
    assert size.supply_units(record_dict) * 5e-6 == pytest.approx(2.81e-3)
    del record_dict["offset_loop"]
    assert size.supply_units(record_dict) == 538


@pytest.mark.parametrize("text, message", [
    ("corner,supply_db\ntt,minus\n", "unreadable"),
    ("corner,supply_db\ntt,3\n", "not a loss"),
    ("corner,gain\ntt,-3\n", "columns"),
    ("corner,supply_db\n", "no rows"),
])
def test_garbled_supply_table_fails(text, message):
    with pytest.raises(size.SizeError, match=message):
        size.read_supply(text)


def test_size_without_tables_writes_nothing(tmp_path, capsys):
    from alegainsizer import cli
    out = tmp_path / "vga.sizing.json"
    code = cli.main(["size", "vga", "--tables", str(tmp_path / "absent"), "--out", str(out)])
    assert code == 1 and "make tables" in capsys.readouterr().err
    assert not out.exists() and not out.with_name("vga.prediction.csv").exists()


def test_size_with_a_garbled_table_writes_nothing(tmp_path, capsys):
    from alegainsizer import cli
    folder = tmp_path / "tables"
    folder.mkdir()
    for path in FIXTURE.glob("*.npz"):
        (folder / path.name).write_bytes(b"garbled" if path.name.startswith("nfet") else path.read_bytes())
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    out = tmp_path / "vga.sizing.json"
    code = cli.main(["size", "vga", "--tables", str(folder), "--limits", str(limits), "--out", str(out)])
    assert code == 1 and "not a readable table" in capsys.readouterr().err
    assert not out.exists()


if __name__ == "__main__":
    import shutil
    tables_fixture()
    try:
        sized, _ = regenerate()
    finally:
        shutil.rmtree(TABLES.parent, ignore_errors=True)
    EXPECTED.write_text(json.dumps(sized, indent=2) + "\n")
    print(f"written {EXPECTED}")

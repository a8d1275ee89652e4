import json
import os
import shutil
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# the unit tests' small device tables (tt, 27 C), swept by ngspice once per session, since
# table output is never committed; tables_fixture() writes them on first use
TABLES = Path(tempfile.gettempdir()) / f"alegainsizer-tables-{os.getpid()}" / "tables"


@pytest.fixture
def record_dict():
    return json.loads((ROOT / "design" / "vga.sizing.json").read_text())


def tables_fixture():
    """The fixture grid of alegainsizer tables --fixture in TABLES, swept on the first call."""
    if not TABLES.is_dir():
        from alegainsizer import tables
        tables.build(TABLES, grid=tables.FIXTURE, workers=3, temps=(27,), corners=("tt",), pnp=False,
                     resistors=("nom",), generator=tables.FIXTURE_GENERATOR)
    return TABLES


@pytest.fixture(scope="session")
def fixture_tables():
    yield tables_fixture()
    shutil.rmtree(TABLES.parent, ignore_errors=True)

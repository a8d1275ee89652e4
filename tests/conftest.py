import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def record_dict():
    return json.loads((ROOT / "design" / "vga.sizing.json").read_text())

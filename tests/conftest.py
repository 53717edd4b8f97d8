import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def simulate(tmp_path):
    """Run a deck from tests/cases in tmp_path; return the folder it ran in."""
    from notalo import spice

    def run(deck_name):
        spice.run((CASES / deck_name).read_text(), tmp_path, Path(deck_name).stem)
        return tmp_path

    return run

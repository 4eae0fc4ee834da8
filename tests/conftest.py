import os
from pathlib import Path

import pytest

os.environ.setdefault("PDK_ROOT", "/opt/pdk")

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def rules():
    from eftrack import rules as kit_rules
    return kit_rules.load()


@pytest.fixture(scope="session")
def context():
    from eftrack.layout import cell
    return cell.Context.load()

# ----------------------------------------------------------------------------
# conftest.py: fixtures shared by the test modules
# ----------------------------------------------------------------------------

import pytest

from woolly_cells import record, tables
from woolly_cells.benches import unit_cell_transition


@pytest.fixture(scope="module")
def design():
    return record.load()


@pytest.fixture(scope="session")
def built():
    return tables.ensure()


@pytest.fixture(scope="module")
def schematic(design, tmp_path_factory):
    """The unit cell and the current core below it, rendered from the record."""
    return unit_cell_transition.schematic(design, tmp_path_factory.mktemp("schematic"))

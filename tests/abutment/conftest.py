#------------------------------------------------------------------------------
# conftest.py          Fixtures for the abutment check tests
#------------------------------------------------------------------------------

import pytest

import nrows

CELLS = ["aqs_pd2nw_inv_1"]


@pytest.fixture(scope="session")
def cells():
    return list(CELLS)


@pytest.fixture(scope="session")
def sizes(cells):
    return nrows.widths(cells)


@pytest.fixture(scope="session")
def placements(cells, sizes):
    return nrows.plan(cells, sizes)


@pytest.fixture(scope="session")
def sources(cells, sizes):
    return nrows.gds_sources(cells, sizes)

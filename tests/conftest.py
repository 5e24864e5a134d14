# ============================================================================
# conftest.py : shared kit, runner, spread and deck fixtures
# ============================================================================

import pytest

from derate.cells.arcs import arcs_of
from derate.cells.kit import Kit, corner
from derate.cells.nldm import arc_deck
from derate.cells.spread import corner_spread
from derate.cells.sweep import Runner


def make_runner(kit, folder, workers=1):
    # Every runner gets its own cache so no test reads build/cache.
    return Runner(kit, cache_dir=folder / "cache", run_root=folder / "run", workers=workers)


@pytest.fixture(scope="session")
def kit():
    return Kit()


@pytest.fixture
def runner(kit, tmp_path):
    return make_runner(kit, tmp_path)


@pytest.fixture(scope="session")
def kit_spread(kit, tmp_path_factory):
    folder = tmp_path_factory.mktemp("kit_spread")
    return corner_spread(kit, make_runner(kit, folder, workers=2))


@pytest.fixture(scope="session")
def nand_arc():
    arcs = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))
    return next(arc for arc in arcs if arc.pin == "A")


@pytest.fixture
def nominal_deck(kit, nand_arc):
    return arc_deck(kit, corner("tt"), nand_arc, 0.1, 0.01, 0.3, [0.0], [1.0])

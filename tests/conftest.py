# ============================================================================
# conftest.py : shared kit, runner and spread fixtures
# ============================================================================

import pytest

from derate.kit import Kit
from derate.spread import corner_spread
from derate.sweep import Runner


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

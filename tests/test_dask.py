# ============================================================================
# test_dask.py : decks on a local Dask cluster against the local pool
# ============================================================================

import io
import json
import sys

import pytest
from distributed import LocalCluster

from derate.cells import sweep
from derate.cli import parser
from derate.cells.kit import corner
from derate.cells.nldm import arc_deck
from derate.progress import Progress
from derate.cells.sweep import DeckError, Runner

TT = corner("tt")


@pytest.fixture(scope="module")
def sample_decks(kit, nand_arc):
    # Sample decks of sg13g2_nand2_1, one with three offsets.
    return [arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [0.0], [1.0]),
            arc_deck(kit, TT, nand_arc, 0.5, 0.05, 0.3, [0.0], [1.0]),
            arc_deck(kit, TT, nand_arc, 0.1, 0.01, 0.3, [-0.05, 0.0, 0.05], [1.0, 0.95, 1.02]),
            arc_deck(kit, TT, nand_arc, 1.0, 0.2, 0.3, [0.0], [1.0])]


def runner(kit, folder, **options):
    return Runner(kit, cache_dir=folder / "cache", run_root=folder / "run",
                  progress=Progress(io.StringIO(), terminal=False), **options)


def test_dask_cluster_gives_the_local_pool_rows(kit, tmp_path, sample_decks):
    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, dashboard_address=None) as cluster:
        remote = runner(kit, tmp_path / "dask", scheduler=cluster.scheduler_address)
        remote_rows = remote.run(sample_decks)
        workers = len(cluster.scheduler_info["workers"])
    local = runner(kit, tmp_path / "pool", workers=2)
    local_rows = local.run(sample_decks)

    assert workers == 2
    assert remote_rows == local_rows
    assert (remote.simulated, remote.transients) == (4, 6)
    # The submitting process wrote the cache; the workers' run folders are their own.
    entries = sorted((tmp_path / "dask" / "cache").rglob("*.json"))
    assert [json.loads(entry.read_text())["rows"] for entry in entries] == \
        [json.loads(entry.read_text())["rows"] for entry in sorted((tmp_path / "pool" / "cache").rglob("*.json"))]
    assert not (tmp_path / "dask" / "run").exists()


def test_no_scheduler_at_the_address_fails(kit, tmp_path, sample_decks, monkeypatch):
    monkeypatch.setattr(sweep, "CONNECT_LIMIT", 2)
    with pytest.raises(DeckError, match="no Dask scheduler answers at tcp://127.0.0.1:9"):
        runner(kit, tmp_path, scheduler="tcp://127.0.0.1:9").run(sample_decks[:1])


def test_scheduler_without_distributed_fails(kit, tmp_path, sample_decks, monkeypatch):
    monkeypatch.setitem(sys.modules, "distributed", None)
    with pytest.raises(DeckError, match=r"pip install 'snowdrift-derate\[dask\]'"):
        runner(kit, tmp_path, scheduler="tcp://127.0.0.1:9").run(sample_decks[:1])


def test_scheduler_option_before_or_after_the_command():
    assert parser().parse_args(["run", "--scheduler", "tcp://host:8786"]).scheduler == "tcp://host:8786"
    assert parser().parse_args(["--scheduler", "tcp://host:8786", "run"]).scheduler == "tcp://host:8786"
    assert parser().parse_args(["--workers", "3", "heldout"]).workers == 3
    assert parser().parse_args(["run"]).scheduler is None

# ============================================================================
# test_progress.py : progress of each stage on standard error
# ============================================================================

import io
import re

import pytest

from derate.progress import LONG_STAGE, Progress
from derate.cells.sweep import Deck, Runner


def decks(nominal_deck, count):
    return [Deck(f"copy-{k}", nominal_deck.text + f"* copy {k}\n", nominal_deck.expect,
                 nominal_deck.points, dict(nominal_deck.meta)) for k in range(count)]


# ----------------------------------------------------------------------------
# Lines without a terminal
# ----------------------------------------------------------------------------

def test_one_line_for_each_stage_with_its_counts():
    stream = io.StringIO()
    progress = Progress(stream, terminal=False)
    with progress.stage("sweep"):
        progress.add(3)
        progress.advance(cached=True)
        progress.advance(transients=15)
        progress.advance(transients=15)
    with progress.stage("held-out check"):
        progress.add(1)
        progress.advance(transients=3)

    lines = stream.getvalue().splitlines()
    assert len(lines) == 2
    assert re.fullmatch(r"derate: sweep: 3 of 3 decks done, 1 from the cache, 30 transients, [0-9.]+ s",
                        lines[0])
    assert lines[1].startswith("derate: held-out check: 1 of 1 decks done, 0 from the cache, 3 transients")


def test_long_stage_prints_a_line_at_each_tenth_of_its_decks():
    stream = io.StringIO()
    progress = Progress(stream, terminal=False)
    with progress.stage("mismatch slopes"):
        progress.add(LONG_STAGE)
        for _ in range(LONG_STAGE):
            progress.advance(transients=2)

    lines = stream.getvalue().splitlines()
    assert len(lines) == 10
    assert re.fullmatch(r"derate: mismatch slopes: 10 of 100 decks done, 0 from the cache, 20 transients "
                        r"so far, [0-9.]+ s", lines[0])
    assert lines[8].startswith("derate: mismatch slopes: 90 of 100 decks done")
    assert lines[9].startswith("derate: mismatch slopes: 100 of 100 decks done") and "so far" not in lines[9]


def test_growing_stage_prints_a_line_for_each_tenth_of_its_decks_so_far():
    stream = io.StringIO()
    progress = Progress(stream, terminal=False)
    with progress.stage("NLDM grid"):
        progress.add(LONG_STAGE)
        for _ in range(LONG_STAGE):
            progress.advance()
        progress.add(4 * LONG_STAGE)
        for _ in range(4 * LONG_STAGE):
            progress.advance()

    counts = [int(line.split(": ")[2].split(" of ")[0]) for line in stream.getvalue().splitlines()]
    assert counts == [10, 20, 30, 40, 50, 60, 70, 80, 90, 140, 190, 240, 290, 340, 390, 440, 490, 500]


def test_stage_one_deck_short_of_long_prints_only_its_last_line():
    stream = io.StringIO()
    progress = Progress(stream, terminal=False)
    with progress.stage("held-out check"):
        progress.add(LONG_STAGE - 1)
        for _ in range(LONG_STAGE - 1):
            progress.advance()

    assert stream.getvalue().count("\n") == 1


def test_inner_stage_adds_to_the_outer_and_a_failed_stage_still_reports():
    stream = io.StringIO()
    progress = Progress(stream, terminal=False)
    with pytest.raises(RuntimeError):
        with progress.stage("NLDM grid"):
            for _ in range(2):
                with progress.stage("decks"):
                    progress.add(2)
                    progress.advance(transients=1)
            raise RuntimeError("deck failed")

    assert stream.getvalue().count("\n") == 1
    assert stream.getvalue().startswith("derate: NLDM grid: 2 of 4 decks done, 0 from the cache, 2 transients")


def test_terminal_shows_a_bar_and_no_closing_line():
    stream = io.StringIO()
    progress = Progress(stream, terminal=True)
    with progress.stage("sweep"):
        progress.add(4)
        for _ in range(4):
            progress.advance(transients=15)

    text = stream.getvalue()
    assert "sweep" in text and "4/4" in text and "60 transients" in text
    assert "derate:" not in text


# ----------------------------------------------------------------------------
# Runner counts
# ----------------------------------------------------------------------------

def test_runner_counts_decks_from_the_cache(kit, tmp_path, nominal_deck):
    first = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=2,
                   progress=Progress(io.StringIO(), terminal=False))
    first.run(decks(nominal_deck, 1))

    stream = io.StringIO()
    second = Runner(kit, cache_dir=tmp_path / "cache", run_root=tmp_path / "run", workers=2,
                    progress=Progress(stream, terminal=False))
    with second.stage("pair"):
        second.run(decks(nominal_deck, 3))

    assert stream.getvalue().startswith("derate: pair: 3 of 3 decks done, 1 from the cache, 2 transients")

# ============================================================================
# fakerunner.py : a deck runner that stands in for ngspice in tests
# ============================================================================

import contextlib


class FakeRunner:
    """Records the decks it is given and answers each with rows(deck), which a test defines."""

    workers = 1

    def __init__(self):
        self.decks = []

    @contextlib.contextmanager
    def stage(self, name):
        yield

    def run(self, decks):
        self.decks += decks
        return [self.rows(deck) for deck in decks]

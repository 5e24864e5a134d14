# ============================================================================
# progress.py : decks done, decks from the cache and transients, per stage
# ============================================================================

import sys
import time
from contextlib import contextmanager

from tqdm import tqdm

LONG_STAGE = 100


class Progress:
    """Counts of one stage at a time on standard error.

    On a terminal a tqdm bar shows the counts as decks finish. Elsewhere (a CI log, a
    file) one line is printed when the stage ends, so logs stay short, and a stage of
    LONG_STAGE decks or more also prints a line each time another tenth of its decks
    so far is done. A stage opened inside another adds its decks to the outer one.
    """

    def __init__(self, stream=None, terminal=None):
        self.stream = stream if stream is not None else sys.stderr
        self.terminal = self.stream.isatty() if terminal is None else terminal
        self.name = None
        self.bar = None
        self.finished = []

    @contextmanager
    def stage(self, name):
        if self.name is not None:
            yield
            return
        self.name, self.total, self.done, self.cached, self.transients = name, 0, 0, 0, 0
        started = self.started = time.monotonic()
        self.shown = 0
        if self.terminal:
            self.bar = tqdm(total=0, desc=name, unit="deck", file=self.stream, dynamic_ncols=True)
        try:
            yield
        finally:
            self.finished.append({"stage": name, "decks": self.done, "cached": self.cached,
                                  "transients": self.transients,
                                  "seconds": round(time.monotonic() - started, 1)})
            if self.bar is not None:
                self.bar.close()
                self.bar = None
            else:
                print(f"derate: {self.line()}, {time.monotonic() - started:.1f} s",
                      file=self.stream, flush=True)
            self.name = None

    def line(self):
        return (f"{self.name}: {self.done} of {self.total} decks done, {self.cached} from the cache, "
                f"{self.transients} transients")

    def add(self, decks):
        self.total += decks
        if self.bar is not None:
            self.bar.total = self.total
            self.bar.refresh()

    def advance(self, cached=False, transients=0):
        self.done += 1
        self.cached += int(cached)
        self.transients += transients
        if self.bar is not None:
            self.bar.set_postfix_str(f"{self.cached} from the cache, {self.transients} transients",
                                     refresh=False)
            self.bar.update(1)
        elif self.total >= LONG_STAGE and self.done < self.total and self.done - self.shown >= -(-self.total // 10):
            self.shown = self.done
            print(f"derate: {self.line()} so far, {time.monotonic() - self.started:.1f} s",
                  file=self.stream, flush=True)

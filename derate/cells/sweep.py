# ============================================================================
# sweep.py : deck rendering, ngspice runs, cache and worker pool
# ============================================================================

import concurrent.futures
import hashlib
import json
import os
import re
import subprocess
import tempfile
import threading
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path
from string import Template

from ..progress import Progress

DECKS = Path(__file__).parent.parent / "decks"
NAME_VALUE = re.compile(r"^\s*(?:[a-z0-9_]+\.)?([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.IGNORECASE)
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|\bfailed\b", re.IGNORECASE)
STALL = re.compile(r"timestep too small", re.IGNORECASE)
OPTION_LINE = re.compile(r"^(\.option\b.*)$", re.IGNORECASE | re.MULTILINE)
RUN_LIMIT = 600
CONNECT_LIMIT = 60


class DeckError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    expect: tuple
    points: int = 1
    meta: dict = field(default_factory=dict)


# ----------------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------------

def render(template, **values):
    text = (DECKS / template).read_text()
    try:
        return Template(text).substitute(**values)
    except KeyError as missing:
        raise DeckError(f"template {template} needs the value {missing}") from None


def compose_values(values, digits=10):
    # compose reads "-0.1 -0.2" as one difference, so every value is bracketed
    return " ".join(f"({value:.{digits}g})" for value in values)


# ----------------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------------

@lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise DeckError("ngspice is not on PATH") from None
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").strip()
    raise DeckError("ngspice -v printed no version")


INCLUDE = re.compile(r"^\s*\.(?:lib|include)\s+['\"]?([^'\"\s]+)", re.IGNORECASE | re.MULTILINE)


def _resolve(name, folders):
    for folder in folders:
        path = (Path(folder) / name).resolve()
        if path.is_file():
            return path
    return None


@lru_cache(maxsize=None)
def _tree_digest(path, stamp, folders):
    """Digest of one file and of every file it includes, nested."""
    path = Path(path)
    data = path.read_bytes()
    digest = hashlib.sha256(data)
    for name in INCLUDE.findall(data.decode(errors="replace")):
        nested = _resolve(name, (path.parent, *folders))
        if nested is not None and nested != path:
            stat = nested.stat()
            digest.update(f"{nested} {_tree_digest(str(nested), (stat.st_mtime_ns, stat.st_size), folders)}".encode())
    return digest.hexdigest()


def included_files(text, folders):
    """Model and netlist files a deck names, each with the digest of its include tree."""
    files = {}
    for name in INCLUDE.findall(text):
        path = _resolve(name, folders)
        if path is not None:
            stat = path.stat()
            files[str(path)] = _tree_digest(str(path), (stat.st_mtime_ns, stat.st_size), tuple(map(str, folders)))
    return files


def cache_key(text, kit):
    # The files a deck reads are hashed too, so an edited corner library never hits.
    digest = hashlib.sha256()
    files = included_files(text, (str(kit.models), str(kit.cell_netlist.parent)))
    parts = [text, ngspice_version(), kit.versions_text()]
    parts += [f"{path} {files[path]}" for path in sorted(files)]
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


# ----------------------------------------------------------------------------
# One run
# ----------------------------------------------------------------------------

# The @@end lines changed the text of every deck, so no row cached before them is read.
POINT_START = "@@point"
POINT_END   = "@@end"


def point_blocks(deck, output):
    """Lines of each point, from its @@point to its @@end.

    A meas line prints its value as it runs, so the next point's settled levels appear
    before that point's @@point. Only the lines of a point's own print are read.
    """
    blocks, block = [], None
    for line in output.splitlines():
        mark = line.strip()
        if mark == POINT_START:
            if block is not None:
                raise DeckError(f"deck {deck.name}: point {len(blocks)} has no {POINT_END}")
            block = []
        elif mark == POINT_END:
            if block is None:
                raise DeckError(f"deck {deck.name}: an {POINT_END} after {len(blocks)} points closes no point")
            blocks.append(block)
            block = None
        elif block is not None:
            block.append(line)
    if block is not None:
        raise DeckError(f"deck {deck.name}: point {len(blocks)} has no {POINT_END}")
    return blocks


def parse_output(deck, output):
    for line in output.splitlines():
        if ERROR_LINE.search(line):
            raise DeckError(f"deck {deck.name}: ngspice reported: {line.strip()}")

    blocks = point_blocks(deck, output)
    if len(blocks) != deck.points:
        raise DeckError(f"deck {deck.name}: {len(blocks)} of {deck.points} points printed")

    rows = []
    for number, block in enumerate(blocks):
        row = {}
        for line in block:
            match = NAME_VALUE.match(line)
            if match:
                row[match.group(1).lower()] = float(match.group(2))
        missing = [name for name in deck.expect if name not in row]
        if missing:
            raise DeckError(f"deck {deck.name}: point {number} lacks {', '.join(missing)}")
        rows.append({name: row[name] for name in deck.expect})
    return rows


def worker_folder(run_root):
    # A remote worker gets no run root from the submitting machine and uses its own temporary folder.
    root = Path(run_root) if run_root else Path(tempfile.gettempdir()) / "derate-run"
    folder = root / f"worker-{os.getpid()}-{threading.get_ident()}"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def gear_text(deck):
    """The deck with Gear integration added to its first .option line."""
    text, count = OPTION_LINE.subn(r"\1 method=gear", deck.text, count=1)
    if count != 1:
        raise DeckError(f"deck {deck.name}: no .option line to add Gear integration to")
    return text


TRAN_LINE = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s+0\s+)(\S+)(.*)$", re.MULTILINE)


def _halved(value):
    # a step as the decks write it: seconds, or ps with a p suffix
    if value.endswith("p"):
        return f"{float(value[:-1]) / 2:.6g}p"
    return f"{float(value) / 2:.6g}"


def half_step_text(deck):
    """The deck with the print step and the largest step of every tran line halved."""
    text, count = TRAN_LINE.subn(lambda match: f"{match.group(1)}{_halved(match.group(2))}{match.group(3)}"
                                               f"{_halved(match.group(4))}{match.group(5)}", deck.text)
    if count == 0:
        raise DeckError(f"deck {deck.name}: no tran line to halve the step of")
    return text


def ngspice(name, text, spiceinit, run_root):
    folder = worker_folder(run_root)
    (folder / ".spiceinit").write_text(spiceinit)
    path = folder / "deck.sp"
    path.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                                text=True, env=environment, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise DeckError(f"deck {name}: ngspice ran past {RUN_LIMIT} s") from None
    except FileNotFoundError:
        raise DeckError(f"deck {name}: ngspice is not on PATH") from None
    output = result.stdout + "\n" + result.stderr
    if result.returncode != 0:
        last = [line for line in output.splitlines() if line.strip()][-3:]
        raise DeckError(f"deck {name}: ngspice exited {result.returncode}: {' | '.join(last)}")
    return output


def simulate(deck, spiceinit, run_root):
    """Rows of one deck and the integration method that gave them.

    A deck that lacks a measurement because its transient stopped with 'Timestep too small'
    under the trapezoidal rule is run again whole, every point of it, with Gear integration,
    and where Gear stalls too, with half its largest step under each rule in turn, which the
    step studies bound from the other side. A stall after the last measurement point loses
    nothing, so its rows stand. A deck that still lacks a measurement under Gear at half the
    step is an error.
    """
    output = ngspice(deck.name, deck.text, spiceinit, run_root)
    try:
        return parse_output(deck, output), "trap"
    except DeckError:
        if not STALL.search(output):
            raise
    output = ngspice(deck.name, gear_text(deck), spiceinit, run_root)
    try:
        return parse_output(deck, output), "gear"
    except DeckError:
        if not STALL.search(output):
            raise
    halved = Deck(deck.name, half_step_text(deck), deck.expect, deck.points, deck.meta)
    output = ngspice(deck.name, halved.text, spiceinit, run_root)
    try:
        return parse_output(deck, output), "half step"
    except DeckError:
        if not STALL.search(output):
            raise
    output = ngspice(deck.name, gear_text(halved), spiceinit, run_root)
    try:
        return parse_output(deck, output), "half step, Gear"
    except DeckError as error:
        stall = next((line.strip() for line in output.splitlines() if STALL.search(line)), None)
        if stall is None:
            raise
        raise DeckError(f"deck {deck.name}: stalls under trapezoidal and Gear integration, at its step and at half "
                        f"of it: {stall} ({error})") from None


def timed_simulate(deck, spiceinit, run_root):
    """Rows, integration method and the wall seconds of the deck's own ngspice runs."""
    started = time.perf_counter()
    rows, integration = simulate(deck, spiceinit, run_root)
    return rows, integration, time.perf_counter() - started


# ----------------------------------------------------------------------------
# Cache and pool
# ----------------------------------------------------------------------------

def cache_dir_default():
    return Path(os.environ.get("DERATE_CACHE", "build/cache"))


def cache_entry(cache_dir, key):
    return Path(cache_dir) / key[:2] / f"{key}.json"


def read_cache(cache_dir, key):
    """Rows and integration method of a cached deck, or None; an entry without its method is stale."""
    entry = cache_entry(cache_dir, key)
    if not entry.is_file():
        return None
    try:
        cached = json.loads(entry.read_text())
    except json.JSONDecodeError:
        raise DeckError(f"cache entry {entry} is not readable JSON") from None
    if "integration" not in cached:
        return None
    return cached["rows"], cached["integration"]


def write_cache(cache_dir, key, deck, rows, integration):
    entry = cache_entry(cache_dir, key)
    entry.parent.mkdir(parents=True, exist_ok=True)
    partial = entry.with_suffix(f".tmp{os.getpid()}")
    partial.write_text(json.dumps({"deck": deck.name, "rows": rows, "integration": integration}))
    partial.replace(entry)


def dask_executor(address):
    """A concurrent.futures executor on a running Dask scheduler, and its client to close."""
    try:
        from distributed import Client
    except ImportError:
        raise DeckError("--scheduler needs Dask's distributed scheduler: "
                        "pip install 'snowdrift-derate[dask]'") from None
    try:
        client = Client(address, timeout=CONNECT_LIMIT, set_as_default=False)
    except (OSError, TimeoutError) as error:
        raise DeckError(f"no Dask scheduler answers at {address}: {error}") from None
    return client.get_executor(pure=False), client


class Runner:
    """Runs decks, each once: cached rows first, the rest in a pool, a given executor or on Dask.

    The submitting process reads and writes the cache, so workers only simulate and need
    no shared disk.
    """

    def __init__(self, kit, cache_dir=None, run_root="build/run", executor=None, workers=None,
                 scheduler=None, progress=None):
        self.kit = kit
        self.cache_dir = Path(cache_dir or cache_dir_default())
        self.run_root = Path(run_root)
        self.executor = executor
        self.scheduler = scheduler
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.progress = progress or Progress()
        self.simulated = 0
        self.cached = 0
        self.transients = 0
        self.gear = []

    def stage(self, name):
        return self.progress.stage(name)

    def run(self, decks):
        with self.progress.stage("decks"):
            return self._run(decks)

    def _run(self, decks):
        spiceinit = self.kit.spiceinit()
        keys = [cache_key(deck.text, self.kit) for deck in decks]
        self.progress.add(len(decks))
        outcomes = [None] * len(decks)
        todo = []
        for index, key in enumerate(keys):
            cached = read_cache(self.cache_dir, key)
            if cached is None:
                todo.append(index)
            else:
                outcomes[index] = (*cached, True)
                self.progress.advance(cached=True)

        def finished(index, rows, integration, seconds):
            write_cache(self.cache_dir, keys[index], decks[index], rows, integration)
            decks[index].meta["seconds"] = seconds
            outcomes[index] = (rows, integration, False)
            self.progress.advance(transients=decks[index].points)

        self._simulate(decks, todo, spiceinit, finished)

        for deck, (rows, integration, hit) in zip(decks, outcomes):
            deck.meta["cached"] = hit
            deck.meta["integration"] = integration
            if integration != "trap":
                self.gear.append(deck.name if integration == "gear" else f"{deck.name} ({integration})")
            if hit:
                deck.meta.pop("seconds", None)
                self.cached += 1
            else:
                self.simulated += 1
                self.transients += deck.points
        return [rows for rows, _, _ in outcomes]

    def _simulate(self, decks, todo, spiceinit, finished):
        if not todo:
            return
        run_root = str(self.run_root.resolve())
        if self.scheduler is not None:
            executor, client = dask_executor(self.scheduler)
            try:
                self._collect(executor, decks, todo, spiceinit, None, finished)
            finally:
                client.close()
        elif self.executor is not None:
            self._collect(self.executor, decks, todo, spiceinit, run_root, finished)
        elif self.workers == 1 or len(todo) == 1:
            for index in todo:
                finished(index, *timed_simulate(decks[index], spiceinit, run_root))
        else:
            with concurrent.futures.ProcessPoolExecutor(max_workers=min(self.workers, len(todo))) as pool:
                self._collect(pool, decks, todo, spiceinit, run_root, finished)

    @staticmethod
    def _collect(executor, decks, todo, spiceinit, run_root, finished):
        # Every deck that finishes is cached, also when another fails; the first
        # failure in deck order is raised once all have ended.
        futures = {executor.submit(timed_simulate, decks[index], spiceinit, run_root): index for index in todo}
        errors = {}
        for future in concurrent.futures.as_completed(futures):
            index = futures[future]
            try:
                result = future.result()
            except Exception as error:
                errors[index] = error
                continue
            finished(index, *result)
        if errors:
            raise errors[min(errors)]

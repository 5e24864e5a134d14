# ============================================================================
# driver.py : the library's driver waveform, its table and generator
# ============================================================================

import hashlib
import json
import math
import sys
import time
from dataclasses import dataclass
from datetime import datetime, timezone
from functools import cache
from pathlib import Path

from .. import __version__
from .sweep import Deck, ngspice_version, render

REPO            = Path(__file__).resolve().parent.parent.parent
DRIVER_TABLE    = REPO / "cards" / "driver_waveform.csv"
SIGNOFF_FILE    = REPO / "signoff" / "derate.waveform.toml"
HEADER          = "time,level"
SLEW_SHARES     = (0.2, 0.8)
UNIT_TOLERANCE  = 1e-6
MIN_POINTS      = 3

CELL            = "sg13g2_inv_1"
LOADS           = 4
CORNER          = "tt"
RAMP_NS         = 0.1
POINTS          = 21
TAIL_SHARE      = 0.002
INPUT_SHARE     = 0.1
START_PS        = 50.0
SETTLE_PS       = 2000.0
STEP_PS         = 0.1
DECIMALS        = 9


class DriverError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Shape
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Shape:
    times: tuple
    levels: tuple
    digest: str
    run: str

    @property
    def duration(self):
        return self.times[-1]

    def edge(self, start_ps, edge_ps, low, high):
        """The edge from low to high, start_ps to start_ps + edge_ps; high below low gives the mirror."""
        scale = edge_ps / self.duration
        return [(start_ps + time * scale, low + (high - low) * level) for time, level in zip(self.times, self.levels)]

    def edge_ps(self, transition_ns):
        return transition_ns * 1000.0 * self.duration


def crossing(times, levels, level):
    """Time at which the points reach level, read linearly between them."""
    for index in range(len(levels) - 1):
        if levels[index] <= level <= levels[index + 1]:
            share = (level - levels[index]) / (levels[index + 1] - levels[index])
            return times[index] + share * (times[index + 1] - times[index])
    raise DriverError(f"level {level:g} lies outside the points")


def unit_time(times, levels):
    low, high = SLEW_SHARES
    return crossing(times, levels, high) - crossing(times, levels, low)


def read_shape(path):
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"driver table {path} not found")
    data = path.read_bytes()
    run, header, rows = None, None, []
    for number, line in enumerate(data.decode(errors="replace").splitlines(), start=1):
        text = line.strip()
        if text.startswith("#"):
            if text[1:].strip().startswith("run:"):
                run = text[1:].strip()[len("run:"):].strip()
            continue
        if not text:
            continue
        if header is None:
            if text != HEADER:
                raise DriverError(f"{path}, line {number}: '{text}' where the header {HEADER} belongs")
            header = number
            continue
        try:
            moment, level = (float(field) for field in text.split(","))
        except ValueError:
            raise DriverError(f"{path}, line {number}: garbled row '{text}'") from None
        if not (math.isfinite(moment) and math.isfinite(level)):
            raise DriverError(f"{path}, line {number}: row '{text}' is not finite")
        rows.append((number, moment, level))

    if header is None:
        raise DriverError(f"{path}: no header line {HEADER}")
    if not run:
        raise DriverError(f"{path}: no '# run:' line")
    if len(rows) < MIN_POINTS:
        raise DriverError(f"{path}: {len(rows)} points, at least {MIN_POINTS} are needed")
    for (_, time_before, level_before), (number, time_after, level_after) in zip(rows, rows[1:]):
        if time_after <= time_before:
            raise DriverError(f"{path}, line {number}: time {time_after:g} does not follow {time_before:g}")
        if level_after <= level_before:
            raise DriverError(f"{path}, line {number}: level {level_after:g} does not rise above {level_before:g}, "
                              f"so the shape is not monotonic")
    first, last = rows[0], rows[-1]
    if (first[1], first[2]) != (0.0, 0.0):
        raise DriverError(f"{path}, line {first[0]}: the first point is ({first[1]:g}, {first[2]:g}), not (0, 0)")
    if last[2] != 1.0:
        raise DriverError(f"{path}, line {last[0]}: the last level is {last[2]:g}, not 1")

    times, levels = tuple(row[1] for row in rows), tuple(row[2] for row in rows)
    unit = unit_time(times, levels)
    if abs(unit - 1.0) > UNIT_TOLERANCE:
        raise DriverError(f"{path}, lines {rows[0][0]} to {last[0]}: the 20 % to 80 % time is {unit:.9g}, not 1")
    return Shape(times, levels, hashlib.sha256(data).hexdigest()[:12], run)


_TABLE = [DRIVER_TABLE]


def use_table(path):
    """Drive every deck made afterwards with another table, read and checked first (a probe's choice)."""
    read_shape(path)
    _TABLE[0] = Path(path).resolve()
    driver_shape.cache_clear()


def table_in_use():
    return _TABLE[0]


@cache
def driver_shape():
    return read_shape(_TABLE[0])


def pwl_text(points):
    return " ".join(f"{time:.6g}p {level:.6g}" for time, level in points)


# ----------------------------------------------------------------------------
# Generator deck
# ----------------------------------------------------------------------------

def shares(points):
    """Evenly spaced shares of the swing, 0 to 1, with 0.2 and 0.8 among them."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 11 or (points - 1) % 10:
        raise DriverError(f"{points!r} points: the count less one must be a positive multiple of 10, "
                          f"so that 0.2 and 0.8 are points")
    return [index / (points - 1) for index in range(points)]


def _ports(subckt, nodes):
    missing = [port for port in subckt.ports if port not in nodes]
    if missing:
        raise DriverError(f"{subckt.name} has ports {', '.join(missing)} beyond A, Y, VDD and VSS")
    return " ".join(nodes[port] for port in subckt.ports)


def driver_deck(kit, condition, points=POINTS, ramp_ns=RAMP_NS):
    """The rising output edge of the second of two sg13g2_inv_1, its input falling from the first."""
    levels = shares(points)
    measured = [TAIL_SHARE] + levels[1:-1] + [1.0 - TAIL_SHARE]
    ramp_ps = ramp_ns * 1000.0 / (SLEW_SHARES[1] - SLEW_SHARES[0])
    stop = START_PS + ramp_ps + SETTLE_PS
    subckt = kit.subckt(CELL)
    vdd = condition.vdd

    fields = ["start_level", "end_level", "input_start"] + [f"level_{index}" for index in range(points)]
    measures = [f"meas tran level_{index} when v(out)={share * vdd:.10g} rise=1"
                for index, share in enumerate(measured)]
    prints = [f"print {' '.join(fields[index:index + 6])}" for index in range(0, len(fields), 6)]
    # Each load drives four sg13g2_inv_1 of its own, the next stage of the FO4 chain. Unloaded,
    # the loads switched in a few ps and their Miller kick stalled the edge at 0.66 of the
    # swing, where its slope fell to 0.15 of its peak, a notch that no net of a path sees.
    loads = []
    for number in range(1, LOADS + 1):
        loads.append(f"xload{number} {_ports(subckt, {'A': 'out', 'Y': f'load{number}', 'VDD': 'vdd', 'VSS': '0'})} "
                     f"{CELL}")
        loads += [f"xnext{number}_{other} "
                  f"{_ports(subckt, {'A': f'load{number}', 'Y': f'next{number}_{other}', 'VDD': 'vdd', 'VSS': '0'})} "
                  f"{CELL}" for other in range(1, LOADS + 1)]
    text = render(
        "driver.sp", cell=CELL, ramp=f"{ramp_ns:g}", loads=LOADS, corner=condition.name,
        corner_lib=kit.corner_library(), section=condition.section, cells=kit.cell_netlist,
        temp=f"{condition.temp:g}", vdd=f"{vdd:g}",
        pwl=pwl_text([(0.0, 0.0), (START_PS, 0.0), (START_PS + ramp_ps, vdd)]),
        driver_ports=_ports(subckt, {"A": "in", "Y": "mid", "VDD": "vdd", "VSS": "0"}),
        dut_ports=_ports(subckt, {"A": "mid", "Y": "out", "VDD": "vdd", "VSS": "0"}),
        load_lines="\n".join(loads), tstep=f"{STEP_PS:g}", tstop=f"{stop:.6g}", start=f"{START_PS:g}",
        input_start=f"{(1.0 - INPUT_SHARE) * vdd:.10g}",
        measures="\n".join(measures), prints="\n".join(prints))
    name = f"driver-{CELL}-{condition.name}-r{ramp_ns:g}-n{points}"
    return Deck(name, text, tuple(fields), 1,
                {"levels": levels, "measured": measured, "ramp_ns": ramp_ns, "vdd": vdd})


def driver_points(deck, rows):
    """Times in units of the 20 % to 80 % time from the first crossing, and the 20 % to 80 % time in ps."""
    (row,) = rows
    vdd, levels = deck.meta["vdd"], deck.meta["levels"]
    if row["start_level"] > TAIL_SHARE * vdd:
        raise DriverError(f"deck {deck.name}: output at {row['start_level']:.4g} V before the edge, "
                          f"above {TAIL_SHARE * 100:g} % of the supply")
    if row["end_level"] < (1.0 - TAIL_SHARE) * vdd:
        raise DriverError(f"deck {deck.name}: output at {row['end_level']:.4g} V at the end, "
                          f"below {100 - TAIL_SHARE * 100:g} % of the supply")
    seconds = [row[f"level_{index}"] for index in range(len(levels))]
    # The output bumps by under a millivolt as the first inverter switches, so a first crossing
    # before the second inverter's input has begun to fall would be that bump.
    if seconds[0] <= row["input_start"]:
        raise DriverError(f"deck {deck.name}: the {TAIL_SHARE * 100:g} % crossing at {seconds[0]:.6g} s comes "
                          f"before the input has fallen by {INPUT_SHARE * 100:g} %")
    for index, (before, after) in enumerate(zip(seconds, seconds[1:]), start=1):
        if not after > before:
            raise DriverError(f"deck {deck.name}: crossing {index} at {after:.6g} s does not follow {before:.6g} s")
    unit = unit_time(seconds, levels)
    times = [(value - seconds[0]) / unit for value in seconds]
    return times, unit * 1e12


# ----------------------------------------------------------------------------
# The rounded ramp
# ----------------------------------------------------------------------------

BLEND = 0.2


def rounded_ramp(points=POINTS, blend=BLEND):
    """Times of evenly spaced levels on a straight ramp whose two ends are rounded over blend of the
    swing each, in units of its 20 % to 80 % time.

    Between blend and 1 - blend the edge is the straight ramp, 0.6 of the swing a unit. Over each
    end its speed follows a raised cosine from 0 to that, so that neither the speed nor the
    acceleration steps anywhere, and no output crossing meets a corner or a bend of the slope.
    A blend of 0.2 keeps the whole 20 % to 80 % part straight.
    """
    if not 0.0 < blend <= SLEW_SHARES[0]:
        raise DriverError(f"a blend of {blend!r} must lie above 0 and at most {SLEW_SHARES[0]:g} of the swing")
    speed = SLEW_SHARES[1] - SLEW_SHARES[0]
    rise = 2.0 * blend / speed
    duration = 2.0 * rise + (1.0 - 2.0 * blend) / speed

    def start_level(time):
        # the level reached at time into the first blend, where the speed is (1 - cos(pi t / rise)) / 2
        return speed / 2.0 * (time - rise / math.pi * math.sin(math.pi * time / rise))

    def start_time(level):
        low, high = 0.0, rise
        for _ in range(200):
            middle = 0.5 * (low + high)
            low, high = (middle, high) if start_level(middle) < level else (low, middle)
        return 0.5 * (low + high)

    def time_of(level):
        if level <= blend:
            return start_time(level)
        if level >= 1.0 - blend:
            return duration - start_time(1.0 - level)
        return rise + (level - blend) / speed
    levels = shares(points)
    return [time_of(level) for level in levels], levels


def rounded_table_text(points=POINTS, blend=BLEND):
    times, levels = rounded_ramp(points, blend)
    lines = [
        f"driver waveform of the libraries, generated by snowdrift-derate {__version__} "
        f"(derate waveform --rounded-ramp {blend:g} --points {points})",
        "run: none (drawn, not simulated)",
        f"a straight ramp whose ends are rounded over {blend * 100:g} % of the swing each, its speed a raised "
        "cosine there; its 20 % to 80 % part is straight",
        "kept while no edge of sg13g2_inv_1 holds the chain's delays (reports/driver_probe_tt.md)",
        "a model input, committed like a field card: regenerate it, never edit it",
    ]
    rows = [f"{decimal(time)},{decimal(level)}" for time, level in zip(times, levels)]
    return "\n".join([f"# {line}" for line in lines] + [HEADER] + rows) + "\n"


def write_rounded(table=DRIVER_TABLE, signoff=SIGNOFF_FILE, points=POINTS, blend=BLEND):
    table = Path(table)
    table.write_text(rounded_table_text(points, blend))
    shape = read_shape(table)
    return shape, write_signoff(shape, signoff, table)


# ----------------------------------------------------------------------------
# Table and signoff file
# ----------------------------------------------------------------------------

def decimal(value):
    # Fixed decimals keep t(0.8) - t(0.2) at 1 to the last place. Significant digits would
    # round t(0.8), above 1, a place coarser than t(0.2).
    return f"{value:.{DECIMALS}f}".rstrip("0").rstrip(".") or "0"


def run_identifier(condition_name):
    stamp = datetime.now(timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    digest = hashlib.sha256(f"{condition_name}:{CELL}".encode()).hexdigest()[:6]
    return f"run-{stamp}-{condition_name}-waveform-{digest}"


def table_text(times, levels, run_id, condition, ramp_ns, unit_ps, ngspice):
    lines = [
        f"driver waveform of the libraries, generated by snowdrift-derate {__version__} (derate waveform)",
        f"run: {run_id}",
        f"deck: {CELL} driven by {CELL} from a straight {ramp_ns:g} ns ramp (20 % to 80 %), loaded by "
        f"{LOADS} {CELL} inputs, each driving {LOADS} {CELL} inputs of its own; the second inverter's rising "
        "output edge",
        f"corner: {condition.name} ({condition.section}, {condition.vdd:g} V, {condition.temp:g} C), {ngspice}",
        f"levels 0 and 1 stand for the crossings of {TAIL_SHARE * 100:g} % and {100 - TAIL_SHARE * 100:g} % of "
        f"the supply; times start at the first and are in units of the 20 % to 80 % time, {unit_ps:.4f} ps here",
        "a model input, committed like a field card: regenerate it, never edit it",
    ]
    rows = [f"{decimal(time)},{decimal(level)}" for time, level in zip(times, levels)]
    return "\n".join([f"# {line}" for line in lines] + [HEADER] + rows) + "\n"


def signoff_text(shape, table=DRIVER_TABLE):
    name = Path(table).relative_to(REPO) if Path(table).is_relative_to(REPO) else Path(table)
    # every point as the table holds it, so that the shape signoff takes is the very table's
    pairs = [f"  [{time!r}, {level!r}]," for time, level in zip(shape.times, shape.levels)]
    return "\n".join([
        "# derate.waveform.toml : driver waveform of the characterised libraries",
        f"# Generated by snowdrift-derate (derate waveform) from {name}, digest {shape.digest}",
        f"# of run {shape.run}. Regenerate, never edit.",
        "",
        "[models]",
        "waveform = [",
        *pairs,
        "]",
    ]) + "\n"


def write_signoff(shape, path=SIGNOFF_FILE, table=DRIVER_TABLE):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(signoff_text(shape, table))
    return path


# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

def waveform_run(kit, condition, runner, table=DRIVER_TABLE, signoff=SIGNOFF_FILE, points=POINTS,
                 ramp_ns=RAMP_NS, runs="build/waveform"):
    """Simulates the driver edge, writes its table and the signoff file, and reads the table back."""
    started = time.time()
    deck = driver_deck(kit, condition, points, ramp_ns)
    run_id = run_identifier(condition.name)
    folder = Path(runs) / run_id
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "driver.sp").write_text(deck.text)
    print(f"derate: driver edge of {CELL} at {condition.name}, {points} levels, ramp {ramp_ns:g} ns",
          file=sys.stderr, flush=True)

    with runner.stage("driver edge"):
        rows = runner.run([deck])[0]
    times, unit_ps = driver_points(deck, rows)
    table = Path(table)
    table.parent.mkdir(parents=True, exist_ok=True)
    table.write_text(table_text(times, deck.meta["levels"], run_id, condition, ramp_ns, unit_ps,
                                ngspice_version().split()[0]))
    shape = read_shape(table)
    signoff = write_signoff(shape, signoff, table)

    result = {"run": run_id, "table": str(table), "signoff": str(signoff), "digest": shape.digest,
              "points": points, "ramp_ns": ramp_ns, "unit_ps": unit_ps, "duration": shape.duration,
              "times": list(shape.times), "levels": list(shape.levels), "crossings_s": rows[0],
              "wall_time_s": round(time.time() - started, 1)}
    (folder / "waveform.json").write_text(json.dumps(result, indent=2) + "\n")
    return result

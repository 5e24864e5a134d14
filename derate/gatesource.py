# ============================================================================
# gatesource.py : threshold offset by series gate sources
# ============================================================================

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from derate.kit import corner

SUPPLY_PINS      = ("VDD", "VSS")
OFFSET_PARAM     = "gate_offset"
LEAD_NS          = 0.1
SETTLE_NS        = 0.3
SETTLE_NS_PER_PF = 25.0
SETTLED_FRACTION = 0.02
MAX_STEP_NS      = 0.001
TIMEOUT_S        = 600
DECK_NAME        = "deck.sp"
LOG_NAME         = "deck.log"


class GateSourceError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stimulus timing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    ramp_ns: float
    half_ns: float
    step_ns: float

    @property
    def first_edge_ns(self):
        return LEAD_NS

    @property
    def second_edge_ns(self):
        return LEAD_NS + self.half_ns

    @property
    def stop_ns(self):
        return LEAD_NS + 2 * self.half_ns


def timing(transition_ns, load_pf):
    ramp = transition_ns / 0.6
    half = ramp + SETTLE_NS + SETTLE_NS_PER_PF * load_pf
    return Timing(ramp, half, min(MAX_STEP_NS, ramp / 100))


def _seconds(value_ns):
    return f"{value_ns * 1e-9:.12g}"


# ----------------------------------------------------------------------------
# Pins and rewritten subcircuit
# ----------------------------------------------------------------------------

def _output_pin(subckt, pin, side, deck):
    channel_nets = {net for device in subckt.devices for net in (device.drain, device.source)}
    signals = [port for port in subckt.ports if port not in SUPPLY_PINS]
    outputs = [port for port in signals if port in channel_nets]
    inputs = [port for port in signals if port not in channel_nets]

    if pin not in inputs:
        raise GateSourceError(f"{deck}: {pin} is not an input pin of {subckt.name} "
                              f"(inputs: {', '.join(inputs) or 'none'})")
    others = sorted(port for port in inputs if port != pin)
    if sorted(side) != others:
        raise GateSourceError(f"{deck}: side inputs {sorted(side)} of {subckt.name} pin {pin} "
                              f"must be exactly {others}")
    for name, level in side.items():
        if level not in (0, 1):
            raise GateSourceError(f"{deck}: side input {name} has level {level!r}, not 0 or 1")
    if len(outputs) != 1:
        raise GateSourceError(f"{deck}: {subckt.name} has outputs {outputs}, expected one")
    return outputs[0]


def _gate_source_subckt(subckt, name):
    devices = {device.name: device for device in subckt.devices}
    nets = set(subckt.ports)
    for device in subckt.devices:
        nets.update((device.drain, device.gate, device.source, device.bulk))

    lines = []
    for line in subckt.text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            lines.append(" ".join([fields[0], name] + fields[2:]))
        elif fields and fields[0] in devices:
            device = devices[fields[0]]
            node = f"gs_{device.name.lower()}"
            if node in nets:
                raise GateSourceError(f"{subckt.name} already has a net named {node}")
            sign = "-" if device.polarity == "nmos" else ""
            lines.append(" ".join(fields[:2] + [node] + fields[3:]))
            lines.append(f"V{device.name} {node} {device.gate} DC {{{sign}{OFFSET_PARAM}}}")
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

MEASURES = ("level_start", "level_first", "level_second",
            "delay_first", "slew_first", "delay_second", "slew_second")


def _control(index, offset_v, vdd, times):
    first = _seconds(times.first_edge_ns)
    second = _seconds(times.second_edge_ns)
    tag = f"o{index}"
    mid, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd

    lines = [
        f"alterparam {OFFSET_PARAM}={float(offset_v)!r}",
        "reset",
        f"tran {_seconds(times.step_ns)} {_seconds(times.stop_ns)} 0 {_seconds(times.step_ns)}",
        f"meas tran {tag}_level_start find v(out) at={first}",
        f"meas tran {tag}_level_first find v(out) at={second}",
        f"meas tran {tag}_level_second find v(out) at={_seconds(times.stop_ns)}",
        f"meas tran {tag}_delay_first trig v(in) val={mid:.6g} rise=1 "
        f"targ v(out) val={mid:.6g} cross=1 td={first}",
        f"meas tran {tag}_slew_first trig v(out) val={low:.6g} cross=1 td={first} "
        f"targ v(out) val={high:.6g} cross=1 td={first}",
        f"meas tran {tag}_delay_second trig v(in) val={mid:.6g} fall=1 "
        f"targ v(out) val={mid:.6g} cross=1 td={second}",
        f"meas tran {tag}_slew_second trig v(out) val={low:.6g} cross=1 td={second} "
        f"targ v(out) val={high:.6g} cross=1 td={second}",
    ]
    lines += [f"print {tag}_{name}" for name in MEASURES]
    return lines


def write_deck(kit, cell, pin, side, corner_name, transition_ns, load_pf, offsets_v, workdir):
    workdir = Path(workdir)
    deck = workdir / DECK_NAME
    process = corner(corner_name)
    subckt = kit.subckt(cell)
    output = _output_pin(subckt, pin, side, deck)
    if transition_ns <= 0 or load_pf < 0 or not offsets_v:
        raise GateSourceError(f"{deck}: needs a positive transition, a non-negative load "
                              f"and at least one offset")
    times = timing(transition_ns, load_pf)
    dut = f"{cell}_gs"
    vdd = process.vdd

    nodes = {"VDD": "vdd", "VSS": "0", pin: "in", output: "out"}
    nodes.update({name: f"side_{name.lower()}" for name in side})

    first, second = times.first_edge_ns, times.second_edge_ns
    ramp = [(0.0, 0.0), (first, 0.0), (first + times.ramp_ns, vdd),
            (second, vdd), (second + times.ramp_ns, 0.0), (times.stop_ns, 0.0)]
    pwl = " ".join(f"{_seconds(time)} {level:g}" for time, level in ramp)

    lines = [
        f"* gate source offset of {cell} pin {pin}, corner {process.name}",
        f".lib cornerMOSlv.lib {process.section}",
        f".temp {process.temp:g}",
        f".param {OFFSET_PARAM}=0",
        "",
        _gate_source_subckt(subckt, dut),
        f"VDD vdd 0 DC {vdd:g}",
        f"VIN in 0 PWL({pwl})",
    ]
    lines += [f"VSIDE_{name} side_{name.lower()} 0 DC {vdd * level:g}"
              for name, level in sorted(side.items())]
    lines += [
        f"XDUT {' '.join(nodes[port] for port in subckt.ports)} {dut}",
        f"CLOAD out 0 {load_pf:g}p",
        "",
        ".control",
        "set numdgt=10",
    ]
    for index, offset_v in enumerate(offsets_v):
        lines += _control(index, offset_v, vdd, times)
    lines += [".endc", ".end"]

    workdir.mkdir(parents=True, exist_ok=True)
    deck.write_text("\n".join(lines) + "\n")
    (workdir / ".spiceinit").write_text(kit.spiceinit())
    return deck


# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------

FAILURE = re.compile(r"\berror\b|failed|not available|no such vector", re.IGNORECASE)
RESULT = re.compile(r"^\s*(o\d+_\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def _run(deck):
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, env=env,
                             capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise GateSourceError(f"{deck}: cannot start ngspice ({error})") from None
    except subprocess.TimeoutExpired:
        raise GateSourceError(f"{deck}: ngspice ran longer than {TIMEOUT_S} s") from None

    log = run.stdout + run.stderr
    (deck.parent / LOG_NAME).write_text(log)
    if run.returncode != 0:
        raise GateSourceError(f"{deck}: ngspice exited with code {run.returncode}")
    failures = [line.strip() for line in log.splitlines() if FAILURE.search(line)]
    if failures:
        raise GateSourceError(f"{deck}: ngspice reported {failures[0]}")

    values = {}
    for line in run.stdout.splitlines():
        match = RESULT.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def _edge(values, tag, which, vdd, deck):
    before = values[f"{tag}_level_start" if which == "first" else f"{tag}_level_first"]
    after = values[f"{tag}_level_{which}"]
    for level in (before, after):
        if min(abs(level), abs(level - vdd)) > SETTLED_FRACTION * vdd:
            raise GateSourceError(f"{deck}: output at {level:.4g} V has not settled "
                                  f"by the end of the half period")
    if (before > vdd / 2) == (after > vdd / 2):
        raise GateSourceError(f"{deck}: output does not switch on the {which} input edge")
    rising = after > before

    # The slew runs from the 20 % crossing to the 80 % crossing, so it is
    # negative for a falling output. Its sign is checked against the levels.
    slew = values[f"{tag}_slew_{which}"]
    if (slew > 0) != rising:
        raise GateSourceError(f"{deck}: slew sign disagrees with the output levels")
    return rising, values[f"{tag}_delay_{which}"] * 1e9, abs(slew) * 1e9


def gate_source_delays(kit, cell, pin, side, corner_name, transition_ns, load_pf, offsets_v, workdir):
    """returns a list, one dict per offset, keys: offset_v, cell_rise, cell_fall, rise_transition, fall_transition (ns)"""
    deck = write_deck(kit, cell, pin, side, corner_name, transition_ns, load_pf,
                      offsets_v, workdir)
    vdd = corner(corner_name).vdd
    values = _run(deck)

    results = []
    for index, offset_v in enumerate(offsets_v):
        tag = f"o{index}"
        missing = [name for name in MEASURES if f"{tag}_{name}" not in values]
        if missing:
            raise GateSourceError(f"{deck}: no result for {tag}_{missing[0]}")

        result = {"offset_v": offset_v}
        for which in ("first", "second"):
            rising, delay, slew = _edge(values, tag, which, vdd, deck)
            edge = "rise" if rising else "fall"
            result[f"cell_{edge}"] = delay
            result[f"{edge}_transition"] = slew
        results.append(result)
    return results

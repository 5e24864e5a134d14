# ============================================================================
# direct.py : direct offset decks without the alter path
# ============================================================================

import re
from dataclasses import dataclass

from .driver import driver_shape
from .nldm import window
from .sweep import Deck, render

SUPPLY_PINS      = ("VDD", "VSS")
OFFSET_PARAM     = "direct_offset"
WRAPPER_FILE     = "sg13g2_moslv_mod.lib"
WRAPPER_SUFFIX   = "_dv"
MECHANISMS       = ("gate_source", "device")
LEAD_NS          = 0.1
SETTLED_FRACTION = 0.02
MEASURES         = ("offset", "level_start", "level_first", "level_second",
                    "delay_first", "slew_first", "delay_second", "slew_second")


class DirectError(Exception):
    pass


# ----------------------------------------------------------------------------
# Stimulus timing
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    edge_ns: float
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


def timing(transition_ns, load_pf, load_max_pf, settle_ps=None, step_ps=None):
    """Driver edge, half period and step of a direct deck, in ns: the arc decks' window, which settles in
    settle_ps where given and by the load rule otherwise, and their step rule unless step_ps is given."""
    arc = window(transition_ns, load_pf, load_max_pf, step_ps, settle_ps)
    return Timing(arc.edge_ps / 1000.0, arc.half_ps / 1000.0, arc.step_ps / 1000.0)


def _seconds(value_ns):
    return f"{value_ns * 1e-9:.12g}"


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def output_pin(subckt, pin, side, name):
    channel_nets = {net for device in subckt.devices for net in (device.drain, device.source)}
    signals = [port for port in subckt.ports if port not in SUPPLY_PINS]
    outputs = [port for port in signals if port in channel_nets]
    inputs = [port for port in signals if port not in channel_nets]

    if pin not in inputs:
        raise DirectError(f"{name}: {pin} is not an input pin of {subckt.name} "
                          f"(inputs: {', '.join(inputs) or 'none'})")
    others = sorted(port for port in inputs if port != pin)
    if sorted(side) != others:
        raise DirectError(f"{name}: side inputs {sorted(side)} of {subckt.name} pin {pin} "
                          f"must be exactly {others}")
    for side_pin, level in side.items():
        if level not in (0, 1):
            raise DirectError(f"{name}: side input {side_pin} has level {level!r}, not 0 or 1")
    if len(outputs) != 1:
        raise DirectError(f"{name}: {subckt.name} has outputs {outputs}, expected one")
    return outputs[0]


# ----------------------------------------------------------------------------
# Rewritten netlists
# ----------------------------------------------------------------------------

def _nets(subckt):
    nets = set(subckt.ports)
    for device in subckt.devices:
        nets.update((device.drain, device.gate, device.source, device.bulk))
    return nets


def _rewrite(subckt, name, device_lines):
    """Cell copy under a new name, each transistor line replaced by device_lines(device, fields)."""
    devices = {device.name: device for device in subckt.devices}
    lines = []
    for line in subckt.text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            lines.append(" ".join([fields[0], name] + fields[2:]))
        elif fields and fields[0] in devices:
            lines += device_lines(devices[fields[0]], fields)
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


def gate_source_subckt(subckt, name):
    """Cell copy with a DC source in series with every gate (minus v for NMOS, plus v for PMOS)."""
    nets = _nets(subckt)

    def device_lines(device, fields):
        node = f"gs_{device.name.lower()}"
        if node in nets:
            raise DirectError(f"{subckt.name} already has a net named {node}")
        sign = "-" if device.polarity == "nmos" else ""
        return [" ".join(fields[:2] + [node] + fields[3:]),
                f"V{device.name} {node} {device.gate} DC {{{sign}{OFFSET_PARAM}}}"]

    return _rewrite(subckt, name, device_lines)


def device_subckt(subckt, name, length_scale, suffix=WRAPPER_SUFFIX):
    """Cell copy with every L scaled, each device on its model name plus suffix.

    The held-out check moves every device to the parameterised wrapper; the length
    check keeps the kit's own models (an empty suffix).
    """
    def device_lines(device, fields):
        rest = [field for field in fields[6:] if not field.lower().startswith("l=")]
        if len(rest) != len(fields[6:]) - 1:
            raise DirectError(f"{subckt.name} device {device.name} has no single l= parameter")
        length_m = device.l_um * 1e-6 * length_scale
        return [" ".join(fields[:5] + [device.model + suffix, f"l={length_m:.10g}"] + rest)]

    return _rewrite(subckt, name, device_lines)


def device_wrappers(models):
    """The kit's MOS wrappers, renamed, with their fixed delvto=0 made a parameter."""
    path = models / WRAPPER_FILE
    if not path.is_file():
        raise DirectError(f"device wrapper file not found: {path}")
    text = path.read_text()
    blocks = []
    for model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        match = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL)
        if not match:
            raise DirectError(f"{path} has no subcircuit {model}")
        block = match.group(0)
        block = re.sub(rf"^\.subckt\s+{model}\b", f".subckt {model}{WRAPPER_SUFFIX}", block, flags=re.MULTILINE)
        block, count = re.subn(r"\bdelvto\s*=\s*0\b", f"delvto={{{OFFSET_PARAM}}}", block)
        if count == 0:
            raise DirectError(f"{path}: {model} has no fixed delvto=0 to replace")
        block, includes = re.subn(r"^(\s*\.include\s+)(\S+)", lambda found: f"{found.group(1)}'{models / found.group(2)}'",
                                  block, flags=re.MULTILINE)
        if includes == 0:
            raise DirectError(f"{path}: {model} includes no parameter file")
        blocks.append(block)
    return "\n\n".join(blocks) + "\n"


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def _point(offset_v, vdd, times):
    first = _seconds(times.first_edge_ns)
    second = _seconds(times.second_edge_ns)
    mid, low, high = 0.5 * vdd, 0.2 * vdd, 0.8 * vdd
    return "\n".join([
        f"alterparam {OFFSET_PARAM}={offset_v:.10g}",
        "reset",
        f"tran {_seconds(times.step_ns)} {_seconds(times.stop_ns)} 0 {_seconds(times.step_ns)}",
        f"let offset = {offset_v:.10g}",
        f"meas tran level_start find v(out) at={first}",
        f"meas tran level_first find v(out) at={second}",
        f"meas tran level_second find v(out) at={_seconds(times.stop_ns - times.step_ns)}",
        f"meas tran delay_first trig v(in) val={mid:.6g} rise=1 targ v(out) val={mid:.6g} cross=1 td={first}",
        f"meas tran slew_first trig v(out) val={low:.6g} cross=1 td={first} "
        f"targ v(out) val={high:.6g} cross=1 td={first}",
        f"meas tran delay_second trig v(in) val={mid:.6g} fall=1 targ v(out) val={mid:.6g} cross=1 td={second}",
        f"meas tran slew_second trig v(out) val={low:.6g} cross=1 td={second} "
        f"targ v(out) val={high:.6g} cross=1 td={second}",
        "echo @@point",
        f"print {' '.join(MEASURES)}",
        "echo @@end",
    ])


def direct_deck(kit, condition, cell, pin, side, transition_ns, load_pf, load_max_pf, offsets_v,
                mechanism, length_scale=1.0, corner_lib=None, settling=None, step_ps=None):
    """Direct offset deck; settling, where given, for the load rule's settling time, and step_ps,
    where given, for the step rule."""
    if mechanism not in MECHANISMS:
        raise DirectError(f"unknown mechanism '{mechanism}': known are {', '.join(MECHANISMS)}")
    side = dict(side)
    side_label = "&".join(f"{'' if level else '!'}{name}" for name, level in sorted(side.items())) or "none"
    name = (f"{cell}-{pin}-{side_label}-{condition.name}-{mechanism}-t{transition_ns:.6g}"
            f"-c{load_pf:.6g}-l{length_scale:.6g}")
    if transition_ns <= 0 or not 0 <= load_pf <= load_max_pf or not offsets_v:
        raise DirectError(f"{name}: needs a positive transition, a load from 0 to the largest "
                          f"and an offset")
    if mechanism == "gate_source" and length_scale != 1.0:
        raise DirectError(f"{name}: the gate-source mechanism has no length scale")

    subckt = kit.subckt(cell)
    output = output_pin(subckt, pin, side, name)
    dut = f"{cell}_{mechanism}"
    if mechanism == "gate_source":
        netlist, wrappers = gate_source_subckt(subckt, dut), ""
    else:
        netlist, wrappers = device_subckt(subckt, dut, length_scale), device_wrappers(kit.models)

    times = timing(transition_ns, load_pf, load_max_pf,
                   settling.ps(transition_ns, load_pf) if settling else None, step_ps)
    vdd = condition.vdd
    shape, edge_ps = driver_shape(), times.edge_ns * 1000.0
    drive = ([(0.0, 0.0)] + shape.edge(times.first_edge_ns * 1000.0, edge_ps, 0.0, vdd)
             + shape.edge(times.second_edge_ns * 1000.0, edge_ps, vdd, 0.0) + [(times.stop_ns * 1000.0, 0.0)])
    nodes = {"VDD": "vdd", "VSS": "0", pin: "in", output: "out"}
    nodes.update({side_pin: f"side_{side_pin.lower()}" for side_pin in side})

    text = render(
        "direct.sp", mechanism=mechanism.replace("_", " "), cell=cell, pin=pin, side_label=side_label,
        corner=condition.name, transition=f"{transition_ns:.6g}", load=f"{load_pf:.6g}",
        length_scale=f"{length_scale:.6g}", corner_lib=kit.corner_library(corner_lib),
        section=condition.section, temp=f"{condition.temp:g}", offset_param=OFFSET_PARAM,
        wrappers=wrappers, subckt=netlist, vdd=f"{vdd:g}",
        pwl=" ".join(f"{_seconds(time / 1000.0)} {level:g}" for time, level in drive),
        side_sources="\n".join(f"vside_{side_pin.lower()} side_{side_pin.lower()} 0 {vdd * level:g}"
                               for side_pin, level in sorted(side.items())),
        ports=" ".join(nodes[port] for port in subckt.ports), dut=dut,
        points="\n".join(_point(offset, vdd, times) for offset in offsets_v))
    return Deck(name, text, MEASURES, len(offsets_v),
                {"cell": cell, "pin": pin, "side": side, "transition": transition_ns, "load": load_pf,
                 "offsets": list(offsets_v), "length_scale": length_scale, "mechanism": mechanism,
                 "step_ps": times.step_ns * 1000.0})


# ----------------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------------

def _edge(row, which, vdd, name):
    before = row["level_start" if which == "first" else "level_first"]
    after = row[f"level_{which}"]
    for level in (before, after):
        if min(abs(level), abs(level - vdd)) > SETTLED_FRACTION * vdd:
            raise DirectError(f"{name}: output at {level:.4g} V has not settled by the end of the half period")
    if (before > vdd / 2) == (after > vdd / 2):
        raise DirectError(f"{name}: output does not switch on the {which} input edge")
    rising = after > before

    # The slew runs from the 20 % crossing to the 80 % crossing, so it is
    # negative for a falling output. Its sign is checked against the levels.
    slew = row[f"slew_{which}"]
    if (slew > 0) != rising:
        raise DirectError(f"{name}: slew sign disagrees with the output levels")
    return rising, row[f"delay_{which}"] * 1e9, abs(slew) * 1e9


def direct_values(deck, rows, vdd):
    """One dict for each offset: offset_v, cell_rise, cell_fall, rise_transition, fall_transition (ns)."""
    values = []
    for row, offset in zip(rows, deck.meta["offsets"]):
        if abs(row["offset"] - offset) > 1e-9:
            raise DirectError(f"{deck.name}: simulated offset {row['offset']:.6g} V is not {offset:.6g} V")
        result = {"offset_v": offset, "length_scale": deck.meta["length_scale"]}
        for which in ("first", "second"):
            rising, delay, slew = _edge(row, which, vdd, deck.name)
            edge = "rise" if rising else "fall"
            result[f"cell_{edge}"] = delay
            result[f"{edge}_transition"] = slew
        if len(result) != 6:
            raise DirectError(f"{deck.name}: both input edges gave the same output edge")
        values.append(result)
    return values

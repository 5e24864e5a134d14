# ============================================================================
# netlist.py : gate netlist, placement and timing-graph pass
# ============================================================================

import csv
import heapq
import json
import math
import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

YOSYS_TIMEOUT_S    = 300
CONSTANT_NETS      = {"0": "1'b0", "1": "1'b1"}
PLACEMENT_HEADER   = ("instance", "x_um", "y_um")
NAMES_IN_A_MESSAGE = 8

_LIBERTY_CELL      = re.compile(r"^\s*cell\s*\(\s*\"?([^\s\")]+)\"?\s*\)", re.MULTILINE)
_UNKNOWN_MODULE    = re.compile(r"Module `\\?(\S+?)' referenced in module `\\?(\S+?)' "
                                r"in cell `\\?(\S+?)' is not part of the design")


class NetlistError(ValueError):
    pass


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Pin:
    """One pin of an instance, its net None where the pin is left open."""

    net: str | None
    direction: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class Netlist:
    """Top module of a gate netlist, ports by bit (a or a[3]) and the nets they sit on."""

    path: Path
    liberty: Path
    top: str
    inputs: dict
    outputs: dict
    instances: dict


@dataclass(frozen=True)
class Graph:
    """Instance timing graph, with stage depth and path count of every instance."""

    order: tuple
    fanin: dict
    fanout: dict
    sources: dict
    sinks: dict
    depth: dict
    paths: dict

    @property
    def starts(self):
        return frozenset(name for name, ports in self.sources.items() if ports)

    @property
    def ends(self):
        return frozenset(name for name, ports in self.sinks.items() if ports)


def _listing(names):
    names = list(names)
    shown = ", ".join(names[:NAMES_IN_A_MESSAGE])
    return shown + (f" and {len(names) - NAMES_IN_A_MESSAGE} more" if len(names) > NAMES_IN_A_MESSAGE else "")


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def liberty_cells(liberty_path):
    path = Path(liberty_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError(f"{path}: cannot read the Liberty ({error.strerror})") from None
    cells = set(_LIBERTY_CELL.findall(text))
    if not cells:
        raise NetlistError(f"{path}: the Liberty defines no cells")
    return cells


def _run_yosys(verilog, liberty, top):
    with tempfile.TemporaryDirectory(prefix="netlist-") as folder:
        output = Path(folder) / "netlist.json"
        hierarchy = f"-top {top}" if top else "-auto-top"
        script = (f"read_liberty -lib {liberty}; read_verilog {verilog}; "
                  f"hierarchy -check {hierarchy}; write_json {output}")
        try:
            result = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                                    timeout=YOSYS_TIMEOUT_S)
        except FileNotFoundError:
            raise NetlistError(f"{verilog}: yosys is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise NetlistError(f"{verilog}: yosys took longer than {YOSYS_TIMEOUT_S} s") from None
        if result.returncode != 0 or not output.exists():
            text = (result.stderr + result.stdout).strip()
            unknown = _UNKNOWN_MODULE.search(text)
            if unknown:
                cell, _, instance = unknown.groups()
                raise NetlistError(f"{verilog}: instance {instance} is of cell {cell}, "
                                   f"which {liberty} does not define (yosys: {text})")
            raise NetlistError(f"{verilog}: yosys failed: {text or f'exit status {result.returncode}'}")
        return json.loads(output.read_text())


def _bit_labels(name, entry):
    """Every bit of a port or wire with its label, a bare name where it is one bit wide."""
    bits = entry["bits"]
    offset = entry.get("offset", 0)
    for position, bit in enumerate(bits):
        if len(bits) == 1:
            yield bit, name
        else:
            yield bit, f"{name}[{offset + (len(bits) - 1 - position if entry.get('upto') else position)}]"


def _bit_names(module):
    """A name for every bit, ports first, then public wires, then yosys's own."""
    names = {}
    entries = list(module["ports"].items())
    netnames = module.get("netnames", {})
    for hidden in (0, 1):
        entries += [(name, netnames[name]) for name in sorted(netnames)
                    if netnames[name].get("hide_name", 0) == hidden]
    for name, entry in entries:
        for bit, label in _bit_labels(name, entry):
            if not isinstance(bit, str):
                names.setdefault(bit, label)
    return names


def _net(bit, names):
    if isinstance(bit, str):
        return CONSTANT_NETS.get(bit)
    return names.get(bit, f"${bit}")


def _top_module(design, verilog):
    tops = [name for name, module in design["modules"].items()
            if str(module.get("attributes", {}).get("top", "0")).strip("0") != ""]
    if len(tops) != 1:
        raise NetlistError(f"{verilog}: yosys marked {len(tops)} top modules, not one")
    return tops[0]


def read_netlist(verilog_path, liberty_path, top=None):
    verilog, liberty = Path(verilog_path), Path(liberty_path)
    if not verilog.is_file():
        raise NetlistError(f"{verilog}: no such netlist file")
    cells = liberty_cells(liberty)
    design = _run_yosys(verilog, liberty, top)
    top = _top_module(design, verilog)
    module = design["modules"][top]
    names = _bit_names(module)

    # ports
    inputs, outputs = {}, {}
    for port, entry in module["ports"].items():
        direction = entry["direction"]
        if direction not in ("input", "output"):
            raise NetlistError(f"{verilog}: port {port} of {top} is {direction}, only input and output are read")
        for bit, label in _bit_labels(port, entry):
            (inputs if direction == "input" else outputs)[label] = _net(bit, names)

    # instances
    instances = {}
    for name, entry in module["cells"].items():
        cell = entry["type"]
        if cell not in cells:
            raise NetlistError(f"{verilog}: instance {name} is of cell {cell}, which {liberty} does not define")
        directions = entry.get("port_directions")
        if not directions:
            raise NetlistError(f"{verilog}: yosys gave no pin directions for instance {name} ({cell})")
        connections = entry.get("connections", {})
        pins = {}
        for pin in sorted(set(directions) | set(connections)):
            if pin not in directions:
                raise NetlistError(f"{verilog}: yosys gave no direction for pin {pin} of instance {name} ({cell})")
            if directions[pin] not in ("input", "output"):
                raise NetlistError(f"{verilog}: pin {pin} of instance {name} ({cell}) is {directions[pin]}")
            bits = connections.get(pin, [])
            if len(bits) > 1:
                raise NetlistError(f"{verilog}: pin {pin} of instance {name} ({cell}) is {len(bits)} bits wide")
            pins[pin] = Pin(_net(bits[0], names) if bits else None, directions[pin])
        instances[name] = Instance(name, cell, pins)

    netlist = Netlist(verilog, liberty, top, inputs, outputs, instances)
    _check_drivers(netlist)
    _order(netlist, _fanin(netlist))
    return netlist


# ----------------------------------------------------------------------------
# Connectivity checks
# ----------------------------------------------------------------------------

def _drivers(netlist):
    """The driver of every net, an input port or an instance pin."""
    drivers = {net: f"input port {port}" for port, net in netlist.inputs.items() if net not in CONSTANT_NETS.values()}
    owner = {}
    for instance in netlist.instances.values():
        for pin_name, pin in instance.pins.items():
            if pin.direction != "output" or pin.net is None:
                continue
            label = f"instance {instance.name} pin {pin_name}"
            if pin.net in CONSTANT_NETS.values():
                raise NetlistError(f"{netlist.path}: {label} drives the constant {pin.net}")
            if pin.net in drivers:
                raise NetlistError(f"{netlist.path}: net {pin.net} is driven twice, by {drivers[pin.net]} and {label}")
            drivers[pin.net] = label
            owner[pin.net] = instance.name
    return drivers, owner


def _check_drivers(netlist):
    drivers, _ = _drivers(netlist)
    for instance in netlist.instances.values():
        for pin_name, pin in instance.pins.items():
            if pin.direction != "input" or pin.net in CONSTANT_NETS.values():
                continue
            if pin.net is None:
                raise NetlistError(f"{netlist.path}: input {pin_name} of instance {instance.name} is not connected")
            if pin.net not in drivers:
                raise NetlistError(f"{netlist.path}: net {pin.net} at input {pin_name} of instance "
                                   f"{instance.name} has no driver")


def _fanin(netlist):
    _, owner = _drivers(netlist)
    return {instance.name: tuple(sorted({owner[pin.net] for pin in instance.pins.values()
                                         if pin.direction == "input" and pin.net in owner}))
            for instance in netlist.instances.values()}


def _order(netlist, fanin):
    """Topological order, ties broken by name, or the loop that prevents one."""
    fanout = {name: [] for name in fanin}
    for name, drivers in fanin.items():
        for driver in drivers:
            fanout[driver].append(name)
    waiting = {name: len(drivers) for name, drivers in fanin.items()}
    ready = [name for name, count in waiting.items() if count == 0]
    heapq.heapify(ready)
    order = []
    while ready:
        name = heapq.heappop(ready)
        order.append(name)
        for successor in fanout[name]:
            waiting[successor] -= 1
            if waiting[successor] == 0:
                heapq.heappush(ready, successor)
    if len(order) == len(fanin):
        return tuple(order)

    # Every instance left over has a driver that is also left over, so walking
    # drivers backwards from any of them must come round to an instance seen before.
    left = {name for name, count in waiting.items() if count > 0}
    walk, seen, name = [], {}, min(left)
    while name not in seen:
        seen[name] = len(walk)
        walk.append(name)
        name = min(driver for driver in fanin[name] if driver in left)
    loop = list(reversed(walk[seen[name]:]))
    raise NetlistError(f"{netlist.path}: combinational loop through instances "
                       f"{' -> '.join(loop + [loop[0]])}")


# ----------------------------------------------------------------------------
# Timing graph
# ----------------------------------------------------------------------------

def timing_graph(netlist):
    fanin = _fanin(netlist)
    order = _order(netlist, fanin)
    fanout = {name: [] for name in order}
    for name in order:
        for driver in fanin[name]:
            fanout[driver].append(name)
    fanout = {name: tuple(sorted(successors)) for name, successors in fanout.items()}

    # port ends
    ports_on = {}
    for port, net in netlist.inputs.items():
        ports_on.setdefault(net, []).append(port)
    sources, sinks = {}, {}
    for name, instance in netlist.instances.items():
        nets_in = {pin.net for pin in instance.pins.values() if pin.direction == "input"}
        nets_out = {pin.net for pin in instance.pins.values() if pin.direction == "output" and pin.net}
        sources[name] = tuple(sorted(port for net in nets_in if net not in CONSTANT_NETS.values()
                                     for port in ports_on.get(net, ())))
        sinks[name] = tuple(sorted(port for port, net in netlist.outputs.items() if net in nets_out))

    # forward and backward passes
    reach, count_in = {}, {}
    for name in order:
        reach[name] = 1 if sources[name] else 1 + min((reach[d] for d in fanin[name]), default=math.inf)
        count_in[name] = len(sources[name]) + sum(count_in[d] for d in fanin[name])
    remain, count_out = {}, {}
    for name in reversed(order):
        remain[name] = 1 if sinks[name] else 1 + min((remain[s] for s in fanout[name]), default=math.inf)
        count_out[name] = len(sinks[name]) + sum(count_out[s] for s in fanout[name])

    dangling = [name for name in sorted(order) if math.isinf(reach[name]) or math.isinf(remain[name])]
    if dangling:
        raise NetlistError(f"{netlist.path}: instances on no input-to-output path: {_listing(dangling)}")

    return Graph(order=order, fanin=fanin, fanout=fanout, sources=sources, sinks=sinks,
                 depth={name: reach[name] + remain[name] - 1 for name in order},
                 paths={name: count_in[name] * count_out[name] for name in order})


def enumerate_paths(graph, limit):
    """Input-to-output paths as instance lists, depth first by name, at most limit of them.

    A path is listed once for each input port and each output port at its ends, so
    the same instance list can appear more than once and the counts match graph.paths.
    """
    if isinstance(limit, bool) or not isinstance(limit, int) or limit < 0:
        raise ValueError(f"path limit {limit!r} is not a whole number from 0")
    found = []

    def emit(path):
        for _ in graph.sinks[path[-1]]:
            if len(found) == limit:
                return False
            found.append(list(path))
        return True

    for start in sorted(graph.starts):
        for _ in graph.sources[start]:
            path, stack = [start], [iter(graph.fanout[start])]
            if not emit(path):
                return found, False
            while stack:
                successor = next(stack[-1], None)
                if successor is None:
                    stack.pop()
                    path.pop()
                    continue
                path.append(successor)
                stack.append(iter(graph.fanout[successor]))
                if not emit(path):
                    return found, False
    return found, True


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def _die(die_um):
    try:
        width, height = (float(side) for side in die_um)
    except (TypeError, ValueError):
        raise PlacementError(f"die {die_um!r} is not a width and height in um") from None
    if not all(math.isfinite(side) and side > 0 for side in (width, height)):
        raise PlacementError(f"die {width:g} by {height:g} um must have finite sides above zero")
    return width, height


def read_placement(path, netlist, die_um):
    path = Path(path)
    width, height = _die(die_um)
    try:
        handle = path.open(newline="")
    except OSError as error:
        raise PlacementError(f"{path}: cannot read the placement ({error.strerror})") from None

    positions, lines = {}, {}
    with handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or tuple(field.strip() for field in header) != PLACEMENT_HEADER:
            raise PlacementError(f"{path}:1: header must be {','.join(PLACEMENT_HEADER)}, not {header}")

        for row in reader:
            line = reader.line_num
            if not any(field.strip() for field in row):
                continue
            if len(row) != len(PLACEMENT_HEADER):
                raise PlacementError(f"{path}:{line}: {len(row)} columns where {len(PLACEMENT_HEADER)} are needed")
            name, x_text, y_text = (field.strip() for field in row)
            try:
                x, y = float(x_text), float(y_text)
            except ValueError:
                x = y = math.nan
            if not name or not (math.isfinite(x) and math.isfinite(y)):
                raise PlacementError(f"{path}:{line}: instance {name or '(blank)'} has position "
                                     f"({x_text}, {y_text}), not two finite numbers")
            if name not in netlist.instances:
                raise PlacementError(f"{path}:{line}: {name} is not an instance of {netlist.top}")
            if name in positions:
                raise PlacementError(f"{path}:{line}: instance {name} is placed again, "
                                     f"first on line {lines[name]}")
            if not (0 <= x <= width and 0 <= y <= height):
                raise PlacementError(f"{path}:{line}: instance {name} at ({x:.9g}, {y:.9g}) um lies off "
                                     f"the die of {width:g} by {height:g} um")
            positions[name], lines[name] = (x, y), line

    missing = sorted(set(netlist.instances) - set(positions))
    if missing:
        raise PlacementError(f"{path}: no position for instance {_listing(missing)}")
    return positions

# ============================================================================
# timing.py : OpenSTA's worst paths and stage delays of a mapped design
# ============================================================================

import json
import re
import tempfile
from dataclasses import dataclass
from pathlib import Path

from ..sta import EDGE_OF_MARK, design_lines, run_sta

# OpenSTA 3.1 writes JSON numbers to four significant digits, half a unit of the last at most off.
REPORT_ROUNDING = 5e-4
PATH_LIMIT     = 10000
NS             = 1e9
PF             = 1e12

_PIN_LINE   = re.compile(r"^\s*(?:-?[\d.]+\s+)+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")
_DCALC_ARC  = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
_DCALC_LINE = re.compile(r"^Delay = (\S+)$")


class TimingError(ValueError):
    pass


@dataclass(frozen=True)
class Stage:
    instance: str
    cell: str
    input_pin: str
    output_pin: str
    input_edge: str
    output_edge: str
    input_slew_ns: float
    load_pf: float
    input_arrival_ns: float
    arrival_ns: float
    output_slew_ns: float
    net: str

    @property
    def delay_ns(self):
        return self.arrival_ns - self.input_arrival_ns


@dataclass(frozen=True)
class TimedPath:
    startpoint: str
    endpoint: str
    start_edge: str
    start_slew_ns: float
    start_arrival_ns: float
    arrival_ns: float
    stages: tuple

    @property
    def delay_ns(self):
        return self.arrival_ns - self.start_arrival_ns


# ----------------------------------------------------------------------------
# Report reading
# ----------------------------------------------------------------------------

def _field(element, name, where):
    if name not in element:
        raise TimingError(f"{where}: the report gives no {name}")
    value = element[name]
    if name in ("arrival", "slew", "capacitance"):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TimingError(f"{where}: {name} {value!r} is not a number")
        return float(value)
    if not isinstance(value, str):
        raise TimingError(f"{where}: {name} {value!r} is not a name")
    return value


def edge_lists(full_text):
    """The pins of each path in a full-format report, each with its edge."""
    paths = []
    for segment in full_text.split("Startpoint:")[1:]:
        if "data arrival time" not in segment:
            raise TimingError("a path of the full report has no data arrival time")
        pins = []
        for line in segment.split("data arrival time", 1)[0].splitlines():
            match = _PIN_LINE.match(line)
            if match:
                pins.append((match.group(2), EDGE_OF_MARK[match.group(1)]))
        paths.append(pins)
    return paths


def _stage_pin(element, where):
    instance = _field(element, "instance", where)
    pin = _field(element, "pin", where)
    if not pin.startswith(f"{instance}/"):
        raise TimingError(f"{where}: pin {pin} is not a pin of instance {instance}")
    return instance, pin[len(instance) + 1:]


def read_path(check, edges, cells):
    endpoint = _field(check, "endpoint", "a path")
    where = f"path to {endpoint}"
    elements = check.get("source_path")
    if not isinstance(elements, list) or len(elements) < 4 or len(elements) % 2:
        raise TimingError(f"{where}: source_path is not a port, stage pairs and a port")
    pins = [_field(element, "pin", f"{where} element {index}") for index, element in enumerate(elements)]
    if [pin for pin, _ in edges] != pins:
        raise TimingError(f"{where}: the full report names other pins than the JSON report")
    for index in (0, len(elements) - 1):
        if _field(elements[index], "instance", f"{where} element {index}") != "":
            raise TimingError(f"{where}: element {index} is not a port")

    start = elements[0]
    stages = []
    for index in range(1, len(elements) - 1, 2):
        into, out = elements[index], elements[index + 1]
        label = f"{where} element {index}"
        instance, input_pin = _stage_pin(into, label)
        out_instance, output_pin = _stage_pin(out, f"{where} element {index + 1}")
        if out_instance != instance:
            raise TimingError(f"{label}: {instance} is entered but {out_instance} is left")
        cell = _field(into, "cell", label)
        if _field(out, "cell", f"{where} element {index + 1}") != cell:
            raise TimingError(f"{label}: {instance} is of two cells")
        if cell not in cells:
            raise TimingError(f"{label}: cell {cell} of {instance} is not in the library")
        stages.append(Stage(
            instance=instance, cell=cell, input_pin=input_pin, output_pin=output_pin,
            input_edge=edges[index][1], output_edge=edges[index + 1][1],
            input_slew_ns=_field(into, "slew", label) * NS,
            load_pf=_field(out, "capacitance", f"{where} element {index + 1}") * PF,
            input_arrival_ns=_field(into, "arrival", label) * NS,
            arrival_ns=_field(out, "arrival", f"{where} element {index + 1}") * NS,
            output_slew_ns=_field(out, "slew", f"{where} element {index + 1}") * NS,
            net=_field(out, "net", f"{where} element {index + 1}")))
    end = elements[-1]
    return TimedPath(
        startpoint=_field(start, "pin", f"{where} element 0"), endpoint=endpoint, start_edge=edges[0][1],
        start_slew_ns=_field(start, "slew", f"{where} element 0") * NS,
        start_arrival_ns=_field(start, "arrival", f"{where} element 0") * NS,
        arrival_ns=_field(end, "arrival", f"{where} element {len(elements) - 1}") * NS, stages=tuple(stages))


def read_paths(json_text, full_text, cells):
    """Every path of a JSON report with each pin's edge from the full report of the same paths."""
    try:
        checks = json.loads(json_text).get("checks")
    except (json.JSONDecodeError, AttributeError) as error:
        raise TimingError(f"the JSON path report cannot be read: {error}") from None
    if not isinstance(checks, list) or not checks:
        raise TimingError("the JSON path report holds no paths")
    edges = edge_lists(full_text)
    if len(edges) != len(checks):
        raise TimingError(f"the full report holds {len(edges)} paths and the JSON report {len(checks)}")
    return [read_path(check, pins, cells) for check, pins in zip(checks, edges)]


def worst_paths(paths, count):
    """The count paths of largest delay, to distinct endpoints, whatever order the report gave."""
    ranked = sorted(paths, key=lambda path: (-path.delay_ns, path.endpoint))
    chosen, seen = [], set()
    for path in ranked:
        if path.endpoint not in seen:
            chosen.append(path)
            seen.add(path.endpoint)
    if len(chosen) < count:
        raise TimingError(f"{count} paths were asked for and the report holds {len(chosen)} endpoints")
    return chosen[:count]


def path_to(paths, endpoint):
    found = [path for path in paths if path.endpoint == endpoint]
    if not found:
        raise TimingError(f"no timed path ends at {endpoint}")
    return worst_paths(found, 1)[0]


# ----------------------------------------------------------------------------
# OpenSTA sessions
# ----------------------------------------------------------------------------

def timed_paths(liberty, netlist, top, sdc, cells, sta="sta"):
    """The worst path to every endpoint of the design."""
    fields = f"-path_delay max -group_path_count {PATH_LIMIT} -endpoint_path_count 1 -fields {{slew cap input_pins}}"
    with tempfile.TemporaryDirectory(prefix="paths-") as folder:
        run_sta(design_lines(liberty, netlist, top, sdc)
                + [f"report_checks {fields} -format json > paths.json",
                   f"report_checks {fields} -format full -digits 6 > paths.txt"],
                f"worst paths of {netlist} on {liberty}", TimingError, sta, folder)
        try:
            json_text = (Path(folder) / "paths.json").read_text()
            full_text = (Path(folder) / "paths.txt").read_text()
        except OSError:
            raise TimingError(f"OpenSTA wrote no path report for {netlist} on {liberty}") from None
    return read_paths(json_text, full_text, cells)


def parse_dcalc(text, stages):
    """The largest delay that report_dcalc lists for each stage's own edges, in ns."""
    listed, current, arc = {}, None, None
    for line in text.splitlines():
        if line.startswith("@@stage "):
            current, arc = int(line.split()[1]), None
            listed[current] = {}
        elif current is not None and (match := _DCALC_ARC.match(line)):
            arc = (EDGE_OF_MARK[match.group(2)], EDGE_OF_MARK[match.group(4)])
        elif current is not None and arc and (match := _DCALC_LINE.match(line)):
            listed[current].setdefault(arc, []).append(float(match.group(1)))
            arc = None
    delays = []
    for index, stage in enumerate(stages):
        values = listed.get(index, {}).get((stage.input_edge, stage.output_edge))
        if not values:
            raise TimingError(f"report_dcalc lists no {stage.input_edge} to {stage.output_edge} arc of "
                              f"{stage.instance} ({stage.cell} {stage.input_pin} to {stage.output_pin})")
        delays.append(max(values))
    return delays


def stage_delays(liberty, netlist, top, sdc, path, sta="sta"):
    lines = design_lines(liberty, netlist, top, sdc)
    for index, stage in enumerate(path.stages):
        lines += [f'puts "@@stage {index}"',
                  f"report_dcalc -from [get_pins {{{stage.instance}/{stage.input_pin}}}] "
                  f"-to [get_pins {{{stage.instance}/{stage.output_pin}}}] -max -digits 6"]
    text = run_sta(lines, f"report_dcalc on the path to {path.endpoint}", TimingError, sta)
    return parse_dcalc(text, path.stages)

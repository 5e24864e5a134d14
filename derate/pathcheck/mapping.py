# ============================================================================
# mapping.py : the path-check design mapped by Yosys onto a project Liberty
# ============================================================================

import json
import os
import re
import subprocess
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from ..cells.arcs import Function, FunctionError, cell_block, cell_map
from ..derates.netlist import NetlistError, liberty_cells
from ..cells.kit import KitError

# ABC's default &nf mapper takes a segmentation fault on a library without a buffer cell.
ABC_SCRIPT     = "+strash;dch,-f;map,-M,1;topo"
YOSYS_SECONDS  = 300
# ABC's read_lib refuses a Liberty of fewer cell classes (functions) than this.
LIBERTY_CLASSES = 3


class MappingError(ValueError):
    pass


@dataclass(frozen=True)
class Mapped:
    library: Path
    top: str
    verilog: Path
    cells: dict
    route: str

    @property
    def count(self):
        return sum(self.cells.values())


def cell_counts(design_json, top, cells, library):
    """Instances of each cell kind in the mapped top module; an unmapped or foreign cell fails."""
    modules = design_json.get("modules", {})
    if top not in modules:
        raise MappingError(f"mapping onto {library}: Yosys wrote no module {top}")
    kinds = Counter(entry["type"] for entry in modules[top].get("cells", {}).values())
    internal = sorted(kind for kind in kinds if kind.startswith("$"))
    if internal:
        raise MappingError(f"mapping onto {library} left internal cells unmapped: {', '.join(internal)}")
    foreign = sorted(set(kinds) - set(cells))
    if foreign:
        raise MappingError(f"mapping onto {library} used cells that it does not define: {', '.join(foreign)}")
    if not kinds:
        raise MappingError(f"mapping onto {library} gave no cells")
    return dict(sorted(kinds.items()))


# ----------------------------------------------------------------------------
# Genlib for a library that ABC's read_lib refuses
# ----------------------------------------------------------------------------

def _genlib_expression(node):
    kind = node[0]
    if kind == "pin":
        return node[1]
    if kind == "const":
        return f"CONST{node[1]}"
    if kind == "not":
        return f"!({_genlib_expression(node[1])})"
    left, right = _genlib_expression(node[1]), _genlib_expression(node[2])
    if kind == "xor":
        return f"(({left})*!({right})+!({left})*({right}))"
    return f"(({left}){'*' if kind == 'and' else '+'}({right}))"


def library_functions(text, cells, library):
    """Output, function and area of every cell of a written Liberty."""
    functions = {}
    for cell in sorted(cells):
        try:
            mapping = cell_map(text, cell)
            area = re.search(r"^\s*area\s*:\s*([-+0-9.eE]+)\s*;", cell_block(text, cell), re.MULTILINE)
            tree = Function(mapping.function).tree
        except (KitError, FunctionError) as error:
            raise MappingError(f"mapping onto {library}: {error}") from None
        if not area:
            raise MappingError(f"mapping onto {library}: cell {cell} has no area")
        functions[cell] = (mapping.output, tree, float(area.group(1)), mapping.function)
    return functions


def genlib(functions):
    """The cells as ABC genlib gates, every pin with unit delay."""
    return "".join(f"GATE {cell} {area:.6g} {output}={_genlib_expression(tree)}; PIN * UNKNOWN 1 999 1 0 1 0\n"
                   for cell, (output, tree, area, _) in sorted(functions.items()))


# ----------------------------------------------------------------------------
# Mapping
# ----------------------------------------------------------------------------

def map_design(design, top, library, folder, yosys="yosys"):
    design, library, folder = Path(design), Path(library), Path(folder)
    if not design.is_file():
        raise MappingError(f"design {design} not found")
    try:
        cells = liberty_cells(library)
    except NetlistError as error:
        raise MappingError(f"mapping onto {library}: {error}") from None
    folder.mkdir(parents=True, exist_ok=True)
    netlist_json, verilog = folder / f"{top}.json", folder / f"{top}.v"
    functions = library_functions(library.read_text(), cells, library)
    source = f"-liberty {library}"
    if len({function for *_, function in functions.values()}) < LIBERTY_CLASSES:
        gates = folder / f"{library.stem}.genlib"
        gates.write_text(genlib(functions))
        source = f"-genlib {gates}"
    script = (f"read_verilog {design}; synth -flatten -top {top}; "
              f"abc {source} -script {ABC_SCRIPT}; opt_clean; "
              f"write_json {netlist_json}; write_verilog -noattr {verilog}")

    # ABC can hang where TERM is unset and TMPDIR is long, so its folder is short.
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True,
                                timeout=YOSYS_SECONDS, env=environment)
    except FileNotFoundError:
        raise MappingError(f"mapping onto {library}: {yosys} is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise MappingError(f"mapping onto {library}: Yosys took longer than {YOSYS_SECONDS} s") from None
    if result.returncode != 0 or not netlist_json.is_file() or not verilog.is_file():
        text = (result.stderr + result.stdout).strip().splitlines()
        raise MappingError(f"mapping onto {library} failed: {' | '.join(text[-3:]) or f'exit {result.returncode}'}")
    counts = cell_counts(json.loads(netlist_json.read_text()), top, cells, library)
    return Mapped(library, top, verilog, counts, source.split()[0].lstrip("-"))

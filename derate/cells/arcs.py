# ============================================================================
# arcs.py : timing arcs from Liberty functions, kit mapping data
# ============================================================================

import itertools
import re
from dataclasses import dataclass

from .kit import KitError


# ----------------------------------------------------------------------------
# Liberty function expressions
# ----------------------------------------------------------------------------

TOKEN = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!'()*&+|^01]|\S)")


class FunctionError(Exception):
    pass


def _tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = TOKEN.match(text, position)
        token = match.group(1) if match else ""
        if not (token in "!'()*&+|^01" and token) and not (token[:1].isalpha() or token[:1] == "_"):
            raise FunctionError(f"cannot read function '{text}' at '{text[position:]}'")
        tokens.append(match.group(1))
        position = match.end()
    return tokens


class _Parser:
    # Precedence, loosest first: + and |, then ^, then * and & (or juxtaposition), then ! and '
    def __init__(self, text):
        self.text = text
        self.tokens = _tokens(text)
        self.position = 0

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self):
        node = self.sum()
        if self.peek() is not None:
            raise FunctionError(f"cannot read function '{self.text}': stray '{self.peek()}'")
        return node

    def sum(self):
        node = self.xor()
        while self.peek() in ("+", "|"):
            self.take()
            node = ("or", node, self.xor())
        return node

    def xor(self):
        node = self.product()
        while self.peek() == "^":
            self.take()
            node = ("xor", node, self.product())
        return node

    def product(self):
        node = self.unary()
        while self.peek() is not None and self.peek() not in ("+", "|", "^", ")"):
            if self.peek() in ("*", "&"):
                self.take()
            node = ("and", node, self.unary())
        return node

    def unary(self):
        token = self.take()
        if token is None:
            raise FunctionError(f"cannot read function '{self.text}': it ends early")
        if token == "!":
            node = ("not", self.unary())
        elif token == "(":
            node = self.sum()
            if self.take() != ")":
                raise FunctionError(f"cannot read function '{self.text}': unbalanced parentheses")
        elif token in ("0", "1"):
            node = ("const", int(token))
        elif token[0].isalpha() or token[0] == "_":
            node = ("pin", token)
        else:
            raise FunctionError(f"cannot read function '{self.text}' at '{token}'")
        while self.peek() == "'":
            self.take()
            node = ("not", node)
        return node


def _evaluate(node, levels):
    kind = node[0]
    if kind == "pin":
        return levels[node[1]]
    if kind == "const":
        return node[1]
    if kind == "not":
        return 1 - _evaluate(node[1], levels)
    left, right = _evaluate(node[1], levels), _evaluate(node[2], levels)
    return {"and": left & right, "or": left | right, "xor": left ^ right}[kind]


def _pins(node):
    if node[0] == "pin":
        return {node[1]}
    if node[0] == "const":
        return set()
    return set().union(*(_pins(child) for child in node[1:]))


class Function:
    def __init__(self, text):
        self.text = text
        self.tree = _Parser(text).parse()
        self.pins = sorted(_pins(self.tree))

    def __call__(self, **levels):
        return _evaluate(self.tree, levels)


# ----------------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    cell: str
    pin: str
    output: str
    side: tuple
    sense: str

    @property
    def side_label(self):
        return "&".join(f"{'' if level else '!'}{name}" for name, level in self.side) or "none"

    @property
    def when(self):
        return self.side_label if self.side else None

    @property
    def key(self):
        return f"{self.cell}/{self.pin}->{self.output}/{self.side_label}"


def arcs_of(cell, output, function_text, inputs):
    function = Function(function_text)
    unknown = set(function.pins) - set(inputs)
    if unknown:
        raise FunctionError(f"{cell}: function '{function_text}' names unknown pins {sorted(unknown)}")
    arcs = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low, high = function(**side, **{pin: 0}), function(**side, **{pin: 1})
            if low != high:
                sense = "positive_unate" if high else "negative_unate"
                arcs.append(Arc(cell, pin, output, tuple(side.items()), sense))
    return arcs


def timing_sense(arcs):
    senses = {arc.sense for arc in arcs}
    return senses.pop() if len(senses) == 1 else "non_unate"


# ----------------------------------------------------------------------------
# Kit Liberty, read for mapping only
# ----------------------------------------------------------------------------

def cell_block(text, cell):
    match = re.search(rf"\bcell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*{{", text)
    if not match:
        raise KitError(f"cell {cell} is not in the kit's Liberty")
    depth, position = 1, match.end()
    while depth and position < len(text):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        position += 1
    return text[match.end():position]


@dataclass(frozen=True)
class CellMap:
    name: str
    inputs: tuple
    output: str
    function: str
    transition_range: tuple
    load_range: tuple


def cell_map(liberty_text, cell):
    block = cell_block(liberty_text, cell)
    inputs, output, function = [], None, None
    for match in re.finditer(r"\bpin\s*\(\s*\"?(\w+)\"?\s*\)\s*{(.*?)(?=\bpin\s*\(|\Z)", block, re.DOTALL):
        body = match.group(2)
        direction = re.search(r"direction\s*:\s*\"?(\w+)", body)
        if not direction:
            raise KitError(f"{cell} pin {match.group(1)} has no direction in the kit's Liberty")
        if direction.group(1) == "input":
            inputs.append(match.group(1))
        elif direction.group(1) == "output":
            output = match.group(1)
            found = re.search(r"function\s*:\s*\"([^\"]+)\"", body)
            function = found.group(1) if found else None
    if output is None or function is None:
        raise KitError(f"{cell} has no output with a function in the kit's Liberty")

    timing = block[block.find("cell_rise"):] if "cell_rise" in block else block
    return CellMap(cell, tuple(sorted(inputs)), output, function,
                   index_range_in(timing, "index_1", cell), index_range_in(timing, "index_2", cell))


def pin_capacitance(liberty_text, cell, pin, edge):
    """An input pin's capacitance for a rising or falling edge, its plain capacitance where no edge is given."""
    block = cell_block(liberty_text, cell)
    match = re.search(rf"\bpin\s*\(\s*\"?{re.escape(pin)}\"?\s*\)\s*{{([^}}]*)}}", block)
    if not match:
        raise KitError(f"{cell} has no pin {pin} in the Liberty")
    for name in (f"{edge}_capacitance", "capacitance"):
        found = re.search(rf"(?<![a-z_]){name}\s*:\s*([-+0-9.eE]+)", match.group(1))
        if found:
            return float(found.group(1))
    raise KitError(f"{cell} pin {pin} has no capacitance in the Liberty")


def index_range_in(block, name, cell):
    match = re.search(rf"{name}\s*\(\s*\"([^\"]+)\"", block)
    if not match:
        raise KitError(f"{cell} has no {name} in the kit's Liberty")
    values = [float(value) for value in match.group(1).split(",")]
    return (min(values), max(values))

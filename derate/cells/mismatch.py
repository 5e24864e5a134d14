# ============================================================================
# mismatch.py : per-transistor sigmas from the kit's mismatch library
# ============================================================================

import ast
import math
import re
from dataclasses import dataclass
from pathlib import Path

PARAMETERS = ("delvto", "factuo", "w", "l")
UNITS      = {"delvto": "V", "factuo": "1", "w": "m", "l": "m"}
CENTRES    = {"delvto": "0", "factuo": "1", "w": "w", "l": "l"}


class MismatchError(ValueError):
    pass


@dataclass
class Law:
    """One device type's agauss sigma expressions and the parameters that they name."""
    model: str
    expressions: dict
    params: dict
    source: str

    def sigmas(self, device):
        """Each parameter's sigma for the device's W, L and multiplier, in the instance's own units."""
        names = {**self.params, "w": device.w_um * 1e-6, "l": device.l_um * 1e-6, "m": device.multiplier,
                 "mm_ok": 1.0}
        return {parameter: _evaluate(self.expressions[parameter], names, self.source)
                for parameter in PARAMETERS}

    def nominal_value(self, device, parameter):
        return nominal_values(device)[parameter]


def nominal_values(device):
    """Each parameter's value on the kit's own instance, in the instance's own units."""
    return {"delvto": 0.0, "factuo": 1.0, "w": device.w_um * 1e-6, "l": device.l_um * 1e-6}


# ----------------------------------------------------------------------------
# Expressions
# ----------------------------------------------------------------------------

_OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
              ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def _evaluate(text, names, source):
    """Arithmetic with sqrt over known names; anything else is an error naming the file."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise MismatchError(f"{source}: '{text}' names {node.id}, which the library does not set")
            return names[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.USub):
            return -walk(node.operand)
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id == "sqrt"
                and len(node.args) == 1):
            return math.sqrt(walk(node.args[0]))
        raise MismatchError(f"{source}: cannot read '{text}'")
    try:
        return walk(ast.parse(text.replace("^", "**"), mode="eval"))
    except SyntaxError:
        raise MismatchError(f"{source}: cannot read '{text}'") from None


def _agauss(text, source):
    """(nominal, sigma, count) of agauss(nominal, abs_variation, sigma count)."""
    match = re.fullmatch(r"\s*agauss\((.*)\)\s*", text)
    if not match:
        raise MismatchError(f"{source}: '{text}' is not an agauss expression")
    parts, depth, current = [], 0, ""
    for character in match.group(1):
        if character == "," and depth == 0:
            parts.append(current.strip())
            current = ""
            continue
        depth += {"(": 1, ")": -1}.get(character, 0)
        current += character
    parts.append(current.strip())
    if len(parts) != 3:
        raise MismatchError(f"{source}: '{text}' does not have three arguments")
    return parts


# ----------------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------------

def section_files(corner_lib, section):
    """The files that a section of the corner library includes, in order."""
    corner_lib = Path(corner_lib)
    text = corner_lib.read_text()
    match = re.search(rf"^\s*\.LIB\s+{re.escape(section)}\s*$(.*?)^\s*\.ENDL\s+{re.escape(section)}",
                      text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchError(f"{corner_lib}: no section {section}")
    files = [corner_lib.parent / name.strip("'\"")
             for name in re.findall(r"^\s*\.include\s+(\S+)", match.group(1), re.IGNORECASE | re.MULTILINE)]
    for path in files:
        if not path.is_file():
            raise MismatchError(f"{corner_lib}: section {section} includes {path}, which is missing")
    return files


def _params(text):
    values = {}
    for name, value in re.findall(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)", text, re.IGNORECASE | re.MULTILINE):
        values[name] = value
    return values


def _instance_expressions(text, model, source):
    """The agauss expression of each parameter on every instance line of the model's subcircuit."""
    match = re.search(rf"^\.subckt\s+{re.escape(model)}\b(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MismatchError(f"{source}: no subcircuit {model}")
    found = {parameter: set() for parameter in PARAMETERS}
    for parameter, expression in re.findall(r"\+\s*(delvto|factuo|w|l)\s*=\s*'([^']*)'", match.group(1)):
        found[parameter].add(expression.strip())
    expressions = {}
    for parameter in PARAMETERS:
        if not found[parameter]:
            raise MismatchError(f"{source}: {model} has no agauss expression for {parameter}")
        if len(found[parameter]) > 1:
            raise MismatchError(f"{source}: {model} gives {parameter} {len(found[parameter])} different "
                                f"expressions")
        expressions[parameter] = found[parameter].pop()
    return expressions


def read_mismatch(corner_lib, section="mos_tt_mismatch", models=("sg13_lv_nmos", "sg13_lv_pmos")):
    """Sigma laws of each device type, read from the files that the section includes."""
    files = section_files(corner_lib, section)
    params, texts = {}, {}
    for path in files:
        text = path.read_text()
        texts[path] = text
        for name, value in _params(text).items():
            try:
                params[name] = float(value)
            except ValueError:
                continue
    laws = {}
    for model in models:
        holders = [path for path, text in texts.items()
                   if re.search(rf"^\.subckt\s+{re.escape(model)}\b", text, re.IGNORECASE | re.MULTILINE)]
        if not holders:
            raise MismatchError(f"{corner_lib}: no file of section {section} defines {model}")
        source = str(holders[0])
        raw = _instance_expressions(texts[holders[0]], model, source)
        expressions = {}
        for parameter, text in raw.items():
            centre, sigma, count = _agauss(text, source)
            count = count.replace("(mm_ok != 1 ? 0 : 1)", "1")
            expressions[parameter] = f"({sigma}) / ({count})"
            # The steps start from the instance's own value, so any other centre is refused.
            if centre.replace(" ", "") != CENTRES[parameter]:
                raise MismatchError(f"{source}: {model} draws {parameter} around {centre}, not {CENTRES[parameter]}")
            for name in re.findall(r"(?<![\w.])[A-Za-z_]\w*", sigma):
                if name not in ("sqrt", "m", "l", "w") and name not in params:
                    raise MismatchError(f"{source}: {model} {parameter} sigma names {name}, which no file of "
                                        f"section {section} sets to a number ({', '.join(map(str, files))})")
        laws[model] = Law(model, expressions, params, source)
    return laws

# ============================================================================
# kit.py : process kit paths, corners and cell netlists
# ============================================================================

import os
import re
from dataclasses import dataclass
from pathlib import Path

KIT_NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    reference: str


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.20,  25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "mos_ss", 1.08, 125.0, "slow_1p08V_125C"),
    "ff": Corner("ff", "mos_ff", 1.32, -40.0, "fast_1p32V_m40C"),
}


def corner(name):
    if name not in CORNERS:
        raise KitError(f"unknown corner '{name}': known corners are {', '.join(CORNERS)}")
    return CORNERS[name]


# ----------------------------------------------------------------------------
# Cell netlists
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w_um: float
    l_um: float
    multiplier: float = 1.0

    @property
    def polarity(self):
        if self.model.endswith("nmos"):
            return "nmos"
        if self.model.endswith("pmos"):
            return "pmos"
        raise KitError(f"device {self.name} has model {self.model}, neither NMOS nor PMOS")


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    text: str


def _si_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise KitError(f"cannot read the value '{text}'")
    scale = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3, "f": 1e-15}
    unit = match.group(2).lower()
    if unit not in scale:
        raise KitError(f"cannot read the unit of '{text}'")
    return float(match.group(1)) * scale[unit]


def parse_subckt(text, cell, source="netlist"):
    lines = text.splitlines()
    start = None
    for number, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = number
            break
    if start is None:
        raise KitError(f"cell {cell} is not in {source}")

    ports = tuple(lines[start].split()[2:])
    devices = []
    body = [lines[start]]
    for line in lines[start + 1:]:
        body.append(line)
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        if not fields[0].upper().startswith("X") or len(fields) < 6:
            raise KitError(f"unexpected line in {cell} of {source}: {line.strip()}")
        params = dict(item.split("=", 1) for item in fields[6:] if "=" in item)
        devices.append(Device(
            name=fields[0], drain=fields[1], gate=fields[2], source=fields[3],
            bulk=fields[4], model=fields[5],
            w_um=_si_value(params["w"]) * 1e6, l_um=_si_value(params["l"]) * 1e6,
            multiplier=_si_value(params.get("m", "1"))))
    else:
        raise KitError(f"cell {cell} in {source} has no .ends")
    if not devices:
        raise KitError(f"cell {cell} in {source} has no transistors")
    return Subckt(cell, ports, tuple(devices), "\n".join(body) + "\n")


# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

class Kit:
    def __init__(self, name=KIT_NAME, pdk_root=None):
        if name != KIT_NAME:
            raise KitError(f"unknown kit '{name}': snowdrift-derate supports only {KIT_NAME}")
        pdk_root = pdk_root or os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; it must hold the ihp-sg13g2 kit")
        self.name = name
        self.root = Path(pdk_root) / name
        if not self.root.is_dir():
            raise KitError(f"kit {name} not found under PDK_ROOT ({pdk_root})")
        self.models = self.root / "libs.tech/ngspice/models"
        self.osdi = self.root / "libs.tech/ngspice/osdi"
        self.corner_lib = self.models / "cornerMOSlv.lib"
        self.cell_netlist = self.root / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
        self.lef = self.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
        self.versions = self.root / "versions.txt"
        for path in (self.corner_lib, self.cell_netlist, self.osdi / "psp103.osdi"):
            if not path.is_file():
                raise KitError(f"kit file missing: {path}")
        self._subckts = {}

    def liberty(self, corner_name):
        tag = corner(corner_name).reference
        return self.root / f"libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{tag}.lib"

    def versions_text(self):
        return self.versions.read_text() if self.versions.is_file() else ""

    def spiceinit(self):
        return (
            f"set num_threads=1\n"
            f"setcs sourcepath = ( $sourcepath {self.models} {self.cell_netlist.parent} )\n"
            f"osdi '{self.osdi / 'psp103.osdi'}'\n"
            f"osdi '{self.osdi / 'psp103_nqs.osdi'}'\n")

    def corner_library(self, corner_lib=None):
        # Decks run in worker folders, so a relative path is made absolute here.
        return Path(corner_lib or self.corner_lib).resolve()

    def sections(self, corner_lib=None):
        path = self.corner_library(corner_lib)
        if not path.is_file():
            raise KitError(f"corner library not found: {path}")
        return [m.group(1) for m in re.finditer(r"^\s*\.LIB\s+(\S+)", path.read_text(),
                                                 re.IGNORECASE | re.MULTILINE)]

    def subckt(self, cell):
        if cell not in self._subckts:
            self._subckts[cell] = parse_subckt(
                self.cell_netlist.read_text(), cell, self.cell_netlist.name)
        return self._subckts[cell]

    def area(self, cell):
        text = self.lef.read_text()
        match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)",
                          text, re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"cell {cell} has no SIZE in {self.lef.name}")
        return round(float(match.group(2)) * float(match.group(3)), 6)

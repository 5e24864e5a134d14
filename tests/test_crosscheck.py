# ============================================================================
# test_crosscheck.py : pin capacitance against a second simulation
# ============================================================================

import re
import subprocess

import pytest

from derate.cells.arcs import arcs_of
from derate.cells.kit import corner
from derate.cells.nldm import pin_cap_deck

TT = corner("tt")


# ----------------------------------------------------------------------------
# Pin capacitance against a current-source charge run
# ----------------------------------------------------------------------------

# The gate leaks tens of nA through PSP's gate current, so the input is held near
# ground by 1 Gohm before the current starts, and the charge is taken from there.

CURRENT_DECK = """* input charge of {cell} pin {pin} by a constant current
.lib '{corner_lib}' mos_tt
.include '{cells}'
.temp 25
.option reltol=1e-4
vdd vdd 0 1.2
vss vss 0 0
iin 0 {pin_node} pwl(0 0 10p {current})
rleak {pin_node} 0 1e9
dclamp {pin_node} vdd dlim
.model dlim d(is=1e-15)
{sides}
xdut {ports} {cell}
cload y 0 {load}p
.control
tran 1p {stop}p 0 1p
meas tran start find v({pin_node}) at=1p
meas tran full when v({pin_node})=1.199 rise=1
echo @@point
print start full
echo @@end
quit 0
.endc
.end
"""


def current_charge(kit, tmp_path, arc, load_pf, current_a=2e-6):
    subckt = kit.subckt(arc.cell)
    sides = "\n".join(f"vs_{name.lower()} {name.lower()} 0 {1.2 * level}" for name, level in arc.side)
    text = CURRENT_DECK.format(cell=arc.cell, pin=arc.pin, pin_node=arc.pin.lower(),
                               corner_lib=kit.corner_lib, cells=kit.cell_netlist, current=current_a,
                               sides=sides, ports=" ".join(p.lower() for p in subckt.ports),
                               load=load_pf, stop=20000)
    (tmp_path / ".spiceinit").write_text(kit.spiceinit())
    (tmp_path / "charge.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "charge.sp"], cwd=tmp_path, capture_output=True, text=True)
    printed = dict(re.findall(r"^\s*\S*?(start|full)\s*=\s*(\S+)\s*$",
                              result.stdout.split("@@point")[-1].split("@@end")[0], re.MULTILINE))
    assert set(printed) == {"start", "full"}, result.stdout[-2000:]
    return current_a * float(printed["full"]) / (1.199 - float(printed["start"])) * 1e12


def test_pin_capacitance_against_current_charge(kit, runner, tmp_path):
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    deck = pin_cap_deck(kit, TT, arc, 0.152141, 0.0115245, 0.3)
    rows = runner.run([deck])[0]
    deck_rise = abs(rows[0]["charge_rise"]) / TT.vdd * 1e12

    second = current_charge(kit, tmp_path, arc, 0.0115245)
    assert deck_rise == pytest.approx(second, rel=0.10)
    assert 1.0e-3 < second < 1.0e-2

# ============================================================================
# test_crosscheck.py : slope cross-check and pin capacitance second runs
# ============================================================================

import re
import subprocess

import pytest

from derate import sensitivity
from derate.arcs import arcs_of
from derate.kit import corner
from derate.nldm import pin_cap_deck
from derate.sensitivity import TABLES, slope_crosscheck

TT = corner("tt")
SPREAD = {"threshold_span_v": 0.08}


def lut_row(offset_mv, base, slope_ns_per_v):
    row = {"transition_ns": 0.2, "load_pf": 0.02, "offset_mv": offset_mv, "length_scale": 1.0}
    for number, name in enumerate(TABLES):
        row[f"{name}_ns"] = base[number] + slope_ns_per_v[number] * offset_mv * 1e-3
    return row


# ----------------------------------------------------------------------------
# Slope arithmetic
# ----------------------------------------------------------------------------

def test_slope_crosscheck_hand_calculation(kit, monkeypatch):
    base = (0.150, 0.180, 0.110, 0.130)
    slopes = (0.300, 0.360, 0.030, 0.150)
    rows = [lut_row(offset, base, slopes) for offset in (-40.0, 0.0, 40.0)]
    rows.append({**lut_row(40.0, base, slopes), "length_scale": 0.9230769})

    gate = [0.297, 0.360, 0.031, 0.150]

    def direct(kit, cell, pin, side, corner_name, transition, load, offsets, workdir):
        assert offsets == pytest.approx([-0.04, 0.04])
        return [{name: base[n] + gate[n] * offset for n, name in enumerate(TABLES)} for offset in offsets]

    monkeypatch.setattr(sensitivity, "gate_source_delays", direct)
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    report, step = slope_crosscheck(kit, TT, arc, rows, 0.2, 0.02, SPREAD, "unused")

    assert step == pytest.approx(40.0)
    by_table = {row["table"]: row for row in report}
    assert by_table["cell_rise"]["lut_ns_per_v"] == pytest.approx(0.300)
    assert by_table["cell_rise"]["gate_source_ns_per_v"] == pytest.approx(0.297)
    assert by_table["cell_rise"]["difference_pct"] == pytest.approx(100 * 0.003 / 0.297)
    assert by_table["rise_transition"]["difference_pct"] == pytest.approx(100 * -0.001 / 0.031)
    assert by_table["cell_fall"]["difference_pct"] == pytest.approx(0.0, abs=1e-9)
    low = 100 * ((base[0] - 0.012) - (base[0] - 0.01188)) / (base[0] - 0.01188)
    high = 100 * ((base[0] + 0.012) - (base[0] + 0.01188)) / (base[0] + 0.01188)
    assert abs(low) > abs(high)
    assert by_table["cell_rise"]["value_difference_pct"] == pytest.approx(low)


def test_slope_crosscheck_needs_both_points(kit):
    rows = [lut_row(offset, (0.1,) * 4, (0.2,) * 4) for offset in (0.0, 40.0)]
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    with pytest.raises(ValueError, match="no points"):
        slope_crosscheck(kit, TT, arc, rows, 0.2, 0.02, SPREAD, "unused")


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
                              result.stdout.split("@@point")[-1], re.MULTILINE))
    assert set(printed) == {"start", "full"}, result.stdout[-2000:]
    return current_a * float(printed["full"]) / (1.199 - float(printed["start"])) * 1e12


def test_pin_capacitance_against_current_charge(kit, runner, tmp_path):
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    deck = pin_cap_deck(kit, TT, arc, 0.152141, 0.0115245, 0.3)
    rows = runner.run([deck])[0]
    ramp_rise = abs(rows[0]["charge_rise"]) / TT.vdd * 1e12

    second = current_charge(kit, tmp_path, arc, 0.0115245)
    assert ramp_rise == pytest.approx(second, rel=0.10)
    assert 1.0e-3 < second < 1.0e-2


@pytest.mark.parametrize("gate_low, gate_high, expected", [
    (0.1000, 0.2010, 100 * (0.2 - 0.201) / 0.201),
    (0.1020, 0.2000, 100 * (0.1 - 0.102) / 0.102),
])
def test_value_difference_takes_the_larger_side(kit, monkeypatch, gate_low, gate_high, expected):
    rows = [lut_row(offset, (0.15,) * 4, (1.25,) * 4) for offset in (-40.0, 40.0)]

    def direct(*arguments):
        return [{name: gate_low for name in TABLES}, {name: gate_high for name in TABLES}]

    monkeypatch.setattr(sensitivity, "gate_source_delays", direct)
    arc = arcs_of("sg13g2_nand2_1", "Y", "!(A*B)", ("A", "B"))[0]
    report, _ = slope_crosscheck(kit, TT, arc, rows, 0.2, 0.02, SPREAD, "unused")
    assert report[0]["value_difference_pct"] == pytest.approx(expected)

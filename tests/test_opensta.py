# ============================================================================
# test_opensta.py : OpenSTA reads the LVF sigma of the sample library
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

LIBRARY = Path("lib/sg13g2_derate_sample_tt.lib")
NETLIST = Path("tests/cases/two_stage.v")

SETUP = """\
read_liberty {library}
read_verilog {netlist}
link_design two_stage
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports {{a b}}]
set_output_delay 0 -clock vclk [get_ports y]
set_input_transition 0.05 [get_ports {{a b}}]
set_load 0.01 [get_ports y]
report_dcalc -from u1/A -to u1/Y -digits 6
report_dcalc -from u2/A -to u2/Y -digits 6
"""

SCRIPT = "{pocv}\n" + SETUP + "report_checks -path_delay max -fall_from [get_ports a] -digits 6 -format end\n"


def run_sta(tmp_path, pocv):
    if shutil.which("sta") is None:
        pytest.fail("sta is not on the PATH")
    script = tmp_path / ("pocv.tcl" if pocv else "plain.tcl")
    script.write_text(SCRIPT.format(pocv="sta::set_pocv_mode normal" if pocv else "",
                                    library=LIBRARY.resolve(), netlist=NETLIST.resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert "Warning" not in result.stdout + result.stderr
    return result.stdout


def arrival(text):
    return float(re.search(r"^y \(output\)\s+\S+\s+(\S+)", text, re.MULTILINE).group(1))


def test_two_stage_path_carries_the_lvf_sigma(tmp_path):
    pocv = run_sta(tmp_path, pocv=True)
    plain = run_sta(tmp_path, pocv=False)
    # a falls, so u1 rises and u2 falls
    figures = arc_figures(pocv)
    first, second = (figures[("sg13g2_inv_8", "A v -> Y ^")]["late"],
                     figures[("sg13g2_nand2_1", "A ^ -> Y v")]["late"])
    assert first > 0 and second > 0

    # OpenSTA reports the mean plus its quantile (3) times the stage sigmas added in quadrature.
    added = arrival(pocv) - arrival(plain)
    assert added > 0
    assert added == pytest.approx(3.0 * math.hypot(first, second), rel=0.01)


DERATED = "sta::set_pocv_mode normal\nsta::set_pocv_quantile 3\n" + SETUP + """\
puts "@@plain"
report_checks -path_delay max -fall_from [get_ports a] -digits 6 -format end
report_checks -path_delay min -fall_from [get_ports a] -digits 6 -format end
set_timing_derate -late -cell_delay 1.1 [get_cells u1]
set_timing_derate -late -cell_delay 1.2 [get_cells u2]
set_timing_derate -early -cell_delay 0.9 [get_cells u1]
set_timing_derate -early -cell_delay 0.8 [get_cells u2]
puts "@@derated"
report_checks -path_delay max -fall_from [get_ports a] -digits 6 -format end
report_checks -path_delay min -fall_from [get_ports a] -digits 6 -format end
"""


def arc_figures(text):
    """Delay and early and late delay sigma of each cell and arc that report_dcalc prints."""
    figures, cell, arc = {}, None, None
    for line in text.splitlines():
        if line.startswith("Cell: "):
            cell = line.split()[1]
        elif re.fullmatch(r"A [v^] -> Y [v^]", line.strip()):
            arc = line.strip()
        elif match := re.match(r"^Delay( sigma\((early|late)\))? = (\S+)$", line):
            figures.setdefault((cell, arc), {})[match.group(2) or "mean"] = float(match.group(3))
    return figures


def test_pocv_mode_multiplies_the_mean_and_the_sigma_of_a_derated_stage_alike(tmp_path):
    # OpenSTA's rule, on which the POCV tables rest: each stage's mean and sigma are both
    # multiplied by its own derate, and the sigmas are added in quadrature. Unequal derates
    # on the two stages tell this apart from a derate of the path's quantile as a whole.
    if shutil.which("sta") is None:
        pytest.fail("sta is not on the PATH")
    script = tmp_path / "derated.tcl"
    script.write_text(DERATED.format(library=LIBRARY.resolve(), netlist=NETLIST.resolve()))
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0 and "Warning" not in result.stdout + result.stderr, result.stderr
    dcalc, plain = result.stdout.split("@@plain")
    plain, derated = plain.split("@@derated")
    ends = lambda text: [float(value) for value in re.findall(r"^y \(output\)\s+\S+\s+(\S+)", text, re.MULTILINE)]

    # a falls, so u1 rises and u2 falls
    figures = arc_figures(dcalc)
    first, second = figures[("sg13g2_inv_8", "A v -> Y ^")], figures[("sg13g2_nand2_1", "A ^ -> Y v")]
    mean = first["mean"] + second["mean"]
    late = 1.1 * first["mean"] + 1.2 * second["mean"] + 3 * math.hypot(1.1 * first["late"], 1.2 * second["late"])
    early = 0.9 * first["mean"] + 0.8 * second["mean"] - 3 * math.hypot(0.9 * first["early"], 0.8 * second["early"])

    # report_dcalc prints six digits, so the hand figures hold to a few units of 1e-6 ns
    assert ends(plain) == pytest.approx([mean + 3 * math.hypot(first["late"], second["late"]),
                                         mean - 3 * math.hypot(first["early"], second["early"])], abs=5e-6)
    assert ends(derated) == pytest.approx([late, early], abs=5e-6)
    # the other readings are far off: the sigma left underated, and the whole quantile scaled
    # by the mean derate
    underated = 1.1 * first["mean"] + 1.2 * second["mean"] + 3 * math.hypot(first["late"], second["late"])
    assert abs(ends(derated)[0] - underated) > 1e-4
    assert abs(ends(derated)[0] - 1.15 * ends(plain)[0]) > 1e-4

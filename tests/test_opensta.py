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

SCRIPT = """\
{pocv}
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
report_checks -path_delay max -fall_from [get_ports a] -digits 6 -format end
"""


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


def late_sigmas(text):
    """Late delay sigma of each cell and arc that report_dcalc prints, keyed by cell and arc line."""
    sigmas, cell, arc = {}, None, None
    for line in text.splitlines():
        if line.startswith("Cell: "):
            cell = line.split()[1]
        elif re.fullmatch(r"A [v^] -> Y [v^]", line.strip()):
            arc = line.strip()
        elif line.startswith("Delay sigma(late) = "):
            sigmas[(cell, arc)] = float(line.split("=")[1])
    return sigmas


def test_two_stage_path_carries_the_lvf_sigma(tmp_path):
    pocv = run_sta(tmp_path, pocv=True)
    plain = run_sta(tmp_path, pocv=False)
    # a falls, so u1 rises and u2 falls
    sigmas = late_sigmas(pocv)
    first, second = sigmas[("sg13g2_inv_8", "A v -> Y ^")], sigmas[("sg13g2_nand2_1", "A ^ -> Y v")]
    assert first > 0 and second > 0

    # OpenSTA reports the mean plus its quantile (3) times the stage sigmas added in quadrature.
    added = arrival(pocv) - arrival(plain)
    assert added > 0
    assert added == pytest.approx(3.0 * math.hypot(first, second), rel=0.01)

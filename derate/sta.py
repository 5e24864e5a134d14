# ============================================================================
# sta.py : one OpenSTA session from a list of Tcl lines
# ============================================================================

import subprocess
import tempfile
from pathlib import Path

STA_SECONDS  = 600
EDGE_OF_MARK = {"^": "rise", "v": "fall"}


def design_lines(liberty, netlist, top, sdc=None, script=None):
    """The session lines that read a library, link a netlist and read its constraints and a
    script where given, every file by its absolute path."""
    lines = [f"read_liberty {{{Path(liberty).resolve()}}}", f"read_verilog {{{Path(netlist).resolve()}}}",
             f"link_design {top}"]
    if sdc:
        lines.append(f"read_sdc {{{Path(sdc).resolve()}}}")
    if script:
        lines.append(f"source {{{Path(script).resolve()}}}")
    return lines


def run_sta(lines, label, error, sta="sta", folder=None):
    """Everything that the session printed. A missing tool, a time-out, an exit status other
    than 0 or any Warning or Error line raises error, its message led by label.

    The session runs in folder where one is given, so that its reports land there."""
    with tempfile.TemporaryDirectory(prefix="sta-") as scratch:
        script = Path(folder or scratch) / "session.tcl"
        script.write_text("\n".join([*lines, "exit"]) + "\n")
        try:
            result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                                    text=True, timeout=STA_SECONDS, cwd=folder)
        except FileNotFoundError:
            raise error(f"{label}: {sta} is not on the PATH") from None
        except subprocess.TimeoutExpired:
            raise error(f"{label}: OpenSTA took longer than {STA_SECONDS} s") from None
    text = result.stdout + result.stderr
    noise = [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]
    if result.returncode != 0 or noise:
        raise error(f"{label}: OpenSTA did not run clean: {noise[0] if noise else text[-300:]}")
    return text

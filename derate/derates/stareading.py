# ============================================================================
# stareading.py : OpenSTA's reading of a derate script
# ============================================================================

import re

from ..sta import design_lines, run_sta

READING_LIMIT = 1e-3


class ReadingError(ValueError):
    pass


def _session(netlist, liberty, sdc, script, instance, output, delay_type, sta):
    lines = design_lines(liberty, netlist.path, netlist.top, sdc, script)
    lines.append(f"report_checks -path_delay {delay_type} -through [get_pins {{{instance}/{output}}}] -digits 6")
    text = run_sta(lines, f"reading of {script or 'the netlist alone'}", ReadingError, sta)
    match = re.search(rf"^\s*(-?[\d.]+)\s+-?[\d.]+\s+[\^v]\s+{re.escape(instance)}/{re.escape(output)} \(",
                      text, re.MULTILINE)
    if not match:
        raise ReadingError(f"OpenSTA reported no {delay_type} path through {instance}/{output}")
    return float(match.group(1))


def opensta_reading(netlist, liberty, sdc, script, instance, output, late, early, sta="sta"):
    """An instance's incremental delay with the script against its delay without it times its derate."""
    rows, failures = [], []
    for kind, delay_type, derate in (("late", "max", late), ("early", "min", early)):
        plain = _session(netlist, liberty, sdc, None, instance, output, delay_type, sta)
        derated = _session(netlist, liberty, sdc, script, instance, output, delay_type, sta)
        expected = plain * derate
        error = abs(derated - expected) / expected if expected else float("inf")
        rows.append({"kind": kind, "path_delay": delay_type, "plain_ns": plain, "derated_ns": derated,
                     "derate": derate, "error": error})
        if error > READING_LIMIT:
            failures.append(f"{instance} {kind}: OpenSTA gives {derated:.6f} ns against {plain:.6f} ns "
                            f"times {derate:.6f}")
    return {"instance": instance, "rows": rows, "failure": "; ".join(failures) or None}

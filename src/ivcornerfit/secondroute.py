# ----------------------------------------------------------------------------
# secondroute.py    fitted figures against a second route
# ----------------------------------------------------------------------------

import re

# share within which theta must meet the width ratio; the pull-up and
# pull-down ratios of clkinvkapwr_4 differ by 12 %, so a swap fails
THETA_TOLERANCE = 0.05

DEVICE = re.compile(r"^X\S+\s+(?:\S+\s+){4}(sky130_fd_pr__\S+)\s+.*\bw=([0-9.eE+-]+)u\b",
                    re.IGNORECASE)


class SecondRouteError(RuntimeError):
    pass


def device_widths(subcircuit):
    """Total pfet and nfet width of a subcircuit, in the netlist's units."""
    pfet = nfet = 0.0
    for line in subcircuit.splitlines():
        match = DEVICE.match(line.strip())
        if match is None:
            continue
        width = float(match[2])
        if "pfet" in match[1]:
            pfet += width
        elif "nfet" in match[1]:
            nfet += width
    if pfet <= 0 or nfet <= 0:
        raise SecondRouteError("subcircuit has no pfet or no nfet width")
    return pfet, nfet


def theta_rows(fits, subcircuits, reference):
    """theta of each edge against the ratio of pull-up (rising) or pull-down
    (falling) width to the reference inverter's."""
    if reference not in subcircuits:
        raise SecondRouteError(f"no subcircuit for the reference {reference}")
    pfet_ref, nfet_ref = device_widths(subcircuits[reference])
    rows = []
    for cell, fit in fits.items():
        if cell == reference:
            continue
        if cell not in subcircuits:
            raise SecondRouteError(f"no subcircuit for {cell}")
        pfet, nfet = device_widths(subcircuits[cell])
        stages = fit["arcs"][0]["stages"]
        for edge, ratio in (("rise", pfet / pfet_ref), ("fall", nfet / nfet_ref)):
            if edge not in stages:
                raise SecondRouteError(f"{cell}: fit has no {edge} stage")
            theta = stages[edge]["theta"]
            error = theta / ratio - 1
            rows.append({"cell": cell, "edge": edge, "theta": theta, "width_ratio": ratio,
                         "error": error, "passed": abs(error) <= THETA_TOLERANCE})
    if not rows:
        raise SecondRouteError("no cell besides the reference to compare")
    return rows

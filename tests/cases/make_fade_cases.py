#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_fade_cases.py    recorded fits of the corner study that did not stand
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_fade_cases.py STUDY OUTPUT
# STUDY is the build/corners folder of a `make corners` run of the choosing
# and judging sets of commit f176dc2, whose builds share one run cache. For
# each cell, corner and arm of CASES, the case holds every training fit of
# the arc that did not stand there, so that each fit runs again without
# ngspice:
#   - with a prior that was dropped, the prior's fit at its first sample
#     (sampler.initial_points), its runs read through the cache;
#   - the fit that left the cell out, with the training points and results
#     that its fit record keeps.
# It also holds what fit_arc needs beside the runs: the grid, C_G, the
# reference inverter's stage parameters at the corner (none for the
# reference itself), the stage depth, and the validation corner's fit
# record as prior.read uses it. A prior dropped past its first sample has no
# recorded runs for the fit that dropped it, so the case names that fit in
# unrecorded and holds only the fit that left the cell out.

import json
import sys
from pathlib import Path

# the package sets numpy's threads and kernels, so it loads first
import ivcornerfit  # noqa: F401
import numpy as np

from ivcornerfit import cells, flow, kit, reproduce, sampler
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, Point
from ivcornerfit.spice import Cache

ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

# the stops of the default arm (prior-20) that the convergence repair names,
# and the reference inverter that missed one training point
CASES = [("ss_n40C_1v50", "prior-20", ISOBUF), ("fs_n40C_1v70", "prior-20", ISOBUF),
         ("ss_100C_1v40", "prior-20", ISOBUF), ("fs_n40C_1v70", "prior-20", INPUTISO),
         ("fs_125C_1v50", "prior-20", flow.REFERENCE_CELL)]

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def measured(build, cell, arc, corner_name, nodes, slews, loads):
    bench = ArcBench(cell, arc, Corner.parse(corner_name), kit.conventions(),
                     kit.subcircuit(cell.name), Path(build) / "runs" / "fade_case",
                     Cache(Path(build) / "cache"), loads[-1])
    try:
        results = bench.measure([Point(slews[i], loads[j]) for i, j in nodes])
    finally:
        bench.close()
    return [{kind: result[kind] for kind in TABLES} for result in results]


def case(study, corner_name, arm, cell_name):
    build = Path(study) / corner_name / arm
    fit = json.loads(flow.Paths(build, corner_name, cell_name).fit.read_text())
    failure = fit.get("fit_failed")
    if failure is None:
        sys.exit(f"{cell_name} at {corner_name} ({arm}): the fit stood, so there is no case")
    cell = cells.load()[cell_name]
    arc = next(item for item in cell.arcs
               if f"{item.related_pin}->{item.output_pin}" == failure["arc"])
    slews = np.array(fit["grid"]["slews_ns"])
    loads = np.array(fit["grid"]["loads_pf"])
    rails = {pin.name for pin in cell.pg_pins}
    attempts = []

    reason = failure.get("prior_reason") or ""
    unrecorded = None
    if reason.startswith("dropped at ") and int(reason.split()[2]) != sampler.PRIOR_INITIAL_POINTS:
        unrecorded = f"the fit with the prior, {reason}"
    elif reason.startswith("dropped at "):
        nodes = sampler.initial_points(slews, loads, count=int(reason.split()[2]))
        attempts.append({"prior": True, "study_reason": reason.split(": ", 1)[1],
                         "points": [[float(slews[i]), float(loads[j])] for i, j in nodes],
                         "results": measured(build, cell, arc, corner_name, nodes, slews, loads)})
    attempts.append({"prior": False, "study_reason": failure["reason"],
                     "points": failure["training_points"],
                     "results": [{kind: result[kind] for kind in TABLES}
                                 for result in failure["training_results"]]})

    reference = None
    if cell_name != flow.REFERENCE_CELL:
        reference_fit = json.loads(flow.Paths(build, corner_name, flow.REFERENCE_CELL)
                                   .fit.read_text())
        reference = reference_fit["arcs"][0]["stages"]
    prior = None
    if fit.get("prior"):
        prior = reproduce.prior_fit(json.loads(Path(fit["prior"]["record"]).read_text()))
    return {"cell": cell_name, "corner": corner_name, "arm": arm, "arc": failure["arc"],
            "stage_depth": kit.stage_depth(kit.subcircuit(cell_name), arc.related_pin,
                                           arc.output_pin, rails),
            "grid": fit["grid"], "c_g_pf": fit["c_g_pf"], "reference_stages": reference,
            "prior": prior, "attempts": attempts, "unrecorded": unrecorded}


study, output = sys.argv[1:3]
record = {"generator": "tests/cases/make_fade_cases.py", "commit": "f176dc2",
          "cases": [case(study, *entry) for entry in CASES]}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

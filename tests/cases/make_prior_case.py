#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_prior_case.py    validation-corner fit and new-corner node runs
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_prior_case.py BUILD CORNER OUTPUT
# Writes the validation corner's fit record of clkinvkapwr_1 from BUILD, as
# the prior, and the direct runs of its A->Y arc at every kit node at CORNER,
# read through the run cache of BUILD (a node not in the cache is simulated).

import json
import sys
from pathlib import Path

# the package sets numpy's threads and kernels, so it loads first
import ivcornerfit  # noqa: F401
import numpy as np

from ivcornerfit import cells, flow, kit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, Point
from ivcornerfit.spice import Cache

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"

build, corner_name, output = sys.argv[1:4]
prior = json.loads(flow.Paths(build, "tt_025C_1v80", CELL).fit.read_text())
for arc in prior["arcs"]:
    arc.pop("tables")

cell = cells.load()[CELL]
slews, loads = (np.array(values) for values in kit.index_grid(CELL))
bench = ArcBench(cell, cell.arcs[0], Corner.parse(corner_name), kit.conventions(),
                 kit.subcircuit(CELL), Path(build) / "runs" / "prior_case", Cache(Path(build) / "cache"),
                 loads[-1])
nodes = [[i, j] for i in range(len(slews)) for j in range(len(loads))]
try:
    results = bench.measure([Point(slews[i], loads[j]) for i, j in nodes])
finally:
    bench.close()

record = {"generator": "tests/cases/make_prior_case.py", "corner": corner_name, "prior": prior,
          "grid": {"slews_ns": slews.tolist(), "loads_pf": loads.tolist()},
          "nodes": nodes, "results": [{kind: result[kind] for kind in
                                       ("cell_rise", "cell_fall", "rise_transition",
                                        "fall_transition")} for result in results]}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

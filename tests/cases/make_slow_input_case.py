#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_slow_input_case.py    nodes and off-node runs for the slow-input form
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_slow_input_case.py BUILD CORNER OUTPUT
# Runs clkinvkapwr_1 and both arcs of inputiso1p_1 at the 49 kit nodes and at
# the holdout's two off-node points in each kit cell, through the build's run
# cache, and writes them with the reference's C_G from the build's fit. The
# build must hold the reference inverter's fit at the corner (make lib with
# PRIOR=none is enough).

import json
import sys
from pathlib import Path

# the package sets numpy's threads and kernels, so it loads first
import ivcornerfit  # noqa: F401
import numpy as np

from ivcornerfit import flow, holdout, kit, sampler
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, Point
from ivcornerfit.spice import Cache

CELLS = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1", "sky130_fd_sc_hd__lpflow_inputiso1p_1")
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

build, corner_name, output = sys.argv[1:4]
corner = Corner.parse(corner_name)
reference = flow.read_json(flow.Paths(build, corner_name, flow.REFERENCE_CELL).fit,
                           "reference inverter fit")
arcs = []
for cell_name in CELLS:
    cell = flow.lookup(cell_name)
    paths = flow.Paths(build, corner_name, cell_name)
    subcircuit = kit.subcircuit(cell_name)
    slews, loads = (np.array(values) for values in kit.index_grid(cell_name))
    rails = {pin.name for pin in cell.pg_pins}
    nodes = [[float(slew), float(load)] for slew in slews for load in loads]

    # the holdout's off-node points, placed on the kit grid alone
    off_node = [[slew, load] for _, slew, load
                in holdout.holdout_points(slews, loads, {(i, j) for i in range(len(slews))
                                                         for j in range(len(loads))},
                                          slews, loads)]
    for arc in cell.arcs:
        bench = ArcBench(cell, arc, corner, kit.conventions(), subcircuit,
                         paths.runs / f"slow_input_{arc.related_pin}", Cache(paths.cache),
                         loads[-1], None)
        try:
            results = bench.measure([Point(slew, load) for slew, load in nodes + off_node])
        finally:
            bench.close()
        print(f"{cell_name} {arc.related_pin}: {bench.simulated} of "
              f"{len(nodes) + len(off_node)} points simulated, the rest read from the cache")
        figures = [{kind: result[kind] for kind in KINDS} for result in results]
        arcs.append({"cell": cell_name, "related_pin": arc.related_pin,
                     "output_pin": arc.output_pin,
                     "stage_depth": kit.stage_depth(subcircuit, arc.related_pin,
                                                    arc.output_pin, rails),
                     "netlist_sha256": flow.netlist_digest(subcircuit),
                     "grid": {"slews_ns": slews.tolist(), "loads_pf": loads.tolist()},
                     "nodes": nodes, "results": figures[:len(nodes)],
                     "off_node": off_node, "off_node_results": figures[len(nodes):]})

record = {"generator": "tests/cases/make_slow_input_case.py", "corner": corner_name,
          "c_g_pf": reference["c_g_pf"],
          "training_limits": {"without_prior": sampler.MAX_POINTS,
                              "with_prior": sampler.PRIOR_POINTS},
          "prior": None, "arcs": arcs}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

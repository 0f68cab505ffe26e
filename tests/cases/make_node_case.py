#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_node_case.py    runs of one arc at every kit node
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_node_case.py BUILD CORNER CELL RELATED_PIN OUTPUT
# Runs the arc at each of the 49 nodes of the kit grid through the build's
# run cache, so after `make proof` every node is a cache hit, and writes the
# measured values with the arc's training counts and prior state. A prior is
# named by the sha256 of its entry's fit in the training case that
# make_reproduce_case.py writes from the same build.

import json
import sys
from pathlib import Path

# the package sets numpy's threads and kernels, so it loads first
import ivcornerfit  # noqa: F401
import numpy as np

from ivcornerfit import flow, kit, reproduce
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, Point
from ivcornerfit.spice import Cache

build, corner_name, cell_name, related_pin, output = sys.argv[1:6]
cell = flow.lookup(cell_name)
arc = next(arc for arc in cell.arcs if arc.related_pin == related_pin)
paths = flow.Paths(build, corner_name, cell_name)
subcircuit = kit.subcircuit(cell_name)
slews, loads = (np.array(values) for values in kit.index_grid(cell_name))
rails = {pin.name for pin in cell.pg_pins}
nodes = [[float(slew), float(load)] for slew in slews for load in loads]
bench = ArcBench(cell, arc, Corner.parse(corner_name), kit.conventions(), subcircuit,
                 paths.runs / f"nodes_{related_pin}", Cache(paths.cache), loads[-1], None)
try:
    results = bench.measure([Point(slew, load) for slew, load in nodes])
finally:
    bench.close()
print(f"{bench.simulated} of {len(nodes)} nodes simulated, the rest read from the cache")

fit = json.loads(paths.fit.read_text())
trained = next(record for record in fit["arcs"] if record["related_pin"] == related_pin)
prior = reproduce.recorded_prior(fit, build)
kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
record = {"generator": "tests/cases/make_node_case.py", "corner": corner_name, "cell": cell_name,
          "related_pin": arc.related_pin, "output_pin": arc.output_pin,
          "stage_depth": kit.stage_depth(subcircuit, arc.related_pin, arc.output_pin, rails),
          "netlist_sha256": fit["netlist_sha256"], "training_limits": fit["training_limits"],
          "prior": None if prior is None else {"sha256": reproduce.prior_digest(prior["fit"])},
          "prior_used": trained["prior_used"], "prior_reason": trained["prior_reason"],
          "grid": {"slews_ns": slews.tolist(), "loads_pf": loads.tolist()},
          "nodes": nodes,
          "results": [{kind: result[kind] for kind in kinds} for result in results]}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

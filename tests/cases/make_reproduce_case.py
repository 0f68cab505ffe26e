#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_reproduce_case.py    recorded training runs of every cell and arc
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_reproduce_case.py BUILD CORNER OUTPUT
# Writes the training points and measured values of every arc of every cell
# at one corner, from the fit records that `make lib` left under BUILD. At a
# new corner each cell also carries what characterise read as its prior: the
# fields of the validation corner's fit record that prior.read uses, and the
# corner, runs and reason that the fit record names. The case must refit to
# the build's own tables within the move limit, or nothing is written.

import json
import sys
from pathlib import Path

from ivcornerfit import flow, reproduce

build, corner, output = sys.argv[1:4]
record = {"generator": "tests/cases/make_reproduce_case.py", "corner": corner, "cells": {}}
built = {}
for path in sorted((Path(build) / "fit" / corner).glob("*.json")):
    fit = json.loads(path.read_text())
    if "fit_failed" in fit:
        sys.exit(f"{path}: the fit failed, so it has no training case")
    if fit["netlist"] != "kit":
        sys.exit(f"{path}: characterised from {fit['netlist']}, not the kit's netlist")
    record["cells"][fit["cell"]] = {
        "c_g_pf": fit["c_g_pf"], "grid": fit["grid"], "netlist_sha256": fit["netlist_sha256"],
        "training_limits": fit["training_limits"],
        "prior": reproduce.recorded_prior(fit, build),
        "arcs": [{"related_pin": arc["related_pin"], "output_pin": arc["output_pin"],
                  "stage_depth": arc["stage_depth"], "prior_used": arc["prior_used"],
                  "prior_reason": arc["prior_reason"],
                  "points": arc["training_points"],
                  "results": arc["training_results"]}
                 for arc in fit["arcs"]],
    }
    built[fit["cell"]] = {f"{arc['related_pin']}->{arc['output_pin']}":
                          {kind: flow.table_from(table) for kind, table in arc["tables"].items()}
                          for arc in fit["arcs"]}

# refit check
refitted, _, _ = reproduce.refit_case(record)
worst = reproduce.largest(reproduce.cell_moves(built, refitted))
print(f"refit against the build: {worst.share:.3g} of the limit at {worst.where}")
if worst.share > 1:
    sys.exit("the case does not refit to the build's tables")

Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_reproduce_case.py    recorded training runs of every cell and arc
# ----------------------------------------------------------------------------

# Usage: make_reproduce_case.py BUILD CORNER OUTPUT
# Writes the training points and measured values of every arc of every cell
# at one corner, from the fit records that `make lib` left under BUILD.

import json
import sys
from pathlib import Path

build, corner, output = sys.argv[1:4]
record = {"generator": "tests/cases/make_reproduce_case.py", "corner": corner, "cells": {}}
for path in sorted((Path(build) / "fit" / corner).glob("*.json")):
    fit = json.loads(path.read_text())
    if "fit_failed" in fit:
        sys.exit(f"{path}: the fit failed, so it has no training case")
    record["cells"][fit["cell"]] = {
        "c_g_pf": fit["c_g_pf"], "grid": fit["grid"],
        "arcs": [{"related_pin": arc["related_pin"], "output_pin": arc["output_pin"],
                  "stage_depth": arc["stage_depth"], "prior_used": arc["prior_used"],
                  "points": arc["training_points"],
                  "results": arc["training_results"]}
                 for arc in fit["arcs"]],
    }
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

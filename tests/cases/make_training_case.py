#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_training_case.py    training runs of a build as a test case
# ----------------------------------------------------------------------------

# Usage: make_training_case.py BUILD CORNER OUTPUT
# Writes the training points and measured values of every cell at one corner,
# taken from the fit records that `make lib` left under BUILD.

import json
import sys
from pathlib import Path

build, corner, output = sys.argv[1:4]
record = {"generator": "tests/cases/make_training_case.py", "corner": corner, "cells": {}}
for path in sorted((Path(build) / "fit" / corner).glob("*.json")):
    fit = json.loads(path.read_text())
    arc = fit["arcs"][0]
    record["cells"][fit["cell"]] = {
        "c_g_pf": fit["c_g_pf"], "grid": fit["grid"],
        "points": arc["training_points"], "results": arc["training_results"],
    }
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

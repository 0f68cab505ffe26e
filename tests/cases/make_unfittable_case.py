#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_unfittable_case.py    training record that cannot be fitted
# ----------------------------------------------------------------------------

# Usage: make_unfittable_case.py OUTPUT
# Copies clkinvkapwr_4's record from tt_025C_1v80_training.json and removes
# the number of its first cell_rise run, so the delay fit has a value that is
# not finite.

import json
import sys
from pathlib import Path

CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"

source = json.loads((Path(__file__).parent / "tt_025C_1v80_training.json").read_text())
cell = source["cells"][CELL]
cell["results"][0]["cell_rise"] = None
record = {"generator": "tests/cases/make_unfittable_case.py", "corner": source["corner"],
          "cells": {CELL: cell}}
Path(sys.argv[1]).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_hand_check_case.py    hand-check runs of a build as a test case
# ----------------------------------------------------------------------------

# Usage: make_hand_check_case.py BUILD CORNER OUTPUT
# Writes the fitted stage figures of the hand-check cells and the chain runs
# that `ivcornerfit hand-check` measured, taken from the records under BUILD.

import json
import sys
from pathlib import Path

build, corner, output = sys.argv[1:4]
check = json.loads((Path(build) / "handcheck" / f"{corner}.json").read_text())
cells = dict.fromkeys([check["reference"]["cell"], *check["path"]["cells"]])

fits = {}
for cell in cells:
    fit = json.loads((Path(build) / "fit" / corner / f"{cell}.json").read_text())
    arc = fit["arcs"][0]
    fits[cell] = {
        "cell": cell, "grid": fit["grid"], "pin_capacitance_pf": fit["pin_capacitance_pf"],
        "arcs": [{"stages": arc["stages"],
                  "figures": {kind: {name: figure[name]
                                     for name in ("intercept_ns", "slope_ns_per_pf", "slew_term",
                                                  "slew_term_names")}
                              for kind, figure in arc["figures"].items()}}],
    }

record = {
    "generator": "tests/cases/make_hand_check_case.py", "corner": corner, "fits": fits,
    "reference": {name: check["reference"][name] for name in ("cell", "measured", "output_edges")},
    "path": {name: check["path"][name] for name in ("cells", "load_pf", "measured", "edges", "pins")},
}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

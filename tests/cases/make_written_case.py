#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# make_written_case.py    figures a build writes, as a test case
# ----------------------------------------------------------------------------

# Usage: PYTHONPATH=src make_written_case.py BUILD CORNER OUTPUT
# Writes each cell's figures from the fit records under BUILD, with every
# table cut to its two fastest slews and three largest loads, and the
# resistor-driven run of each enable pin, the DC drive run of every arc and
# output edge and the input levels of every arc's transfer curve, served from
# BUILD's cache where the deck is unchanged.

import json
import sys
from pathlib import Path

from ivcornerfit import cells, kit, secondroute
from ivcornerfit.corner import Corner

build, corner, output = Path(sys.argv[1]), sys.argv[2], sys.argv[3]
table = cells.load()


def cut(record):
    return {"index_1": record["index_1"][:2], "index_2": record["index_2"][-3:],
            "values": [row[-3:] for row in record["values"][:2]]}


fits = {name: json.loads((build / "fit" / corner / f"{name}.json").read_text()) for name in table}
record = {"generator": "tests/cases/make_written_case.py", "corner": corner, "cells": {},
          "routes": {}, "drives": {}, "transfer": {}}
for name, fit in fits.items():
    record["cells"][name] = {
        "area_um2": fit["area_um2"], "pin_capacitance_pf": fit["pin_capacitance_pf"],
        "max_capacitance_pf": fit["max_capacitance_pf"],
        "max_transition_ns": fit["max_transition_ns"],
        "arcs": [{"related_pin": arc["related_pin"], "stages": arc["stages"],
                  "tables": {kind: cut(tables) for kind, tables in arc["tables"].items()},
                  "figures": {kind: {name: figure[name]
                                     for name in ("slew_term", "slew_term_names")}
                              for kind, figure in arc["figures"].items()}}
                 for arc in fit["arcs"]],
    }

routes = secondroute.resistor_routes(fits, table, Corner.parse(corner), kit.conventions(),
                                     build / "runs" / corner, build / "cache")
for (name, pin), route in routes.items():
    record["routes"].setdefault(name, {})[pin] = route

drives, levels = secondroute.dc_runs(list(fits), list(fits), table, Corner.parse(corner),
                                     kit.conventions(), build / "runs" / corner, build / "cache")
for (name, pin, edge), drive in drives.items():
    record["drives"].setdefault(name, {}).setdefault(pin, {})[edge] = drive
for (name, pin), found in levels.items():
    record["transfer"].setdefault(name, {})[pin] = {str(share): volts
                                                    for share, volts in found.items()}
Path(output).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

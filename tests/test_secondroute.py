# ----------------------------------------------------------------------------
# test_secondroute.py    theta against the width ratio
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from ivcornerfit import kit, secondroute, stagefit

CASES = Path(__file__).parent / "cases"
PREFIX = "sky130_fd_sc_hd__lpflow_clkinvkapwr_"
REFERENCE = PREFIX + "1"
CELLS = [PREFIX + "1", PREFIX + "4", PREFIX + "16"]


def subcircuits():
    return {cell: kit.subcircuit(cell) for cell in CELLS}


def fit_record(rise, fall):
    return {"arcs": [{"stages": {"rise": {"theta": rise}, "fall": {"theta": fall}}}]}


def widths_ratio(cell):
    pfet, nfet = secondroute.device_widths(kit.subcircuit(cell))
    pfet_ref, nfet_ref = secondroute.device_widths(kit.subcircuit(REFERENCE))
    return pfet / pfet_ref, nfet / nfet_ref


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def test_width_ratios_of_the_family():
    assert widths_ratio(PREFIX + "4") == pytest.approx((6.0 / 1.68, 4.0))
    assert widths_ratio(PREFIX + "16") == pytest.approx((24.0 / 1.68, 16.0))


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_tolerance_edges(share, passed):
    rise, fall = widths_ratio(PREFIX + "4")
    rows = secondroute.theta_rows({REFERENCE: {}, PREFIX + "4": fit_record(rise * (1 + share), fall)},
                                  subcircuits(), REFERENCE)
    assert [row["passed"] for row in rows] == [passed, True]


def test_factor_of_two_and_swapped_edges_fail():
    rise, fall = widths_ratio(PREFIX + "4")
    doubled = secondroute.theta_rows({PREFIX + "4": fit_record(2 * rise, fall)}, subcircuits(), REFERENCE)
    swapped = secondroute.theta_rows({PREFIX + "4": fit_record(fall, rise)}, subcircuits(), REFERENCE)
    assert not doubled[0]["passed"]
    assert not any(row["passed"] for row in swapped)


def test_missing_input_fails():
    with pytest.raises(secondroute.SecondRouteError):
        secondroute.theta_rows({PREFIX + "4": fit_record(1, 1)}, {REFERENCE: kit.subcircuit(REFERENCE)},
                               REFERENCE)
    with pytest.raises(secondroute.SecondRouteError):
        secondroute.theta_rows({PREFIX + "4": {"arcs": [{"stages": {"rise": {"theta": 1}}}]}},
                               subcircuits(), REFERENCE)
    with pytest.raises(secondroute.SecondRouteError):
        secondroute.device_widths("* empty\n")


# ----------------------------------------------------------------------------
# Fit of measured training runs
# ----------------------------------------------------------------------------

def test_theta_per_edge_against_width_ratio():
    case = json.loads((CASES / "tt_025C_1v80_training.json").read_text())
    fits, reference = {}, None
    for cell in CELLS:
        data = case["cells"][cell]
        grid = data["grid"]
        _, stages = stagefit.fit_arc(data["points"], data["results"], np.array(grid["slews_ns"]),
                                     np.array(grid["loads_pf"]), reference, data["c_g_pf"])
        if cell == REFERENCE:
            reference = stages
        fits[cell] = {"arcs": [{"stages": {edge: {"theta": stage.theta}
                                           for edge, stage in stages.items()}}]}
    rows = secondroute.theta_rows(fits, subcircuits(), REFERENCE)
    assert len(rows) == 4
    assert all(row["passed"] for row in rows), rows

# ----------------------------------------------------------------------------
# test_handcheck.py    hand checks of the fitted stage figures
# ----------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import pytest

from ivcornerfit import cells, handcheck, kit, stagefit
from ivcornerfit.corner import Corner
from ivcornerfit.handcheck import HandCheckError
from ivcornerfit.spice import Cache, SpiceError

CASE = json.loads((Path(__file__).parent / "cases" / "tt_025C_1v80_hand_check.json").read_text())
REFERENCE = handcheck.REFERENCE_CELL


def fit(cell=REFERENCE):
    return copy.deepcopy(CASE["fits"][cell])


def measured(part):
    return {values["slew_ns"]: values for values in CASE[part]["measured"]}


def reference(fit_record=None, values=None, edges=None):
    return handcheck.reference_check(fit_record or fit(), values or measured("reference"),
                                     edges or CASE["reference"]["output_edges"])


def path(fits=None, values=None, edges=None):
    fits = fits or [fit(cell) for cell in CASE["path"]["cells"]]
    return handcheck.path_check(fits, CASE["path"]["pins"], edges or CASE["path"]["edges"],
                                CASE["path"]["load_pf"], values or measured("path"))


def scale_tau(fit_record, factor):
    for stage in fit_record["arcs"][0]["stages"].values():
        stage["tau_ns"] *= factor
    return fit_record


def swap_edges(fit_record):
    arc = fit_record["arcs"][0]
    arc["stages"] = {"rise": arc["stages"]["fall"], "fall": arc["stages"]["rise"]}
    figures = arc["figures"]
    arc["figures"] = {"cell_rise": figures["cell_fall"], "cell_fall": figures["cell_rise"],
                      "rise_transition": figures["fall_transition"],
                      "fall_transition": figures["rise_transition"]}
    return fit_record


def swap_inputs(values):
    swapped = {}
    for slew, figures in values.items():
        swapped[slew] = {name.replace("rise", "@").replace("fall", "rise").replace("@", "fall"): value
                         for name, value in figures.items()}
    return swapped


# ----------------------------------------------------------------------------
# Comparison and worst row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False),
                                           (-0.0999, True), (-0.1001, False)])
def test_tolerance_edges(share, passed):
    assert handcheck.compare(1.0 + share, 1.0, 0.10)["passed"] is passed


def test_worst_row_either_order():
    small = {"error": 0.02, "passed": True}
    large = {"error": -0.07, "passed": True}
    assert handcheck.worst([small, large]) is large
    assert handcheck.worst([large, small]) is large


@pytest.mark.parametrize("fitted, direct", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0),
                                            (1.0, None), (0.0, 1.0)])
def test_bad_figure_fails(fitted, direct):
    with pytest.raises(HandCheckError):
        handcheck.compare(fitted, direct, 0.1)


def test_no_rows_fails():
    with pytest.raises(HandCheckError):
        handcheck.worst([])


# ----------------------------------------------------------------------------
# Hand sum of one stage
# ----------------------------------------------------------------------------

def test_stage_delay_by_hand():
    record = fit()
    stage = record["arcs"][0]["stages"]["fall"]
    limits = record["arcs"][0]["figures"]["cell_fall"]["slew_term"]
    slew, load = 0.05, 0.01
    step = stage["tau_ns"] * (stage["p"] + stage["g"] * load / stage["c_g_pf"] / stage["theta"])
    slow, fast, centre, steepness = limits
    share = slow + (fast - slow) / (1 + math.exp(-steepness * (math.log(step / slew) - centre)))
    assert handcheck.stage_delay(record, "fall", slew, load) == pytest.approx(step + slew * share,
                                                                           rel=1e-12)


# ----------------------------------------------------------------------------
# Reference stage at h = 1
# ----------------------------------------------------------------------------

def test_reference_case_passes():
    result = reference()
    assert result["passed"], result["worst"]
    for slew in measured("reference"):
        rows = {row["figure"]: row for row in result["rows"] if row["slew_ns"] == slew}
        assert rows["t_apd"]["direct_ns"] == pytest.approx(
            (rows["t_LH"]["direct_ns"] + rows["t_HL"]["direct_ns"]) / 2)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_reference_catches_factor_of_two_in_tau(factor):
    assert not reference(scale_tau(fit(), factor))["passed"]


def test_reference_catches_swapped_edges():
    assert not reference(swap_edges(fit()))["passed"]
    swapped = {"rise": "rise", "fall": "fall"}
    assert not reference(edges=swapped)["passed"]


def test_reference_missing_figures_fail():
    broken = fit()
    del broken["arcs"][0]["stages"]["rise"]
    with pytest.raises(HandCheckError):
        reference(broken)
    garbled = fit()
    garbled["arcs"][0]["stages"]["fall"]["tau_ns"] = math.nan
    with pytest.raises(HandCheckError):
        reference(garbled)
    values = measured("reference")
    for figures in values.values():
        del figures["delay_0_rise"]
    with pytest.raises(HandCheckError):
        reference(values=values)


# ----------------------------------------------------------------------------
# Path sum
# ----------------------------------------------------------------------------

def test_path_case_passes():
    result = path()
    assert result["passed"], result["worst"]
    for row in result["rows"]:
        assert row["hand_ns"] == pytest.approx(sum(stage["hand_ns"] for stage in row["stages"]))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_path_catches_factor_of_two(factor):
    fits = [scale_tau(fit(cell), factor) for cell in CASE["path"]["cells"]]
    assert not path(fits)["passed"]


def test_path_catches_swapped_edge():
    assert not path(values=swap_inputs(measured("path")))["passed"]


def test_path_without_drive_fails():
    fits = [fit(cell) for cell in CASE["path"]["cells"]]
    for record in fits:
        for stage in record["arcs"][0]["stages"].values():
            stage["theta"] = 1.0
    assert not path(fits)["passed"]


def test_path_missing_capacitance_fails():
    fits = [fit(cell) for cell in CASE["path"]["cells"]]
    del fits[1]["pin_capacitance_pf"]
    with pytest.raises(HandCheckError):
        path(fits)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_fit_fails(tmp_path):
    fits = {REFERENCE: fit()}
    with pytest.raises(HandCheckError, match="no fit"):
        handcheck.run("tt_025C_1v80", tmp_path, fits, cells.load())


def test_chain_run_of_one_stage(tmp_path):
    table = cells.load()
    bench = handcheck.chain_bench([table[REFERENCE]], Corner.parse("tt_025C_1v80"),
                                  tmp_path / "run", Cache(tmp_path / "cache"), 0.005, None)
    values = bench.measure(0.05)
    assert bench.edges["rise"] == ["rise", "fall"]
    for edge in ("rise", "fall"):
        assert 0.01 < values[f"delay_0_{edge}"] < 0.2
        assert values[f"path_{edge}"] == pytest.approx(values[f"delay_0_{edge}"], rel=1e-6)


def test_failed_chain_run_fails(tmp_path):
    table = cells.load()
    corner = Corner.parse("tt_025C_1v80")
    text = kit.subcircuit(REFERENCE).replace(f".subckt {REFERENCE}", ".subckt nokit_inverter")
    stages = [(table[REFERENCE], table[REFERENCE].arcs[0])]
    bench = handcheck.ChainBench(stages, corner, kit.conventions(), {REFERENCE: text},
                                 tmp_path / "run", Cache(tmp_path / "cache"), 0.005)
    with pytest.raises(SpiceError):
        bench.measure(0.05)

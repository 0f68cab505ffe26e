# ----------------------------------------------------------------------------
# test_fade.py    fits that end as their reduced form where a term fades
# ----------------------------------------------------------------------------

import copy
import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from ivcornerfit import cells, flow, prior, reproduce, sampler, stagefit

CASES = Path(__file__).parent / "cases"
FADE = json.loads((CASES / "fade_cases.json").read_text())
REPRODUCE = json.loads((CASES / "tt_025C_1v80_reproduce.json").read_text())
PRIOR_CASE = json.loads((CASES / "ss_125C_1v60_prior.json").read_text())

ATTEMPTS = [(case, attempt) for case in FADE["cases"] for attempt in case["attempts"]]


def name_of(entry):
    case, attempt = entry
    return (f"{case['cell'].split('__')[-1]}-{case['corner']}-"
            f"{'prior' if attempt['prior'] else 'plain'}-{len(attempt['points'])}")


# ----------------------------------------------------------------------------
# Recorded fits of the corner study
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("entry", ATTEMPTS, ids=[name_of(entry) for entry in ATTEMPTS])
def test_recorded_fit_stands_or_fails_with_its_reason(entry):
    """Each fit that did not stand in the study: a stop at the evaluation
    count now ends as the reduced form, which converges and stands; the
    reference inverter's miss of a training point keeps its reason and its
    converged stage parameters."""
    case, attempt = entry
    if "did not converge" in attempt["study_reason"]:
        figures, _ = reproduce.fade_case_fit(case, attempt)
        kind = attempt["study_reason"].split(":")[0]
        assert figures[kind].fixed == stagefit.FADING["transition"]
        assert figures[kind].fade["stopped_evaluations"] == stagefit.MAX_EVALUATIONS
        for figure in figures.values():
            assert figure.fixed == {} or figure.fade is not None
    else:
        assert "misses its training point" in attempt["study_reason"]
        with pytest.raises(stagefit.FitError, match="misses its training point") as error:
            reproduce.fade_case_fit(case, attempt)
        assert set(error.value.stages) == {"rise", "fall"}


def test_reference_miss_gives_the_stages_that_the_other_cells_take():
    case = next(case for case in FADE["cases"] if case["cell"] == flow.REFERENCE_CELL)
    with pytest.raises(stagefit.FitError) as error:
        reproduce.fade_case_fit(case, case["attempts"][-1])
    record = {"fit_failed": {"arc": case["arc"], "reason": str(error.value),
                             "converged": flow.converged_record(error.value.stages,
                                                                error.value.figures)}}
    stages = flow.reference_stages(json.loads(json.dumps(record)), case["corner"])
    assert stages["fall"].g == 1.0 and stages["fall"].theta == 1.0
    assert stages["rise"].load_slope > 0 and stages["fall"].tau > 0


@pytest.mark.parametrize("garble", ["no_attempts", "short_results", "no_grid", "text_value",
                                    "prior_missing"])
def test_garbled_recorded_case_fails(garble):
    case = copy.deepcopy(next(case for case in FADE["cases"]
                              if any(attempt["prior"] for attempt in case["attempts"])))
    attempt = case["attempts"][0]
    if garble == "no_attempts":
        del case["attempts"]
    elif garble == "short_results":
        attempt["results"].pop()
    elif garble == "no_grid":
        del case["grid"]["loads_pf"]
    elif garble == "text_value":
        attempt["results"][0]["cell_rise"] = "0.1x"
    else:
        case["prior"] = None
    with pytest.raises(reproduce.ReproduceError):
        reproduce.fade_case_fit(case, attempt)


# ----------------------------------------------------------------------------
# Full form where no term fades
# ----------------------------------------------------------------------------

def test_live_slew_share_keeps_the_full_form():
    """Every fit of every arc of the recorded tt case converges in full, so
    its tables are those of the full form (the reproducibility test holds
    them to the committed library)."""
    reference, c_g = reproduce.reference_fit(REPRODUCE)
    for cell_name, record in REPRODUCE["cells"].items():
        grid = record["grid"]
        for arc in record["arcs"]:
            figures, _ = stagefit.fit_arc(
                arc["points"], arc["results"], np.array(grid["slews_ns"]),
                np.array(grid["loads_pf"]),
                None if cell_name == flow.REFERENCE_CELL else reference, c_g,
                arc["stage_depth"])
            for figure in figures.values():
                assert figure.fixed == {} and figure.fade is None


# ----------------------------------------------------------------------------
# The fading decision
# ----------------------------------------------------------------------------

def outcome(rms, count, success=True, status=1):
    return SimpleNamespace(cost=count * rms ** 2 / 2, success=success, status=status,
                           nfev=stagefit.MAX_EVALUATIONS if not success else 40)


@pytest.mark.parametrize("step", [-1e-6, 1e-6])
def test_fade_decision_just_past_its_limit_on_each_side(step):
    count, stopped = 12, 0.4
    full = outcome(stopped, count, success=False, status=0)
    reduced = outcome(stopped + stagefit.FADE_LIMIT + step, count)
    if step < 0:
        decision = stagefit.fade_decision("stopped", full, reduced, count, "transition")
        assert decision["reduced_rms_share"] - decision["stopped_rms_share"] == pytest.approx(
            stagefit.FADE_LIMIT + step)
    else:
        with pytest.raises(stagefit.FitError, match="worse in root mean square"):
            stagefit.fade_decision("stopped", full, reduced, count, "transition")


def test_reduced_form_that_fits_better_stands():
    count = 20
    full = outcome(0.5, count, success=False, status=0)
    decision = stagefit.fade_decision("stopped", full, outcome(0.3, count), count, "transition")
    assert decision["reduced_rms_share"] < decision["stopped_rms_share"]


def test_reduced_form_that_stops_too_does_not_stand():
    count = 12
    full = outcome(0.4, count, success=False, status=0)
    with pytest.raises(stagefit.FitError, match="did not converge either"):
        stagefit.fade_decision("stopped", full, outcome(0.3, count, success=False, status=0),
                               count, "transition")


def test_stop_of_a_delay_does_not_stand(monkeypatch):
    """No term of a delay fades, so its stop at the evaluation count is
    still the reason it does not stand."""
    record = REPRODUCE["cells"][flow.REFERENCE_CELL]
    arc = record["arcs"][0]
    grid = record["grid"]
    monkeypatch.setattr(stagefit, "MAX_EVALUATIONS", 3)
    with pytest.raises(stagefit.FitError, match="stopped after 3 evaluations"):
        stagefit.fit_figure("cell_fall", "delay", arc["points"],
                            [result["cell_fall"] for result in arc["results"]],
                            stagefit.frame_of(grid["slews_ns"], grid["loads_pf"]),
                            free_slope=True)


# ----------------------------------------------------------------------------
# A reduced prior is fitted in full at the new corner (finding K2)
# ----------------------------------------------------------------------------

def carried_fall_transition(reduced):
    record = copy.deepcopy(PRIOR_CASE["prior"])
    figure = record["arcs"][0]["figures"]["fall_transition"]
    if reduced:
        figure["slew_term"][1] = 0.0
        figure["faded"] = {"fast": 0.0}
    cell = cells.load()[flow.REFERENCE_CELL]
    return prior.from_record(record, cell, PRIOR_CASE["corner"])["arcs"]["A->Y"]


@pytest.mark.parametrize("reduced", [False, True])
def test_reduced_prior_term_is_fitted_in_full_from_neutral_start(monkeypatch, reduced):
    priors = carried_fall_transition(reduced)
    slews = np.array(PRIOR_CASE["grid"]["slews_ns"])
    loads = np.array(PRIOR_CASE["grid"]["loads_pf"])
    runs = {tuple(node): result for node, result in zip(PRIOR_CASE["nodes"],
                                                         PRIOR_CASE["results"])}
    nodes = sampler.initial_points(slews, loads, count=sampler.PRIOR_POINTS)
    points = [[slews[i], loads[j]] for i, j in nodes]
    results = [runs[(i, j)] for i, j in nodes]

    starts = []
    solve = stagefit.least_squares

    def recorded(residual, start, **options):
        starts.append(list(start))
        return solve(residual, start, **options)

    monkeypatch.setattr(stagefit, "least_squares", recorded)
    figures, _ = stagefit.fit_arc(points, results, slews, loads, None,
                                  PRIOR_CASE["prior"]["c_g_pf"], 1, priors=priors)
    fast_start = starts[1][2 + 1]   # the fall transition: intercept, slope, then the limits
    carried_fast = priors["fall_transition"].figure.limits[1]
    if reduced:
        assert carried_fast == 0.0
        assert fast_start == stagefit.SLEW_START["transition"][1]
    else:
        assert fast_start == carried_fast
    figure = figures["fall_transition"]
    assert figure.fixed == {} and figure.limits[1] > 0.5


@pytest.mark.parametrize("faded", [[], {"fast": "0"}, {"speed": 0.0}, {"fast": True}])
def test_garbled_faded_terms_of_a_prior_fail(faded):
    record = copy.deepcopy(PRIOR_CASE["prior"])
    record["arcs"][0]["figures"]["rise_transition"]["faded"] = faded
    with pytest.raises(prior.PriorError, match="faded term"):
        prior.from_record(record, cells.load()[flow.REFERENCE_CELL], PRIOR_CASE["corner"])

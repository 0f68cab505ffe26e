# ----------------------------------------------------------------------------
# test_fade.py    fits that end as their reduced form where a term fades
# ----------------------------------------------------------------------------

import json
from types import SimpleNamespace

import numpy as np
import pytest

import recorded
from ivcornerfit import cells, flow, handcheck, prior, reproduce, sampler, stagefit

FADE = "fade_cases.json"
REPRODUCE = "tt_025C_1v80_reproduce.json"
PRIOR_CASE = "ss_125C_1v60_prior.json"

# the transition's fast limit, fixed where it fades in the ratio form
RATIO_TRANSITION = stagefit.term_names("transition", slow_form="ratio")
RATIO_FADE = (stagefit.fading_positions("transition", RATIO_TRANSITION), RATIO_TRANSITION)

# attempts as (case index, attempt index)
ATTEMPTS = [(i, j) for i, case in enumerate(recorded.shared(FADE)["cases"])
            for j in range(len(case["attempts"]))]


def fade_cases():
    return recorded.load(FADE)["cases"]


def reproduce_case():
    return recorded.load(REPRODUCE)


def prior_case():
    return recorded.load(PRIOR_CASE)


def name_of(entry):
    i, j = entry
    case = recorded.shared(FADE)["cases"][i]
    attempt = case["attempts"][j]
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
    i, j = entry
    case = fade_cases()[i]
    attempt = case["attempts"][j]
    if "did not converge" in attempt["study_reason"]:
        figures, _ = reproduce.fade_case_fit(case, attempt)
        kind = attempt["study_reason"].split(":")[0]
        assert figures[kind].fixed == stagefit.fading_positions(
            "transition", stagefit.term_names("transition", slow_form="ratio")) == {1: 0.0}
        assert figures[kind].fade["stopped_evaluations"] == stagefit.MAX_EVALUATIONS
        for figure in figures.values():
            assert figure.fixed == {} or figure.fade is not None
    else:
        assert "misses its training point" in attempt["study_reason"]
        with pytest.raises(stagefit.FitError, match="misses its training point") as error:
            reproduce.fade_case_fit(case, attempt)
        assert set(error.value.stages) == {"rise", "fall"}


def test_reference_miss_gives_the_stages_that_the_other_cells_take():
    case = next(case for case in fade_cases() if case["cell"] == flow.REFERENCE_CELL)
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
    case = next(case for case in fade_cases()
                if any(attempt["prior"] for attempt in case["attempts"]))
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
    case = reproduce_case()
    reference, c_g = reproduce.reference_fit(case)
    for cell_name, record in case["cells"].items():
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

def outcome(rms, count, success=True, status=1, pulls=()):
    """A least_squares result whose misses at count training points have the
    root mean square rms, followed by a prior's shape pulls."""
    fun = np.concatenate([np.full(count, rms), np.asarray(pulls, dtype=float)])
    return SimpleNamespace(fun=fun, cost=float(np.sum(fun ** 2) / 2), success=success,
                           status=status, nfev=stagefit.MAX_EVALUATIONS if not success else 40)


@pytest.mark.parametrize("step", [-1e-6, 1e-6])
def test_fade_decision_just_past_its_limit_on_each_side(step):
    count, stopped = 12, 0.4
    full = outcome(stopped, count, success=False, status=0)
    reduced = outcome(stopped + stagefit.FADE_LIMIT + step, count)
    if step < 0:
        decision = stagefit.fade_decision("stopped", full, reduced, count, *RATIO_FADE)
        assert decision["reduced_rms_share"] - decision["stopped_rms_share"] == pytest.approx(
            stagefit.FADE_LIMIT + step)
    else:
        with pytest.raises(stagefit.FitError, match="worse in root mean square"):
            stagefit.fade_decision("stopped", full, reduced, count, *RATIO_FADE)


def test_fade_decision_reads_the_misses_and_not_the_prior_pulls():
    count = 12
    full = outcome(0.4, count, success=False, status=0, pulls=[0.1, 0.1, 0.1])
    reduced = outcome(0.405, count, pulls=[3.0, 3.0, 3.0])
    decision = stagefit.fade_decision("stopped", full, reduced, count, *RATIO_FADE)
    assert decision["stopped_rms_share"] == pytest.approx(0.4)
    assert decision["reduced_rms_share"] == pytest.approx(0.405)


def test_reduced_form_that_fits_better_stands():
    count = 20
    full = outcome(0.5, count, success=False, status=0)
    decision = stagefit.fade_decision("stopped", full, outcome(0.3, count), count, *RATIO_FADE)
    assert decision["reduced_rms_share"] < decision["stopped_rms_share"]


def test_reduced_form_that_stops_too_does_not_stand():
    count = 12
    full = outcome(0.4, count, success=False, status=0)
    with pytest.raises(stagefit.FitError, match="did not converge either"):
        stagefit.fade_decision("stopped", full, outcome(0.3, count, success=False, status=0),
                               count, *RATIO_FADE)


def test_stop_of_a_delay_does_not_stand(monkeypatch):
    """No term of a one-stage delay in the ratio form fades, so its stop at
    the evaluation count is still the reason it does not stand."""
    record = reproduce_case()["cells"][flow.REFERENCE_CELL]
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

def carried_fall_transition(reduced, centre=None, steepness=None):
    case = prior_case()
    record = case["prior"]
    figure = record["arcs"][0]["figures"]["fall_transition"]
    if reduced:
        figure["slew_term"][1] = 0.0
        figure["faded"] = {"fast": 0.0}
    if centre is not None:
        figure["slew_term"][2:4] = [centre, steepness]
    cell = cells.load()[flow.REFERENCE_CELL]
    return prior.from_record(record, cell, case["corner"])["arcs"]["A->Y"]


def prior_sample():
    """The grid, and the recorded runs at the new corner of a first sample
    of as many nodes as training with the prior reaches."""
    case = prior_case()
    slews = np.array(case["grid"]["slews_ns"])
    loads = np.array(case["grid"]["loads_pf"])
    runs = {tuple(node): result for node, result in zip(case["nodes"], case["results"])}
    nodes = sampler.initial_points(slews, loads, count=sampler.PRIOR_POINTS)
    return (slews, loads, [[slews[i], loads[j]] for i, j in nodes],
            [runs[(i, j)] for i, j in nodes])


@pytest.mark.parametrize("reduced", [False, True])
def test_reduced_prior_term_is_fitted_in_full_from_neutral_start(monkeypatch, reduced):
    priors = carried_fall_transition(reduced)
    slews, loads, points, results = prior_sample()

    starts, lengths = [], []
    solve = stagefit.least_squares

    def recorded(residual, start, **options):
        starts.append(list(start))
        lengths.append(len(residual(np.asarray(start, dtype=float))))
        return solve(residual, start, **options)

    monkeypatch.setattr(stagefit, "least_squares", recorded)
    figures, _ = stagefit.fit_arc(points, results, slews, loads, None,
                                  prior_case()["prior"]["c_g_pf"], 1, priors=priors)

    # the fall transition's fit, second of the arc: intercept, slope, then the limits
    limits_start = starts[1][2:]
    carried = priors["fall_transition"].figure.limits
    names = priors["fall_transition"].figure.names
    if reduced:
        assert carried[1] == 0.0
        neutral = stagefit.SLEW_START["transition"] + [stagefit.TERM_START[name]
                                                       for name in names[5:]]
        assert limits_start == pytest.approx(neutral)
        assert lengths[1] == len(points)
    else:
        steepest = stagefit.steepness_limit(slews)
        assert limits_start == pytest.approx([*carried[:3], min(carried[3], steepest),
                                              *carried[4:]])
        assert lengths[1] == len(points) + 3
    figure = figures["fall_transition"]
    assert figure.fixed == {} and figure.limits[1] > 0.1


@pytest.mark.xfail(strict=True, reason="listed miss: a reduced prior's correction surface "
                   "is still carried, and it was fitted against the prior's own slew term, "
                   "so two priors along the valley that the faded term left flat carry "
                   "different corrections and the new fits differ")
def test_reduced_prior_shape_does_not_reach_the_new_fit():
    """Two reduced priors that differ only along the valley that the faded
    term left flat give the same slew term at the new corner."""
    slews, loads, points, results = prior_sample()
    values = [result["fall_transition"] for result in results]
    fitted = []
    for centre, steepness in ((-2.0, 1.1), (-3.5, 5.0)):
        carried = carried_fall_transition(True, centre, steepness)["fall_transition"]
        figure = stagefit.fit_figure("fall_transition", "transition", points, values,
                                     stagefit.frame_of(slews, loads), free_slope=True,
                                     steepest=stagefit.steepness_limit(slews), judged=False,
                                     prior=carried, tau=0.01, effort=5.0)
        fitted.append(figure.limits)
    assert fitted[0] == pytest.approx(fitted[1], rel=1e-6)


@pytest.mark.parametrize("faded", [[], {"fast": "0"}, {"speed": 0.0}, {"fast": True}])
def test_garbled_faded_terms_of_a_prior_fail(faded):
    case = prior_case()
    record = case["prior"]
    record["arcs"][0]["figures"]["rise_transition"]["faded"] = faded
    with pytest.raises(prior.PriorError, match="faded term"):
        prior.from_record(record, cells.load()[flow.REFERENCE_CELL], case["corner"])


# ----------------------------------------------------------------------------
# A reference inverter that missed a training point
# ----------------------------------------------------------------------------

def reference_miss_record():
    case = next(case for case in fade_cases() if case["cell"] == flow.REFERENCE_CELL)
    with pytest.raises(stagefit.FitError) as error:
        reproduce.fade_case_fit(case, case["attempts"][-1])
    record = {"cell": flow.REFERENCE_CELL, "corner": case["corner"], "arcs": [],
              "fit_failed": {"arc": case["arc"], "reason": str(error.value),
                             "converged": flow.converged_record(error.value.stages,
                                                                error.value.figures)}}
    return json.loads(json.dumps(record)), error.value.stages


def test_hand_check_of_the_reference_runs_from_its_converged_fit():
    record, stages = reference_miss_record()
    c_g = stages["fall"].c_g
    slew = 0.05
    fitted = {edge: handcheck.stage_delay(record, edge, slew, c_g) for edge in ("rise", "fall")}
    assert fitted["fall"] == pytest.approx(float(stagefit.model_value(
        stages["fall"].step_delay(c_g), slew,
        record["fit_failed"]["converged"]["figures"]["cell_fall"]["slew_term"], "delay")))
    lumped = {"delay_0_rise": fitted["fall"] * 1.02, "delay_0_fall": fitted["rise"] * 0.97}
    copy_run = {"delay_0_rise": fitted["fall"] * 1.1, "delay_0_fall": fitted["rise"] * 1.1}
    rows = handcheck.reference_rows(record, slew, lumped, copy_run,
                                    {"rise": "fall", "fall": "rise"})
    assert rows[0]["figure"] == "t_LH" and rows[0]["fitted_ns"] == fitted["rise"]
    assert rows[1]["error"] == pytest.approx(1 / 1.02 - 1)

    del record["fit_failed"]["converged"]
    with pytest.raises(handcheck.HandCheckError, match="has no arc"):
        handcheck.stage_of(record, "fall")


def test_other_cell_is_judged_at_its_first_training_miss(monkeypatch):
    """Only the reference inverter waits for all four fits before its
    training check. Another cell's miss stops its arc at once, with the
    miss as the reason."""
    case = reproduce_case()
    reference, c_g = reproduce.reference_fit(case)
    record = case["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]
    arc = record["arcs"][0]
    results = arc["results"]
    results[5]["cell_fall"] *= 2.0
    kinds = []
    fit = stagefit.fit_figure

    def counted(kind, *args, **options):
        kinds.append(kind)
        return fit(kind, *args, **options)

    monkeypatch.setattr(stagefit, "fit_figure", counted)
    with pytest.raises(stagefit.FitError, match="cell_fall: the fit misses its training point"):
        stagefit.fit_arc(arc["points"], results, np.array(record["grid"]["slews_ns"]),
                         np.array(record["grid"]["loads_pf"]), reference, c_g,
                         arc["stage_depth"])
    assert kinds == ["cell_fall", "cell_fall"]


def test_terms_that_fade_in_each_layout():
    """The output stage's lag is what fades in a two-stage delay of the load
    form, and a one-stage delay has no term that fades."""
    two_stage = stagefit.term_names("delay", 2, "load")
    assert stagefit.fading_positions("delay", two_stage) == {
        two_stage.index("output_slow"): 0.0, two_stage.index("output_centre"): -3.0}
    assert stagefit.fading_positions("delay", stagefit.term_names("delay", 1, "load")) == {}
    assert stagefit.fading_positions("transition",
                                     stagefit.term_names("transition", 2, "load")) == {1: 0.0}

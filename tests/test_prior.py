# ----------------------------------------------------------------------------
# test_prior.py    validation-corner fit carried to a new corner
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

import recorded
from ivcornerfit import cells, flow, holdout, prior, sampler, stagefit

PRIOR_CASE = "ss_125C_1v60_prior.json"
SHARED = recorded.shared(PRIOR_CASE)  # read at import only

CELL = cells.load()[flow.REFERENCE_CELL]
OTHER = cells.load()["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]
CORNER = SHARED["corner"]
SLEWS = np.array(SHARED["grid"]["slews_ns"])
LOADS = np.array(SHARED["grid"]["loads_pf"])
C_G = SHARED["prior"]["c_g_pf"]


def case():
    return recorded.load(PRIOR_CASE)


def write_prior(tmp_path, record=None, text=None):
    path = tmp_path / "prior.json"
    path.write_text(text if text is not None else json.dumps(record or case()["prior"]))
    return path


def node_runs():
    runs = case()
    return {(i, j): result for (i, j), result in zip(runs["nodes"], runs["results"])}


class NodeBench:
    """Serves the recorded runs at kit nodes and refuses any other point."""

    def __init__(self):
        self.runs = node_runs()
        self.asked = []

    def measure(self, points):
        served = []
        for point in points:
            i = int(np.argmin(abs(SLEWS - point.slew)))
            j = int(np.argmin(abs(LOADS - point.load)))
            assert SLEWS[i] == point.slew and LOADS[j] == point.load, "not a kit node"
            self.asked.append((i, j))
            served.append(dict(self.runs[(i, j)]))
        return served


@pytest.fixture
def carried(tmp_path):
    return prior.read(write_prior(tmp_path), CELL, CORNER)


# ----------------------------------------------------------------------------
# Reading the prior record
# ----------------------------------------------------------------------------

def test_prior_is_read_per_arc_and_table(carried):
    record = carried
    assert record["corner"] == "tt_025C_1v80"
    assert record["runs"] == {"A->Y": 36}
    assert set(record["arcs"]["A->Y"]) == set(holdout.TABLE_KINDS)


def test_missing_prior_fails(tmp_path):
    with pytest.raises(prior.PriorError, match="is missing"):
        prior.read(tmp_path / "none.json", CELL, CORNER)


@pytest.mark.parametrize("text", ["{", "[]", '{"cell": "x"'])
def test_garbled_prior_fails(tmp_path, text):
    with pytest.raises(prior.PriorError, match="not readable JSON|no fit record"):
        prior.read(write_prior(tmp_path, text=text), CELL, CORNER)


def test_prior_with_a_missing_field_fails(tmp_path):
    record = case()["prior"]
    del record["arcs"][0]["figures"]["cell_fall"]["slew_term"]
    with pytest.raises(prior.PriorError, match="garbled"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_prior_with_unequal_runs_fails(tmp_path):
    record = case()["prior"]
    record["arcs"][0]["training_results"].pop()
    with pytest.raises(prior.PriorError, match="36 training points but 35 results"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_prior_of_another_cell_fails(tmp_path):
    with pytest.raises(prior.PriorError, match="not of sky130_fd_sc_hd__lpflow_clkinvkapwr_4"):
        prior.read(write_prior(tmp_path), OTHER, CORNER)


def test_prior_from_the_target_corner_is_refused(tmp_path):
    with pytest.raises(prior.PriorError, match="its own prior"):
        prior.read(write_prior(tmp_path), CELL, "tt_025C_1v80")


def test_prior_from_another_corner_is_refused(tmp_path):
    record = dict(case()["prior"], corner="tt_025C_1v50")
    with pytest.raises(prior.PriorError, match="only the validation corner"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_prior_from_a_changed_netlist_is_refused(tmp_path):
    record = dict(case()["prior"], netlist="build/faults/clkinvkapwr_4_x0_long.spice")
    with pytest.raises(prior.PriorError, match="changed netlist never becomes a prior"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_prior_trained_with_a_prior_is_refused(tmp_path):
    record = dict(case()["prior"], prior={"corner": "tt_025C_1v80"})
    with pytest.raises(prior.PriorError, match="itself trained with a prior"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_failed_fit_gives_no_prior_and_its_reason(tmp_path):
    record = dict(case()["prior"], fit_failed={"arc": "A->Y", "reason": "cell_fall: misses"})
    read = prior.read(write_prior(tmp_path, record), CELL, CORNER)
    assert read["arcs"] is None
    assert "did not stand (cell_fall: misses)" in read["reason"]


def test_default_prior_path(tmp_path):
    assert flow.prior_path(tmp_path, CELL.name, "tt_025C_1v80", "auto") is None
    assert flow.prior_path(tmp_path, CELL.name, CORNER, "none") is None
    assert flow.prior_path(tmp_path, CELL.name, CORNER, "auto") == \
        flow.Paths(tmp_path, "tt_025C_1v80", CELL.name).fit
    assert flow.prior_path(tmp_path, CELL.name, CORNER, "x.json") == Path("x.json")


# ----------------------------------------------------------------------------
# Coordinates
# ----------------------------------------------------------------------------

def test_prior_at_its_own_corner_gives_its_own_correction(carried):
    figure = carried["arcs"]["A->Y"]["cell_fall"]
    slew, load = np.array([0.04, 0.3]), np.array([0.002, 0.05])
    model, raw = figure.figure.raw_correction(slew, load)
    cap = stagefit.correction_cap(model)
    expected = np.clip(raw, -cap, cap) / stagefit.bound(model)
    assert np.allclose(figure.share(slew, load, figure.tau, figure.effort), expected)


def test_prior_coordinates_scale_with_tau_and_effort(carried):
    """Twice the tau maps a slew to half of it, and twice the effort at twice
    the tau maps a load to itself."""
    figure = carried["arcs"]["A->Y"]["rise_transition"]
    slew, load = np.array([0.2]), np.array([0.01])
    at_home = figure.share(slew / 2, load, figure.tau, figure.effort)
    assert figure.share(slew, load, 2 * figure.tau, 2 * figure.effort) == pytest.approx(at_home)
    half_load = figure.share(slew / 2, load / 2, figure.tau, figure.effort)
    assert figure.share(slew, load, 2 * figure.tau, figure.effort) == pytest.approx(half_load)


def test_prior_is_held_at_the_edge_of_its_grid(carried):
    figure = carried["arcs"]["A->Y"]["cell_rise"]
    edge = figure.share(SLEWS[:1], LOADS[-1:], figure.tau, figure.effort)
    beyond = figure.share(SLEWS[:1] / 3, LOADS[-1:] * 3, figure.tau, figure.effort)
    assert beyond == pytest.approx(edge)


def test_prior_without_coordinates_fails(carried):
    figure = carried["arcs"]["A->Y"]["cell_rise"]
    with pytest.raises(stagefit.FitError, match="no prior coordinates"):
        figure.share(SLEWS, LOADS, 0.0, figure.effort)


# ----------------------------------------------------------------------------
# Training with the prior
# ----------------------------------------------------------------------------

def train(priors, points=12, prior_points=12, bench=None):
    bench = bench or NodeBench()
    record = flow.train_arc(CELL.arcs[0], bench, SLEWS, LOADS, None, C_G, 1, points,
                            prior_points, priors)
    return record, bench


def worst_node_share(record):
    """Worst error of the written tables at the kit nodes the arc never saw."""
    trained = {tuple(node) for node in record["training"]}
    worst = 0.0
    for (i, j), result in node_runs().items():
        if (i, j) in trained:
            continue
        for kind, table in record["tables"].items():
            value = flow.tables.bilinear(flow.table_from(table), SLEWS[i], LOADS[j])
            worst = max(worst, holdout.bound_share(value, result[kind]))
    return worst


def test_prior_starts_smaller_and_trains_to_its_count(carried):
    record, bench = train(carried["arcs"]["A->Y"])
    assert record["prior_used"] and record["prior_reason"] is None
    assert len(record["training"]) == 12
    assert bench.asked[:sampler.PRIOR_INITIAL_POINTS] == \
        sampler.initial_points(SLEWS, LOADS, count=sampler.PRIOR_INITIAL_POINTS)


@pytest.mark.xfail(strict=True, reason="listed miss (project:prior_load_form): the load weight "
                   "of the slow-input term is free under the prior, and at 12 runs the tables "
                   "miss an untrained node by 4.54 of the bound (0.68 at 16 runs)")
def test_prior_carries_the_arc_at_twelve_runs(carried):
    """At twelve runs the prior's tables meet the bound at every untrained
    kit node of the recorded ss_125C_1v60 runs."""
    record, _ = train(carried["arcs"]["A->Y"])
    assert worst_node_share(record) <= 1.0


def test_prior_carries_the_arc_at_sixteen_runs(carried):
    record, _ = train(carried["arcs"]["A->Y"], prior_points=16)
    assert len(record["training"]) == 16
    assert worst_node_share(record) <= 1.0


def test_training_never_reads_a_holdout_point(carried):
    """Training asks only for kit nodes, and the holdout's nodes are exactly
    the ones it never asked for."""
    record, bench = train(carried["arcs"]["A->Y"])
    trained = {tuple(node) for node in record["training"]}
    assert set(bench.asked) == trained
    points = holdout.holdout_points(SLEWS, LOADS, trained, SLEWS, LOADS)
    labels = {label for label, _, _ in points if label.startswith("node")}
    assert not labels & {f"node {i},{j}" for i, j in trained}
    assert len(labels) + len(trained) == len(SLEWS) * len(LOADS)


@pytest.mark.xfail(strict=True, reason="listed miss (project:prior_load_form): in the load form "
                   "a carried correction held at its cap is absorbed by a scaled stage model, "
                   "so the prior stands at its training points and the tables miss an "
                   "untrained node by 3.78 of the bound")
def test_a_prior_that_cannot_stand_is_dropped(carried):
    """A carried correction ten times too large passes the 30 % cap at the
    training points, so the arc drops the prior and trains as at the
    validation corner."""
    priors = carried["arcs"]["A->Y"]
    for figure in priors.values():
        original = figure.figure.correction
        figure.figure.correction = (lambda points, original=original: 10 * original(points) + 5)
    record, bench = train(priors, points=16)
    assert not record["prior_used"]
    assert record["prior_reason"].startswith("dropped at 8 runs")
    assert len(record["training"]) == 16
    assert {tuple(node) for node in record["training"][:12]} == \
        set(sampler.initial_points(SLEWS, LOADS))


def test_a_prior_dropped_after_refinement_restarts_from_the_first_sample(carried, monkeypatch):
    """The nodes that the prior's refinement picked are kept as dropped runs,
    and the arc trains again from the 12 first points."""
    original = stagefit.fit_arc

    def fit_arc(points, *args, priors=None, **kwargs):
        if priors and len(points) > sampler.PRIOR_INITIAL_POINTS:
            raise stagefit.FitError("planted: the prior cannot stand past the first sample")
        return original(points, *args, priors=priors, **kwargs)
    monkeypatch.setattr(stagefit, "fit_arc", fit_arc)

    record, bench = train(carried["arcs"]["A->Y"], points=16)
    assert not record["prior_used"]
    assert record["prior_reason"].startswith("dropped at 12 runs: planted")
    assert [tuple(node) for node in record["training"][:12]] == \
        sampler.initial_points(SLEWS, LOADS)
    picked = bench.asked[sampler.PRIOR_INITIAL_POINTS:12]
    assert {tuple(node) for node in record["dropped"]} == \
        {node for node in picked if list(node) not in record["training"]}
    assert len(set(bench.asked)) == len(record["training"]) + len(record["dropped"])


def test_a_failed_fit_after_a_dropped_prior_keeps_its_reason(carried, monkeypatch):
    def fit_arc(*args, **kwargs):
        raise stagefit.FitError("planted: no fit stands")
    monkeypatch.setattr(stagefit, "fit_arc", fit_arc)
    with pytest.raises(stagefit.FitError) as caught:
        train(carried["arcs"]["A->Y"], points=16)
    assert caught.value.training["prior_reason"].startswith("dropped at 8 runs: planted")
    assert len(caught.value.training["training_points"]) == 12


def test_prior_from_another_netlist_digest_is_refused(tmp_path):
    with pytest.raises(prior.PriorError, match="digest differs from the kit's"):
        prior.read(write_prior(tmp_path), CELL, CORNER, "0" * 64)
    digest = case()["prior"]["netlist_sha256"]
    assert prior.read(write_prior(tmp_path), CELL, CORNER, digest)["arcs"]


def test_prior_matches_the_kit_netlist_digest():
    assert case()["prior"]["netlist_sha256"] == flow.netlist_digest(flow.kit.subcircuit(CELL.name))


@pytest.mark.parametrize("count", [sampler.MAX_POINTS - 4, sampler.MAX_POINTS + 4, None])
def test_prior_trained_to_another_count_is_refused(tmp_path, count):
    record = case()["prior"]
    record["training_limits"]["without_prior"] = count
    with pytest.raises(prior.PriorError, match=f"trained to {count} runs per arc"):
        prior.read(write_prior(tmp_path, record), CELL, CORNER)


def test_training_counts_below_the_first_sample_fail(tmp_path):
    with pytest.raises(flow.FlowError, match="lie below the first samples"):
        flow.characterise(CELL.name, CORNER, tmp_path, points=11)
    with pytest.raises(flow.FlowError, match="lie below the first samples"):
        flow.characterise(CELL.name, CORNER, tmp_path, prior_points=7)


def test_missing_prior_stops_characterisation(tmp_path):
    with pytest.raises(flow.FlowError, match="prior record .* is missing"):
        flow.characterise(CELL.name, CORNER, tmp_path)


def test_prior_choice_reads_no_holdout_or_audit(tmp_path):
    """The prior is chosen from the validation corner's fit record alone, so
    a holdout or audit record beside it changes nothing."""
    paths = flow.Paths(tmp_path, "tt_025C_1v80", CELL.name)
    flow.write_json(paths.fit, case()["prior"])
    before = prior.read(flow.prior_path(tmp_path, CELL.name, CORNER, "auto"), CELL, CORNER)
    flow.write_json(paths.holdout, {"cell": CELL.name, "accepted": False})
    flow.write_json(paths.audit, {"cell": CELL.name, "accepted": False})
    after = prior.read(flow.prior_path(tmp_path, CELL.name, CORNER, "auto"), CELL, CORNER)
    assert after["runs"] == before["runs"] and after["reason"] == before["reason"]
    slew, load = SLEWS[2:4], LOADS[1:3]
    for kind in holdout.TABLE_KINDS:
        one, two = before["arcs"]["A->Y"][kind], after["arcs"]["A->Y"][kind]
        assert np.array_equal(one.share(slew, load, one.tau, one.effort),
                              two.share(slew, load, two.tau, two.effort))

# ----------------------------------------------------------------------------
# test_audit.py    audit points and the verdict of a cell
# ----------------------------------------------------------------------------

import hashlib
import json
import math
from pathlib import Path

import numpy as np
import pytest

import recorded
from ivcornerfit import (cells, cli, flow, handcheck, holdout, kit, sampler, secondroute,
                         sidereport, tables)
from ivcornerfit.flow import FlowError
from ivcornerfit.holdout import NODE_CLEARANCE, TABLE_KINDS, HoldoutError

WRITTEN = "tt_025C_1v80_written.json"
CORNER = recorded.shared(WRITTEN)["corner"]
CELL_NAMES = tuple(recorded.shared(WRITTEN)["cells"])
PREFIX = "sky130_fd_sc_hd__lpflow_"
INVERTER_4 = PREFIX + "clkinvkapwr_4"
ISOBUF = PREFIX + "isobufsrc_2"

# shares of the bound for a verdict just inside and just past it
INSIDE = 0.999
PAST = 1.001

ENVIRONMENT = {"ngspice": "45", "numpy": "2.4.6", "scipy": "1.17.1",
               "blas": "numpy scipy-openblas 0.3.31.188.0; scipy scipy-openblas 0.3.30",
               "processor": "AMD EPYC"}


@pytest.fixture(scope="module")
def grid():
    slews, loads = (np.array(values) for values in kit.index_grid(INVERTER_4))
    return slews, loads


def inserted(index, positions):
    """The kit axis with its midpoints and a further midpoint in each dense
    interval named, as dense_axes inserts them."""
    dense = tables.with_midpoints(index)
    for position in positions:
        dense = np.sort(np.append(dense, math.sqrt(dense[position] * dense[position + 1])))
    return dense


@pytest.fixture(scope="module")
def dense(grid):
    slews, loads = grid
    return inserted(slews, [11, 11, 0, 5]), inserted(loads, [10, 10, 3])


def kit_cell(point, slews, loads):
    """Kit cell of a point and its position inside it, in shares of ln s and ln C."""
    _, slew, load = point
    i, j = tables.bracket(slews, slew), tables.bracket(loads, load)
    share_s = math.log(slew / slews[i]) / math.log(slews[i + 1] / slews[i])
    share_c = math.log(load / loads[j]) / math.log(loads[j + 1] / loads[j])
    return i, j, share_s, share_c


def candidates_of(grid, dense, spread=None):
    slews, loads = grid
    every = holdout.audit_candidates(slews, loads)
    values = spread if spread is not None else np.random.default_rng(7).random(len(every))
    return holdout.clear_candidates(every, values, slews, loads, *dense)


def first_points(grid, dense, trained, spread=None):
    slews, loads = grid
    candidates, values = candidates_of(grid, dense, spread)
    chosen = holdout.first_audit_points(candidates, values, len(slews) - 1, len(loads) - 1,
                                        trained)
    return [holdout.point_of(candidates[index]) for index in chosen]


# a flat table of 1 ns, so a direct run of 1 / (1 + 0.05 share) is off by share
FLAT = {kind: tables.Table([0.01, 1.5], [0.0005, 0.5], [[1.0, 1.0], [1.0, 1.0]])
        for kind in TABLE_KINDS}


def direct(share):
    return {**{kind: 1.0 / (1 + holdout.BOUND_SHARE * share) for kind in TABLE_KINDS},
            "step_ns": 0.001}


# ----------------------------------------------------------------------------
# Audit points
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("seed", range(4))
def test_points_apart_from_training_holdout_and_dense_nodes(grid, dense, seed):
    slews, loads = grid
    trained = set(sampler.initial_points(slews, loads))
    spread = np.random.default_rng(seed).random(len(holdout.audit_candidates(slews, loads)))
    points = first_points(grid, dense, trained, spread)
    assert len(points) == holdout.AUDIT_POINTS
    held = holdout.holdout_points(slews, loads, trained, *dense)
    nodes = [(slews[i], loads[j]) for i, j in trained]
    for point in points:
        _, slew, load = point
        assert holdout.clearance(np.union1d(dense[0], slews), slew) >= NODE_CLEARANCE
        assert holdout.clearance(np.union1d(dense[1], loads), load) >= NODE_CLEARANCE
        _, _, share_s, share_c = kit_cell(point, slews, loads)
        assert not holdout.near_holdout_point(share_s, share_c)
        for other_s, other_c in nodes + [(s, c) for _, s, c in held]:
            assert not (np.isclose(slew, other_s, rtol=1e-6) and np.isclose(load, other_c,
                                                                             rtol=1e-6))
    located = [kit_cell(point, slews, loads) for point in points]
    assert any(i == len(slews) - 2 for i, _, _, _ in located)
    assert any(j == 0 for _, j, _, _ in located)
    assert (len(slews) - 2, 0) in {(i, j) for i, j, _, _ in located}


def test_regions_in_order_with_equal_spread(grid, dense):
    slews, loads = grid
    rows, columns = len(slews) - 1, len(loads) - 1
    trained = set(sampler.initial_points(slews, loads))
    points = first_points(grid, dense, trained, np.zeros(len(
        holdout.audit_candidates(slews, loads))))
    located = [kit_cell(point, slews, loads) for point in points]
    nodes = [holdout.near_node((i, j, round(share_s, 6), round(share_c, 6)))
             for i, j, share_s, share_c in located]
    assert located[0][:2] == located[1][:2] == (rows - 1, 0)
    assert nodes[2][0] == nodes[4][0] == rows and nodes[2][1] < nodes[4][1]
    assert nodes[3][1] == nodes[5][1] == 0 and nodes[3][0] > nodes[5][0]
    assert not {nodes[2], nodes[3], nodes[4], nodes[5]} & trained
    assert located[6][0] == rows - 1 and located[7][1] == 0
    assert located[8][:2] in {(0, 0), (0, columns - 1), (rows - 1, columns - 1)}


def test_no_first_point_beside_a_trained_node(grid, dense):
    slews, loads = grid
    trained = set(sampler.initial_points(slews, loads))
    for point in first_points(grid, dense, trained):
        i, j, share_s, share_c = kit_cell(point, slews, loads)
        assert holdout.near_node((i, j, round(share_s, 6), round(share_c, 6))) not in trained


@pytest.mark.parametrize("larger_first", [True, False])
def test_placement_takes_the_larger_spread_in_either_order(grid, dense, larger_first):
    slews, loads = grid
    every = holdout.audit_candidates(slews, loads)
    spread = np.zeros(len(every))
    corner = [index for index, candidate in enumerate(every)
              if candidate[:2] == (len(slews) - 2, 0)]
    first, second = corner[5], corner[10]
    spread[first], spread[second] = (0.9, 0.4) if larger_first else (0.4, 0.9)
    point = first_points(grid, dense, set(), spread)[0]
    expected = every[first if larger_first else second]
    assert point[1:] == (expected[4], expected[5])


def test_untrained_edge_node_is_audited_just_off(grid, dense):
    slews, loads = grid
    rows, columns = len(slews) - 1, len(loads) - 1
    every = holdout.audit_candidates(slews, loads)
    trained = {(i, j) for i in range(rows + 1) for j in range(columns + 1)} - {(3, 0)}
    spread = np.zeros(len(every))
    points = first_points(grid, dense, trained, spread)
    near = [point for point in points if holdout.near_node(
        tuple(round(value, 6) for value in kit_cell(point, slews, loads))) == (3, 0)]
    assert near, "no point just off the untrained edge node"


@pytest.mark.parametrize("spread, message", [
    ([math.nan], "not a finite share"), ([-0.1], "not a finite share"), ([], "spreads for")])
def test_garbled_spread_fails(grid, dense, spread, message):
    slews, loads = grid
    candidates, values = candidates_of(grid, dense)
    values = (list(values[:-1]) + spread) if spread else values[:-1]
    with pytest.raises(HoldoutError, match=message):
        holdout.first_audit_points(candidates, values, len(slews) - 1, len(loads) - 1, set())


@pytest.mark.parametrize("axis", [[0.01], [0.01, math.nan, 1.0], [0.1, 0.01, 1.0],
                                  [0.0, 0.1, 1.0], [[0.01, 0.1], [0.2, 1.0]]],
                         ids=["one node", "nan", "falling", "zero", "two rows"])
def test_garbled_axis_fails(grid, dense, axis):
    with pytest.raises(HoldoutError, match="rising list"):
        holdout.audit_candidates(axis, grid[1])
    every = holdout.audit_candidates(*grid)
    with pytest.raises(HoldoutError, match="rising list"):
        holdout.clear_candidates(every, np.zeros(len(every)), *grid, axis, dense[1])


# ----------------------------------------------------------------------------
# Points added past the trigger
# ----------------------------------------------------------------------------

def audited(grid, dense, first_share, added_share, trigger_at=0):
    """The audit of a flat table whose first points are off by 0.3 of the
    bound, one of them by first_share, and every added point by added_share."""
    slews, loads = grid
    candidates, spread = candidates_of(grid, dense)
    runs = []

    def measure(points):
        runs.append(len(points))
        if len(runs) == 1:
            return [direct(first_share if index == trigger_at else 0.3)
                    for index in range(len(points))]
        return [direct(added_share) for _ in points]

    points, verdict = holdout.directed_audit("A->Y", FLAT, candidates, spread, len(slews) - 1,
                                             len(loads) - 1, set(), measure)
    return points, verdict, runs


def test_point_past_the_trigger_adds_points_that_find_a_miss(grid, dense):
    points, verdict, runs = audited(grid, dense, holdout.AUDIT_TRIGGER + 0.001, 1.2)
    added = min(holdout.AUDIT_AROUND, holdout.AUDIT_EXTRA)
    assert runs == [holdout.AUDIT_POINTS, added]
    assert verdict["added"] == added and not verdict["accepted"]
    assert verdict["figures"]["cell_rise"]["worst"]["share"] == pytest.approx(1.2)
    assert len(points) == holdout.AUDIT_POINTS + added
    assert not holdout.cell_verdict(INVERTER_4, CORNER, [verdict])["accepted"]


def test_point_just_below_the_trigger_adds_none(grid, dense):
    points, verdict, runs = audited(grid, dense, holdout.AUDIT_TRIGGER - 0.001, 1.2)
    assert runs == [holdout.AUDIT_POINTS] and verdict["added"] == 0 and verdict["accepted"]


def test_added_points_stop_at_the_count(grid, dense):
    # every added point triggers again, so only the count stops the audit
    points, verdict, runs = audited(grid, dense, 0.9, 0.9)
    assert sum(runs) == holdout.AUDIT_POINTS + holdout.AUDIT_EXTRA
    assert verdict["added"] == holdout.AUDIT_EXTRA and verdict["accepted"]
    assert len({point[1:] for point in points}) == len(points)


def test_a_miss_among_the_first_points_adds_none(grid, dense):
    _, verdict, runs = audited(grid, dense, 1.001, 0.0)
    assert runs == [holdout.AUDIT_POINTS] and not verdict["accepted"]


def test_added_points_lie_on_the_sides_in_order(grid, dense):
    slews, loads = grid
    points, _, _ = audited(grid, dense, 0.8, 0.3)
    trigger = kit_cell(points[0], slews, loads)
    sides = []
    for point in points[holdout.AUDIT_POINTS:]:
        other = kit_cell(point, slews, loads)
        step_s = other[0] + other[2] - trigger[0] - trigger[2]
        step_c = other[1] + other[3] - trigger[1] - trigger[3]
        major, minor = sorted((abs(step_s), abs(step_c)), reverse=True)
        assert minor <= holdout.AROUND_CONE * major and major < 1.0
        sides.append(("slower" if step_s > 0 else "faster") if abs(step_s) >= abs(step_c)
                     else ("larger" if step_c > 0 else "smaller"))
    assert sides == list(holdout.AROUND_SIDES[:len(sides)]) and len(sides) == \
        min(holdout.AUDIT_AROUND, holdout.AUDIT_EXTRA)


@pytest.mark.parametrize("trigger_at", range(holdout.AUDIT_POINTS))
def test_added_points_clear_nodes_already_held(grid, dense, trigger_at):
    slews, loads = grid
    trained = set(sampler.initial_points(slews, loads))
    candidates, spread = candidates_of(grid, dense)

    def measure(points):
        return [direct(0.8 if len(points) == holdout.AUDIT_POINTS and index == trigger_at
                       else 0.3) for index in range(len(points))]

    points, verdict = holdout.directed_audit("A->Y", FLAT, candidates, spread, len(slews) - 1,
                                             len(loads) - 1, trained, measure)
    assert verdict["added"] > 0
    held = set(trained)
    for index, point in enumerate(points):
        node = holdout.near_node(tuple(round(value, 6) for value in kit_cell(point, slews, loads)))
        assert node is None or node not in held, f"point {index} sits beside {node}"
        if node is not None:
            held.add(node)
        _, slew, load = point
        assert holdout.clearance(np.union1d(dense[0], slews), slew) >= NODE_CLEARANCE
        assert holdout.clearance(np.union1d(dense[1], loads), load) >= NODE_CLEARANCE


def test_a_diagonal_neighbour_does_not_stand_for_a_side(grid, dense):
    # beside the holdout's free diagonal the nearer smaller-load candidate is
    # diagonal, so the side takes the one straight below
    slews, loads = grid
    candidates, _ = candidates_of(grid, dense)
    index = candidates.index(next(c for c in candidates if c[:4] == (5, 0, 0.7, 0.7)))
    around = [candidates[k][:4] for k in holdout.points_around(index, candidates, {index})]
    assert (5, 0, 0.7, 0.08) in around and (5, 0, 0.92, 0.3) not in around


def test_worst_point_in_either_order():
    table = tables.Table([0.1, 1.0], [0.01, 0.1], [[0.5, 0.6], [0.7, 0.8]])
    written = {kind: table for kind in TABLE_KINDS}
    points = [("audit a", 0.1, 0.01), ("audit b", 1.0, 0.1)]
    measured = [{kind: 0.5 / 1.02 for kind in TABLE_KINDS},
                {kind: 0.8 / 1.04 for kind in TABLE_KINDS}]
    for order in ([0, 1], [1, 0]):
        result = holdout.judge_arc("A->Y", written, [points[k] for k in order],
                                   [measured[k] for k in order])
        assert result["figures"]["cell_rise"]["worst"]["label"] == "audit b"
        assert result["figures"]["cell_rise"]["worst"]["share"] == pytest.approx(0.8, rel=1e-9)


# ----------------------------------------------------------------------------
# Records of a small build
# ----------------------------------------------------------------------------

def fit_record(name):
    record = {"cell": name, "corner": CORNER, **recorded.load(WRITTEN)["cells"][name]}
    slews, loads = kit.index_grid(name)
    record["grid"] = {"slews_ns": list(slews), "loads_pf": list(loads)}
    record["counts"] = {"sessions": 1, "simulated": 36, "attempts": 36, "warnings": 0}
    record["wall_seconds"] = 30.0
    record["environment"] = dict(ENVIRONMENT)
    for arc, cell_arc in zip(record["arcs"], cells.load()[name].arcs):
        arc["related_pin"], arc["output_pin"] = cell_arc.related_pin, cell_arc.output_pin
        arc["training"] = [list(node) for node in sampler.initial_points(slews, loads)]
        arc["stage_depth"] = 1
        arc["interpolation_axis_share"] = [0.05, 0.04]
        arc["figures"] = {kind: {"correction_cap_share": 0.1} for kind in TABLE_KINDS}
        arc["audit_spread"] = [0.0] * len(holdout.audit_candidates(slews, loads))
    return record


def digest_of(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def verdict_record(build, name, share, judge):
    """A verdict of every arc at its written tables' last node, with each
    table off by share of the bound there."""
    fit = json.loads(flow.Paths(build, CORNER, name).fit.read_text())
    arcs, per_arc = [], {}
    for arc, cell_arc in zip(fit["arcs"], cells.load()[name].arcs):
        written = {kind: flow.table_from(table) for kind, table in arc["tables"].items()}
        first = written["cell_rise"]
        point = (f"{judge} point", float(first.index_1[-1]), float(first.index_2[-1]))
        measured = {kind: float(table.values[-1, -1]) / (1 + holdout.BOUND_SHARE * share)
                    for kind, table in written.items()}
        measured["step_ns"] = 0.001
        arc_name = f"{cell_arc.related_pin}->{cell_arc.output_pin}"
        if judge == "holdout":
            arcs.append(holdout.step_checked_holdout(
                arc_name, written, [point], lambda points, divisor: [dict(measured)]))
        else:
            arcs.append(holdout.judge_arc(arc_name, written, [point], [measured]))
        per_arc[arc_name] = 1
    record = holdout.cell_verdict(name, CORNER, arcs)
    record.update(counts={"sessions": 1, "simulated": 8, "attempts": 8, "warnings": 0},
                  wall_seconds=2.0, points_per_arc=per_arc,
                  fit_digest=digest_of(flow.Paths(build, CORNER, name).fit))
    return record


def small_build(build, audit=None, held=None, names=None):
    """Fit, audit and holdout records of the named cells (all by default),
    each judged at the share of the bound given; None writes no record."""
    for name in names or CELL_NAMES:
        paths = flow.Paths(build, CORNER, name)
        flow.write_json(paths.fit, fit_record(name))
        for judge, share in (("audit", audit), ("holdout", held)):
            if share is not None:
                flow.write_json(getattr(paths, judge), verdict_record(build, name, share, judge))
    return build


def status_of(build, name=INVERTER_4):
    return flow.Paths(build, CORNER, name).status.read_text()


def liberty(build, proof, name=INVERTER_4):
    """make lib leaves no holdout record, so one is set aside for a build
    without proof and put back after it."""
    paths = flow.Paths(build, CORNER, name)
    if proof or not paths.holdout.exists():
        return flow.write_liberty(name, CORNER, build, proof=proof)
    held = paths.holdout.read_text()
    paths.holdout.unlink()
    try:
        return flow.write_liberty(name, CORNER, build, proof=proof)
    finally:
        paths.holdout.write_text(held)


# ----------------------------------------------------------------------------
# Verdict of a cell
# ----------------------------------------------------------------------------

def test_shares_are_just_inside_and_just_past(tmp_path):
    small_build(tmp_path, audit=INSIDE, held=PAST, names=[INVERTER_4])
    paths = flow.Paths(tmp_path, CORNER, INVERTER_4)
    audit = flow.read_json(paths.audit, "audit")
    held = flow.read_json(paths.holdout, "holdout")
    assert audit["accepted"] and audit["worst"]["share"] == pytest.approx(INSIDE, rel=1e-9)
    assert not held["accepted"] and held["worst"]["share"] == pytest.approx(PAST, rel=1e-9)


def test_early_stop_with_passing_audit_and_failing_holdout(tmp_path):
    build = small_build(tmp_path, audit=INSIDE, held=PAST)
    paths = flow.Paths(build, CORNER, INVERTER_4)

    # make lib alone writes the cell, and a holdout of the same fit leaves it out
    assert liberty(build, proof=False)
    assert paths.library.exists()
    assert status_of(build) == "accepted by audit\n"
    assert not flow.write_liberty(INVERTER_4, CORNER, build, proof=False)
    assert status_of(build).splitlines()[-1] == "judged by audit and holdout"

    assert not liberty(build, proof=True)
    assert not paths.library.exists()
    lines = status_of(build).splitlines()
    assert lines[0].startswith(f"left out by holdout: {INVERTER_4} at {CORNER}: A->Y")
    assert lines[1:] == ["judged by audit and holdout"]

    # in CI the cell is left out of the merged library and listed
    for name in CELL_NAMES:
        if name != INVERTER_4:
            flow.write_json(flow.Paths(build, CORNER, name).holdout,
                            verdict_record(build, name, 0.5, "holdout"))
            liberty(build, proof=True, name=name)
    merged = tmp_path / "merged.lib"
    written = flow.merge_corner(CORNER, build, merged, proof=True)
    assert paths.library not in written and len(written) == len(CELL_NAMES) - 1
    assert INVERTER_4 not in merged.read_text()
    fits = {name: flow.read_json(flow.Paths(build, CORNER, name).fit, "fit")
            for name in CELL_NAMES}
    verdicts = {name: flow.judged_verdicts(name, CORNER, build) for name in fits}
    assert set(secondroute.left_out(fits, verdicts)) == {INVERTER_4}
    assert "the holdout did not accept it" in secondroute.left_out(fits, verdicts)[INVERTER_4]


@pytest.mark.parametrize("proof, judges", [(False, "audit"), (True, "audit and holdout")])
def test_failing_audit_leaves_the_cell_out(tmp_path, proof, judges):
    small_build(tmp_path, audit=PAST, held=INSIDE, names=[INVERTER_4])
    assert not liberty(tmp_path, proof)
    lines = status_of(tmp_path).splitlines()
    assert lines[0].startswith("left out by audit: ") and lines[1:] == [f"judged by {judges}"]


def test_both_misses_are_named(tmp_path):
    small_build(tmp_path, audit=PAST, held=2.0, names=[INVERTER_4])
    assert not liberty(tmp_path, proof=True)
    lines = status_of(tmp_path).splitlines()
    assert [line.split(":")[0] for line in lines] == ["left out by audit", "left out by holdout",
                                                      "judged by audit and holdout"]
    assert "2.00 of the bound" in lines[1]


def test_accepted_by_both(tmp_path):
    small_build(tmp_path, audit=INSIDE, held=INSIDE, names=[INVERTER_4])
    assert liberty(tmp_path, proof=True)
    assert status_of(tmp_path) == "accepted by audit and holdout\n"


@pytest.mark.parametrize("proof", [False, True])
def test_missing_audit_record_fails(tmp_path, proof):
    small_build(tmp_path, audit=None, held=INSIDE, names=[INVERTER_4])
    with pytest.raises(FlowError, match="audit verdict .* is missing"):
        liberty(tmp_path, proof)


def test_missing_holdout_record_fails_only_the_proof(tmp_path):
    small_build(tmp_path, audit=INSIDE, held=None, names=[INVERTER_4])
    with pytest.raises(FlowError, match="holdout verdict .* is missing"):
        liberty(tmp_path, proof=True)
    assert liberty(tmp_path, proof=False)


@pytest.mark.parametrize("judge, proof", [("audit", False), ("audit", True), ("holdout", True)])
def test_stale_fit_digest_fails(tmp_path, judge, proof):
    small_build(tmp_path, audit=INSIDE, held=INSIDE, names=[INVERTER_4])
    path = getattr(flow.Paths(tmp_path, CORNER, INVERTER_4), judge)
    record = flow.read_json(path, judge)
    record["fit_digest"] = record["fit_digest"][:-1] + ("0" if record["fit_digest"][-1] != "0"
                                                        else "1")
    flow.write_json(path, record)
    with pytest.raises(FlowError, match=f"{judge} verdict .* is stale"):
        liberty(tmp_path, proof)


def test_stale_holdout_is_ignored_without_the_proof(tmp_path):
    small_build(tmp_path, audit=INSIDE, held=INSIDE, names=[INVERTER_4])
    path = flow.Paths(tmp_path, CORNER, INVERTER_4).holdout
    record = flow.read_json(path, "holdout")
    del record["fit_digest"]
    flow.write_json(path, record)
    assert liberty(tmp_path, proof=False)
    with pytest.raises(FlowError, match="stale"):
        liberty(tmp_path, proof=True)


def test_one_changed_byte_of_the_fit_makes_both_stale(tmp_path):
    small_build(tmp_path, audit=INSIDE, held=INSIDE, names=[INVERTER_4])
    fit = flow.Paths(tmp_path, CORNER, INVERTER_4).fit
    fit.write_text(fit.read_text() + " ")
    for proof in (False, True):
        with pytest.raises(FlowError, match="audit verdict .* is stale"):
            liberty(tmp_path, proof)


@pytest.mark.parametrize("text", ['{"accepted": tru', "", '{"fit_digest": "x"}',
                                  '{"accepted": "yes"}', "[]"],
                         ids=["garbled", "empty", "no flag", "text flag", "list"])
def test_garbled_audit_record_fails(tmp_path, text):
    small_build(tmp_path, audit=INSIDE, held=INSIDE, names=[INVERTER_4])
    flow.Paths(tmp_path, CORNER, INVERTER_4).audit.write_text(text)
    with pytest.raises(FlowError, match="audit verdict"):
        liberty(tmp_path, proof=False)


def test_garbled_fit_fails(tmp_path):
    small_build(tmp_path, audit=INSIDE, names=[INVERTER_4])
    flow.Paths(tmp_path, CORNER, INVERTER_4).fit.write_bytes(b'{"cell": \xff')
    with pytest.raises(FlowError, match="not readable JSON"):
        liberty(tmp_path, proof=False)


def test_fit_failure_is_left_out_by_both(tmp_path):
    paths = flow.Paths(tmp_path, CORNER, INVERTER_4)
    failure = {"arc": "A->Y", "reason": "cell_rise: planted by the test"}
    flow.write_json(paths.fit, {"cell": INVERTER_4, "corner": CORNER, "arcs": [],
                                "fit_failed": failure})
    for judge in ("audit", "holdout"):
        record = holdout.fit_failure_verdict(INVERTER_4, CORNER, failure)
        record["fit_digest"] = digest_of(paths.fit)
        flow.write_json(getattr(paths, judge), record)
    assert not liberty(tmp_path, proof=True)
    assert status_of(tmp_path).count("did not stand: cell_rise: planted") == 2


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def judged_build(build, proof_cells):
    small_build(build, audit=INSIDE, held=INSIDE)
    for name in CELL_NAMES:
        liberty(build, proof=name in proof_cells, name=name)
    return build


def test_merge_with_proof_refuses_a_status_of_make_lib(tmp_path):
    names = list(CELL_NAMES)
    build = judged_build(tmp_path, proof_cells=names[1:])
    merged = tmp_path / "merged.lib"
    with pytest.raises(FlowError, match=f"{names[0]}.status was judged by the audit alone"):
        flow.merge_corner(CORNER, build, merged, proof=True)
    assert not merged.exists()
    assert len(flow.merge_corner(CORNER, build, merged)) == len(names)

    liberty(build, proof=True, name=names[0])
    assert len(flow.merge_corner(CORNER, build, merged, proof=True)) == len(names)


@pytest.mark.parametrize("text", ["accepted\n", "left out: A->Y misses\n", "",
                                  "accepted by audit and sign-off\n",
                                  "left out by audit: x\n",
                                  "accepted by holdout\n",
                                  "accepted by audit\njudged by audit\n"],
                         ids=["old accepted", "old left out", "empty", "other judge",
                              "no judges", "holdout alone", "two lines"])
def test_merge_refuses_a_garbled_status(tmp_path, text):
    build = judged_build(tmp_path, proof_cells=list(CELL_NAMES))
    flow.Paths(build, CORNER, ISOBUF).status.write_text(text)
    with pytest.raises(FlowError, match="isobufsrc_2.status"):
        flow.merge_corner(CORNER, build, tmp_path / "merged.lib")


def test_merge_refuses_an_accepted_cell_without_its_library(tmp_path):
    build = judged_build(tmp_path, proof_cells=[])
    flow.Paths(build, CORNER, ISOBUF).library.unlink()
    with pytest.raises(FlowError, match="isobufsrc_2.lib is missing"):
        flow.merge_corner(CORNER, build, tmp_path / "merged.lib")


def test_cli_passes_the_proof(tmp_path, capsys):
    build = small_build(tmp_path, audit=INSIDE)
    common = ["--corner", CORNER, "--build", str(build)]
    for name in CELL_NAMES:
        assert cli.main(["liberty", name, *common]) == 0
    merged = str(tmp_path / "merged.lib")
    assert cli.main(["merge", *common, "--output", merged]) == 0
    assert cli.main(["merge", *common, "--output", merged, "--proof"]) == 2
    assert "judged by the audit alone" in capsys.readouterr().err
    small_build(tmp_path, audit=INSIDE, held=PAST)
    for name in CELL_NAMES:
        assert cli.main(["liberty", name, *common, "--proof"]) == 0
    assert cli.main(["merge", *common, "--output", merged, "--proof"]) == 2
    assert "no cell was accepted" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Verdicts as judged
# ----------------------------------------------------------------------------

def test_verdicts_follow_the_status(tmp_path):
    build = small_build(tmp_path, audit=INSIDE, held=PAST, names=[INVERTER_4])
    liberty(build, proof=False)
    assert list(flow.judged_verdicts(INVERTER_4, CORNER, build)) == ["audit"]
    assert flow.first_miss(flow.judged_verdicts(INVERTER_4, CORNER, build)) is None

    liberty(build, proof=True)
    judged = flow.judged_verdicts(INVERTER_4, CORNER, build)
    assert list(judged) == ["audit", "holdout"]
    judge, text = flow.first_miss(judged)
    assert judge == "holdout" and "A->Y" in text


def test_first_miss_takes_the_audit_first(tmp_path):
    build = small_build(tmp_path, audit=1.5, held=3.0, names=[INVERTER_4])
    liberty(build, proof=True)
    judge, text = flow.first_miss(flow.judged_verdicts(INVERTER_4, CORNER, build))
    assert judge == "audit" and "1.50 of the bound" in text


def test_verdict_rewritten_after_the_status_fails(tmp_path):
    build = small_build(tmp_path, audit=INSIDE, names=[INVERTER_4])
    liberty(build, proof=False)
    flow.write_json(flow.Paths(build, CORNER, INVERTER_4).audit,
                    verdict_record(build, INVERTER_4, PAST, "audit"))
    with pytest.raises(FlowError, match="does not match"):
        flow.judged_verdicts(INVERTER_4, CORNER, build)


def test_missing_status_fails(tmp_path):
    small_build(tmp_path, audit=INSIDE, names=[INVERTER_4])
    with pytest.raises(FlowError, match="was not judged"):
        flow.judged_verdicts(INVERTER_4, CORNER, tmp_path)


# ----------------------------------------------------------------------------
# Audit and holdout runs
# ----------------------------------------------------------------------------

class TableBench:
    """Stands in for ArcBench and answers every point with the written
    tables of the arc, scaled by factor."""

    factor = 1.0
    fit = None
    calls = []

    def __init__(self, cell, arc, corner, conventions, subcircuit, folder, *args,
                 step_divisor=1):
        self.sessions, self.simulated, self.attempts, self.warnings = 1, 0, 0, 0
        index = [item.related_pin for item in cell.arcs].index(arc.related_pin)
        self.tables = {kind: flow.table_from(table)
                       for kind, table in self.fit["arcs"][index]["tables"].items()}
        self.folder = folder

    def measure(self, points):
        TableBench.calls.append((self.folder.name, len(points)))
        self.simulated += len(points)
        return [{**{kind: tables.bilinear(table, point.slew, point.load) * self.factor
                    for kind, table in self.tables.items()}, "step_ns": 0.001}
                for point in points]

    def close(self):
        pass


@pytest.fixture
def table_bench(monkeypatch, tmp_path):
    small_build(tmp_path, names=[ISOBUF])
    TableBench.fit = fit_record(ISOBUF)
    TableBench.calls = []
    monkeypatch.setattr(flow, "ArcBench", TableBench)
    return tmp_path


def test_audit_run_records_its_fit_and_counts(table_bench):
    record = flow.run_audit(ISOBUF, CORNER, table_bench)
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    assert record == flow.read_json(paths.audit, "audit")
    assert record["accepted"] and record["fit_digest"] == digest_of(paths.fit)
    count = holdout.AUDIT_POINTS
    assert record["points_per_arc"] == {"A->X": count, "SLEEP->X": count}
    assert record["counts"]["simulated"] == 2 * count
    assert TableBench.calls == [("audit_A", count), ("audit_SLEEP", count)]
    labels = [arc["figures"]["cell_rise"]["worst"]["label"] for arc in record["arcs"]]
    assert all(label.startswith("audit cell") for label in labels)


def test_holdout_run_records_its_fit_and_counts(table_bench):
    record = flow.run_holdout(ISOBUF, CORNER, table_bench)
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    assert record["fit_digest"] == digest_of(paths.fit)
    # every untrained node, two points in each of the 36 kit cells and max_capacitance
    count = 49 - sampler.INITIAL_POINTS + 72 + 1
    assert record["points_per_arc"] == {"A->X": count, "SLEEP->X": count}
    checked = [len(arc["step_check"]["points"]) for arc in record["arcs"]]
    assert all(1 <= number <= 9 for number in checked)
    assert TableBench.calls == [("holdout_A", count), ("holdout_A_step4", checked[0]),
                                ("holdout_SLEEP", count), ("holdout_SLEEP_step4", checked[1])]
    assert record["counts"]["simulated"] == 2 * count + sum(checked)
    assert [arc["step_check"]["finer_step"] for arc in record["arcs"]] == [False, False]
    assert [arc["step_check"]["extra_runs"] for arc in record["arcs"]] == checked


def test_audit_of_a_fit_without_spread_fails(table_bench):
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    fit = flow.read_json(paths.fit, "fit")
    del fit["arcs"][1]["audit_spread"]
    flow.write_json(paths.fit, fit)
    with pytest.raises(FlowError, match="SLEEP->X has no audit spread"):
        flow.run_audit(ISOBUF, CORNER, table_bench)


def near_miss(share):
    return 1 / (1 + holdout.BOUND_SHARE * share)


@pytest.mark.parametrize("dropped, added", [(0, 3), (24, 3), (25, 2), (27, 0), (30, 0)])
def test_added_points_stop_at_a_sweep_of_runs(table_bench, dropped, added):
    # 12 training runs, the runs of a dropped prior and the audit stay below 49
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    fit = flow.read_json(paths.fit, "fit")
    for arc in fit["arcs"]:
        arc["dropped"] = [[6, 6]] * dropped
    flow.write_json(paths.fit, fit)
    TableBench.factor = near_miss(0.8)
    try:
        record = flow.run_audit(ISOBUF, CORNER, table_bench)
    finally:
        TableBench.factor = 1.0
    assert record["points_per_arc"] == {"A->X": holdout.AUDIT_POINTS + added,
                                        "SLEEP->X": holdout.AUDIT_POINTS + added}
    assert all(arc["added"] == added for arc in record["arcs"])


@pytest.mark.parametrize("change, message", [
    (lambda fit: fit["arcs"].pop(), "holds arcs"),
    (lambda fit: fit["arcs"].reverse(), "holds arcs"),
    (lambda fit: fit["arcs"][0].update(training=[[0, 0], [0, 0]]), "not distinct nodes"),
    (lambda fit: fit["arcs"][0].update(training=[[99, 99]]), "not distinct nodes"),
    (lambda fit: fit["arcs"][0]["tables"]["cell_fall"].update(
        index_1=[value * 1.001 for value in fit["arcs"][0]["tables"]["cell_fall"]["index_1"]]),
     "the axes of .* differ"),
])
@pytest.mark.parametrize("judge", ["audit", "holdout"])
def test_garbled_arcs_of_a_fit_fail(table_bench, change, message, judge):
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    fit = flow.read_json(paths.fit, "fit")
    change(fit)
    flow.write_json(paths.fit, fit)
    run = flow.run_audit if judge == "audit" else flow.run_holdout
    with pytest.raises(FlowError, match=message):
        run(ISOBUF, CORNER, table_bench)


def test_audit_run_misses_past_the_bound(table_bench):
    TableBench.factor = 1 / (1 + holdout.BOUND_SHARE * PAST)
    try:
        record = flow.run_audit(ISOBUF, CORNER, table_bench)
    finally:
        TableBench.factor = 1.0
    assert not record["accepted"]
    assert record["worst"]["share"] >= PAST * (1 - 1e-9)


def test_audit_of_a_failed_fit_runs_nothing(table_bench, capsys):
    paths = flow.Paths(table_bench, CORNER, ISOBUF)
    flow.write_json(paths.fit, {"cell": ISOBUF, "corner": CORNER, "arcs": [],
                                "fit_failed": {"arc": "A->X", "reason": "planted"}})
    assert cli.main(["audit", ISOBUF, "--corner", CORNER, "--build", str(table_bench)]) == 0
    record = flow.read_json(paths.audit, "audit")
    assert record["fit_digest"] == digest_of(paths.fit) and record["points_per_arc"] == {}
    assert TableBench.calls == []
    assert "left out by audit" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Side report
# ----------------------------------------------------------------------------

HAND = {"tau_ns": 0.0127, "reference": {"cell": PREFIX + "clkinvkapwr_1", "tolerance": 0.1,
                                        "rows": []},
        "path": {"not_run": "the test gives no path"},
        "max_capacitance": {"rows": [{"cell": PREFIX + "clkinvkapwr_1", "pin": "Y", "max_capacitance_pf": 0.19,
                                       "limit": "grid", "arc": "A->Y", "edge": "fall",
                                       "direct_ns": 1.34, "max_transition_ns": 1.5,
                                       "share": 2.34, "passed": True}],
                            "left_out": {}, "passed": True}}


def report(build):
    fits = {name: flow.read_json(flow.Paths(build, CORNER, name).fit, "fit")
            for name in CELL_NAMES}
    verdicts = {name: flow.judged_verdicts(name, CORNER, build) for name in fits}
    return sidereport.markdown(CORNER, fits, verdicts, [], HAND, "test")


def section(text, number):
    return text.split(f"## {number} ")[1].split("\n## ")[0]


def test_report_says_when_the_holdout_was_not_run(tmp_path):
    text = report(judged_build(tmp_path, proof_cells=[]))
    first = section(text, 1)
    assert "The holdout was not run in this build." in first
    assert "| training | audit |" in first and f"| {INSIDE:.2f} |" in first
    assert "| not run |" in section(text, 2)
    assert "fit, audit and hand-check records" in text
    assert "The step check was not run, because the holdout was not run" in first


def test_report_keeps_the_holdout_when_it_was_run(tmp_path):
    build = small_build(tmp_path, audit=INSIDE, held=0.5)
    for name in CELL_NAMES:
        liberty(build, proof=True, name=name)
    text = report(build)
    first = section(text, 1)
    assert "not run" not in section(text, 2) and "not run" not in first
    assert "| training | holdout |" in first
    assert "| 0.50 |" in first and f"| {INSIDE:.2f} |" not in first
    assert "fit, audit, holdout and hand-check records" in text
    step = first.split("### 1.1 ")[1]
    assert "| lpflow_clkinvkapwr_4 | A->Y | 1 | holdout point |" in step
    assert "| 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | no | 1 |" in step
    assert f"The largest step share at {CORNER} is 0.000" in step
    assert "No arc ran its holdout at the finer step." in step


def step_checked_build(tmp_path, change):
    """A proof build whose clkinvkapwr_4 holdout record has its first arc
    changed before the cells are written."""
    build = small_build(tmp_path, audit=INSIDE, held=0.5)
    path = flow.Paths(build, CORNER, INVERTER_4).holdout
    record = flow.read_json(path, "holdout")
    change(record["arcs"][0])
    flow.write_json(path, record)
    for name in CELL_NAMES:
        liberty(build, proof=True, name=name)
    return build


def test_report_names_an_arc_judged_at_the_finer_step(tmp_path):
    build = step_checked_build(tmp_path, lambda arc: arc["step_check"].update(
        largest=0.25, finer_step=True, shares={kind: 0.25 for kind in holdout.TABLE_KINDS}))
    step = section(report(build), 1).split("### 1.1 ")[1]
    assert "| 0.250 | 0.250 | 0.250 | 0.250 | 0.250 | yes | 1 |" in step
    assert f"The largest step share at {CORNER} is 0.250, of lpflow_clkinvkapwr_4 A->Y." in step
    assert "Judged at the finer step: lpflow_clkinvkapwr_4 A->Y." in step


def test_report_of_a_holdout_without_a_step_check_fails(tmp_path):
    build = step_checked_build(tmp_path, lambda arc: arc.pop("step_check"))
    with pytest.raises(FlowError, match="no step check of A->Y, so it was written by an "
                                        "earlier flow"):
        report(build)


def test_report_with_the_holdout_of_some_cells_uses_the_audit(tmp_path):
    names = list(CELL_NAMES)
    build = judged_build(tmp_path, proof_cells=names[:1])
    first = section(report(build), 1)
    assert f"run for {names[0].split('__')[-1]} only" in first
    assert "| training | audit |" in first
    unheld = ", ".join(name.split("__")[-1] for name in names[1:])
    assert f"The step check was not run for {unheld}, whose holdout was not run." in first


# ----------------------------------------------------------------------------
# Commands that read the verdicts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("proof", [False, True])
def test_report_command_reads_either_build(tmp_path, capsys, monkeypatch, proof):
    # the DC drive runs of the recorded build stand in for ngspice
    drives = recorded.load(WRITTEN)["drives"]
    monkeypatch.setattr(secondroute, "dc_runs", lambda driven, curved, *args, **kwargs: ({
        (name, pin, edge): record for name in driven
        for pin, edges in drives[name].items() for edge, record in edges.items()}, {}))
    build = small_build(tmp_path, audit=INSIDE, held=0.5 if proof else None)
    for name in CELL_NAMES:
        liberty(build, proof=proof, name=name)
    flow.write_json(flow.hand_check_path(build, CORNER), {**HAND, "passed": True})
    output = tmp_path / "report.md"
    assert cli.main(["report", "--corner", CORNER, "--build", str(build),
                     "--output", str(output)]) == 0, capsys.readouterr().err
    text = output.read_text()
    assert ("The holdout was not run in this build." in text) != proof
    assert ("fit, audit, holdout and hand-check records" in text) == proof


def test_hand_check_reads_the_verdicts_as_judged(tmp_path, monkeypatch):
    build = small_build(tmp_path, audit=INSIDE, held=PAST)
    for name in CELL_NAMES:
        liberty(build, proof=False, name=name)
    seen = []

    def run(corner_name, build, fits, cell_table, root=None, left_out=None):
        seen.append(dict(left_out))
        return {"passed": True, "corner": corner_name,
                "reference": {"cell": handcheck.REFERENCE_CELL, "rows": []},
                "path": {"not_run": "the test runs no path"},
                "max_capacitance": {"passed": True, "rows": [], "left_out": {}}}
    monkeypatch.setattr(handcheck, "run", run)
    monkeypatch.setattr(cli, "print_hand_check", lambda record: None)
    command = ["hand-check", "--corner", CORNER, "--build", str(build)]

    assert cli.main(command) == 0
    liberty(build, proof=True, name=INVERTER_4)
    assert cli.main(command) == 0
    assert seen[0] == {}
    assert list(seen[1]) == [INVERTER_4]
    assert seen[1][INVERTER_4].startswith(f"by the holdout, {INVERTER_4} at {CORNER}: A->Y")

# ----------------------------------------------------------------------------
# test_holdout.py    holdout points, error bound and verdicts
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from ivcornerfit import holdout, kit, sampler, tables
from ivcornerfit.holdout import HoldoutError, TABLE_KINDS, bound_share, judge_arc
from ivcornerfit.tables import Table

INVERTER_4 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
POINT      = ("cell 0,0", 0.0123, 0.00456)


def flat_tables(value, **overrides):
    """2x2 tables around POINT, each one value throughout."""
    return {kind: Table([0.01, 1.5], [0.001, 0.2], np.full((2, 2), overrides.get(kind, value)))
            for kind in TABLE_KINDS}


def direct(value, step_ns=0.001, **overrides):
    return {**{kind: overrides.get(kind, value) for kind in TABLE_KINDS}, "step_ns": step_ns}


def verdict(arc, shares):
    return {"arc": arc, "accepted": max(shares.values()) <= 1.0,
            "figures": {kind: {"points": 1, "worst": {"share": share},
                               "accepted": share <= 1.0}
                        for kind, share in shares.items()}}


# ----------------------------------------------------------------------------
# Worst table
# ----------------------------------------------------------------------------

def test_worst_arc_either_order():
    first = verdict("A->Y", {"cell_rise": 0.4, "cell_fall": 0.9})
    second = verdict("SLEEP->Y", {"cell_rise": 1.3, "rise_transition": 0.2})
    for order in ([first, second], [second, first]):
        assert holdout.worst_of(order) == (1.3, "SLEEP->Y", "cell_rise")
        assert holdout.cell_verdict("cell", "tt_025C_1v50", order)["worst"] == {
            "arc": "SLEEP->Y", "table": "cell_rise", "share": 1.3}


def test_equal_errors_tie_the_same_way():
    first = verdict("SLEEP->Y", {"fall_transition": 0.7, "cell_rise": 0.7})
    second = verdict("A->Y", {"rise_transition": 0.7, "cell_fall": 0.7})
    reversed_figures = {**second, "figures": dict(reversed(second["figures"].items()))}
    for order in ([first, second], [second, first], [reversed_figures, first]):
        assert holdout.worst_of(order) == (0.7, "A->Y", "cell_fall")


# ----------------------------------------------------------------------------
# Error bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("table_ns, direct_ns, accepted", [
    (0.1 * 1.0501, 0.1, False),
    (0.1 * 1.0499, 0.1, True),
    (0.010 + 0.00201, 0.010, False),
    (0.010 + 0.00199, 0.010, True),
    (0.010 - 0.00201, 0.010, False),
])
def test_bound_edges(table_ns, direct_ns, accepted):
    assert (bound_share(table_ns, direct_ns) <= 1.0) == accepted

    result = judge_arc("A->Y", flat_tables(direct_ns, cell_fall=table_ns), [POINT],
                       [direct(direct_ns)])
    assert result["figures"]["cell_fall"]["accepted"] == accepted
    assert result["figures"]["cell_rise"]["accepted"]
    assert result["accepted"] == accepted


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

def test_missing_table_kind():
    written = flat_tables(0.05)
    del written["fall_transition"]
    with pytest.raises(HoldoutError, match="fall_transition"):
        judge_arc("A->Y", written, [POINT], [direct(0.05)])


def test_result_lacking_a_kind():
    measured = direct(0.05)
    del measured["rise_transition"]
    with pytest.raises(HoldoutError, match="rise_transition"):
        judge_arc("A->Y", flat_tables(0.05), [POINT], [measured])


def test_count_mismatch():
    with pytest.raises(HoldoutError):
        judge_arc("A->Y", flat_tables(0.05), [POINT], [direct(0.05), direct(0.05)])


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_direct(value):
    with pytest.raises(HoldoutError):
        judge_arc("A->Y", flat_tables(0.05), [POINT], [direct(0.05, cell_rise=value)])


# ----------------------------------------------------------------------------
# Step check
# ----------------------------------------------------------------------------

OTHER = ("cell 1,1", 0.0456, 0.0123)


class SteppedRuns:
    """Serves every point with one result at the normal step and another at
    the finer step."""

    def __init__(self, normal, finer):
        self.results, self.calls = {1: normal, holdout.STEP_DIVISOR: finer}, []

    def __call__(self, points, divisor):
        self.calls.append((len(points), divisor))
        return [dict(self.results[divisor]) for _ in points]


def moved_by(share, value=0.1):
    """A normal-step value that lies share of the bound from value."""
    return value + share * holdout.bound(value)


@pytest.mark.parametrize("share, finer", [(0.0999, False), (0.1001, True)])
def test_step_share_at_the_limit(share, finer):
    normal = direct(0.1, fall_transition=moved_by(share))
    shares = holdout.step_shares(normal, direct(0.1))
    assert shares["fall_transition"] == pytest.approx(share, rel=1e-9)
    assert holdout.past_step_share(shares) == finer

    runs = SteppedRuns(normal, direct(0.1))
    result = holdout.step_checked_holdout("A->Y", flat_tables(0.1), [POINT, OTHER], runs)
    check = result["step_check"]
    assert check["finer_step"] == finer and check["largest"] == pytest.approx(share, rel=1e-9)
    checked = len(check["points"])
    assert check["extra_runs"] == (2 if finer else checked)
    assert runs.calls == [(2, 1), (checked, 4)] + ([(2, 4)] if finer else [])


def test_worst_point_either_order():
    written = flat_tables(0.1)
    near, far = direct(0.1, cell_fall=0.102), direct(0.1, rise_transition=0.09)
    assert holdout.worst_point(written, [POINT, OTHER], [near, far]) == 1
    assert holdout.worst_point(written, [OTHER, POINT], [far, near]) == 0

    # equal shares need one position, because bilinear rounds apart elsewhere
    twins = [("node 2,2", *POINT[1:]), ("node 1,1", *POINT[1:])]
    assert holdout.worst_point(written, twins, [near, near]) == 1
    assert holdout.worst_point(written, twins[::-1], [near, near]) == 0


@pytest.mark.parametrize("finer", [
    {"cell_fall": None}, {"cell_fall": math.nan}, {"cell_fall": math.inf},
    {"cell_fall": "0.1"}, {"cell_fall": True},
], ids=["missing", "nan", "inf", "text", "flag"])
def test_garbled_finer_result_fails(finer):
    result = direct(0.1, **finer)
    if finer["cell_fall"] is None:
        del result["cell_fall"]
    with pytest.raises(HoldoutError, match="cell_fall"):
        holdout.step_shares(direct(0.1), result)

    def measure(points, divisor):
        return [direct(0.1) if divisor == 1 else result for _ in points]
    with pytest.raises(HoldoutError, match="cell_fall"):
        holdout.step_checked_holdout("A->Y", flat_tables(0.1), [POINT], measure)


def test_missing_finer_run_fails():
    def measure(points, divisor):
        return [direct(0.1) for _ in points] if divisor == 1 else []
    with pytest.raises(HoldoutError, match="0 finer-step results"):
        holdout.step_checked_holdout("A->Y", flat_tables(0.1), [POINT], measure)


class PointRuns:
    """Serves each point by its label, at the normal step and the finer one."""

    def __init__(self, normal, finer):
        self.results, self.calls = {1: normal, holdout.STEP_DIVISOR: finer}, []

    def __call__(self, points, divisor):
        self.calls.append(([label for label, _, _ in points], divisor))
        return [dict(self.results[divisor][label]) for label, _, _ in points]


@pytest.mark.parametrize("order", [1, -1])
def test_loosest_step_is_checked_beside_the_worst_point(order):
    # The worst point moves 0.03 of the bound at the finer step. The other
    # point ran at a four times coarser step against the same bound and
    # moves 0.103, so the arc must go to the finer step.
    points = [POINT, OTHER][::order]
    normal = {POINT[0]: direct(0.1, cell_fall=0.1015, rise_transition=moved_by(0.03)),
              OTHER[0]: direct(0.1, step_ns=0.004, rise_transition=moved_by(0.103))}
    finer = {POINT[0]: direct(0.1, cell_fall=0.1015), OTHER[0]: direct(0.1)}
    runs = PointRuns(normal, finer)
    result = holdout.step_checked_holdout("A->Y", flat_tables(0.1), points, runs)
    check = result["step_check"]
    assert sorted(entry["label"] for entry in check["points"]) == sorted([POINT[0], OTHER[0]])
    assert check["label"] == OTHER[0] and check["largest"] == pytest.approx(0.103)
    assert check["finer_step"] and check["extra_runs"] == 2
    assert runs.calls[-1] == ([label for label, _, _ in points], holdout.STEP_DIVISOR)


@pytest.mark.parametrize("step", [None, 0.0, math.nan, "0.001", True])
def test_run_without_its_time_step_fails(step):
    result = direct(0.1)
    if step is None:
        del result["step_ns"]
    else:
        result["step_ns"] = step
    with pytest.raises(HoldoutError, match="time step"):
        holdout.step_check_points(flat_tables(0.1), [POINT], [result])


def test_arc_past_the_step_share_is_judged_at_the_finer_step():
    """Inside the bound at the normal step, past it at the finer one."""
    runs = SteppedRuns(direct(0.1), direct(0.1, cell_rise=0.1 / 1.06))
    result = holdout.step_checked_holdout("A->Y", flat_tables(0.1), [POINT, OTHER], runs)
    assert runs.calls == [(2, 1), (1, 4), (2, 4)]
    assert result["step_check"]["finer_step"] and result["step_check"]["extra_runs"] == 2
    assert result["step_check"]["normal_worst_share"] == pytest.approx(0, abs=1e-9)
    assert not result["accepted"]
    assert result["figures"]["cell_rise"]["worst"]["direct_ns"] == 0.1 / 1.06
    assert result["figures"]["cell_fall"]["accepted"]


# ----------------------------------------------------------------------------
# Holdout points
# ----------------------------------------------------------------------------

def test_off_node_points_cover_last_row_and_column():
    slews, loads = kit.index_grid(INVERTER_4)
    dense_slews, dense_loads = tables.with_midpoints(slews), tables.with_midpoints(loads)
    trained = set(sampler.initial_points(slews, loads))
    points = holdout.holdout_points(slews, loads, trained, dense_slews, dense_loads)

    nodes = [(slew, load) for label, slew, load in points if label.startswith("node")]
    untrained = [(slews[i], loads[j]) for i in range(7) for j in range(7) if (i, j) not in trained]
    assert sorted(nodes) == sorted(untrained)

    off_node = [(slew, load) for label, slew, load in points if label.startswith("cell")]
    assert len(off_node) == 72
    assert any(slews[5] < slew < slews[6] for slew, _ in off_node)
    assert any(loads[5] < load < loads[6] for _, load in off_node)
    for slew, load in off_node:
        assert not np.any(np.isclose(dense_slews, slew, rtol=1e-6))
        assert not np.any(np.isclose(dense_loads, load, rtol=1e-6))


def test_dense_node_on_off_node_point_raises():
    slews, loads = kit.index_grid(INVERTER_4)
    share = holdout.OFF_NODE_SHARES[1][0]
    clash = math.exp((1 - share) * math.log(slews[2]) + share * math.log(slews[3]))
    dense_slews = np.sort(np.append(tables.with_midpoints(slews), clash))
    with pytest.raises(HoldoutError, match="dense node"):
        holdout.holdout_points(slews, loads, set(), dense_slews, tables.with_midpoints(loads))


# ----------------------------------------------------------------------------
# Miss text
# ----------------------------------------------------------------------------

def test_miss_text():
    result = judge_arc("A->Y", flat_tables(0.1, cell_rise=0.106), [POINT], [direct(0.1)])
    record = holdout.cell_verdict(INVERTER_4, "ss_125C_1v60", [result])
    text = holdout.miss_text(record)
    for part in (INVERTER_4, "ss_125C_1v60", "A->Y", "cell_rise", "+6.0 ps", "+6.0 %",
                 "slew 0.0123 ns", "load 0.00456 pF"):
        assert part in text, text


# ----------------------------------------------------------------------------
# max_capacitance point
# ----------------------------------------------------------------------------

MAX_SLEWS = np.array([0.01, 0.1, 1.5])
MAX_LOADS = np.array([0.0005, 0.01, 0.19])


def test_max_capacitance_at_the_largest_load_adds_no_point():
    """That point is the grid corner that training always holds."""
    assert holdout.max_capacitance_points(MAX_SLEWS, MAX_LOADS, 0.19) == []


def test_max_capacitance_below_the_largest_load_is_run():
    assert holdout.max_capacitance_points(MAX_SLEWS, MAX_LOADS, 0.19 * (1 - 1e-6)) == \
        [("max_capacitance", 1.5, 0.19 * (1 - 1e-6))]


@pytest.mark.parametrize("limit", [0.19 * 1.001, 0.0004, float("nan")])
def test_max_capacitance_outside_the_loads_fails(limit):
    with pytest.raises(holdout.HoldoutError, match="outside the kit loads"):
        holdout.max_capacitance_points(MAX_SLEWS, MAX_LOADS, limit)


def test_no_holdout_point_is_a_training_point():
    slews = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
    loads = np.array([0.0005, 0.00134725, 0.00363017, 0.00978149, 0.0263562, 0.0710169,
                      0.191355])
    trained = set(sampler.initial_points(slews, loads))
    points = holdout.holdout_points(slews, loads, trained, slews, loads)
    points += holdout.max_capacitance_points(slews, loads, loads[-1])
    nodes = {(float(slews[i]), float(loads[j])) for i, j in trained}
    assert not {(slew, load) for _, slew, load in points} & nodes

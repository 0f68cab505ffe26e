# ----------------------------------------------------------------------------
# holdout.py    written tables against direct runs at unseen points
# ----------------------------------------------------------------------------

import math

import numpy as np

from .stagefit import BOUND_FLOOR, BOUND_SHARE
from .tables import bilinear

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# off-node points inside each kit grid cell, as shares of the cell in ln s and
# ln C; the two mirror each other, so both the low-slew, high-load quarter and
# the high-slew, low-load quarter are probed
OFF_NODE_SHARES = ((0.3, 0.7), (0.7, 0.3))

# an off-node point must stay this far from every dense node, as a share of
# the dense interval in the log axis
NODE_CLEARANCE = 0.05

# The audit's candidates sit at these shares of each kit cell in ln s and
# ln C: just off each node, and at the holdout's depth on the diagonal that
# its off-node points leave free.
AUDIT_SHARES  = (0.08, 0.3, 0.7, 0.92)

# 9 first points and up to 3 more keep 36 training runs and the audit at 48,
# one below a 7 by 7 sweep. The trigger is the fit's 0.5 and interpolation's
# 0.2 of the bound.
AUDIT_POINTS  = 9
AUDIT_TRIGGER = 0.7
AUDIT_EXTRA   = 3
AUDIT_AROUND  = 4
AROUND_CONE   = 0.5

# Points added around a trigger go towards smaller loads and slower slews
# first, where the fits of the choosing corners missed most.
AROUND_SIDES = ("smaller", "slower", "faster", "larger")

# The holdout's worst points, and those whose runs took the largest time step
# against the bound, are run again at a four times finer step. The bound's
# budget leaves the direct runs' own step error a tenth of it.
STEP_DIVISOR = 4
STEP_SHARE   = 0.1


class HoldoutError(RuntimeError):
    pass


def bound(direct):
    return max(BOUND_SHARE * abs(direct), BOUND_FLOOR)


def bound_share(table_value, direct):
    """Error of the table against a direct run, in units of the bound."""
    if not (math.isfinite(table_value) and math.isfinite(direct)):
        raise HoldoutError(f"value not finite: table {table_value}, direct {direct}")
    return abs(table_value - direct) / bound(direct)


# ----------------------------------------------------------------------------
# Holdout points
# ----------------------------------------------------------------------------

def clearance(index, value):
    """Smallest distance in ln from value to a node, as a share of the
    interval that holds it."""
    logs = np.log(index)
    position = min(max(int(np.searchsorted(logs, math.log(value))) - 1, 0), len(logs) - 2)
    width = logs[position + 1] - logs[position]
    return min(abs(math.log(value) - logs[position]), abs(logs[position + 1] - math.log(value))) / width


def holdout_points(slews, loads, trained, dense_slews, dense_loads):
    """Every kit grid node the fit never saw, and two off-node points inside
    each kit grid cell, the last row and column included."""
    points = []
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            if (i, j) not in trained:
                points.append((f"node {i},{j}", float(slew), float(load)))

    for i in range(len(slews) - 1):
        for j in range(len(loads) - 1):
            for share_s, share_c in OFF_NODE_SHARES:
                slew = math.exp((1 - share_s) * math.log(slews[i]) + share_s * math.log(slews[i + 1]))
                load = math.exp((1 - share_c) * math.log(loads[j]) + share_c * math.log(loads[j + 1]))
                if (clearance(dense_slews, slew) < NODE_CLEARANCE
                        or clearance(dense_loads, load) < NODE_CLEARANCE):
                    raise HoldoutError(f"off-node point in kit cell {i},{j} sits on a dense node")
                points.append((f"cell {i},{j} at {share_s},{share_c}", slew, load))
    return points


# ----------------------------------------------------------------------------
# Audit points
# ----------------------------------------------------------------------------

def check_axis(name, axis):
    values = np.asarray(axis, dtype=float)
    if (values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values))
            or np.any(values <= 0) or np.any(np.diff(values) <= 0)):
        raise HoldoutError(f"{name} axis {values.tolist()} is not a rising list of two or "
                           "more positive values")
    return values


def audit_candidates(slews, loads):
    """Every audit candidate of a kit grid in a fixed order, as (kit cell i,
    kit cell j, share in ln s, share in ln C, slew, load)."""
    log_s = np.log(check_axis("kit slew", slews))
    log_c = np.log(check_axis("kit load", loads))
    return [(i, j, share_s, share_c,
             math.exp(log_s[i] + share_s * (log_s[i + 1] - log_s[i])),
             math.exp(log_c[j] + share_c * (log_c[j + 1] - log_c[j])))
            for i in range(len(slews) - 1) for j in range(len(loads) - 1)
            for share_s in AUDIT_SHARES for share_c in AUDIT_SHARES]


def near_holdout_point(share_s, share_c):
    """True when a position inside a kit cell lies within NODE_CLEARANCE of a
    holdout off-node point of the same cell, in shares of the cell."""
    return any(max(abs(share_s - holdout_s), abs(share_c - holdout_c)) < NODE_CLEARANCE
               for holdout_s, holdout_c in OFF_NODE_SHARES)


def audit_position_clear(slew, load, share_s, share_c, dense_slews, dense_loads):
    return (clearance(dense_slews, slew) >= NODE_CLEARANCE
            and clearance(dense_loads, load) >= NODE_CLEARANCE
            and not near_holdout_point(share_s, share_c))


def near_node(candidate):
    """The kit node that a candidate sits just off, or None. Beside a trained
    node the fit is held by that node's run, and the leave-one-out fits
    disagree most there, so such candidates are passed over."""
    i, j, share_s, share_c = candidate[:4]
    if min(share_s, 1 - share_s) > 0.25 or min(share_c, 1 - share_c) > 0.25:
        return None
    return (i + round(share_s), j + round(share_c))


def inside(candidate):
    """True for a candidate away from every kit line, on the diagonal that
    the holdout leaves free."""
    return all(min(share, 1 - share) > 0.25 for share in candidate[2:4])


def audit_regions(rows, columns, trained):
    """Where the first points go, in order, each as a test of a candidate and
    a rank that comes before the spread: twice the kit cell where the slowest
    slew meets the smallest load; just off the untrained nodes of the slowest-slew
    edge and of the smallest-load edge, two each, nearest that kit cell
    first; the slowest-slew row; the smallest-load column; one of the three
    other corner kit cells; and then wherever the fits disagree most."""
    last_i, last_j = rows - 1, columns - 1
    corners = {(0, 0), (0, last_j), (last_i, last_j)}

    def untrained(candidate):
        node = near_node(candidate)
        return node if node is not None and node not in trained else None

    def slow_edge(candidate):
        node = untrained(candidate)
        return node is not None and node[0] == rows

    def small_edge(candidate):
        node = untrained(candidate)
        return node is not None and node[1] == 0

    def no_rank(candidate):
        return 0

    slow = (slow_edge, lambda candidate: -near_node(candidate)[1])
    small = (small_edge, lambda candidate: near_node(candidate)[0])
    corner = (lambda c: (c[0], c[1]) == (last_i, 0) and inside(c), no_rank)
    return [
        corner, corner, slow, small, slow, small,
        (lambda c: c[0] == last_i and inside(c), no_rank),
        (lambda c: c[1] == 0 and inside(c), no_rank),
        (lambda c: (c[0], c[1]) in corners and inside(c), no_rank),
        (lambda c: inside(c) or untrained(c) is not None, no_rank),
    ]


def first_audit_points(candidates, spread, rows, columns, trained, count=AUDIT_POINTS):
    """The first points of one arc: in each region in turn the candidate of
    highest rank and then largest spread, the last region repeated until
    count are placed. A candidate just off a trained node, or just off a node
    that an earlier point sits beside, is passed over, and equal spreads go
    to the earlier candidate."""
    if len(spread) != len(candidates):
        raise HoldoutError(f"{len(spread)} spreads for {len(candidates)} audit candidates")
    if not all(math.isfinite(value) and value >= 0 for value in spread):
        raise HoldoutError("an audit spread is not a finite share")
    chosen, beside = [], set(trained)

    def pick(region, rank):
        best, best_key = None, None
        for index, candidate in enumerate(candidates):
            if index in chosen or near_node(candidate) in beside or not region(candidate):
                continue
            key = (rank(candidate), spread[index])
            if best is None or key > best_key:
                best, best_key = index, key
        if best is not None:
            chosen.append(best)
            if near_node(candidates[best]) is not None:
                beside.add(near_node(candidates[best]))
        return best

    regions = audit_regions(rows, columns, trained)
    for region, rank in regions:
        if len(chosen) < count:
            pick(region, rank)
    while len(chosen) < count and pick(*regions[-1]) is not None:
        pass
    if len(chosen) < count:
        raise HoldoutError(f"{count} audit points do not fit {len(candidates)} candidates")
    return chosen


def points_around(index, candidates, taken, beside=frozenset(), count=AUDIT_AROUND):
    """The nearest candidate on each side of one point, in kit-index units,
    apart from those taken and from candidates just off a node in beside, the
    sides in the order of AROUND_SIDES. A side holds the candidates within
    AROUND_CONE of its axis, so a diagonal neighbour does not stand for a
    side. Equal distances go to the earlier candidate."""
    i, j, share_s, share_c = candidates[index][:4]
    nearest = {}
    for position, other in enumerate(candidates):
        if position in taken or near_node(other) in beside:
            continue
        step_s, step_c = other[0] + other[2] - i - share_s, other[1] + other[3] - j - share_c
        major, minor = sorted((abs(step_s), abs(step_c)), reverse=True)
        if major == 0 or minor > AROUND_CONE * major:
            continue
        side = (("slower" if step_s > 0 else "faster") if abs(step_s) >= abs(step_c)
                else ("larger" if step_c > 0 else "smaller"))
        key = (math.hypot(step_s, step_c), position)
        if side not in nearest or key < nearest[side]:
            nearest[side] = key
    return [nearest[side][1] for side in AROUND_SIDES if side in nearest][:count]


def point_of(candidate):
    i, j, share_s, share_c, slew, load = candidate
    return (f"audit cell {i},{j} at {share_s:g},{share_c:g}", slew, load)


def point_share(written, point, result):
    _, slew, load = point
    return max(bound_share(bilinear(written[kind], slew, load), result[kind])
               for kind in TABLE_KINDS)


def directed_audit(name, written, candidates, spread, rows, columns, trained, measure,
                   trigger=AUDIT_TRIGGER, extra=AUDIT_EXTRA):
    """The audit of one arc. Its first points are run, and each point past
    trigger and within the bound adds the points around it, up to extra in
    all, until no new point passes trigger. A point past the bound stops it,
    because the cell is then left out whatever else is found. No point is
    added just off a trained node or a node that an audit point sits beside."""
    chosen = first_audit_points(candidates, spread, rows, columns, trained)
    points = [point_of(candidates[index]) for index in chosen]
    measured = list(measure(points))
    expanded, added = set(), 0
    while added < extra:
        shares = [point_share(written, point, result) for point, result in zip(points, measured)]
        if max(shares) > 1.0:
            break
        triggers = sorted((position for position, share in enumerate(shares)
                           if share > trigger and position not in expanded),
                          key=lambda position: (-shares[position], position))
        new = []
        for position in triggers:
            expanded.add(position)
            room = min(AUDIT_AROUND, extra - added - len(new))
            beside = set(trained) | {near_node(candidates[index]) for index in chosen + new
                                     if near_node(candidates[index]) is not None}
            new += points_around(chosen[position], candidates, set(chosen + new), beside, room)
            if added + len(new) >= extra:
                break
        if not new:
            break
        chosen += new
        fresh = [point_of(candidates[index]) for index in new]
        points += fresh
        measured += list(measure(fresh))
        added += len(new)
    verdict = judge_arc(name, written, points, measured)
    verdict["added"] = added
    return points, verdict


def clear_candidates(candidates, spread, slews, loads, dense_slews, dense_loads):
    """The candidates, with their spreads, that clear every dense node and
    the holdout's off-node points. Kit nodes count as dense nodes even where
    a dense axis lacks them."""
    nodes_s = np.union1d(check_axis("dense slew", dense_slews), check_axis("kit slew", slews))
    nodes_c = np.union1d(check_axis("dense load", dense_loads), check_axis("kit load", loads))
    if len(spread) != len(candidates):
        raise HoldoutError(f"{len(spread)} spreads for {len(candidates)} audit candidates")
    kept = [index for index, candidate in enumerate(candidates)
            if audit_position_clear(candidate[4], candidate[5], candidate[2], candidate[3],
                                    nodes_s, nodes_c)]
    return [candidates[index] for index in kept], [float(spread[index]) for index in kept]


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

def max_capacitance_points(slews, loads, limit):
    """The point at max_capacitance and the largest slew, unless max_capacitance
    is the largest kit load. That point is a grid corner, which training
    always holds, so it is neither unseen nor run again."""
    if not (math.isfinite(limit) and loads[0] <= limit <= loads[-1] * (1 + 1e-9)):
        raise HoldoutError(f"max_capacitance {limit} pF lies outside the kit loads "
                           f"{loads[0]} to {loads[-1]} pF")
    if math.isclose(limit, loads[-1], rel_tol=1e-9):
        return []
    return [("max_capacitance", float(slews[-1]), float(limit))]


def judge_arc(name, written, points, measured):
    """Worst error of each table of one arc over the holdout points."""
    if len(points) != len(measured):
        raise HoldoutError(f"{name}: {len(points)} points but {len(measured)} results")
    if not points:
        raise HoldoutError(f"{name}: no holdout points")
    missing = [kind for kind in TABLE_KINDS if kind not in written]
    if missing:
        raise HoldoutError(f"{name}: no written table for {', '.join(missing)}")

    figures = {}
    for kind in TABLE_KINDS:
        worst = None
        for (label, slew, load), result in zip(points, measured):
            if kind not in result:
                raise HoldoutError(f"{name}: direct run at {label} has no {kind}")
            table_value = bilinear(written[kind], slew, load)
            direct = result[kind]
            share = bound_share(table_value, direct)
            entry = {"share": share, "label": label, "slew_ns": slew, "load_pf": load,
                     "table_ns": table_value, "direct_ns": direct,
                     "error_ps": (table_value - direct) * 1e3,
                     "error_pct": 100 * (table_value - direct) / direct if direct else math.inf}
            if worst is None or share > worst["share"]:
                worst = entry
        figures[kind] = {"points": len(points), "worst": worst,
                         "accepted": worst["share"] <= 1.0}
    return {"arc": name, "figures": figures,
            "accepted": all(figure["accepted"] for figure in figures.values())}


# ----------------------------------------------------------------------------
# Step check
# ----------------------------------------------------------------------------

def worst_point(written, points, measured):
    """Position of the point with the largest share of the bound over the
    arc's four tables. Equal shares go to the first label in sorted order."""
    if not points or len(points) != len(measured):
        raise HoldoutError(f"{len(points)} points but {len(measured)} results")
    shares = [point_share(written, point, result) for point, result in zip(points, measured)]
    return min(range(len(points)), key=lambda position: (-shares[position], points[position][0]))


def figure_value(result, kind, what):
    value = result.get(kind) if isinstance(result, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value)):
        raise HoldoutError(f"the {what} run gives {kind} as {value!r}, not a finite number")
    return float(value)


def step_shares(normal, finer):
    """How far each figure moves from the normal step to the finer one, in
    units of the bound taken on the finer run."""
    shares = {}
    for kind in TABLE_KINDS:
        moved = figure_value(normal, kind, "normal-step") - figure_value(finer, kind, "finer-step")
        shares[kind] = abs(moved) / bound(finer[kind])
    return shares


def past_step_share(shares):
    return max(shares.values()) > STEP_SHARE


def run_step(result, label):
    value = result.get("step_ns") if isinstance(result, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise HoldoutError(f"the run at {label} gives its time step as {value!r}, not a "
                           "positive number")
    return float(value)


def step_check_points(written, points, measured):
    """Positions of the points whose runs the step check repeats, each once:
    the worst point over the four tables, then for each table its worst
    point and the point whose run took the largest time step against that
    figure's bound. Equal keys go to the first label in sorted order."""
    if not points or len(points) != len(measured):
        raise HoldoutError(f"{len(points)} points but {len(measured)} results")
    positions = [worst_point(written, points, measured)]
    for kind in TABLE_KINDS:
        shares = [bound_share(bilinear(written[kind], slew, load), figure_value(result, kind, label))
                  for (label, slew, load), result in zip(points, measured)]
        looseness = [run_step(result, label) / bound(figure_value(result, kind, label))
                     for (label, _, _), result in zip(points, measured)]
        for keys in (shares, looseness):
            chosen = min(range(len(points)), key=lambda position: (-keys[position],
                                                                   points[position][0]))
            if chosen not in positions:
                positions.append(chosen)
    return positions


def step_checked_holdout(name, written, points, measure):
    """The holdout of one arc with its own step error checked. measure(points,
    divisor) runs the points at a step that many times finer. The points of
    step_check_points are run at STEP_DIVISOR, and an arc whose figures move
    at any of them by more than STEP_SHARE of the bound runs every point at
    that step and is judged on those runs. The checked points' finer runs
    are then taken from the cache, so the arc's extra runs are its point
    count."""
    measured = list(measure(points, 1))
    verdict = judge_arc(name, written, points, measured)

    positions = step_check_points(written, points, measured)
    finer = list(measure([points[position] for position in positions], STEP_DIVISOR))
    if len(finer) != len(positions):
        raise HoldoutError(f"{name}: {len(finer)} finer-step results for {len(positions)} "
                           "points of the step check")
    checked = []
    for position, result in zip(positions, finer):
        label, slew, load = points[position]
        shares = step_shares(measured[position], result)
        checked.append({"label": label, "slew_ns": slew, "load_pf": load, "shares": shares,
                        "largest": max(shares.values()),
                        "normal_ns": {kind: measured[position][kind] for kind in TABLE_KINDS},
                        "finer_ns": {kind: result[kind] for kind in TABLE_KINDS}})
    most = max(checked, key=lambda entry: (entry["largest"], entry["label"]))
    check = {**most, "divisor": STEP_DIVISOR, "limit": STEP_SHARE, "points": checked,
             "finer_step": most["largest"] > STEP_SHARE, "extra_runs": len(checked)}

    if check["finer_step"]:
        check["normal_worst_share"] = max(figure["worst"]["share"]
                                          for figure in verdict["figures"].values())
        verdict = judge_arc(name, written, points, list(measure(points, STEP_DIVISOR)))
        check["extra_runs"] = len(points)
    verdict["step_check"] = check
    return verdict


def worst_of(verdicts):
    """The table with the largest error over a list of arc verdicts, whatever
    their order; equal errors go to the first name in sorted order."""
    worst = None
    for verdict in verdicts:
        for kind, figure in verdict["figures"].items():
            key = (figure["worst"]["share"], verdict["arc"], kind)
            if (worst is None or key[0] > worst[0]
                    or (key[0] == worst[0] and (key[1], key[2]) < (worst[1], worst[2]))):
                worst = key
    if worst is None:
        raise HoldoutError("no verdicts to judge")
    return worst


def cell_verdict(cell_name, corner_name, verdicts):
    share, arc, kind = worst_of(verdicts)
    return {"cell": cell_name, "corner": corner_name, "arcs": verdicts,
            "accepted": all(verdict["accepted"] for verdict in verdicts),
            "worst": {"arc": arc, "table": kind, "share": share}}


def fit_failure_verdict(cell_name, corner_name, failure):
    """A cell whose fit could not stand is left out with the reason, and no
    direct run is made for it."""
    for key in ("arc", "reason"):
        if not failure.get(key):
            raise HoldoutError(f"{cell_name} at {corner_name}: fit failure record has no {key}")
    return {"cell": cell_name, "corner": corner_name, "arcs": [], "accepted": False,
            "worst": None, "fit_failed": failure,
            "counts": {"sessions": 0, "simulated": 0, "attempts": 0, "warnings": 0}}


def miss_text(verdict):
    if verdict.get("fit_failed"):
        failure = verdict["fit_failed"]
        return (f"{verdict['cell']} at {verdict['corner']}: the fit of {failure['arc']} "
                f"did not stand: {failure['reason']}")
    worst = verdict["worst"]
    arc = next(item for item in verdict["arcs"] if item["arc"] == worst["arc"])
    point = arc["figures"][worst["table"]]["worst"]
    return (f"{verdict['cell']} at {verdict['corner']}: {worst['arc']} {worst['table']} "
            f"misses by {point['error_ps']:+.1f} ps ({point['error_pct']:+.1f} %, "
            f"{point['share']:.2f} of the bound) at slew {point['slew_ns']:.4g} ns, "
            f"load {point['load_pf']:.4g} pF")

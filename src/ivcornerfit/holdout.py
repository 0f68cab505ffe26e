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

# audit points per arc, and the draws allowed to place one of them
AUDIT_SEED   = 5081
AUDIT_POINTS = 8
AUDIT_DRAWS  = 200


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

def audit_seed(arc_index):
    return [AUDIT_SEED, int(arc_index)]


def near_holdout_point(share_s, share_c):
    """True when a position inside a kit cell lies within NODE_CLEARANCE of a
    holdout off-node point of the same cell, in shares of the cell."""
    return any(max(abs(share_s - holdout_s), abs(share_c - holdout_c)) < NODE_CLEARANCE
               for holdout_s, holdout_c in OFF_NODE_SHARES)


def audit_position_clear(slew, load, share_s, share_c, dense_slews, dense_loads):
    return (clearance(dense_slews, slew) >= NODE_CLEARANCE
            and clearance(dense_loads, load) >= NODE_CLEARANCE
            and not near_holdout_point(share_s, share_c))


def audit_cells(rng, rows, columns, count):
    """Kit grid cells of the audit: one in the last slew interval, one in the
    last load interval, and the rest in distinct cells apart from both."""
    inner = [(i, j) for i in range(rows - 1) for j in range(columns - 1)]
    if count < 2 or len(inner) < count - 2:
        raise HoldoutError(f"{count} audit points do not fit a grid of {rows} by {columns} "
                           "kit cells")
    last_row = (rows - 1, int(rng.integers(columns)))
    column = [(i, columns - 1) for i in range(rows) if (i, columns - 1) != last_row]
    last_column = column[int(rng.integers(len(column)))]
    chosen = rng.choice(len(inner), size=count - 2, replace=False)
    return [last_row, last_column] + [inner[int(k)] for k in chosen]


def audit_points(slews, loads, dense_slews, dense_loads, seed, count=AUDIT_POINTS,
                 draws=AUDIT_DRAWS):
    """Unseen off-node points of one arc, each drawn in ln s and ln C inside
    its kit cell until it clears the dense nodes and the holdout points."""
    for name, axis in (("kit slew", slews), ("kit load", loads), ("dense slew", dense_slews),
                       ("dense load", dense_loads)):
        values = np.asarray(axis, dtype=float)
        if (values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values))
                or np.any(values <= 0) or np.any(np.diff(values) <= 0)):
            raise HoldoutError(f"{name} axis {values.tolist()} is not a rising list of two or "
                               "more positive values")
    rng = np.random.default_rng(seed)
    log_s, log_c = np.log(slews), np.log(loads)

    # kit nodes count as dense nodes even where the dense axis lacks them
    nodes_s = np.union1d(np.asarray(dense_slews, dtype=float), np.asarray(slews, dtype=float))
    nodes_c = np.union1d(np.asarray(dense_loads, dtype=float), np.asarray(loads, dtype=float))

    points = []
    for i, j in audit_cells(rng, len(slews) - 1, len(loads) - 1, count):
        for _ in range(draws):
            share_s, share_c = (float(share) for share in rng.random(2))
            slew = math.exp(log_s[i] + share_s * (log_s[i + 1] - log_s[i]))
            load = math.exp(log_c[j] + share_c * (log_c[j + 1] - log_c[j]))
            if audit_position_clear(slew, load, share_s, share_c, nodes_s, nodes_c):
                points.append((f"audit cell {i},{j} at {share_s:.3f},{share_c:.3f}", slew, load))
                break
        else:
            raise HoldoutError(f"no audit point in kit cell {i},{j} clears the dense nodes "
                               f"and the holdout points within {draws} draws")
    return points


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

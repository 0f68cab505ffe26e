# ----------------------------------------------------------------------------
# reproduce.py    table moves under a one-quantum change of every run
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass

import numpy as np

from . import flow, stagefit

# ngspice prints 7 significant digits unless a deck sets numdgt, so two
# machines whose runs differ at all differ by at least one step of the last
# digit.
PRINT_DIGITS = 7

# a tenth of signoff's rebuilt bound (1 %, or 0.5 ps for a time)
MOVE_SHARE = 0.001
MOVE_FLOOR = 0.00005        # ns

PERTURBATION_SEED = 20261220


class ReproduceError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Perturbation
# ----------------------------------------------------------------------------

def print_quantum(value, digits=PRINT_DIGITS):
    """One step of the last printed digit of value."""
    if not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
        raise ReproduceError(f"{value!r} has no print quantum")
    return 10.0 ** (math.floor(math.log10(abs(value))) - (digits - 1))


def signs(count, seed):
    return np.random.default_rng(seed).choice((-1.0, 1.0), size=count)


def perturbed(results, seed, sign=1):
    """Every figure of every run moved by one print quantum, up or down as a
    fixed seed draws it. sign -1 moves each figure the other way."""
    names = [sorted(result) for result in results]
    steps = iter(signs(sum(len(group) for group in names), seed))
    return [{name: result[name] + sign * next(steps) * print_quantum(result[name])
             for name in group}
            for result, group in zip(results, names)]


# ----------------------------------------------------------------------------
# Table moves
# ----------------------------------------------------------------------------

def move_limit(value):
    return max(MOVE_SHARE * abs(value), MOVE_FLOOR)


@dataclass
class Move:
    """The largest move of one table from its base, as a share of the limit."""

    where: str                  # cell, arc and table
    share: float
    relative: float             # the move over the base value at that entry
    slew: float = float("nan")
    load: float = float("nan")
    note: str = ""


def table_move(where, base, other):
    """A table whose axes changed has moved past every limit, because the
    written entries no longer match one for one."""
    if (base.values.shape != other.values.shape or not np.array_equal(base.index_1, other.index_1)
            or not np.array_equal(base.index_2, other.index_2)):
        return Move(where, math.inf, math.inf,
                    note=f"axes changed from {base.values.shape} to {other.values.shape}")
    limits = np.maximum(MOVE_SHARE * np.abs(base.values), MOVE_FLOOR)
    shares = np.abs(other.values - base.values) / limits
    i, j = np.unravel_index(int(np.argmax(shares)), shares.shape)
    relative = abs(other.values[i, j] - base.values[i, j]) / abs(base.values[i, j])
    return Move(where, float(shares[i, j]), float(relative), float(base.index_1[i]),
                float(base.index_2[j]))


def largest(moves):
    if not moves:
        raise ReproduceError("no table was compared")
    return max(moves, key=lambda move: move.share)


def cell_moves(base, other):
    """Moves of every table of every cell, given as {cell: {arc: {kind: Table}}}."""
    if set(base) != set(other):
        raise ReproduceError(f"cells differ: {sorted(set(base) ^ set(other))}")
    moves = []
    for cell_name, arcs in base.items():
        for arc_name, arc_tables in arcs.items():
            for kind, table in arc_tables.items():
                where = f"{cell_name} {arc_name} {kind}"
                if kind not in other[cell_name].get(arc_name, {}):
                    raise ReproduceError(f"{where} is missing from the refit")
                moves.append(table_move(where, table, other[cell_name][arc_name][kind]))
    return moves


# ----------------------------------------------------------------------------
# Refit of a recorded training case
# ----------------------------------------------------------------------------

def case_results(arc_case, seed=None, sign=1):
    results = [dict(result) for result in arc_case["results"]]
    return results if seed is None else perturbed(results, seed, sign)


def reference_capacitance(case, seed=None, sign=1):
    cells = case["cells"]
    if flow.REFERENCE_CELL not in cells:
        raise ReproduceError(f"the case holds no {flow.REFERENCE_CELL}, whose fit every "
                             "other cell needs")
    c_g = cells[flow.REFERENCE_CELL]["c_g_pf"]
    if seed is None:
        return c_g
    return c_g + sign * signs(1, seed)[0] * print_quantum(c_g)


def reference_fit(case, seed=None, sign=1):
    """The reference inverter's stage parameters and C_G, refitted from the
    case as refit_case does, without the other cells."""
    reference = {"cells": {flow.REFERENCE_CELL: case["cells"][flow.REFERENCE_CELL]}} \
        if flow.REFERENCE_CELL in case.get("cells", {}) else case
    _, stages, c_g = refit_case(reference, seed, sign)
    return stages, c_g


def refit_case(case, seed=None, sign=1):
    """Fit and fill every arc of every cell of a training case, the reference
    inverter first, as make does. With a seed every recorded figure and the
    reference's input capacitance move by one print quantum. Returns the
    tables, and the reference's stage parameters and C_G as refitted."""
    cells = case["cells"]
    c_g = reference_capacitance(case, seed, sign)
    order = [flow.REFERENCE_CELL] + sorted(name for name in cells if name != flow.REFERENCE_CELL)
    reference, written, count = None, {}, 0
    for cell_name in order:
        record = cells[cell_name]
        slews = np.array(record["grid"]["slews_ns"])
        loads = np.array(record["grid"]["loads_pf"])
        written[cell_name] = {}
        for arc_case in record["arcs"]:
            count += 1
            results = case_results(arc_case, None if seed is None else seed + count, sign)
            figures, stages = stagefit.fit_arc(arc_case["points"], results, slews, loads,
                                               reference if cell_name != flow.REFERENCE_CELL
                                               else None, c_g, arc_case["stage_depth"])
            name = f"{arc_case['related_pin']}->{arc_case['output_pin']}"
            written[cell_name][name] = flow.fill_arc(figures, slews, loads)
            if cell_name == flow.REFERENCE_CELL:
                reference = stages
    return written, reference, c_g


# ----------------------------------------------------------------------------
# Replay of training from a result at every kit node
# ----------------------------------------------------------------------------

class ReplayBench:
    """Stands in for an arc's ngspice session with recorded results."""

    def __init__(self, nodes, results):
        if len(nodes) != len(results):
            raise ReproduceError(f"{len(nodes)} nodes but {len(results)} results")
        self.results = {self.key(slew, load): dict(result)
                        for (slew, load), result in zip(nodes, results)}
        self.asked = []

    @staticmethod
    def key(slew, load):
        return (float(f"{slew:.9g}"), float(f"{load:.9g}"))

    def measure(self, points):
        found = []
        for point in points:
            key = self.key(point.slew, point.load)
            if key not in self.results:
                raise ReproduceError(f"no recorded run at {point.slew:g} ns, {point.load:g} pF")
            self.asked.append(key)
            found.append(dict(self.results[key]))
        return found

    def close(self):
        pass


def replay_training(node_case, reference, c_g, seed=None, sign=1):
    """Train one arc as make does, from the sampler's first points through
    every refinement round, with each run answered from the node case.
    Returns the training nodes and the written tables. The reference
    inverter's own arc takes no reference, as at its characterisation."""
    cell = flow.lookup(node_case["cell"])
    arcs = [arc for arc in cell.arcs if arc.related_pin == node_case["related_pin"]
            and arc.output_pin == node_case["output_pin"]]
    if len(arcs) != 1:
        raise ReproduceError(f"{node_case['cell']} has no arc "
                             f"{node_case['related_pin']}->{node_case['output_pin']}")
    slews = np.array(node_case["grid"]["slews_ns"])
    loads = np.array(node_case["grid"]["loads_pf"])
    expected = len(slews) * len(loads)
    if len(node_case["nodes"]) != expected:
        raise ReproduceError(f"the node case holds {len(node_case['nodes'])} runs, not one at "
                             f"each of the {expected} kit nodes")
    results = case_results(node_case, seed, sign)
    bench = ReplayBench(node_case["nodes"], results)
    if node_case["cell"] == flow.REFERENCE_CELL:
        reference = None
    record = flow.train_arc(arcs[0], bench, slews, loads, reference, c_g,
                            node_case["stage_depth"])
    written = {kind: flow.table_from(table) for kind, table in record["tables"].items()}
    return [tuple(node) for node in record["training"]], written


# ----------------------------------------------------------------------------
# Survey over seeds and signs
# ----------------------------------------------------------------------------

def read_case(path, what):
    try:
        with open(path) as file:
            return json.load(file)
    except FileNotFoundError:
        raise ReproduceError(f"{what} {path} is missing") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ReproduceError(f"{what} {path} is not readable JSON: {error}") from None


def survey(case, node_cases=(), seeds=(PERTURBATION_SEED,)):
    """Refit the case, and replay training of each node case, at every seed in
    both signs. Returns the largest move per cell over all refits, and one
    row per replay with the training nodes that changed and its largest
    move."""
    try:
        base, reference, c_g = refit_case(case)
        replays = [replay_training(nodes, reference, c_g) for nodes in node_cases]
        per_cell, rows = {}, []
        for seed in seeds:
            for sign in (1, -1):
                tables, reference, c_g = refit_case(case, seed, sign)
                for move in cell_moves(base, tables):
                    cell_name = move.where.split()[0]
                    if cell_name not in per_cell or move.share > per_cell[cell_name].share:
                        per_cell[cell_name] = move
                for nodes, (picks, written) in zip(node_cases, replays):
                    moved_picks, moved = replay_training(nodes, reference, c_g, seed, sign)
                    moves = [table_move(f"{nodes['cell']} {kind}", table, moved[kind])
                             for kind, table in written.items()]
                    rows.append({"cell": nodes["cell"], "seed": seed, "sign": sign,
                                 "changed": sorted(set(picks) ^ set(moved_picks)),
                                 "move": largest(moves)})
    except (KeyError, TypeError, IndexError) as error:
        raise ReproduceError(f"the case is not a training case of this flow: "
                             f"{type(error).__name__} {error}") from None
    return per_cell, rows

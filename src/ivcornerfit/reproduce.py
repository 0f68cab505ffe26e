# ----------------------------------------------------------------------------
# reproduce.py    table moves under a one-quantum change of every run
# ----------------------------------------------------------------------------

import json
import math
from dataclasses import dataclass

import numpy as np

from . import flow, secondroute, stagefit

# ngspice prints 7 significant digits unless a deck sets numdgt, so two
# machines whose runs differ at all differ by at least one step of the last
# digit.
PRINT_DIGITS = 7

# a tenth of signoff's rebuilt bound (1 %, or 0.5 ps for a time)
MOVE_SHARE = 0.001
MOVE_FLOOR = 0.00005        # ns

PERTURBATION_SEED = 20261220

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")

# axis points written with ten decimals (ns and pF)
AXIS_TOLERANCE = 1e-9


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

@dataclass
class Move:
    """The largest move of one table from its base, as a share of the limit."""

    where: str                  # cell, arc and table
    share: float
    relative: float             # the move over the base value at that entry
    slew: float = float("nan")
    load: float = float("nan")
    note: str = ""


def same_axis(first, second):
    """Equal in length and in every point to within the tenth decimal that a
    written library prints."""
    return len(first) == len(second) and bool(np.allclose(first, second, rtol=0,
                                                          atol=AXIS_TOLERANCE))


def table_move(where, base, other):
    """A table whose axes changed has moved past every limit, because the
    written entries no longer match one for one."""
    changed = [name for name in ("index_1", "index_2")
               if not same_axis(getattr(base, name), getattr(other, name))]
    if changed:
        return Move(where, math.inf, math.inf,
                    note=" and ".join(f"{name} changed from {len(getattr(base, name))} to "
                                      f"{len(getattr(other, name))} points" for name in changed))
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


def without_prior(arc_case, where):
    """A case trained with the validation corner's prior cannot be refitted
    here, because the refit and the replay fit without one."""
    if "prior_used" not in arc_case:
        raise ReproduceError(f"{where}: the case does not say whether the arc was trained "
                             "with the prior")
    if arc_case["prior_used"] is not False:
        raise ReproduceError(f"{where}: the arc was trained with the validation corner's "
                             "prior, which the refit does not carry")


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
    reference_capacitance(case)
    alone = {"cells": {flow.REFERENCE_CELL: case["cells"][flow.REFERENCE_CELL]}}
    _, stages, c_g = refit_case(alone, seed, sign)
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
            name = f"{arc_case['related_pin']}->{arc_case['output_pin']}"
            without_prior(arc_case, f"{cell_name} {name}")
            results = case_results(arc_case, None if seed is None else seed + count, sign)
            try:
                figures, stages = stagefit.fit_arc(arc_case["points"], results, slews, loads,
                                                   reference if cell_name != flow.REFERENCE_CELL
                                                   else None, c_g, arc_case["stage_depth"])
            except stagefit.FitError as error:
                raise ReproduceError(f"{cell_name} {name}: {error}") from None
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

    @staticmethod
    def key(slew, load):
        return (float(f"{slew:.9g}"), float(f"{load:.9g}"))

    def measure(self, points):
        found = []
        for point in points:
            key = self.key(point.slew, point.load)
            if key not in self.results:
                raise ReproduceError(f"no recorded run at {point.slew:g} ns, {point.load:g} pF")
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
    where = f"{node_case['cell']} {node_case['related_pin']}->{node_case['output_pin']}"
    without_prior(node_case, where)
    results = case_results(node_case, seed, sign)
    bench = ReplayBench(node_case["nodes"], results)
    if node_case["cell"] == flow.REFERENCE_CELL:
        reference = None
    try:
        record = flow.train_arc(arcs[0], bench, slews, loads, reference, c_g,
                                node_case["stage_depth"])
    except stagefit.FitError as error:
        raise ReproduceError(f"{where}: {error}") from None
    written = {kind: flow.table_from(table) for kind, table in record["tables"].items()}
    return [tuple(node) for node in record["training"]], written


# ----------------------------------------------------------------------------
# Tables of a written library
# ----------------------------------------------------------------------------

def library_tables(path, case):
    """The four tables of every arc of the case's cells, from the timing
    group without a condition of a written library, in the refit's form."""
    found = {}
    try:
        library = secondroute.written_library(path)
        for cell_name, record in case["cells"].items():
            cell = secondroute.subgroup(library, "cell", cell_name, path)
            found[cell_name] = {}
            for arc_case in record["arcs"]:
                name = f"{arc_case['related_pin']}->{arc_case['output_pin']}"
                found[cell_name][name] = secondroute.arc_tables(
                    cell, arc_case["output_pin"], arc_case["related_pin"], KINDS,
                    f"{path} {cell_name} {name}")
    except secondroute.SecondRouteError as error:
        raise ReproduceError(str(error)) from None
    return found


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


def largest_per_cell(moves):
    per_cell = {}
    for move in moves:
        cell_name = move.where.split()[0]
        if cell_name not in per_cell or move.share > per_cell[cell_name].share:
            per_cell[cell_name] = move
    return per_cell


def survey(case, node_cases=(), seeds=(PERTURBATION_SEED,), library=None):
    """Refit the case, and replay training of each node case, at every seed in
    both signs. Returns the largest move per cell over all refits, one row
    per replay with the training nodes that changed and its largest move,
    and, given a written library, the largest move per cell of the
    unperturbed refit from that library's tables."""
    try:
        base, reference, c_g = refit_case(case)
        against = None if library is None else largest_per_cell(
            cell_moves(library_tables(library, case), base))
        replays = [replay_training(nodes, reference, c_g) for nodes in node_cases]
        moves, rows = [], []
        for seed in seeds:
            for sign in (1, -1):
                tables, reference, c_g = refit_case(case, seed, sign)
                moves += cell_moves(base, tables)
                for nodes, (picks, written) in zip(node_cases, replays):
                    moved_picks, moved = replay_training(nodes, reference, c_g, seed, sign)
                    arc_moves = [table_move(f"{nodes['cell']} {kind}", table, moved[kind])
                                 for kind, table in written.items()]
                    rows.append({"cell": nodes["cell"],
                                 "arc": f"{nodes['related_pin']}->{nodes['output_pin']}",
                                 "seed": seed, "sign": sign,
                                 "changed": sorted(set(picks) ^ set(moved_picks)),
                                 "move": largest(arc_moves)})
    except (KeyError, TypeError, IndexError) as error:
        raise ReproduceError(f"the case is not a training case of this flow: "
                             f"{type(error).__name__} {error}") from None
    return largest_per_cell(moves), rows, against

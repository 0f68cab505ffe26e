# ----------------------------------------------------------------------------
# reproduce.py    table moves under a one-quantum change of every run
# ----------------------------------------------------------------------------

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import flow, holdout, sampler, secondroute, stagefit
from . import prior as validation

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

# fields of a validation-corner fit record that prior.read uses
PRIOR_FIELDS        = ("cell", "corner", "netlist", "netlist_sha256", "prior",
                       "training_limits", "grid")
PRIOR_ARC_FIELDS    = ("related_pin", "output_pin", "stages", "training_points",
                       "training_results")
PRIOR_FIGURE_FIELDS = ("intercept_ns", "slope_ns_per_pf", "slew_term", "slew_load_share")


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
# Prior of a recorded case
# ----------------------------------------------------------------------------

def prior_figure(figure):
    """The fields of one figure that prior.read uses; the faded terms only
    where a term faded and the term names only where the record has them,
    as records written before terms could fade or before the load form
    have none."""
    kept = {name: figure[name] for name in PRIOR_FIGURE_FIELDS}
    for name in ("faded", "slew_term_names"):
        if figure.get(name):
            kept[name] = figure[name]
    return kept


def prior_fit(record):
    """The fields of a validation-corner fit record that prior.read uses."""
    kept = {name: record[name] for name in PRIOR_FIELDS if name in record}
    if "fit_failed" in record:
        kept["fit_failed"] = {"reason": record["fit_failed"].get("reason")}
        return kept
    kept["arcs"] = [{**{name: arc[name] for name in PRIOR_ARC_FIELDS},
                     "figures": {kind: prior_figure(figure)
                                 for kind, figure in arc["figures"].items()}}
                    for arc in record["arcs"]]
    return kept


def prior_digest(fit):
    text = json.dumps(fit, sort_keys=True, separators=(",", ":"))
    return hashlib.sha256(text.encode()).hexdigest()


def recorded_prior(fit, build):
    """The prior entry of a case: what the build read as prior for the cell
    of a fit record, or None when it read none. The record's path is kept
    relative to the folder that make ran in, the parent of the build."""
    summary = fit.get("prior")
    if summary is None:
        return None
    source = Path(summary["record"])
    if not source.is_absolute():
        source = Path(build).resolve().parent / source
    if not source.exists():
        raise ReproduceError(f"{fit['cell']} at {fit['corner']}: prior record {source} "
                             "is missing")
    return {"corner": summary["corner"], "runs": summary["runs"], "reason": summary["reason"],
            "fit": prior_fit(json.loads(source.read_text()))}


def carried_prior(entry, cell_name, corner_name, netlist_sha256, where):
    """The validation corner's prior of one cell, read from a case's prior
    entry by prior.read as characterise reads it, and checked against what
    the build read."""
    if entry is None:
        return None
    if not isinstance(entry, dict) or not isinstance(entry.get("fit"), dict):
        raise ReproduceError(f"{where}: the case's prior entry holds no fit record")
    if not isinstance(netlist_sha256, str):
        raise ReproduceError(f"{where}: the case records no netlist digest to check the "
                             "prior against")

    try:
        carried = validation.from_record(entry["fit"], flow.lookup(cell_name), corner_name,
                                         netlist_sha256, "the recorded prior")
    except validation.PriorError as error:
        raise ReproduceError(f"{where}: {error}") from None

    for name in ("corner", "runs", "reason"):
        if carried[name] != entry.get(name):
            raise ReproduceError(f"{where}: the recorded prior gives {name} {carried[name]!r}, "
                                 f"but the build read {entry.get(name)!r}")
    return carried


def cell_prior(case, cell_name):
    """The carried prior of one cell of a training case. Only a case at the
    validation corner, where characterise reads no prior, may leave the
    entry out."""
    record = case["cells"][cell_name]
    if "prior" not in record:
        if case["corner"] != validation.VALIDATION_CORNER:
            raise ReproduceError(f"{cell_name}: the case at {case['corner']} does not record "
                                 "the prior that the build read")
        return None
    return carried_prior(record["prior"], cell_name, case["corner"],
                         record.get("netlist_sha256"), cell_name)


def trained_priors(arc_case, priors, where):
    """The priors that the arc's final fit took: the carried ones if the arc
    kept them, none if it dropped them or had none."""
    used = arc_case.get("prior_used")
    if not isinstance(used, bool):
        raise ReproduceError(f"{where}: the case does not say whether the arc was trained "
                             "with the prior")
    if used and priors is None:
        raise ReproduceError(f"{where}: the arc was trained with the validation corner's "
                             "prior, which the case does not carry")
    if not used and priors is not None and not str(arc_case.get("prior_reason")).startswith(
            "dropped at "):
        raise ReproduceError(f"{where}: the case carries a prior for the arc, but says "
                             "neither that the arc kept it nor that it was dropped")
    return priors if used else None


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
    reference_capacitance(case)
    alone = {"corner": case["corner"],
             "cells": {flow.REFERENCE_CELL: case["cells"][flow.REFERENCE_CELL]}}
    _, stages, c_g = refit_case(alone, seed, sign)
    return stages, c_g


def refit_case(case, seed=None, sign=1):
    """Fit and fill every arc of every cell of a training case, the reference
    inverter first, as make does, each arc with the prior that its final fit
    took. With a seed every recorded figure and the reference's input
    capacitance move by one print quantum, and the prior stays as recorded.
    Returns the tables, and the reference's stage parameters and C_G as
    refitted."""
    cells = case["cells"]
    c_g = reference_capacitance(case, seed, sign)
    order = [flow.REFERENCE_CELL] + sorted(name for name in cells if name != flow.REFERENCE_CELL)
    reference, written, count = None, {}, 0
    for cell_name in order:
        record = cells[cell_name]
        slews = np.array(record["grid"]["slews_ns"])
        loads = np.array(record["grid"]["loads_pf"])
        carried = cell_prior(case, cell_name)
        written[cell_name] = {}
        for arc_case in record["arcs"]:
            count += 1
            name = f"{arc_case['related_pin']}->{arc_case['output_pin']}"
            priors = trained_priors(arc_case, flow.arc_priors(carried, name), f"{cell_name} {name}")
            results = case_results(arc_case, None if seed is None else seed + count, sign)
            try:
                figures, stages = stagefit.fit_arc(arc_case["points"], results, slews, loads,
                                                   reference if cell_name != flow.REFERENCE_CELL
                                                   else None, c_g, arc_case["stage_depth"],
                                                   priors=priors)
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


@dataclass
class Replay:
    """One arc's training as replayed: its nodes, tables and prior state."""

    picks: list                 # training nodes (i, j) in the order trained
    tables: dict                # kind: Table
    prior_used: bool
    prior_reason: object        # None, "no prior" or "dropped at N runs: ..."


def training_limits(node_case):
    """The counts to train to without and with the prior. A case at the
    validation corner may leave them out, because a fit there serves as a
    prior only when trained to sampler.MAX_POINTS."""
    limits = node_case.get("training_limits")
    if limits is None:
        if node_case["corner"] != validation.VALIDATION_CORNER:
            raise ReproduceError(f"the node case at {node_case['corner']} does not record its "
                                 "training counts")
        return sampler.MAX_POINTS, sampler.PRIOR_POINTS
    return int(limits["without_prior"]), int(limits["with_prior"])


def node_prior(node_case, prior, where):
    """The carried prior of a node case. The case names its prior by the
    digest of the fit in the training case's prior entry, which is given."""
    if "prior" not in node_case:
        if node_case["corner"] != validation.VALIDATION_CORNER:
            raise ReproduceError(f"{where}: the node case at {node_case['corner']} does not "
                                 "record the prior that the build read")
        expected = None
    else:
        expected = node_case["prior"]
    if expected is None:
        if prior is not None:
            raise ReproduceError(f"{where}: the node case was trained without a prior, but "
                                 "one was given")
        return None
    if prior is None:
        raise ReproduceError(f"{where}: the node case was trained with a prior that the "
                             "training case does not carry")
    if not isinstance(prior, dict) or not isinstance(prior.get("fit"), dict) \
            or prior_digest(prior["fit"]) != expected.get("sha256"):
        raise ReproduceError(f"{where}: the prior given is not the one that the node case "
                             f"was trained with (sha256 {expected.get('sha256')})")
    return carried_prior(prior, node_case["cell"], node_case["corner"],
                         node_case.get("netlist_sha256"), where)


def drop_state(prior_used, prior_reason):
    """Whether the prior was kept, dropped (and at how many runs) or absent,
    without the fit's message, whose figures may differ in the last digits."""
    if prior_used:
        return "kept"
    return str(prior_reason).split(":")[0]


def replay_training(node_case, reference, c_g, seed=None, sign=1, prior=None):
    """Train one arc as make does, from the sampler's first points through
    every refinement round, with each run answered from the node case and
    with the prior entry of the training case. train_arc drops a prior that
    cannot stand, so an unperturbed replay must keep or drop it as the build
    did. The reference inverter's own arc takes no reference, as at its
    characterisation."""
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
    name = f"{node_case['related_pin']}->{node_case['output_pin']}"
    where = f"{node_case['cell']} {name}"
    priors = flow.arc_priors(node_prior(node_case, prior, where), name)
    trained_priors(node_case, priors, where)
    points, prior_points = training_limits(node_case)
    results = case_results(node_case, seed, sign)
    bench = ReplayBench(node_case["nodes"], results)
    if node_case["cell"] == flow.REFERENCE_CELL:
        reference = None
    try:
        record = flow.train_arc(arcs[0], bench, slews, loads, reference, c_g,
                                node_case["stage_depth"], points, prior_points, priors)
    except stagefit.FitError as error:
        raise ReproduceError(f"{where}: {error}") from None

    replayed = drop_state(record["prior_used"], record["prior_reason"])
    built = drop_state(node_case["prior_used"], node_case.get("prior_reason", "no prior"))
    if seed is None and replayed != built:
        raise ReproduceError(f"{where}: the replay's prior was {replayed}, the build's {built}")
    return Replay([tuple(node) for node in record["training"]],
                  {kind: flow.table_from(table) for kind, table in record["tables"].items()},
                  record["prior_used"], record["prior_reason"])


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


def replay_move(node_case, base, moved, seed, sign):
    """One survey row: the training nodes that changed and the arc's largest
    move. A replay that keeps the prior where the base dropped it, or the
    other way, has moved past every limit."""
    where = f"{node_case['cell']} {node_case['related_pin']}->{node_case['output_pin']}"
    if drop_state(base.prior_used, base.prior_reason) != drop_state(moved.prior_used,
                                                                   moved.prior_reason):
        move = Move(f"{node_case['cell']} prior", math.inf, math.inf,
                    note=f"prior {drop_state(base.prior_used, base.prior_reason)} in the base "
                         f"and {drop_state(moved.prior_used, moved.prior_reason)} moved")
    else:
        move = largest([table_move(f"{node_case['cell']} {kind}", table, moved.tables[kind])
                        for kind, table in base.tables.items()])
    return {"cell": node_case["cell"], "arc": where.split()[1], "seed": seed, "sign": sign,
            "prior": drop_state(base.prior_used, base.prior_reason),
            "changed": sorted(set(base.picks) ^ set(moved.picks)), "move": move}


def survey(case, node_cases=(), seeds=(PERTURBATION_SEED,), library=None):
    """Refit the case, and replay training of each node case with the prior
    of its cell in the case, at every seed in both signs. Returns the largest
    move per cell over all refits, one row per replay with the training nodes
    that changed and its largest move, and, given a written library, the
    largest move per cell of the unperturbed refit from that library's
    tables."""
    try:
        for nodes in node_cases:
            if nodes["corner"] != case["corner"] or nodes["cell"] not in case["cells"]:
                raise ReproduceError(f"node case of {nodes['cell']} at {nodes['corner']} has "
                                     f"no cell in the training case at {case['corner']}")
        priors = [case["cells"][nodes["cell"]].get("prior") for nodes in node_cases]
        base, reference, c_g = refit_case(case)
        against = None if library is None else largest_per_cell(
            cell_moves(library_tables(library, case), base))
        replays = [replay_training(nodes, reference, c_g, prior=prior)
                   for nodes, prior in zip(node_cases, priors)]
        moves, rows = [], []
        for seed in seeds:
            for sign in (1, -1):
                tables, reference, c_g = refit_case(case, seed, sign)
                moves += cell_moves(base, tables)
                for nodes, prior, replayed in zip(node_cases, priors, replays):
                    moved = replay_training(nodes, reference, c_g, seed, sign, prior)
                    rows.append(replay_move(nodes, replayed, moved, seed, sign))
    except (KeyError, TypeError, IndexError, ValueError) as error:
        raise ReproduceError(f"the case is not a training case of this flow: "
                             f"{type(error).__name__} {error}") from None
    return largest_per_cell(moves), rows, against


# ----------------------------------------------------------------------------
# Recorded training fits that did not stand in the corner study
# ----------------------------------------------------------------------------

FADE_CASE_FIELDS = ("cell", "corner", "arc", "stage_depth", "grid", "c_g_pf",
                    "reference_stages", "prior", "attempts")


def fade_case_fit(case, attempt):
    """Fit one recorded training fit of a fade case (tests/cases/
    make_fade_cases.py) as train_arc makes it: with the validation corner's
    prior where the attempt took it, against the reference inverter's stage
    parameters that the corner's own fit gave. Returns fit_arc's figures and
    stages, or raises its FitError. A case recorded before the load form
    names no slow-input form and was fitted in the ratio form. A garbled
    case fails."""
    where = f"fade case {case.get('cell')} at {case.get('corner')}"
    if not isinstance(case, dict) or any(name not in case for name in FADE_CASE_FIELDS):
        raise ReproduceError(f"{where} lacks one of {', '.join(FADE_CASE_FIELDS)}")
    if not isinstance(attempt, dict) or not isinstance(attempt.get("points"), list) \
            or not isinstance(attempt.get("results"), list) \
            or len(attempt["points"]) != len(attempt["results"]) or not attempt["points"]:
        raise ReproduceError(f"{where}: an attempt's points and results are missing or of "
                             "different counts")
    try:
        slews = np.array(case["grid"]["slews_ns"], dtype=float)
        loads = np.array(case["grid"]["loads_pf"], dtype=float)
        reference = None
        if case["reference_stages"] is not None:
            reference = {edge: flow.stage_from(case["reference_stages"][edge])
                         for edge in stagefit.EDGES}
        results = [{kind: float(result[kind]) for kind in KINDS} for result in attempt["results"]]
    except (KeyError, TypeError, ValueError) as error:
        raise ReproduceError(f"{where} is garbled: {type(error).__name__} {error}") from None
    priors = None
    if attempt.get("prior"):
        if case["prior"] is None:
            raise ReproduceError(f"{where}: an attempt took a prior that the case does not "
                                 "carry")
        try:
            carried = validation.from_record(case["prior"], flow.lookup(case["cell"]),
                                             case["corner"])
        except validation.PriorError as error:
            raise ReproduceError(f"{where}: {error}") from None
        priors = flow.arc_priors(carried, case["arc"])
    return stagefit.fit_arc(attempt["points"], results, slews, loads, reference,
                            float(case["c_g_pf"]), case["stage_depth"], priors=priors,
                            slow_form=case.get("slow_form", "ratio"))


# ----------------------------------------------------------------------------
# Slow-input cases
# ----------------------------------------------------------------------------

SLOW_CASE_FIELDS = ("corner", "c_g_pf", "training_limits", "arcs")
SLOW_ARC_FIELDS = ("cell", "related_pin", "output_pin", "stage_depth", "grid", "nodes",
                   "results", "off_node", "off_node_results")


def judged_points(arc_case, trained):
    """The kit nodes that training never read and the off-node points, with
    their runs, in the holdout's form."""
    slews = list(arc_case["grid"]["slews_ns"])
    loads = list(arc_case["grid"]["loads_pf"])
    points, results = [], []
    for (slew, load), result in zip(arc_case["nodes"], arc_case["results"]):
        node = (slews.index(slew), loads.index(load))
        if node not in trained:
            points.append((f"node {node[0]},{node[1]}", slew, load))
            results.append(result)
    if len(arc_case["off_node"]) != len(arc_case["off_node_results"]):
        raise ReproduceError("the off-node points and their runs differ in count")
    for (slew, load), result in zip(arc_case["off_node"], arc_case["off_node_results"]):
        points.append((f"off node at {slew:g} ns, {load:g} pF", slew, load))
        results.append(result)
    return points, results


def slow_input_replay(case, slow_form):
    """Train every arc of a slow-input case (tests/cases/
    make_slow_input_case.py) as make does without a prior, in one slow-input
    form, the reference inverter first, and judge its tables at every point
    that training never read. Per arc: the worst share of the bound with
    its table and point, or the reason its fit did not stand."""
    if not isinstance(case, dict) or any(name not in case for name in SLOW_CASE_FIELDS):
        raise ReproduceError(f"the slow-input case lacks one of {', '.join(SLOW_CASE_FIELDS)}")
    points, prior_points = training_limits(case)
    reference, rows = None, []
    for arc_case in case["arcs"]:
        if not isinstance(arc_case, dict) or any(name not in arc_case
                                                 for name in SLOW_ARC_FIELDS):
            raise ReproduceError(f"an arc of the slow-input case lacks one of "
                                 f"{', '.join(SLOW_ARC_FIELDS)}")
        cell = flow.lookup(arc_case["cell"])
        arc = next((arc for arc in cell.arcs if arc.related_pin == arc_case["related_pin"]), None)
        name = f"{arc_case['related_pin']}->{arc_case['output_pin']}"
        if arc is None or arc.output_pin != arc_case["output_pin"]:
            raise ReproduceError(f"{cell.name} has no arc {name}")
        is_reference = cell.name == flow.REFERENCE_CELL
        if not is_reference and reference is None:
            raise ReproduceError(f"{cell.name} comes before the reference inverter's stages")
        slews = np.array(arc_case["grid"]["slews_ns"])
        loads = np.array(arc_case["grid"]["loads_pf"])
        bench = ReplayBench(arc_case["nodes"], arc_case["results"])
        row = {"cell": cell.name, "arc": name}
        try:
            record = flow.train_arc(arc, bench, slews, loads, None if is_reference else reference,
                                    case["c_g_pf"], arc_case["stage_depth"], points,
                                    prior_points, None, slow_form)
        except stagefit.FitError as error:
            if is_reference and not hasattr(error, "stages"):
                raise ReproduceError(f"the reference inverter's fit failed: {error}") from None
            if is_reference:
                reference = error.stages
            rows.append({**row, "passed": False, "reason": str(error)})
            continue
        if is_reference:
            reference = {edge: flow.stage_from(stage) for edge, stage in record["stages"].items()}
        written = {kind: flow.table_from(table) for kind, table in record["tables"].items()}
        judged, results = judged_points(arc_case, {tuple(node) for node in record["training"]})
        verdict = holdout.judge_arc(name, written, judged, results)
        kind, figure = max(verdict["figures"].items(), key=lambda item: item[1]["worst"]["share"])
        rows.append({**row, "passed": verdict["accepted"], "table": kind,
                     "training": len(record["training"]), "judged": len(judged),
                     **figure["worst"]})
    return rows

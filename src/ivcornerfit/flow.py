# ----------------------------------------------------------------------------
# flow.py    characterise, audit, holdout and Liberty of one cell
# ----------------------------------------------------------------------------

import hashlib
import json
import time
from pathlib import Path

import numpy as np

from . import cells as cell_table
from . import environment, holdout, kit, liberty, sampler, stagefit, tables
from . import prior as validation
from .corner import Corner
from .decks import ArcBench, CapacitanceBench, Point
from .spice import Cache

REFERENCE_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Paths
# ----------------------------------------------------------------------------

class Paths:
    def __init__(self, build, corner_name, cell_name):
        self.build = Path(build)
        self.fit = self.build / "fit" / corner_name / f"{cell_name}.json"
        self.audit = self.build / "audit" / corner_name / f"{cell_name}.json"
        self.holdout = self.build / "holdout" / corner_name / f"{cell_name}.json"
        self.library = self.build / "lib" / corner_name / "cells" / f"{cell_name}.lib"
        self.status = self.build / "lib" / corner_name / "cells" / f"{cell_name}.status"
        self.runs = self.build / "runs" / corner_name / cell_name
        self.cache = self.build / "cache"


def hand_check_path(build, corner_name):
    return Path(build) / "handcheck" / f"{corner_name}.json"


def write_json(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".tmp")
    temporary.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    temporary.replace(path)


def read_json(path, what):
    if not Path(path).exists():
        raise FlowError(f"{what} {path} is missing")
    try:
        return json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise FlowError(f"{what} {path} is not readable JSON: {error}") from None


def table_record(table):
    return {"index_1": table.index_1.tolist(), "index_2": table.index_2.tolist(),
            "values": table.values.tolist()}


def table_from(record):
    return tables.Table(record["index_1"], record["index_2"], record["values"])


def stage_record(stage):
    return {"tau_ns": stage.tau, "c_g_pf": stage.c_g, "g": stage.g, "theta": stage.theta,
            "p": stage.p}


def stage_from(record):
    return stagefit.Stage(tau=record["tau_ns"], c_g=record["c_g_pf"], g=record["g"],
                          theta=record["theta"], p=record["p"])


def figure_record(figure):
    """The fitted stage model of one table, as the fit record keeps it."""
    return {"intercept_ns": figure.intercept, "slope_ns_per_pf": figure.slope,
            "slew_term": list(figure.limits), "slew_load_share": figure.load_share,
            "slew_term_names": list(stagefit.names_of(figure.form, figure.names)),
            "prior_tau_ns": figure.tau, "prior_effort_ns_per_pf": figure.effort,
            "faded": {stagefit.names_of(figure.form, figure.names)[position]: value
                      for position, value in sorted(figure.fixed.items())},
            "fade": figure.fade}


def converged_record(stages, figures):
    """Stage parameters and figures of an arc whose fits converged."""
    return {"stages": {edge: stage_record(stage) for edge, stage in stages.items()},
            "figures": {kind: figure_record(figure) for kind, figure in figures.items()}}


def reference_stages(reference_fit, corner_name):
    """The reference inverter's stage parameters per edge, which every other
    cell of the corner is fitted against. A reference whose fits converged
    but missed a training point is left out itself and still gives them.
    The corner stops only when they cannot be had: a fit that did not
    converge, or a load slope that is not finite and positive."""
    failure = reference_fit.get("fit_failed")
    if failure is not None and not (isinstance(failure, dict) and "converged" in failure):
        reason = failure.get("reason") if isinstance(failure, dict) else failure
        raise FlowError(f"the reference inverter's fit at {corner_name} failed ({reason}), "
                        "so no other cell can be fitted")
    stages = {}
    for edge in stagefit.EDGES:
        try:
            source = reference_fit["arcs"][0] if failure is None else failure["converged"]
            stage = stage_from(source["stages"][edge])
            values = [float(value) for value in (stage.tau, stage.c_g, stage.g, stage.theta,
                                                 stage.p)]
        except (KeyError, IndexError, TypeError, ValueError) as error:
            raise FlowError(f"the reference inverter's {edge} stage at {corner_name} is "
                            f"garbled: {type(error).__name__} {error}") from None
        if not np.all(np.isfinite(values)) or min(values[:4]) <= 0:
            raise FlowError(f"the reference inverter's {edge} load slope at {corner_name} is "
                            f"not finite and positive (tau {stage.tau}, C_G {stage.c_g}, "
                            f"g {stage.g}, theta {stage.theta}), so no other cell can be "
                            "fitted")
        stages[edge] = stage
    return stages


def add_counts(counts, bench):
    for name in ("sessions", "simulated", "attempts", "warnings"):
        counts[name] += getattr(bench, name)


def lookup(cell_name):
    known = cell_table.load()
    if cell_name not in known:
        raise FlowError(f"{cell_name} is not in cells.toml")
    return known[cell_name]


# ----------------------------------------------------------------------------
# Characterise
# ----------------------------------------------------------------------------

def max_capacitance(arc_tables, slews, loads, max_transition):
    """Load at which the filled transition at the largest slew reaches
    max_transition, no larger than the grid's largest load."""
    limit = loads[-1]
    for table in (arc_tables["rise_transition"], arc_tables["fall_transition"]):
        row = [tables.bilinear(table, slews[-1], load) for load in table.index_2]
        for position in range(len(row) - 1):
            low, high = row[position], row[position + 1]
            if low <= max_transition < high:
                share = (max_transition - low) / (high - low)
                load = table.index_2[position] + share * (table.index_2[position + 1]
                                                          - table.index_2[position])
                limit = min(limit, load)
                break
        else:
            if row[0] >= max_transition:
                raise FlowError(f"transition at the smallest load already reaches "
                                f"{max_transition} ns at slew {slews[-1]} ns")
    return float(limit)


def prior_path(build, cell_name, corner_name, prior):
    """The prior record to read: the validation corner's fit in the same build
    by default, none at the validation corner itself."""
    if prior == "none":
        return None
    if prior not in (None, "auto"):
        return Path(prior)
    if corner_name == validation.VALIDATION_CORNER:
        return None
    return Paths(build, validation.VALIDATION_CORNER, cell_name).fit


def netlist_digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def arc_priors(carried, name):
    """One arc's priors from a cell's carried prior, or None when the prior
    did not stand or there is none."""
    return carried["arcs"][name] if carried and carried["arcs"] else None


def characterise(cell_name, corner_name, build, netlist=None, root=None, points=None,
                 prior_points=None, prior="auto", slow_form=stagefit.SLOW_FORM):
    started = time.monotonic()
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
    points = sampler.MAX_POINTS if points is None else points
    prior_points = sampler.PRIOR_POINTS if prior_points is None else prior_points
    if points < sampler.INITIAL_POINTS or prior_points < sampler.PRIOR_INITIAL_POINTS:
        raise FlowError(f"training counts {points} and {prior_points} lie below the first "
                        f"samples of {sampler.INITIAL_POINTS} and "
                        f"{sampler.PRIOR_INITIAL_POINTS} runs")

    # the validation corner's fit, read before any run
    source = prior_path(build, cell_name, corner_name, prior)
    carried = None
    if source is not None:
        try:
            carried = validation.read(source, cell, corner_name,
                                      netlist_digest(kit.subcircuit(cell_name, root)))
        except validation.PriorError as error:
            raise FlowError(str(error)) from None
    conventions = kit.conventions(root)
    paths = Paths(build, corner_name, cell_name)
    cache = Cache(paths.cache)
    subcircuit = kit.subcircuit(cell_name, root, netlist)
    slews, loads = (np.array(values) for values in kit.index_grid(cell_name, root))

    # pin capacitance
    middle = len(slews) // 2
    capacitance = {}
    for pin in cell.inputs:
        bench = CapacitanceBench(cell, pin, corner, conventions, subcircuit,
                                 paths.runs / "capacitance", cache, slews[middle],
                                 loads[middle], loads[-1], root)
        capacitance[pin] = bench.measure()

    # reference stage parameters
    if cell_name == REFERENCE_CELL:
        reference = None
        c_g = capacitance["A"]["capacitance"]
    else:
        reference = reference_stages(read_json(Paths(build, corner_name, REFERENCE_CELL).fit,
                                               "reference inverter fit"), corner_name)
        c_g = reference["fall"].c_g

    arcs, counts = [], {"sessions": 0, "simulated": 0, "attempts": 0, "warnings": 0}
    rails = {pin.name for pin in cell.pg_pins}
    failure = None
    for arc in cell.arcs:
        depth = kit.stage_depth(subcircuit, arc.related_pin, arc.output_pin, rails)
        bench = ArcBench(cell, arc, corner, conventions, subcircuit,
                         paths.runs / f"train_{arc.related_pin}", cache, loads[-1], root)
        try:
            priors = arc_priors(carried, f"{arc.related_pin}->{arc.output_pin}")
            arcs.append(train_arc(arc, bench, slews, loads, reference, c_g, depth, points,
                                  prior_points, priors, slow_form))
        except stagefit.FitError as error:
            # a fit that cannot stand is a miss of this cell, not of the corner
            failure = {"arc": f"{arc.related_pin}->{arc.output_pin}", "reason": str(error),
                       **getattr(error, "training", {})}
        finally:
            bench.close()
            add_counts(counts, bench)
        if failure:
            break

    record = {
        "cell": cell_name, "corner": corner_name, "netlist": str(netlist) if netlist else "kit",
        "netlist_sha256": netlist_digest(subcircuit),
        "grid": {"slews_ns": slews.tolist(), "loads_pf": loads.tolist()},
        "seed": sampler.SEED, "c_g_pf": c_g,
        "environment": environment.describe(),
        "pin_capacitance_pf": capacitance,
        "area_um2": kit.area(cell_name, root), "arcs": arcs, "counts": counts,
        "training_limits": {"without_prior": points, "with_prior": prior_points},
        "slow_form": slow_form,
        "prior": None if source is None else {
            "record": str(source), "corner": carried["corner"], "runs": carried["runs"],
            "reason": carried["reason"]},
    }
    if failure:
        record["fit_failed"] = failure
    else:
        max_transition = float(slews[-1])
        record["max_transition_ns"] = max_transition
        record["max_capacitance_pf"] = {
            pin: min(max_capacitance({kind: table_from(table) for kind, table
                                      in arc["tables"].items()}, slews, loads, max_transition)
                     for arc in arcs if arc["output_pin"] == pin)
            for pin in cell.outputs}
    record["wall_seconds"] = time.monotonic() - started
    write_json(paths.fit, record)
    return record


def fill_arc(figures, slews, loads):
    """The dense tables of one arc, on axes shared by its four figures."""
    index_1, index_2 = tables.dense_axes(list(figures.values()), slews, loads, stagefit.bound)
    return {kind: tables.fill(figure, index_1, index_2) for kind, figure in figures.items()}


def train_arc(arc, bench, slews, loads, reference, c_g, depth, points=sampler.MAX_POINTS,
              prior_points=sampler.PRIOR_POINTS, priors=None, slow_form=stagefit.SLOW_FORM):
    """Sample, fit and fill one arc; a fit that cannot stand raises FitError.

    With priors the arc starts from a smaller sample and trains to
    prior_points. If a fit with the prior cannot stand at its own training
    points, the prior is dropped and the arc trains again without it, from
    the first sample up to points, so the choice never reads a point outside
    training."""
    prior_reason = None if priors else "no prior"
    tried = []
    limit = prior_points if priors else points
    initial = sampler.PRIOR_INITIAL_POINTS if priors else sampler.INITIAL_POINTS
    chosen = sampler.initial_points(slews, loads, count=min(initial, limit))
    results = bench.measure([Point(slews[i], loads[j]) for i, j in chosen])
    rounds = 0
    while True:
        trained = [(slews[i], loads[j]) for i, j in chosen]
        try:
            figures, stages = stagefit.fit_arc(trained, results, slews, loads, reference, c_g,
                                               depth, priors=priors, slow_form=slow_form)
        except stagefit.FitError as error:
            if priors:
                # The prior cannot carry this arc, so it trains again as at the
                # validation corner. The runs of the prior's own picks are
                # kept as dropped, because they were paid for.
                prior_reason = f"dropped at {len(chosen)} runs: {error}"
                tried = list(chosen)
                priors, limit = None, points
                chosen = sampler.initial_points(slews, loads)
                results = bench.measure([Point(slews[i], loads[j]) for i, j in chosen])
                rounds = 0
                continue
            # the runs behind a fit that cannot stand are kept, so it can be replayed
            error.training = {"training_points": [list(point) for point in trained],
                              "training_results": [dict(result) for result in results],
                              "dropped": [list(node) for node in tried if node not in chosen],
                              "prior_reason": prior_reason}
            if hasattr(error, "stages"):
                error.training["converged"] = converged_record(error.stages, error.figures)
            raise
        free = sampler.free_nodes(chosen, slews, loads)
        if len(chosen) >= limit or not free:
            break
        candidates = [(slews[i], loads[j]) for i, j in free]
        spread = np.zeros(len(free))
        for figure in figures.values():
            spread = np.maximum(spread, figure.leave_one_out(candidates)[1])
        added = sampler.refinement_points(spread, free, slews, loads, len(chosen), limit=limit)
        chosen += added
        results += bench.measure([Point(slews[i], loads[j]) for i, j in added])
        rounds += 1
    # leave-one-out errors at the training points, and the spread of those
    # fits at every audit candidate, which places the audit's points
    candidates = holdout.audit_candidates(slews, loads)
    positions = [(candidate[4], candidate[5]) for candidate in candidates]
    loo, audit_spread = {}, np.zeros(len(candidates))
    for kind, figure in figures.items():
        loo[kind], spread = figure.leave_one_out(positions)
        audit_spread = np.maximum(audit_spread, spread)

    # dense tables
    filled = fill_arc(figures, slews, loads)
    first = next(iter(filled.values()))
    index_1, index_2 = first.index_1, first.index_2
    # what interpolation alone still uses, which exceeds its share only
    # where an axis reached its point limit
    axis_shares = [float(np.max(tables.axis_errors(list(figures.values()), index_1, index_2,
                                                    axis, stagefit.bound)))
                   for axis in (0, 1)]
    dense_s, dense_c = np.meshgrid(index_1, index_2, indexing="ij")
    return {
        "related_pin": arc.related_pin, "output_pin": arc.output_pin, "sense": arc.sense,
        "stage_depth": depth,
        "stages": {edge: stage_record(stage) for edge, stage in stages.items()},
        "figures": {kind: {**figure_record(figure),
                           "correction_cap_share": figure.cap_share(dense_s.ravel(),
                                                                    dense_c.ravel()),
                           "loo_worst_bound_share": float(np.max(loo[kind]))}
                    for kind, figure in figures.items()},
        "prior_used": priors is not None, "prior_reason": prior_reason,
        "dropped": [[int(i), int(j)] for i, j in tried if (i, j) not in chosen],
        "training": [[int(i), int(j)] for i, j in chosen],
        "training_points": [[float(slews[i]), float(loads[j])] for i, j in chosen],
        "training_results": [{kind: result[kind] for kind in figures} for result in results],
        "refinement_rounds": rounds,
        "interpolation_axis_share": axis_shares,
        "audit_spread": audit_spread.tolist(),
        "tables": {kind: table_record(table) for kind, table in filled.items()},
    }


# ----------------------------------------------------------------------------
# Audit and holdout
# ----------------------------------------------------------------------------

def read_fit(paths):
    """The fit record and the sha256 of its file, read from the same bytes."""
    if not paths.fit.exists():
        raise FlowError(f"fit {paths.fit} is missing")
    data = paths.fit.read_bytes()
    try:
        fit = json.loads(data)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"fit {paths.fit} is not readable JSON: {error}") from None
    return fit, hashlib.sha256(data).hexdigest()


def shared_axes(name, written):
    """The dense axes of an arc's four tables, which the fill gives them all."""
    first = next(iter(written.values()))
    for kind, table in written.items():
        if not (np.array_equal(table.index_1, first.index_1)
                and np.array_equal(table.index_2, first.index_2)):
            raise FlowError(f"{name}: the axes of {kind} differ from those of the arc's "
                            "other tables")
    return first.index_1, first.index_2


def trained_nodes(name, arc_fit, slews, loads):
    nodes = [tuple(node) for node in arc_fit["training"]]
    if (not nodes or len(set(nodes)) != len(nodes)
            or not all(len(node) == 2 and 0 <= node[0] < len(slews) and 0 <= node[1] < len(loads)
                       for node in nodes)):
        raise FlowError(f"{name}: the training nodes of the fit are not distinct nodes of the "
                        f"{len(slews)} by {len(loads)} grid")
    return set(nodes)


def holdout_arc(arc, arc_fit, fit, slews, loads, written, measure):
    """Every unseen kit node and off-node point of one arc, and the
    max_capacitance point, run at once, with the holdout's step check."""
    name = f"{arc.related_pin}->{arc.output_pin}"
    trained = trained_nodes(name, arc_fit, slews, loads)
    points = holdout.holdout_points(slews, loads, trained, *shared_axes(name, written))
    points += holdout.max_capacitance_points(slews, loads,
                                             fit["max_capacitance_pf"][arc.output_pin])
    return points, holdout.step_checked_holdout(name, written, points, measure)


def audit_arc(arc, arc_fit, fit, slews, loads, written, measure):
    """The directed audit of one arc, placed by the spread of its
    leave-one-out fits at the audit candidates. Points added past the
    trigger stop where training, the runs of a dropped prior and the audit
    would reach a 7 by 7 sweep."""
    name = f"{arc.related_pin}->{arc.output_pin}"
    if "audit_spread" not in arc_fit:
        raise FlowError(f"the fit of {fit['cell']} {name} has no audit spread, so it was made "
                        "by an earlier flow; run make again")
    candidates, spread = holdout.clear_candidates(
        holdout.audit_candidates(slews, loads), arc_fit["audit_spread"], slews, loads,
        *shared_axes(name, written))
    trained = trained_nodes(name, arc_fit, slews, loads)
    spent = len(trained) + len(arc_fit.get("dropped", []))
    room = len(slews) * len(loads) - 1 - spent - holdout.AUDIT_POINTS
    return holdout.directed_audit(name, written, candidates, spread, len(slews) - 1,
                                  len(loads) - 1, trained, measure,
                                  extra=max(0, min(holdout.AUDIT_EXTRA, room)))


def fit_arcs(cell, fit):
    """The cell's arcs paired with the fit's, which must name the same pins
    in the same order."""
    named = [(arc.related_pin, arc.output_pin) for arc in cell.arcs]
    fitted = [(arc_fit.get("related_pin"), arc_fit.get("output_pin")) for arc_fit in fit["arcs"]]
    if named != fitted:
        raise FlowError(f"the fit of {cell.name} holds arcs {fitted}, against the cell's {named}")
    return list(zip(cell.arcs, fit["arcs"]))


def judge_tables(cell_name, corner_name, build, root, judge, arc_judge):
    """Direct runs of each arc at the points that arc_judge places, judged
    against the written tables and kept as the judge's record of the cell."""
    started = time.monotonic()
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
    conventions = kit.conventions(root)
    paths = Paths(build, corner_name, cell_name)
    target = getattr(paths, judge)
    fit, digest = read_fit(paths)
    if "fit_failed" in fit:
        record = holdout.fit_failure_verdict(cell_name, corner_name, fit["fit_failed"])
        record.update(fit_digest=digest, points_per_arc={},
                      wall_seconds=time.monotonic() - started)
        write_json(target, record)
        return record

    # direct runs always use the kit's own netlist
    cache = Cache(paths.cache)
    subcircuit = kit.subcircuit(cell_name, root)
    slews = np.array(fit["grid"]["slews_ns"])
    loads = np.array(fit["grid"]["loads_pf"])

    verdicts, per_arc = [], {}
    counts = {"sessions": 0, "simulated": 0, "attempts": 0, "warnings": 0}
    for arc, arc_fit in fit_arcs(cell, fit):
        name = f"{arc.related_pin}->{arc.output_pin}"
        written = {kind: table_from(record) for kind, record in arc_fit["tables"].items()}
        folder = paths.runs / f"{judge}_{arc.related_pin}"
        benches = {1: ArcBench(cell, arc, corner, conventions, subcircuit, folder, cache,
                               loads[-1], root)}

        # a finer step runs in a session and folder of its own
        def measure(points, divisor=1):
            if divisor not in benches:
                benches[divisor] = ArcBench(cell, arc, corner, conventions, subcircuit,
                                            folder.with_name(f"{folder.name}_step{divisor}"),
                                            cache, loads[-1], root, step_divisor=divisor)
            return benches[divisor].measure([Point(slew, load) for _, slew, load in points])

        try:
            points, verdict = arc_judge(arc, arc_fit, fit, slews, loads, written, measure)
        finally:
            for bench in benches.values():
                bench.close()
        for bench in benches.values():
            add_counts(counts, bench)

        verdicts.append(verdict)
        per_arc[name] = len(points)

    record = holdout.cell_verdict(cell_name, corner_name, verdicts)
    record.update(counts=counts, points_per_arc=per_arc, fit_digest=digest,
                  wall_seconds=time.monotonic() - started)
    write_json(target, record)
    return record


def run_audit(cell_name, corner_name, build, root=None):
    return judge_tables(cell_name, corner_name, build, root, "audit", audit_arc)


def run_holdout(cell_name, corner_name, build, root=None):
    return judge_tables(cell_name, corner_name, build, root, "holdout", holdout_arc)


# ----------------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------------

# judges of a cell, in the order in which a status names them
USE_JUDGES   = ("audit",)
PROOF_JUDGES = ("audit", "holdout")


def read_verdict(paths, judge, digest):
    path = getattr(paths, judge)
    verdict = read_json(path, f"{judge} verdict")
    if not isinstance(verdict, dict) or not isinstance(verdict.get("accepted"), bool):
        raise FlowError(f"{judge} verdict {path} has no accepted flag")
    if verdict.get("fit_digest") != digest:
        raise FlowError(f"{judge} verdict {path} is stale: it judged another fit than "
                        f"{paths.fit}, so remove it and run make again")
    return verdict


def status_text(verdicts):
    """One line per judge that left the cell out, then the judges that were
    asked, so a status always tells a proof from an audit alone."""
    judges = " and ".join(verdicts)
    missed = [f"left out by {judge}: {holdout.miss_text(verdict)}"
              for judge, verdict in verdicts.items() if not verdict["accepted"]]
    if not missed:
        return f"accepted by {judges}\n"
    return "\n".join(missed + [f"judged by {judges}"]) + "\n"


def read_status(paths, cell_name):
    """The judges that a status file names, and whether they accepted the cell."""
    if not paths.status.exists():
        raise FlowError(f"{paths.status} is missing: {cell_name} was not judged")
    lines = paths.status.read_text().splitlines()
    if len(lines) == 1 and lines[0].startswith("accepted by "):
        accepted, named = True, lines[0].removeprefix("accepted by ")
    elif (len(lines) > 1 and lines[-1].startswith("judged by ")
            and all(line.startswith("left out by ") for line in lines[:-1])):
        accepted, named = False, lines[-1].removeprefix("judged by ")
    else:
        raise FlowError(f"{paths.status} is not a status of this flow, run make again")
    judges = tuple(named.split(" and "))
    if judges not in (USE_JUDGES, PROOF_JUDGES):
        raise FlowError(f"{paths.status} names judges {named!r}, run make again")
    return judges, accepted


def judged_verdicts(cell_name, corner_name, build):
    """The verdicts that judged a cell, as its status names them: the audit
    always, and the holdout as well after a proof."""
    paths = Paths(build, corner_name, cell_name)
    judges, accepted = read_status(paths, cell_name)
    _, digest = read_fit(paths)
    verdicts = {judge: read_verdict(paths, judge, digest) for judge in judges}
    if accepted != all(verdict["accepted"] for verdict in verdicts.values()):
        raise FlowError(f"{paths.status} does not match the {' and '.join(judges)} "
                        "verdicts, run make again")
    return verdicts


def first_miss(verdicts):
    """The first judge that left the cell out, with its miss text, or None."""
    for judge, verdict in verdicts.items():
        if not verdict["accepted"]:
            return judge, holdout.miss_text(verdict)
    return None


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def comment_for(corner_name):
    return (f"ivcornerfit: {corner_name}, tables filled from the stage-delay fit of "
            "ngspice runs; generated by ivcornerfit, do not edit")


def write_liberty(cell_name, corner_name, build, root=None, proof=False):
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
    paths = Paths(build, corner_name, cell_name)
    fit, digest = read_fit(paths)
    verdicts = {judge: read_verdict(paths, judge, digest)
                for judge in (PROOF_JUDGES if proof else USE_JUDGES)}

    # A holdout of this fit that make holdout left behind judges the cell in
    # make lib too, so the two modes never disagree on one fit. One of an
    # earlier fit is passed over.
    if not proof and paths.holdout.exists():
        try:
            verdicts["holdout"] = read_verdict(paths, "holdout", digest)
        except FlowError:
            pass
    paths.library.parent.mkdir(parents=True, exist_ok=True)

    if not all(verdict["accepted"] for verdict in verdicts.values()):
        paths.library.unlink(missing_ok=True)
        paths.status.write_text(status_text(verdicts))
        return False

    arc_tables = []
    for arc, arc_fit in fit_arcs(cell, fit):
        written = {kind: table_from(record) for kind, record in arc_fit["tables"].items()}
        arc_tables.append(liberty.ArcTables(arc=arc, **written))
    figures = liberty.CellFigures(
        area=fit["area_um2"],
        pin_capacitance={pin: CapacitanceBench.figures(value, f"fit of {cell_name} pin {pin}")
                         for pin, value in fit["pin_capacitance_pf"].items()},
        max_capacitance=fit["max_capacitance_pf"], max_transition=fit["max_transition_ns"],
        arcs=arc_tables)
    liberty.write_cell_library(paths.library, corner, kit.conventions(root), cell, figures,
                               comment_for(corner_name))
    paths.status.write_text(status_text(verdicts))
    return True


def merge_corner(corner_name, build, out_path, root=None, proof=False):
    corner = Corner.parse(corner_name)
    written = []
    for cell_name in cell_table.load():
        paths = Paths(build, corner_name, cell_name)
        judges, accepted = read_status(paths, cell_name)
        if proof and judges != PROOF_JUDGES:
            raise FlowError(f"{paths.status} was judged by the audit alone, not by the "
                            "proof, run make proof again")
        if not accepted:
            continue
        if not paths.library.exists():
            raise FlowError(f"{paths.library} is missing, although {cell_name} was accepted")
        written.append(paths.library)
    if not written:
        raise FlowError(f"no cell was accepted at {corner_name}")
    liberty.merge(written, corner, kit.conventions(root), Path(out_path),
                  comment_for(corner_name))
    return written

# ----------------------------------------------------------------------------
# flow.py    characterise, holdout and Liberty of one cell
# ----------------------------------------------------------------------------

import json
import time
from pathlib import Path

import numpy as np

from . import cells as cell_table
from . import holdout, kit, liberty, sampler, stagefit, tables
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


def characterise(cell_name, corner_name, build, netlist=None, root=None):
    started = time.monotonic()
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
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
        reference_fit = read_json(Paths(build, corner_name, REFERENCE_CELL).fit,
                                  "reference inverter fit")
        if "fit_failed" in reference_fit:
            raise FlowError(f"the reference inverter's fit at {corner_name} failed "
                            f"({reference_fit['fit_failed']['reason']}), so no other cell "
                            "can be fitted")
        reference = {edge: stage_from(reference_fit["arcs"][0]["stages"][edge])
                     for edge in stagefit.EDGES}
        c_g = reference["fall"].c_g

    arcs, counts = [], {"sessions": 0, "simulated": 0, "attempts": 0, "warnings": 0}
    rails = {pin.name for pin in cell.pg_pins}
    failure = None
    for arc in cell.arcs:
        depth = kit.stage_depth(subcircuit, arc.related_pin, arc.output_pin, rails)
        bench = ArcBench(cell, arc, corner, conventions, subcircuit,
                         paths.runs / f"train_{arc.related_pin}", cache, loads[-1], root)
        try:
            arcs.append(train_arc(arc, bench, slews, loads, reference, c_g, depth))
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
        "grid": {"slews_ns": slews.tolist(), "loads_pf": loads.tolist()},
        "seed": sampler.SEED, "c_g_pf": c_g,
        "pin_capacitance_pf": capacitance,
        "area_um2": kit.area(cell_name, root), "arcs": arcs, "counts": counts,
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


def train_arc(arc, bench, slews, loads, reference, c_g, depth):
    """Sample, fit and fill one arc; a fit that cannot stand raises FitError."""
    chosen = sampler.initial_points(slews, loads)
    results = bench.measure([Point(slews[i], loads[j]) for i, j in chosen])
    rounds = 0
    while True:
        points = [(slews[i], loads[j]) for i, j in chosen]
        try:
            figures, stages = stagefit.fit_arc(points, results, slews, loads, reference, c_g,
                                               depth)
        except stagefit.FitError as error:
            # the runs behind a fit that cannot stand are kept, so it can be replayed
            error.training = {"training_points": [list(point) for point in points],
                              "training_results": [dict(result) for result in results]}
            raise
        free = sampler.free_nodes(chosen, slews, loads)
        candidates = [(slews[i], loads[j]) for i, j in free]
        loo, spread = {}, np.zeros(len(free))
        for kind, figure in figures.items():
            loo[kind], figure_spread = figure.leave_one_out(candidates)
            spread = np.maximum(spread, figure_spread)
        worst = max(float(np.max(errors)) for errors in loo.values())
        if worst < sampler.STOP_SHARE or len(chosen) >= sampler.MAX_POINTS or not free:
            break
        added = sampler.refinement_points(spread, free, slews, loads, len(chosen))
        chosen += added
        results += bench.measure([Point(slews[i], loads[j]) for i, j in added])
        rounds += 1

    # dense tables
    index_1, index_2 = tables.dense_axes(list(figures.values()), slews, loads, stagefit.bound)
    filled = {kind: tables.fill(figure, index_1, index_2) for kind, figure in figures.items()}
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
        "figures": {kind: {"intercept_ns": figure.intercept, "slope_ns_per_pf": figure.slope,
                           "slew_term": list(figure.limits),
                           "correction_cap_share": figure.cap_share(dense_s.ravel(),
                                                                    dense_c.ravel()),
                           "loo_worst_bound_share": float(np.max(loo[kind])),
                           "slew_load_share": figure.load_share,
                           "optimizer_note": figure.note}
                    for kind, figure in figures.items()},
        "training": [[int(i), int(j)] for i, j in chosen],
        "training_points": [[float(slews[i]), float(loads[j])] for i, j in chosen],
        "training_results": [{kind: result[kind] for kind in figures} for result in results],
        "refinement_rounds": rounds,
        "interpolation_axis_share": axis_shares,
        "tables": {kind: table_record(table) for kind, table in filled.items()},
    }


# ----------------------------------------------------------------------------
# Holdout
# ----------------------------------------------------------------------------

def run_holdout(cell_name, corner_name, build, root=None):
    started = time.monotonic()
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
    conventions = kit.conventions(root)
    paths = Paths(build, corner_name, cell_name)
    fit = read_json(paths.fit, "fit")
    cache = Cache(paths.cache)
    if "fit_failed" in fit:
        record = holdout.fit_failure_verdict(cell_name, corner_name, fit["fit_failed"])
        record["wall_seconds"] = time.monotonic() - started
        write_json(paths.holdout, record)
        return record

    # direct runs always use the kit's own netlist
    subcircuit = kit.subcircuit(cell_name, root)
    slews = np.array(fit["grid"]["slews_ns"])
    loads = np.array(fit["grid"]["loads_pf"])

    verdicts, counts = [], {"sessions": 0, "simulated": 0, "attempts": 0, "warnings": 0}
    for arc, arc_fit in zip(cell.arcs, fit["arcs"]):
        written = {kind: table_from(record) for kind, record in arc_fit["tables"].items()}
        any_table = next(iter(written.values()))
        trained = {tuple(node) for node in arc_fit["training"]}
        points = holdout.holdout_points(slews, loads, trained, any_table.index_1,
                                        any_table.index_2)
        limit_load = fit["max_capacitance_pf"][arc.output_pin]
        points.append(("max_capacitance", slews[-1], limit_load))

        bench = ArcBench(cell, arc, corner, conventions, subcircuit,
                         paths.runs / f"holdout_{arc.related_pin}", cache, loads[-1], root)
        try:
            measured = bench.measure([Point(slew, load) for _, slew, load in points])
        finally:
            bench.close()
        add_counts(counts, bench)

        verdicts.append(holdout.judge_arc(f"{arc.related_pin}->{arc.output_pin}", written,
                                          points, measured))

    record = holdout.cell_verdict(cell_name, corner_name, verdicts)
    record["counts"] = counts
    record["wall_seconds"] = time.monotonic() - started
    write_json(paths.holdout, record)
    return record


# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

def comment_for(corner_name):
    return (f"ivcornerfit: {corner_name}, tables filled from the stage-delay fit of "
            "ngspice runs; generated by ivcornerfit, do not edit")


def write_liberty(cell_name, corner_name, build, root=None):
    cell = lookup(cell_name)
    corner = Corner.parse(corner_name)
    paths = Paths(build, corner_name, cell_name)
    fit = read_json(paths.fit, "fit")
    verdict = read_json(paths.holdout, "holdout verdict")
    paths.library.parent.mkdir(parents=True, exist_ok=True)

    if not verdict["accepted"]:
        paths.library.unlink(missing_ok=True)
        paths.status.write_text(f"left out: {holdout.miss_text(verdict)}\n")
        return False

    arc_tables = []
    for arc, arc_fit in zip(cell.arcs, fit["arcs"]):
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
    paths.status.write_text("accepted\n")
    return True


def merge_corner(corner_name, build, out_path, root=None):
    corner = Corner.parse(corner_name)
    written = []
    for cell_name in cell_table.load():
        paths = Paths(build, corner_name, cell_name)
        if not paths.status.exists():
            raise FlowError(f"{paths.status} is missing: {cell_name} was not judged")
        if paths.library.exists():
            written.append(paths.library)
    if not written:
        raise FlowError(f"no cell was accepted at {corner_name}")
    liberty.merge(written, corner, kit.conventions(root), Path(out_path),
                  comment_for(corner_name))
    return written

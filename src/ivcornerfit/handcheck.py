# ----------------------------------------------------------------------------
# handcheck.py    stage figures and max_capacitance against hand sums and runs
# ----------------------------------------------------------------------------

import math
import re
import time
from pathlib import Path

from . import analytic, holdout, kit, pendingcheck, stagefit
from .corner import Corner
from .decks import ArcBench, ChainBench, Point
from .spice import Cache

REFERENCE_CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
PATH_CELLS = ("sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
              "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
              "sky130_fd_sc_hd__lpflow_clkinvkapwr_16")
PATH_LOAD_PF = 0.2

# Input slews, as indices of the kit's slew axis. At 0.023 ns the step part
# tau_P (p + g h / theta) still carries two thirds of the reference delay, so
# a factor of 2 in tau_P or p and g of the other edge show there. The fastest
# slew is not used, because at 0.01 ns the stage model without its correction
# lies 12 % under the run on the falling edge. Rise and fall differ by a third
# at 0.28 ns, where a swapped slew term shows.
REFERENCE_SLEWS = (1, 4)
PATH_SLEWS = (0, 5)

# Both limits are the specification's bound for whole timed paths, twice its
# bound at a point. t_LH and t_HL are judged against a capacitor of C_G, the
# load that h = 1 stands for, and t_apd against the cell driving a copy of
# itself. A real input loads a falling output less than its full-swing charge
# does (16 % at tt), and averaging the two edges halves that.
REFERENCE_TOLERANCE = 0.10
PATH_TOLERANCE = 0.10

EDGES = ("rise", "fall")

# limits of max_capacitance, and the tables whose largest value is judged
REACHES_MAX_TRANSITION = "max_transition"
LARGEST_LOAD           = "grid"
TRANSITIONS            = ("rise_transition", "fall_transition")


class HandCheckError(RuntimeError):
    """A hand check that cannot be made: a missing fit, a bad figure."""


# ----------------------------------------------------------------------------
# Fitted stage model
# ----------------------------------------------------------------------------

def arc_of(fit):
    """The first arc's fitted stage model: of a fit that stands, or of one
    whose fits converged but missed a training point, as the reference
    inverter's record keeps it when the corner goes on without its tables."""
    failure = fit.get("fit_failed")
    if isinstance(failure, dict) and isinstance(failure.get("converged"), dict):
        return failure["converged"]
    if failure is not None or not fit.get("arcs"):
        raise HandCheckError(f"fit of {fit.get('cell', '?')} has no arc")
    return fit["arcs"][0]


def stage_of(fit, edge):
    stages = arc_of(fit).get("stages", {})
    if edge not in stages:
        raise HandCheckError(f"fit of {fit['cell']} has no {edge} stage")
    stage = stages[edge]
    for name in ("tau_ns", "c_g_pf", "g", "theta", "p"):
        value = stage.get(name)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise HandCheckError(f"fit of {fit['cell']}: {edge} stage {name} is {value!r}")
    return stage


def figure_of(fit, kind):
    figures = arc_of(fit).get("figures", {})
    if kind not in figures:
        raise HandCheckError(f"fit of {fit['cell']} has no {kind} figure")
    return figures[kind]


def step_parts(fit, edge, load):
    """tau_P p and tau_P g h / theta, h = C_L / C_G, with the chapter's load
    delay (equation 7.9-10) as the effort part."""
    stage = stage_of(fit, edge)
    effort = analytic.load_delay(stage["tau_ns"] * stage["g"], load, stage["c_g_pf"],
                                 stage["theta"])
    return stage["tau_ns"] * stage["p"], effort


def step_delay(fit, edge, load):
    return sum(step_parts(fit, edge, load))


def figure_value(figure, form, intercept, load_term, slew):
    return float(stagefit.term_value(intercept, load_term, slew, figure["slew_term"], form,
                                     figure.get("slew_term_names"),
                                     figure.get("slew_load_share", 1.0)))


def stage_delay(fit, edge, slew, load):
    """Step delay plus the fitted input-slew term, in ns."""
    return figure_value(figure_of(fit, f"cell_{edge}"), "delay", *step_parts(fit, edge, load),
                        slew)


def stage_transition(fit, edge, slew, load):
    figure = figure_of(fit, f"{edge}_transition")
    return figure_value(figure, "transition", figure["intercept_ns"],
                        figure["slope_ns_per_pf"] * load, slew)


def input_capacitance(fit, pin):
    """Full-swing capacitance of a pin, the figure that C_G is measured as."""
    record = fit.get("pin_capacitance_pf", {}).get(pin)
    value = record.get("capacitance") if isinstance(record, dict) else None
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise HandCheckError(f"fit of {fit['cell']} has no full-swing capacitance of pin {pin}")
    return float(value)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def compare(fitted, direct, tolerance):
    """Error of a fitted or hand figure against its direct run, as a share."""
    for name, value in (("fitted", fitted), ("direct", direct)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise HandCheckError(f"{name} figure {value!r} is not a positive delay")
    error = fitted / direct - 1
    return {"error": error, "passed": abs(error) <= tolerance}


def measured_value(values, name):
    if name not in values:
        raise HandCheckError(f"chain run has no figure {name}")
    return values[name]


def worst(rows):
    if not rows:
        raise HandCheckError("no row to judge")
    return max(rows, key=lambda row: abs(row["error"]))


def verdict(rows):
    return {"rows": rows, "worst": worst(rows), "passed": all(row["passed"] for row in rows)}


# ----------------------------------------------------------------------------
# Reference stage at h = 1
# ----------------------------------------------------------------------------

def reference_rows(fit, slew, lumped, copy, output_edges, tolerance=REFERENCE_TOLERANCE):
    """t_LH, t_HL and t_apd of the reference inverter at h = 1 from the fitted
    stage model, against a run into a capacitor of C_G (lumped) and a run
    driving a copy of itself (copy). output_edges maps each chain input edge to
    the first stage's output edge."""
    c_g = stage_of(fit, "fall")["c_g_pf"]
    fitted, on_capacitor, on_copy = {}, {}, {}
    for in_edge in EDGES:
        edge = output_edges[in_edge]
        fitted[edge] = stage_delay(fit, edge, slew, c_g)
        on_capacitor[edge] = measured_value(lumped, f"delay_0_{in_edge}")
        on_copy[edge] = measured_value(copy, f"delay_0_{in_edge}")
    if set(fitted) != set(EDGES):
        raise HandCheckError("the first stage does not give both output edges")

    def row(figure, fitted_ns, lumped_ns, copy_ns, judged):
        direct = lumped_ns if judged == "capacitor" else copy_ns
        return {"slew_ns": slew, "figure": figure, "fitted_ns": fitted_ns,
                "lumped_ns": lumped_ns, "copy_ns": copy_ns, "judged": judged,
                "direct_ns": direct, "copy_error": fitted_ns / copy_ns - 1,
                "load_error": lumped_ns / copy_ns - 1, **compare(fitted_ns, direct, tolerance)}

    rows = [row("t_LH", fitted["rise"], on_capacitor["rise"], on_copy["rise"], "capacitor"),
            row("t_HL", fitted["fall"], on_capacitor["fall"], on_copy["fall"], "capacitor")]
    averages = [analytic.t_apd(analytic.pair_delay(figures["rise"], figures["fall"]))
                for figures in (fitted, on_capacitor, on_copy)]
    rows.append(row("t_apd", *averages, "copy"))
    return rows


# ----------------------------------------------------------------------------
# Path sum
# ----------------------------------------------------------------------------

def path_sum(fits, pins, edges, slew, load):
    """Hand sum of a chain, stage by stage: tau_P (p_i + g h_i / theta_i), the
    chapter's path sum with each stage's parasitic delay, plus each stage's
    fitted slew term at the transition that the stage before it gives.
    fits, pins: per stage; edges: the node edges, chain input first."""
    stages, total, step_total = [], 0.0, 0.0
    for index, fit in enumerate(fits):
        following = index + 1 < len(fits)
        stage_load = input_capacitance(fits[index + 1], pins[index + 1]) if following else load
        edge = edges[index + 1]
        delay = stage_delay(fit, edge, slew, stage_load)
        step = step_delay(fit, edge, stage_load)
        stages.append({"cell": fit["cell"], "edge": edge, "load_pf": stage_load,
                       "input_slew_ns": slew, "hand_ns": delay, "step_ns": step})
        total += delay
        step_total += step
        slew = stage_transition(fit, edge, slew, stage_load)
    return total, step_total, stages


def path_rows(fits, pins, edges, slew, load, measured, tolerance=PATH_TOLERANCE):
    rows = []
    for in_edge in EDGES:
        hand, step, stages = path_sum(fits, pins, edges[in_edge], slew, load)
        direct = measured_value(measured, f"path_{in_edge}")
        for index, stage in enumerate(stages):
            stage["direct_ns"] = measured_value(measured, f"delay_{index}_{in_edge}")
        rows.append({"slew_ns": slew, "input_edge": in_edge, "hand_ns": hand,
                     "step_sum_ns": step, "direct_ns": direct,
                     "step_sum_error": step / direct - 1, "stages": stages,
                     **compare(hand, direct, tolerance)})
    return rows


# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------

def reference_check(fit, lumped, copy, output_edges, tolerance=REFERENCE_TOLERANCE):
    """lumped and copy map each input slew (ns) to a chain bench's figures."""
    if set(lumped) != set(copy):
        raise HandCheckError("the capacitor and copy runs are not at the same slews")
    rows = []
    for slew in lumped:
        rows += reference_rows(fit, slew, lumped[slew], copy[slew], output_edges, tolerance)
    return {"cell": fit["cell"], "tolerance": tolerance, **verdict(rows)}


def path_check(fits, pins, edges, load, measured, tolerance=PATH_TOLERANCE):
    rows = []
    for slew, values in measured.items():
        rows += path_rows(fits, pins, edges, slew, load, values, tolerance)
    return {"cells": [fit["cell"] for fit in fits], "load_pf": load, "tolerance": tolerance,
            **verdict(rows)}


# ----------------------------------------------------------------------------
# max_capacitance against a direct run
# ----------------------------------------------------------------------------

def positive(value, what):
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise HandCheckError(f"{what} is {value!r}, not a positive number")
    return float(value)


def max_capacitance_row(limit, direct, max_transition):
    """Largest direct transition at max_capacitance against max_transition.
    Below the grid's largest load the transition must reach max_transition,
    so both signs count. At the largest load it never reaches it on the
    grid, so only an excess fails."""
    direct = positive(direct, "direct transition")
    max_transition = positive(max_transition, "max_transition")
    share = holdout.bound_share(max_transition, direct)
    if limit == REACHES_MAX_TRANSITION:
        passed = share <= 1
    elif limit == LARGEST_LOAD:
        passed = direct <= max_transition or share <= 1
    else:
        raise HandCheckError(f"max_capacitance limit {limit!r} is neither "
                             f"{REACHES_MAX_TRANSITION!r} nor {LARGEST_LOAD!r}")
    return {"limit": limit, "direct_ns": direct, "max_transition_ns": max_transition,
            "share": share, "passed": passed}


def largest_transition(measured):
    """The largest rise_transition or fall_transition over the runs of an
    output's arcs, as (arc, table, value); measured maps each arc to its run."""
    largest = None
    for arc, values in measured.items():
        for kind in TRANSITIONS:
            if not isinstance(values, dict) or kind not in values:
                raise HandCheckError(f"direct run of {arc} has no {kind}")
            value = positive(values[kind], f"{kind} of the direct run of {arc}")
            if largest is None or value > largest[2]:
                largest = (arc, kind, value)
    if largest is None:
        raise HandCheckError("no direct run to take a transition from")
    return largest


def capacitance_limit(fit, pin):
    """max_capacitance of a pin with its limit, the largest slew of the grid
    and max_transition, read from a fit record."""
    cell = fit.get("cell", "?")
    grid = fit.get("grid") or {}
    slews, loads = grid.get("slews_ns"), grid.get("loads_pf")
    if not slews or not loads:
        raise HandCheckError(f"fit of {cell} has no slew and load grid")
    slew = positive(slews[-1], f"largest slew of the grid of {cell}")
    smallest = positive(loads[0], f"smallest load of the grid of {cell}")
    largest = positive(loads[-1], f"largest load of the grid of {cell}")
    max_transition = positive(fit.get("max_transition_ns"), f"max_transition of {cell}")
    limits = fit.get("max_capacitance_pf")
    if not isinstance(limits, dict) or pin not in limits:
        raise HandCheckError(f"fit of {cell} has no max_capacitance of pin {pin}")
    load = positive(limits[pin], f"max_capacitance of {cell} pin {pin}")

    # the same tolerance as the holdout's point at max_capacitance
    if not smallest <= load <= largest * (1 + 1e-9):
        raise HandCheckError(f"max_capacitance {load} pF of {cell} pin {pin} lies outside "
                             f"the grid's loads {smallest} to {largest} pF")
    limit = LARGEST_LOAD if math.isclose(load, largest, rel_tol=1e-9) else REACHES_MAX_TRANSITION
    return {"load_pf": load, "limit": limit, "slew_ns": slew, "largest_load_pf": largest,
            "max_transition_ns": max_transition}


def max_capacitance_check(cell, pin, fit, measured):
    """One row of a pin: measured maps each arc ending at the pin to its
    direct run at max_capacitance and the grid's largest slew."""
    figures = capacitance_limit(fit, pin)
    arc, kind, direct = largest_transition(measured)
    return {"cell": cell, "pin": pin, "max_capacitance_pf": figures["load_pf"],
            "slew_ns": figures["slew_ns"], "arc": arc, "edge": kind.split("_")[0],
            **max_capacitance_row(figures["limit"], direct, figures["max_transition_ns"])}


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

RECORDED_ERROR = re.compile(r"\(([-+]?\d+(?:\.\d+)?) %, limit 10 %\)")


def row_key(row, cell, corner):
    figure = row.get("figure") or f"path_{row['input_edge']}"
    return f"project:hand:{cell}/{corner}/{figure}/{row['slew_ns']:.6g}"


def judged_rows(record):
    """The reference and path rows of a hand-check record with their keys."""
    corner = record["corner"]
    rows = [(row_key(row, record["reference"]["cell"], corner), row)
            for row in record["reference"]["rows"]]
    if "not_run" not in record["path"]:
        rows += [(row_key(row, "path", corner), row) for row in record["path"]["rows"]]
    return rows


def listed_misses(record, pending):
    """Failing reference and path rows that no pending row lists, pending rows
    of this corner under which nothing fails, and listed rows whose error has
    moved more than pendingcheck.LISTED_DRIFT from the one recorded.
    max_capacitance rows are never listed."""
    rows = judged_rows(record)
    failing = {key for key, row in rows if not row["passed"]}
    errors = {key: 100 * row["error"] for key, row in rows}
    return pendingcheck.listed_misses(pending, "project:hand:", record["corner"],
                                      RECORDED_ERROR, errors, failing, HandCheckError)

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def chain_bench(cells, corner, folder, cache, load, root):
    stages = []
    for cell in cells:
        if not cell.arcs:
            raise HandCheckError(f"{cell.name} has no timing arc")
        stages.append((cell, cell.arcs[0]))
    subcircuits = {cell.name: kit.subcircuit(cell.name, root) for cell in cells}
    return ChainBench(stages, corner, kit.conventions(root), subcircuits, folder, cache,
                      load, root)


def arc_bench(cell, arc, corner, folder, cache, largest_load, root):
    # direct runs always use the kit's own netlist, as the holdout's do
    return ArcBench(cell, arc, corner, kit.conventions(root), kit.subcircuit(cell.name, root),
                    folder, cache, largest_load, root)


def max_capacitance_run(corner_name, build, fits, cell_table, root=None, left_out=None):
    """Every output of every cell written at one corner, each arc run once
    at max_capacitance and the grid's largest slew. A cell left out is named
    with its reason and not run."""
    left_out = left_out or {}
    corner = Corner.parse(corner_name)
    cache = Cache(Path(build) / "cache")
    runs = Path(build) / "runs" / corner_name
    rows, skipped = [], {}
    for name, cell in cell_table.items():
        if name in left_out:
            skipped[name] = left_out[name]
            continue
        if name not in fits:
            raise HandCheckError(f"no fit of {name} at {corner_name}")
        for pin in cell.outputs:
            figures = capacitance_limit(fits[name], pin)
            arcs = [arc for arc in cell.arcs if arc.output_pin == pin]
            if not arcs:
                raise HandCheckError(f"{name} has no timing arc to pin {pin}")

            measured, simulated = {}, 0
            for arc in arcs:
                folder = (runs / f"handcheck_max_capacitance_{name}_{pin}"
                          / f"from_{arc.related_pin}")
                bench = arc_bench(cell, arc, corner, folder, cache, figures["largest_load_pf"],
                                  root)
                try:
                    results = bench.measure([Point(figures["slew_ns"], figures["load_pf"])])
                finally:
                    bench.close()
                if len(results) != 1:
                    raise HandCheckError(f"{name} {arc.related_pin}->{pin}: {len(results)} "
                                         "results for one point")
                measured[f"{arc.related_pin}->{pin}"] = results[0]
                simulated += bench.simulated

            row = max_capacitance_check(name, pin, fits[name], measured)
            row.update(simulated=simulated, arcs=len(arcs),
                       measured={arc: {kind: values[kind] for kind in TRANSITIONS}
                                 for arc, values in measured.items()})
            rows.append(row)
    if not rows:
        raise HandCheckError(f"no cell is written at {corner_name}, so no max_capacitance "
                             "can be confirmed")
    return {"rows": rows, "left_out": skipped, "passed": all(row["passed"] for row in rows)}


def run(corner_name, build, fits, cell_table, root=None, left_out=None):
    """Every hand check at one corner. fits maps cell names to fit records,
    and left_out the cells left out of the library to their reason."""
    left_out = left_out or {}
    failure = fits.get(REFERENCE_CELL, {}).get("fit_failed")
    if failure is not None and "converged" not in failure:
        raise HandCheckError(f"the reference inverter's fit failed at {corner_name}: "
                             f"{left_out.get(REFERENCE_CELL, failure)}")
    started = time.monotonic()
    corner = Corner.parse(corner_name)
    build = Path(build)
    cache = Cache(build / "cache")
    runs = build / "runs" / corner_name
    for name in (REFERENCE_CELL, *PATH_CELLS):
        if name not in fits:
            raise HandCheckError(f"no fit of {name} at {corner_name}")
        if name not in cell_table:
            raise HandCheckError(f"{name} is not in the cell table")
    slews = fits[REFERENCE_CELL]["grid"]["slews_ns"]

    # reference inverter into a capacitor of C_G, and driving a copy of itself
    # whose own output drives a third copy, so that it moves as in a chain
    reference = cell_table[REFERENCE_CELL]
    c_g = stage_of(fits[REFERENCE_CELL], "fall")["c_g_pf"]
    lumped_bench = chain_bench([reference], corner, runs / "handcheck_capacitor", cache, c_g, root)
    copy_bench = chain_bench([reference] * 3, corner, runs / "handcheck_copy", cache, None, root)
    output_edges = {in_edge: copy_bench.edges[in_edge][1] for in_edge in EDGES}
    lumped = {slews[index]: lumped_bench.measure(slews[index]) for index in REFERENCE_SLEWS}
    copy = {slews[index]: copy_bench.measure(slews[index]) for index in REFERENCE_SLEWS}
    reference_record = reference_check(fits[REFERENCE_CELL], lumped, copy, output_edges)
    reference_record["measured"] = {
        "capacitor": [{"slew_ns": slew, **values} for slew, values in lumped.items()],
        "copy": [{"slew_ns": slew, **values} for slew, values in copy.items()]}
    reference_record["output_edges"] = output_edges

    # path sum of the inverter chain into a fixed load, which is not formed
    # from a cell that the library leaves out
    missing = [name for name in PATH_CELLS if name in left_out]
    if missing:
        reasons = "; ".join(f"{name} is left out ({left_out[name]})" for name in missing)
        path_record = {"not_run": reasons}
    else:
        cells = [cell_table[name] for name in PATH_CELLS]
        bench = chain_bench(cells, corner, runs / "handcheck_path", cache, PATH_LOAD_PF, root)
        pins = [cell.arcs[0].related_pin for cell in cells]
        measured = {slews[index]: bench.measure(slews[index]) for index in PATH_SLEWS}
        path_record = path_check([fits[name] for name in PATH_CELLS], pins, bench.edges,
                                 PATH_LOAD_PF, measured)
        path_record["measured"] = [{"slew_ns": slew, **values}
                                   for slew, values in measured.items()]
        path_record["edges"] = bench.edges
        path_record["pins"] = pins

    # max_capacitance of every written cell
    capacitance_record = max_capacitance_run(corner_name, build, fits, cell_table, root,
                                             left_out)

    # a path not run for a left-out cell is no miss of the corner
    path_passed = True if "not_run" in path_record else path_record["passed"]
    stage = stage_of(fits[REFERENCE_CELL], "fall")
    return {"corner": corner_name, "tau_ns": stage["tau_ns"], "c_g_pf": stage["c_g_pf"],
            "reference": reference_record, "path": path_record,
            "max_capacitance": capacitance_record,
            "passed": reference_record["passed"] and path_passed and capacitance_record["passed"],
            "wall_seconds": time.monotonic() - started}

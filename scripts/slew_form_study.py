#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# slew_form_study.py    one-stage against two-stage slew term
# ----------------------------------------------------------------------------

"""Fit every arc of the named cells twice on its own training points, once
with r taken from the whole step delay and once from the load-free part, and
judge both fits against the direct runs of the holdout points of the build.
Direct runs come from the cache when the holdout has been run."""

import argparse
import sys
from pathlib import Path

# the package sets numpy's threads and kernels, so it loads first
import ivcornerfit  # noqa: F401
import numpy as np

from ivcornerfit import cells as cell_table
from ivcornerfit import flow, holdout, kit, secondroute, stagefit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, Point
from ivcornerfit.spice import Cache

FORMS = {"one-stage": {"delay": 1.0, "transition": 1.0},
         "two-stage": {"delay": 0.0, "transition": 0.0},
         "fitted share": {"delay": None, "transition": None}}


def worst(figure, points, measured, kind):
    shares = []
    for (label, slew, load), result in zip(points, measured):
        fitted = float(figure(slew, load)[0])
        shares.append((holdout.bound_share(fitted, result[kind]), label, slew, load))
    return max(shares)


def study_cell(cell, corner_name, build, root=None):
    corner = Corner.parse(corner_name)
    conventions = kit.conventions(root)
    paths = flow.Paths(build, corner_name, cell.name)
    fit = flow.read_json(paths.fit, "fit")
    reference = flow.reference_stages(
        flow.read_json(flow.Paths(build, corner_name, flow.REFERENCE_CELL).fit,
                       "reference inverter fit"), corner_name)
    slews = np.array(fit["grid"]["slews_ns"])
    loads = np.array(fit["grid"]["loads_pf"])
    subcircuit = kit.subcircuit(cell.name, root)
    rails = {pin.name for pin in cell.pg_pins}

    rows, theta_rows = [], []
    for arc, arc_fit in zip(cell.arcs, fit["arcs"]):
        depth = kit.stage_depth(subcircuit, arc.related_pin, arc.output_pin, rails)
        table = flow.table_from(next(iter(arc_fit["tables"].values())))
        trained = {tuple(node) for node in arc_fit["training"]}
        points = holdout.holdout_points(slews, loads, trained, table.index_1, table.index_2)
        bench = ArcBench(cell, arc, corner, conventions, subcircuit,
                         paths.runs / f"holdout_{arc.related_pin}", Cache(paths.cache),
                         loads[-1], root)
        try:
            measured = bench.measure([Point(slew, load) for _, slew, load in points])
        finally:
            bench.close()

        results = fit_forms(arc_fit, slews, loads, reference, depth)
        theta_rows.append({"cell": cell.name, "arc": f"{arc.related_pin}->{arc.output_pin}",
                           "ratio": width_ratios(cell, subcircuit, root),
                           **{form: None if isinstance(figures, str) else figures["theta"]
                              for form, figures in results.items()}})
        for kind in holdout.TABLE_KINDS:
            rows.append({"cell": cell.name, "arc": f"{arc.related_pin}->{arc.output_pin}",
                         "depth": depth, "kind": kind, "points": len(points),
                         "training": len(arc_fit["training"]),
                         **{form: judge(figures, kind, points, measured)
                            for form, figures in results.items()}})
    return rows, theta_rows


def width_ratios(cell, subcircuit, root=None):
    """Output-stage pfet and nfet width over the reference inverter's."""
    reference = secondroute.output_stage(kit.subcircuit(flow.REFERENCE_CELL, root), "Y")
    stage = secondroute.output_stage(subcircuit, cell.outputs[0])
    return {"rise": stage["pfet"] / reference["pfet"], "fall": stage["nfet"] / reference["nfet"]}


def fit_forms(arc_fit, slews, loads, reference, depth):
    """Figures of each form, or the reason its fit failed."""
    points = arc_fit["training_points"]
    results = arc_fit["training_results"]
    fitted = {}
    for form, shares in FORMS.items():
        try:
            figures, stages = stagefit.fit_arc(points, results, slews, loads, reference,
                                               depth=depth, shares=shares, slow_form="ratio")
            figures["theta"] = {edge: stage.theta for edge, stage in stages.items()}
        except stagefit.FitError as error:
            figures = str(error)
        fitted[form] = figures
    return fitted


def judge(figures, kind, points, measured):
    if isinstance(figures, str):
        return {"failed": figures}
    figure = figures[kind]
    share, label, slew, load = worst(figure, points, measured, kind)
    return {"share": share, "label": label, "slew_ns": slew, "load_pf": load,
            "loo": float(np.max(figure.leave_one_out())), "load_share": figure.load_share,
            "steepness": figure.limits[3]}


def cell_text(entry):
    if "failed" in entry:
        return "no fit", "", ""
    return (f"{entry['share']:.2f}", f"{entry['slew_ns']:.3g}, {entry['load_pf']:.3g}",
            f"{entry['loo']:.2f}")


def markdown(rows, theta_rows, corner_name, command):
    heads = " | ".join(f"{form} | at (ns, pF) | loo" for form in FORMS)
    lines = [f"# Slew term through one and two stages at {corner_name}", "",
             f"Generated by `{command}`; do not edit.", "",
             "Each arc is fitted three times on the same training points, with r of every "
             "table taken from the whole step delay (one-stage), from the load-free part of "
             "the fit (two-stage), and with the share of the load term in r fitted between 0 "
             "and 1. The flow takes the one-stage form for an arc through one stage and the "
             "two-stage form otherwise. Each fit, before table filling, is judged against "
             "the direct runs of the build's holdout points, which the flow never reads. A "
             "share is the worst error over the bound of 5 % or 2 ps, and loo is the worst "
             "leave-one-out error of the training points in the same unit. The training "
             "points are those that the flow chose, so they favour its form.", "",
             f"| cell | arc | stages | table | training | holdout | {heads} |",
             "|" + "---|" * (6 + 3 * len(FORMS))]
    for row in rows:
        cells = [row["cell"].split("__")[-1], row["arc"], str(row["depth"]), row["kind"],
                 str(row["training"]), str(row["points"])]
        for form in FORMS:
            cells += cell_text(row[form])
        lines.append("| " + " | ".join(cells) + " |")

    lines += ["", "theta of each delay fit against the ratio of the output stage's pfet "
              "(rising) or nfet (falling) width to clkinvkapwr_1's, in % off that ratio. "
              "isobufsrc_2's output stage is a NOR gate, so its ratio is that of all devices "
              "on the output and only indicative.", "",
              f"| cell | arc | edge | width ratio | {' | '.join(FORMS)} |",
              "|" + "---|" * (4 + len(FORMS))]
    for row in theta_rows:
        for edge in ("rise", "fall"):
            ratio = row["ratio"][edge]
            cells = [row["cell"].split("__")[-1], row["arc"], edge, f"{ratio:.3f}"]
            cells += ["no fit" if row[form] is None else f"{100 * (row[form][edge] / ratio - 1):+.1f}"
                      for form in FORMS]
            lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+", metavar="CELL")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--build", default="build")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    known = cell_table.load()
    rows, theta_rows = [], []
    for name in args.cells:
        if name not in known:
            print(f"error: {name} is not in cells.toml", file=sys.stderr)
            return 2
        cell_rows, cell_theta = study_cell(known[name], args.corner, args.build)
        rows += cell_rows
        theta_rows += cell_theta

    command = f"make slew-form CORNER={args.corner}"
    Path(args.output).write_text(markdown(rows, theta_rows, args.corner, command))
    for row in rows:
        print(f"{row['cell']} {row['arc']} {row['kind']}: "
              + ", ".join(f"{form} {cell_text(row[form])[0]} (loo {cell_text(row[form])[2]})"
                          for form in FORMS))
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sparsity_study.py    holdout against training count, with and without prior
# ----------------------------------------------------------------------------

import argparse
import json
import statistics
import sys
from pathlib import Path

from ivcornerfit import cells as cell_table
from ivcornerfit.prior import VALIDATION_CORNER

CAPS = tuple(range(12, 37, 4))
ARMS = ("plain", "prior")
SWEEP_POINTS = 49


class StudyError(RuntimeError):
    pass


def arms_of(corner_name):
    """The validation corner has no prior arm, because its prior would be the
    arc's own fit and would hide its misses."""
    return ("plain",) if corner_name == VALIDATION_CORNER else ARMS


def arm_folder(study, corner_name, arm, cap):
    return Path(study) / corner_name / f"{arm}-{cap}"


def read_record(path, what):
    if not path.exists():
        raise StudyError(f"{what} {path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{what} {path} is not readable JSON: {error}") from None


def arm_result(folder, corner_name, cells):
    """Per arc: the worst holdout share over its four tables, the training
    runs it took and whether it kept its prior; per arm: cells written."""
    arcs, written = {}, 0
    for cell in cells:
        fit = read_record(folder / "fit" / corner_name / f"{cell}.json", "fit")
        verdict = read_record(folder / "holdout" / corner_name / f"{cell}.json", "holdout")
        if fit.get("cell") != cell or verdict.get("cell") != cell:
            raise StudyError(f"{folder}: records of {cell} name another cell")
        written += bool(verdict["accepted"])
        if "fit_failed" in fit:
            # the arcs after a failed one are not trained, so the cell has no share
            failure = fit["fit_failed"]
            for arc in cells[cell].arcs:
                name = f"{arc.related_pin}->{arc.output_pin}"
                arcs[(cell, name)] = {"share": None, "training": None, "prior": None,
                                      "note": "fit failed" if name == failure["arc"]
                                      else "not fitted"}
            continue
        prior_runs = (fit.get("prior") or {}).get("runs") or {}
        for arc_fit, arc_verdict in zip(fit["arcs"], verdict["arcs"]):
            name = f"{arc_fit['related_pin']}->{arc_fit['output_pin']}"
            if arc_verdict["arc"] != name:
                raise StudyError(f"{folder}: {cell} holdout arc {arc_verdict['arc']} "
                                 f"against fit arc {name}")
            shares = [figure["worst"]["share"] for figure in arc_verdict["figures"].values()]
            arcs[(cell, name)] = {"share": max(shares), "training": len(arc_fit["training"]),
                                  "prior": bool(arc_fit.get("prior_used")),
                                  "prior_runs": prior_runs.get(name, 0) if arc_fit.get(
                                      "prior_used") else 0,
                                  "note": ""}
    return {"arcs": arcs, "written": written, "cells": len(cells)}


def collect(study, corners, cells, caps=CAPS):
    results = {}
    for corner_name in corners:
        for arm in arms_of(corner_name):
            for cap in caps:
                folder = arm_folder(study, corner_name, arm, cap)
                results[(corner_name, arm, cap)] = arm_result(folder, corner_name, cells)
    return results


def share_text(entry):
    if entry["share"] is None:
        return entry["note"]
    mark = "" if entry["share"] <= 1.0 else " x"
    dropped = " (no prior)" if entry.get("dropped") else ""
    return f"{entry['share']:.2f}{mark}{dropped}"


def table(results, corner_name, caps=CAPS):
    arms = arms_of(corner_name)
    if any((corner_name, arm, cap) not in results for arm in arms for cap in caps):
        raise StudyError(f"{corner_name}: the study lacks an arm or a cap")
    if corner_name == VALIDATION_CORNER and any(key[:2] == (corner_name, "prior")
                                                 for key in results):
        raise StudyError(f"{corner_name} is the validation corner and has no prior arm")

    first = results[(corner_name, arms[0], caps[0])]
    lines = ["| cell | arc | arm | " + " | ".join(str(cap) for cap in caps) + " |",
             "|---|---|---|" + "---|" * len(caps)]
    for cell, arc in first["arcs"]:
        for arm in arms:
            entries = []
            for cap in caps:
                entry = dict(results[(corner_name, arm, cap)]["arcs"][(cell, arc)])
                entry["dropped"] = arm == "prior" and entry["share"] is not None \
                    and not entry["prior"]
                entries.append(share_text(entry))
            lines.append(f"| {cell.split('__')[-1]} | {arc} | {arm} | " + " | ".join(entries)
                         + " |")
    for arm in arms:
        counts = [f"{results[(corner_name, arm, cap)]['written']} of "
                  f"{results[(corner_name, arm, cap)]['cells']}" for cap in caps]
        lines.append(f"| cells written | | {arm} | " + " | ".join(counts) + " |")
    for arm in arms:
        medians = []
        for cap in caps:
            runs = [entry["training"] for entry in results[(corner_name, arm, cap)]["arcs"].values()
                    if entry["training"] is not None]
            medians.append(f"{statistics.median(runs):g}" if runs else "none")
        lines.append(f"| median training runs | | {arm} | " + " | ".join(medians) + " |")
    if "prior" in arms:
        own = []
        for cap in caps:
            runs = [entry["prior_runs"] for entry in results[(corner_name, "prior", cap)]["arcs"]
                    .values() if entry.get("prior_runs")]
            own.append(f"{statistics.median(runs):g}" if runs else "none")
        lines.append("| prior's own runs (median per arc) | | prior | " + " | ".join(own) + " |")
    return lines


def smallest_passing(results, corners, arm, caps=CAPS):
    """The smallest cap at which every cell is written at every corner that
    has the arm, or None."""
    for cap in caps:
        keys = [(corner, arm, cap) for corner in corners if arm in arms_of(corner)]
        if keys and all(results[key]["written"] == results[key]["cells"] for key in keys):
            return cap
    return None


def markdown(results, corners, command, commit, caps=CAPS):
    lines = ["# Sparsity study", "",
             f"Generated by `{command}` at commit {commit} from the fit and holdout records "
             "of its builds; do not edit.", "",
             "Every built cell is characterised with training capped at each count and judged "
             "on the full holdout (every kit node it never saw, two off-node points in each kit "
             "grid cell, and the max_capacitance point unless it is the largest load). A figure "
             "is the worst error of the arc's four tables as a share of the bound of 5 % or "
             "2 ps, and x marks a miss. The plain arm trains as at the validation corner (12 "
             "runs, then 4 per round). The prior arm carries the validation corner's 36-run fit "
             "of the same arc (8 runs, then 4 per round), and an arc whose prior fit cannot "
             "stand at its own training points drops the prior and trains plain from the 12 "
             f"first runs, marked (no prior). {VALIDATION_CORNER} has no prior arm, because "
             "there the prior would be the arc's own fit. A 7 by 7 sweep costs "
             f"{SWEEP_POINTS} runs per arc.", "",
             "The study is a measurement and moves no bound. Its holdout figures at the new "
             "corners were read to choose how the prior's slew term is fitted and the default "
             "count with the prior, so they are not unseen by that choice."]
    for number, corner_name in enumerate(corners, 1):
        lines += ["", f"## {number} {corner_name}", "",
                  f"Worst holdout share per arc at {corner_name}, by training cap:", ""]
        lines += table(results, corner_name, caps)
    plain = smallest_passing(results, corners, "plain", caps)
    prior = smallest_passing(results, corners, "prior", caps)
    lines += ["", f"## {len(corners) + 1} Smallest passing cap", "",
              "The smallest cap at which every cell is written at every corner of the arm:", "",
              "| arm | cap |", "|---|---|",
              f"| plain | {plain if plain else 'none up to ' + str(caps[-1])} |",
              f"| prior | {prior if prior else 'none up to ' + str(caps[-1])} |", "",
              "An arm's default count may fall below 36 only where its smallest passing cap "
              "does. The plain arm keeps 36 otherwise, and the prior arm takes its smallest "
              "passing cap."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--study", default="build/study")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--command", required=True, help="the command that made the study")
    parser.add_argument("--commit", required=True, help="the commit that the study ran on")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        results = collect(args.study, args.corners, cell_table.load())
        text = markdown(results, args.corners, args.command, args.commit)
    except StudyError as error:
        print(f"sparsity study: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

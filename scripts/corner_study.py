#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# corner_study.py    method defaults judged over two sets of corners
# ----------------------------------------------------------------------------

import argparse
import json
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from ivcornerfit import cells as cell_table
from ivcornerfit import flow, kit, sampler, signoffconfig, stagefit
from ivcornerfit.corner import Corner
from ivcornerfit.flow import REFERENCE_CELL
from ivcornerfit.holdout import AUDIT_EXTRA, AUDIT_POINTS, AUDIT_TRIGGER
from ivcornerfit.prior import VALIDATION_CORNER

SETS = ("choosing", "judging")
SWEEP_POINTS = 49


class StudyError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner sets
# ----------------------------------------------------------------------------

def check_sets(data, shipped_names):
    """The two sets of a corner file, checked: every name parses, no corner
    is named twice or in both sets under any spelling, the validation corner
    is in neither, and a corner is listed as shipped exactly when the kit
    ships its process, supply and temperature."""
    sets, seen = {}, []
    validation = Corner.parse(VALIDATION_CORNER)
    shipped = [Corner.parse(corner_name) for corner_name in sorted(shipped_names)]
    for name in SETS:
        entry = data.get(name)
        corners = entry.get("corners") if isinstance(entry, dict) else None
        if not isinstance(corners, list) or not corners:
            raise StudyError(f"the {name} set has no list of corners")
        for corner_name in corners:
            if not isinstance(corner_name, str):
                raise StudyError(f"the {name} set names {corner_name!r}, which is not a corner")
            try:
                corner = Corner.parse(corner_name)
            except ValueError as error:
                raise StudyError(f"the {name} set: {error}") from None
            if corner.same_conditions(validation):
                raise StudyError(f"the {name} set names the validation corner {corner_name}, "
                                 "whose prior would be its own fit")
            for other_set, other in seen:
                if corner.same_conditions(other):
                    alias = "" if other.name == corner_name else f", once as {other.name}"
                    raise StudyError(f"the {name} set names {corner_name} twice{alias}"
                                     if other_set == name else
                                     f"{corner_name} stands in both sets{alias}")
            seen.append((name, corner))
        sets[name] = list(corners)

    listed = data["choosing"].get("shipped", [])
    if not isinstance(listed, list):
        raise StudyError("the choosing set's shipped corners are not a list")
    for corner_name in listed:
        if corner_name not in sets["choosing"]:
            raise StudyError(f"shipped corner {corner_name} is not in the choosing set")
    for _, corner in seen:
        twin = next((other for other in shipped if other.same_conditions(corner)), None)
        if (twin is not None) != (corner.name in listed):
            state = f"is shipped by the kit as {twin.name}" if twin else \
                "is not shipped by the kit"
            raise StudyError(f"{corner.name} {state}, but the corner file says otherwise")
    sets["shipped"] = list(listed)
    return sets


def read_sets(path, shipped_names=None):
    path = Path(path)
    if not path.exists():
        raise StudyError(f"corner file {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"corner file {path} is not readable TOML: {error}") from None
    if shipped_names is None:
        shipped_names = {corner.name for corner in kit.shipped_corners()}
    return check_sets(data, shipped_names)


# ----------------------------------------------------------------------------
# Records of one build
# ----------------------------------------------------------------------------

def read_record(path, what):
    try:
        return flow.read_json(path, what)
    except flow.FlowError as error:
        raise StudyError(str(error)) from None


def status_of(path, judges):
    """True when a status file of the flow says its judges accepted the cell,
    False when they left it out, None when the file is absent."""
    if not path.exists():
        return None
    lines = path.read_text().splitlines()
    if lines == [f"accepted by {judges}"]:
        return True
    if len(lines) > 1 and lines[-1] == f"judged by {judges}" and all(
            line.startswith("left out by ") for line in lines[:-1]):
        return False
    raise StudyError(f"{path} is not a status judged by {judges}")


def arm_parts(arm):
    mode, _, count = arm.partition("-")
    if mode not in ("plain", "prior") or not count.isdigit():
        raise StudyError(f"arm {arm!r} is not plain-N or prior-N")
    return mode, int(count)


def worst_point(verdict_arc):
    """The worst table of one arc's verdict, with its point."""
    kind, figure = max(verdict_arc["figures"].items(), key=lambda item: (
        item[1]["worst"]["share"], item[0]))
    return {"table": kind, **figure["worst"]}


def build_result(folder, corner_name, cells):
    """Per cell of one build: what make lib and make proof wrote and the
    verdicts behind it; per arc: runs and the worst holdout point. A cell is
    not fitted only when the reference inverter's fit failed."""
    reference = read_record(folder / "fit" / corner_name / f"{REFERENCE_CELL}.json", "fit")
    stopped = reference.get("fit_failed")
    result = {"cells": {}, "arcs": {}, "fits": {"stopped": 0, "reduced": 0, "dropped": 0}}
    for cell in cells:
        status = folder / "lib" / corner_name / "cells" / f"{cell}.status"
        use, proof = (status_of(folder / "use" / status.name, "audit"),
                      status_of(status, "audit and holdout"))
        if cell != REFERENCE_CELL and stopped and use is None and proof is None:
            text = f"not fitted, because the reference inverter's fit failed: {stopped['reason']}"
            result["cells"][cell] = {"lib": False, "proof": False, "audit": False,
                                     "holdout": False, "miss": {"text": text},
                                     "audit_miss": None}
            continue
        if use is None or proof is None:
            raise StudyError(f"{folder}: {cell} has no status of make "
                             f"{'lib' if use is None else 'proof'}")
        fit = read_record(folder / "fit" / corner_name / f"{cell}.json", "fit")
        audit = read_record(folder / "audit" / corner_name / f"{cell}.json", "audit")
        holdout = read_record(folder / "holdout" / corner_name / f"{cell}.json", "holdout")
        for record in (fit, audit, holdout):
            if record.get("cell") != cell:
                raise StudyError(f"{folder}: a record of {cell} names {record.get('cell')}")
        if use != bool(audit["accepted"]):
            raise StudyError(f"{folder}: make lib {'wrote' if use else 'left out'} {cell}, "
                             "against its audit")
        if proof != bool(audit["accepted"] and holdout["accepted"]):
            raise StudyError(f"{folder}: make proof {'wrote' if proof else 'left out'} "
                             f"{cell}, against its audit and holdout")
        result["cells"][cell] = {"lib": use, "proof": proof,
                                 "audit": bool(audit["accepted"]),
                                 "holdout": bool(holdout["accepted"]),
                                 "miss": None if holdout["accepted"] else miss_of(holdout),
                                 "audit_miss": None if audit["accepted"] else miss_of(audit)}
        fit_counts(fit, result["fits"], folder)
        if "fit_failed" in fit:
            continue
        prior_runs = (fit.get("prior") or {}).get("runs") or {}
        for arc_fit, hold_arc, audit_arc in zip(fit["arcs"], holdout["arcs"], audit["arcs"]):
            name = f"{arc_fit['related_pin']}->{arc_fit['output_pin']}"
            if hold_arc["arc"] != name or audit_arc["arc"] != name:
                raise StudyError(f"{folder}: {cell} verdicts name arcs out of the fit's order")
            result["arcs"][(cell, name)] = {
                "training": len(arc_fit["training"]) + len(arc_fit.get("dropped", [])),
                "audit": holdout_count(audit, name), "holdout": holdout_count(holdout, name),
                "prior": bool(arc_fit.get("prior_used")),
                "prior_runs": prior_runs.get(name, 0) if arc_fit.get("prior_used") else 0,
                "worst": worst_point(hold_arc)}
    return result


def fit_counts(fit, counts, folder):
    """Adds to counts one cell's fits that stopped at their evaluation count
    (which leave the cell out), its figures ended in reduced form, and its
    arcs whose prior was dropped."""
    failure = fit.get("fit_failed")
    arcs = list(fit["arcs"]) + ([failure] if failure else [])
    counts["stopped"] += bool(failure and "did not converge" in failure.get("reason", ""))
    counts["dropped"] += sum(str(arc.get("prior_reason")).startswith("dropped at ")
                             for arc in arcs)
    for arc in fit["arcs"]:
        for kind, figure in arc["figures"].items():
            if not isinstance(figure.get("faded"), dict):
                raise StudyError(f"{folder}: the fit of {fit['cell']} names no faded terms of "
                                 f"{kind}, so it was made by an earlier flow")
            counts["reduced"] += bool(figure["faded"])


def holdout_count(verdict, name):
    count = verdict.get("points_per_arc", {}).get(name)
    if not isinstance(count, int):
        raise StudyError(f"{verdict['cell']}: no point count for {name}")
    return count


def miss_of(verdict):
    """The worst point of a verdict that did not accept its cell."""
    if verdict.get("fit_failed"):
        failure = verdict["fit_failed"]
        return {"text": f"the fit of {failure['arc']} did not stand: {failure['reason']}"}
    worst = verdict["worst"]
    arc = next(item for item in verdict["arcs"] if item["arc"] == worst["arc"])
    point = arc["figures"][worst["table"]]["worst"]
    return {"text": f"{worst['arc']} {worst['table']} {point['error_pct']:+.1f} % "
                    f"({point['share']:.2f} of the bound) at {point['slew_ns']:.4g} ns, "
                    f"{point['load_pf'] * 1e3:.3g} fF"}


def collect(study, corners, arms, cells):
    return {(corner_name, arm): build_result(Path(study) / corner_name / arm, corner_name, cells)
            for corner_name in corners for arm in arms}


# ----------------------------------------------------------------------------
# Kit median at a shipped corner
# ----------------------------------------------------------------------------

def kit_median(study, corner_name, arm, result):
    """signoff's reference check on the proof library of one build, from a
    configuration of the study's own that names the cells make proof wrote."""
    written = {cell for cell, entry in result["cells"].items() if entry["proof"]}
    if not written:
        return None
    library = Path(study) / corner_name / arm / "lib" / corner_name / \
        f"ivcornerfit__{corner_name}.lib"
    if not library.exists():
        raise StudyError(f"library {library} is missing, although make proof wrote "
                         f"{len(written)} cells")
    name = f"corners_{corner_name}_{arm.replace('-', '_')}"
    path = Path(study) / f"{name}.toml"
    path.write_text(signoffconfig.configuration(corner_name, [str(library)], written,
                                                "configuration of the corner study"))
    run = subprocess.run(["signoff", "run", str(path), "--only", "reference"],
                         capture_output=True, text=True)
    report = Path("build/signoff") / name / "report.json"
    if not report.exists():
        raise StudyError(f"signoff wrote no report for {corner_name} {arm}: "
                         f"{run.stdout[-400:]}{run.stderr[-400:]}")
    figures = read_record(report, "signoff report").get("figures", {})
    key = f"kit_median_error_{corner_name}_plain_pct"
    if key not in figures:
        raise StudyError(f"signoff's report for {corner_name} {arm} has no {key}: "
                         f"{run.stdout[-400:]}")
    return {"median_pct": float(figures[key]), "cells": len(written)}


# ----------------------------------------------------------------------------
# Figures over a set
# ----------------------------------------------------------------------------

def totals(results, corners, arm):
    """Cells written by make lib and make proof, false accepts and cells
    left out by the audit alone of one arm, summed over
    corners."""
    count = {"lib": 0, "proof": 0, "false_accepts": 0, "audit_alone": 0, "cells": 0}
    for corner_name in corners:
        for entry in results[(corner_name, arm)]["cells"].values():
            count["cells"] += 1
            count["lib"] += entry["lib"]
            count["proof"] += entry["proof"]
            count["false_accepts"] += entry["audit"] and not entry["holdout"]
            count["audit_alone"] += entry["holdout"] and not entry["audit"]
    return count


def median_runs(results, corners, arm, key):
    runs = [entry[key] for corner_name in corners
            for entry in results[(corner_name, arm)]["arcs"].values()]
    return statistics.median(runs) if runs else None


# the flow's own default at a new corner: the validation corner's prior and
# the sampler's count with it
DEFAULT_ARM = f"prior-{sampler.PRIOR_POINTS}"


def choose_default(results, corners, arms):
    """The arm that writes most cells in proof over the corners; of equal
    ones, the one with fewer training runs per arc, then the first name."""
    def key(arm):
        runs = median_runs(results, corners, arm, "training")
        return (-totals(results, corners, arm)["proof"], runs if runs is not None else 1e9, arm)
    return min(arms, key=key)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def short(cell):
    return cell.split("__")[-1]


def prior_runs(results, corner_name, arm):
    runs = [entry["prior_runs"] for entry in results[(corner_name, arm)]["arcs"].values()
            if entry["prior"]]
    return f"{statistics.median(runs):g}" if runs else "none"


def largest_spent(results, corner_name, arm):
    runs = [entry["training"] + entry["audit"]
            for entry in results[(corner_name, arm)]["arcs"].values()]
    return f"{max(runs)}" if runs else "none"


def corner_table(results, corner_name, arms, cells):
    lines = ["| cell | arc | " + " | ".join(arms) + " |", "|---|---|" + "---|" * len(arms)]
    names = [(cell, f"{arc.related_pin}->{arc.output_pin}") for cell in cells
             for arc in cells[cell].arcs]
    for cell, arc in names:
        entries = []
        for arm in arms:
            entry = results[(corner_name, arm)]["arcs"].get((cell, arc))
            if entry is None:
                stopped = results[(corner_name, arm)]["cells"][cell]["miss"]
                failed = stopped and stopped["text"].startswith(f"the fit of {arc} ")
                entries.append("fit failed" if failed else "not fitted")
                continue
            worst = entry["worst"]
            mark = " x" if worst["share"] > 1.0 else ""
            entries.append(f"{worst['share']:.2f}{mark} {worst['table']} at "
                           f"{worst['slew_ns']:.3g} ns, {worst['load_pf'] * 1e3:.3g} fF")
        lines.append(f"| {short(cell)} | {arc} | " + " | ".join(entries) + " |")
    for label, key in (("cells written by make lib", "lib"),
                       ("cells written by make proof", "proof"),
                       ("false accepts", "false_accepts"),
                       ("left out by the audit alone", "audit_alone")):
        lines.append(f"| {label} | | " + " | ".join(
            str(totals(results, [corner_name], arm)[key]) for arm in arms) + " |")
    lines.append("| arcs that kept the prior | | " + " | ".join(
        str(sum(entry["prior"] for entry in results[(corner_name, arm)]["arcs"].values()))
        for arm in arms) + " |")
    lines.append("| the prior's own runs per arc, where kept (median) | | " + " | ".join(
        prior_runs(results, corner_name, arm) for arm in arms) + " |")
    lines.append("| training and audit runs per arc (largest) | | " + " | ".join(
        largest_spent(results, corner_name, arm) for arm in arms) + " |")
    for label, key in (("training runs per arc, a dropped prior's included (median)",
                        "training"),
                       ("audit runs per arc (median)", "audit"),
                       ("holdout runs per arc (median)", "holdout")):
        values = [median_runs(results, [corner_name], arm, key) for arm in arms]
        lines.append(f"| {label} | | " + " | ".join(
            "none" if value is None else f"{value:g}" for value in values) + " |")
    return lines


def miss_lines(results, corners, arms):
    lines = []
    for corner_name in corners:
        for arm in arms:
            for cell, entry in results[(corner_name, arm)]["cells"].items():
                if entry["holdout"] and entry["audit"]:
                    continue
                if entry["audit"] and not entry["holdout"]:
                    what = "false accept"
                elif entry["holdout"]:
                    what = "left out by the audit alone"
                else:
                    what = "left out"
                found = entry["miss"] or entry["audit_miss"]
                lines.append(f"| {corner_name} | {arm} | {short(cell)} | {what} | "
                             f"{found['text']} |")
    return lines



def set_table(results, corners, arms, earlier=None):
    lines = ["| corner | " + " | ".join(arms) + " |", "|---|" + "---|" * len(arms)]
    for corner_name in corners + ["all"]:
        row = corners if corner_name == "all" else [corner_name]
        entries = []
        for arm in arms:
            count = totals(results, row, arm)
            text = (f"{count['lib']} / {count['proof']} of {count['cells']}, "
                    f"{count['false_accepts']} false accepts")
            if count["audit_alone"]:
                text += f", {count['audit_alone']} left out by the audit alone"
            before = earlier_totals(earlier, row, arm)
            if before:
                text += (f" (before: {before['lib']} / {before['proof']}, "
                         f"{before['false_accepts']} false accepts)")
            entries.append(text)
        lines.append(f"| {corner_name} | " + " | ".join(entries) + " |")
    return lines


def fit_totals(results, corners, arm):
    return {key: sum(results[(corner_name, arm)]["fits"][key] for corner_name in corners)
            for key in ("stopped", "reduced", "dropped")}


def fit_table(results, sets, run_sets, arms):
    lines = ["| set | " + " | ".join(arms) + " |", "|---|" + "---|" * len(arms)]
    for name in run_sets:
        entries = []
        for arm in arms:
            count = fit_totals(results, sets[name], arm)
            entries.append(f"{count['stopped']} stopped, {count['reduced']} reduced, "
                           f"{count['dropped']} priors dropped")
        lines.append(f"| {name} | " + " | ".join(entries) + " |")
    return lines


def earlier_totals(earlier, corners, arm):
    """An earlier run's figures of one arm summed over corners, or None when
    it lacks one of them. The earlier run's corners are found in any of its
    sets, since a corner moves from the judging set to the choosing set
    once it has been read."""
    by_corner = {corner_name: entry for named in (earlier or {}).values()
                 for corner_name, entry in named.items()}
    entries = [by_corner.get(corner_name, {}).get(arm) for corner_name in corners]
    if not entries or None in entries:
        return None
    return {key: sum(entry[key] for entry in entries) for key in ("lib", "proof", "false_accepts")}


def corner_rows(sets, name):
    lines = ["| corner | process | vdd (V) | temp (C) | shipped |", "|---|---|---|---|---|"]
    for corner_name in sets[name]:
        corner = Corner.parse(corner_name)
        shipped = "yes, characterised as if new" if corner_name in sets["shipped"] else "no"
        lines.append(f"| {corner_name} | {corner.process} | {corner.vdd:.2f} | {corner.temp:g} "
                     f"| {shipped} |")
    return lines


def markdown(results, sets, arms, cells, run_sets, medians, command, commit, earlier=None,
             earlier_commit=None, earlier_text=""):
    lines = ["# Corner study", "",
             f"Generated by `{command}` at commit {commit} from the records of its builds; do "
             "not edit.", "",
             "Every cell is characterised at each corner as a user would characterise a new "
             "corner, once per arm, in a build of its own that shares the run cache. An arm "
             "plain-N trains without a prior up to N runs per arc, and prior-N carries the "
             f"validation corner's fit ({VALIDATION_CORNER}, 36 runs per arc) and trains up to N "
             "runs. `make lib` writes a cell that its audit accepts, and `make proof` one that "
             "its audit and the full holdout accept. A false accept is a cell that `make lib` "
             "writes and the holdout leaves out. A cell left out by the audit alone misses "
             "past the bound at an audit point, which the holdout does not hold, while the "
             "holdout accepts it. A share is the worst error of an arc's four tables "
             f"over the holdout, in units of the bound of 5 % or 2 ps, and x marks a miss. A "
             f"7 by 7 sweep costs {SWEEP_POINTS} runs per arc.", "",
             f"The audit of `make lib` runs {AUDIT_POINTS} first points per arc, placed where "
             "the fit is least determined: twice in the kit cell where the slowest slew meets "
             "the smallest load, just off the two untrained nodes of the slowest-slew edge "
             "and the two of the smallest-load edge that lie nearest that cell, once each in "
             "the slowest-slew row and the smallest-load column, and once in one of the three "
             "other corner kit cells, taking in each place the candidate where the "
             "leave-one-out fits disagree most. A point past "
             f"{AUDIT_TRIGGER} of the bound adds the nearest point on each side, towards "
             "smaller loads, slower slews, faster slews and larger loads in that order, up to "
             f"{AUDIT_EXTRA} per arc and no further than 48 runs of training and audit. No "
             "audit point lies on a training, holdout or dense-table node.", "",
             *([f"Figures in brackets marked before are those of `make corners` at commit "
                f"{earlier_commit}, {earlier_text}.", ""] if earlier else []),
             "The corners were named in `scripts/corner_sets.toml` before any was run. The "
             "choosing set chooses the defaults. The judging set is run once after that choice "
             "and its figures stand as they fall."]
    section = 0
    for name in SETS:
        section += 1
        lines += ["", f"## {section} {name.capitalize()} set", "",
                  f"The {name} set holds these corners:", ""]
        lines += corner_rows(sets, name)
        if name not in run_sets:
            lines += ["", f"The {name} set has not been run at this commit."]
            continue
        lines += ["", "Cells written by make lib / make proof, and the audit's false accepts, "
                  "per corner and arm:", ""]
        lines += set_table(results, sets[name], arms, earlier)
    section += 1
    lines += ["", f"## {section} Fits that stopped or ended in reduced form", "",
              "Per set and arm: the cells left out because a fit stopped at its evaluation "
              f"count of {stagefit.MAX_EVALUATIONS}, the tables whose fit ended in reduced "
              "form because a term faded (README, section 2.2), and the arcs whose prior "
              "was dropped because a fit with it did not stand:", ""]
    lines += fit_table(results, sets, [name for name in SETS if name in run_sets], arms)
    if "choosing" in run_sets:
        section += 1
        chosen = choose_default(results, sets["choosing"], arms)
        count = totals(results, sets["choosing"], chosen)
        lines += ["", f"## {section} Default at a new corner", "",
                  f"Over the choosing set, {chosen} writes the most cells in make proof "
                  f"({count['proof']} of {count['cells']}), with a median of "
                  f"{median_runs(results, sets['choosing'], chosen, 'training'):g} training runs "
                  "per arc. Of arms that write as many, the one with fewer training runs is "
                  "taken."]
        if DEFAULT_ARM != chosen and DEFAULT_ARM in arms:
            kept = totals(results, sets["choosing"], DEFAULT_ARM)
            lines += ["", f"The default of the flow at a new corner is still {DEFAULT_ARM}, "
                      f"which writes {kept['proof']} of {kept['cells']}. `signoff/pending` "
                      "lists the difference as project:new_corner_default."]
        if "judging" in run_sets:
            counts = ", ".join(f"{arm} {totals(results, sets['judging'], arm)['proof']}"
                               for arm in arms)
            lines += ["", "Over the judging set, run once after the choosing set, make proof "
                      f"wrote these cells of {totals(results, sets['judging'], arms[0])['cells']} "
                      f"per arm: {counts}. These figures choose nothing, because a change made "
                      "after reading them would move the judging corners into the choosing "
                      "set."]
    for name in SETS:
        if name not in run_sets:
            continue
        for corner_name in sets[name]:
            section += 1
            lines += ["", f"## {section} {corner_name} ({name} set)", "",
                      f"Worst holdout share per arc at {corner_name}, with its table and point, "
                      "and the runs per arc:", ""]
            lines += corner_table(results, corner_name, arms, cells)
    if medians:
        section += 1
        lines += ["", f"## {section} Kit median at the shipped corners", "",
                  "The median error of delays and slews of the proof library against the kit's "
                  "own tables at the same corner, from signoff's reference check on a "
                  "configuration of the study's own (limit 25 % for the plain netlist):", "",
                  "| corner | arm | cells | kit median |", "|---|---|---|---|"]
        for (corner_name, arm), median in sorted(medians.items()):
            text = "no cell written" if median is None else f"{median['median_pct']:.1f} %"
            cells = 0 if median is None else median["cells"]
            lines.append(f"| {corner_name} | {arm} | {cells} | {text} |")
    section += 1
    misses = miss_lines(results, [corner_name for name in SETS if name in run_sets
                                  for corner_name in sets[name]], arms)
    lines += ["", f"## {section} Cells left out and false accepts", "",
              "Every cell that a build left out or that its audit accepted against the "
              "holdout, with the worst point that judged it:", ""]
    if misses:
        lines += ["| corner | arm | cell | verdict | worst point |", "|---|---|---|---|---|"]
        lines += misses
    else:
        lines.append("No build left out a cell, and no audit accepted a cell that the holdout "
                     "left out.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the corner study of the method's defaults")
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="print the corners of one set")
    listing.add_argument("--sets", required=True)
    listing.add_argument("--set", choices=SETS, required=True)
    report = commands.add_parser("report", help="write the study's report")
    report.add_argument("--sets", required=True)
    report.add_argument("--study", default="build/corners")
    report.add_argument("--arms", nargs="+", required=True)
    report.add_argument("--run", nargs="+", choices=SETS, required=True,
                        help="the sets whose builds are read")
    report.add_argument("--command-text", required=True, help="the command that made the study")
    report.add_argument("--commit", required=True)
    report.add_argument("--output", required=True)
    report.add_argument("--summary", required=True, help="JSON of the cells written per arm")
    report.add_argument("--earlier", help="summary of an earlier run, shown beside the figures")
    report.add_argument("--earlier-text", default="",
                        help="what the earlier run was, for the report's text")
    args = parser.parse_args(argv)
    try:
        sets = read_sets(args.sets)
        if args.command == "corners":
            print(" ".join(sets[args.set]))
            return 0
        for arm in args.arms:
            arm_parts(arm)
        cells = cell_table.load()
        corners = [corner_name for name in args.run for corner_name in sets[name]]
        results = collect(args.study, corners, args.arms, cells)
        medians = {(corner_name, arm): kit_median(args.study, corner_name, arm,
                                                         results[(corner_name, arm)])
                   for corner_name in sets["shipped"] if corner_name in corners
                   for arm in args.arms}
        earlier = read_record(Path(args.earlier), "earlier summary") if args.earlier else None
        text = markdown(results, sets, args.arms, cells, args.run, medians, args.command_text,
                        args.commit, earlier and earlier.get("corners"),
                        earlier and earlier.get("commit"), args.earlier_text)
        record = {"commit": args.commit, "arms": args.arms,
                  "corners": {name: totals_by_corner(results, sets[name], args.arms)
                              for name in args.run},
                  "fits": {name: {arm: fit_totals(results, sets[name], arm) for arm in args.arms}
                           for name in args.run}}
    except StudyError as error:
        print(f"corner study: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    Path(args.summary).write_text(json.dumps(record, indent=1) + "\n")
    print(text)
    return 0


def totals_by_corner(results, corners, arms):
    return {corner_name: {arm: totals(results, [corner_name], arm) for arm in arms}
            for corner_name in corners}


if __name__ == "__main__":
    sys.exit(main())

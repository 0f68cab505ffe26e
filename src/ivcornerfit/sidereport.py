# ----------------------------------------------------------------------------
# sidereport.py    fitted parameters, run counts, audit and holdout per corner
# ----------------------------------------------------------------------------

from . import environment, flow, runcount, sampler
from .corner import Corner
from .flow import FlowError
from .holdout import AUDIT_EXTRA, AUDIT_POINTS, STEP_DIVISOR, STEP_SHARE, TABLE_KINDS
from .prior import VALIDATION_CORNER

SWEEP_POINTS = 49


def edge_rows(fit, verdict):
    rows = []
    for arc_fit, arc_verdict in zip(fit["arcs"], verdict["arcs"]):
        for edge in ("rise", "fall"):
            stage = arc_fit["stages"][edge]
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                figure = arc_verdict["figures"][kind]
                worst = figure["worst"]
                rows.append({
                    "cell": fit["cell"], "arc": arc_verdict["arc"], "table": kind,
                    "depth": arc_fit["stage_depth"],
                    "theta": stage["theta"], "g": stage["g"], "p": stage["p"],
                    "training": len(arc_fit["training"]), "points": figure["points"],
                    "worst_share": worst["share"], "worst_pct": worst["error_pct"],
                    "worst_ps": worst["error_ps"], "slew_ns": worst["slew_ns"],
                    "load_pf": worst["load_pf"],
                    "cap_share": arc_fit["figures"][kind]["correction_cap_share"],
                    "axis_share": max(arc_fit["interpolation_axis_share"]),
                    "axis_points": "x".join(str(len(arc_fit["tables"][kind][index]))
                                            for index in ("index_1", "index_2")),
                })
    return rows


def hand_check_lines(record):
    reference = record["reference"]
    tau_ps = record["tau_ns"] * 1e3
    lines = ["", "## 4 Hand checks of the stage model", "",
             f"The reference stage is {reference['cell'].split('__')[-1]} at h = 1. Its fitted "
             "stage model (tau_P, p and g with the slew term) at a load of C_G is set against "
             "two ngspice runs of the cell, one into a capacitor of C_G and one driving a copy "
             "of itself, which drives a third copy. t_LH and t_HL are judged against the "
             "capacitor run, and t_apd = (t_LH + t_HL) / 2, formed in the analytic module, "
             "against the copy run. Each must lie within "
             f"{100 * reference['tolerance']:.0f} %. The last column gives the capacitor run "
             "against the copy run.", "",
             "| slew (ns) | figure | fit (ps) | into C_G (ps) | into a copy (ps) | "
             "into a copy (tau_P) | judged against | error (%) | within | C_G over copy (%) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in reference["rows"]:
        lines.append(f"| {row['slew_ns']:.4g} | {row['figure']} | {row['fitted_ns'] * 1e3:.2f} "
                     f"| {row['lumped_ns'] * 1e3:.2f} | {row['copy_ns'] * 1e3:.2f} "
                     f"| {row['copy_ns'] * 1e3 / tau_ps:.2f} | {row['judged']} "
                     f"| {100 * row['error']:+.2f} | {'yes' if row['passed'] else 'no'} "
                     f"| {100 * row['load_error']:+.2f} |")

    path = record["path"]
    if "not_run" in path:
        return lines + ["", f"The path sum was not run, because {path['not_run']}."]
    names = ", ".join(cell.split("__")[-1] for cell in path["cells"])
    lines += ["", f"The path sum runs through {names} into {path['load_pf']:g} pF. Each stage "
              "adds tau_P (p + g h / theta), with h the next input's capacitance over C_G, and "
              "its fitted slew term at the transition that the stage before it gives. The "
              "step sum leaves the slew terms out. The hand sum must lie within "
              f"{100 * path['tolerance']:.0f} % of the ngspice path delay.", "",
              "| slew (ns) | input edge | hand sum (ps) | ngspice (ps) | error (%) | "
              "step sum (ps) | step sum error (%) | within |", "|---|---|---|---|---|---|---|---|"]
    for row in path["rows"]:
        lines.append(f"| {row['slew_ns']:.4g} | {row['input_edge']} | {row['hand_ns'] * 1e3:.2f} "
                     f"| {row['direct_ns'] * 1e3:.2f} | {100 * row['error']:+.2f} "
                     f"| {row['step_sum_ns'] * 1e3:.2f} | {100 * row['step_sum_error']:+.2f} "
                     f"| {'yes' if row['passed'] else 'no'} |")

    lines += ["", "Stage by stage, the hand sum against the node-to-node delays of the same runs:",
              "", "| slew (ns) | input edge | cell | output edge | load (pF) | hand (ps) | "
              "ngspice (ps) | error (%) |", "|---|---|---|---|---|---|---|---|"]
    for row in path["rows"]:
        for stage in row["stages"]:
            lines.append(f"| {row['slew_ns']:.4g} | {row['input_edge']} "
                         f"| {stage['cell'].split('__')[-1]} | {stage['edge']} "
                         f"| {stage['load_pf']:.4g} | {stage['hand_ns'] * 1e3:.2f} "
                         f"| {stage['direct_ns'] * 1e3:.2f} "
                         f"| {100 * (stage['hand_ns'] / stage['direct_ns'] - 1):+.2f} |")
    return lines


def max_capacitance_lines(record):
    """The hand-check record's max_capacitance rows. A record without them
    stops the report, because max_capacitance would then stand unconfirmed."""
    check = record.get("max_capacitance")
    if not isinstance(check, dict) or not check.get("rows"):
        raise FlowError("the hand-check record holds no max_capacitance rows, so run "
                        "ivcornerfit hand-check again")
    limits = {"max_transition": "reaches max_transition", "grid": "grid's largest load"}
    lines = ["", "### 4.1 max_capacitance against a direct run", "",
             "Each arc of every written output is run once at its max_capacitance and the "
             "grid's largest slew, and the largest rise_transition or fall_transition must lie "
             "within the bound of 5 % or 2 ps of max_transition, or below it where "
             "max_capacitance is the grid's largest load.", "",
             "| cell | pin | max_capacitance (pF) | limit | arc | edge | direct transition (ns) "
             "| max_transition (ns) | share of the bound | passed |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in check["rows"]:
        if row.get("limit") not in limits:
            raise FlowError(f"max_capacitance row of {row.get('cell')} pin {row.get('pin')} "
                            f"has no known limit: {row.get('limit')!r}")
        limit = limits[row["limit"]]
        lines.append(f"| {row['cell'].split('__')[-1]} | {row['pin']} "
                     f"| {row['max_capacitance_pf']:.4f} | {limit} | {row['arc']} "
                     f"| {row['edge']} | {row['direct_ns']:.4f} | {row['max_transition_ns']:.4g} "
                     f"| {row['share']:.2f} | {'yes' if row['passed'] else 'no'} |")
    if check.get("left_out"):
        names = ", ".join(cell.split("__")[-1] for cell in check["left_out"])
        lines += ["", f"Cells left out of the library are not run: {names}."]
    return lines


def capacitance_lines(fits):
    lines = ["", "## 5 Pin capacitance", "",
             "Each input's capacitance is the charge drawn over a full rising and falling "
             "swing, and rise_capacitance and fall_capacitance the charge over that edge's "
             "input ramp alone, each over the supply, at the middle slew and load of the "
             "cell's grid. capacitance lies above both edge figures, because the charge "
             "drawn after each ramp counts in it.", "",
             "| cell | pin | capacitance (fF) | rise (fF) | fall (fF) | rise over fall (%) |",
             "|---|---|---|---|---|---|"]
    for cell, fit in fits.items():
        for pin, figures in fit["pin_capacitance_pf"].items():
            lines.append(f"| {cell.split('__')[-1]} | {pin} | {figures['capacitance'] * 1e3:.3f} "
                         f"| {figures['rise'] * 1e3:.3f} | {figures['fall'] * 1e3:.3f} "
                         f"| {100 * (figures['rise'] / figures['fall'] - 1):+.1f} |")
    return lines


def environment_lines(corner_name, fits):
    """One row per distinct environment. A fit record without a readable
    environment stops the report, because its tables could not be traced."""
    built = {}
    for cell, fit in fits.items():
        try:
            named = environment.read(fit)
        except environment.BuildEnvironmentError as error:
            raise FlowError(f"the fit record of {cell} at {corner_name} names no build "
                            f"environment ({error}), so the cell must be characterised "
                            "again") from None
        built.setdefault(tuple(named[key] for key in environment.KEYS), []).append(cell)

    lines = ["", "## 6 Build environment", "",
             "Every fit record names the ngspice, numpy and scipy versions, their BLAS and "
             "the processor it was characterised with. The cells are grouped below by that "
             "environment. Tables of cells in different rows can differ for that reason alone.",
             "", "| ngspice | numpy | scipy | BLAS | processor | cells |",
             "|---|---|---|---|---|---|"]
    for named, cells in built.items():
        names = ", ".join(cell.split("__")[-1] for cell in cells)
        lines.append(f"| {' | '.join(named)} | {names} |")
    return lines


def holdout_note(verdicts):
    """What section 1 says when the holdout did not judge every cell."""
    held = [cell.split("__")[-1] for cell, judged in verdicts.items() if "holdout" in judged]
    if not held:
        return "The holdout was not run in this build."
    return f"The holdout was run for {', '.join(held)} only."


def step_check_lines(corner_name, verdicts):
    """The holdout's step check of every arc that the holdout judged. A
    holdout record without it stops the report, because the holdout's runs
    would then stand unchecked."""
    lines = ["", "### 1.1 Step error of the holdout's runs", ""]
    held = {cell: judged["holdout"] for cell, judged in verdicts.items() if "holdout" in judged}
    if not held:
        return lines + ["The step check was not run, because the holdout was not run in "
                        "this build."]

    lines += [f"For each table of an arc, its worst holdout point and the point whose run "
              f"took the largest time step against that figure's bound are run again with a "
              f"maximum time step {STEP_DIVISOR} times finer. Each figure's move between the "
              "two runs is taken as a share of the bound on the finer run, and the table gives "
              "the checked point of each arc that moved most. An arc whose largest share "
              f"exceeds {STEP_SHARE:g} runs its whole holdout at the finer step and is judged "
              "on those runs.", "",
              "| cell | arc | points checked | point that moved most | slew (ns) | load (pF) "
              "| cell_rise | cell_fall | rise_transition | fall_transition | largest "
              "| finer step | extra runs |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    worst, finer = None, []
    for cell, verdict in held.items():
        for arc in verdict["arcs"]:
            check = arc.get("step_check")
            if not isinstance(check, dict):
                raise FlowError(f"the holdout record of {cell} at {corner_name} holds no step "
                                f"check of {arc.get('arc')}, so it was written by an earlier "
                                "flow; run make proof again")
            name = cell.split("__")[-1]
            shares = " | ".join(f"{check['shares'][kind]:.3f}" for kind in TABLE_KINDS)
            lines.append(f"| {name} | {arc['arc']} | {len(check['points'])} | {check['label']} "
                         f"| {check['slew_ns']:.4g} "
                         f"| {check['load_pf']:.4g} | {shares} | {check['largest']:.3f} "
                         f"| {'yes' if check['finer_step'] else 'no'} | {check['extra_runs']} |")
            if worst is None or check["largest"] > worst[0]:
                worst = (check["largest"], f"{name} {arc['arc']}")
            if check["finer_step"]:
                finer.append(f"{name} {arc['arc']}")

    if worst is None:
        lines += ["", "The holdout judged no arc, so no step check was run."]
    else:
        lines += ["", f"The largest step share at {corner_name} is {worst[0]:.3f}, "
                  f"of {worst[1]}."]
    if finer:
        lines.append(f"Judged at the finer step: {', '.join(finer)}.")
    elif worst is not None:
        lines.append("No arc ran its holdout at the finer step.")
    unheld = [cell.split("__")[-1] for cell in verdicts if cell not in held]
    if unheld:
        lines.append(f"The step check was not run for {', '.join(unheld)}, whose holdout was "
                     "not run.")
    return lines


def verdict_text(judged):
    for judge, verdict in judged.items():
        if not verdict["accepted"]:
            return f"left out by {judge}"
    return "accepted"


def arc_run_lines(corner_name, fits, verdicts):
    """Runs per arc from the records, beside a 7 by 7 sweep, and the cost of
    the validation corner's prior."""
    rows = []
    for cell, fit in fits.items():
        judged = verdicts[cell]
        rows += runcount.arc_rows(fit, judged.get("audit"), judged.get("holdout"))
    lines = ["", "Direct runs per arc, counted from the records whatever the cache held. "
             "The prior column gives the validation corner's training runs that an arc "
             "carried as its prior, and dropped the runs of a prior that could not stand, "
             "made before the arc trained again without it. A 7 by 7 sweep takes "
             f"{runcount.SWEEP_POINTS} runs.", "",
             "| cell | arc | training | dropped | prior | audit | holdout |",
             "|---|---|---|---|---|---|---|"]
    for row in rows:
        held = "not run" if row["holdout"] is None else row["holdout"]
        audit = "not run" if row["audit"] is None else row["audit"]
        prior = row["prior_runs"] if row["prior"] else "none"
        lines.append(f"| {row['cell'].split('__')[-1]} | {row['arc']} | {row['training']} "
                     f"| {row['dropped']} | {prior} | {audit} | {held} |")

    median = runcount.summary(rows)
    audit = median["audit"] or 0
    if corner_name == VALIDATION_CORNER:
        lines += ["", f"{corner_name} is the validation corner and trains without a prior, "
                  f"a median of {median['training']:g} runs per arc and {audit:g} audit runs. "
                  "These training runs are the prior of every new corner."]
        return lines
    if not median["with_prior"]:
        lines += ["", f"No arc at {corner_name} carried a prior, so its cost is its own "
                  f"training and audit runs, a median of {median['training'] + audit:g} per "
                  "arc."]
        return lines
    trained = median["training_with_prior"]
    without = max(fit.get("training_limits", {}).get("without_prior", sampler.MAX_POINTS)
                  for fit in fits.values())
    first = median["prior_runs"] + trained + audit
    plain = without + audit
    corner = runcount.break_even(median["prior_runs"], trained, without)
    saving = (f"from the {ordinal(corner)} new corner on" if corner
              else "at no corner, because it took as many training runs as a corner without it")
    lines += ["", f"{median['with_prior']} of {len(rows)} arcs at {corner_name} carried the "
              f"prior and took a median of {trained:g} training runs. The first new corner "
              f"also pays the validation corner's {median['prior_runs']:g}, so such an arc "
              f"costs {first:g} runs with its {audit:g} audit runs, against {plain:g} without "
              f"a prior and {runcount.SWEEP_POINTS} for a sweep. Each further corner costs "
              f"{trained + audit:g}. The prior saves runs {saving}. The holdout is the proof "
              "of the method and is counted apart."]
    return lines


def ordinal(number):
    suffix = {1: "st", 2: "nd", 3: "rd"}.get(number if number < 20 else number % 10, "th")
    return f"{number}{suffix}"


def markdown(corner_name, fits, verdicts, theta_rows, hand_check, command):
    """verdicts maps each cell to the verdicts that judged it, keyed by judge,
    as flow.judged_verdicts reads them."""
    stage = flow.reference_stages(fits[flow.REFERENCE_CELL], corner_name)["fall"]
    proof = all("holdout" in verdicts[cell] for cell in fits)
    judge = "holdout" if proof else "audit"
    records = "fit, audit, holdout and hand-check" if proof else "fit, audit and hand-check"
    corner = Corner.parse(corner_name)
    lines = [f"# ivcornerfit side report, {corner_name}", "",
             f"Generated by `{command}` from the {records} records of one build; "
             "do not edit.", "",
             f"Process {corner.process}, {corner.vdd:.2f} V, {corner.temp:g} C. "
             f"{corner.temperature_note}", "",
             f"tau_P = {stage.tau * 1e3:.3f} ps and C_G = {stage.c_g * 1e3:.3f} fF "
             f"(reference inverter, falling edge). Sampler seed {sampler.SEED}.", "",
             "## 1 Tables against direct runs", ""]
    if not proof:
        lines += [f"{holdout_note(verdicts)} The worst point of each table below is "
                  f"therefore the worst of the audit's {AUDIT_POINTS} to "
                  f"{AUDIT_POINTS + AUDIT_EXTRA} points of its arc, a far thinner sample than "
                  "the holdout's. `make proof` runs the holdout.", ""]
    lines += [f"Each row gives one table with its stage parameters, training and {judge} "
              f"counts, and the worst {judge} point (share of the bound of 5 % or 2 ps). The "
              "last columns give the largest correction over its cap before clipping, the "
              "table size, and the largest share of the bound that one-axis interpolation "
              "still uses over the arc's four tables, which share one grid (its budget is "
              "0.1 per axis).", "",
              f"| cell | arc | stages | table | theta | g | p | training | {judge} | "
              "worst (bound) | worst (%) | worst (ps) | slew (ns) | load (pF) | "
              "correction / cap | size | interpolation |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for cell, fit in fits.items():
        for row in edge_rows(fit, verdicts[cell][judge]):
            lines.append(
                f"| {cell.split('__')[-1]} | {row['arc']} | {row['depth']} | {row['table']} "
                f"| {row['theta']:.3f} | {row['g']:.3f} "
                f"| {row['p']:.3f} | {row['training']} | {row['points']} "
                f"| {row['worst_share']:.2f} | {row['worst_pct']:+.2f} | {row['worst_ps']:+.2f} "
                f"| {row['slew_ns']:.4g} | {row['load_pf']:.4g} | {row['cap_share']:.2f} "
                f"| {row['axis_points']} | {row['axis_share']:.3f} |")

    failed = [fit for fit in fits.values() if "fit_failed" in fit]
    if failed:
        lines += ["", "Cells whose fit did not stand, left out with no audit or holdout run:",
                  ""]
        lines += [f"- {fit['cell'].split('__')[-1]}: {fit['fit_failed']['arc']}, "
                  f"{fit['fit_failed']['reason']}" for fit in failed]
    lines += step_check_lines(corner_name, verdicts)

    lines += ["", "## 2 Run counts", "",
              f"Direct runs per cell beside the {SWEEP_POINTS} points of one 7 by 7 sweep per arc. "
              "Training, audit and holdout runs are counted from the cache misses of this "
              "build, so a warm cache shows fewer. A cell that the holdout did not judge shows "
              "no holdout figures.", "",
              "| cell | verdict | training runs | audit runs | holdout runs | sessions | "
              "model warnings | characterise (s) | audit (s) | holdout (s) |",
              "|---|---|---|---|---|---|---|---|---|---|"]
    for cell, fit in fits.items():
        judged = verdicts[cell]
        audit, held = judged["audit"], judged.get("holdout")
        records = [fit, audit] + ([held] if held else [])
        sessions = sum(record["counts"]["sessions"] for record in records)
        warnings = sum(record["counts"]["warnings"] for record in records)
        held_runs = f"{held['counts']['simulated']}" if held else "not run"
        held_seconds = f"{held['wall_seconds']:.0f}" if held else "not run"
        lines.append(f"| {cell.split('__')[-1]} | {verdict_text(judged)} "
                     f"| {fit['counts']['simulated']} | {audit['counts']['simulated']} "
                     f"| {held_runs} | {sessions} | {warnings} | {fit['wall_seconds']:.0f} "
                     f"| {audit['wall_seconds']:.0f} | {held_seconds} |")
    lines += arc_run_lines(corner_name, fits, verdicts)

    lines += ["", "## 3 Drive against the DC current", "",
              "For each arc and output edge, a DC run holds the output at its starting rail "
              "with the related input at its final level and the side inputs in the arc's side "
              "state, and the current of the holding source is taken over clkinvkapwr_1's under "
              "the same bias. That current ratio is judged against the fit's load-slope ratio to "
              "clkinvkapwr_1, tau_P g / (theta C_G) of the reference over the cell's, within "
              "5 %, and so is theta at a step input, the reference's load slope over the "
              "cell's at the fastest slew of the written cell_rise or cell_fall table. A miss "
              "of the fit ratio can stand on the pending list with its error, and a miss of "
              "theta at a step cannot. The output stage's pull-up (rising) or pull-down "
              "(falling) width over the reference's is given beside them where that stage is an "
              "inverter. The kit's device models are binned by width, so the width ratio is not "
              "judged.", "",
              "| cell | arc | edge | current ratio | fit ratio | error (%) | within 5 % "
              "| theta at a step | against current (%) | within 5 % | width ratio "
              "| theta at a step against width (%) |",
              "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in theta_rows:
        width = (f"{row['width_ratio']:.3f} | {100 * row['width_error']:+.2f}"
                 if row["width_ratio"] else f"none, gated by {', '.join(row['gates'])} | none")
        lines.append(f"| {row['cell'].split('__')[-1]} | {row['pin']} | {row['edge']} "
                     f"| {row['current_ratio']:.3f} | {row['fit_ratio']:.3f} "
                     f"| {100 * row['error']:+.2f} | {'yes' if row['passed'] else 'no'} "
                     f"| {row['theta']:.3f} | {100 * row['step_error']:+.2f} "
                     f"| {'yes' if row['step_passed'] else 'no'} | {width} |")
    lines += hand_check_lines(hand_check)
    lines += max_capacitance_lines(hand_check)
    lines += capacitance_lines(fits)
    lines += environment_lines(corner_name, fits)
    return "\n".join(lines) + "\n"

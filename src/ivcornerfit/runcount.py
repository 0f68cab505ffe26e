# ----------------------------------------------------------------------------
# runcount.py    direct runs per arc against the run cache
# ----------------------------------------------------------------------------

import json
import statistics
from pathlib import Path

SWEEP_POINTS = 49


class RunCountError(RuntimeError):
    pass


def read(path, what):
    path = Path(path)
    if not path.exists():
        raise RunCountError(f"{what} {path} is missing")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunCountError(f"{what} {path} is not readable JSON: {error}") from None
    if not isinstance(record, dict):
        raise RunCountError(f"{what} {path} holds no record")
    return record


def step_runs(holdout, name):
    """Extra runs of one arc's step check, as its holdout record gives them:
    its checked points at the finer step, and the arc's other points as well
    where it ran the whole holdout there."""
    checks = [verdict.get("step_check") for verdict in holdout.get("arcs") or []
              if isinstance(verdict, dict) and verdict.get("arc") == name]
    if len(checks) > 1:
        raise RunCountError(f"the holdout record of {holdout.get('cell')} holds {len(checks)} "
                            f"verdicts of {name}")
    if not checks or not isinstance(checks[0], dict):
        raise RunCountError(f"the holdout record of {holdout.get('cell')} {name} has no step "
                            "check, so it was written by an earlier flow; run make proof again")
    check = checks[0]
    finer = check.get("finer_step")
    if not isinstance(finer, bool):
        raise RunCountError(f"the step check of {holdout.get('cell')} {name} does not say "
                            "whether the arc ran at the finer step")
    points = check.get("points")
    if not isinstance(points, list) or not points:
        raise RunCountError(f"the step check of {holdout.get('cell')} {name} lists no points")
    counted = holdout["points_per_arc"][name] if finer else len(points)
    if check.get("extra_runs") != counted:
        raise RunCountError(f"the step check of {holdout.get('cell')} {name} records "
                            f"{check.get('extra_runs')!r} extra runs, against {counted} from "
                            "its points")
    return counted


def arc_rows(fit, audit=None, holdout=None):
    """Runs of every arc of one cell: training, runs dropped with a prior that
    could not stand, the validation corner's training that the prior
    carried, audit, holdout and the holdout's step check (None when not
    run). A failed fit adds a row for its failing arc beside the arcs
    trained before it."""
    try:
        prior_runs = (fit.get("prior") or {}).get("runs") or {}
        rows = []
        for arc in fit["arcs"]:
            name = f"{arc['related_pin']}->{arc['output_pin']}"
            used = bool(arc.get("prior_used"))
            rows.append({"cell": fit["cell"], "arc": name, "training": len(arc["training"]),
                         "dropped": len(arc.get("dropped", [])), "prior": used,
                         "prior_runs": prior_runs.get(name, 0) if used else 0,
                         "audit": audit["points_per_arc"][name] if audit else None,
                         "holdout": holdout["points_per_arc"][name] if holdout else None,
                         "step_runs": step_runs(holdout, name) if holdout else None})
        if "fit_failed" in fit:
            failure = fit["fit_failed"]
            rows.append({"cell": fit["cell"], "arc": failure["arc"],
                         "training": len(failure.get("training_points", [])),
                         "dropped": len(failure.get("dropped", [])), "prior": False,
                         "prior_runs": 0, "audit": 0 if audit else None,
                         "holdout": 0 if holdout else None,
                         "step_runs": 0 if holdout else None})
    except (KeyError, TypeError) as error:
        raise RunCountError(f"records of {fit.get('cell')} lack {error}") from None
    return rows


def capacitance_runs(fit):
    return len(fit.get("pin_capacitance_pf") or {})


def optional(path, what):
    return read(path, what) if Path(path).exists() else None


def build_rows(build, corner_name, cells):
    """Per arc rows of one corner, and its capacitance runs, from the
    records of a build. The audit and holdout are counted where a record
    exists, because the validation corner's fits alone serve as prior."""
    rows, capacitance = [], 0
    for cell in cells:
        fit = read(Path(build) / "fit" / corner_name / f"{cell}.json", "fit")
        audit = optional(Path(build) / "audit" / corner_name / f"{cell}.json", "audit")
        holdout = optional(Path(build) / "holdout" / corner_name / f"{cell}.json", "holdout")
        for record, what in ((audit, "audit"), (holdout, "holdout")):
            if record is not None and record.get("cell") != cell:
                raise RunCountError(f"{what} record of {cell} names {record.get('cell')}")
        rows += arc_rows(fit, audit, holdout)
        capacitance += capacitance_runs(fit)
    return rows, capacitance


def cache_entries(build):
    folder = Path(build) / "cache"
    if not folder.is_dir():
        raise RunCountError(f"run cache {folder} is missing")
    return sum(1 for _ in folder.glob("*/*.json"))


def check_cache(build, corners):
    """Every direct run of a build from an empty cache leaves one cache entry,
    so the runs that the records count must equal the entries."""
    counted = 0
    for corner_name, cells in corners.items():
        rows, capacitance = build_rows(build, corner_name, cells)
        counted += capacitance + sum(row["training"] + row["dropped"] + (row["audit"] or 0)
                                     + (row["holdout"] or 0) + (row["step_runs"] or 0)
                                     for row in rows)
    entries = cache_entries(build)
    if counted != entries:
        raise RunCountError(f"the records count {counted} direct runs but the cache of "
                            f"{build} holds {entries} entries")
    return counted


def break_even(prior_runs, with_prior, without_prior):
    """The first new corner from which carrying the validation corner's fit
    costs fewer runs per arc than training each corner without it, or None
    when it never does. Audit runs are the same either way."""
    saving = without_prior - with_prior
    if saving <= 0:
        return None
    return int(prior_runs // saving) + 1


def summary(rows):
    """Median runs per arc of one corner. The prior's runs and the training
    of the arcs that carried it are taken over those arcs alone."""
    if not rows:
        raise RunCountError("no arc rows to sum")
    carried = [row for row in rows if row["prior"]]
    median = {"training": statistics.median(row["training"] for row in rows),
              "prior_runs": statistics.median(row["prior_runs"] for row in carried)
              if carried else 0,
              "training_with_prior": statistics.median(row["training"] for row in carried)
              if carried else None}
    for key in ("audit", "holdout"):
        counted = [row[key] for row in rows if row[key] is not None]
        median[key] = statistics.median(counted) if counted else None
    median["with_prior"] = sum(row["prior"] for row in rows)
    return median

# ----------------------------------------------------------------------------
# prior.py    validation-corner fit carried to a new corner
# ----------------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np

from . import sampler, stagefit

VALIDATION_CORNER = "tt_025C_1v80"

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class PriorError(RuntimeError):
    pass


def edge_of(kind):
    return "rise" if "rise" in kind else "fall"


def form_of(kind):
    return "delay" if kind.startswith("cell_") else "transition"


def figure_from(kind, record, arc, frame):
    """The validation corner's fit of one table, its correction rebuilt from
    the arc's training runs exactly as the fit made it."""
    points = np.asarray(arc["training_points"], dtype=float)
    values = np.asarray([result[kind] for result in arc["training_results"]], dtype=float)
    names = term_names(kind, record)
    figure = stagefit.FigureFit(kind, form_of(kind), float(record["intercept_ns"]),
                                float(record["slope_ns_per_pf"]),
                                tuple(float(value) for value in record["slew_term"]),
                                points, values, frame, float(record["slew_load_share"]),
                                fixed=faded_positions(kind, record, names), names=names)
    figure.correction = figure.fit_correction()
    return figure


def term_names(kind, record):
    """The slew term's names, one per value. A record written before the
    load form names none, and holds the ratio form."""
    names = stagefit.names_of(form_of(kind), record.get("slew_term_names"))
    terms = record["slew_term"]
    if not isinstance(terms, list) or len(terms) != len(names):
        raise PriorError(f"{kind}: slew term {terms!r} does not hold one value for each of "
                         f"{', '.join(names)}")
    return names


def faded_positions(kind, record, names):
    """The slew-term positions that the fit fixed where a term faded, which
    are never carried as the prior's shape. A record written before terms
    could fade names none."""
    faded = record.get("faded", {})
    if not isinstance(faded, dict):
        raise PriorError(f"{kind}: faded terms {faded!r} are not a mapping")
    positions = {}
    for name, value in faded.items():
        if name not in names or isinstance(value, bool) or not isinstance(value, (int, float)):
            raise PriorError(f"{kind}: faded term {name!r} = {value!r} is not a slew-term "
                             "value")
        positions[names.index(name)] = float(value)
    return positions


def read(path, cell, corner_name, netlist_sha256=None):
    """The prior of every arc of one cell, as {arc name: {table: PriorFigure}},
    with the runs that made it. A fit that did not stand gives no prior and
    its reason; a record that cannot serve as a prior fails. netlist_sha256,
    when given, is the kit netlist's digest that the prior must have been
    characterised from."""
    path = Path(path)
    if not path.exists():
        raise PriorError(f"prior record {path} is missing: characterise {cell.name} at "
                         f"{VALIDATION_CORNER} first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PriorError(f"prior record {path} is not readable JSON: {error}") from None
    return from_record(record, cell, corner_name, netlist_sha256, f"prior record {path}")


def from_record(record, cell, corner_name, netlist_sha256=None, where="prior record"):
    """The prior of one cell from a fit record already read, as read gives it."""
    if not isinstance(record, dict):
        raise PriorError(f"{where} holds no fit record")

    if record.get("cell") != cell.name:
        raise PriorError(f"{where} is the fit of {record.get('cell')}, "
                         f"not of {cell.name}")
    if record.get("corner") == corner_name:
        raise PriorError(f"{where} is from {corner_name} itself; a corner "
                         "cannot be its own prior")
    if record.get("corner") != VALIDATION_CORNER:
        raise PriorError(f"{where} is from {record.get('corner')}; only the "
                         f"validation corner {VALIDATION_CORNER} serves as a prior")
    if record.get("netlist") != "kit":
        raise PriorError(f"{where} was characterised from {record.get('netlist')}; "
                         "a fit from a changed netlist never becomes a prior")
    if netlist_sha256 is not None and record.get("netlist_sha256") != netlist_sha256:
        raise PriorError(f"{where} was characterised from a netlist whose digest "
                         "differs from the kit's; a fit from a changed netlist never becomes "
                         "a prior")
    if record.get("prior"):
        raise PriorError(f"{where} was itself trained with a prior")
    limits = record.get("training_limits")
    if not isinstance(limits, dict) or limits.get("without_prior") != sampler.MAX_POINTS:
        raise PriorError(f"{where} was trained to "
                         f"{(limits or {}).get('without_prior')} runs per arc, not the "
                         f"validation corner's {sampler.MAX_POINTS}")
    if "fit_failed" in record:
        return {"corner": record["corner"], "arcs": None, "runs": {},
                "reason": f"the fit at {record['corner']} did not stand "
                          f"({record['fit_failed'].get('reason', 'no reason given')})"}

    try:
        slews = np.asarray(record["grid"]["slews_ns"], dtype=float)
        loads = np.asarray(record["grid"]["loads_pf"], dtype=float)
        frame = stagefit.frame_of(slews, loads)
        arcs = {f"{arc['related_pin']}->{arc['output_pin']}": arc for arc in record["arcs"]}
        priors, runs = {}, {}
        for arc in cell.arcs:
            name = f"{arc.related_pin}->{arc.output_pin}"
            if name not in arcs:
                raise PriorError(f"{where} has no arc {name}")
            fit = arcs[name]
            if len(fit["training_points"]) != len(fit["training_results"]):
                raise PriorError(f"{where}: arc {name} has "
                                 f"{len(fit['training_points'])} training points but "
                                 f"{len(fit['training_results'])} results")
            priors[name] = {}
            for kind in TABLE_KINDS:
                stage = fit["stages"][edge_of(kind)]
                effort = stage["tau_ns"] * stage["g"] / (stage["theta"] * stage["c_g_pf"])
                priors[name][kind] = stagefit.PriorFigure(
                    figure_from(kind, fit["figures"][kind], fit, frame),
                    tau=float(stage["tau_ns"]), effort=float(effort))
            runs[name] = len(fit["training_points"])
    except (KeyError, TypeError, ValueError) as error:
        raise PriorError(f"{where} is garbled: {type(error).__name__} "
                         f"{error}") from None
    return {"corner": record["corner"], "arcs": priors, "runs": runs, "reason": None}

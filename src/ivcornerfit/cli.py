# ----------------------------------------------------------------------------
# cli.py    ivcornerfit command line
# ----------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from ivcornerfit import cells as cell_table
from ivcornerfit import (analytic, environment, flow, handcheck, holdout, kit, pendingcheck,
                         reproduce, runcount, secondroute, sidereport, signoffconfig, stagefit)
from ivcornerfit.cells import CellError
from ivcornerfit.corner import Corner
from ivcornerfit.holdout import HoldoutError
from ivcornerfit.liberty import LibertyError
from ivcornerfit.spice import SpiceError
from ivcornerfit.stagefit import FitError

COMMANDS = {}


def argument(*flags, **options):
    return flags, options


def command(name, help, *arguments):
    def register(function):
        COMMANDS[name] = (help, arguments, function)
        return function
    return register


def corner_name(text):
    try:
        return Corner.parse(text).name
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


ROOT = argument("--root", metavar="PATH",
                help="kit root (default $PDK_ROOT/" + kit.KIT_NAME + ")")


# -- Commands -----------------------------------------------------------------

@command("corners", "list the shipped corners or prove named corners absent",
         ROOT,
         argument("--absent", nargs="+", metavar="CORNER", type=corner_name,
                  help="corners to prove absent from the kit (for example tt_025C_1v50)"))
def corners(args):
    if not args.absent:
        print("\n".join(kit.corner_table(kit.shipped_corners(args.root))))
        return 0

    status = 0
    for index, name in enumerate(args.absent):
        absent, text = kit.prove_absent(name, args.root)
        if index:
            print()
        print(text, end="")
        if not absent:
            status = 1
    return status


CELL = argument("cell", metavar="CELL", help="full cell name, as in cells.toml")
CORNER = argument("--corner", required=True, type=corner_name, help="corner name")
BUILD = argument("--build", default="build", metavar="PATH", help="build folder")


@command("cells", "list the cells of cells.toml in order")
def list_cells(args):
    print("\n".join(cell_table.load()))
    return 0


@command("characterise", "sample, fit and fill the tables of one cell at one corner",
         CELL, CORNER, BUILD, ROOT,
         argument("--netlist", metavar="FILE", help="characterise from this netlist "
                  "instead of the kit's (direct holdout runs still use the kit's)"),
         argument("--points", type=int, metavar="N",
                  help="training runs per arc without a prior (default 36)"),
         argument("--prior-points", type=int, metavar="N",
                  help="training runs per arc with the validation corner's prior"),
         argument("--prior", default="auto", metavar="FILE",
                  help="fit record to carry as prior: auto (the validation corner's fit in "
                       "this build, none at the validation corner), none, or a file"),
         argument("--slow-form", choices=stagefit.SLOW_FORMS, default=stagefit.SLOW_FORM,
                  help=f"slow-input form of the slew term (default {stagefit.SLOW_FORM})"))
def characterise(args):
    record = flow.characterise(args.cell, args.corner, args.build, args.netlist, args.root,
                               args.points, args.prior_points, args.prior, args.slow_form)
    counts = record["counts"]
    if "fit_failed" in record:
        failure = record["fit_failed"]
        print(f"{args.cell} at {args.corner}: the fit of {failure['arc']} did not stand "
              f"({failure['reason']}), so the cell will be left out")
    print(f"{args.cell} at {args.corner}: {counts['simulated']} points simulated in "
          f"{counts['sessions']} sessions, {record['wall_seconds']:.0f} s")
    return 0


def print_verdict(args, judge, record):
    if record["accepted"]:
        worst = record["worst"]
        print(f"{args.cell} at {args.corner}: accepted by {judge}, worst {worst['arc']} "
              f"{worst['table']} at {worst['share']:.2f} of the bound")
    else:
        print(f"{args.cell} at {args.corner}: left out by {judge}, {holdout.miss_text(record)}")


@command("audit", "judge the written tables of one cell at eight unseen points per arc",
         CELL, CORNER, BUILD, ROOT)
def audit_command(args):
    print_verdict(args, "audit", flow.run_audit(args.cell, args.corner, args.build, args.root))
    return 0


@command("holdout", "judge the written tables of one cell against the full holdout",
         CELL, CORNER, BUILD, ROOT)
def holdout_command(args):
    print_verdict(args, "holdout", flow.run_holdout(args.cell, args.corner, args.build,
                                                    args.root))
    return 0


PROOF = argument("--proof", action="store_true",
                 help="require the holdout as well as the audit")


@command("liberty", "write the one-cell library of an accepted cell",
         CELL, CORNER, BUILD, ROOT, PROOF)
def liberty_command(args):
    flow.write_liberty(args.cell, args.corner, args.build, args.root, args.proof)
    return 0


@command("merge", "merge the accepted cells of a corner into one library",
         CORNER, BUILD, ROOT, PROOF, argument("--output", required=True, metavar="FILE"))
def merge_command(args):
    written = flow.merge_corner(args.corner, args.build, args.output, args.root, args.proof)
    print(f"{args.output}: {len(written)} cells")
    return 0


def corner_fits(args):
    return {cell: flow.read_json(flow.Paths(args.build, args.corner, cell).fit, "fit")
            for cell in cell_table.load()}


def corner_verdicts(args, fits):
    return {cell: flow.judged_verdicts(cell, args.corner, args.build) for cell in fits}


def kept_fits(fits, verdicts):
    """The fits of the cells kept; the reference must be among them."""
    reasons = secondroute.left_out(fits, verdicts)
    if flow.REFERENCE_CELL in reasons:
        raise secondroute.SecondRouteError(f"the reference {flow.REFERENCE_CELL} is left out, "
                                           f"so no theta can be judged: "
                                           f"{reasons[flow.REFERENCE_CELL]}")
    return {cell: fit for cell, fit in fits.items() if cell not in reasons}


def dc_records(args, driven, curved=()):
    """The drives of the cells in driven and the transfer levels of those in
    curved, each arc in one live session."""
    build = Path(args.build)
    return secondroute.dc_runs(list(driven), list(curved), cell_table.load(),
                               Corner.parse(args.corner), kit.conventions(args.root),
                               build / "runs" / args.corner, build / "cache", args.root)


def theta_judgement(args, kept, drives):
    """theta rows from the written tables, the fits and the DC runs of the
    cells kept; a cell left out gets no row."""
    cells = cell_table.load()
    subcircuits = {cell: kit.subcircuit(cell, args.root) for cell in kept}
    tables = {cell: secondroute.written_tables(flow.Paths(args.build, args.corner, cell).library,
                                               cells[cell])
              for cell in kept}
    return secondroute.theta_rows(kept, tables, drives, subcircuits, flow.REFERENCE_CELL, cells)


def slow_limit_judgement(args, fits, cells, pending, levels):
    """The reference inverter's fitted slow limits against the input levels
    of its transfer curve, with every arc's levels printed. Returns the
    unlisted, stale and moved keys of the pending list."""
    corner = Corner.parse(args.corner)
    conventions = kit.conventions(args.root)
    for (cell, pin), found in levels.items():
        print(f"{cell} {pin}: transfer levels "
              + ", ".join(f"V_{100 * share:.0f} {volts:.4f} V" for share, volts in found.items()))

    reference = cells[flow.REFERENCE_CELL]
    arc = reference.arcs[0]
    figures = handcheck.arc_of(fits[flow.REFERENCE_CELL])["figures"]
    rows = secondroute.slow_limit_rows(reference.name, figures,
                                       levels[(reference.name, arc.related_pin)], corner.vdd,
                                       conventions, arc.sense)
    unlisted, stale, moved = secondroute.slow_limit_misses(rows, args.corner, pending)
    for row in rows:
        key = secondroute.slow_limit_key(row, args.corner)
        verdict = ("" if row["passed"] else "  FAIL" if key in unlisted
                   else "  FAIL, listed miss that moved" if key in moved
                   else "  FAIL, listed miss")
        print(f"{row['cell']} {row['table']}: slow limit fitted {row['fitted']:+.4f}, from the "
              f"transfer curve {row['hand']:+.4f} of the slew, {100 * row['difference']:+.2f} % "
              f"of the slew (limit {100 * secondroute.SLOW_LIMIT_TOLERANCE:g} %){verdict}"
              f"{'' if row['distinct'] else ' (too near zero to tell a swap or a factor of 2)'}")
    for key in stale:
        print(f"{key}: pending row under which no slow-limit row fails, remove it")
    for key in moved:
        print(f"{key}: the difference has moved from the one its pending row records")
    return unlisted, stale, moved


def corner_records(args):
    fits = corner_fits(args)
    verdicts = corner_verdicts(args, fits)
    kept = kept_fits(fits, verdicts)
    drives, _ = dc_records(args, kept)
    return fits, verdicts, theta_judgement(args, kept, drives)


def theta_line(row, verdict):
    width = (f"width ratio {row['width_ratio']:.3f} ({row['device']} {row['width_um']:g} um, "
             f"theta_step {100 * row['width_error']:+.2f} %)" if row["width_ratio"]
             else f"no width ratio (output stage gated by {', '.join(row['gates'])})")
    return (f"{row['cell']} {row['pin']} {row['edge']}: current ratio {row['current_ratio']:.3f}, "
            f"fit ratio {row['fit_ratio']:.3f} ({100 * row['error']:+.2f} %), theta_step "
            f"{row['theta']:.3f} ({100 * row['step_error']:+.2f} %), {width}{verdict}")


@command("second-route", "compare theta, slow-input limits and enable-pin capacitance with a "
         "second route",
         CORNER, BUILD, ROOT,
         argument("--pending", metavar="FILE",
                  help="pending list whose project:theta and project:slow_limit rows name "
                       "failing rows as listed misses"))
def second_route(args):
    cells = cell_table.load()
    fits = corner_fits(args)
    verdicts = corner_verdicts(args, fits)

    # cells left out
    for cell, reason in secondroute.left_out(fits, verdicts).items():
        print(f"{cell}: left out, {reason}")

    # fitted drive against the DC current, and the transfer curves
    kept = kept_fits(fits, verdicts)
    drives, levels = dc_records(args, kept, fits)
    theta_rows = theta_judgement(args, kept, drives)
    pending = pendingcheck.read_rows(args.pending) if args.pending else []
    unlisted, stale, moved = secondroute.theta_misses(theta_rows, args.corner, pending)
    for row in theta_rows:
        key = secondroute.theta_key(row, args.corner)
        verdict = ("  FAIL, theta at a step" if not row["step_passed"]
                   else "" if row["passed"] else "  FAIL" if key in unlisted
                   else "  FAIL, listed miss that moved" if key in moved
                   else "  FAIL, listed miss")
        print(theta_line(row, verdict))
    for key in stale:
        print(f"{key}: pending row under which no theta row fails, remove it")
    for key in moved:
        print(f"{key}: the error has moved from the one its pending row records")

    # slow-input limits against the transfer curve
    slow_listing = slow_limit_judgement(args, fits, cells, pending, levels)

    # enable pins against a resistor-driven run
    build = Path(args.build)
    routes = secondroute.resistor_routes(kept, {cell: cells[cell] for cell in kept},
                                         Corner.parse(args.corner), kit.conventions(args.root),
                                         build / "runs" / args.corner, build / "cache", args.root)
    written = {cell: {"pin_capacitance_pf": {}} for cell, _ in routes}
    for cell, pin in routes:
        library = flow.Paths(args.build, args.corner, cell).library
        written[cell]["pin_capacitance_pf"][pin] = secondroute.written_capacitance(library, cell,
                                                                                   pin)
    capacitance_rows = secondroute.capacitance_rows(written, routes)
    for rise, fall in zip(capacitance_rows[0::2], capacitance_rows[1::2]):
        route = routes[(rise["cell"], rise["pin"])]
        print(f"{rise['cell']} {rise['pin']}: written rise {1e3 * rise['recorded_pf']:.3f} "
              f"fall {1e3 * fall['recorded_pf']:.3f} fF, resistor rise "
              f"{1e3 * rise['route_pf']:.3f} fall {1e3 * fall['route_pf']:.3f} fF "
              f"(R {route['resistance_ohm'] / 1e3:.1f} kOhm, "
              f"pin slews {1e3 * route['slew_rise_ns']:.0f} and "
              f"{1e3 * route['slew_fall_ns']:.0f} ps); edges {100 * rise['error']:+.2f} % and "
              f"{100 * fall['error']:+.2f} %, mean {100 * rise['mean_error']:+.2f} %, rise minus "
              f"fall {100 * rise['written_gap']:+.2f} % of the mean against "
              f"{100 * rise['route_gap']:+.2f} %"
              f"{'' if rise['passed'] else '  FAIL'}"
              f"{'' if rise['distinct'] else ' (resistor edges too close to tell a swap)'}")
    passed = (not unlisted and not stale and not moved and not any(slow_listing)
              and all(row["passed"] for row in capacitance_rows))
    return 0 if passed else 1


def hand_verdict(record, row, cell):
    if row["passed"]:
        return ""
    listed = handcheck.row_key(row, cell, record["corner"]) in record.get("listed", [])
    return "  FAIL, listed miss" if listed else "  FAIL"


def print_hand_check(record):
    reference = record["reference"]
    print(f"reference stage at h = 1, {reference['cell']} (within "
          f"{100 * reference['tolerance']:.0f} % of the run marked):")
    for row in reference["rows"]:
        print(f"  slew {row['slew_ns']:g} ns {row['figure']:5}: fit {row['fitted_ns'] * 1e3:7.2f} ps, "
              f"into C_G {row['lumped_ns'] * 1e3:7.2f} ps, into a copy {row['copy_ns'] * 1e3:7.2f} ps, "
              f"{100 * row['error']:+6.2f} % against the {row['judged']}"
              f"{hand_verdict(record, row, reference['cell'])}")
    path = record["path"]
    if "not_run" in path:
        print(f"path sum not run: {path['not_run']}")
    else:
        print(f"path sum, {' '.join(cell.split('__')[-1] for cell in path['cells'])} into "
              f"{path['load_pf']:g} pF (within {100 * path['tolerance']:.0f} %):")
        for row in path["rows"]:
            print(f"  slew {row['slew_ns']:g} ns, input {row['input_edge']}: hand {row['hand_ns'] * 1e3:7.2f} ps, "
                  f"ngspice {row['direct_ns'] * 1e3:7.2f} ps, {100 * row['error']:+6.2f} % "
                  f"(step sum {row['step_sum_ns'] * 1e3:.2f} ps, {100 * row['step_sum_error']:+.2f} %)"
                  f"{hand_verdict(record, row, 'path')}")

    capacitance = record["max_capacitance"]
    print("max_capacitance at the largest slew, largest direct transition against "
          "max_transition (within the bound of 5 % or 2 ps):")
    for row in capacitance["rows"]:
        limit = ("reaches max_transition" if row["limit"] == handcheck.REACHES_MAX_TRANSITION
                 else "grid's largest load, excess only")
        source = ("from the cache" if row["simulated"] == 0
                  else f"{row['simulated']} of {row['arcs']} arcs run")
        print(f"  {row['cell'].split('__')[-1]} {row['pin']}: {row['max_capacitance_pf']:.4f} pF "
              f"({limit}), {row['arc']} {row['edge']} {row['direct_ns']:.4f} ns against "
              f"{row['max_transition_ns']:g} ns, {row['share']:.2f} of the bound, {source}"
              f"{'' if row['passed'] else '  FAIL'}")
    for cell, reason in capacitance["left_out"].items():
        print(f"  {cell.split('__')[-1]}: not checked, left out {reason}")


@command("hand-check", "check the fitted stage figures against the chapter's hand sums "
         "and max_capacitance against a direct run", CORNER, BUILD, ROOT,
         argument("--pending", metavar="FILE",
                  help="pending list whose project:hand rows name failing reference and path "
                       "rows as listed misses"))
def hand_check(args):
    cells = cell_table.load()
    fits, left_out = {}, {}
    for cell in cells:
        fits[cell] = flow.read_json(flow.Paths(args.build, args.corner, cell).fit, "fit")
        miss = flow.first_miss(flow.judged_verdicts(cell, args.corner, args.build))
        if miss:
            left_out[cell] = f"by the {miss[0]}, {miss[1]}"
    record = handcheck.run(args.corner, args.build, fits, cells, args.root, left_out)
    pending = pendingcheck.read_rows(args.pending) if args.pending else []
    unlisted, stale, moved = handcheck.listed_misses(record, pending)
    failing = {key for key, row in handcheck.judged_rows(record) if not row["passed"]}
    record["listed"] = sorted(failing - set(unlisted))
    record["passed"] = (not unlisted and not stale and not moved
                        and record["max_capacitance"]["passed"])
    flow.write_json(flow.hand_check_path(args.build, args.corner), record)
    print_hand_check(record)
    for key in sorted(failing):
        verdict = ("FAIL" if key in unlisted else "listed miss that moved" if key in moved
                   else "listed miss")
        print(f"{key}: {verdict}")
    for key in stale:
        print(f"{key}: pending row under which no hand-check row fails, remove it")
    return 0 if record["passed"] else 1


@command("report", "write the side report of a corner", CORNER, BUILD, ROOT,
         argument("--output", required=True, metavar="FILE"))
def report(args):
    hand = flow.read_json(flow.hand_check_path(args.build, args.corner), "hand-check record")
    if hand.get("passed") is not True:
        raise handcheck.HandCheckError(f"the hand checks at {args.corner} did not pass, "
                                       "so the side report is not written")
    fits, verdicts, rows = corner_records(args)
    text = sidereport.markdown(args.corner, fits, verdicts, rows, hand,
                               f"ivcornerfit report --corner {args.corner}")
    with open(args.output, "w") as file:
        file.write(text)
    for judged in verdicts.values():
        miss = flow.first_miss(judged)
        if miss:
            print(f"left out by {miss[0]}: {miss[1]}")
    return 0


@command("signoff-config", "write signoff configurations of a built corner's libraries",
         CORNER, BUILD,
         argument("--output", required=True, metavar="FOLDER",
                  help="folder of the configurations"))
def signoff_config(args):
    for path in signoffconfig.corner_configurations(args.corner, args.build, args.output):
        print(path)
    return 0


@command("run-counts", "count the direct runs per arc and check them against the run cache",
         BUILD, argument("--corners", nargs="+", required=True, type=corner_name,
                         metavar="CORNER", help="every corner built in this build"))
def run_counts(args):
    cells = list(cell_table.load())
    for corner in args.corners:
        rows, capacitance = runcount.build_rows(args.build, corner, cells)
        print(f"{corner}: {capacitance} pin capacitance runs")
        for row in rows:
            held = "not run" if row["holdout"] is None else row["holdout"]
            print(f"{corner} {row['cell'].split('__')[-1]} {row['arc']}: training "
                  f"{row['training']}{' with prior' if row['prior'] else ''}, audit "
                  f"{row['audit']}, holdout {held}")
    counted = runcount.check_cache(args.build, {corner: cells for corner in args.corners})
    print(f"{counted} direct runs counted in the records, one cache entry each")
    return 0


def seed_list(text):
    try:
        seeds = [int(part) for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a comma-separated list of "
                                         "seeds") from None
    return seeds


@command("reproduce", "refit recorded runs moved by one print quantum and give the largest "
         "table moves",
         argument("case", metavar="CASE",
                  help="training case of every cell at one corner, with the prior that each "
                       "cell read at a new corner"),
         argument("--nodes", nargs="*", default=[], metavar="FILE",
                  help="runs of one arc at every kit node at the case's corner, whose training "
                       "is replayed with its cell's prior from CASE"),
         argument("--seeds", type=seed_list, default=[reproduce.PERTURBATION_SEED],
                  metavar="N,N", help="seeds of the perturbation, each run in both signs"),
         argument("--library", metavar="FILE",
                  help="written library whose tables the unperturbed refit must give"))
def reproduce_moves(args):
    case = reproduce.read_case(args.case, "training case")
    node_cases = [reproduce.read_case(path, "node case") for path in args.nodes]
    per_cell, rows, against = reproduce.survey(case, node_cases, args.seeds, args.library)
    worst = [per_cell[cell] for cell in sorted(per_cell)] + [row["move"] for row in rows]
    for cell in sorted(against or {}):
        move = against[cell]
        worst.append(move)
        print(f"library {move.where}: {move.share:.3f} of the limit "
              f"({100 * move.relative:.4f} %) at {move.slew:.4g} ns, {move.load:.4g} pF "
              f"{move.note}".rstrip())
    for cell in sorted(per_cell):
        move = per_cell[cell]
        print(f"refit {move.where}: {move.share:.3f} of the limit ({100 * move.relative:.4f} %) "
              f"at {move.slew:.4g} ns, {move.load:.4g} pF {move.note}".rstrip())
    for row in rows:
        move = row["move"]
        changed = " ".join(f"{i},{j}" for i, j in row["changed"]) or "none"
        print(f"replay {row['cell']} {row['arc']} seed {row['seed']} sign {row['sign']:+d}, "
              f"prior {row['prior']}: picks changed "
              f"{changed}, {move.where.split()[-1]} {move.share:.3f} of the limit "
              f"({100 * move.relative:.4f} %) {move.note}".rstrip())
    past = [move for move in worst if move.share > 1]
    print(f"{len(past)} of {len(worst)} largest moves past a tenth of the rebuilt bound")
    return 1 if past else 0


@command("pending", "print the pending list and fail if an accuracy gate stands on it",
         argument("path", nargs="?", default="signoff/pending", metavar="FILE"))
def pending(args):
    rows = pendingcheck.read_rows(args.path)
    for key, reason in rows:
        print(f"{key}  {reason}")
    offending = pendingcheck.accuracy_rows(rows)
    for key in offending:
        print(f"error: accuracy gate on the pending list: {key}", file=sys.stderr)
    print(f"{len(rows)} pending rows")
    return 1 if offending else 0


# -- Entry point --------------------------------------------------------------

def build_parser():
    parser = argparse.ArgumentParser(prog="ivcornerfit",
                                     description="Re-characterise the sky130_fd_sc_hd "
                                                 "lpflow cells at new corners")
    subparsers = parser.add_subparsers(dest="command", metavar="COMMAND")
    for name, (help, arguments, function) in COMMANDS.items():
        subparser = subparsers.add_parser(name, help=help, description=help)
        for flags, options in arguments:
            subparser.add_argument(*flags, **options)
        subparser.set_defaults(run=function)
    return parser


def main(argv=None):
    parser = build_parser()

    # argparse exits on --help and on usage errors, so its code is returned instead to keep main callable.
    try:
        args = parser.parse_args(argv)
    except SystemExit as exit:
        return exit.code

    if args.command is None:
        parser.print_usage(sys.stderr)
        return 2

    try:
        return args.run(args)
    except (kit.KitError, flow.FlowError, SpiceError, FitError, HoldoutError,
            runcount.RunCountError,
            LibertyError, CellError, secondroute.SecondRouteError, pendingcheck.PendingError,
            handcheck.HandCheckError, analytic.AnalyticError,
            reproduce.ReproduceError, environment.BuildEnvironmentError,
            signoffconfig.SignoffConfigError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

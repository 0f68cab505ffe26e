# ----------------------------------------------------------------------------
# secondroute.py    fitted figures against a second route
# ----------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

from . import kit, pendingcheck, stagefit, transfer
from .decks import DriveBench, ResistorBench
from .spice import Cache
from .tables import Table

# Swapping the edges moves the drive-current ratio by 12 % on clkinvkapwr_4
# and by 68 % on clkbufkapwr_8 at tt_025C_1v80, so a swap fails at this share.
THETA_TOLERANCE = 0.05

# The ramp figure of a SLEEP pin's rising edge lies 2.7 % to 5.2 % below the
# resistor run's at tt_025C_1v80, tt_025C_1v50 and ss_125C_1v60, and the
# falling edge within 1.5 %, so the mean of the edges lies within 3.2 %. An
# edge doubled or halved moves the mean by 23 % or more.
CAPACITANCE_TOLERANCE = 0.05

# A swap leaves the mean as it is and shows only in the sign of rise minus
# fall. The resistor run's gap must be at least this share of its mean for
# that sign to count, since the ramp figure's lower rising edge alone could
# flip a smaller gap; the SLEEP pins give 11 % to 16 % at those corners.
CAPACITANCE_GAP = 0.05

EDGES        = ("rise", "fall")
EDGE_DEVICES = (("rise", "pfet"), ("fall", "nfet"))
EDGE_TABLES  = {"rise": "cell_rise", "fall": "cell_fall"}


class SecondRouteError(RuntimeError):
    pass


def positive(value, what):
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value <= 0):
        raise SecondRouteError(f"{what} is {value!r}, not a positive number")
    return float(value)


# ----------------------------------------------------------------------------
# Output stage
# ----------------------------------------------------------------------------

def output_stage(subcircuit, output):
    """Gates and total pfet and nfet width of the devices whose drain or
    source is the output net."""
    stage = {"gates": set(), "pfet": 0.0, "nfet": 0.0}
    try:
        devices = kit.transistors(subcircuit)
    except kit.KitError as error:
        raise SecondRouteError(str(error)) from None
    for kind, drain, gate, source, width in devices:
        if output in (drain, source):
            stage["gates"].add(gate)
            stage[kind] += width
    if stage["pfet"] <= 0 or stage["nfet"] <= 0:
        raise SecondRouteError(f"no pfet or no nfet drives {output}")
    stage["gates"] = sorted(stage["gates"])
    return stage


def is_inverter(stage):
    return len(stage["gates"]) == 1


def stage_of(cell, subcircuits, cells):
    if cell not in subcircuits:
        raise SecondRouteError(f"no subcircuit for {cell}")
    if cell not in cells:
        raise SecondRouteError(f"{cell} is not in the cell table")
    outputs = cells[cell].outputs
    if len(outputs) != 1:
        raise SecondRouteError(f"{cell} has outputs {outputs}, one is handled")
    try:
        return output_stage(subcircuits[cell], outputs[0])
    except SecondRouteError as error:
        raise SecondRouteError(f"{cell}: {error}") from None


# ----------------------------------------------------------------------------
# Written Liberty
# ----------------------------------------------------------------------------

TOKEN = re.compile(r'(?P<space>\s+|\\\n)|(?P<comment>/\*.*?\*/)|(?P<string>"[^"\n]*")'
                   r'|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"\\/]+)', re.S)


def tokens(text, path):
    """(kind, text, line) of every token, strings without their quotes."""
    found = []
    position = line = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            raise SecondRouteError(f"{path}: unreadable text {text[position:position + 20]!r} "
                                   f"on line {line + 1}")
        kind = match.lastgroup
        if kind == "string":
            found.append(("string", match[0][1:-1], line + 1))
        elif kind in ("mark", "word"):
            found.append((kind, match[0], line + 1))
        line += match[0].count("\n")
        position = match.end()
    return found


class Parser:
    """Groups, simple attributes and complex attributes of a Liberty file.
    Each group is a dict of its name, arguments, attributes, complex
    attributes and groups; a simple attribute given twice fails."""

    def __init__(self, text, path):
        self.path = path
        self.tokens = tokens(text, path)
        self.position = 0

    def fail(self, message):
        line = self.tokens[min(self.position, len(self.tokens) - 1)][2] if self.tokens else 1
        raise SecondRouteError(f"{self.path}: {message} on line {line}")

    def peek(self):
        if self.position >= len(self.tokens):
            self.fail("file ends inside a statement")
        return self.tokens[self.position]

    def next(self):
        token = self.peek()
        self.position += 1
        return token

    def expect(self, mark):
        kind, value, _ = self.next()
        if kind != "mark" or value != mark:
            self.fail(f"expected {mark!r}, found {value!r}")

    def value(self):
        kind, value, _ = self.next()
        if kind not in ("string", "word"):
            self.fail(f"expected a value, found {value!r}")
        return value

    def arguments(self):
        self.expect("(")
        found = []
        if self.peek()[:2] == ("mark", ")"):
            self.position += 1
            return found
        while True:
            found.append(self.value())
            kind, value, _ = self.next()
            if (kind, value) == ("mark", ")"):
                return found
            if (kind, value) != ("mark", ","):
                self.fail(f"expected ',' or ')', found {value!r}")

    def body(self, group, closed):
        while True:
            if self.position >= len(self.tokens):
                if closed:
                    self.fail(f"group {group['name']} is never closed")
                return group
            kind, name, _ = self.tokens[self.position]
            if (kind, name) == ("mark", "}") and closed:
                self.position += 1
                return group
            if kind != "word":
                self.fail(f"expected a name, found {name!r}")
            self.position += 1

            kind, mark, _ = self.next()
            if (kind, mark) == ("mark", ":"):
                if name in group["attributes"]:
                    self.fail(f"attribute {name} is given twice in {group['name']}")
                group["attributes"][name] = self.value()
                self.expect(";")
            elif (kind, mark) == ("mark", "("):
                self.position -= 1
                arguments = self.arguments()
                kind, mark, _ = self.next()
                if (kind, mark) == ("mark", "{"):
                    inner = {"name": name, "arguments": arguments, "attributes": {},
                             "complex": {}, "groups": []}
                    group["groups"].append(self.body(inner, closed=True))
                elif (kind, mark) == ("mark", ";"):
                    group["complex"].setdefault(name, []).append(arguments)
                else:
                    self.fail(f"expected '{{' or ';' after {name} (...), found {mark!r}")
            else:
                self.fail(f"expected ':' or '(' after {name}, found {mark!r}")


def read_library(path):
    """The one library group of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise SecondRouteError(f"Liberty file {path} is missing")
    top = Parser(path.read_text(), path).body({"name": "file", "arguments": [], "attributes": {},
                                               "complex": {}, "groups": []}, closed=False)
    names = [group["name"] for group in top["groups"]]
    if top["attributes"] or top["complex"] or names != ["library"]:
        raise SecondRouteError(f"{path}: holds no single library group")
    return top["groups"][0]


def subgroup(group, name, argument, where):
    found = [inner for inner in group["groups"]
             if inner["name"] == name and inner["arguments"] == [argument]]
    if len(found) != 1:
        raise SecondRouteError(f"{where}: {len(found)} {name} groups named {argument}, one wanted")
    return found[0]


def written_number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SecondRouteError(f"{what} is {text!r}, not a number") from None
    if not math.isfinite(value):
        raise SecondRouteError(f"{what} is {text!r}, not a finite number")
    return value


def number_list(arguments, what):
    return [written_number(item.strip(), what) for argument in arguments
            for item in argument.split(",")]


def written_table(group, what):
    numbers = {}
    for name in ("index_1", "index_2", "values"):
        given = group["complex"].get(name)
        if given is None or len(given) != 1:
            raise SecondRouteError(f"{what}: {name} is missing or given twice")
        if name == "values":
            numbers[name] = [number_list([row], f"{what} values") for row in given[0]]
        else:
            numbers[name] = number_list(given[0], f"{what} {name}")
    rows = {len(row) for row in numbers["values"]}
    if len(rows) > 1:
        raise SecondRouteError(f"{what}: rows of values differ in length")
    try:
        return Table(numbers["index_1"], numbers["index_2"], numbers["values"])
    except ValueError as error:
        raise SecondRouteError(f"{what}: {error}") from None


# Slopes are compared in ns/pF and capacitance in pF, so other units fail.
def written_library(path):
    library = read_library(path)
    time_unit = library["attributes"].get("time_unit")
    load_unit = library["complex"].get("capacitive_load_unit")
    if (time_unit != "1ns" or load_unit is None or len(load_unit) != 1
            or len(load_unit[0]) != 2 or load_unit[0][1].lower() != "pf"
            or written_number(load_unit[0][0], f"{path} capacitive_load_unit") != 1):
        raise SecondRouteError(f"{path}: time_unit {time_unit!r} and capacitive_load_unit "
                               f"{load_unit!r}, 1ns and (1, pf) wanted")
    return library


def written_cell(path, cell_name):
    return subgroup(written_library(path), "cell", cell_name, path)


def arc_tables(cell_group, output, related, kinds, where):
    """Tables of the timing group without a condition from related to output,
    keyed by kind."""
    output_group = subgroup(cell_group, "pin", output, where)
    timings = [group for group in output_group["groups"]
               if group["name"] == "timing" and "when" not in group["attributes"]
               and group["attributes"].get("related_pin") == related]
    if len(timings) != 1:
        raise SecondRouteError(f"{where}: {len(timings)} timing groups from {related} without "
                               "a condition, one wanted")

    tables = {}
    for kind in kinds:
        found = [group for group in timings[0]["groups"] if group["name"] == kind]
        if len(found) != 1:
            raise SecondRouteError(f"{where}: {len(found)} {kind} tables from {related}, "
                                   "one wanted")
        tables[kind] = written_table(found[0], f"{where} {kind}")
    return tables


def written_tables(path, cell):
    """cell_rise and cell_fall of the timing group without a condition from
    each input with an arc to the output, keyed by pin and output edge."""
    where = f"{path} cell {cell.name}"
    group = written_cell(path, cell.name)
    found = {}
    for arc in cell.arcs:
        tables = arc_tables(group, arc.output_pin, arc.related_pin, EDGE_TABLES.values(), where)
        found[arc.related_pin] = {edge: tables[kind] for edge, kind in EDGE_TABLES.items()}
    return found


def written_capacitance(path, cell_name, pin):
    """capacitance, rise and fall of one input pin in pF."""
    where = f"{path} cell {cell_name}"
    attributes = subgroup(written_cell(path, cell_name), "pin", pin, where)["attributes"]
    figures = {}
    for name, attribute in (("capacitance", "capacitance"),
                            ("rise",        "rise_capacitance"),
                            ("fall",        "fall_capacitance")):
        what = f"{where} pin {pin} {attribute}"
        if attribute not in attributes:
            raise SecondRouteError(f"{what} is missing")
        figures[name] = positive(written_number(attributes[attribute], what), what)
    return figures


# ----------------------------------------------------------------------------
# Cells left out
# ----------------------------------------------------------------------------

def left_out(fits, verdicts):
    """Cells whose fit did not stand or whose audit or holdout did not accept
    them, each with the reason. verdicts maps each cell to the verdicts that
    judged it, keyed by judge (flow.judged_verdicts)."""
    reasons = {}
    for cell, fit in fits.items():
        failure = fit.get("fit_failed") if isinstance(fit, dict) else None
        if failure is not None:
            if not isinstance(failure, dict) or not failure.get("arc") or not failure.get("reason"):
                raise SecondRouteError(f"fit of {cell}: failure record {failure!r} has no arc "
                                       "or reason")
            reasons[cell] = f"the fit of {failure['arc']} did not stand: {failure['reason']}"
            continue

        judged = verdicts.get(cell)
        if not isinstance(judged, dict) or not isinstance(judged.get("audit"), dict):
            raise SecondRouteError(f"no audit verdict of {cell}")
        for judge, verdict in judged.items():
            if not isinstance(verdict, dict):
                raise SecondRouteError(f"no {judge} verdict of {cell}")
            accepted = verdict.get("accepted")
            if accepted is True:
                continue
            if accepted is not False:
                raise SecondRouteError(f"{judge} verdict of {cell}: accepted is {accepted!r}")
            try:
                worst = verdict["worst"]
                reasons[cell] = (f"the {judge} did not accept it: {worst['arc']} "
                                 f"{worst['table']} at {worst['share']:.2f} of the bound")
            except (KeyError, TypeError, ValueError):
                raise SecondRouteError(f"{judge} verdict of {cell} leaves it out but names no "
                                       "worst table") from None
            break
    return reasons


# ----------------------------------------------------------------------------
# Theta against the drive current
# ----------------------------------------------------------------------------

def step_slope(table, what):
    """Load slope in ns/pF at the fastest slew, between the two largest loads."""
    loads = table.index_2
    if len(loads) < 2:
        raise SecondRouteError(f"{what}: one load, no slope")
    slope = (table.values[0, -1] - table.values[0, -2]) / (loads[-1] - loads[-2])
    if not slope > 0:
        raise SecondRouteError(f"{what}: load slope {slope:.4g} ns/pF at the fastest slew is "
                               "not positive")
    return float(slope)


def fit_stage(fit, cell, pin, edge):
    """The delay stage of one edge of the arc from pin in a fit record."""
    try:
        arcs = [arc for arc in fit["arcs"] if arc["related_pin"] == pin]
    except (KeyError, TypeError):
        raise SecondRouteError(f"{cell}: fit has no arcs with related pins") from None
    if len(arcs) != 1:
        raise SecondRouteError(f"{cell}: fit holds {len(arcs)} arcs from {pin}, one wanted")
    try:
        stage = arcs[0]["stages"][edge]
    except (KeyError, TypeError):
        raise SecondRouteError(f"{cell}: fit has no {edge} stage of its arc from {pin}") from None
    if not isinstance(stage, dict):
        raise SecondRouteError(f"{cell}: {edge} stage of its arc from {pin} is {stage!r}")
    return stage


def load_slope(stage, what):
    """tau_P g / (theta C_G) of a fitted stage, in ns/pF."""
    figures = {name: positive(stage.get(name), f"{what} {name}")
               for name in ("tau_ns", "g", "theta", "c_g_pf")}
    return figures["tau_ns"] * figures["g"] / (figures["theta"] * figures["c_g_pf"])


# The source holds the output at its starting rail, so a falling output's
# pull-down draws current out of the source (negative in ngspice) and a
# rising output's pull-up drives current into it.
CURRENT_SIGN = {"rise": 1.0, "fall": -1.0}


def drive_current(record, edge, what):
    """Magnitude in A of the holding source's current for one output edge."""
    if not isinstance(record, dict):
        raise SecondRouteError(f"{what}: DC result {record!r} is not a record")
    if record.get("edge") != edge:
        raise SecondRouteError(f"{what}: DC result is of the {record.get('edge')!r} edge, "
                               f"{edge} wanted")
    value = record.get("current_a")
    if (isinstance(value, bool) or not isinstance(value, (int, float))
            or not math.isfinite(value) or value == 0):
        raise SecondRouteError(f"{what}: DC current is {value!r}, not a non-zero number")
    if value * CURRENT_SIGN[edge] < 0:
        raise SecondRouteError(f"{what}: DC current {value:.4g} A flows the way of the other "
                               f"edge, so the devices hold the output at its starting rail "
                               f"instead of pulling it to its {edge} level")
    return abs(float(value))


def theta_rows(fits, tables, drives, subcircuits, reference, cells):
    """One row per arc and output edge of every cell besides the reference:
    the ratio of the cell's DC drive current to the reference's under the
    same bias, judged against the fit's load-slope ratio to the reference
    and against theta at a step input from the written tables. The ratio of
    the output stage's widths, where that stage is an inverter, stands
    beside them.
    tables maps each cell to {pin: {edge: Table}}, and drives each
    (cell, pin, edge) to its DC result."""
    if reference not in fits:
        raise SecondRouteError(f"no fit of the reference {reference}")
    if reference not in tables:
        raise SecondRouteError(f"no written tables of the reference {reference}")
    reference_pin = cells[reference].arcs[0].related_pin if reference in cells else None
    reference_stage = stage_of(reference, subcircuits, cells)
    if not is_inverter(reference_stage):
        raise SecondRouteError(f"the reference {reference} has no inverter output stage")

    rows = []
    for cell, fit in fits.items():
        if cell == reference:
            continue
        stage = stage_of(cell, subcircuits, cells)
        if cell not in tables:
            raise SecondRouteError(f"no written tables of {cell}")
        for arc in cells[cell].arcs:
            pin = arc.related_pin
            if pin not in tables[cell]:
                raise SecondRouteError(f"no written tables of {cell} from {pin}")
            for edge, kind in EDGE_DEVICES:
                what = f"{cell} {pin} {edge}"
                table = tables[cell][pin][edge]
                reference_table = tables[reference][reference_pin][edge]
                if not math.isclose(table.index_1[0], reference_table.index_1[0], rel_tol=1e-9):
                    raise SecondRouteError(f"{what} {EDGE_TABLES[edge]}: fastest slew "
                                           f"{table.index_1[0]:g} ns, the reference's is "
                                           f"{reference_table.index_1[0]:g} ns")
                reference_slope = step_slope(reference_table,
                                             f"{reference} {EDGE_TABLES[edge]}")
                theta = reference_slope / step_slope(table, f"{what} {EDGE_TABLES[edge]}")

                fit_ratio = (load_slope(fit_stage(fits[reference], reference, reference_pin,
                                                  edge), f"{reference} fit {edge}")
                             / load_slope(fit_stage(fit, cell, pin, edge), f"{what} fit"))

                for key in ((cell, pin, edge), (reference, reference_pin, edge)):
                    if key not in drives:
                        raise SecondRouteError(f"no DC result of {' '.join(key)}")
                current = drive_current(drives[(cell, pin, edge)], edge, what)
                reference_current = drive_current(drives[(reference, reference_pin, edge)],
                                                  edge, f"{reference} {edge}")
                current_ratio = current / reference_current
                error = fit_ratio / current_ratio - 1

                width_ratio = (stage[kind] / reference_stage[kind]
                               if is_inverter(stage) else None)
                step_error = theta / current_ratio - 1
                rows.append({"cell": cell, "pin": pin, "edge": edge, "theta": theta,
                             "fit_ratio": fit_ratio, "current_ratio": current_ratio,
                             "current_a": current, "reference_current_a": reference_current,
                             "error": error, "passed": abs(error) <= THETA_TOLERANCE,
                             "step_error": step_error,
                             "step_passed": abs(step_error) <= THETA_TOLERANCE,
                             "slew_ns": float(table.index_1[0]),
                             "width_ratio": width_ratio, "device": kind,
                             "width_um": stage[kind] if width_ratio else None,
                             "width_error": theta / width_ratio - 1 if width_ratio else None,
                             "gates": stage["gates"]})
    if not rows:
        raise SecondRouteError("no cell besides the reference has a theta to judge")
    return rows


def theta_key(row, corner):
    return f"project:theta:{row['cell']}/{corner}/{row['pin']}/{row['edge']}"


RECORDED_ERROR = re.compile(r"\(([-+]?\d+(?:\.\d+)?) %, limit 5 %\)")


def theta_misses(rows, corner, pending):
    """Failing theta rows that no pending row lists, pending rows of this
    corner under which nothing fails, and listed rows whose error has moved
    more than pendingcheck.LISTED_DRIFT from the one their row records.
    Builds repeat their tables to 0.1 %, and a swapped edge or a halved theta
    moves the error by 25 points or more. pending holds
    (key, reason) pairs as pendingcheck.read_rows gives them. A row whose
    theta at a step misses the current ratio is never listed: it fails as
    unlisted whatever the pending list says."""
    errors = {theta_key(row, corner): 100 * row["error"] for row in rows}
    failing = {theta_key(row, corner) for row in rows if not row["passed"]}
    step_failing = {theta_key(row, corner) for row in rows if not row["step_passed"]}
    unlisted, stale, moved = pendingcheck.listed_misses(pending, "project:theta:", corner,
                                                        RECORDED_ERROR, errors, failing,
                                                        SecondRouteError)
    return sorted(set(unlisted) | step_failing), stale, moved


def dc_runs(driven, curved, cells, corner, conventions, runs, cache_folder, root=None):
    """DC runs of every arc of the cells named, one live session per arc:
    the held-output drive of each output edge of the cells in driven, keyed
    by (cell, pin, edge), and the input levels of the transfer curve of the
    cells in curved, keyed by (cell, pin). A curve that crosses a level
    other than once fails with its arc and level."""
    shares = level_shares(conventions)
    drives, levels = {}, {}
    cache = Cache(cache_folder)
    for name in dict.fromkeys([*driven, *curved]):
        if name not in cells:
            raise SecondRouteError(f"{name} is not in the cell table")
        for arc in cells[name].arcs:
            bench = DriveBench(cells[name], arc, corner, conventions, kit.subcircuit(name, root),
                               Path(runs) / name / f"drive_{arc.related_pin}", cache, root)
            try:
                if name in driven:
                    for edge, record in bench.measure(EDGES).items():
                        drives[(name, arc.related_pin, edge)] = record
                curve = bench.transfer() if name in curved else None
            finally:
                bench.close()
            if curve is None:
                continue
            try:
                levels[(name, arc.related_pin)] = transfer.arc_levels(curve, shares, bench.where)
            except transfer.TransferError as error:
                raise SecondRouteError(str(error)) from None
    return drives, levels


# ----------------------------------------------------------------------------
# Pin capacitance against a resistor-driven run
# ----------------------------------------------------------------------------

def enable_pins(cells):
    pins = [(name, cell.isolation_enable_pin) for name, cell in cells.items()
            if cell.isolation_enable_pin]
    if not pins:
        raise SecondRouteError("no cell has an isolation enable pin to drive")
    return pins


def recorded_capacitance(record, cell, pin):
    try:
        figures = record["pin_capacitance_pf"][pin]
    except (KeyError, TypeError):
        raise SecondRouteError(f"{cell} has no capacitance of pin {pin}") from None
    if not isinstance(figures, dict):
        raise SecondRouteError(f"{cell}: capacitance of pin {pin} is {figures!r}, "
                               "not a record of capacitance, rise and fall")
    return {name: positive(figures.get(name), f"{cell} pin {pin} {name}")
            for name in ("capacitance", *EDGES)}


def resistor_routes(fits, cells, corner, conventions, runs, cache_folder, root=None):
    """Resistor-driven run of every isolation enable pin, at the middle slew
    and load of the cell's grid with the resistor sized from its capacitance."""
    routes = {}
    cache = Cache(cache_folder)
    for name, pin in enable_pins(cells):
        if name not in fits:
            raise SecondRouteError(f"no fit of {name}")
        fit = fits[name]
        try:
            slews = np.array(fit["grid"]["slews_ns"])
            loads = np.array(fit["grid"]["loads_pf"])
        except (KeyError, TypeError):
            raise SecondRouteError(f"fit of {name} has no grid") from None
        middle = len(slews) // 2
        recorded = recorded_capacitance(fit, f"fit of {name}", pin)
        bench = ResistorBench(cells[name], pin, corner, conventions, kit.subcircuit(name, root),
                              runs / name / f"resistor_{pin}", cache, slews[middle],
                              loads[middle], loads[-1], recorded["capacitance"], root)
        routes[(name, pin)] = bench.measure()
    return routes


def gap(figures):
    return (figures["rise"] - figures["fall"]) / ((figures["rise"] + figures["fall"]) / 2)


# Per pin: mean of the edges within 5 % and rise minus fall of the resistor run's sign
def capacitance_rows(written, routes):
    """rise_capacitance and fall_capacitance of each driven pin against the
    resistor-driven run, one row per edge with the pin's verdict on both.
    written maps each cell to a record whose pin_capacitance_pf holds the
    pin's capacitance, rise and fall."""
    if not routes:
        raise SecondRouteError("no resistor-driven run to compare")
    rows = []
    for (cell, pin), route in routes.items():
        if cell not in written:
            raise SecondRouteError(f"no written capacitance of {cell}")
        recorded = recorded_capacitance(written[cell], cell, pin)
        if not isinstance(route, dict):
            raise SecondRouteError(f"{cell} pin {pin}: resistor run {route!r} is not a record")
        driven = {edge: positive(route.get(edge), f"{cell} pin {pin} resistor-run {edge}")
                  for edge in EDGES}

        mean_error = (recorded["rise"] + recorded["fall"]) / (driven["rise"] + driven["fall"]) - 1
        written_gap, route_gap = gap(recorded), gap(driven)
        distinct = abs(route_gap) >= CAPACITANCE_GAP
        same_sign = np.sign(written_gap) == np.sign(route_gap)
        passed = abs(mean_error) <= CAPACITANCE_TOLERANCE and distinct and bool(same_sign)
        for edge, other in (("rise", "fall"), ("fall", "rise")):
            rows.append({"cell": cell, "pin": pin, "edge": edge, "recorded_pf": recorded[edge],
                         "route_pf": driven[edge], "error": recorded[edge] / driven[edge] - 1,
                         "swap_error": recorded[other] / driven[edge] - 1,
                         "mean_error": mean_error, "written_gap": written_gap,
                         "route_gap": route_gap, "distinct": distinct,
                         "same_sign": bool(same_sign), "passed": passed})
    return rows


# ----------------------------------------------------------------------------
# Slow-input limits against the static transfer curve
# ----------------------------------------------------------------------------

# Largest difference between a fitted slow-input limit and the transfer
# curve's, as a share of the input slew. At tt_025C_1v80 the curve gives
# -0.052 for clkinvkapwr_1's cell_fall and 0.056 for its transitions, so a
# factor of 2 or a swapped edge moves a limit by 0.05 or more there. Where a
# limit lies within half the tolerance of zero (+-0.007 for the delays at
# ss_125C_1v60) neither shows, and its row says so.
SLOW_LIMIT_TOLERANCE = 0.025

SLOW_LIMIT_ERROR = re.compile(r"\(([-+]?\d+(?:\.\d+)?) % of the slew, limit 2\.5 %\)")

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def threshold(conventions, name, edge):
    return getattr(conventions, f"{name}_pct_{edge}") / 100


def level_shares(conventions):
    """Output shares of the supply whose input levels the limits need."""
    return sorted({threshold(conventions, name, edge) for edge in EDGES
                   for name in ("output_threshold", "slew_lower_threshold",
                                "slew_upper_threshold")})


def hand_slow_limits(levels, vdd, conventions, sense):
    """Delay and transition over the input slew under a ramp slow enough for
    the output to sit on its static transfer curve, per table. levels maps
    output shares of vdd to the input voltage that holds the output there."""
    if sense not in ("negative_unate", "positive_unate"):
        raise SecondRouteError(f"an arc of sense {sense} has no slow-input limit")
    limits = {}
    for edge in EDGES:
        opposite = "fall" if edge == "rise" else "rise"
        input_edge = edge if sense == "positive_unate" else opposite

        # Input volts per unit of its slew. A table's transition is the
        # measured time over the derate, which cancels the derate of the
        # input ramp, so only the delay carries it.
        swing = (threshold(conventions, "slew_upper_threshold", input_edge)
                 - threshold(conventions, "slew_lower_threshold", input_edge))
        rate = swing * vdd / conventions.slew_derate_from_library

        def level(name):
            share = threshold(conventions, name, edge)
            if share not in levels:
                raise SecondRouteError(f"no input level for the output at {100 * share:g} %")
            return levels[share]

        start = threshold(conventions, "input_threshold", input_edge) * vdd
        lag = level("output_threshold") - start
        limits[f"cell_{edge}"] = (lag if input_edge == "rise" else -lag) / rate
        limits[f"{edge}_transition"] = abs(level("slew_upper_threshold")
                                           - level("slew_lower_threshold")) / (swing * vdd)
    return limits


def fitted_slow_limit(figure, kind):
    """The slow limit of one figure of a fit record; the magnitude for a
    transition, whose slew part enters its q-norm as |s k|."""
    form = "delay" if kind.startswith("cell_") else "transition"
    names = stagefit.names_of(form, figure.get("slew_term_names"))
    terms = figure.get("slew_term")
    if not isinstance(terms, list) or len(terms) != len(names):
        raise SecondRouteError(f"{kind}: slew term {terms!r} does not match its names "
                               f"{', '.join(names)}")
    value = terms[names.index("slow")]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SecondRouteError(f"{kind}: slow limit {value!r} is not a number")
    return abs(float(value)) if form == "transition" else float(value)


def slow_limit_rows(cell, figures, levels, vdd, conventions, sense):
    """Each table's fitted slow limit against the transfer curve's."""
    hand = hand_slow_limits(levels, vdd, conventions, sense)
    rows = []
    for kind in TABLE_KINDS:
        if kind not in figures:
            raise SecondRouteError(f"{cell}: the fit has no {kind} figure")
        fitted = fitted_slow_limit(figures[kind], kind)
        difference = fitted - hand[kind]
        rows.append({"cell": cell, "table": kind, "fitted": fitted, "hand": hand[kind],
                     "difference": difference,
                     "passed": abs(difference) <= SLOW_LIMIT_TOLERANCE,
                     "distinct": 2 * abs(hand[kind]) > SLOW_LIMIT_TOLERANCE})
    return rows


def slow_limit_key(row, corner):
    return f"project:slow_limit:{row['cell']}/{corner}/{row['table']}"


def slow_limit_misses(rows, corner, pending):
    """Failing slow-limit rows that no pending row lists, pending rows of this
    corner under which nothing fails, and listed rows whose difference has
    moved more than pendingcheck.LISTED_DRIFT points of the slew from the one
    recorded."""
    differences = {slow_limit_key(row, corner): 100 * row["difference"] for row in rows}
    failing = {slow_limit_key(row, corner) for row in rows if not row["passed"]}
    return pendingcheck.listed_misses(pending, "project:slow_limit:", corner, SLOW_LIMIT_ERROR,
                                      differences, failing, SecondRouteError)

# ----------------------------------------------------------------------------
# liberty.py    Liberty writer and merger for fitted cells
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ivcornerfit import cells
from ivcornerfit.tables import Table

INDENT = "    "

TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class LibertyError(ValueError):
    pass


@dataclass
class ArcTables:
    arc: cells.Arc
    cell_rise: Table
    cell_fall: Table
    rise_transition: Table
    fall_transition: Table


@dataclass
class CellFigures:
    area: float
    pin_capacitance: dict[str, tuple[float, float]]
    max_capacitance: dict[str, float]
    max_transition: float
    arcs: list[ArcTables]


# ----------------------------------------------------------------------------
# Formatting
# ----------------------------------------------------------------------------

def number(value: float) -> str:
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value} is not finite")
    return f"{value:.10f}"


def quoted(text: str) -> str:
    if '"' in text or "\n" in text:
        raise LibertyError(f"string {text!r} cannot be quoted in Liberty")
    return f'"{text}"'


def number_list(values) -> str:
    return quoted(", ".join(number(value) for value in values))


def template_name(table: Table) -> str:
    return f"delay_template_{len(table.index_1)}x{len(table.index_2)}"


def timing_sense(arc: cells.Arc) -> str:
    return arc.sense


def sdf_condition(side_state: dict[str, int]) -> str:
    return " && ".join(f"{pin} == 1'b{level}" for pin, level in side_state.items())


def library_name(corner) -> str:
    return "ivcornerfit__" + corner.name


# OpenSTA warns (1140) when two libraries of one name are read, so every
# per-cell library carries the cell name after the corner library name.
def cell_library_name(corner, cell_name: str) -> str:
    return f"{library_name(corner)}__{cell_name}"


# ----------------------------------------------------------------------------
# Cell group
# ----------------------------------------------------------------------------

def table_lines(kind: str, table: Table) -> list[str]:
    rows = [number_list(row) for row in table.values]
    lines = [f"{kind} ({quoted(template_name(table))}) {{",
             f"{INDENT}index_1 ({number_list(table.index_1)});",
             f"{INDENT}index_2 ({number_list(table.index_2)});"]
    opening = f"{INDENT}values ("
    continuation = " " * len(opening)
    for position, row in enumerate(rows):
        last = position == len(rows) - 1
        lead = opening if position == 0 else continuation
        lines.append(lead + row + (");" if last else ", \\"))
    lines.append("}")
    return lines


def timing_lines(arc_tables: ArcTables, conditional: bool) -> list[str]:
    arc = arc_tables.arc
    body = [f"related_pin : {quoted(arc.related_pin)};",
            f"timing_sense : {quoted(timing_sense(arc))};",
            'timing_type : "combinational";']
    if conditional:
        body += [f"when : {quoted(arc.when)};",
                 f"sdf_cond : {quoted(sdf_condition(arc.side_state))};"]
    for kind in TABLE_KINDS:
        body += table_lines(kind, getattr(arc_tables, kind))
    return ["timing () {", *(INDENT + line for line in body), "}"]


def check_figures(cell: cells.Cell, figures: CellFigures):
    if set(figures.pin_capacitance) != set(cell.inputs):
        raise LibertyError(f"{cell.name}: capacitance given for {sorted(figures.pin_capacitance)}, "
                           f"inputs are {cell.inputs}")
    if set(figures.max_capacitance) != set(cell.outputs):
        raise LibertyError(f"{cell.name}: max_capacitance given for "
                           f"{sorted(figures.max_capacitance)}, outputs are {cell.outputs}")
    expected = [(arc.related_pin, arc.output_pin) for arc in cell.arcs]
    given = [(tables.arc.related_pin, tables.arc.output_pin) for tables in figures.arcs]
    if sorted(expected) != sorted(given):
        raise LibertyError(f"{cell.name}: tables given for arcs {given}, the cell has {expected}")


def cell_group(cell: cells.Cell, figures: CellFigures) -> str:
    check_figures(cell, figures)
    if not isinstance(cell.footprint, str) or not cell.footprint.strip():
        raise LibertyError(f"{cell.name}: no cell_footprint, so a resizer could not swap "
                           "its drive (cells.toml gives one per family)")
    body = [f"area : {number(figures.area)};",
            f"cell_footprint : {quoted(cell.footprint)};"]
    if cell.always_on:
        body.append("always_on : true;")
    if cell.is_isolation_cell:
        body.append("is_isolation_cell : true;")

    # pg pins
    for pg_pin in cell.pg_pins:
        body.append(f"pg_pin ({quoted(pg_pin.name)}) {{")
        body.append(f"{INDENT}pg_type : {quoted(pg_pin.pg_type)};")
        body.append(f"{INDENT}voltage_name : {quoted(pg_pin.name)};")
        if pg_pin.related_bias_pin:
            body.append(f"{INDENT}related_bias_pin : {quoted(pg_pin.related_bias_pin)};")
        body.append("}")

    # input pins
    for pin in cell.inputs:
        full, rise, fall = (figures.pin_capacitance[pin][name]
                            for name in ("capacitance", "rise", "fall"))
        lines = ['direction : "input";',
                 'clock : "false";',
                 f"capacitance : {number(full)};",
                 f"rise_capacitance : {number(rise)};",
                 f"fall_capacitance : {number(fall)};",
                 f"max_transition : {number(figures.max_transition)};",
                 f"related_power_pin : {quoted(cell.related_power_pin)};",
                 f"related_ground_pin : {quoted(cell.related_ground_pin)};"]
        if pin == cell.isolation_enable_pin:
            lines.append("isolation_cell_enable_pin : true;")
        if pin == cell.isolation_data_pin:
            lines.append("isolation_cell_data_pin : true;")
        body += [f"pin ({quoted(pin)}) {{", *(INDENT + line for line in lines), "}"]

    # output pins and arcs
    for pin in cell.outputs:
        lines = ['direction : "output";',
                 f"function : {quoted(cell.function)};",
                 f"max_capacitance : {number(figures.max_capacitance[pin])};",
                 f"max_transition : {number(figures.max_transition)};",
                 f"related_power_pin : {quoted(cell.related_power_pin)};",
                 f"related_ground_pin : {quoted(cell.related_ground_pin)};"]
        if cell.power_down_function:
            lines.append(f"power_down_function : {quoted(cell.power_down_function)};")

        # Every conditional arc is also written without its condition, so a
        # tool that times only default arcs still sees the pin pair.
        for arc_tables in figures.arcs:
            if arc_tables.arc.output_pin != pin:
                continue
            lines += timing_lines(arc_tables, conditional=False)
            if arc_tables.arc.when:
                lines += timing_lines(arc_tables, conditional=True)
        body += [f"pin ({quoted(pin)}) {{", *(INDENT + line for line in lines), "}"]

    group = "\n".join([f"cell ({quoted(cell.name)}) {{", *(INDENT + line for line in body), "}"])
    check_power_intent(cell, group)
    return group


# ----------------------------------------------------------------------------
# Power intent
# ----------------------------------------------------------------------------

def pin_body(cell: cells.Cell, group: str, pin: str) -> str:
    head = re.escape(f"{INDENT}pin ({quoted(pin)}) {{")
    match = re.search(rf"^{head}\n(.*?)^{INDENT}\}}$", group, re.M | re.S)
    if match is None:
        raise LibertyError(f"{cell.name}: written cell group has no pin group for {pin}")
    return match.group(1)


def carries(text: str, attribute: str, indent: str) -> bool:
    return re.search(rf"^{indent}{attribute} : true;$", text, re.M) is not None


def pin_names(pins: list[str]) -> str:
    return ", ".join(pins) or "no pin"


# A power-aware flow picks isolation and always-on cells by these attributes
# alone, and a resizer swaps drives by cell_footprint alone, so the written
# group is read back and held to cells.toml both ways.
def check_power_intent(cell: cells.Cell, group: str):
    footprints = re.findall(rf'^{INDENT}cell_footprint : "([^"]*)";$', group, re.M)
    if footprints != [cell.footprint]:
        raise LibertyError(f"{cell.name}: written cell group has cell_footprint "
                           f"{', '.join(footprints) or 'nowhere'}, cells.toml gives "
                           f"{cell.footprint}")

    for attribute, wanted in (("always_on",         cell.always_on),
                              ("is_isolation_cell", cell.is_isolation_cell)):
        if carries(group, attribute, INDENT) != wanted:
            state = "lacks" if wanted else "carries"
            raise LibertyError(f"{cell.name}: written cell group {state} {attribute}, "
                               "against cells.toml")

    for attribute, pin in (("isolation_cell_enable_pin", cell.isolation_enable_pin),
                           ("isolation_cell_data_pin",   cell.isolation_data_pin)):
        if cell.is_isolation_cell and pin is None:
            raise LibertyError(f"{cell.name}: marked as an isolation cell, but no pin is "
                               f"named for {attribute}")
        found = [name for name in cell.inputs
                 if carries(pin_body(cell, group, name), attribute, INDENT * 2)]
        wanted = [pin] if cell.is_isolation_cell else []
        if found != wanted:
            raise LibertyError(f"{cell.name}: written cell group has {attribute} on "
                               f"{pin_names(found)}, cells.toml gives {pin_names(wanted)}")


# ----------------------------------------------------------------------------
# Library header
# ----------------------------------------------------------------------------

GROUP_PG_PIN = re.compile(r'pg_pin \("([^"]+)"\) \{\s*pg_type : "([^"]+)";')
GROUP_TABLE = re.compile(r'\("(delay_template_\d+x\d+)"\) \{\s*'
                         r'index_1 \(("[^"]*")\);\s*index_2 \(("[^"]*")\);')
GROUP_MAX_TRANSITION = re.compile(r"max_transition : ([-+0-9.eE]+);")


def comment_block(text: str, corner) -> list[str]:
    if "*/" in text:
        raise LibertyError("library comment must not hold '*/'")
    lines = text.splitlines() or [""]
    if corner.extrapolated:
        lines.append(corner.temperature_note)
    return ["/*", *(f" * {line}".rstrip() for line in lines), " */"]


def voltage_maps(cell_groups: list[str], corner) -> list[str]:
    levels = {}
    for group in cell_groups:
        for name, pg_type in GROUP_PG_PIN.findall(group):
            level = cells.PG_LEVELS.get(pg_type)
            if level is None:
                raise LibertyError(f"pg pin {name} has unknown pg_type {pg_type!r}")
            if levels.setdefault(name, level) != level:
                raise LibertyError(f"pg pin {name} is both a supply and a ground")
    voltage = {"supply": corner.vdd, "ground": 0.0}
    return [f"voltage_map ({quoted(name)}, {number(voltage[level])});"
            for name, level in levels.items()]


def table_templates(cell_groups: list[str]) -> list[str]:
    templates = {}
    for group in cell_groups:
        for name, index_1, index_2 in GROUP_TABLE.findall(group):
            templates.setdefault(name, (index_1, index_2))
    lines = []
    for name, (index_1, index_2) in sorted(templates.items()):
        lines += [f"lu_table_template ({quoted(name)}) {{",
                  f'{INDENT}variable_1 : "input_net_transition";',
                  f'{INDENT}variable_2 : "total_output_net_capacitance";',
                  f"{INDENT}index_1 ({index_1});",
                  f"{INDENT}index_2 ({index_2});",
                  "}"]
    return lines


def library_text(name: str, corner, conventions, cell_groups: list[str], comment: str) -> str:
    if not cell_groups:
        raise LibertyError(f"library {name} would hold no cell")
    transitions = [float(value) for group in cell_groups
                   for value in GROUP_MAX_TRANSITION.findall(group)]
    if not transitions:
        raise LibertyError(f"library {name}: no max_transition found in its cells")
    load_scale, load_unit = conventions.capacitive_load_unit

    header = [
        'technology ("cmos");',
        'delay_model : "table_lookup";',

        # units
        f"time_unit : {quoted(conventions.time_unit)};",
        f"voltage_unit : {quoted(conventions.voltage_unit)};",
        f"current_unit : {quoted(conventions.current_unit)};",
        f"leakage_power_unit : {quoted(conventions.leakage_power_unit)};",
        f"pulling_resistance_unit : {quoted(conventions.pulling_resistance_unit)};",
        f"capacitive_load_unit ({number(load_scale)}, {quoted(load_unit)});",

        # thresholds
        f"input_threshold_pct_rise : {number(conventions.input_threshold_pct_rise)};",
        f"input_threshold_pct_fall : {number(conventions.input_threshold_pct_fall)};",
        f"output_threshold_pct_rise : {number(conventions.output_threshold_pct_rise)};",
        f"output_threshold_pct_fall : {number(conventions.output_threshold_pct_fall)};",
        f"slew_lower_threshold_pct_rise : {number(conventions.slew_lower_threshold_pct_rise)};",
        f"slew_lower_threshold_pct_fall : {number(conventions.slew_lower_threshold_pct_fall)};",
        f"slew_upper_threshold_pct_rise : {number(conventions.slew_upper_threshold_pct_rise)};",
        f"slew_upper_threshold_pct_fall : {number(conventions.slew_upper_threshold_pct_fall)};",
        f"slew_derate_from_library : {number(conventions.slew_derate_from_library)};",

        # operating point
        f"nom_process : {number(1.0)};",
        f"nom_voltage : {number(corner.vdd)};",
        f"nom_temperature : {number(corner.temp)};",
        f"operating_conditions ({quoted(corner.name)}) {{",
        f"{INDENT}voltage : {number(corner.vdd)};",
        f"{INDENT}process : {number(1.0)};",
        f"{INDENT}temperature : {number(corner.temp)};",
        f'{INDENT}tree_type : "balanced_tree";',
        "}",
        f"default_operating_conditions : {quoted(corner.name)};",
        f"default_max_transition : {number(max(transitions))};",
        *voltage_maps(cell_groups, corner),
        *table_templates(cell_groups),
    ]

    body = header + [line for group in cell_groups for line in ["", *group.splitlines()]]
    return "\n".join([*comment_block(comment, corner),
                      f"library ({quoted(name)}) {{",
                      *((INDENT + line).rstrip() for line in body),
                      "}", ""])


def write_cell_library(path, corner, conventions, cell: cells.Cell, figures: CellFigures,
                       comment: str) -> None:
    text = library_text(cell_library_name(corner, cell.name), corner, conventions,
                        [cell_group(cell, figures)], comment)
    Path(path).write_text(text)


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

LIBRARY_HEAD = re.compile(r'\s*library\s*\(\s*"?([^")]*?)"?\s*\)\s*$')
CELL_HEAD = re.compile(r'\s*cell\s*\(\s*"?([^")]*?)"?\s*\)\s*$')


def read_cell_groups(path) -> tuple[str, list[tuple[str, str]]]:
    """Return the library name and the (name, text) of every cell group in a
    library written by write_cell_library, each group dedented to column 0."""
    text = Path(path).read_text()

    def fail(message):
        raise LibertyError(f"{path}: {message}")

    def line_of(position):
        return text.count("\n", 0, position) + 1

    library = None
    groups = []
    depth = 0
    statement = 0
    cell_start = cell_name = None
    position = 0
    while position < len(text):
        if text.startswith("/*", position):
            end = text.find("*/", position + 2)
            if end < 0:
                fail(f"comment opened on line {line_of(position)} is never closed")
            position = end + 2
            if depth <= 1:
                statement = position
            continue
        character = text[position]
        if character == '"':
            end = text.find('"', position + 1)
            if end < 0:
                fail(f"string opened on line {line_of(position)} is never closed")
            position = end + 1
            continue

        if character == "{":
            head = text[statement:position]
            if depth == 0:
                match = LIBRARY_HEAD.fullmatch(head)
                if library is not None or match is None:
                    fail(f"expected one library group, found {head.strip()[:40]!r}")
                library = match.group(1)
            elif depth == 1:
                match = CELL_HEAD.fullmatch(head)
                if match:
                    cell_start = statement + len(head) - len(head.lstrip())
                    cell_name = match.group(1)
            depth += 1
            if depth == 1:
                statement = position + 1
        elif character == "}":
            depth -= 1
            if depth < 0:
                fail(f"unbalanced '}}' on line {line_of(position)}")
            if depth == 1 and cell_start is not None:
                groups.append((cell_name, cell_start, position + 1))
                cell_start = cell_name = None
            if depth <= 1:
                statement = position + 1
        elif character == ";" and depth == 1:
            statement = position + 1
        elif depth == 0 and not character.isspace() and library is not None:
            fail(f"text after the library group on line {line_of(position)}")
        position += 1

    if depth != 0:
        fail("braces do not balance")
    if library is None:
        fail("holds no library group")
    if not groups:
        fail("holds no cell group")
    return library, [(name, dedent_group(text, start, end, fail)) for name, start, end in groups]


def dedent_group(text: str, start: int, end: int, fail) -> str:
    column = start - (text.rfind("\n", 0, start) + 1)
    margin = text[start - column:start]
    if margin.strip():
        fail("a cell group does not start its own line")
    lines = text[start:end].split("\n")
    for offset, line in enumerate(lines[1:], start=1):
        if line and not line.startswith(margin):
            fail(f"line {offset + 1} of a cell group is indented less than its head")
    return "\n".join([lines[0], *(line[column:] for line in lines[1:])])


def merge(paths, corner, conventions, out_path, comment: str) -> None:
    groups = []
    seen = {}
    for path in paths:
        library, cell_groups = read_cell_groups(path)
        if len(cell_groups) != 1:
            raise LibertyError(f"{path}: a per-cell library holds one cell group, "
                               f"found {len(cell_groups)}")
        name, group = cell_groups[0]
        expected = cell_library_name(corner, name)
        if library != expected:
            raise LibertyError(f"{path}: library {library!r} is not the one for cell {name} "
                               f"at corner {corner.name} (expected {expected!r})")
        if name in seen:
            raise LibertyError(f"{path}: cell {name} is also in {seen[name]}")
        seen[name] = path
        groups.append(group)
    if not groups:
        raise LibertyError(f"no per-cell library given to merge into {out_path}")
    text = library_text(library_name(corner), corner, conventions, groups, comment)
    Path(out_path).write_text(text)

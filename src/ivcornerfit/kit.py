# ----------------------------------------------------------------------------
# kit.py    facts read from the installed sky130A kit
# ----------------------------------------------------------------------------

import dataclasses
import functools
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ivcornerfit.corner import Corner

KIT_NAME          = "sky130A"
LIBRARY           = "sky130_fd_sc_hd"
VALIDATION_CORNER = "tt_025C_1v80"

LIBRARY_PREFIX = LIBRARY + "__"
NOISE_SUFFIX   = "_ccsnoise"


class KitError(Exception):
    pass


# -- Kit layout ---------------------------------------------------------------

def kit_root(root=None):
    if root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"PDK_ROOT is not set, so the {KIT_NAME} kit cannot be found")
        root = Path(pdk_root) / KIT_NAME

    root = Path(os.path.abspath(root))
    liberty = Path("libs.ref") / LIBRARY / "lib"
    if not root.is_dir():
        raise KitError(f"no kit at {root} (looked for a folder holding {liberty})")
    if not (root / liberty).is_dir():
        raise KitError(f"kit at {root} has no Liberty folder {liberty}")
    return root


def liberty_folder(root=None):
    return kit_root(root) / "libs.ref" / LIBRARY / "lib"


def kit_file(root, *parts):
    path = kit_root(root).joinpath(*parts)
    if not path.is_file():
        raise KitError(f"kit file {path} does not exist")
    return path


def netlist_path(root=None):
    return kit_file(root, "libs.ref", LIBRARY, "spice", f"{LIBRARY}.spice")


def lef_path(root=None):
    return kit_file(root, "libs.ref", LIBRARY, "lef", f"{LIBRARY}.lef")


def model_library(root=None):
    return kit_file(root, "libs.tech", "combined", "sky130.lib.spice")


# -- Liberty headers ----------------------------------------------------------

CELL_START = re.compile(r"\s*cell\s*\(\s*\"?([^\")]+)\"?\s*\)")
GROUP      = re.compile(r"\s*(\w+)\s*\((.*?)\)\s*\{")
SIMPLE     = re.compile(r"\s*(\w+)\s*:\s*(.*?)\s*;?\s*$")
COMPLEX    = re.compile(r"\s*(\w+)\s*\((.*)\)\s*;?\s*$")
COMMENT    = re.compile(r"/\*.*?\*/")


def unquote(text):
    text = text.strip()
    if len(text) >= 2 and text[0] == text[-1] == '"':
        return text[1:-1]
    return text


@dataclass
class LibertyHeader:
    path: Path
    library: str
    attributes: dict
    complex_attributes: dict
    groups: dict

    def attribute(self, name):
        if name not in self.attributes:
            raise KitError(f"{self.path.name} has no library attribute {name}")
        return self.attributes[name]

    def number(self, name, group=None):
        values = self.attributes if group is None else self.groups[group]
        where = "library" if group is None else f"{group[0]} ({group[1]})"
        if name not in values:
            raise KitError(f"{self.path.name} has no {where} attribute {name}")
        try:
            return float(values[name])
        except ValueError:
            raise KitError(f"{self.path.name} gives {where} attribute {name} "
                           f"as {values[name]!r}, which is not a number") from None


@functools.lru_cache(maxsize=None)
def read_header(path):
    library = None
    attributes, complex_attributes, groups = {}, {}, {}
    stack = []

    # The cell groups make up nearly all of a Liberty file, so reading stops at the first one.
    with open(path, errors="replace") as stream:
        for line in stream:
            if CELL_START.match(line):
                break
            line = COMMENT.sub("", line)

            # group open and close
            group = GROUP.match(line)
            if group:
                kind, name = group[1], unquote(group[2])
                if kind == "library" and library is None:
                    library = name
                stack.append((kind, name))
                if len(stack) == 2:
                    groups.setdefault((kind, name), {})
                continue
            closing = line.count("}")
            if closing:
                del stack[max(len(stack) - closing, 0):]
                continue

            # library and first-level group attributes
            simple = SIMPLE.match(line)
            if simple and len(stack) == 1:
                attributes[simple[1]] = unquote(simple[2])
            elif simple and len(stack) == 2:
                groups[stack[1]][simple[1]] = unquote(simple[2])
            elif len(stack) == 1 and (call := COMPLEX.match(line)):
                arguments = [unquote(part) for part in call[2].split(",")]
                complex_attributes.setdefault(call[1], []).append(arguments)

    if library is None:
        raise KitError(f"{path} has no library group")
    return LibertyHeader(path, library, attributes, complex_attributes, groups)


# -- Shipped corners ----------------------------------------------------------

@dataclass(frozen=True)
class ShippedCorner:
    name: str
    process: str
    vdd: float
    temp: float
    files: tuple

    @property
    def corner(self):
        return Corner(self.name, self.process, self.vdd, self.temp)

    @property
    def liberty(self):
        plain = [path for path in self.files if not path.stem.endswith(NOISE_SUFFIX)]
        return (plain or list(self.files))[0]

    def same_conditions(self, corner):
        return self.corner.same_conditions(corner)


def operating_conditions(header):
    candidates = [key for key in header.groups if key[0] == "operating_conditions"]
    default = header.attributes.get("default_operating_conditions")
    if ("operating_conditions", default) in candidates:
        return ("operating_conditions", default)
    if len(candidates) == 1:
        return candidates[0]
    raise KitError(f"{header.path.name} holds {len(candidates)} operating_conditions groups "
                   f"and none is named by default_operating_conditions")


def read_corner(path):
    header = read_header(path)
    if not header.library.startswith(LIBRARY_PREFIX):
        raise KitError(f"{path.name} holds library {header.library!r}, "
                       f"which lacks the {LIBRARY_PREFIX} prefix")

    name = header.library[len(LIBRARY_PREFIX):]
    if name.endswith(NOISE_SUFFIX):
        name = name[:-len(NOISE_SUFFIX)]

    # The operating_conditions process is 1.0 in every file, so the process comes from the name.
    group = operating_conditions(header)
    process = name.split("_")[0]
    return name, process, header.number("voltage", group), header.number("temperature", group)


@functools.lru_cache(maxsize=None)
def _shipped_corners(folder):
    paths = sorted(folder.glob("*.lib"))
    if not paths:
        raise KitError(f"no Liberty files in {folder}")

    found = {}
    for path in paths:
        name, process, vdd, temp = read_corner(path)
        if name not in found:
            found[name] = (process, vdd, temp, [path])
            continue
        if found[name][:3] != (process, vdd, temp):
            raise KitError(f"{path.name} and {found[name][3][0].name} both hold corner {name} "
                           f"but give different operating conditions")
        found[name][3].append(path)

    return tuple(ShippedCorner(name, process, vdd, temp, tuple(files))
                 for name, (process, vdd, temp, files) in sorted(found.items()))


def shipped_corners(root=None):
    return list(_shipped_corners(liberty_folder(root)))


def shipped_corner(name, root=None):
    for shipped in shipped_corners(root):
        if shipped.name == name:
            return shipped
    raise KitError(f"corner {name} is not shipped in {liberty_folder(root)}")


def validation_liberty(root=None):
    return shipped_corner(VALIDATION_CORNER, root).liberty


def volts(value):
    return f"{value:.2f}" if round(value, 2) == value else f"{value:g}"


def corner_table(corners):
    rows = [("name", "process", "vdd (V)", "temp (C)", "files")]
    for shipped in corners:
        rows.append((shipped.name, shipped.process, volts(shipped.vdd), f"{shipped.temp:g}",
                     ", ".join(path.name for path in shipped.files)))

    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    lines = []
    for name, process, vdd, temp, files in rows:
        lines.append(f"{name:<{widths[0]}}  {process:<{widths[1]}}  "
                     f"{vdd:>{widths[2]}}  {temp:>{widths[3]}}  {files}")
    return lines


def conditions_text(corner):
    return f"{corner.process}, {volts(corner.vdd)} V, {corner.temp:g} C"


def prove_absent(name, root=None):
    corner = Corner.parse(name)
    folder = liberty_folder(root)
    shipped = shipped_corners(root)

    lines = [f"corner {corner.name} ({conditions_text(corner)})",
             f"searched the {len(shipped)} corners of {LIBRARY} shipped in {folder}:"]
    lines += ["    " + line for line in corner_table(shipped)]

    matches = []
    for candidate in shipped:
        same_name = candidate.name == corner.name
        same_conditions = candidate.same_conditions(corner)
        if same_name and same_conditions:
            reason = "same name, process, voltage and temperature"
        elif same_name:
            reason = "same name"
        elif same_conditions:
            reason = "same process, voltage and temperature"
        else:
            continue
        files = ", ".join(path.name for path in candidate.files)
        matches.append(f"shipped as {files} ({reason})")

    if matches:
        lines.append(f"verdict: {corner.name} is present")
        lines += ["    " + match for match in matches]
    else:
        lines.append(f"verdict: {corner.name} is absent, no shipped library has its name "
                     f"or its process, voltage and temperature ({conditions_text(corner)})")
    return not matches, "\n".join(lines) + "\n"


# -- Library conventions ------------------------------------------------------

TIME_UNITS        = {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}
CAPACITANCE_UNITS = {"ff": 1e-15, "pf": 1e-12}


@dataclass(frozen=True)
class Conventions:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str
    voltage_unit: str
    current_unit: str
    leakage_power_unit: str
    pulling_resistance_unit: str
    capacitive_load_unit: tuple

    @property
    def time_scale(self):
        match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*([a-z]+)\s*", self.time_unit.lower())
        if match is None or match[2] not in TIME_UNITS:
            raise KitError(f"time_unit {self.time_unit!r} is not a known Liberty time unit")
        return float(match[1]) * TIME_UNITS[match[2]]

    @property
    def capacitance_scale(self):
        value, unit = self.capacitive_load_unit
        if unit.lower() not in CAPACITANCE_UNITS:
            raise KitError(f"capacitive_load_unit {unit!r} is not ff or pf")
        return value * CAPACITANCE_UNITS[unit.lower()]


@functools.lru_cache(maxsize=None)
def _conventions(path):
    header = read_header(path)
    values = {}
    for field in dataclasses.fields(Conventions):
        if field.name == "capacitive_load_unit":
            continue
        if field.type is float:
            values[field.name] = header.number(field.name)
        else:
            values[field.name] = header.attribute(field.name)

    load_units = header.complex_attributes.get("capacitive_load_unit")
    if not load_units or len(load_units[0]) != 2:
        raise KitError(f"{path.name} has no capacitive_load_unit of a value and a unit")
    value, unit = load_units[0]
    try:
        values["capacitive_load_unit"] = (float(value), unit)
    except ValueError:
        raise KitError(f"{path.name} gives capacitive_load_unit value {value!r}, "
                       f"which is not a number") from None

    return Conventions(**values)


def conventions(root=None):
    return _conventions(validation_liberty(root))


# -- Table grids --------------------------------------------------------------

INDEX = re.compile(r"\s*(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)")


@functools.lru_cache(maxsize=None)
def _rise_grids(path):
    cells, grids = set(), {}
    cell, index = None, None

    # Only cell names and index lines are parsed, so no shipped table value enters the project.
    with open(path, errors="replace") as stream:
        for line in stream:
            text = line.lstrip()
            if text.startswith("cell ") or text.startswith("cell("):
                match = CELL_START.match(text)
                if match:
                    cell, index = match[1], None
                    cells.add(cell)
            elif cell is None or cell in grids:
                continue
            elif text.startswith("cell_rise"):
                index = {}
            elif index is not None and text.startswith("index_"):
                match = INDEX.match(text)
                if match is None:
                    raise KitError(f"{path.name} has an index line in {cell} "
                                   f"that cannot be read: {text.strip()}")
                index[match[1]] = tuple(float(value) for value in match[2].split(","))
                if len(index) == 2:
                    grids[cell] = (index["index_1"], index["index_2"])
                    index = None
            elif index is not None and text.startswith(("values", "}")):
                raise KitError(f"the first cell_rise table of {cell} in {path.name} "
                               f"lacks index_1 or index_2")

    return frozenset(cells), grids


def index_grid(cell, root=None):
    path = validation_liberty(root)
    cells, grids = _rise_grids(path)
    if cell not in cells:
        raise KitError(f"cell {cell} is not in {path.name}")
    if cell not in grids:
        raise KitError(f"cell {cell} has no cell_rise table in {path.name}")
    slews, loads = grids[cell]
    return list(slews), list(loads)


# -- Netlists -----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _subcircuits(path, stamp):
    circuits = {}
    name, body, depth = None, [], 0

    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if name is None:
                if keyword == ".subckt" and len(words) > 1:
                    name, body, depth = words[1], [line], 1
                continue

            body.append(line)
            if keyword == ".subckt":
                depth += 1
            elif keyword == ".ends":
                depth -= 1
            if depth == 0:
                if name in circuits:
                    raise KitError(f"subcircuit {name} is defined twice in {path}")
                text = "".join(body)
                circuits[name] = text if text.endswith("\n") else text + "\n"
                name = None

    if name is not None:
        raise KitError(f"subcircuit {name} in {path} has no .ends line")
    return circuits


def subcircuit(cell, root=None, netlist=None):
    path = netlist_path(root) if netlist is None else Path(os.path.abspath(netlist))
    if not path.is_file():
        raise KitError(f"netlist {path} does not exist")

    # Keyed on the modification time because a netlist given by the caller can be rewritten.
    circuits = _subcircuits(path, path.stat().st_mtime_ns)
    if cell not in circuits:
        raise KitError(f"no subcircuit {cell} in {path}")
    return circuits[cell]


def subcircuit_ports(text):
    lines = text.splitlines()
    header = lines[0] if lines else ""
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header += " " + line[1:]

    words = header.split()
    if len(words) < 2 or words[0].lower() != ".subckt":
        raise ValueError("subcircuit text does not begin with a .subckt line")

    ports = []
    for word in words[2:]:
        if word.lower() == "params:" or "=" in word:
            break
        ports.append(word)
    return ports


DEVICE = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(sky130_fd_pr__\S+)\s+.*\bw=(\S+)",
                    re.IGNORECASE)
SPICE_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
                  "p": 1e-12, "f": 1e-15}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$",
                          re.IGNORECASE)


def spice_number(text):
    match = SPICE_NUMBER.match(text)
    if match is None:
        raise KitError(f"device width {text!r} is not a SPICE number")
    return float(match[1]) * SPICE_SUFFIXES.get((match[2] or "").lower(), 1.0)


def transistors(text):
    """(kind, drain, gate, source, width) of every transistor of a
    subcircuit. The kit's netlists set scale to 1u, so widths come out in
    um. Any other device line fails."""
    found = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped[0] in "*.":
            continue
        match = DEVICE.match(stripped)
        if match is None:
            raise KitError(f"netlist line {stripped!r} is not a transistor with a width")
        model = match[4].lower()
        kind = "pfet" if "pfet" in model else "nfet" if "nfet" in model else None
        if kind is None:
            raise KitError(f"device {stripped!r} is neither pfet nor nfet")
        found.append((kind, match[1], match[2], match[3], spice_number(match[5])))
    return found


def stage_depth(text, pin, output, rails):
    """Number of channel-connected stages from an input pin to the output:
    1 where a device gated by the pin sits in a stage that holds the output,
    2 where that stage drives the gates of the output's stage, and so on."""
    devices = transistors(text)
    if not devices:
        raise KitError("subcircuit has no transistors")
    gates, depth, seen = {pin}, 0, {pin}
    while gates:
        depth += 1
        stage = {net for _, drain, gate, source, _ in devices if gate in gates
                 for net in (drain, source) if net not in rails}

        # a device gated elsewhere still joins the stage through its channel,
        # as the A1 device of a stack does for a pin at the rail end
        grown = True
        while grown:
            grown = False
            for _, drain, _, source, _ in devices:
                for near, far in ((drain, source), (source, drain)):
                    if near in stage and far not in rails and far not in stage:
                        stage.add(far)
                        grown = True
        if output in stage:
            return depth
        gates = stage - seen
        seen |= stage
    raise KitError(f"input {pin} reaches no device that drives {output}")


# -- Cell area ----------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def _macro_sizes(path):
    sizes, macro = {}, None
    with open(path, errors="replace") as stream:
        for line in stream:
            words = line.split()
            if not words:
                continue
            if words[0] == "MACRO" and len(words) > 1:
                macro = words[1]
            elif words[0] == "END" and len(words) > 1 and words[1] == macro:
                macro = None
            elif words[0] == "SIZE" and macro is not None and macro not in sizes:
                if len(words) < 4 or words[2] != "BY":
                    raise KitError(f"{path.name} has a SIZE line in {macro} "
                                   f"that cannot be read: {line.strip()}")
                sizes[macro] = (float(words[1]), float(words[3]))
    return sizes


def area(cell, root=None):
    path = lef_path(root)
    sizes = _macro_sizes(path)
    if cell not in sizes:
        raise KitError(f"cell {cell} has no MACRO with a SIZE in {path.name}")
    width, height = sizes[cell]

    # LEF sizes sit on a 0.001 um grid, so the product is rounded to 1e-6 um^2 to drop float noise.
    return round(width * height, 6)


# -- Model files --------------------------------------------------------------

DIRECTIVE = re.compile(r"^[ \t]*\.(?:include|inc|lib|endl)\b.*$", re.IGNORECASE | re.MULTILINE)
ARGUMENT  = re.compile(r"\"([^\"]*)\"|'([^']*)'|(\S+)")


def arguments(line):
    return [next(part for part in match.groups() if part is not None)
            for match in ARGUMENT.finditer(line)]


@functools.lru_cache(maxsize=None)
def directives(path):
    with open(path, errors="replace") as stream:
        text = stream.read()
    return tuple(arguments(match[0]) for match in DIRECTIVE.finditer(text))


def is_definition(words):
    return words[0].lower() == ".lib" and len(words) == 2


def section_directives(path, section):
    body, inside = [], False
    for words in directives(path):
        if not inside:
            inside = is_definition(words) and words[1].lower() == section.lower()
        elif words[0].lower() == ".endl":
            return body
        else:
            body.append(words)

    if inside:
        raise KitError(f"section {section} in {path} has no .endl line")
    raise KitError(f"no section {section} in {path}")


def file_directives(path):
    body, inside = [], False
    for words in directives(path):
        if is_definition(words):
            inside = True
        elif words[0].lower() == ".endl":
            inside = False
        elif not inside:
            body.append(words)
    return body


def included(including, name):
    joined = os.path.join(including.parent, name)
    if not os.path.isfile(joined):
        raise KitError(f"{including} reaches {name}, which does not exist")
    return Path(os.path.normpath(joined))


@functools.lru_cache(maxsize=None)
def _model_files(library, section):
    files, sections = [library], {(library, section.lower())}

    def follow(path, body):
        for words in body:
            keyword = words[0].lower()
            if keyword in (".include", ".inc"):
                if len(words) < 2:
                    raise KitError(f"{path} has an .include without a file")
                target = included(path, words[1])
                if target not in files:
                    files.append(target)
                    follow(target, file_directives(target))
            elif keyword == ".lib" and len(words) >= 3:
                target = included(path, words[1])
                if target not in files:
                    files.append(target)
                if (target, words[2].lower()) not in sections:
                    sections.add((target, words[2].lower()))
                    follow(target, section_directives(target, words[2]))

    follow(library, section_directives(library, section))
    return tuple(files)


def model_files(section, root=None):
    return list(_model_files(model_library(root), section))

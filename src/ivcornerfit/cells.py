# ----------------------------------------------------------------------------
# cells.py    cell descriptions and their timing arcs
# ----------------------------------------------------------------------------

import itertools
import re
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

DEFAULT_PATH = Path(__file__).with_name("cells.toml")

PG_LEVELS = {
    "primary_power":  "supply",
    "backup_power":   "supply",
    "nwell":          "supply",
    "deepnwell":      "supply",
    "primary_ground": "ground",
    "backup_ground":  "ground",
    "pwell":          "ground",
    "deeppwell":      "ground",
}


class CellError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Cell records
# ----------------------------------------------------------------------------

@dataclass
class PgPin:
    name: str
    pg_type: str
    level: str
    related_bias_pin: str | None = None


@dataclass
class Arc:
    related_pin: str
    output_pin: str
    sense: str
    side_state: dict[str, int]
    when: str | None


@dataclass
class Cell:
    name: str
    family: str
    inputs: list[str]
    outputs: list[str]
    function: str
    pg_pins: list[PgPin]
    related_power_pin: str
    related_ground_pin: str
    power_down_function: str | None
    always_on: bool
    arcs: list[Arc]
    is_isolation_cell: bool = False
    isolation_enable_pin: str | None = None
    isolation_data_pin: str | None = None
    footprint: str | None = None


# ----------------------------------------------------------------------------
# Liberty function parser
# ----------------------------------------------------------------------------

# Precedence follows Liberty: inversion, then XOR, then AND, then OR.
# Two operands side by side are an AND, as the format allows.

TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|([!'&*|+^()]))")


def tokenize(text: str) -> list[tuple[str, str]]:
    tokens = []
    position = 0
    end = len(text.rstrip())
    while position < end:
        match = TOKEN.match(text, position)
        if not match:
            column = len(text) - len(text[position:].lstrip())
            raise CellError(f"function {text!r}: unexpected character "
                            f"{text[column]!r} at column {column + 1}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("pin", name))
        elif constant:
            tokens.append(("const", constant))
        else:
            tokens.append(("op", operator))
        position = match.end()
    return tokens


class Parser:
    def __init__(self, text: str, pins: list[str]):
        self.text = text
        self.pins = pins
        self.tokens = tokenize(text)
        self.position = 0

    def fail(self, message: str):
        raise CellError(f"function {self.text!r}: {message}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def parse(self) -> tuple:
        if not self.tokens:
            self.fail("empty")
        tree = self.disjunction()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()[1]!r}")
        return tree

    def disjunction(self):
        tree = self.conjunction()
        while self.peek() in (("op", "|"), ("op", "+")):
            self.take()
            tree = ("or", tree, self.conjunction())
        return tree

    def conjunction(self):
        tree = self.exclusive()
        while True:
            token = self.peek()
            if token in (("op", "&"), ("op", "*")):
                self.take()
            elif token is None or not self.starts_operand(token):
                return tree
            tree = ("and", tree, self.exclusive())

    def exclusive(self):
        tree = self.inversion()
        while self.peek() == ("op", "^"):
            self.take()
            tree = ("xor", tree, self.inversion())
        return tree

    def inversion(self):
        if self.peek() == ("op", "!"):
            self.take()
            return ("not", self.inversion())
        tree = self.operand()
        while self.peek() == ("op", "'"):
            self.take()
            tree = ("not", tree)
        return tree

    @staticmethod
    def starts_operand(token) -> bool:
        return token[0] in ("pin", "const") or token in (("op", "("), ("op", "!"))

    def operand(self):
        token = self.take()
        if token is None:
            self.fail("ends where an operand is expected")
        kind, value = token
        if kind == "pin":
            if value not in self.pins:
                self.fail(f"unknown pin {value!r} (inputs are {', '.join(self.pins)})")
            return ("pin", value)
        if kind == "const":
            return ("const", int(value))
        if value == "(":
            tree = self.disjunction()
            if self.take() != ("op", ")"):
                self.fail("unbalanced parenthesis")
            return tree
        self.fail(f"unexpected {value!r}")


def parse_function(text: str, pins: list[str]) -> tuple:
    return Parser(text, pins).parse()


def evaluate(tree: tuple, state: dict[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        return state[tree[1]]
    if kind == "const":
        return tree[1]
    if kind == "not":
        return 1 - evaluate(tree[1], state)
    left, right = evaluate(tree[1], state), evaluate(tree[2], state)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


# ----------------------------------------------------------------------------
# Arc derivation
# ----------------------------------------------------------------------------

def condition(side_state: dict[str, int]) -> str | None:
    if not side_state:
        return None
    return "&".join(pin if level else f"!{pin}" for pin, level in side_state.items())


# A non-unate input has more than one sensitising side state. Only the first
# in counting order is kept, so the fit for such a cell covers one of them.
def derive_arcs(function: str, inputs: list[str], output: str) -> list[Arc]:
    tree = parse_function(function, inputs)
    arcs = []
    for pin in inputs:
        others = [other for other in inputs if other != pin]
        rises = falls = False
        sensitising = None
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = evaluate(tree, {**side, pin: 0})
            high = evaluate(tree, {**side, pin: 1})
            if low == high:
                continue
            rises |= high > low
            falls |= high < low
            if sensitising is None:
                sensitising = side
        if sensitising is None:
            raise CellError(f"function {function!r}: input {pin} never changes {output}")
        if rises and falls:
            sense = "non_unate"
        elif rises:
            sense = "positive_unate"
        else:
            sense = "negative_unate"
        arcs.append(Arc(pin, output, sense, sensitising, condition(sensitising)))
    return arcs


# ----------------------------------------------------------------------------
# Loader
# ----------------------------------------------------------------------------

def require(table: dict, keys: set[str], optional: set[str], where: str):
    unknown = sorted(set(table) - keys - optional)
    if unknown:
        raise CellError(f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(keys - set(table))
    if missing:
        raise CellError(f"{where}: missing key {', '.join(missing)}")


def load_pg_pins(entries: list, where: str) -> list[PgPin]:
    pins = []
    for entry in entries:
        require(entry, {"name", "pg_type", "level"}, {"related_bias_pin"}, where)
        pin = PgPin(entry["name"], entry["pg_type"], entry["level"], entry.get("related_bias_pin"))
        expected = PG_LEVELS.get(pin.pg_type)
        if expected is None:
            raise CellError(f"{where}: pg pin {pin.name} has unknown pg_type {pin.pg_type!r}")
        if pin.level != expected:
            raise CellError(f"{where}: pg pin {pin.name} is {pin.pg_type}, "
                            f"so its level must be {expected!r}, not {pin.level!r}")
        pins.append(pin)

    names = [pin.name for pin in pins]
    if len(set(names)) != len(names):
        raise CellError(f"{where}: pg pin named twice")
    for pin in pins:
        if pin.related_bias_pin is not None and pin.related_bias_pin not in names:
            raise CellError(f"{where}: pg pin {pin.name} has unknown related_bias_pin "
                            f"{pin.related_bias_pin!r}")
    return pins


def load_family(name: str, family: dict, supply_sets: dict) -> list[Cell]:
    where = f"family {name}"
    require(family, {"footprint", "supplies", "function", "inputs", "outputs", "cells"},
            {"always_on", "isolation"}, where)
    footprint = family["footprint"]
    if not isinstance(footprint, str) or not footprint.strip():
        raise CellError(f"{where}: footprint must name the kit's cell_footprint, "
                        f"found {footprint!r}")
    if family["supplies"] not in supply_sets:
        raise CellError(f"{where}: unknown supply set {family['supplies']!r}")
    supplies = supply_sets[family["supplies"]]
    inputs, outputs = list(family["inputs"]), list(family["outputs"])
    if len(outputs) != 1:
        raise CellError(f"{where}: exactly one output is handled, found {len(outputs)}")
    if len(set(inputs + outputs)) != len(inputs) + len(outputs):
        raise CellError(f"{where}: pin named twice")

    isolation = family.get("isolation")
    if isolation is not None:
        require(isolation, {"enable_pin", "data_pin"}, set(), f"{where} isolation")
        for pin in isolation.values():
            if pin not in inputs:
                raise CellError(f"{where}: isolation pin {pin!r} is not an input")

    arcs = derive_arcs(family["function"], inputs, outputs[0])
    cells = []
    for cell_name in family["cells"]:
        cells.append(Cell(
            name=cell_name,
            family=name,
            inputs=list(inputs),
            outputs=list(outputs),
            function=family["function"],
            pg_pins=[replace(pin) for pin in supplies["pg_pins"]],
            related_power_pin=supplies["related_power_pin"],
            related_ground_pin=supplies["related_ground_pin"],
            power_down_function=supplies.get("power_down_function"),
            always_on=bool(family.get("always_on", False)),
            arcs=[replace(arc, side_state=dict(arc.side_state)) for arc in arcs],
            is_isolation_cell=isolation is not None,
            isolation_enable_pin=isolation["enable_pin"] if isolation else None,
            isolation_data_pin=isolation["data_pin"] if isolation else None,
            footprint=footprint,
        ))
    return cells


def load(path=None) -> dict[str, Cell]:
    path = Path(path) if path is not None else DEFAULT_PATH
    try:
        with open(path, "rb") as handle:
            document = tomllib.load(handle)
    except FileNotFoundError:
        raise FileNotFoundError(f"cell description {path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise CellError(f"{path}: {error}") from None

    require(document, {"supplies", "family"}, set(), str(path))

    # supply sets
    supply_sets = {}
    for name, supplies in document["supplies"].items():
        where = f"{path}: supply set {name}"
        require(supplies, {"related_power_pin", "related_ground_pin", "pg_pins"},
                {"power_down_function"}, where)
        pins = load_pg_pins(supplies["pg_pins"], where)
        names = [pin.name for pin in pins]
        for key in ("related_power_pin", "related_ground_pin"):
            if supplies[key] not in names:
                raise CellError(f"{where}: {key} {supplies[key]!r} is not a pg pin")
        supply_sets[name] = {**supplies, "pg_pins": pins}

    # families
    cells = {}
    for name, family in document["family"].items():
        for cell in load_family(name, family, supply_sets):
            if cell.name in cells:
                raise CellError(f"{path}: cell {cell.name} is described twice")
            cells[cell.name] = cell
    return cells

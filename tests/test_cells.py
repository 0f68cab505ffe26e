# ----------------------------------------------------------------------------
# test_cells.py    cell descriptions and derived arcs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ivcornerfit import cells, kit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench
from ivcornerfit.spice import Cache

CASES = Path(__file__).parent / "cases"
FOOTPRINT = re.compile(r'cell_footprint\s*:\s*"([^"]+)"\s*;\s*$')

INVERTERS = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16",
]
BUFFER    = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
ISOBUFSRC = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
INPUTISO  = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

KAPWR_PINS = [
    ("KAPWR", "backup_power",   "supply", None),
    ("VGND",  "primary_ground", "ground", "VNB"),
    ("VNB",   "pwell",          "ground", None),
    ("VPB",   "nwell",          "supply", None),
    ("VPWR",  "primary_power",  "supply", "VPB"),
]
VPWR_PINS = KAPWR_PINS[1:]

# cell: family, function, inputs, output, always_on, isolation (enable, data),
# and per arc the related pin, sense and side state
SHIPPED = {
    **{name: ("clkinvkapwr", "(!A)", ["A"], "Y", True, None,
              [("A", "negative_unate", {})]) for name in INVERTERS},
    BUFFER:    ("clkbufkapwr", "(A)", ["A"], "X", True, None,
                [("A", "positive_unate", {})]),
    ISOBUFSRC: ("isobufsrc", "(A&!SLEEP)", ["A", "SLEEP"], "X", False, ("SLEEP", "A"),
                [("A", "positive_unate", {"SLEEP": 0}), ("SLEEP", "negative_unate", {"A": 1})]),
    INPUTISO:  ("inputiso1p", "(A|SLEEP)", ["A", "SLEEP"], "X", False, ("SLEEP", "A"),
                [("A", "positive_unate", {"SLEEP": 0}), ("SLEEP", "positive_unate", {"A": 0})]),
}


def senses(function, inputs):
    arcs = cells.derive_arcs(function, inputs, "X")
    return {arc.related_pin: (arc.sense, arc.side_state, arc.when) for arc in arcs}


# ----------------------------------------------------------------------------
# Senses and side states
# ----------------------------------------------------------------------------

def test_inverter_and_buffer():
    assert senses("(!A)", ["A"]) == {"A": ("negative_unate", {}, None)}
    assert senses("(A)", ["A"]) == {"A": ("positive_unate", {}, None)}


def test_isolation_and():
    assert senses("(A&!SLEEP)", ["A", "SLEEP"]) == {
        "A":     ("positive_unate", {"SLEEP": 0}, "!SLEEP"),
        "SLEEP": ("negative_unate", {"A": 1}, "A"),
    }


def test_isolation_or():
    assert senses("(A) | (SLEEP)", ["A", "SLEEP"]) == {
        "A":     ("positive_unate", {"SLEEP": 0}, "!SLEEP"),
        "SLEEP": ("positive_unate", {"A": 0}, "!A"),
    }


def test_xor_is_non_unate():
    result = senses("A^B", ["A", "B"])
    assert [sense for sense, _, _ in result.values()] == ["non_unate", "non_unate"]


def test_alternate_operators_agree():
    assert senses("A*SLEEP'", ["A", "SLEEP"]) == senses("(A&!SLEEP)", ["A", "SLEEP"])
    assert senses("A+SLEEP", ["A", "SLEEP"]) == senses("A|SLEEP", ["A", "SLEEP"])


# ----------------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("function, message", [
    ("(A&!SLEEP", "unbalanced parenthesis"),
    ("A &", "operand"),
    ("A $ SLEEP", r"unexpected character '\$'"),
    ("A & B", "unknown pin 'B'"),
    ("A | 1", "never changes"),
])
def test_bad_function_fails(function, message):
    with pytest.raises(cells.CellError, match=message):
        cells.derive_arcs(function, ["A", "SLEEP"], "X")


def test_garbled_function_in_file_fails():
    with pytest.raises(cells.CellError, match=re.escape("'(A&!)SLEEP': unexpected ')'")):
        cells.load(CASES / "garbled_function.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.toml"):
        cells.load(tmp_path / "absent.toml")


# ----------------------------------------------------------------------------
# Shipped description
# ----------------------------------------------------------------------------

def test_shipped_cells_load_in_order():
    loaded = cells.load()
    assert list(loaded) == list(SHIPPED)

    for name, cell in loaded.items():
        family, function, inputs, output, always_on, isolation, arcs = SHIPPED[name]
        assert (cell.family, cell.function, cell.inputs, cell.outputs) == \
            (family, function, inputs, [output])
        assert cell.always_on == always_on
        assert cell.is_isolation_cell == (isolation is not None)
        assert (cell.isolation_enable_pin, cell.isolation_data_pin) == (isolation or (None, None))
        assert [(arc.related_pin, arc.output_pin, arc.sense, arc.side_state)
                for arc in cell.arcs] == [(pin, output, sense, side) for pin, sense, side in arcs]

        # supplies
        kapwr = family in ("clkinvkapwr", "clkbufkapwr")
        power = "KAPWR" if kapwr else "VPWR"
        assert [(pin.name, pin.pg_type, pin.level, pin.related_bias_pin)
                for pin in cell.pg_pins] == (KAPWR_PINS if kapwr else VPWR_PINS)
        assert (cell.related_power_pin, cell.related_ground_pin) == (power, "VGND")
        assert cell.power_down_function == f"(!{power}+VGND)"


def test_footprints_match_the_kit():
    path = kit.validation_liberty()
    found = {}
    cell = None

    # Only cell heads and cell_footprint lines are parsed, so no shipped table value is read.
    with open(path, errors="replace") as stream:
        for number, line in enumerate(stream, start=1):
            text = line.lstrip()
            if text.startswith(("cell ", "cell(")):
                head = kit.CELL_START.match(text)
                assert head, f"{path.name} line {number}: cell head not read: {text.strip()}"
                cell = head[1]
            elif text.startswith("cell_footprint"):
                footprint = FOOTPRINT.match(text)
                assert footprint, f"{path.name} line {number}: not read: {text.strip()}"
                assert cell is not None, f"{path.name} line {number}: footprint outside a cell"
                found.setdefault(cell, []).append(footprint[1])

    loaded = cells.load()
    assert loaded
    for name, described in loaded.items():
        assert name in found, f"{path.name} gives no cell_footprint for {name}"
        assert found[name] == [described.footprint], name


@pytest.mark.parametrize("line", ["", 'footprint = ""', 'footprint = "  "', "footprint = 2"])
def test_family_without_footprint_fails(tmp_path, line):
    text = cells.DEFAULT_PATH.read_text()
    given = 'footprint = "sky130_fd_sc_hd__isobufsrc"\n'
    assert text.count(given) == 1
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(given, line + "\n" if line else ""))
    with pytest.raises(cells.CellError, match=r"family isobufsrc: .*footprint"):
        cells.load(path)


def test_isolation_family_loads():
    loaded = cells.load(CASES / "isolation_cells.toml")
    cell = loaded["sky130_fd_sc_hd__lpflow_isobufsrc_2"]
    assert cell.is_isolation_cell
    assert (cell.isolation_enable_pin, cell.isolation_data_pin) == ("SLEEP", "A")
    assert [arc.when for arc in cell.arcs] == ["!SLEEP", "A"]


# ----------------------------------------------------------------------------
# Side state in the arc deck
# ----------------------------------------------------------------------------

VSIDE = re.compile(r"^vside\w+ (\w+) 0 (\S+)$", re.M)


@pytest.mark.parametrize("corner", ["tt_025C_1v80", "ss_125C_1v60"])
@pytest.mark.parametrize("cell_name", [ISOBUFSRC, INPUTISO])
def test_arc_deck_holds_side_state(tmp_path, cell_name, corner):
    cell = cells.load()[cell_name]
    corner = Corner.parse(corner)
    expected = {pin: side for pin, _, side in SHIPPED[cell_name][-1]}
    for arc in cell.arcs:
        bench = ArcBench(cell, arc, corner, kit.conventions(), kit.subcircuit(cell_name),
                         tmp_path / "arc", Cache(tmp_path / "cache"), largest_load=0.1)
        text = bench.circuit("")
        held = {pin: float(volts) for pin, volts in VSIDE.findall(text)}
        assert held == {pin: corner.vdd * level for pin, level in expected[arc.related_pin].items()}
        assert re.search(rf"^vin {arc.related_pin} 0 pwl\(", text, re.M)

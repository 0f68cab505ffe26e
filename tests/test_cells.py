# ----------------------------------------------------------------------------
# test_cells.py    cell descriptions and derived arcs
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ivcornerfit import cells

CASES = Path(__file__).parent / "cases"

INVERTERS = [
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16",
]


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

def test_inverters_load_with_five_pg_pins():
    loaded = cells.load()
    assert list(loaded) == INVERTERS

    for cell in loaded.values():
        assert (cell.family, cell.function, cell.inputs, cell.outputs) == \
            ("clkinvkapwr", "(!A)", ["A"], ["Y"])
        assert [(pin.name, pin.pg_type, pin.level, pin.related_bias_pin)
                for pin in cell.pg_pins] == [
            ("KAPWR", "backup_power",   "supply", None),
            ("VGND",  "primary_ground", "ground", "VNB"),
            ("VNB",   "pwell",          "ground", None),
            ("VPB",   "nwell",          "supply", None),
            ("VPWR",  "primary_power",  "supply", "VPB"),
        ]
        assert (cell.related_power_pin, cell.related_ground_pin) == ("KAPWR", "VGND")
        assert cell.power_down_function == "(!KAPWR+VGND)"
        assert cell.always_on
        assert [(arc.related_pin, arc.output_pin, arc.sense) for arc in cell.arcs] == \
            [("A", "Y", "negative_unate")]


def test_isolation_family_loads():
    loaded = cells.load(CASES / "isolation_cells.toml")
    cell = loaded["sky130_fd_sc_hd__lpflow_isobufsrc_2"]
    assert cell.is_isolation_cell
    assert (cell.isolation_enable_pin, cell.isolation_data_pin) == ("SLEEP", "A")
    assert [arc.when for arc in cell.arcs] == ["!SLEEP", "A"]

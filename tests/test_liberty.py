# ----------------------------------------------------------------------------
# test_liberty.py    Liberty writer read back by OpenSTA and Yosys
# ----------------------------------------------------------------------------

import ast
import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ivcornerfit import cells, liberty, secondroute
from ivcornerfit.corner import Corner
from ivcornerfit.kit import Conventions
from ivcornerfit.tables import Table

TESTS = Path(__file__).parent
CASES = TESTS / "cases"
FAULT = TESTS / "faults" / "isobufsrc_2_sleep_sense.patch"
WRITER = TESTS.parent / "src" / "ivcornerfit" / "liberty.py"

INVERTER_1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INVERTER_4 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
BUFFER     = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"
ISOBUFSRC  = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
INPUTISO   = "sky130_fd_sc_hd__lpflow_inputiso1p_1"

CONVENTIONS = Conventions(50, 50, 50, 50, 20, 20, 80, 80, 1.0,
                          "1ns", "1V", "1mA", "1nW", "1kohm", (1.0, "pf"))
NOMINAL = Corner.parse("tt_025C_1v80")
HOT     = Corner.parse("tt_130C_1v80")

SLEWS = [0.01, 0.1, 1.0]
LOADS = [0.001, 0.01, 0.05, 0.2]


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Every entry of every table differs, so a swapped index or table shows up.
def table(offset):
    grid = np.arange(len(SLEWS) * len(LOADS)).reshape(len(SLEWS), len(LOADS))
    return Table(SLEWS, LOADS, 0.02 + 0.013 * grid + offset)


def figures(cell):
    arcs = [liberty.ArcTables(arc, table(0.001), table(0.002), table(0.003), table(0.004))
            for arc in cell.arcs]
    return liberty.CellFigures(
        area=3.7536,
        pin_capacitance={pin: {"capacitance": 0.00302, "rise": 0.00319, "fall": 0.00284}
                         for pin in cell.inputs},
        max_capacitance={pin: 0.19 for pin in cell.outputs},
        max_transition=1.5,
        arcs=arcs,
    )


def write(tmp_path, cell, corner=NOMINAL):
    path = tmp_path / f"{cell.name}.lib"
    liberty.write_cell_library(path, corner, CONVENTIONS, cell, figures(cell), "run test_liberty")
    return path


def timing_groups(text):
    """(related_pin, timing_sense, when, sdf_cond, tables) of every timing group."""
    groups = []
    for _, body in re.findall(r"^( *)timing \(\) \{\n(.*?)^\1\}$", text, re.M | re.S):
        simple = dict(re.findall(r'^ *(\w+) : "([^"]*)";$', body, re.M))
        tables = body[body.index("cell_rise"):]
        groups.append((simple["related_pin"], simple["timing_sense"], simple.get("when"),
                       simple.get("sdf_cond"), tables))
    return groups


def run_sta(tmp_path, commands):
    script = tmp_path / "read.tcl"
    script.write_text("\n".join(commands) + "\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def run_yosys(path):
    result = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "ERROR" not in output, output


@pytest.fixture(scope="module")
def shipped():
    return cells.load()


# ----------------------------------------------------------------------------
# One-cell libraries
# ----------------------------------------------------------------------------

def test_cell_library_reads_alone(tmp_path, shipped):
    path = write(tmp_path, shipped[INVERTER_1])
    library = liberty.cell_library_name(NOMINAL, INVERTER_1)
    output = run_sta(tmp_path, [f"read_liberty {{{path}}}",
                                f"report_lib_cell {library}/{INVERTER_1}"])
    assert "A -> Y" in output
    run_yosys(path)


def test_tables_read_at_grid_point(tmp_path, shipped):
    path = write(tmp_path, shipped[INVERTER_1])
    report = "report_checks -unconstrained -from [get_ports a] -digits 6 -fields slew"
    output = run_sta(tmp_path, [
        f"read_liberty {{{path}}}",
        f"read_verilog {{{CASES / 'clkinvkapwr_1_top.v'}}}",
        "link_design top",
        f"set_input_transition {SLEWS[1]} [get_ports a]",
        f"set_load {LOADS[1]} [get_ports y]",
        f"{report} -rise_to [get_ports y]",
        f"{report} -fall_to [get_ports y]",
    ])

    # slew and delay at the output pin, rise then fall
    found = re.findall(r"^\s*([\d.]+)\s+([\d.]+)\s+[\d.]+ [v^] inverter/Y", output, re.M)
    expected = [table(offset).values[1, 1] for offset in (0.003, 0.001, 0.004, 0.002)]
    assert [float(value) for pair in found for value in pair] == pytest.approx(expected, abs=1e-6)


def test_inverter_is_negative_unate(shipped):
    cell = shipped[INVERTER_1]
    text = liberty.cell_group(cell, figures(cell))
    assert re.findall(r"timing_sense : \"(\w+)\";", text) == ["negative_unate"]
    assert "when :" not in text


def test_extrapolation_noted_only_outside_range(tmp_path, shipped):
    (tmp_path / "hot").mkdir()
    hot = write(tmp_path / "hot", shipped[INVERTER_1], HOT)
    nominal = write(tmp_path, shipped[INVERTER_1], NOMINAL)
    assert "outside -40 to 125 C" in hot.read_text()
    assert "extrapolation" not in nominal.read_text()


# each edge of the range and one degree past it
@pytest.mark.parametrize("name, flagged", [
    ("ss_n40C_1v60", False),
    ("ss_n41C_1v60", True),
    ("ff_125C_1v95", False),
    ("ff_126C_1v95", True),
])
def test_extrapolation_in_header_comment(tmp_path, shipped, name, flagged):
    text = write(tmp_path, shipped[INVERTER_1], Corner.parse(name)).read_text()
    header = text[:text.index("*/")]
    assert (f"Corner {name} temperature" in header) is flagged
    assert ("its tables are an extrapolation" in header) is flagged


def test_conditional_arcs_read_alone(tmp_path):
    cell = cells.load(CASES / "isolation_cells.toml")["sky130_fd_sc_hd__lpflow_isobufsrc_2"]
    path = write(tmp_path, cell)
    text = path.read_text()
    assert text.count("timing () {") == 4
    assert 'when : "!SLEEP";' in text and "sdf_cond : \"SLEEP == 1'b0\";" in text
    library = liberty.cell_library_name(NOMINAL, cell.name)
    output = run_sta(tmp_path, [f"read_liberty {{{path}}}",
                                f"report_lib_cell {library}/{cell.name}"])
    assert "when !SLEEP" in output


# ----------------------------------------------------------------------------
# Conditions and senses of the isolation cells
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell_name, expected", [
    (ISOBUFSRC, [("A",     "positive_unate", "!SLEEP", "SLEEP == 1'b0"),
                 ("SLEEP", "negative_unate", "A",      "A == 1'b1")]),
    (INPUTISO,  [("A",     "positive_unate", "!SLEEP", "SLEEP == 1'b0"),
                 ("SLEEP", "positive_unate", "!A",     "A == 1'b0")]),
])
def test_isolation_arc_conditions(shipped, cell_name, expected):
    cell = shipped[cell_name]
    groups = timing_groups(liberty.cell_group(cell, figures(cell)))

    # each conditional arc follows its unconditioned twin with the same tables
    assert [group[:4] for group in groups] == [
        row for pin, sense, when, sdf in expected
        for row in ((pin, sense, None, None), (pin, sense, when, sdf))]
    for plain, conditional in zip(groups[::2], groups[1::2]):
        assert plain[4] == conditional[4]


def test_senses_follow_function(shipped):
    for cell in shipped.values():
        groups = timing_groups(liberty.cell_group(cell, figures(cell)))
        derived = {arc.related_pin: arc.sense
                   for arc in cells.derive_arcs(cell.function, cell.inputs, cell.outputs[0])}
        assert {(pin, sense) for pin, sense, *_ in groups} == set(derived.items())


# ----------------------------------------------------------------------------
# Pin and power-intent attributes
# ----------------------------------------------------------------------------

def test_every_input_is_not_a_clock(shipped):
    for cell in shipped.values():
        group = liberty.cell_group(cell, figures(cell))
        for pin in cell.inputs:
            assert re.search(r'^ *clock : "false";$', liberty.pin_body(cell, group, pin), re.M)
        assert group.count('clock : "false";') == len(cell.inputs)


def test_power_intent_written(shipped):
    buffer = shipped[BUFFER]
    group = liberty.cell_group(buffer, figures(buffer))
    assert "always_on : true;" in group and "isolation" not in group
    assert re.search(r'pg_pin \("KAPWR"\) \{\s*pg_type : "backup_power";', group)
    assert group.count('related_power_pin : "KAPWR";') == 2

    for name in (ISOBUFSRC, INPUTISO):
        cell = shipped[name]
        group = liberty.cell_group(cell, figures(cell))
        assert "is_isolation_cell : true;" in group and "always_on" not in group
        assert "isolation_cell_enable_pin : true;" in liberty.pin_body(cell, group, "SLEEP")
        assert "isolation_cell_data_pin : true;" in liberty.pin_body(cell, group, "A")


@pytest.mark.parametrize("cell_name", [BUFFER, ISOBUFSRC, INPUTISO])
def test_power_intent_reads_alone(tmp_path, shipped, cell_name):
    path = write(tmp_path, shipped[cell_name])
    library = liberty.cell_library_name(NOMINAL, cell_name)
    run_sta(tmp_path, [f"read_liberty {{{path}}}", f"report_lib_cell {library}/{cell_name}"])
    run_yosys(path)


@pytest.mark.parametrize("cell_name, line", [
    (ISOBUFSRC,  "is_isolation_cell : true;"),
    (ISOBUFSRC,  "isolation_cell_enable_pin : true;"),
    (ISOBUFSRC,  "isolation_cell_data_pin : true;"),
    (INPUTISO,   "isolation_cell_enable_pin : true;"),
    (BUFFER,     "always_on : true;"),
    (INVERTER_1, 'cell_footprint : "sky130_fd_sc_hd__clkinvkapwr";'),
])
def test_missing_power_intent_fails(shipped, cell_name, line):
    cell = shipped[cell_name]
    group = liberty.cell_group(cell, figures(cell))
    damaged = "\n".join(text for text in group.splitlines() if text.strip() != line)
    assert damaged != group
    with pytest.raises(liberty.LibertyError, match=line.split(" ")[0]):
        liberty.check_power_intent(cell, damaged)


def test_isolation_on_unmarked_cell_fails(shipped):
    cell = shipped[BUFFER]
    group = liberty.cell_group(cell, figures(cell))
    damaged = group.replace("\n    always_on : true;",
                            "\n    always_on : true;\n    is_isolation_cell : true;")
    with pytest.raises(liberty.LibertyError, match="carries is_isolation_cell"):
        liberty.check_power_intent(cell, damaged)


def test_footprint_written_after_area(shipped):
    for cell in shipped.values():
        lines = liberty.cell_group(cell, figures(cell)).splitlines()
        assert lines[1].startswith("    area : ")
        assert lines[2] == f'    cell_footprint : "{cell.footprint}";'
        assert sum("cell_footprint" in line for line in lines) == 1


def test_other_footprint_fails(shipped):
    cell = shipped[INVERTER_1]
    group = liberty.cell_group(cell, figures(cell))
    damaged = group.replace('"sky130_fd_sc_hd__clkinvkapwr"', '"sky130_fd_sc_hd__clkbufkapwr"')
    assert damaged != group
    with pytest.raises(liberty.LibertyError, match="cell_footprint sky130_fd_sc_hd__clkbufkapwr"):
        liberty.check_power_intent(cell, damaged)


@pytest.mark.parametrize("footprint", [None, "", " "])
def test_cell_without_footprint_is_refused(tmp_path, shipped, footprint):
    cell = replace(shipped[BUFFER], footprint=footprint)
    with pytest.raises(liberty.LibertyError, match=f"{BUFFER}: no cell_footprint"):
        liberty.cell_group(cell, figures(cell))
    with pytest.raises(liberty.LibertyError, match=BUFFER):
        write(tmp_path, cell)
    assert not (tmp_path / f"{BUFFER}.lib").exists()


def test_isolation_cell_without_data_pin_fails(shipped):
    cell = replace(shipped[ISOBUFSRC], isolation_data_pin=None)
    with pytest.raises(liberty.LibertyError, match="no pin is named for isolation_cell_data_pin"):
        liberty.cell_group(cell, figures(cell))


# ----------------------------------------------------------------------------
# Pin capacitance
# ----------------------------------------------------------------------------

# Every pin and edge gets its own figure, so a swapped edge or pin shows up.
def test_pin_capacitance_written_per_edge(tmp_path, shipped):
    cell = shipped[ISOBUFSRC]
    given = {pin: {"capacitance": 0.004 + 0.001 * index, "rise": 0.0039 + 0.001 * index,
                   "fall": 0.0035 + 0.001 * index}
             for index, pin in enumerate(cell.inputs)}
    path = tmp_path / f"{cell.name}.lib"
    liberty.write_cell_library(path, NOMINAL, CONVENTIONS, cell,
                               replace(figures(cell), pin_capacitance=given), "run test_liberty")
    for pin in cell.inputs:
        assert secondroute.written_capacitance(path, cell.name, pin) == pytest.approx(given[pin])


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def test_sleep_sense_fault_patch(patched_copy, shipped):
    # Patch a copy and never import it, since it would stand in for the product's
    # writer for the rest of the session. Only its timing_sense is run, lifted
    # from the parsed file.
    copy = patched_copy(FAULT, WRITER)
    patched = copy.read_text()
    compile(patched, str(copy), "exec")

    # only isobufsrc_2's SLEEP arc changes sense under the patched timing_sense
    tree = ast.parse(patched)
    function = next(node for node in tree.body
                    if isinstance(node, ast.FunctionDef) and node.name == "timing_sense")
    namespace = {"cells": cells}
    exec(compile(ast.Module([function], []), str(copy), "exec"), namespace)
    changed = {(cell.name, arc.related_pin) for cell in shipped.values() for arc in cell.arcs
               if namespace["timing_sense"](arc) != arc.sense}
    assert changed == {(ISOBUFSRC, "SLEEP")}

    # the product writes the sense that the patch spoils
    cell = shipped[ISOBUFSRC]
    groups = timing_groups(liberty.cell_group(cell, figures(cell)))
    assert [sense for pin, sense, *_ in groups if pin == "SLEEP"] == ["negative_unate"] * 2


# ----------------------------------------------------------------------------
# Merge
# ----------------------------------------------------------------------------

def test_merged_library_reads(tmp_path, shipped):
    paths = [write(tmp_path, shipped[name]) for name in (INVERTER_1, INVERTER_4)]
    merged = tmp_path / "merged.lib"
    liberty.merge(paths, NOMINAL, CONVENTIONS, merged, "run test_liberty merge")

    text = merged.read_text()
    assert text.count("library (") == 1
    groups = [liberty.cell_group(shipped[name], figures(shipped[name]))
              for name in (INVERTER_1, INVERTER_4)]
    assert text == liberty.library_text(liberty.library_name(NOMINAL), NOMINAL, CONVENTIONS,
                                        groups, "run test_liberty merge")

    library = liberty.library_name(NOMINAL)
    run_sta(tmp_path, [f"read_liberty {{{merged}}}",
                       f"report_lib_cell {library}/{INVERTER_1}",
                       f"report_lib_cell {library}/{INVERTER_4}"])
    run_yosys(merged)


@pytest.mark.parametrize("case, message", [
    ("no_cell_group.lib", "holds no cell group"),
    ("unbalanced.lib", "braces do not balance"),
])
def test_merge_refuses_garbled_file(tmp_path, case, message):
    with pytest.raises(liberty.LibertyError, match=message):
        liberty.merge([CASES / case], NOMINAL, CONVENTIONS, tmp_path / "merged.lib", "run")
    assert not (tmp_path / "merged.lib").exists()


def test_merge_refuses_other_corner(tmp_path, shipped):
    path = write(tmp_path, shipped[INVERTER_1], HOT)
    with pytest.raises(liberty.LibertyError, match="expected"):
        liberty.merge([path], NOMINAL, CONVENTIONS, tmp_path / "merged.lib", "run")

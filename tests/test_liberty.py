# ----------------------------------------------------------------------------
# test_liberty.py    Liberty writer read back by OpenSTA and Yosys
# ----------------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ivcornerfit import cells, liberty
from ivcornerfit.corner import Corner
from ivcornerfit.kit import Conventions
from ivcornerfit.tables import Table

CASES = Path(__file__).parent / "cases"

INVERTER_1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INVERTER_4 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"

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
        pin_capacitance={pin: (0.00319, 0.00284) for pin in cell.inputs},
        max_capacitance={pin: 0.19 for pin in cell.outputs},
        max_transition=1.5,
        arcs=arcs,
    )


def write(tmp_path, cell, corner=NOMINAL):
    path = tmp_path / f"{cell.name}.lib"
    liberty.write_cell_library(path, corner, CONVENTIONS, cell, figures(cell), "run test_liberty")
    return path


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
def inverters():
    return cells.load()


# ----------------------------------------------------------------------------
# One-cell libraries
# ----------------------------------------------------------------------------

def test_cell_library_reads_alone(tmp_path, inverters):
    path = write(tmp_path, inverters[INVERTER_1])
    library = liberty.cell_library_name(NOMINAL, INVERTER_1)
    output = run_sta(tmp_path, [f"read_liberty {{{path}}}",
                                f"report_lib_cell {library}/{INVERTER_1}"])
    assert "A -> Y" in output
    run_yosys(path)


def test_tables_read_at_grid_point(tmp_path, inverters):
    path = write(tmp_path, inverters[INVERTER_1])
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


def test_inverter_is_negative_unate(inverters):
    cell = inverters[INVERTER_1]
    text = liberty.cell_group(cell, figures(cell))
    assert re.findall(r"timing_sense : \"(\w+)\";", text) == ["negative_unate"]
    assert "when :" not in text


def test_extrapolation_noted_only_outside_range(tmp_path, inverters):
    (tmp_path / "hot").mkdir()
    hot = write(tmp_path / "hot", inverters[INVERTER_1], HOT)
    nominal = write(tmp_path, inverters[INVERTER_1], NOMINAL)
    assert "outside -40 to 125 C" in hot.read_text()
    assert "extrapolation" not in nominal.read_text()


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
# Merge
# ----------------------------------------------------------------------------

def test_merged_library_reads(tmp_path, inverters):
    paths = [write(tmp_path, inverters[name]) for name in (INVERTER_1, INVERTER_4)]
    merged = tmp_path / "merged.lib"
    liberty.merge(paths, NOMINAL, CONVENTIONS, merged, "run test_liberty merge")

    text = merged.read_text()
    assert text.count("library (") == 1
    groups = [liberty.cell_group(inverters[name], figures(inverters[name]))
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


def test_merge_refuses_other_corner(tmp_path, inverters):
    path = write(tmp_path, inverters[INVERTER_1], HOT)
    with pytest.raises(liberty.LibertyError, match="expected"):
        liberty.merge([path], NOMINAL, CONVENTIONS, tmp_path / "merged.lib", "run")

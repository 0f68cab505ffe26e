# ----------------------------------------------------------------------------
# test_secondroute.py    theta and enable-pin capacitance against a second route
# ----------------------------------------------------------------------------

import argparse
import dataclasses
import hashlib
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

import recorded
from ivcornerfit import cells, cli, flow, holdout, kit, liberty, pendingcheck, secondroute
from ivcornerfit.corner import Corner
from ivcornerfit.decks import DriveBench
from ivcornerfit.secondroute import (CAPACITANCE_GAP, CAPACITANCE_TOLERANCE, THETA_TOLERANCE,
                                     SecondRouteError)
from ivcornerfit.spice import Cache, SpiceError, read_measures
from ivcornerfit.tables import Table

TESTS = Path(__file__).parent
FAULT = TESTS / "faults" / "capacitance_swap.patch"
WRITER = TESTS.parent / "src" / "ivcornerfit" / "liberty.py"

# figures of the tt build with tables cut near the step-input corner
WRITTEN = "tt_025C_1v80_written.json"
CORNER = recorded.shared(WRITTEN)["corner"]
PREFIX = "sky130_fd_sc_hd__lpflow_"
REFERENCE = PREFIX + "clkinvkapwr_1"
INVERTER_4 = PREFIX + "clkinvkapwr_4"
INVERTER_16 = PREFIX + "clkinvkapwr_16"
BUFFER_8 = PREFIX + "clkbufkapwr_8"
ISOBUF = PREFIX + "isobufsrc_2"
INPUTISO = PREFIX + "inputiso1p_1"
INVERTERS = [REFERENCE, INVERTER_4, INVERTER_16]
EDGES = ("rise", "fall")


def written_case():
    return recorded.load(WRITTEN)


@pytest.fixture(scope="module")
def table():
    return cells.load()


@pytest.fixture(scope="module")
def subcircuits(table):
    return {cell: kit.subcircuit(cell) for cell in table}


# load slopes of clkinvkapwr_1's written tables at tt, fastest slew (ns/pF),
# and its DC drive currents there (A)
REFERENCE_SLOPES = {"rise": 4.360, "fall": 5.136}
REFERENCE_CURRENTS = {"rise": 2.25313e-4, "fall": -1.85374e-4}
RISING_G = 0.844
LOADS = [0.05, 0.1, 0.2]


def stage(theta, g=1.0):
    return {"tau_ns": 0.01268, "g": g, "theta": theta, "c_g_pf": 0.002448}


def fit_record(cell, rise, fall, table):
    """Every arc of the cell fitted with the thetas given, at the
    reference's tau_P, C_G and rising g, so its load-slope ratio is theta."""
    return {"arcs": [{"related_pin": arc.related_pin,
                      "stages": {"rise": stage(rise, RISING_G), "fall": stage(fall)}}
                     for arc in table[cell].arcs]}


def step_table(slope, slew=0.01):
    """A table whose fastest row has the load slope given and whose next row
    is steeper, so a slope read from the wrong row shows."""
    return Table([slew, 0.1], LOADS, [[0.02 + slope * load for load in LOADS],
                                      [0.03 + 1.3 * slope * load for load in LOADS]])


def arc_tables(rise, fall):
    return {"rise": step_table(REFERENCE_SLOPES["rise"] / rise),
            "fall": step_table(REFERENCE_SLOPES["fall"] / fall)}


def drive(edge, ratio):
    return {"edge": edge, "current_a": ratio * REFERENCE_CURRENTS[edge]}


def theta_case(cell, ratios, table, fit=None, step=None):
    """Fits, tables and DC results of the reference and one cell whose
    current ratio is given per edge. The fit's load-slope ratio and theta at
    a step default to the current ratio."""
    fit, step = fit or ratios, step or ratios
    fits = {REFERENCE: fit_record(REFERENCE, 1, 1, table), cell: fit_record(cell, *fit, table)}
    tables = {REFERENCE: {"A": arc_tables(1, 1)},
              cell: {arc.related_pin: arc_tables(*step) for arc in table[cell].arcs}}
    drives = {(REFERENCE, "A", edge): drive(edge, 1) for edge in EDGES}
    for arc in table[cell].arcs:
        for edge, ratio in zip(EDGES, ratios):
            drives[(cell, arc.related_pin, edge)] = drive(edge, ratio)
    return fits, tables, drives


def judge(cell, ratios, subcircuits, table, fit=None, step=None):
    fits, tables, drives = theta_case(cell, ratios, table, fit, step)
    return secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


def width_ratios(cell, subcircuits, table):
    stage = secondroute.stage_of(cell, subcircuits, table)
    reference = secondroute.stage_of(REFERENCE, subcircuits, table)
    return stage["pfet"] / reference["pfet"], stage["nfet"] / reference["nfet"]


# ----------------------------------------------------------------------------
# Output stage of the kit's netlists
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("cell, gates, pfet, nfet", [
    (REFERENCE,   ["A"],                  1.68, 0.42),
    (INVERTER_4,  ["A"],                  6.0,  1.68),
    (INVERTER_16, ["A"],                  24.0, 6.72),
    (BUFFER_8,    ["a_110_47#"],          8.0,  3.36),
    (ISOBUF,      ["SLEEP", "a_251_21#"], 2.0,  2.6),
    (INPUTISO,    ["a_68_297#"],          1.0,  0.65),
])
def test_output_stage_widths(cell, gates, pfet, nfet, subcircuits, table):
    stage = secondroute.stage_of(cell, subcircuits, table)
    assert stage["gates"] == gates
    assert stage["pfet"] == pytest.approx(pfet)
    assert stage["nfet"] == pytest.approx(nfet)


def test_buffer_ratios(subcircuits, table):
    assert width_ratios(BUFFER_8, subcircuits, table) == pytest.approx((8.0 / 1.68, 8.0))


def test_nor_output_stage_has_no_width_ratio_and_says_why(subcircuits, table):
    rows = judge(ISOBUF, (0.558, 3.195), subcircuits, table)
    assert [(row["pin"], row["edge"]) for row in rows] == [
        ("A", "rise"), ("A", "fall"), ("SLEEP", "rise"), ("SLEEP", "fall")]
    assert all(row["passed"] and row["width_ratio"] is None for row in rows)
    assert rows[0]["gates"] == ["SLEEP", "a_251_21#"]


def test_spice_numbers():
    assert kit.spice_number("840000u") == pytest.approx(0.84)
    assert kit.spice_number("1e+06u") == pytest.approx(1.0)
    assert kit.spice_number("0.42") == pytest.approx(0.42)
    with pytest.raises(kit.KitError):
        kit.spice_number("wide")


@pytest.mark.parametrize("line", [
    "X7 X a_110_47# KAPWR VPB sky130_fd_pr__pfet_01v8_hvt l=150000u",
    "X7 X a_110_47# KAPWR VPB sky130_fd_pr__pfet_01v8_hvt w=wide l=150000u",
    "X7 X a_110_47# KAPWR VPB sky130_fd_pr__res_generic_po w=1e+06u l=150000u",
    "+ w=1e+06u",
])
def test_unreadable_netlist_line_fails(line, subcircuits, table):
    garbled = subcircuits[BUFFER_8].replace(".ends", line + "\n.ends")
    with pytest.raises(SecondRouteError):
        judge(BUFFER_8, (4.76, 8.0), {**subcircuits, BUFFER_8: garbled}, table)


# ----------------------------------------------------------------------------
# Theta against the drive current
# ----------------------------------------------------------------------------

def test_current_ratio_against_a_hand_ratio(subcircuits, table):
    # inputiso1p_1 and clkinvkapwr_1 at tt: 296.153 uA / 185.374 uA pulling
    # down, 133.7345 uA / 225.313 uA pulling up
    case = written_case()
    drives = case["drives"]
    assert drives[INPUTISO]["A"]["fall"]["current_a"] == -2.96153e-4
    assert drives[REFERENCE]["A"]["fall"]["current_a"] == -1.85374e-4
    assert drives[INPUTISO]["A"]["rise"]["current_a"] == 1.337345e-4
    assert drives[REFERENCE]["A"]["rise"]["current_a"] == 2.25313e-4
    recorded = {(name, pin, edge): drives[name][pin][edge]
                for name in (REFERENCE, INPUTISO) for pin in drives[name] for edge in EDGES}
    fits = {name: case["cells"][name] for name in (REFERENCE, INPUTISO)}
    tables = {REFERENCE: {"A": arc_tables(1, 1)},
              INPUTISO: {pin: arc_tables(0.594, 1.598) for pin in ("A", "SLEEP")}}
    rows = secondroute.theta_rows(fits, tables, recorded, subcircuits, REFERENCE, table)
    ratios = {(row["pin"], row["edge"]): row["current_ratio"] for row in rows}
    assert ratios[("A", "fall")] == pytest.approx(1.59760, abs=5e-5)
    assert ratios[("A", "rise")] == pytest.approx(0.59355, abs=5e-5)


@pytest.mark.parametrize("cell", [INVERTER_4, BUFFER_8, ISOBUF, INPUTISO])
@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_route_tolerance_edges(cell, share, passed, subcircuits, table):
    assert THETA_TOLERANCE == 0.05
    ratios = {"rise": 3.0, "fall": 4.0}
    for edge in EDGES:
        fit = dict(ratios)
        fit[edge] *= 1 + share
        rows = judge(cell, (ratios["rise"], ratios["fall"]), subcircuits, table,
                     fit=(fit["rise"], fit["fall"]))
        assert {row["edge"]: row["passed"] for row in rows if row["pin"] == "A"} == \
            {other: passed if other == edge else True for other in EDGES}
        row = next(row for row in rows if row["edge"] == edge)
        assert row["error"] == pytest.approx(share)
        assert row["fit_ratio"] == pytest.approx(fit[edge])
        assert row["current_ratio"] == pytest.approx(ratios[edge])


def test_theta_at_a_step_and_width_ratio_stand_beside(subcircuits, table):
    rows = judge(INPUTISO, (0.601, 1.733), subcircuits, table, fit=(0.601, 1.733),
                 step=(0.602, 1.755))
    row = next(row for row in rows if row["pin"] == "A" and row["edge"] == "fall")
    assert row["passed"]
    assert row["theta"] == pytest.approx(1.755)
    assert row["width_ratio"] == pytest.approx(0.65 / 0.42)
    assert row["width_error"] == pytest.approx(0.134, abs=5e-4)
    assert row["step_error"] == pytest.approx(1.755 / 1.733 - 1)


@pytest.mark.parametrize("cell", [INVERTER_4, BUFFER_8, INPUTISO])
def test_factor_of_two_fails(cell, subcircuits, table):
    ratios = (3.5, 4.0)
    for fit in ((7.0, 4.0), (3.5, 2.0), (1.75, 4.0), (3.5, 8.0)):
        rows = [row for row in judge(cell, ratios, subcircuits, table, fit=fit)
                if row["pin"] == "A"]
        assert [row["passed"] for row in rows].count(False) == 1, fit


def test_swapped_fit_edges_fail(subcircuits, table):
    # clkinvkapwr_4's edges at tt differ by 12 %, clkbufkapwr_8's by 68 %
    for cell, ratios in ((INVERTER_4, (3.561, 4.000)), (BUFFER_8, (4.748, 8.000))):
        rows = judge(cell, ratios, subcircuits, table, fit=ratios[::-1])
        assert not any(row["passed"] for row in rows), rows


@pytest.mark.parametrize("swap", ["label", "sign", "reference"])
def test_pull_up_current_taken_for_a_falling_output_fails(swap, subcircuits, table):
    fits, tables, drives = theta_case(INVERTER_4, (3.561, 4.0), table)
    if swap == "label":
        drives[(INVERTER_4, "A", "fall")] = drives[(INVERTER_4, "A", "rise")]
        message = "of the 'rise' edge"
    elif swap == "sign":
        drives[(INVERTER_4, "A", "fall")] = {"edge": "fall",
                                             "current_a": drives[(INVERTER_4, "A", "rise")]
                                             ["current_a"]}
        message = "flows the way of the other edge"
    else:
        drives[(REFERENCE, "A", "fall")] = {"edge": "fall", "current_a": 2.25313e-4}
        message = "flows the way of the other edge"
    with pytest.raises(SecondRouteError, match=message):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


@pytest.mark.parametrize("record", [
    None, {}, {"edge": "fall"}, {"edge": "fall", "current_a": "-7.4e-4"},
    {"edge": "fall", "current_a": float("nan")}, {"edge": "fall", "current_a": 0.0},
    {"edge": "fall", "current_a": True}, {"current_a": -7.4e-4},
])
def test_garbled_dc_result_fails(record, subcircuits, table):
    fits, tables, drives = theta_case(INVERTER_4, (3.561, 4.0), table)
    drives[(INVERTER_4, "A", "fall")] = record
    with pytest.raises(SecondRouteError):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


@pytest.mark.parametrize("key", [(INVERTER_4, "A", "fall"), (REFERENCE, "A", "rise")])
def test_missing_dc_result_fails(key, subcircuits, table):
    fits, tables, drives = theta_case(INVERTER_4, (3.561, 4.0), table)
    del drives[key]
    with pytest.raises(SecondRouteError, match="no DC result of " + " ".join(key)):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


@pytest.mark.parametrize("lines", [
    ["hold_voltage = 1.8", "input_voltage = 1.8"],
    ["hold_current = garbled", "hold_voltage = 1.8", "input_voltage = 1.8"],
    ["hold_current = nan", "hold_voltage = 1.8", "input_voltage = 1.8"],
])
def test_missing_or_garbled_dc_measure_fails(lines):
    with pytest.raises(SpiceError, match="hold_current"):
        read_measures(lines, DriveBench.EXPECTED, "drive")


@pytest.mark.parametrize("cell, pin, edge, input_level, hold_level", [
    (REFERENCE, "A",     "fall", 1.8, 1.8),
    (REFERENCE, "A",     "rise", 0.0, 0.0),
    (BUFFER_8,  "A",     "fall", 0.0, 1.8),
    (ISOBUF,    "SLEEP", "fall", 1.8, 1.8),
    (INPUTISO,  "SLEEP", "rise", 1.8, 0.0),
])
def test_drive_deck_holds_the_output_at_its_starting_rail(cell, pin, edge, input_level,
                                                          hold_level, tmp_path, table):
    arc = next(arc for arc in table[cell].arcs if arc.related_pin == pin)
    bench = DriveBench(table[cell], arc, Corner.parse(CORNER), kit.conventions(),
                       kit.subcircuit(cell), tmp_path, None)
    deck = bench.point_deck(edge)
    assert f"vrelated {pin} 0 0\n" in deck and f"vhold {arc.output_pin} 0 0\n" in deck
    assert f"alter vrelated dc = {input_level:g}\n" in deck
    assert f"alter vhold dc = {hold_level:g}\n" in deck
    for side, level in arc.side_state.items():
        assert f"vside{side.lower()} {side} 0 {1.8 * level:g}" in deck
    for pg_pin in table[cell].pg_pins:
        assert f"v{pg_pin.name.lower()} {pg_pin.name} 0 " in deck


def test_drive_run_gives_the_recorded_current(tmp_path, table):
    arc = table[INVERTER_4].arcs[0]
    bench = DriveBench(table[INVERTER_4], arc, Corner.parse(CORNER), kit.conventions(),
                       kit.subcircuit(INVERTER_4), tmp_path / "drive", Cache(tmp_path / "cache"))
    try:
        records = bench.measure()
    finally:
        bench.close()
    for edge in EDGES:
        assert records[edge]["edge"] == edge
        assert records[edge]["current_a"] == pytest.approx(
            written_case()["drives"][INVERTER_4]["A"][edge]["current_a"], rel=1e-4)
    assert bench.simulated == 2 and bench.session is None
    assert DriveBench(table[INVERTER_4], arc, Corner.parse(CORNER), kit.conventions(),
                      kit.subcircuit(INVERTER_4), tmp_path / "again",
                      Cache(tmp_path / "cache")).measure() == records


def test_drive_edge_that_is_neither_rise_nor_fall_fails(tmp_path, table):
    bench = DriveBench(table[INVERTER_4], table[INVERTER_4].arcs[0], Corner.parse(CORNER),
                       kit.conventions(), kit.subcircuit(INVERTER_4), tmp_path, None)
    with pytest.raises(SpiceError, match="neither rise nor fall"):
        bench.point_deck("up")


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_theta_at_a_step_tolerance_edges(share, passed, subcircuits, table):
    ratios = (3.561, 4.0)
    rows = judge(INVERTER_4, ratios, subcircuits, table,
                 step=(ratios[0], ratios[1] * (1 + share)))
    rise, fall = rows
    assert rise["step_passed"] and fall["step_passed"] == passed
    assert fall["step_error"] == pytest.approx(share)
    assert rise["passed"] and fall["passed"]


# listed misses: a failing row that signoff/pending names, at its own corner only
MISS_ROWS = [{"cell": INPUTISO, "pin": "A", "edge": "fall", "passed": False, "error": -0.080,
              "step_passed": True},
             {"cell": INPUTISO, "pin": "A", "edge": "rise", "passed": True, "error": -0.020,
              "step_passed": True}]
MISS_KEY = f"project:theta:{INPUTISO}/ss_125C_1v60/A/fall"
MISS_REASON = "fit ratio 1.594 against 1.733 (-8.0 %, limit 5 %)"


@pytest.mark.parametrize("pending, unlisted, stale", [
    ([(MISS_KEY, MISS_REASON)], [], []),
    ([], [MISS_KEY], []),
    ([(MISS_KEY.replace("ss_125C_1v60", "tt_025C_1v80"), MISS_REASON)], [MISS_KEY], []),
    ([(MISS_KEY, MISS_REASON), (MISS_KEY.replace("fall", "rise"), "(-2.0 %, limit 5 %)")],
     [], [MISS_KEY.replace("fall", "rise")]),
])
def test_theta_listed_misses(pending, unlisted, stale):
    assert secondroute.theta_misses(MISS_ROWS, "ss_125C_1v60", pending) == (unlisted, stale, [])


def test_theta_listed_row_that_passes_is_stale():
    rows = [{**row, "passed": True} for row in MISS_ROWS]
    assert secondroute.theta_misses(rows, "ss_125C_1v60", [(MISS_KEY, MISS_REASON)]) == \
        ([], [MISS_KEY], [])


@pytest.mark.parametrize("error, moved", [(-0.0899, False), (-0.0901, True),
                                          (-0.0701, False), (-0.0699, True), (-0.16, True)])
def test_listed_miss_that_moves_past_a_point_fails(error, moved):
    rows = [{**MISS_ROWS[0], "error": error}, MISS_ROWS[1]]
    assert secondroute.theta_misses(rows, "ss_125C_1v60", [(MISS_KEY, MISS_REASON)]) == \
        ([], [], [MISS_KEY] if moved else [])


def test_listed_miss_of_theta_at_a_step_still_fails():
    rows = [{**MISS_ROWS[0], "step_passed": False}, MISS_ROWS[1]]
    assert secondroute.theta_misses(rows, "ss_125C_1v60", [(MISS_KEY, MISS_REASON)]) == \
        ([MISS_KEY], [], [])


@pytest.mark.parametrize("reason", ["slow internal node", "(-8.0 %)",
                                    "(-8.0 %, limit 5 %) and (-7.0 %, limit 5 %)"])
def test_listed_miss_without_its_recorded_error_fails(reason):
    with pytest.raises(SecondRouteError, match="records no single error"):
        secondroute.theta_misses(MISS_ROWS, "ss_125C_1v60", [(MISS_KEY, reason)])


def test_theta_garbled_pending_list_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{MISS_KEY}\n")
    with pytest.raises(pendingcheck.PendingError, match="KEY and a reason"):
        pendingcheck.read_rows(pending)
    with pytest.raises(pendingcheck.PendingError, match="no pending list"):
        pendingcheck.read_rows(tmp_path / "absent")


def test_theta_needs_matching_fastest_slews(subcircuits, table):
    fits, tables, drives = theta_case(INVERTER_4, (3.561, 4.0), table)
    tables[INVERTER_4]["A"]["fall"] = step_table(REFERENCE_SLOPES["fall"] / 4.0, slew=0.02)
    with pytest.raises(SecondRouteError, match="fastest slew"):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


@pytest.mark.parametrize("slope", [0.0, -1.0])
def test_theta_of_a_flat_or_falling_table_fails(slope, subcircuits, table):
    fits, tables, drives = theta_case(INVERTER_4, (3.561, 4.0), table)
    tables[INVERTER_4]["A"]["rise"] = Table([0.01, 0.1], LOADS,
                                            [[0.3 + slope * load for load in LOADS]] * 2)
    with pytest.raises(SecondRouteError, match="not positive"):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


@pytest.mark.parametrize("garble", [
    lambda fit: {},
    lambda fit: {"arcs": []},
    lambda fit: {"arcs": fit["arcs"] * 2},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage(4.76)}}]},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage("4.76"),
                                                          "fall": stage(8.0)}}]},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage(float("nan")),
                                                          "fall": stage(8.0)}}]},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage(4.76),
                                                          "fall": stage(-8.0)}}]},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage(True),
                                                          "fall": stage(8.0)}}]},
    lambda fit: {"arcs": [{"related_pin": "A", "stages": {"rise": stage(4.76, g=0.0),
                                                          "fall": stage(8.0)}}]},
])
def test_theta_garbled_fit_fails(garble, subcircuits, table):
    fits, tables, drives = theta_case(BUFFER_8, (4.76, 8.0), table)
    fits[BUFFER_8] = garble(fits[BUFFER_8])
    with pytest.raises(SecondRouteError):
        secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)


def test_theta_missing_input_fails(subcircuits, table):
    fits, tables, drives = theta_case(BUFFER_8, (4.76, 8.0), table)

    def rows(fits=fits, tables=tables, subcircuits=subcircuits):
        return secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)

    with pytest.raises(SecondRouteError, match="no written tables of the reference"):
        rows(tables={BUFFER_8: tables[BUFFER_8]})
    with pytest.raises(SecondRouteError, match="no written tables of"):
        rows(tables={REFERENCE: tables[REFERENCE]})
    with pytest.raises(SecondRouteError, match="no fit of the reference"):
        rows(fits={BUFFER_8: fits[BUFFER_8]})
    with pytest.raises(SecondRouteError, match="no subcircuit"):
        rows(subcircuits={REFERENCE: subcircuits[REFERENCE]})
    with pytest.raises(SecondRouteError, match="no cell besides"):
        rows(fits={REFERENCE: fits[REFERENCE]})
    with pytest.raises(SecondRouteError, match="not in the cell table"):
        rows(fits={**fits, "sky130_fd_sc_hd__inv_1": fits[BUFFER_8]},
             subcircuits={**subcircuits, "sky130_fd_sc_hd__inv_1": kit.subcircuit(
                 "sky130_fd_sc_hd__inv_1")})
    with pytest.raises(SecondRouteError, match="no pfet or no nfet"):
        rows(subcircuits={**subcircuits, BUFFER_8: "* empty\n"})


# ----------------------------------------------------------------------------
# Written Liberty
# ----------------------------------------------------------------------------

def case_figures(name, table, writer=liberty):
    """The recorded figure set of one cell, for the writer module given."""
    data = written_case()["cells"][name]
    arcs = [writer.ArcTables(arc=arc, **{kind: Table(**record)
                                          for kind, record in arc_data["tables"].items()})
            for arc, arc_data in zip(table[name].arcs, data["arcs"])]
    return writer.CellFigures(area=data["area_um2"], pin_capacitance=data["pin_capacitance_pf"],
                              max_capacitance=data["max_capacitance_pf"],
                              max_transition=data["max_transition_ns"], arcs=arcs)


def write_case(path, name, table, writer=liberty):
    writer.write_cell_library(path, Corner.parse(CORNER), kit.conventions(), table[name],
                              case_figures(name, table, writer), "run test_secondroute")
    return path


@pytest.fixture
def isobuf_library(tmp_path, table):
    return write_case(tmp_path / f"{ISOBUF}.lib", ISOBUF, table)


@pytest.mark.parametrize("name", list(recorded.shared(WRITTEN)["cells"]))
def test_written_tables_read_back(name, tmp_path, table):
    path = write_case(tmp_path / f"{name}.lib", name, table)
    tables = secondroute.written_tables(path, table[name])
    arcs = written_case()["cells"][name]["arcs"]
    assert list(tables) == [arc["related_pin"] for arc in arcs]
    for arc in arcs:
        for edge, kind in (("rise", "cell_rise"), ("fall", "cell_fall")):
            for axis in ("index_1", "index_2", "values"):
                assert np.allclose(getattr(tables[arc["related_pin"]][edge], axis),
                                   arc["tables"][kind][axis], rtol=0, atol=1e-10)


def test_conditional_copy_is_not_read(isobuf_library, table):
    original = secondroute.written_tables(isobuf_library, table[ISOBUF])
    text = isobuf_library.read_text()
    head, tail = text.split('when : "!SLEEP";', 1)
    first = re.search(r'values \("([-0-9.]+)', tail)
    tail = tail[:first.start(1)] + "9.0000000000" + tail[first.end(1):]
    isobuf_library.write_text(head + 'when : "!SLEEP";' + tail)
    tables = secondroute.written_tables(isobuf_library, table[ISOBUF])
    assert tables["A"]["rise"].values.tolist() == original["A"]["rise"].values.tolist()


def first_values(text):
    return re.search(r'cell_rise \(.*?values \("([^"]*)"', text, re.S)


GARBLED_LIBERTY = {
    "cell_fall missing":  lambda text: text.replace("cell_fall (", "cell_fell ("),
    "number garbled":     lambda text: text.replace(first_values(text)[1],
                                                    first_values(text)[1].replace("0.", "0.x", 1)),
    "row short":          lambda text: text.replace(first_values(text)[1],
                                                    first_values(text)[1].rsplit(",", 1)[0]),
    "index_2 missing":    lambda text: re.sub(r"(cell_rise \([^{]*\{\s*index_1 \([^;]*;)\s*"
                                              r"index_2 \([^;]*;", r"\1", text, count=1),
    "no group from A":    lambda text: text.replace('related_pin : "A";', 'related_pin : "B";', 1),
    "brace dropped":      lambda text: text.rstrip()[:-1],
    "file cut short":     lambda text: text[:len(text) // 2],
    "stray character":    lambda text: text.replace("area :", "area / :"),
    "other time unit":    lambda text: text.replace('time_unit : "1ns"', 'time_unit : "1ps"'),
    "other load unit":    lambda text: re.sub(r'capacitive_load_unit \(([0-9.]+), "pf"\)',
                                              r'capacitive_load_unit (\1, "ff")', text),
    "table given twice":  lambda text: re.sub(r"(\n( *)cell_rise \(.*?\n\2\}\n)", r"\1\1", text,
                                              count=1, flags=re.S),
}


@pytest.mark.parametrize("garble", list(GARBLED_LIBERTY))
def test_garbled_tables_fail(garble, isobuf_library, table):
    text = isobuf_library.read_text()
    changed = GARBLED_LIBERTY[garble](text)
    assert changed != text
    isobuf_library.write_text(changed)
    with pytest.raises(SecondRouteError):
        secondroute.written_tables(isobuf_library, table[ISOBUF])


def test_missing_library_or_cell_fails(tmp_path, isobuf_library, table):
    with pytest.raises(SecondRouteError, match="is missing"):
        secondroute.written_tables(tmp_path / "none.lib", table[ISOBUF])
    with pytest.raises(SecondRouteError, match="cell groups named"):
        secondroute.written_tables(isobuf_library, table[INPUTISO])


def test_written_capacitance_reads_back(isobuf_library):
    for pin, figures in written_case()["cells"][ISOBUF]["pin_capacitance_pf"].items():
        written = secondroute.written_capacitance(isobuf_library, ISOBUF, pin)
        assert written == pytest.approx(figures, abs=1e-10)
        assert written["rise"] != pytest.approx(written["fall"], rel=0.05)


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace('pin ("SLEEP")', 'pin ("SLEPT")'), "pin groups named SLEEP"),
    (lambda text: re.sub(r"(pin \(\"SLEEP\"\) \{.*?)\n *rise_capacitance : [^;]*;", r"\1", text,
                         count=1, flags=re.S), "rise_capacitance is missing"),
    (lambda text: re.sub(r"(pin \(\"SLEEP\"\) \{.*?fall_capacitance : )([0-9.]+)",
                         r"\g<1>0.00x\2", text, count=1, flags=re.S), "not a number"),
    (lambda text: re.sub(r"(pin \(\"SLEEP\"\) \{.*?fall_capacitance : )([0-9.]+)",
                         r"\g<1>-\2", text, count=1, flags=re.S), "not a positive number"),
    (lambda text: re.sub(r"(pin \(\"SLEEP\"\) \{.*?)(\n *rise_capacitance : [^;]*;)",
                         r"\1\2\2", text, count=1, flags=re.S), "given twice"),
])
def test_garbled_capacitance_fails(garble, message, isobuf_library):
    text = isobuf_library.read_text()
    changed = garble(text)
    assert changed != text
    isobuf_library.write_text(changed)
    with pytest.raises(SecondRouteError, match=message):
        secondroute.written_capacitance(isobuf_library, ISOBUF, "SLEEP")


# ----------------------------------------------------------------------------
# Recorded build
# ----------------------------------------------------------------------------

# Rows of the recorded tt build whose fitted load-slope ratio misses the
# current ratio: the one-stage fit of each two-stage arc (clkbufkapwr_8's fall
# -7.1 %, isobufsrc_2's A fall -16.3 %, inputiso1p_1's falls -13.0 % and
# -12.9 %). signoff/pending lists each.
RECORDED_MISSES = [(BUFFER_8, "A", "fall"), (ISOBUF, "A", "fall"),
                   (INPUTISO, "A", "fall"), (INPUTISO, "SLEEP", "fall")]
RECORDED_ROWS = [(name, pin, edge) for name, pins in recorded.shared(WRITTEN)["drives"].items()
                 if name != REFERENCE for pin in pins for edge in EDGES]


@pytest.fixture(scope="module")
def recorded_libraries(tmp_path_factory, table):
    folder = tmp_path_factory.mktemp("recorded")
    return {name: write_case(folder / f"{name}.lib", name, table) for name in table}


@pytest.fixture(scope="module")
def recorded_rows(recorded_libraries, subcircuits, table):
    tables = {name: secondroute.written_tables(path, table[name])
              for name, path in recorded_libraries.items()}
    case = written_case()
    drives = {(name, pin, edge): record for name, pins in case["drives"].items()
              for pin, edges in pins.items() for edge, record in edges.items()}
    rows = secondroute.theta_rows(case["cells"], tables, drives, subcircuits, REFERENCE, table)
    return {(row["cell"], row["pin"], row["edge"]): row for row in rows}


def test_recorded_build_has_a_row_for_every_arc_and_edge(recorded_rows):
    assert sorted(recorded_rows) == sorted(RECORDED_ROWS)


@pytest.mark.parametrize("key", [
    pytest.param(key, marks=pytest.mark.xfail(
        strict=True, reason=f"listed miss project:theta:{key[0]}/{CORNER}/{key[1]}/{key[2]}"))
    if key in RECORDED_MISSES else key for key in RECORDED_ROWS])
def test_recorded_build_fit_ratio_meets_the_current_ratio(key, recorded_rows):
    row = recorded_rows[key]
    assert row["passed"], f"fit ratio {row['fit_ratio']:.3f} against {row['current_ratio']:.3f}"


def committed_pending():
    return pendingcheck.read_rows(TESTS.parent / "signoff" / "pending")


def test_recorded_build_meets_the_committed_pending_list(recorded_rows):
    assert secondroute.theta_misses(list(recorded_rows.values()), CORNER,
                                    committed_pending()) == ([], [], [])


@pytest.mark.parametrize("plant", ["buffer edges swapped", "isobufsrc_2 A fall halved"])
def test_listed_rows_catch_a_swapped_or_halved_fit(plant, recorded_libraries, subcircuits,
                                                   table):
    case = written_case()
    fits = case["cells"]
    if plant == "buffer edges swapped":
        stages = fits[BUFFER_8]["arcs"][0]["stages"]
        stages["rise"]["theta"], stages["fall"]["theta"] = (stages["fall"]["theta"],
                                                            stages["rise"]["theta"])
    else:
        fits[ISOBUF]["arcs"][0]["stages"]["fall"]["theta"] /= 2
    tables = {name: secondroute.written_tables(path, table[name])
              for name, path in recorded_libraries.items()}
    drives = {(name, pin, edge): record for name, pins in case["drives"].items()
              for pin, edges in pins.items() for edge, record in edges.items()}
    rows = secondroute.theta_rows(fits, tables, drives, subcircuits, REFERENCE, table)
    unlisted, stale, moved = secondroute.theta_misses(rows, CORNER, committed_pending())
    assert unlisted or stale or moved


def test_recorded_build_theta_at_a_step_meets_the_current_ratio(recorded_rows):
    worst = max(abs(row["step_error"]) for row in recorded_rows.values())
    assert worst < THETA_TOLERANCE, worst


def test_recorded_build_capacitance(recorded_libraries):
    routes = {(name, pin): route for name, pins in written_case()["routes"].items()
              for pin, route in pins.items()}
    written = {name: {"pin_capacitance_pf": {pin: secondroute.written_capacitance(
        recorded_libraries[name], name, pin)}} for name, pin in routes}
    rows = secondroute.capacitance_rows(written, routes)
    assert len(rows) == 4 and all(row["passed"] for row in rows), rows


# ----------------------------------------------------------------------------
# Cells left out
# ----------------------------------------------------------------------------

def missed_verdict(name):
    arc = written_case()["cells"][name]["arcs"][0]
    written = {kind: Table(**record) for kind, record in arc["tables"].items()}
    corner = written["cell_rise"]
    point = ("node", float(corner.index_1[0]), float(corner.index_2[-1]))
    measured = [{kind: 1.2 * float(table.values[0, -1]) for kind, table in written.items()}]
    verdict = holdout.judge_arc(f"{arc['related_pin']}->X", written, [point], measured)
    return holdout.cell_verdict(name, CORNER, [verdict])


def recorded_build(build, table, fit_failed=(), missed=(), proof=True):
    """A build of the recorded figures, with the cells named left out by the
    holdout after make proof, or by the audit after make lib."""
    for name in table:
        paths = flow.Paths(build, CORNER, name)
        if name in fit_failed:
            failure = {"arc": "A->Y", "reason": "cell_rise: planted by the test"}
            flow.write_json(paths.fit, {"cell": name, "corner": CORNER, "arcs": [],
                                        "fit_failed": failure})
            verdicts = {judge: holdout.fit_failure_verdict(name, CORNER, failure)
                        for judge in (flow.PROOF_JUDGES if proof else flow.USE_JUDGES)}
        else:
            flow.write_json(paths.fit, {"cell": name, "corner": CORNER,
                                        **written_case()["cells"][name]})
            accepted = {"cell": name, "corner": CORNER, "accepted": True}
            judged = missed_verdict(name) if name in missed else dict(accepted)
            verdicts = {"audit": accepted, "holdout": judged} if proof else {"audit": judged}

        digest = hashlib.sha256(paths.fit.read_bytes()).hexdigest()
        for judge, verdict in verdicts.items():
            flow.write_json(getattr(paths, judge), {**verdict, "fit_digest": digest})
        paths.status.parent.mkdir(parents=True, exist_ok=True)
        paths.status.write_text(flow.status_text(verdicts))
        if all(verdict["accepted"] for verdict in verdicts.values()):
            write_case(paths.library, name, table)
    return build


@pytest.fixture
def second_route(monkeypatch, capsys):
    case = written_case()

    def recorded_routes(fits, cells, *args, **kwargs):
        return {(name, pin): case["routes"][name][pin]
                for name, pin in secondroute.enable_pins(cells)}
    monkeypatch.setattr(secondroute, "resistor_routes", recorded_routes)

    def recorded_dc_runs(driven, curved, *args, **kwargs):
        drives = {(name, pin, edge): record for name in driven
                  for pin, edges in case["drives"][name].items()
                  for edge, record in edges.items()}
        levels = {(name, pin): {float(share): volts for share, volts in levels.items()}
                  for name in curved for pin, levels in case["transfer"][name].items()}
        return drives, levels
    monkeypatch.setattr(secondroute, "dc_runs", recorded_dc_runs)

    def run(build, listed=()):
        pending = Path(build) / "pending"
        rows = dict(committed_pending())
        slow_limits = "".join(f"{key}  {reason}\n" for key, reason in rows.items()
                              if key.startswith("project:slow_limit:") and f"/{CORNER}/" in key)
        pending.write_text(slow_limits + "".join(
            f"project:theta:{name}/{CORNER}/{pin}/{edge}  "
            f"{rows.get(f'project:theta:{name}/{CORNER}/{pin}/{edge}', '(0.0 %, limit 5 %)')}\n"
            for name, pin, edge in listed))
        status = cli.main(["second-route", "--corner", CORNER, "--build", str(build),
                           "--pending", str(pending)])
        output = capsys.readouterr()
        return status, output.out, output.err
    return run


def test_left_out_cells_are_named_and_skipped(tmp_path, table, second_route):
    build = recorded_build(tmp_path, table, fit_failed=[INVERTER_16], missed=[INPUTISO])
    kept = [key for key in RECORDED_MISSES if key[0] != INPUTISO]
    status, output, error = second_route(build, kept)
    assert status == 0, output + error
    assert f"{INVERTER_16}: left out, the fit of A->Y did not stand: cell_rise: planted" in output
    assert f"{INPUTISO}: left out, the holdout did not accept it: A->X" in output

    judged = {line.split()[0] for line in output.splitlines() if "current ratio" in line}
    assert judged == {INVERTER_4, BUFFER_8, ISOBUF}
    assert f"{ISOBUF} SLEEP: written" in output and f"{INPUTISO} SLEEP: written" not in output
    slow_limits = [key for key, _ in committed_pending()
                   if key.startswith("project:slow_limit:") and f"/{CORNER}/" in key]
    assert output.count("FAIL, listed miss") == len(kept) + len(slow_limits)

    args = argparse.Namespace(build=str(build), corner=CORNER, root=None)
    fits, verdicts, rows = cli.corner_records(args)
    assert set(fits) == set(table)
    assert {row["cell"] for row in rows} == {INVERTER_4, BUFFER_8, ISOBUF}


def test_unlisted_or_stale_theta_row_fails_the_command(tmp_path, table, second_route):
    build = recorded_build(tmp_path, table)
    status, output, _ = second_route(build, RECORDED_MISSES[1:])
    assert status == 1 and output.count("  FAIL\n") == 1
    status, output, _ = second_route(build, RECORDED_MISSES + [(INVERTER_4, "A", "fall")])
    assert status == 1 and "pending row under which no theta row fails" in output
    assert second_route(build, RECORDED_MISSES)[0] == 0


def test_build_without_holdout_names_the_audit(tmp_path, table, second_route):
    build = recorded_build(tmp_path, table, missed=[INPUTISO], proof=False)
    assert not list((tmp_path / "holdout").glob("*/*.json"))
    status, output, error = second_route(build, [key for key in RECORDED_MISSES
                                                 if key[0] != INPUTISO])
    assert status == 0, output + error
    assert f"{INPUTISO}: left out, the audit did not accept it: A->X" in output
    judged = {line.split()[0] for line in output.splitlines() if "current ratio" in line}
    assert judged == {INVERTER_4, INVERTER_16, BUFFER_8, ISOBUF}


def test_left_out_needs_the_audit_verdict():
    fit = {"cell": INPUTISO, "arcs": []}
    accepted = {"accepted": True}
    for verdicts, message in (({}, "no audit verdict"),
                              ({INPUTISO: {"holdout": accepted}}, "no audit verdict"),
                              ({INPUTISO: {"audit": accepted, "holdout": None}},
                               "no holdout verdict"),
                              ({INPUTISO: {"audit": {"accepted": "no"}}}, "accepted is 'no'"),
                              ({INPUTISO: {"audit": {"accepted": False}}}, "names no worst")):
        with pytest.raises(SecondRouteError, match=message):
            secondroute.left_out({INPUTISO: fit}, verdicts)
    assert secondroute.left_out({INPUTISO: fit}, {INPUTISO: {"audit": accepted,
                                                             "holdout": accepted}}) == {}


@pytest.mark.parametrize("fit_failed, missed, message", [
    ([INVERTER_4, INVERTER_16], [BUFFER_8, INPUTISO, ISOBUF], "no cell besides the reference"),
    ([INPUTISO], [ISOBUF], "no cell has an isolation enable pin"),
    ([REFERENCE], [], "the reference .* is left out"),
])
def test_nothing_left_to_judge_fails(fit_failed, missed, message, tmp_path, table, second_route):
    build = recorded_build(tmp_path, table, fit_failed=fit_failed, missed=missed)
    status, output, error = second_route(build)
    assert status == 2
    assert re.search(message, error), error
    for name in fit_failed + missed:
        assert f"{name}: left out" in output


def test_missing_library_of_an_accepted_cell_fails(tmp_path, table, second_route):
    build = recorded_build(tmp_path, table)
    flow.Paths(build, CORNER, BUFFER_8).library.unlink()
    status, _, error = second_route(build)
    assert status == 2 and "is missing" in error


# ----------------------------------------------------------------------------
# Enable-pin capacitance
# ----------------------------------------------------------------------------

# resistor-run figures of isobufsrc_2's SLEEP pin at tt
ROUTE = {edge: recorded.shared(WRITTEN)["routes"][ISOBUF]["SLEEP"][edge] for edge in EDGES}


def capacitance_record(rise, fall, capacitance=0.004047):
    return {"pin_capacitance_pf": {"SLEEP": {"capacitance": capacitance, "rise": rise,
                                             "fall": fall}}}


def compare(rise, fall, route=ROUTE):
    return secondroute.capacitance_rows({ISOBUF: capacitance_record(rise, fall)},
                                        {(ISOBUF, "SLEEP"): route})


def verdict(rows):
    assert len({row["passed"] for row in rows}) == 1, rows
    return rows[0]["passed"]


@pytest.mark.parametrize("share, passed", [(0.049, True), (0.051, False),
                                           (-0.049, True), (-0.051, False)])
def test_capacitance_mean_tolerance_edges(share, passed):
    assert CAPACITANCE_TOLERANCE == 0.05
    rows = compare(ROUTE["rise"] * (1 + share), ROUTE["fall"] * (1 + share))
    assert rows[0]["mean_error"] == pytest.approx(share)
    assert verdict(rows) is passed


def test_recorded_ramp_figures_pass():
    figures = written_case()["cells"][ISOBUF]["pin_capacitance_pf"]["SLEEP"]
    rows = compare(figures["rise"], figures["fall"])
    assert rows[0]["error"] < -0.04 and verdict(rows)


def test_capacitance_swapped_doubled_or_halved_edge_fails():
    rise, fall = ROUTE["rise"], ROUTE["fall"]
    for written in ((fall, rise), (2 * rise, fall), (rise, 2 * fall), (rise / 2, fall),
                    (rise, fall / 2)):
        assert not verdict(compare(*written)), written
    assert not compare(fall, rise)[0]["same_sign"]


@pytest.mark.parametrize("route", [{"rise": 0.004157, "fall": 0.003591},
                                   {"rise": 0.003591, "fall": 0.004157}])
def test_capacitance_unequal_edges_in_both_orders(route):
    assert verdict(compare(0.97 * route["rise"], 0.98 * route["fall"], route))
    assert not verdict(compare(0.97 * route["fall"], 0.98 * route["rise"], route))


def test_capacitance_edges_too_close_to_tell_a_swap_fail():
    assert CAPACITANCE_GAP == 0.05
    close = {"rise": 0.0040, "fall": 0.0039}
    rows = compare(close["rise"], close["fall"], close)
    assert rows[0]["mean_error"] == pytest.approx(0) and rows[0]["same_sign"]
    assert not any(row["distinct"] or row["passed"] for row in rows)


@pytest.mark.parametrize("record", [
    {},
    {"pin_capacitance_pf": {}},
    {"pin_capacitance_pf": {"SLEEP": [0.004, 0.0036]}},
    {"pin_capacitance_pf": {"SLEEP": {"rise": 0.004, "fall": 0.0036}}},
    capacitance_record(float("nan"), 0.0036),
    capacitance_record(0.004, "0.0036"),
    capacitance_record(0.004, 0.0),
])
def test_capacitance_garbled_record_fails(record):
    with pytest.raises(SecondRouteError):
        secondroute.capacitance_rows({ISOBUF: record}, {(ISOBUF, "SLEEP"): ROUTE})


@pytest.mark.parametrize("routes", [
    {},
    {(ISOBUF, "SLEEP"): {"rise": 0.004157}},
    {(ISOBUF, "SLEEP"): {"rise": 0.004157, "fall": -0.0036}},
    {(ISOBUF, "SLEEP"): None},
    {(INPUTISO, "SLEEP"): ROUTE},
])
def test_capacitance_missing_route_fails(routes):
    with pytest.raises(SecondRouteError):
        secondroute.capacitance_rows({ISOBUF: capacitance_record(0.004, 0.0036)}, routes)


def test_enable_pins_of_the_table(table):
    assert secondroute.enable_pins(table) == [(ISOBUF, "SLEEP"), (INPUTISO, "SLEEP")]
    with pytest.raises(SecondRouteError):
        secondroute.enable_pins({cell: table[cell] for cell in INVERTERS})


# ----------------------------------------------------------------------------
# Planted fault
# ----------------------------------------------------------------------------

def judge_file(path):
    figures = secondroute.written_capacitance(path, ISOBUF, "SLEEP")
    route = written_case()["routes"][ISOBUF]["SLEEP"]
    rows = secondroute.capacitance_rows({ISOBUF: {"pin_capacitance_pf": {"SLEEP": figures}}},
                                        {(ISOBUF, "SLEEP"): route})
    return verdict(rows)


def test_capacitance_swap_patch_is_caught(tmp_path, table, patched_copy):
    # The patched copy is loaded under a name of its own, so ivcornerfit.liberty
    # stays the product's writer for the rest of the session.
    copy = patched_copy(FAULT, WRITER)
    spec = importlib.util.spec_from_file_location("capacitance_swap_writer", copy)
    swapped = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(swapped)

    product = write_case(tmp_path / "product.lib", ISOBUF, table)
    planted = write_case(tmp_path / "planted.lib", ISOBUF, table, swapped)
    written = secondroute.written_capacitance(product, ISOBUF, "SLEEP")
    assert secondroute.written_capacitance(planted, ISOBUF, "SLEEP") == \
        {**written, "rise": written["fall"], "fall": written["rise"]}
    assert judge_file(product) is True
    assert judge_file(planted) is False


# ----------------------------------------------------------------------------
# Slow-input limits against the transfer curve
# ----------------------------------------------------------------------------

# input levels of clkinvkapwr_1's transfer curve at tt_025C_1v80, from the
# transfer run of the second route (V)
TT_LEVELS = {0.2: 0.8745, 0.5: 0.8441, 0.8: 0.8144}
TT_VDD = 1.8


def slow_figures(limits):
    """Figures of a fit record in the ratio form with the given slow limits."""
    return {kind: {"slew_term": [slow, 0.3, 0.0, 1.0] + ([0.7] if "transition" in kind else [])}
            for kind, slow in limits.items()}


def test_hand_slow_limits_by_hand():
    conventions = kit.conventions()
    assert secondroute.level_shares(conventions) == [0.2, 0.5, 0.8]
    hand = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    # the input rises through 0.9 V while the output falls, at 0.6 VDD per slew
    assert hand["cell_fall"] == pytest.approx((0.8441 - 0.9) / 1.08, abs=1e-12)
    assert hand["cell_rise"] == pytest.approx((0.9 - 0.8441) / 1.08, abs=1e-12)
    assert hand["rise_transition"] == pytest.approx((0.8745 - 0.8144) / 1.08, abs=1e-12)
    assert hand["fall_transition"] == hand["rise_transition"]

    # a buffer's output rises with its input
    rising = {0.2: 0.80, 0.5: 0.95, 0.8: 1.10}
    hand = secondroute.hand_slow_limits(rising, TT_VDD, conventions, "positive_unate")
    assert hand["cell_rise"] == pytest.approx((0.95 - 0.9) / 1.08, abs=1e-12)
    assert hand["cell_fall"] == pytest.approx(-(0.95 - 0.9) / 1.08, abs=1e-12)
    assert hand["fall_transition"] == pytest.approx(0.30 / 1.08, abs=1e-12)


@pytest.mark.parametrize("step, passed", [(-1e-6, True), (1e-6, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_slow_limit_just_past_its_tolerance(step, passed, sign):
    conventions = kit.conventions()
    hand = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    shift = sign * (secondroute.SLOW_LIMIT_TOLERANCE + step)
    limits = {kind: value for kind, value in hand.items()}
    limits["cell_fall"] += shift
    rows = secondroute.slow_limit_rows(REFERENCE, slow_figures(limits), TT_LEVELS, TT_VDD,
                                       conventions, "negative_unate")
    verdicts = {row["table"]: row["passed"] for row in rows}
    assert verdicts.pop("cell_fall") is passed
    assert all(verdicts.values())


def test_slow_limit_catches_a_swapped_edge_or_a_factor_of_two():
    conventions = kit.conventions()
    hand = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    swapped = dict(hand, cell_rise=hand["cell_fall"], cell_fall=hand["cell_rise"])
    doubled = dict(hand, rise_transition=2 * hand["rise_transition"])
    halved = dict(hand, cell_fall=hand["cell_fall"] / 2)
    for limits, failing in ((swapped, {"cell_rise", "cell_fall"}),
                            (doubled, {"rise_transition"}), (halved, {"cell_fall"})):
        rows = secondroute.slow_limit_rows(REFERENCE, slow_figures(limits), TT_LEVELS, TT_VDD,
                                           conventions, "negative_unate")
        assert {row["table"] for row in rows if not row["passed"]} == failing


def test_slow_limit_of_the_load_form_is_read_by_name():
    figures = slow_figures({"cell_rise": 0.05, "cell_fall": -0.05, "rise_transition": 0.05,
                            "fall_transition": -0.05})
    for kind, figure in figures.items():
        figure["slew_term_names"] = ["slow", "fast", "centre", "steepness"] + (
            ["ln_q"] if "transition" in kind else []) + ["load_weight"]
        figure["slew_term"] = figure["slew_term"] + [0.3]
    assert secondroute.fitted_slow_limit(figures["fall_transition"], "fall_transition") == 0.05
    assert secondroute.fitted_slow_limit(figures["cell_fall"], "cell_fall") == -0.05


@pytest.mark.parametrize("figure", [{}, {"slew_term": [0.1, 0.3]},
                                    {"slew_term": [float("nan"), 0.3, 0.0, 1.0]},
                                    {"slew_term": [0.1, 0.3, 0.0, 1.0, 0.4],
                                     "slew_term_names": ["slow", "fast"]}])
def test_garbled_slow_limit_fails(figure):
    with pytest.raises(SecondRouteError):
        secondroute.fitted_slow_limit(figure, "cell_rise")


def test_missing_level_or_table_fails():
    conventions = kit.conventions()
    with pytest.raises(SecondRouteError, match="no input level"):
        secondroute.hand_slow_limits({0.2: 0.87, 0.8: 0.81}, TT_VDD, conventions,
                                     "negative_unate")
    limits = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    del limits["rise_transition"]
    with pytest.raises(SecondRouteError, match="no rise_transition"):
        secondroute.slow_limit_rows(REFERENCE, slow_figures(limits), TT_LEVELS, TT_VDD,
                                    conventions, "negative_unate")


def test_slow_limit_listing():
    conventions = kit.conventions()
    hand = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    rows = secondroute.slow_limit_rows(REFERENCE, slow_figures(dict(hand, cell_rise=0.1)),
                                       TT_LEVELS, TT_VDD, conventions, "negative_unate")
    key = secondroute.slow_limit_key(rows[0], CORNER)
    difference = 100 * rows[0]["difference"]
    assert secondroute.slow_limit_misses(rows, CORNER, []) == ([key], [], [])
    listed = [(key, f"fitted slow limit off the transfer curve's ({difference:+.2f} % of the "
                    "slew, limit 2.5 %)")]
    assert secondroute.slow_limit_misses(rows, CORNER, listed) == ([], [], [])
    moved = [(key, f"({difference + 1.5:+.2f} % of the slew, limit 2.5 %)")]
    assert secondroute.slow_limit_misses(rows, CORNER, moved) == ([], [], [key])
    stale = [(key.replace("cell_rise", "cell_fall"), "(+3.00 % of the slew, limit 2.5 %)")]
    assert secondroute.slow_limit_misses(rows, CORNER, stale)[1] == [stale[0][0]]
    with pytest.raises(SecondRouteError, match="no single error"):
        secondroute.slow_limit_misses(rows, CORNER, [(key, "off by a lot")])


def test_derate_scales_the_delay_limit_and_not_the_transition():
    conventions = kit.conventions()
    halved = dataclasses.replace(conventions, slew_derate_from_library=0.5)
    full = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, conventions, "negative_unate")
    derated = secondroute.hand_slow_limits(TT_LEVELS, TT_VDD, halved, "negative_unate")
    assert derated["cell_fall"] == pytest.approx(full["cell_fall"] / 2, rel=1e-12)
    assert derated["rise_transition"] == pytest.approx(full["rise_transition"], rel=1e-12)


def test_limit_near_zero_is_marked_as_unable_to_tell_a_swap():
    # input levels of clkinvkapwr_1 at ss_125C_1v60, from its transfer run (V)
    levels, vdd = {0.2: 0.8319, 0.5: 0.8070, 0.8: 0.7835}, 1.6
    conventions = kit.conventions()
    hand = secondroute.hand_slow_limits(levels, vdd, conventions, "negative_unate")
    swapped = dict(hand, cell_rise=hand["cell_fall"], cell_fall=hand["cell_rise"])
    rows = secondroute.slow_limit_rows(REFERENCE, slow_figures(swapped), levels, vdd,
                                       conventions, "negative_unate")
    delays = [row for row in rows if row["table"].startswith("cell_")]
    assert all(row["passed"] and not row["distinct"] for row in delays)
    assert all(row["distinct"] for row in rows if row["table"].endswith("transition"))

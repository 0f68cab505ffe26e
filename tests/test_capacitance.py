# ----------------------------------------------------------------------------
# test_capacitance.py    pin capacitance against resistor-driven runs
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

import recorded
from ivcornerfit import cells, kit, secondroute
from ivcornerfit.corner import Corner
from ivcornerfit.decks import CapacitanceBench, ResistorBench
from ivcornerfit.spice import Cache, SpiceError, run_batch

CASES = Path(__file__).parent / "cases"
CORNER = "tt_025C_1v80"
INVERTER = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ENABLE_PINS = [("sky130_fd_sc_hd__lpflow_isobufsrc_2", "SLEEP"),
               ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "SLEEP")]
RESISTANCE = 5e3

# Charge over a full swing depends only on the two settled states, so two
# different drivers must give the same charge. The share below catches a
# factor of 2 and a wrong sign, not the 0.4 % between the two windows.
TOLERANCE = 0.01


def middle_point(cell_name):
    slews, loads = kit.index_grid(cell_name)
    middle = len(slews) // 2
    return slews[middle], loads[middle], loads[-1]


def capacitance_bench(cell_name, pin, folder):
    slew, load, largest = middle_point(cell_name)
    return CapacitanceBench(cells.load()[cell_name], pin, Corner.parse(CORNER), kit.conventions(),
                            kit.subcircuit(cell_name), folder / "bench", Cache(folder / "cache"),
                            slew, load, largest)


def measure_inverter(folder):
    folder.mkdir(parents=True)
    cell = cells.load()[INVERTER]
    corner = Corner.parse(CORNER)
    subcircuit = kit.subcircuit(INVERTER)
    _, load, _ = middle_point(INVERTER)
    figures = capacitance_bench(INVERTER, "A", folder).measure()

    # whole-window charge through a resistor
    supplies = "\n".join(f"v{pin.name.lower()} {pin.name} 0 {corner.vdd if pin.level == 'supply' else 0}"
                         for pin in cell.pg_pins)
    deck = (CASES / "capacitance_rc.sp").read_text().format(
        model_library=kit.model_library(), process=corner.process, subcircuit=f"{INVERTER}.sub",
        temp=corner.temp, supplies=supplies, vdd=corner.vdd, pin="A", resistance=RESISTANCE,
        ports=" ".join(kit.subcircuit_ports(subcircuit)), cell=INVERTER, output="Y",
        load=f"{load * 1e-12:.6e}")
    (folder / "route").mkdir()
    (folder / "route" / f"{INVERTER}.sub").write_text(subcircuit)
    values, _ = run_batch(folder / "route", "capacitance_rc.sp", deck,
                          ["area_rise", "area_fall"], "second route")
    second_rise = values["area_rise"] / RESISTANCE / corner.vdd * 1e12
    second_fall = -values["area_fall"] / RESISTANCE / corner.vdd * 1e12
    return figures, second_rise, second_fall


def measure_enable_pins(folder):
    fits, routes = {}, {}
    for cell_name, pin in ENABLE_PINS:
        figures = capacitance_bench(cell_name, pin, folder / cell_name).measure()
        slew, load, largest = middle_point(cell_name)
        bench = ResistorBench(cells.load()[cell_name], pin, Corner.parse(CORNER),
                              kit.conventions(), kit.subcircuit(cell_name),
                              folder / cell_name / "resistor", Cache(folder / "cache"),
                              slew, load, largest, figures["capacitance"])
        fits[cell_name] = {"pin_capacitance_pf": {pin: figures}}
        routes[(cell_name, pin)] = bench.measure()
    return fits, routes


# The runs are made once per session, whichever worker asks first.
@pytest.fixture(scope="module")
def inverter(session_runs):
    return session_runs.get(("capacitance", INVERTER), measure_inverter,
                            session_runs.folder / "capacitance_inverter")


@pytest.fixture(scope="module")
def enable_pins(session_runs):
    return session_runs.get(("capacitance", tuple(ENABLE_PINS)), measure_enable_pins,
                            session_runs.folder / "capacitance_enable")


# ----------------------------------------------------------------------------
# Full swing and edges
# ----------------------------------------------------------------------------

def test_pin_capacitance_second_route(inverter):
    figures, second_rise, second_fall = inverter
    assert 0.001 < figures["capacitance"] < 0.01
    assert abs(figures["capacitance"] / second_rise - 1) < TOLERANCE, (figures, second_rise)
    assert abs(figures["capacitance"] / second_fall - 1) < TOLERANCE, (figures, second_fall)


def test_second_route_catches_factor_of_two(inverter):
    figures, second_rise, second_fall = inverter
    assert abs(2 * figures["capacitance"] / second_rise - 1) > TOLERANCE
    assert abs(figures["capacitance"] / (2 * second_fall) - 1) > TOLERANCE


def test_full_swing_is_the_reference_c_g(inverter):
    case = recorded.load("tt_025C_1v80_training.json")
    assert inverter[0]["capacitance"] == pytest.approx(case["cells"][INVERTER]["c_g_pf"], rel=1e-9)


# The kit gives a larger rise than fall capacitance on every one of these
# pins, so the opposite order points at swapped charge windows. Charge keeps
# flowing after each ramp while the output settles, so an edge figure at or
# above the full swing points at a window that is not the ramp.
def test_ramp_figures_keep_the_kit_order(inverter, enable_pins):
    fits, _ = enable_pins
    records = [inverter[0]] + [fits[cell]["pin_capacitance_pf"][pin] for cell, pin in ENABLE_PINS]
    for figures in records:
        assert figures["rise"] > figures["fall"], figures
        assert figures["rise"] < figures["capacitance"], figures


@pytest.mark.parametrize("record", [
    [0.0024, 0.0023],
    {"rise": 0.0023, "fall": 0.0021},
    {"capacitance": 0.0024, "rise": float("inf"), "fall": 0.0021},
    {"capacitance": 0.0024, "rise": 0.0023, "fall": "0.0021"},
    {"capacitance": 0.0024, "rise": 0.0023, "fall": -0.0021},
])
def test_garbled_record_fails(record):
    with pytest.raises(SpiceError):
        CapacitanceBench.figures(record, "test record")


# ----------------------------------------------------------------------------
# Enable pins against the resistor-driven run
# ----------------------------------------------------------------------------

def test_enable_pins_against_resistor_run(enable_pins):
    fits, routes = enable_pins
    rows = secondroute.capacitance_rows(fits, routes)
    for row in rows:
        print(f"{row['cell']} {row['pin']} {row['edge']}: ramp {1e3 * row['recorded_pf']:.4f} fF, "
              f"resistor {1e3 * row['route_pf']:.4f} fF, {100 * row['error']:+.2f} %, "
              f"other edge {100 * row['swap_error']:+.2f} %")
    assert len(rows) == 4
    assert all(row["passed"] for row in rows), rows


def test_resistor_edges_near_the_middle_slew(enable_pins):
    _, routes = enable_pins
    for (cell_name, _), route in routes.items():
        slew, _, _ = middle_point(cell_name)
        for edge in ("rise", "fall"):
            assert 0.5 * slew < route[f"slew_{edge}_ns"] < 2 * slew, route


def test_enable_pins_swapped_or_doubled_fail(enable_pins):
    fits, routes = enable_pins
    for cell_name, pin in ENABLE_PINS:
        figures = fits[cell_name]["pin_capacitance_pf"][pin]
        changed = [{**figures, "rise": figures["fall"], "fall": figures["rise"]},
                   {**figures, "rise": 2 * figures["rise"]},
                   {**figures, "fall": 2 * figures["fall"]}]
        for record in changed:
            rows = secondroute.capacitance_rows({cell_name: {"pin_capacitance_pf": {pin: record}}},
                                                {(cell_name, pin): routes[(cell_name, pin)]})
            assert not all(row["passed"] for row in rows), record

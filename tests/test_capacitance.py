# ----------------------------------------------------------------------------
# test_capacitance.py    pin capacitance against a resistor-driven run
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ivcornerfit import cells, kit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import CapacitanceBench
from ivcornerfit.spice import Cache, run_batch

CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
RESISTANCE = 5e3

# Charge over a full swing depends only on the two settled states, so two
# different drivers must give the same charge. The share below catches a
# factor of 2 and a wrong sign, not the 0.4 % between rise and fall.
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("capacitance")
    cell = cells.load()[CELL]
    corner = Corner.parse("tt_025C_1v80")
    subcircuit = kit.subcircuit(CELL)
    slews, loads = kit.index_grid(CELL)
    middle = len(slews) // 2
    bench = CapacitanceBench(cell, "A", corner, kit.conventions(), subcircuit, folder / "bench",
                             Cache(folder / "cache"), slews[middle], loads[middle], loads[-1])
    rise, fall = bench.measure()

    # second route
    supplies = "\n".join(f"v{pin.name.lower()} {pin.name} 0 {corner.vdd if pin.level == 'supply' else 0}"
                         for pin in cell.pg_pins)
    deck = (CASES / "capacitance_rc.sp").read_text().format(
        model_library=kit.model_library(), process=corner.process, subcircuit=f"{CELL}.sub",
        temp=corner.temp, supplies=supplies, vdd=corner.vdd, pin="A", resistance=RESISTANCE,
        ports=" ".join(kit.subcircuit_ports(subcircuit)), cell=CELL, output="Y",
        load=f"{loads[middle] * 1e-12:.6e}")
    (folder / "route").mkdir()
    (folder / "route" / f"{CELL}.sub").write_text(subcircuit)
    values, _ = run_batch(folder / "route", "capacitance_rc.sp", deck,
                          ["area_rise", "area_fall"], "second route")
    second_rise = values["area_rise"] / RESISTANCE / corner.vdd * 1e12
    second_fall = -values["area_fall"] / RESISTANCE / corner.vdd * 1e12
    return rise, fall, second_rise, second_fall


def test_pin_capacitance_second_route(measured):
    rise, fall, second_rise, second_fall = measured
    assert 0.001 < rise < 0.01 and 0.001 < fall < 0.01
    assert abs(rise / second_rise - 1) < TOLERANCE, (rise, second_rise)
    assert abs(fall / second_fall - 1) < TOLERANCE, (fall, second_fall)


def test_second_route_catches_factor_of_two(measured):
    rise, fall, second_rise, second_fall = measured
    assert abs(2 * rise / second_rise - 1) > TOLERANCE
    assert abs(fall / (2 * second_fall) - 1) > TOLERANCE

# ----------------------------------------------------------------------------
# test_transfer.py    transfer curve levels and the live transfer bench
# ----------------------------------------------------------------------------

import dataclasses
import math

import pytest

from ivcornerfit import flow, kit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import DriveBench
from ivcornerfit.spice import Cache, SpiceError
from ivcornerfit.transfer import TransferError, arc_levels, levels

INVERTER_1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
CORNER     = "tt_025C_1v80"
SHARES     = (0.2, 0.5, 0.8)

# piecewise-linear curves whose crossings fall inside one segment each
FALLING = {"input_v": [0.0, 0.5, 1.0, 1.5, 2.0],
           "output_v": [2.0, 1.9, 1.2, 0.3, 0.0], "vdd": 2.0}
RISING  = {"input_v": [0.0, 0.6, 0.8, 1.0, 1.2, 1.8],
           "output_v": [0.0, 0.05, 0.45, 1.35, 1.75, 1.8], "vdd": 1.8}


def crossing(x0, y0, x1, y1, level):
    return x0 + (x1 - x0) * (y0 - level) / (y0 - y1)


# ----------------------------------------------------------------------------
# Level reader
# ----------------------------------------------------------------------------

def test_falling_curve_levels():
    found = arc_levels(FALLING, SHARES, "inverter")
    assert found[0.8] == pytest.approx(crossing(0.5, 1.9, 1.0, 1.2, 1.6), abs=1e-9)
    assert found[0.5] == pytest.approx(crossing(1.0, 1.2, 1.5, 0.3, 1.0), abs=1e-9)
    assert found[0.2] == pytest.approx(crossing(1.0, 1.2, 1.5, 0.3, 0.4), abs=1e-9)


def test_rising_curve_levels():
    found = arc_levels(RISING, SHARES, "buffer")
    assert found[0.2] == pytest.approx(0.755, abs=1e-9)
    assert found[0.5] == pytest.approx(0.9, abs=1e-9)
    assert found[0.8] == pytest.approx(1.045, abs=1e-9)


@pytest.mark.parametrize("output_v, message", [
    ([2.0, 1.9, 1.5, 1.2], "never crosses the 50 % level"),
    ([2.0, 1.0, 2.0, 1.5], "never crosses the 50 % level"),
    ([2.0, 0.5, 1.5, 0.0], "crosses the 50 % level .* 3 times"),
    ([0.0, 1.5, 0.5, 0.2], "crosses the 50 % level .* 2 times"),
])
def test_curve_without_one_crossing_fails(output_v, message):
    with pytest.raises(TransferError, match=f"arc X: the output {message}"):
        levels([0.0, 1.0, 2.0, 3.0], output_v, 2.0, [0.5], "arc X")


def test_sample_on_the_level_counts_once():
    assert levels([0.0, 1.0, 2.0, 3.0], [2.0, 1.0, 0.2, 0.0], 2.0, [0.5], "arc X") == {0.5: 1.0}
    assert levels([0.0, 1.0, 2.0, 3.0], [2.0, 1.0, 1.0, 0.0], 2.0, [0.5], "arc X") == {0.5: 1.5}


@pytest.mark.parametrize("input_v, output_v, vdd, shares, message", [
    ([0.0, 1.0, 2.0], [2.0, 0.0], 2.0, [0.5], "3 input points against 2"),
    ([0.0], [2.0], 2.0, [0.5], "too few"),
    ([0.0, 1.0, 2.0], [2.0, math.nan, 0.0], 2.0, [0.5], "not finite"),
    ([0.0, 2.0, 1.0], [2.0, 1.0, 0.0], 2.0, [0.5], "not strictly increasing"),
    ([0.0, 1.0, 1.0], [2.0, 1.0, 0.0], 2.0, [0.5], "not strictly increasing"),
    ([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 0.0, [0.5], "not positive"),
    ([0.0, 1.0, 2.0], [2.0, 1.0, 0.0], 2.0, [1.0], "not between 0 and 1"),
    ([0.0, 1.0, 2.0], [2.0, "1.0", 0.0], 2.0, [0.5], "not a number"),
])
def test_garbled_curve_fails(input_v, output_v, vdd, shares, message):
    with pytest.raises(TransferError, match=message):
        levels(input_v, output_v, vdd, shares, "arc X")


def test_record_without_a_field_fails():
    record = {key: value for key, value in FALLING.items() if key != "vdd"}
    with pytest.raises(TransferError, match="arc X: transfer record has no vdd"):
        arc_levels(record, SHARES, "arc X")


# ----------------------------------------------------------------------------
# Live bench
# ----------------------------------------------------------------------------

def transfer_bench(tmp_path, arc=None):
    cell = flow.lookup(INVERTER_1)
    return DriveBench(cell, arc or cell.arcs[0], Corner.parse(CORNER), kit.conventions(),
                      kit.subcircuit(INVERTER_1), tmp_path / "transfer", Cache(tmp_path / "cache"))


def test_arc_without_a_sense_is_refused(tmp_path):
    arc = dataclasses.replace(flow.lookup(INVERTER_1).arcs[0], sense="non_unate")
    with pytest.raises(SpiceError, match=f"{INVERTER_1}: arc from A is non_unate"):
        transfer_bench(tmp_path, arc)


def test_inverter_transfer_curve(tmp_path):
    bench = transfer_bench(tmp_path)
    try:
        record = bench.transfer()
    finally:
        bench.close()
    vdd = record["vdd"]
    assert vdd == pytest.approx(1.8)
    assert (tmp_path / "transfer" / ".spiceinit").read_text() == "set num_threads=1\n"
    assert len(record["input_v"]) == len(record["output_v"]) == DriveBench.TRANSFER_STEPS + 1
    assert record["input_v"][0] == 0.0 and record["input_v"][-1] == pytest.approx(vdd)
    assert record["output_v"][0] > 0.99 * vdd and record["output_v"][-1] < 0.01 * vdd

    conventions = kit.conventions()
    lower = conventions.slew_lower_threshold_pct_fall / 100
    middle = conventions.output_threshold_pct_fall / 100
    upper = conventions.slew_upper_threshold_pct_fall / 100
    found = arc_levels(record, (lower, middle, upper), f"{INVERTER_1} A to Y")
    assert 0 < found[upper] < found[middle] < found[lower] < vdd

    assert bench.transfer() == record
    assert bench.simulated == 1 and bench.session is None


def test_drive_and_transfer_share_one_session(tmp_path):
    """Both held-output runs and the sweep of the unloaded copy load the
    models once, and the sweep sees the copy and not the held output."""
    bench = transfer_bench(tmp_path)
    try:
        drives = bench.measure()
        record = bench.transfer()
        assert bench.session.points == 3
    finally:
        bench.close()
    assert drives["fall"]["current_a"] < 0 < drives["rise"]["current_a"]
    assert record["output_v"][0] > 0.99 * record["vdd"]
    assert bench.simulated == 3

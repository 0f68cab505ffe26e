# ----------------------------------------------------------------------------
# test_spice.py    measure read-back, cache keys and live ngspice benches
# ----------------------------------------------------------------------------

import math

import pytest

from ivcornerfit import cells, kit, spice, stagefit
from ivcornerfit.corner import Corner
from ivcornerfit.decks import ArcBench, CapacitanceBench, Point
from ivcornerfit.spice import Cache, SpiceError, cache_key, count_warnings, read_measures

INVERTER_1 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
INVERTER_4 = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
CORNER     = "tt_025C_1v80"
ETA0       = "Warning: Eta0 = -0.0286127 is negative."
FIGURES    = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")


def read(lines, expected=("delay_fall",)):
    return read_measures(lines, list(expected), "test deck")


# ----------------------------------------------------------------------------
# Measure read-back
# ----------------------------------------------------------------------------

def test_measure_read():
    assert read(["delay_fall = 4.778224e-11"]) == {"delay_fall": 4.778224e-11}


@pytest.mark.parametrize("lines", [
    [],
    ["delay_rise = 4.7e-11"],
    ["delay_fall = 4.7e-11",
     " meas tran bad trig v(A) val=5 rise=1 targ v(Y) val=0.9 fall=1 failed!"],
    ["delay_fall = 4.7e-11", "Error: measure  bad  trig(TRIG) : out of interval"],
    ["delay_fall = 1.2.3e-9"],
    ["delay_fall = nan"],
    ["delay_fall = inf"],
], ids=["missing", "other name", "failed", "out of interval", "garbled", "nan", "inf"])
def test_bad_measure_fails(lines):
    with pytest.raises(SpiceError):
        read(lines)


def test_repeated_measure():
    assert read(["delay_fall = 4.7e-11", "delay_fall = 4.7e-11"]) == {"delay_fall": 4.7e-11}
    with pytest.raises(SpiceError, match="twice"):
        read(["delay_fall = 4.7e-11", "delay_fall = 5.2e-11"])


def test_eta0_warning_is_counted_not_failed():
    lines = [ETA0, "delay_fall = 4.7e-11", ETA0]
    assert read(lines) == {"delay_fall": 4.7e-11}
    assert count_warnings(lines) == 2


def test_ngspice_error_fails():
    with pytest.raises(SpiceError, match="unknown subckt"):
        read(["Error: unknown subckt: x1", "delay_fall = 4.7e-11"])


def test_run_folder_is_single_threaded(tmp_path):
    folder = spice.run_folder(tmp_path / "run")
    assert "set num_threads=1" in (folder / ".spiceinit").read_text().splitlines()


# ----------------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------------

def fake_kit(root):
    (root / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    combined = root / "libs.tech" / "combined"
    (combined / "models").mkdir(parents=True)
    (combined / "sky130.lib.spice").write_text(
        "* fake model library\n.lib tt\n.include \"models/fet.spice\"\n.endl tt\n")
    (combined / "models" / "fet.spice").write_text(".include \"fet_params.spice\"\n")
    (combined / "models" / "fet_params.spice").write_text(".param vth0 = 0.45\n")
    return combined / "models" / "fet_params.spice"


def test_cache_key_follows_included_model_file(tmp_path):
    innermost = fake_kit(tmp_path / "kit")
    files = kit.model_files("tt", tmp_path / "kit")
    assert innermost in files

    deck, subcircuit = "* deck\n", ".subckt inv A Y\n.ends\n"
    before = cache_key(deck, subcircuit, files, "45")
    assert cache_key(deck, subcircuit, files, "45") == before
    assert cache_key(deck, subcircuit, files, "44") != before
    assert cache_key(deck, subcircuit + "* edited\n", files, "45") != before

    innermost.write_text(".param vth0 = 0.46\n")
    assert cache_key(deck, subcircuit, files, "45") != before


# ----------------------------------------------------------------------------
# Live benches
# ----------------------------------------------------------------------------

def arc_bench(cell_name, tmp_path, **options):
    cell = cells.load()[cell_name]
    slews, loads = kit.index_grid(cell_name)
    return ArcBench(cell, cell.arcs[0], Corner.parse(CORNER), kit.conventions(),
                    kit.subcircuit(cell_name), tmp_path / "arc", Cache(tmp_path / "cache"),
                    loads[-1], **options)


def test_step_divisor_divides_the_first_step_and_the_rule(tmp_path):
    normal = arc_bench(INVERTER_4, tmp_path)
    finer = arc_bench(INVERTER_4, tmp_path, step_divisor=4)
    point = Point(0.1, 0.01)
    assert arc_bench(INVERTER_4, tmp_path, step_divisor=1).point_deck(point) == \
        normal.point_deck(point)
    assert finer.point_deck(point) != normal.point_deck(point)
    first_step = normal.initial_plan(point)["step"]
    assert finer.initial_plan(point)["step"] == pytest.approx(first_step / 4)

    # an output transition of 0.02 ns sets the rule below the ramp
    values = {"settled_first": 0.0, "settled_second": 1.8, "transition_fall": 0.02e-9,
              "transition_rise": 0.03e-9}
    plan = {"window": 2.0, "step": 0.002}
    assert normal.next_plan(point, plan, values) is None
    assert finer.next_plan(point, {**plan, "step": 0.0005}, values) is None
    assert finer.next_plan(point, plan, values)["step"] == pytest.approx(0.9 * 0.0005)


@pytest.mark.parametrize("divisor", [0, 2.5, True])
def test_step_divisor_that_is_not_whole_fails(tmp_path, divisor):
    with pytest.raises(SpiceError, match="step divisor"):
        arc_bench(INVERTER_4, tmp_path, step_divisor=divisor)


def test_arc_bench_and_failed_measure(tmp_path):
    bench = arc_bench(INVERTER_1, tmp_path)
    point = Point(0.0531329, 0.00363017)
    try:
        record = bench.measure([point])[0]
        assert all(math.isfinite(record[figure]) for figure in FIGURES)
        assert record["fall_transition"] > 0 and record["rise_transition"] > 0
        assert 0.005 < record["cell_fall"] < 0.2
        assert 0.005 < record["cell_rise"] < 0.2

        # same session, one transient, then a trigger level above the supply
        session = bench.session
        commands = bench.commands(point, bench.initial_plan(point))[:3] + [
            "meas tran bad trig v(A) val=5 rise=1 targ v(Y) val=0.9 fall=1", "print bad"]
        with pytest.raises(SpiceError, match=r"\bbad\b"):
            session.measure(commands, ["bad"], "unreachable trigger")
        assert session.process.poll() is not None
    finally:
        bench.close()


def converted(bench, values):
    derate = bench.conventions.slew_derate_from_library
    return {f"cell_{edge}": values[f"delay_{edge}"] * 1e9 for edge in ("fall", "rise")} | {
        f"{edge}_transition": values[f"transition_{edge}"] * 1e9 / derate
        for edge in ("fall", "rise")}


def test_step_rule_against_four_times_finer(tmp_path):
    bench = arc_bench(INVERTER_4, tmp_path)
    point = Point(1.5, 0.0005)
    try:
        coarse = bench.run_point(point)
        plan = {"window": coarse["window_ns"], "step": coarse["step_ns"] / 4}
        fine = converted(bench, bench.session.measure(bench.commands(point, plan),
                                                      bench.expected, "finer step"))
    finally:
        bench.close()

    shares = {figure: abs(coarse[figure] - fine[figure]) / float(stagefit.bound(fine[figure]))
              for figure in FIGURES}
    print("step rule shares", shares)
    assert max(shares.values()) < 0.2, shares


def test_pin_capacitance(tmp_path):
    cell = cells.load()[INVERTER_1]
    slews, loads = kit.index_grid(INVERTER_1)
    middle = len(slews) // 2
    bench = CapacitanceBench(cell, "A", Corner.parse(CORNER), kit.conventions(),
                             kit.subcircuit(INVERTER_1), tmp_path / "capacitance",
                             Cache(tmp_path / "cache"), slews[middle], loads[middle], loads[-1])
    figures = bench.measure()
    assert all(0.001 < figures[name] < 0.01 for name in ("capacitance", "rise", "fall"))

# ----------------------------------------------------------------------------
# test_handcheck.py    hand checks of the fitted stage figures
# ----------------------------------------------------------------------------

import copy
import math

import pytest

import recorded
from ivcornerfit import cells, cli, flow, handcheck, kit, sidereport
from ivcornerfit.corner import Corner
from ivcornerfit.handcheck import HandCheckError
from ivcornerfit.spice import Cache, SpiceError

HAND_CHECK = "tt_025C_1v80_hand_check.json"
CORNER = recorded.shared(HAND_CHECK)["corner"]
REFERENCE = handcheck.REFERENCE_CELL
MAX_TRANSITION = 1.5


def case():
    return recorded.load(HAND_CHECK)


def fit(cell=REFERENCE):
    return case()["fits"][cell]


def by_slew(runs):
    return {values["slew_ns"]: values for values in runs}


def measured(part, run=None):
    runs = case()[part]["measured"]
    return by_slew(runs[run] if run else runs)


def reference(fit_record=None, lumped=None, copy_runs=None, edges=None):
    """The reference check of a fit against runs that the case's own fit
    meets exactly unless given, so a planted fault is the only error."""
    return handcheck.reference_check(fit_record or fit(),
                                     lumped or scaled_runs(measured("reference", "capacitor")),
                                     copy_runs or scaled_runs(measured("reference", "copy")),
                                     edges or case()["reference"]["output_edges"])


def path(fits=None, values=None, edges=None):
    path_case = case()["path"]
    fits = fits or [fit(cell) for cell in path_case["cells"]]
    return handcheck.path_check(fits, path_case["pins"], edges or path_case["edges"],
                                path_case["load_pf"], values or measured("path"))


def scale_tau(fit_record, factor):
    for stage in fit_record["arcs"][0]["stages"].values():
        stage["tau_ns"] *= factor
    return fit_record


def swap_edges(fit_record):
    arc = fit_record["arcs"][0]
    arc["stages"] = {"rise": arc["stages"]["fall"], "fall": arc["stages"]["rise"]}
    figures = arc["figures"]
    arc["figures"] = {"cell_rise": figures["cell_fall"], "cell_fall": figures["cell_rise"],
                      "rise_transition": figures["fall_transition"],
                      "fall_transition": figures["rise_transition"]}
    return fit_record


def swap_inputs(values):
    swapped = {}
    for slew, figures in values.items():
        swapped[slew] = {name.replace("rise", "@").replace("fall", "rise").replace("@", "fall"): value
                         for name, value in figures.items()}
    return swapped


# ----------------------------------------------------------------------------
# Comparison and worst row
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("share, passed", [(0.0999, True), (0.1001, False),
                                           (-0.0999, True), (-0.1001, False)])
def test_tolerance_edges(share, passed):
    assert handcheck.compare(1.0 + share, 1.0, 0.10)["passed"] is passed


def test_limits_are_the_bound_for_timed_paths():
    assert handcheck.REFERENCE_TOLERANCE == 0.10
    assert handcheck.PATH_TOLERANCE == 0.10


def test_worst_row_either_order():
    small = {"error": 0.02, "passed": True}
    large = {"error": -0.07, "passed": True}
    assert handcheck.worst([small, large]) is large
    assert handcheck.worst([large, small]) is large


@pytest.mark.parametrize("fitted, direct", [(1.0, 0.0), (1.0, -1.0), (math.nan, 1.0),
                                            (1.0, None), (0.0, 1.0)])
def test_bad_figure_fails(fitted, direct):
    with pytest.raises(HandCheckError):
        handcheck.compare(fitted, direct, 0.1)


def test_no_rows_fails():
    with pytest.raises(HandCheckError):
        handcheck.worst([])


# ----------------------------------------------------------------------------
# Hand sum of one stage
# ----------------------------------------------------------------------------

def test_stage_delay_by_hand():
    record = fit()
    stage = record["arcs"][0]["stages"]["fall"]
    limits = record["arcs"][0]["figures"]["cell_fall"]["slew_term"]
    slew, load = 0.05, 0.01
    parasitic = stage["tau_ns"] * stage["p"]
    effort = stage["tau_ns"] * stage["g"] * load / stage["c_g_pf"] / stage["theta"]
    step = parasitic + effort
    slow, fast, centre, steepness, weight = limits
    lag = (1 - weight) * parasitic + weight * effort
    share = slow + (fast - slow) / (1 + math.exp(-steepness * (math.log(lag / slew) - centre)))
    assert handcheck.stage_delay(record, "fall", slew, load) == pytest.approx(step + slew * share,
                                                                           rel=1e-12)


# ----------------------------------------------------------------------------
# Reference stage at h = 1
# ----------------------------------------------------------------------------

def test_reference_case_rows():
    """The recorded runs pass every row but t_apd at 0.023 ns, a listed miss
    (project:hand): the fit meets the capacitor run within 1 %, and a real
    input loads the falling output less than C_G does."""
    result = handcheck.reference_check(fit(), measured("reference", "capacitor"),
                                       measured("reference", "copy"),
                                       case()["reference"]["output_edges"])
    failed = [(row["figure"], row["slew_ns"]) for row in result["rows"] if not row["passed"]]
    assert failed == [("t_apd", 0.0230506)]
    for slew in measured("reference", "copy"):
        rows = {row["figure"]: row for row in result["rows"] if row["slew_ns"] == slew}
        assert rows["t_apd"]["judged"] == "copy"
        assert rows["t_apd"]["direct_ns"] == pytest.approx(
            (rows["t_LH"]["copy_ns"] + rows["t_HL"]["copy_ns"]) / 2)
        assert rows["t_LH"]["direct_ns"] == rows["t_LH"]["lumped_ns"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_reference_catches_factor_of_two_in_tau(factor):
    assert not reference(scale_tau(fit(), factor))["passed"]


def test_reference_catches_swapped_edges():
    assert not reference(swap_edges(fit()))["passed"]
    assert not reference(edges={"rise": "rise", "fall": "fall"})["passed"]


def test_reference_catches_swapped_p_and_g():
    record = fit()
    stages = record["arcs"][0]["stages"]
    for name in ("p", "g"):
        stages["rise"][name], stages["fall"][name] = stages["fall"][name], stages["rise"][name]
    assert not reference(record)["passed"]


# Listed miss (pending row project:hand_check_swaps): the parasitic delays of
# the two edges differ by 1 ps, which moves t_HL by 9.5 % only.
@pytest.mark.xfail(strict=True, reason="a swapped p alone moves t_HL by -9.5 %")
def test_reference_catches_swapped_p():
    record = fit()
    stages = record["arcs"][0]["stages"]
    stages["rise"]["p"], stages["fall"]["p"] = stages["fall"]["p"], stages["rise"]["p"]
    assert not reference(record)["passed"]


def scaled_runs(runs, errors=None):
    """Runs under which the fitted figures err by the given share per edge,
    by none unless given."""
    errors = errors or {"rise": 0.0, "fall": 0.0}
    record = fit()
    c_g = record["arcs"][0]["stages"]["fall"]["c_g_pf"]
    output_edges = case()["reference"]["output_edges"]
    scaled = copy.deepcopy(runs)
    for slew, values in scaled.items():
        for in_edge, edge in output_edges.items():
            fitted = handcheck.stage_delay(record, edge, slew, c_g)
            values[f"delay_0_{in_edge}"] = fitted / (1 + errors[edge])
    return scaled


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_reference_just_past_the_limit(share, passed, sign):
    error = sign * share * handcheck.REFERENCE_TOLERANCE
    lumped = scaled_runs(measured("reference", "capacitor"), {"rise": error, "fall": 0.0})
    assert reference(lumped=lumped)["passed"] is passed
    copy_runs = scaled_runs(measured("reference", "copy"), {"rise": error, "fall": error})
    assert reference(copy_runs=copy_runs)["passed"] is passed


def test_reference_missing_figures_fail():
    broken = fit()
    del broken["arcs"][0]["stages"]["rise"]
    with pytest.raises(HandCheckError):
        reference(broken)
    garbled = fit()
    garbled["arcs"][0]["stages"]["fall"]["tau_ns"] = math.nan
    with pytest.raises(HandCheckError):
        reference(garbled)
    runs = measured("reference", "copy")
    for figures in runs.values():
        del figures["delay_0_rise"]
    with pytest.raises(HandCheckError):
        reference(copy_runs=runs)
    with pytest.raises(HandCheckError):
        reference(lumped=dict(list(measured("reference", "capacitor").items())[:1]))


# ----------------------------------------------------------------------------
# Path sum
# ----------------------------------------------------------------------------

def test_path_case_passes():
    result = path()
    assert result["passed"], result["worst"]
    for row in result["rows"]:
        assert row["hand_ns"] == pytest.approx(sum(stage["hand_ns"] for stage in row["stages"]))


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_path_catches_factor_of_two(factor):
    fits = [scale_tau(fit(cell), factor) for cell in case()["path"]["cells"]]
    assert not path(fits)["passed"]


def test_path_catches_swapped_edge():
    assert not path(values=swap_inputs(measured("path")))["passed"]


@pytest.mark.parametrize("share, passed", [(0.999, True), (1.001, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_path_just_past_the_limit(share, passed, sign):
    path_case = case()["path"]
    fits = [fit(cell) for cell in path_case["cells"]]
    runs = measured("path")
    for slew, values in runs.items():
        for in_edge in ("rise", "fall"):
            hand, _, _ = handcheck.path_sum(fits, path_case["pins"], path_case["edges"][in_edge],
                                            slew, path_case["load_pf"])
            values[f"path_{in_edge}"] = hand / (1 + sign * share * handcheck.PATH_TOLERANCE)
    assert path(fits, runs)["passed"] is passed


# Listed miss (pending row project:hand_check_swaps): the stage errors that
# the full-swing pin capacitance leaves cancel over the path, so a fit of
# clkinvkapwr_4 with its edges swapped moves the path sum by 6 % only.
@pytest.mark.xfail(strict=True, reason="path sum passes a swapped clkinvkapwr_4 fit (+5.8 %)")
def test_path_catches_swapped_inner_stage():
    fits = [fit(cell) for cell in case()["path"]["cells"]]
    fits[1] = swap_edges(fits[1])
    assert not path(fits)["passed"]


def test_path_without_drive_fails():
    fits = [fit(cell) for cell in case()["path"]["cells"]]
    for record in fits:
        for stage in record["arcs"][0]["stages"].values():
            stage["theta"] = 1.0
    assert not path(fits)["passed"]


def test_path_missing_capacitance_fails():
    fits = [fit(cell) for cell in case()["path"]["cells"]]
    del fits[1]["pin_capacitance_pf"]
    with pytest.raises(HandCheckError):
        path(fits)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def test_missing_fit_fails(tmp_path):
    fits = {REFERENCE: fit()}
    with pytest.raises(HandCheckError, match="no fit"):
        handcheck.run("tt_025C_1v80", tmp_path, fits, cells.load())


def test_chain_run_of_one_stage(tmp_path):
    table = cells.load()
    bench = handcheck.chain_bench([table[REFERENCE]], Corner.parse("tt_025C_1v80"),
                                  tmp_path / "run", Cache(tmp_path / "cache"), 0.005, None)
    values = bench.measure(0.05)
    assert bench.edges["rise"] == ["rise", "fall"]
    for edge in ("rise", "fall"):
        assert 0.01 < values[f"delay_0_{edge}"] < 0.2
        assert values[f"path_{edge}"] == pytest.approx(values[f"delay_0_{edge}"], rel=1e-6)


def test_failed_chain_run_fails(tmp_path):
    table = cells.load()
    corner = Corner.parse("tt_025C_1v80")
    text = kit.subcircuit(REFERENCE).replace(f".subckt {REFERENCE}", ".subckt nokit_inverter")
    stages = [(table[REFERENCE], table[REFERENCE].arcs[0])]
    bench = handcheck.ChainBench(stages, corner, kit.conventions(), {REFERENCE: text},
                                 tmp_path / "run", Cache(tmp_path / "cache"), 0.005)
    with pytest.raises(SpiceError):
        bench.measure(0.05)


@pytest.mark.parametrize("text", ['{"passed": false}', '{"passed": tru', ""],
                         ids=["failed", "garbled", "empty"])
def test_report_refuses_a_bad_hand_check_record(tmp_path, text, capsys):
    record = flow.hand_check_path(tmp_path, "tt_025C_1v80")
    record.parent.mkdir(parents=True)
    record.write_text(text)
    output = tmp_path / "report.md"
    assert cli.main(["report", "--corner", "tt_025C_1v80", "--build", str(tmp_path),
                     "--output", str(output)]) == 2
    assert not output.exists()
    assert "hand" in capsys.readouterr().err


class RecordedChain:
    """Stands in for a chain bench and serves the case's reference and path runs."""

    def __init__(self, stages, load):
        served = case()
        if load == handcheck.PATH_LOAD_PF:
            self.edges = served["path"]["edges"]
            runs = served["path"]["measured"]
        else:
            self.edges = {"rise": ["rise", "fall"], "fall": ["fall", "rise"]}
            # the capacitor runs serve the copy too, so that the reference rows
            # pass and the record's other parts are what a test reads
            runs = served["reference"]["measured"]["capacitor"]
        self.runs = by_slew(runs)

    def measure(self, slew):
        return self.runs[slew]


class SetTransitions:
    """Stands in for an arc bench at max_capacitance: each arc's run gives
    the transitions set for its cell and related pin, max_transition unless
    set otherwise."""

    transitions = {}

    def __init__(self, cell, arc, corner, folder, cache, largest_load, root):
        self.key = (cell.name, arc.related_pin)
        self.simulated = 0

    def measure(self, points):
        rise, fall = self.transitions.get(self.key, (MAX_TRANSITION, MAX_TRANSITION))
        return [{"rise_transition": rise, "fall_transition": fall} for _ in points]

    def close(self):
        pass


def every_fit():
    """The case's fits for the hand-check cells and a grid for every other
    cell, each with max_capacitance inside its grid."""
    fits = {}
    for name, cell in cells.load().items():
        recorded_fits = case()["fits"]
        record = recorded_fits.get(name, recorded_fits[REFERENCE])
        record["cell"] = name
        loads = record["grid"]["loads_pf"]
        record["max_transition_ns"] = MAX_TRANSITION
        record["max_capacitance_pf"] = {pin: (loads[-2] + loads[-1]) / 2 for pin in cell.outputs}
        fits[name] = record
    return fits


@pytest.fixture
def recorded_runs(monkeypatch):
    monkeypatch.setattr(handcheck, "chain_bench",
                        lambda cells, corner, folder, cache, load, root: RecordedChain(cells, load))
    monkeypatch.setattr(handcheck, "arc_bench", SetTransitions)
    monkeypatch.setattr(SetTransitions, "transitions", {})
    return SetTransitions


def test_path_is_not_formed_from_a_left_out_cell(tmp_path, recorded_runs):
    inverter_4 = handcheck.PATH_CELLS[1]
    record = handcheck.run("tt_025C_1v80", tmp_path, every_fit(), cells.load(),
                           left_out={inverter_4: "cell_fall misses by 1.2 of the bound"})
    assert record["path"] == {"not_run": f"{inverter_4} is left out "
                                         "(cell_fall misses by 1.2 of the bound)"}
    assert record["max_capacitance"]["left_out"] == {
        inverter_4: "cell_fall misses by 1.2 of the bound"}
    assert inverter_4 not in {row["cell"] for row in record["max_capacitance"]["rows"]}
    assert record["passed"] == record["reference"]["passed"] is True


def test_failed_reference_fit_stops_the_hand_checks(tmp_path):
    fits = {REFERENCE: {"fit_failed": {"arc": "A->Y", "reason": "no fit"}}}
    with pytest.raises(HandCheckError, match="reference inverter's fit failed"):
        handcheck.run("tt_025C_1v80", tmp_path, fits, cells.load(),
                      left_out={REFERENCE: "the fit of A->Y did not stand"})


def test_one_failed_max_capacitance_row_fails_the_record(tmp_path, recorded_runs):
    passing = handcheck.run("tt_025C_1v80", tmp_path, every_fit(), cells.load())
    assert passing["passed"] is True
    isobuf = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
    recorded_runs.transitions = {(isobuf, "SLEEP"): (MAX_TRANSITION, 1.2 * MAX_TRANSITION)}
    record = handcheck.run("tt_025C_1v80", tmp_path, every_fit(), cells.load())
    failed = [row for row in record["max_capacitance"]["rows"] if not row["passed"]]
    assert [(row["cell"], row["arc"], row["edge"]) for row in failed] == [(isobuf, "SLEEP->X",
                                                                           "fall")]
    assert record["reference"]["passed"] and record["path"]["passed"]
    assert record["max_capacitance"]["passed"] is False
    assert record["passed"] is False


# ----------------------------------------------------------------------------
# max_capacitance against a direct run
# ----------------------------------------------------------------------------

HAIR = 1e-6


@pytest.mark.parametrize("direct, passed", [
    (MAX_TRANSITION / 0.95 * (1 + HAIR), False),
    (MAX_TRANSITION / 0.95 * (1 - HAIR), True),
    (MAX_TRANSITION / 1.05 * (1 - HAIR), False),
    (MAX_TRANSITION / 1.05 * (1 + HAIR), True),
], ids=["above, past", "above, inside", "below, past", "below, inside"])
def test_limit_below_the_largest_load_is_two_sided(direct, passed):
    row = handcheck.max_capacitance_row(handcheck.REACHES_MAX_TRANSITION, direct, MAX_TRANSITION)
    assert row["passed"] is passed
    assert (row["share"] <= 1) is passed


@pytest.mark.parametrize("direct, passed", [
    (0.002 + 0.01 * (1 + HAIR), False),
    (0.002 + 0.01 * (1 - HAIR), True),
    (-0.002 + 0.01 * (1 - HAIR), False),
    (-0.002 + 0.01 * (1 + HAIR), True),
], ids=["above, past", "above, inside", "below, past", "below, inside"])
def test_two_ps_floor_of_the_bound(direct, passed):
    row = handcheck.max_capacitance_row(handcheck.REACHES_MAX_TRANSITION, direct, 0.01)
    assert row["passed"] is passed


@pytest.mark.parametrize("direct, passed", [
    (0.3 * MAX_TRANSITION, True),
    (MAX_TRANSITION / 0.95 * (1 - HAIR), True),
    (MAX_TRANSITION / 0.95 * (1 + HAIR), False),
], ids=["far below", "above, inside", "above, past"])
def test_limit_at_the_largest_load_fails_an_excess_only(direct, passed):
    row = handcheck.max_capacitance_row(handcheck.LARGEST_LOAD, direct, MAX_TRANSITION)
    assert row["passed"] is passed
    assert row["limit"] == handcheck.LARGEST_LOAD


@pytest.mark.parametrize("limit, direct, max_transition", [
    ("nearest", 1.5, 1.5), (handcheck.LARGEST_LOAD, math.nan, 1.5),
    (handcheck.LARGEST_LOAD, None, 1.5), (handcheck.REACHES_MAX_TRANSITION, 1.5, math.inf),
    (handcheck.REACHES_MAX_TRANSITION, 0.0, 1.5), (handcheck.REACHES_MAX_TRANSITION, 1.5, True),
])
def test_undecided_comparison_fails(limit, direct, max_transition):
    with pytest.raises(HandCheckError):
        handcheck.max_capacitance_row(limit, direct, max_transition)


# the largest value in each of the four places, with the arcs in both orders
@pytest.mark.parametrize("place", range(4))
@pytest.mark.parametrize("reverse", [False, True], ids=["A first", "SLEEP first"])
def test_largest_transition_either_order(place, reverse):
    values = [1.20, 1.31, 1.13, 1.07]
    values.insert(place, 1.42)
    values.pop()
    runs = [("A->X", {"rise_transition": values[0], "fall_transition": values[1]}),
            ("SLEEP->X", {"rise_transition": values[2], "fall_transition": values[3]})]
    if reverse:
        runs.reverse()
    arc = "A->X" if place < 2 else "SLEEP->X"
    kind = handcheck.TRANSITIONS[place % 2]
    assert handcheck.largest_transition(dict(runs)) == (arc, kind, 1.42)


def test_largest_transition_of_one_arc_both_orders():
    assert handcheck.largest_transition({"A->Y": {"rise_transition": 1.1,
                                                  "fall_transition": 1.3}})[1:] == (
        "fall_transition", 1.3)
    assert handcheck.largest_transition({"A->Y": {"rise_transition": 1.3,
                                                  "fall_transition": 1.1}})[1:] == (
        "rise_transition", 1.3)


@pytest.mark.parametrize("runs", [
    {"A->X": {"rise_transition": 1.4}},
    {"A->X": {"rise_transition": 1.4, "fall_transition": 1.3}, "SLEEP->X": {}},
    {"A->X": {"rise_transition": 1.4, "fall_transition": math.nan}},
    {"A->X": {"rise_transition": 1.4, "fall_transition": None}},
    {},
], ids=["no fall", "empty run", "not finite", "none", "no run"])
def test_missing_measure_fails(runs):
    with pytest.raises(HandCheckError):
        handcheck.largest_transition(runs)


def capacitance_fit():
    return every_fit()["sky130_fd_sc_hd__lpflow_isobufsrc_2"]


def arc_runs(rise=1.5, fall=1.2):
    return {"A->X": {"rise_transition": 1.1, "fall_transition": fall},
            "SLEEP->X": {"rise_transition": rise, "fall_transition": fall}}


def test_max_capacitance_row_of_a_pin():
    row = handcheck.max_capacitance_check("isobufsrc_2", "X", capacitance_fit(), arc_runs())
    loads = capacitance_fit()["grid"]["loads_pf"]
    assert row["limit"] == handcheck.REACHES_MAX_TRANSITION
    assert row["max_capacitance_pf"] == pytest.approx((loads[-2] + loads[-1]) / 2)
    assert row["slew_ns"] == capacitance_fit()["grid"]["slews_ns"][-1]
    assert (row["arc"], row["edge"], row["direct_ns"]) == ("SLEEP->X", "rise", 1.5)
    assert row["passed"] is True

    at_grid = capacitance_fit()
    at_grid["max_capacitance_pf"]["X"] = at_grid["grid"]["loads_pf"][-1]
    row = handcheck.max_capacitance_check("isobufsrc_2", "X", at_grid, arc_runs(rise=1.0))
    assert row["limit"] == handcheck.LARGEST_LOAD and row["passed"] is True


def garbled(change):
    record = capacitance_fit()
    change(record)
    return record


@pytest.mark.parametrize("record", [
    garbled(lambda record: record["max_capacitance_pf"].pop("X")),
    garbled(lambda record: record.pop("max_capacitance_pf")),
    garbled(lambda record: record["max_capacitance_pf"].update(X=None)),
    garbled(lambda record: record["max_capacitance_pf"].update(X=math.nan)),
    garbled(lambda record: record.pop("max_transition_ns")),
    garbled(lambda record: record.update(max_transition_ns="1.5")),
    garbled(lambda record: record["max_capacitance_pf"].update(
        X=record["grid"]["loads_pf"][-1] * 1.01)),
    garbled(lambda record: record["max_capacitance_pf"].update(
        X=record["grid"]["loads_pf"][0] * 0.99)),
    garbled(lambda record: record.pop("grid")),
], ids=["no pin", "no max_capacitance", "none", "not finite", "no max_transition",
        "text max_transition", "past the largest load", "below the smallest load", "no grid"])
def test_garbled_fit_record_fails(record):
    with pytest.raises(HandCheckError):
        handcheck.max_capacitance_check("isobufsrc_2", "X", record, arc_runs())


def test_cell_without_fit_fails(tmp_path, recorded_runs):
    fits = every_fit()
    del fits["sky130_fd_sc_hd__lpflow_inputiso1p_1"]
    with pytest.raises(HandCheckError, match="no fit of sky130_fd_sc_hd__lpflow_inputiso1p_1"):
        handcheck.max_capacitance_run("tt_025C_1v80", tmp_path, fits, cells.load())


def test_no_written_cell_fails(tmp_path, recorded_runs):
    left_out = {name: "left out by the audit" for name in cells.load()}
    with pytest.raises(HandCheckError, match="no cell is written"):
        handcheck.max_capacitance_run("tt_025C_1v80", tmp_path, every_fit(), cells.load(),
                                      left_out=left_out)


# ----------------------------------------------------------------------------
# Side report
# ----------------------------------------------------------------------------

def test_side_report_gives_every_row(tmp_path, recorded_runs):
    record = handcheck.run("tt_025C_1v80", tmp_path, every_fit(), cells.load(),
                           left_out={"sky130_fd_sc_hd__lpflow_inputiso1p_1": "by the audit"})
    text = "\n".join(sidereport.max_capacitance_lines(record))
    assert text.count("### 4.1 max_capacitance against a direct run") == 1
    rows = [line for line in text.splitlines() if line.startswith("| lpflow_")]
    assert len(rows) == len(cells.load()) - 1
    assert "| lpflow_isobufsrc_2 | X |" in text and "reaches max_transition" in text
    assert "not run: lpflow_inputiso1p_1." in text


@pytest.mark.parametrize("part", [None, {"rows": [], "left_out": {}, "passed": True}],
                         ids=["missing", "empty"])
def test_side_report_refuses_a_record_without_max_capacitance(part):
    record = {"passed": True}
    if part is not None:
        record["max_capacitance"] = part
    with pytest.raises(flow.FlowError, match="max_capacitance"):
        sidereport.max_capacitance_lines(record)


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

def test_listed_miss_of_a_reference_row():
    reference_record = handcheck.reference_check(fit(), measured("reference", "capacitor"),
                                                 measured("reference", "copy"),
                                                 case()["reference"]["output_edges"])
    record = {"corner": CORNER, "reference": reference_record,
              "path": {"not_run": "a path cell is left out"}}
    key = f"project:hand:{REFERENCE}/{CORNER}/t_apd/0.0230506"
    row = next(row for row in reference_record["rows"] if not row["passed"])
    error = 100 * row["error"]
    assert handcheck.listed_misses(record, []) == ([key], [], [])
    listed = [(key, f"t_apd off the copy run ({error:+.2f} %, limit 10 %)")]
    assert handcheck.listed_misses(record, listed) == ([], [], [])
    moved = [(key, f"({error + 1.2:+.2f} %, limit 10 %)")]
    assert handcheck.listed_misses(record, moved) == ([], [], [key])
    stale = key.replace("0.0230506", "0.282311")
    assert handcheck.listed_misses(record, listed + [(stale, "(+10.5 %, limit 10 %)")])[1] == [stale]
    other_corner = key.replace(CORNER, "ss_125C_1v60")
    assert handcheck.listed_misses(record, listed + [(other_corner, "no figure")]) == ([], [], [])
    with pytest.raises(HandCheckError, match="no single error"):
        handcheck.listed_misses(record, [(key, "past the limit")])

# ----------------------------------------------------------------------------
# test_reproduce.py    written tables under a one-quantum change of the runs
# ----------------------------------------------------------------------------

import json
import math
import re

import numpy as np
import pytest

import recorded
from ivcornerfit import cells, cli, flow, reproduce, sampler, stagefit, tables
from ivcornerfit.reproduce import ReproduceError

CASES = recorded.CASES
LIBRARIES = recorded.CASES.parents[1] / "lib"
CASE_NAME = "tt_025C_1v80_reproduce.json"
CASE_PATH = CASES / CASE_NAME
NODES_NAME = "tt_025C_1v80_clkbufkapwr_8_A_nodes.json"
LIBRARY = LIBRARIES / "ivcornerfit__tt_025C_1v80.lib"
OTHER_ARCS = sorted(path.name for path in CASES.glob("tt_025C_1v80_*_nodes.json")
                    if path.name != NODES_NAME)

VALIDATION = "tt_025C_1v80"
NEW_CORNERS = ("tt_025C_1v50", "ss_125C_1v60")
CORNERS = (VALIDATION,) + NEW_CORNERS
NODE_NAMES = {corner: sorted(path.name for path in CASES.glob(f"{corner}_*_nodes.json"))
              for corner in CORNERS}
NEW_ARCS = [(corner, name) for corner in NEW_CORNERS for name in NODE_NAMES[corner]]


def corner_case(corner=VALIDATION):
    return recorded.load(f"{corner}_reproduce.json")


def validation_case():
    return corner_case()


def node_case(name=NODES_NAME):
    return recorded.load(name)


# Each seed runs in both signs. Before the fit ran to convergence, seed 3 in
# the negative sign changed clkbufkapwr_8's last refinement pick.
REPLAY_SEEDS = (1, 2, 3, 4)

# Listed misses of the load form (project:reproducible_load_form): one print
# quantum changes a refinement pick of clkbufkapwr_8 and of inputiso1p_1's
# SLEEP arc, and moves a two-stage table past a tenth of the rebuilt bound.
# The cases were recorded and judged with the pinned AVX2 kernels; on an
# Intel Xeon without the pin, other seeds changed the picks.
LOAD_FORM_MISS = pytest.mark.xfail(strict=True, reason="listed miss "
                                   "project:reproducible_load_form")
PICK_MISSES = {(1, -1), (2, 1), (3, -1), (4, -1)}
OTHER_ARC_MISSES = {("tt_025C_1v80_inputiso1p_1_SLEEP_nodes.json", 1),
                    ("tt_025C_1v80_inputiso1p_1_SLEEP_nodes.json", -1),
                    ("tt_025C_1v80_inputiso1p_1_A_nodes.json", 1)}


# ----------------------------------------------------------------------------
# Refits and replays of the session
# ----------------------------------------------------------------------------

# Each refit and replay is made once per session, by whichever pytest worker
# asks first, and every test that judges it loads its own copy.

def make_refit(corner, seed, sign):
    return reproduce.refit_case(corner_case(corner), seed, sign)


def make_reference(corner, seed, sign):
    return reproduce.reference_fit(corner_case(corner), seed, sign)


def make_replay(session_runs, name, seed, sign):
    nodes = node_case(name)
    corner = nodes["corner"]
    reference, c_g = session_runs.get(("reference", corner, seed, sign), make_reference, corner,
                                      seed, sign)
    prior = None
    if corner != VALIDATION:
        prior = corner_case(corner)["cells"][nodes["cell"]]["prior"]
    return reproduce.replay_training(nodes, reference, c_g, seed, sign, prior)


def refit(session_runs, seed=None, sign=1, corner=VALIDATION):
    return session_runs.get(("refit", corner, seed, sign), make_refit, corner, seed, sign)


def replay(session_runs, seed=None, sign=1, name=NODES_NAME):
    return session_runs.get(("replay", name, seed, sign), make_replay, session_runs, name, seed,
                            sign)


def arc_names(case):
    return [(name, [(arc["related_pin"], arc["output_pin"]) for arc in record["arcs"]])
            for name, record in sorted(case["cells"].items())]


@pytest.mark.parametrize("corner", CORNERS)
def test_case_holds_every_arc_of_every_cell(corner):
    known = cells.load()
    assert arc_names(corner_case(corner)) == [
        (name, [(arc.related_pin, arc.output_pin) for arc in known[name].arcs])
        for name in sorted(known)]


@pytest.mark.parametrize("corner", NEW_CORNERS)
def test_every_arc_at_a_new_corner_trained_with_the_prior(corner):
    training = corner_case(corner)
    for record in training["cells"].values():
        assert record["prior"]["corner"] == "tt_025C_1v80"
        assert [arc["prior_used"] for arc in record["arcs"]] == [True] * len(record["arcs"])
    for name in NODE_NAMES[corner]:
        nodes = node_case(name)
        prior = training["cells"][nodes["cell"]]["prior"]
        assert nodes["prior_used"] and nodes["prior"]["sha256"] == reproduce.prior_digest(
            prior["fit"])


def test_refit_gives_the_recorded_training_values_back(session_runs):
    written, _, _ = refit(session_runs)
    for name, record in validation_case()["cells"].items():
        for arc in record["arcs"]:
            arc_tables = written[name][f"{arc['related_pin']}->{arc['output_pin']}"]
            for (slew, load), result in zip(arc["points"], arc["results"]):
                for kind, value in result.items():
                    table = arc_tables[kind]
                    assert tables.bilinear(table, slew, load) == pytest.approx(
                        value, rel=stagefit.TRAINING_SHARE * stagefit.BOUND_SHARE, abs=0.001)


@pytest.mark.parametrize("corner", CORNERS)
def test_refit_gives_the_committed_library(session_runs, corner):
    base = refit(session_runs, corner=corner)[0]
    committed = reproduce.library_tables(LIBRARIES / f"ivcornerfit__{corner}.lib",
                                         corner_case(corner))
    worst = reproduce.largest(reproduce.cell_moves(committed, base))
    assert worst.share <= 1, worst


@pytest.mark.parametrize("sign", [pytest.param(sign, marks=LOAD_FORM_MISS) for sign in (1, -1)])
def test_refit_moves_no_entry_past_a_tenth_of_the_rebuilt_bound(session_runs, sign):
    base, _, _ = refit(session_runs)
    moved, _, _ = refit(session_runs, reproduce.PERTURBATION_SEED, sign)
    worst = reproduce.largest(reproduce.cell_moves(base, moved))
    assert worst.share <= 1, worst


def test_reference_fit_alone_matches_the_whole_refit(session_runs):
    _, stages, c_g = refit(session_runs, reproduce.PERTURBATION_SEED, -1)
    alone, alone_c_g = reproduce.reference_fit(validation_case(), reproduce.PERTURBATION_SEED, -1)
    assert alone_c_g == c_g and alone == stages


@pytest.mark.parametrize("seed, sign", [
    pytest.param(seed, sign, marks=LOAD_FORM_MISS) if (seed, sign) in PICK_MISSES else (seed, sign)
    for seed in REPLAY_SEEDS for sign in (1, -1)])
def test_replayed_training_holds_its_picks_or_its_tables(session_runs, seed, sign):
    base = replay(session_runs)
    moved = replay(session_runs, seed, sign)
    worst = reproduce.largest([reproduce.table_move(kind, table, moved.tables[kind])
                               for kind, table in base.tables.items()])
    assert moved.picks == base.picks or worst.share <= 1, (
        sorted(set(base.picks) ^ set(moved.picks)), worst)
    assert worst.share <= 1, worst


@pytest.mark.parametrize("name, sign", [
    pytest.param(name, sign, marks=LOAD_FORM_MISS) if (name, sign) in OTHER_ARC_MISSES
    else (name, sign) for name in OTHER_ARCS for sign in (1, -1)])
def test_replayed_training_of_every_other_arc_holds(session_runs, name, sign):
    base = replay(session_runs, name=name)
    moved = replay(session_runs, reproduce.PERTURBATION_SEED, sign, name)
    worst = reproduce.largest([reproduce.table_move(kind, table, moved.tables[kind])
                               for kind, table in base.tables.items()])
    assert worst.share <= 1, (sorted(set(base.picks) ^ set(moved.picks)), worst)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_arc_has_a_node_case(corner):
    node_cases = [node_case(name) for name in NODE_NAMES[corner]]
    named = {(nodes["cell"], nodes["related_pin"]) for nodes in node_cases}
    assert named == {(name, arc.related_pin) for name, cell in cells.load().items()
                     for arc in cell.arcs}
    assert {nodes["corner"] for nodes in node_cases} == {corner}


def test_replay_reaches_the_recorded_training_set(session_runs):
    picks = replay(session_runs).picks
    nodes = node_case()
    trained = validation_case()["cells"][nodes["cell"]]["arcs"][0]["points"]
    slews, loads = nodes["grid"]["slews_ns"], nodes["grid"]["loads_pf"]
    assert [[slews[i], loads[j]] for i, j in picks] == trained


def test_replay_of_the_reference_inverter_takes_no_reference():
    nodes = node_case("tt_025C_1v80_clkinvkapwr_1_A_nodes.json")
    training = validation_case()
    reference, c_g = reproduce.reference_fit(training)
    picks = reproduce.replay_training(nodes, reference, c_g).picks
    trained = training["cells"][flow.REFERENCE_CELL]["arcs"][0]["points"]
    slews, loads = nodes["grid"]["slews_ns"], nodes["grid"]["loads_pf"]
    assert [[slews[i], loads[j]] for i, j in picks] == trained


# ----------------------------------------------------------------------------
# Refits and replays at the new corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("corner", NEW_CORNERS)
def test_refit_at_a_new_corner_moves_no_entry_past_the_limit(session_runs, corner, sign):
    base, _, _ = refit(session_runs, corner=corner)
    moved, _, _ = refit(session_runs, reproduce.PERTURBATION_SEED, sign, corner)
    worst = reproduce.largest(reproduce.cell_moves(base, moved))
    assert worst.share <= 1, worst


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("corner, name", NEW_ARCS)
def test_replayed_training_at_a_new_corner_holds(session_runs, corner, name, sign):
    base = replay(session_runs, name=name)
    moved = replay(session_runs, reproduce.PERTURBATION_SEED, sign, name)
    row = reproduce.replay_move(node_case(name), base, moved, reproduce.PERTURBATION_SEED, sign)
    assert row["move"].share <= 1, (row["changed"], row["move"])


@pytest.mark.parametrize("corner, name", NEW_ARCS)
def test_replay_at_a_new_corner_reaches_the_recorded_training_set(session_runs, corner, name):
    nodes = node_case(name)
    base = replay(session_runs, name=name)
    trained = next(arc for arc in corner_case(corner)["cells"][nodes["cell"]]["arcs"]
                   if arc["related_pin"] == nodes["related_pin"])
    slews, loads = nodes["grid"]["slews_ns"], nodes["grid"]["loads_pf"]
    assert [[slews[i], loads[j]] for i, j in base.picks] == trained["points"]
    assert base.prior_used and base.prior_reason is None


def test_refit_of_a_new_corner_in_one_process_matches_the_session_runs(session_runs):
    corner = NEW_CORNERS[0]
    stages, c_g = reproduce.reference_fit(corner_case(corner), reproduce.PERTURBATION_SEED, -1)
    _, kept, kept_c_g = refit(session_runs, reproduce.PERTURBATION_SEED, -1, corner)
    assert (stages, c_g) == (kept, kept_c_g)


# ----------------------------------------------------------------------------
# Print quantum and perturbation
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("value, quantum", [
    (0.01519898, 1e-8),
    (1.29875, 1e-6),
    (9.999999, 1e-6),
    (-0.0187, 1e-8),
    (0.0024476861, 1e-9),
])
def test_print_quantum_is_the_last_of_seven_digits(value, quantum):
    assert reproduce.print_quantum(value) == pytest.approx(quantum, rel=1e-12)


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf, "0.1", None])
def test_value_without_a_quantum_fails(value):
    with pytest.raises(ReproduceError):
        reproduce.print_quantum(value)


def test_perturbation_moves_each_figure_one_quantum_and_mirrors():
    results = validation_case()["cells"][flow.REFERENCE_CELL]["arcs"][0]["results"][:5]
    up = reproduce.perturbed(results, 7)
    down = reproduce.perturbed(results, 7, -1)
    assert up == reproduce.perturbed(results, 7)
    steps = []
    for original, raised, lowered in zip(results, up, down):
        assert set(raised) == set(original)
        for name, value in original.items():
            quantum = reproduce.print_quantum(value)
            assert abs(raised[name] - value) == pytest.approx(quantum, rel=1e-6)
            assert raised[name] - value == pytest.approx(value - lowered[name], rel=1e-6)
            steps.append(np.sign(raised[name] - value))
    assert 1 in steps and -1 in steps


# ----------------------------------------------------------------------------
# Judging a move
# ----------------------------------------------------------------------------

def corner_table():
    """A table whose four corners all differ (ns)."""
    return tables.Table([0.01, 0.1, 1.5], [0.001, 0.01, 0.1],
                        [[0.020, 0.050, 0.300], [0.040, 0.080, 0.350], [0.400, 0.450, 0.700]])


def moved_at(i, j, new_value):
    table = corner_table()
    values = table.values.copy()
    values[i, j] = new_value
    return tables.Table(table.index_1, table.index_2, values)


def test_move_just_inside_a_tenth_of_a_percent_stands():
    move = reproduce.table_move("t", corner_table(), moved_at(2, 2, 0.700 * (1 + 0.00099)))
    assert move.share == pytest.approx(0.99, rel=1e-6) and move.share <= 1
    assert (move.slew, move.load) == (1.5, 0.1)


def test_move_just_past_a_tenth_of_a_percent_fails():
    move = reproduce.table_move("t", corner_table(), moved_at(2, 2, 0.700 * (1 + 0.00101)))
    assert move.share == pytest.approx(1.01, rel=1e-6) and move.share > 1


def test_small_entry_is_held_to_a_twentieth_of_a_picosecond():
    inside = reproduce.table_move("t", corner_table(), moved_at(0, 0, 0.020 + 0.0000499))
    past = reproduce.table_move("t", corner_table(), moved_at(0, 0, 0.020 - 0.0000501))
    assert inside.share < 1 < past.share
    assert (past.slew, past.load) == (0.01, 0.001)


def test_changed_axes_are_past_every_limit():
    table = corner_table()
    wider = tables.Table([0.01, 0.1, 0.5, 1.5], table.index_2,
                         np.vstack([table.values[:2], [[0.2, 0.25, 0.5]], table.values[2:]]))
    move = reproduce.table_move("t", table, wider)
    assert math.isinf(move.share) and move.note == "index_1 changed from 3 to 4 points"


def test_axis_rounded_to_ten_decimals_is_the_same_axis():
    table = corner_table()
    rounded = tables.Table([0.01, 0.1 + 4e-11, 1.5], table.index_2, table.values)
    assert reproduce.table_move("t", table, rounded).share == 0


def test_moved_axis_of_the_same_length_is_past_every_limit():
    table = corner_table()
    shifted = tables.Table(table.index_1, [0.001, 0.02, 0.1], table.values)
    move = reproduce.table_move("t", table, shifted)
    assert math.isinf(move.share) and move.note == "index_2 changed from 3 to 3 points"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_move_is_found_in_either_order(order):
    small = reproduce.Move("small", 0.4, 0.0004)
    big = reproduce.Move("big", 1.3, 0.0013)
    moves = [small, big]
    assert reproduce.largest([moves[k] for k in order]).where == "big"


def test_no_moves_fail():
    with pytest.raises(ReproduceError):
        reproduce.largest([])


def test_table_missing_from_a_refit_fails(session_runs):
    base, _, _ = refit(session_runs)
    moved, _, _ = refit(session_runs)
    del moved[flow.REFERENCE_CELL]["A->Y"]["cell_fall"]
    with pytest.raises(ReproduceError, match="missing"):
        reproduce.cell_moves(base, moved)


# ----------------------------------------------------------------------------
# Missing and garbled cases
# ----------------------------------------------------------------------------

def test_case_without_the_reference_inverter_fails():
    case = validation_case()
    del case["cells"][flow.REFERENCE_CELL]
    with pytest.raises(ReproduceError, match="no sky130_fd_sc_hd__lpflow_clkinvkapwr_1"):
        reproduce.refit_case(case)


@pytest.mark.parametrize("prior_used, message", [
    (True, "trained with the validation corner's prior, which the case does not carry"),
    (None, "does not say whether"),
    ("missing", "does not say whether"),
])
def test_case_trained_with_a_prior_that_it_does_not_carry_is_refused(prior_used, message):
    case = validation_case()
    arc = case["cells"]["sky130_fd_sc_hd__lpflow_isobufsrc_2"]["arcs"][1]
    if prior_used == "missing":
        del arc["prior_used"]
    else:
        arc["prior_used"] = prior_used
    with pytest.raises(ReproduceError, match=f"isobufsrc_2 SLEEP->X: .*{message}"):
        reproduce.refit_case(case)


def test_node_case_trained_with_a_prior_that_it_does_not_carry_is_refused():
    reference, c_g = reproduce.reference_fit(validation_case())
    nodes = node_case()
    nodes["prior_used"] = True
    with pytest.raises(ReproduceError, match="clkbufkapwr_8 A->X: .*prior, which the case "
                                             "does not carry"):
        reproduce.replay_training(nodes, reference, c_g)


def test_fit_that_cannot_stand_names_its_cell_and_arc():
    case = validation_case()
    arc = case["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_4"]["arcs"][0]
    arc["points"], arc["results"] = arc["points"][:5], arc["results"][:5]
    with pytest.raises(ReproduceError, match="clkinvkapwr_4 A->Y: .*too few"):
        reproduce.refit_case(case)


def test_library_without_a_cell_of_the_case_fails(tmp_path):
    text = LIBRARY.read_text()
    start = text.index('cell ("sky130_fd_sc_hd__lpflow_isobufsrc_2")')
    end = text.index('cell ("sky130_fd_sc_hd__lpflow_inputiso1p_1")')
    shorter = tmp_path / "shorter.lib"
    shorter.write_text(text[:start] + text[end:])
    with pytest.raises(ReproduceError, match="isobufsrc_2"):
        reproduce.library_tables(shorter, validation_case())


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:20000])
    with pytest.raises(ReproduceError):
        reproduce.library_tables(garbled, validation_case())


def test_node_case_short_of_a_node_fails():
    reference, c_g = reproduce.reference_fit(validation_case())
    nodes = node_case()
    del nodes["nodes"][10], nodes["results"][10]
    with pytest.raises(ReproduceError, match="48 runs"):
        reproduce.replay_training(nodes, reference, c_g)


def test_node_case_with_a_node_moved_fails():
    reference, c_g = reproduce.reference_fit(validation_case())
    nodes = node_case()
    nodes["nodes"][0] = [0.011, nodes["nodes"][0][1]]
    with pytest.raises(ReproduceError, match="no recorded run"):
        reproduce.replay_training(nodes, reference, c_g)


def test_garbled_case_fails_in_the_command(tmp_path, capsys):
    garbled = tmp_path / "case.json"
    garbled.write_text(CASE_PATH.read_text()[:5000])
    assert cli.main(["reproduce", str(garbled)]) == 2
    assert "not readable JSON" in capsys.readouterr().err


def test_case_of_another_shape_fails_in_the_command(tmp_path, capsys):
    other = tmp_path / "case.json"
    case = validation_case()
    for record in case["cells"].values():
        for arc in record["arcs"]:
            del arc["results"]
    other.write_text(json.dumps(case))
    assert cli.main(["reproduce", str(other)]) == 2
    assert "not a training case" in capsys.readouterr().err


def test_missing_case_fails_in_the_command(tmp_path, capsys):
    assert cli.main(["reproduce", str(tmp_path / "none.json")]) == 2
    assert "is missing" in capsys.readouterr().err


def test_garbled_seed_list_fails_in_the_command(capsys):
    assert cli.main(["reproduce", str(CASE_PATH), "--seeds", "1,x"]) == 2
    assert "comma-separated list of seeds" in capsys.readouterr().err


def test_library_in_other_units_fails(tmp_path):
    other = tmp_path / "other.lib"
    other.write_text(LIBRARY.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"', 1))
    with pytest.raises(ReproduceError, match="1ns and"):
        reproduce.library_tables(other, validation_case())


# ----------------------------------------------------------------------------
# Prior of a case
# ----------------------------------------------------------------------------

NEW_CORNER = "ss_125C_1v60"
NEW_NODES_NAME = "ss_125C_1v60_inputiso1p_1_SLEEP_nodes.json"


def new_case():
    return corner_case(NEW_CORNER)


def new_nodes():
    return node_case(NEW_NODES_NAME)
REFERENCE_ARC = "A->Y"


def reference_case():
    """The reference inverter alone, whose refit takes under a second."""
    training = new_case()
    return {"corner": training["corner"],
            "cells": {flow.REFERENCE_CELL: training["cells"][flow.REFERENCE_CELL]}}


def reference_prior(case):
    return case["cells"][flow.REFERENCE_CELL]["prior"]


def test_case_at_a_new_corner_without_its_prior_fails():
    case = reference_case()
    del case["cells"][flow.REFERENCE_CELL]["prior"]
    with pytest.raises(ReproduceError, match="clkinvkapwr_1: the case at ss_125C_1v60 does "
                                             "not record the prior"):
        reproduce.refit_case(case)


@pytest.mark.parametrize("garble, message", [
    (lambda entry: entry.update(fit="{"), "holds no fit record"),
    (lambda entry: entry.pop("fit"), "holds no fit record"),
    (lambda entry: entry["fit"].pop("grid"), "the recorded prior is garbled: KeyError 'grid'"),
    (lambda entry: entry["fit"]["arcs"][0].pop("training_results"),
     "the recorded prior is garbled: KeyError 'training_results'"),
    (lambda entry: entry["fit"]["arcs"][0]["figures"]["cell_rise"].update(slew_term="x"),
     "cell_rise: slew term 'x' does not hold one value for each of"),
    (lambda entry: entry["fit"]["arcs"].clear(), "the recorded prior has no arc A->Y"),
    (lambda entry: entry["fit"].update(corner="ss_125C_1v60"), "is from ss_125C_1v60 itself"),
    (lambda entry: entry["fit"].update(cell="sky130_fd_sc_hd__lpflow_clkinvkapwr_4"),
     "is the fit of sky130_fd_sc_hd__lpflow_clkinvkapwr_4"),
    (lambda entry: entry["fit"]["training_limits"].update(without_prior=20),
     "trained to 20 runs per arc"),
    (lambda entry: entry["fit"].update(netlist_sha256="0" * 64), "digest differs"),
    (lambda entry: entry.update(runs={REFERENCE_ARC: 20}),
     "gives runs {'A->Y': 36}, but the build read {'A->Y': 20}"),
    (lambda entry: entry.update(reason="planted"), "gives reason None, but the build read"),
    (lambda entry: entry.pop("corner"), "gives corner 'tt_025C_1v80', but the build read None"),
])
def test_garbled_or_inconsistent_prior_fails(garble, message):
    case = reference_case()
    garble(reference_prior(case))
    with pytest.raises(ReproduceError, match=f"clkinvkapwr_1: .*{re.escape(message)}"):
        reproduce.refit_case(case)


def test_case_without_the_netlist_digest_fails():
    case = reference_case()
    del case["cells"][flow.REFERENCE_CELL]["netlist_sha256"]
    with pytest.raises(ReproduceError, match="records no netlist digest"):
        reproduce.refit_case(case)


def test_arc_trained_with_a_prior_that_the_case_left_out_fails():
    case = reference_case()
    case["cells"][flow.REFERENCE_CELL]["prior"] = None
    with pytest.raises(ReproduceError, match="clkinvkapwr_1 A->Y: .*prior, which the case does "
                                             "not carry"):
        reproduce.refit_case(case)


def test_arc_that_neither_kept_nor_dropped_its_prior_fails():
    case = reference_case()
    arc = case["cells"][flow.REFERENCE_CELL]["arcs"][0]
    arc["prior_used"], arc["prior_reason"] = False, "no prior"
    with pytest.raises(ReproduceError, match="says neither that the arc kept it nor that it "
                                             "was dropped"):
        reproduce.refit_case(case)


def test_refit_of_a_dropped_prior_fits_without_it():
    case = reference_case()
    kept, _, _ = reproduce.refit_case(case)
    record = case["cells"][flow.REFERENCE_CELL]
    arc = record["arcs"][0]
    arc["prior_used"], arc["prior_reason"] = False, "dropped at 8 runs: planted"
    dropped, _, _ = reproduce.refit_case(case)
    slews = np.array(record["grid"]["slews_ns"])
    loads = np.array(record["grid"]["loads_pf"])
    figures, _ = stagefit.fit_arc(arc["points"], arc["results"], slews, loads, None,
                                  record["c_g_pf"], arc["stage_depth"])
    alone = {flow.REFERENCE_CELL: {REFERENCE_ARC: flow.fill_arc(figures, slews, loads)}}
    assert reproduce.largest(reproduce.cell_moves(alone, dropped)).share == 0
    assert reproduce.largest(reproduce.cell_moves(kept, dropped)).share > 1


# ----------------------------------------------------------------------------
# Prior of a node case
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def new_reference():
    return reproduce.reference_fit(new_case())


def node_prior():
    return new_case()["cells"][new_nodes()["cell"]]["prior"]


@pytest.mark.parametrize("change, given, message", [
    (lambda nodes: nodes["prior"].update(sha256="0" * 64), True,
     "not the one that the node case was trained with"),
    (lambda nodes: nodes.pop("prior"), True, "at ss_125C_1v60 does not record the prior"),
    (lambda nodes: None, False, "trained with a prior that the training case does not carry"),
    (lambda nodes: nodes.update(prior=None), True, "trained without a prior, but one was given"),
    (lambda nodes: nodes.pop("training_limits"), True, "does not record its training counts"),
    (lambda nodes: nodes.pop("netlist_sha256"), True, "records no netlist digest"),
])
def test_node_case_with_its_prior_missing_or_mismatched_fails(new_reference, change, given,
                                                              message):
    nodes = new_nodes()
    change(nodes)
    with pytest.raises(ReproduceError, match=re.escape(message)):
        reproduce.replay_training(nodes, *new_reference, prior=node_prior() if given else None)


def test_node_case_of_another_corner_fails_in_the_survey():
    with pytest.raises(ReproduceError, match="has no cell in the training case at ss_125C_1v60"):
        reproduce.survey(new_case(), [node_case("tt_025C_1v50_inputiso1p_1_SLEEP_nodes.json")])


def planted_drop(monkeypatch):
    """Every fit with a prior fails, so train_arc drops the prior at its
    first sample."""
    original = stagefit.fit_arc

    def fit_arc(points, *args, priors=None, **kwargs):
        if priors:
            raise stagefit.FitError("planted: the prior cannot stand")
        return original(points, *args, priors=priors, **kwargs)
    monkeypatch.setattr(stagefit, "fit_arc", fit_arc)


def dropped_nodes():
    """The node case as a build that dropped the prior at 8 runs records it,
    trained to 16 runs without the prior to keep the replay short."""
    nodes = new_nodes()
    nodes["training_limits"]["without_prior"] = 16
    nodes["prior_used"], nodes["prior_reason"] = False, "dropped at 8 runs: planted"
    return nodes


def test_replay_drops_the_prior_as_the_build_did(new_reference, monkeypatch):
    planted_drop(monkeypatch)
    replayed = reproduce.replay_training(dropped_nodes(), *new_reference, prior=node_prior())
    assert not replayed.prior_used
    assert replayed.prior_reason.startswith("dropped at 8 runs: planted")
    slews = np.array(new_nodes()["grid"]["slews_ns"])
    loads = np.array(new_nodes()["grid"]["loads_pf"])
    assert len(replayed.picks) == 16
    assert replayed.picks[:12] == [tuple(node) for node in sampler.initial_points(slews, loads)]


def test_replay_that_drops_a_prior_which_the_build_kept_fails(new_reference, monkeypatch):
    planted_drop(monkeypatch)
    nodes = dropped_nodes()
    nodes["prior_used"], nodes["prior_reason"] = True, None
    with pytest.raises(ReproduceError, match="the replay's prior was dropped at 8 runs, the "
                                             "build's kept"):
        reproduce.replay_training(nodes, *new_reference, prior=node_prior())


def test_replay_that_keeps_a_prior_which_the_build_dropped_fails(new_reference):
    with pytest.raises(ReproduceError, match="the replay's prior was kept, the build's dropped "
                                             "at 8 runs"):
        reproduce.replay_training(dropped_nodes(), *new_reference, prior=node_prior())


@pytest.mark.parametrize("base_used, moved_used", [(True, False), (False, True)])
def test_prior_kept_in_one_replay_and_dropped_in_the_other_is_past_every_limit(base_used,
                                                                                moved_used):
    table = corner_table()
    kinds = dict.fromkeys(reproduce.KINDS, table)

    def replayed(used):
        return reproduce.Replay([(0, 0)], kinds, used, None if used else "dropped at 8 runs: x")
    row = reproduce.replay_move(new_nodes(), replayed(base_used), replayed(moved_used), 1, 1)
    assert math.isinf(row["move"].share)
    same = reproduce.replay_move(new_nodes(), replayed(base_used), replayed(base_used), 1, 1)
    assert same["move"].share == 0


def test_new_corner_case_without_its_prior_fails_in_the_command(tmp_path, capsys):
    case = new_case()
    del case["cells"][flow.REFERENCE_CELL]["prior"]
    path = tmp_path / "case.json"
    path.write_text(json.dumps(case))
    assert cli.main(["reproduce", str(path)]) == 2
    assert "does not record the prior" in capsys.readouterr().err


def test_garbled_new_corner_case_fails_in_the_command(tmp_path, capsys):
    garbled = tmp_path / "case.json"
    garbled.write_text((CASES / "ss_125C_1v60_reproduce.json").read_text()[:30000])
    assert cli.main(["reproduce", str(garbled)]) == 2
    assert "not readable JSON" in capsys.readouterr().err

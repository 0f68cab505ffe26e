# ----------------------------------------------------------------------------
# test_reproduce.py    written tables under a one-quantum change of the runs
# ----------------------------------------------------------------------------

import copy
import json
import math
from pathlib import Path

import numpy as np
import pytest

from ivcornerfit import cells, cli, flow, reproduce, stagefit, tables
from ivcornerfit.reproduce import ReproduceError

CASES = Path(__file__).parent / "cases"
CASE_PATH = CASES / "tt_025C_1v80_reproduce.json"
NODES_PATH = CASES / "tt_025C_1v80_clkbufkapwr_8_A_nodes.json"
LIBRARY = Path(__file__).parents[1] / "lib" / "ivcornerfit__tt_025C_1v80.lib"
CASE = json.loads(CASE_PATH.read_text())
NODES = json.loads(NODES_PATH.read_text())
OTHER_ARCS = sorted(path.name for path in CASES.glob("tt_025C_1v80_*_nodes.json")
                    if path != NODES_PATH)

# Each seed runs in both signs. Before the fit ran to convergence, seed 3 in
# the negative sign changed clkbufkapwr_8's last refinement pick.
REPLAY_SEEDS = (1, 2, 3, 4)


# ----------------------------------------------------------------------------
# Refits of the recorded cases
# ----------------------------------------------------------------------------

REFITS, REPLAYS = {}, {}


def refit(seed=None, sign=1):
    if (seed, sign) not in REFITS:
        REFITS[seed, sign] = reproduce.refit_case(CASE, seed, sign)
    return REFITS[seed, sign]


def replay(seed=None, sign=1, name=NODES_PATH.name):
    if (name, seed, sign) not in REPLAYS:
        nodes = json.loads((CASES / name).read_text())
        reference, c_g = reproduce.reference_fit(CASE, seed, sign)
        REPLAYS[name, seed, sign] = reproduce.replay_training(nodes, reference, c_g, seed, sign)
    return REPLAYS[name, seed, sign]


def test_case_holds_every_arc_of_every_cell():
    known = cells.load()
    assert set(CASE["cells"]) == set(known)
    for name, cell in known.items():
        recorded = [(arc["related_pin"], arc["output_pin"]) for arc in CASE["cells"][name]["arcs"]]
        assert recorded == [(arc.related_pin, arc.output_pin) for arc in cell.arcs]


def test_refit_gives_the_recorded_training_values_back():
    written, _, _ = refit()
    for name, record in CASE["cells"].items():
        for arc in record["arcs"]:
            arc_tables = written[name][f"{arc['related_pin']}->{arc['output_pin']}"]
            for (slew, load), result in zip(arc["points"], arc["results"]):
                for kind, value in result.items():
                    table = arc_tables[kind]
                    assert tables.bilinear(table, slew, load) == pytest.approx(
                        value, rel=stagefit.TRAINING_SHARE * stagefit.BOUND_SHARE, abs=0.001)


def test_refit_gives_the_committed_library():
    base, _, _ = refit()
    committed = reproduce.library_tables(LIBRARY, CASE)
    worst = reproduce.largest(reproduce.cell_moves(committed, base))
    assert worst.share <= 1, worst


@pytest.mark.parametrize("sign", (1, -1))
def test_refit_moves_no_entry_past_a_tenth_of_the_rebuilt_bound(sign):
    base, _, _ = refit()
    moved, _, _ = refit(reproduce.PERTURBATION_SEED, sign)
    worst = reproduce.largest(reproduce.cell_moves(base, moved))
    assert worst.share <= 1, worst


def test_reference_fit_alone_matches_the_whole_refit():
    _, stages, c_g = refit(reproduce.PERTURBATION_SEED, -1)
    alone, alone_c_g = reproduce.reference_fit(CASE, reproduce.PERTURBATION_SEED, -1)
    assert alone_c_g == c_g and alone == stages


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("seed", REPLAY_SEEDS)
def test_replayed_training_holds_its_picks_or_its_tables(seed, sign):
    picks, written = replay()
    moved_picks, moved = replay(seed, sign)
    worst = reproduce.largest([reproduce.table_move(kind, table, moved[kind])
                               for kind, table in written.items()])
    assert moved_picks == picks or worst.share <= 1, (sorted(set(picks) ^ set(moved_picks)),
                                                       worst)
    assert worst.share <= 1, worst


@pytest.mark.parametrize("sign", (1, -1))
@pytest.mark.parametrize("name", OTHER_ARCS)
def test_replayed_training_of_every_other_arc_holds(name, sign):
    picks, written = replay(name=name)
    moved_picks, moved = replay(reproduce.PERTURBATION_SEED, sign, name)
    worst = reproduce.largest([reproduce.table_move(kind, table, moved[kind])
                               for kind, table in written.items()])
    assert worst.share <= 1, (sorted(set(picks) ^ set(moved_picks)), worst)


def test_every_arc_has_a_node_case():
    named = {(json.loads((CASES / name).read_text())["cell"],
              json.loads((CASES / name).read_text())["related_pin"])
             for name in OTHER_ARCS + [NODES_PATH.name]}
    assert named == {(name, arc.related_pin) for name, cell in cells.load().items()
                     for arc in cell.arcs}


def test_replay_reaches_the_recorded_training_set():
    picks, _ = replay()
    recorded = CASE["cells"][NODES["cell"]]["arcs"][0]["points"]
    slews, loads = NODES["grid"]["slews_ns"], NODES["grid"]["loads_pf"]
    assert [[slews[i], loads[j]] for i, j in picks] == recorded


def test_replay_of_the_reference_inverter_takes_no_reference():
    nodes = json.loads((CASES / "tt_025C_1v80_clkinvkapwr_1_A_nodes.json").read_text())
    reference, c_g = reproduce.reference_fit(CASE)
    picks, _ = reproduce.replay_training(nodes, reference, c_g)
    recorded = CASE["cells"][flow.REFERENCE_CELL]["arcs"][0]["points"]
    slews, loads = nodes["grid"]["slews_ns"], nodes["grid"]["loads_pf"]
    assert [[slews[i], loads[j]] for i, j in picks] == recorded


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
    results = CASE["cells"][flow.REFERENCE_CELL]["arcs"][0]["results"][:5]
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


def test_table_missing_from_a_refit_fails():
    base, _, _ = refit()
    moved = copy.deepcopy(base)
    del moved[flow.REFERENCE_CELL]["A->Y"]["cell_fall"]
    with pytest.raises(ReproduceError, match="missing"):
        reproduce.cell_moves(base, moved)


# ----------------------------------------------------------------------------
# Missing and garbled cases
# ----------------------------------------------------------------------------

def test_case_without_the_reference_inverter_fails():
    case = copy.deepcopy(CASE)
    del case["cells"][flow.REFERENCE_CELL]
    with pytest.raises(ReproduceError, match="no sky130_fd_sc_hd__lpflow_clkinvkapwr_1"):
        reproduce.refit_case(case)


@pytest.mark.parametrize("prior_used, message", [
    (True, "trained with the validation corner's prior"),
    (None, "trained with the validation corner's prior"),
    ("missing", "does not say whether"),
])
def test_case_trained_with_the_prior_is_refused(prior_used, message):
    case = copy.deepcopy(CASE)
    arc = case["cells"]["sky130_fd_sc_hd__lpflow_isobufsrc_2"]["arcs"][1]
    if prior_used == "missing":
        del arc["prior_used"]
    else:
        arc["prior_used"] = prior_used
    with pytest.raises(ReproduceError, match=f"isobufsrc_2 SLEEP->X: .*{message}"):
        reproduce.refit_case(case)


def test_node_case_trained_with_the_prior_is_refused():
    reference, c_g = reproduce.reference_fit(CASE)
    nodes = copy.deepcopy(NODES)
    nodes["prior_used"] = True
    with pytest.raises(ReproduceError, match="clkbufkapwr_8 A->X: .*prior"):
        reproduce.replay_training(nodes, reference, c_g)


def test_fit_that_cannot_stand_names_its_cell_and_arc():
    case = copy.deepcopy(CASE)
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
        reproduce.library_tables(shorter, CASE)


def test_garbled_library_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text()[:20000])
    with pytest.raises(ReproduceError):
        reproduce.library_tables(garbled, CASE)


def test_node_case_short_of_a_node_fails():
    reference, c_g = reproduce.reference_fit(CASE)
    nodes = copy.deepcopy(NODES)
    del nodes["nodes"][10], nodes["results"][10]
    with pytest.raises(ReproduceError, match="48 runs"):
        reproduce.replay_training(nodes, reference, c_g)


def test_node_case_with_a_node_moved_fails():
    reference, c_g = reproduce.reference_fit(CASE)
    nodes = copy.deepcopy(NODES)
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
    case = copy.deepcopy(CASE)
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
        reproduce.library_tables(other, CASE)

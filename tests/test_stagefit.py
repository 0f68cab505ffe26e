# ----------------------------------------------------------------------------
# test_stagefit.py    stage depth, slew term form and its steepness
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import recorded
from ivcornerfit import cells, kit, stagefit
from ivcornerfit.kit import KitError
from ivcornerfit.stagefit import FitError

SLEWS = np.array([0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5])
LOADS = np.array([0.0005, 0.00131413, 0.00345385, 0.00907758, 0.0238581, 0.0627052, 0.164805])

DEPTHS = {
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_1":  {"A": 1},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_4":  {"A": 1},
    "sky130_fd_sc_hd__lpflow_clkinvkapwr_16": {"A": 1},
    "sky130_fd_sc_hd__lpflow_clkbufkapwr_8":  {"A": 2},
    "sky130_fd_sc_hd__lpflow_isobufsrc_2":    {"A": 2, "SLEEP": 1},
    "sky130_fd_sc_hd__lpflow_inputiso1p_1":   {"A": 2, "SLEEP": 2},
}


# ----------------------------------------------------------------------------
# Stage depth from the kit's netlists
# ----------------------------------------------------------------------------

def test_stage_depth_of_every_arc():
    found = {}
    for cell in cells.load().values():
        rails = {pin.name for pin in cell.pg_pins}
        text = kit.subcircuit(cell.name)
        found[cell.name] = {arc.related_pin: kit.stage_depth(text, arc.related_pin,
                                                              arc.output_pin, rails)
                            for arc in cell.arcs}
    assert found == DEPTHS


CHAIN = """.subckt chain A VGND VPWR X
X0 n1 A VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 n1 A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X2 n2 n1 VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 n2 n1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
X4 X n2 VGND VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 X n2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
.ends
"""


@pytest.mark.parametrize("cell, pin, output, depth", [
    ("sky130_fd_sc_hd__a21oi_1", "A2", "Y", 1),
    ("sky130_fd_sc_hd__o21ai_0", "A1", "Y", 1),
    ("sky130_fd_sc_hd__a21o_1", "A2", "X", 2),
    ("sky130_fd_sc_hd__lpflow_inputisolatch_1", "D", "Q", 2),
    ("sky130_fd_sc_hd__lpflow_inputisolatch_1", "SLEEP_B", "Q", 3),
])
def test_stage_depth_of_a_pin_at_the_rail_end_of_a_stack(cell, pin, output, depth):
    rails = {"VGND", "VNB", "VPB", "VPWR"}
    assert kit.stage_depth(kit.subcircuit(cell), pin, output, rails) == depth


def test_stage_depth_counts_three_stages():
    assert kit.stage_depth(CHAIN, "A", "X", {"VGND", "VPWR"}) == 3
    assert kit.stage_depth(CHAIN, "n2", "X", {"VGND", "VPWR"}) == 1


def test_stage_depth_fails_without_a_path():
    with pytest.raises(KitError, match="reaches no device"):
        kit.stage_depth(CHAIN, "B", "X", {"VGND", "VPWR"})
    with pytest.raises(KitError, match="no transistors"):
        kit.stage_depth(".subckt empty A X\n.ends\n", "A", "X", set())


def test_garbled_device_line_fails():
    garbled = CHAIN.replace("sky130_fd_pr__nfet_01v8 w=420000u l=150000u\nX1",
                            "sky130_fd_pr__res_generic_po w=420000u l=150000u\nX1")
    with pytest.raises(KitError, match="neither pfet nor nfet"):
        kit.stage_depth(garbled, "A", "X", {"VGND", "VPWR"})
    with pytest.raises(KitError, match="not a transistor with a width"):
        kit.stage_depth(CHAIN.replace("w=420000u ", "", 1), "A", "X", {"VGND", "VPWR"})


# ----------------------------------------------------------------------------
# Share of the load term in r
# ----------------------------------------------------------------------------

def test_load_share_by_depth():
    assert stagefit.load_share_for(1) == 1.0
    assert stagefit.load_share_for(2) == 0.0
    assert stagefit.load_share_for(3) == 0.0
    with pytest.raises(FitError):
        stagefit.load_share_for(0)


def test_fit_takes_the_share_of_its_depth():
    case = recorded.load("tt_025C_1v80_training.json")
    data = case["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]
    figures, _ = stagefit.fit_arc(data["points"], data["results"], SLEWS, LOADS, None,
                                  data["c_g_pf"], 1, slow_form="ratio")
    assert {figure.load_share for figure in figures.values()} == {1.0}

    # the load-free r cannot stand for the inverter, whose ramp meets the output stage
    with pytest.raises(FitError, match="misses its training point"):
        stagefit.fit_arc(data["points"], data["results"], SLEWS, LOADS, None, data["c_g_pf"], 2,
                         slow_form="ratio")


def test_two_stage_slew_term_does_not_see_the_load():
    limits = (0.05, 0.4, -1.0, 1.0)
    slew = 1.5
    figure = stagefit.FigureFit("cell_rise", "delay", 0.05, 2.0, limits, np.zeros((0, 2)),
                                np.zeros(0), stagefit.frame_of(SLEWS, LOADS), load_share=0.0)
    small, large = figure.model(slew, 0.001), figure.model(slew, 0.1)
    assert large - small == pytest.approx(2.0 * 0.099, rel=1e-12)

    one_stage = stagefit.FigureFit("cell_rise", "delay", 0.05, 2.0, limits, np.zeros((0, 2)),
                                   np.zeros(0), stagefit.frame_of(SLEWS, LOADS))
    moved = one_stage.model(slew, 0.1) - one_stage.model(slew, 0.001)
    assert abs(moved - 2.0 * 0.099) > 0.01


# ----------------------------------------------------------------------------
# Steepness of the slew term
# ----------------------------------------------------------------------------

def test_steepness_limit_spans_one_slew_interval():
    limit = stagefit.steepness_limit(SLEWS)
    assert limit == pytest.approx(2 * math.log(9) / float(np.max(np.diff(np.log(SLEWS)))))
    assert limit == pytest.approx(5.262, abs=1e-3)

    # a sigmoid at the limit rises from 10 % to 90 % over exactly that interval
    low = stagefit.slew_share(0.1, 0.1 * math.exp(math.log(9) / limit), (0, 1, 0, limit))
    high = stagefit.slew_share(0.1, 0.1 * math.exp(-math.log(9) / limit), (0, 1, 0, limit))
    assert (float(low), float(high)) == pytest.approx((0.1, 0.9), abs=1e-9)


def test_steepness_limit_takes_the_widest_interval():
    uneven = np.array([0.01, 0.02, 0.08, 0.1])
    assert stagefit.steepness_limit(uneven) == pytest.approx(2 * math.log(9) / math.log(4))
    assert stagefit.steepness_limit(np.array([0.01, 0.04, 0.05, 0.06])) == \
        pytest.approx(2 * math.log(9) / math.log(4))


def test_steepness_limit_refuses_a_bad_grid():
    with pytest.raises(FitError):
        stagefit.steepness_limit(np.array([0.1, 0.1, 0.2]))
    with pytest.raises(FitError):
        stagefit.steepness_limit(np.array([0.2, 0.1]))
    with pytest.raises(FitError):
        stagefit.steepness_limit(np.array([0.1]))


def test_fit_keeps_the_steepness_limit():
    grid_s, grid_c = np.meshgrid(SLEWS, LOADS, indexing="ij")
    points = np.column_stack([grid_s.ravel(), grid_c.ravel()])
    steep = (0.02, 0.3, -1.5, 10.0)
    values = stagefit.model_value(0.03 + 3.0 * points[:, 1], points[:, 0], steep, "delay")
    limit = stagefit.steepness_limit(SLEWS)
    figure = stagefit.fit_figure("cell_rise", "delay", points, values,
                                 stagefit.frame_of(SLEWS, LOADS), free_slope=True,
                                 steepest=limit)
    assert figure.limits[3] <= limit + 1e-12
    free = stagefit.fit_figure("cell_rise", "delay", points, values,
                               stagefit.frame_of(SLEWS, LOADS), free_slope=True)
    assert free.limits[3] > limit


# ----------------------------------------------------------------------------
# A fit judged at its own training points
# ----------------------------------------------------------------------------

def figure_missing_by(share):
    """A delay figure with no correction whose one training point lies
    share of the bound above its model (0.1 ns, so the bound is 5 ps)."""
    limits = (0.0, 0.0, 0.0, 1.0)
    figure = stagefit.FigureFit("cell_rise", "delay", 0.1, 0.0, limits,
                                np.array([[0.05, 0.01]]), np.array([0.1]),
                                stagefit.frame_of(SLEWS, LOADS))
    figure.correction = lambda scaled: np.zeros(len(scaled))
    figure.values = np.array([0.1 + share * 0.005 / (1 - 0.05 * share)])
    return figure


def test_training_miss_just_inside_stands():
    stagefit.check_training(figure_missing_by(0.49))


def test_training_miss_just_past_fails():
    with pytest.raises(FitError, match="by 0.51 of the bound"):
        stagefit.check_training(figure_missing_by(0.51))


# ----------------------------------------------------------------------------
# A fit that stops at its evaluation count
# ----------------------------------------------------------------------------

def reference_fall_case():
    case = recorded.load("tt_025C_1v80_training.json")
    record = case["cells"]["sky130_fd_sc_hd__lpflow_clkinvkapwr_1"]
    slews = np.array(record["grid"]["slews_ns"])
    loads = np.array(record["grid"]["loads_pf"])
    values = [result["fall_transition"] for result in record["results"]]
    return (record["points"], values, stagefit.frame_of(slews, loads),
            stagefit.steepness_limit(slews))


def fit_reference_fall(monkeypatch, evaluations=None):
    counts = []
    solver = stagefit.least_squares

    def counted(*args, **kwargs):
        result = solver(*args, **kwargs)
        counts.append(result.nfev)
        return result

    monkeypatch.setattr(stagefit, "least_squares", counted)
    if evaluations is not None:
        monkeypatch.setattr(stagefit, "MAX_EVALUATIONS", evaluations)
    points, values, frame, steepest = reference_fall_case()
    stagefit.fit_figure("fall_transition", "transition", points, values, frame,
                        free_slope=True, steepest=steepest)
    return counts[-1]


def test_fit_that_converges_at_its_last_evaluation_stands(monkeypatch):
    needed = fit_reference_fall(monkeypatch)
    assert fit_reference_fall(monkeypatch, needed) == needed


def test_fit_stopped_one_evaluation_short_does_not_stand(monkeypatch):
    needed = fit_reference_fall(monkeypatch)
    with pytest.raises(FitError, match=f"did not converge, it stopped after {needed - 1} "):
        fit_reference_fall(monkeypatch, needed - 1)


def test_non_finite_training_fit_fails():
    figure = figure_missing_by(0.1)
    figure.correction = lambda scaled: np.full(len(scaled), np.nan)
    with pytest.raises(FitError):
        stagefit.check_training(figure)

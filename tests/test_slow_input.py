# ----------------------------------------------------------------------------
# test_slow_input.py    slow-input forms on the recorded cases
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

import recorded
from ivcornerfit import cli, reproduce, stagefit
from ivcornerfit.reproduce import ReproduceError

SLOW_CORNERS = ("ff_125C_1v95", "sf_100C_1v65")
FRAME = (math.log(0.01), math.log(1.5), math.log(0.0005), math.log(0.19))


# ----------------------------------------------------------------------------
# Recorded cases
# ----------------------------------------------------------------------------

def slow_case(corner):
    return recorded.load(f"{corner}_slow_input.json")


@pytest.mark.parametrize("corner", SLOW_CORNERS)
def test_load_form_passes_every_arc_of_the_case(corner):
    rows = reproduce.slow_input_replay(slow_case(corner), "load")
    assert [row["arc"] for row in rows] == ["A->Y", "A->X", "SLEEP->X"]
    failed = [f"{row['cell']} {row['arc']}: {row.get('reason', row.get('share'))}"
              for row in rows if not row["passed"]]
    assert not failed
    assert all(row["judged"] >= 49 - row["training"] + 72 for row in rows)


def test_ratio_form_misses_the_reference_at_the_skewed_corner():
    rows = reproduce.slow_input_replay(slow_case("sf_100C_1v65"), "ratio")
    assert not rows[0]["passed"] and "misses its training point" in rows[0]["reason"]


def test_garbled_case_fails():
    case = slow_case("ff_125C_1v95")
    del case["arcs"][1]["off_node_results"]
    with pytest.raises(ReproduceError, match="lacks one of"):
        reproduce.slow_input_replay(case, "load")

    case = slow_case("ff_125C_1v95")
    case["arcs"] = case["arcs"][1:]
    with pytest.raises(ReproduceError, match="before the reference inverter"):
        reproduce.slow_input_replay(case, "load")

    case = slow_case("ff_125C_1v95")
    case["arcs"][0]["off_node_results"].pop()
    with pytest.raises(ReproduceError, match="differ in count"):
        reproduce.slow_input_replay(case, "load")

    with pytest.raises(ReproduceError, match="slow-input form 'curved' is none of"):
        reproduce.slow_input_replay(slow_case("ff_125C_1v95"), "curved")


# ----------------------------------------------------------------------------
# Load dependence of the slow-input term
# ----------------------------------------------------------------------------

def one_stage(weight):
    names = stagefit.term_names("delay", 1, "load")
    return stagefit.FigureFit("cell_fall", "delay", 0.015, 5.0, (-0.11, 0.33, -2.0, 1.0, weight),
                              np.zeros((0, 2)), np.zeros(0), FRAME, names=names)


@pytest.mark.parametrize("loads", [(0.0005, 0.004), (0.004, 0.0005)])
def test_one_stage_lag_carries_the_load_apart_from_r(loads):
    """Two points of equal r = d_step / s but unequal loads: the ratio form
    gives them one slew share, and the load form a larger one to the larger
    load when the load weighs more in r than in the step delay."""
    def share(figure, slew, load):
        step = figure.intercept + figure.slope * load
        return (float(figure.model(slew, load)) - step) / slew

    first, second = loads
    ratio = 0.02
    slews = [(0.015 + 5.0 * load) / ratio for load in loads]
    ratio_form = stagefit.FigureFit("cell_fall", "delay", 0.015, 5.0, (-0.11, 0.33, -2.0, 1.0),
                                    np.zeros((0, 2)), np.zeros(0), FRAME)
    assert share(ratio_form, slews[0], first) == pytest.approx(share(ratio_form, slews[1],
                                                                     second), rel=1e-9)
    loaded = one_stage(0.8)
    larger = int(second > first)
    shares = [share(loaded, slew, load) for slew, load in zip(slews, loads)]
    assert shares[larger] > shares[1 - larger] + 0.01

    # at a weight of one half the load form is the ratio form with r halved
    halved = stagefit.FigureFit("cell_fall", "delay", 0.015, 5.0,
                                (-0.11, 0.33, -2.0 - math.log(0.5), 1.0), np.zeros((0, 2)),
                                np.zeros(0), FRAME)
    for slew, load in zip(slews, loads):
        assert float(one_stage(0.5).model(slew, load)) == pytest.approx(
            float(halved.model(slew, load)), rel=1e-12)


@pytest.mark.parametrize("loads", [(0.0005, 0.05), (0.05, 0.0005)])
def test_output_stage_lag_fades_with_its_load(loads):
    names = stagefit.term_names("delay", 2, "load")
    assert names[-2:] == ("output_slow", "output_centre")
    limits = (0.05, 0.4, -1.0, 1.0, 0.2, -3.0)
    figure = stagefit.FigureFit("cell_rise", "delay", 0.05, 2.0, limits, np.zeros((0, 2)),
                                np.zeros(0), FRAME, load_share=0.0, names=names)
    base = stagefit.FigureFit("cell_rise", "delay", 0.05, 2.0, limits[:4], np.zeros((0, 2)),
                              np.zeros(0), FRAME, load_share=0.0)
    slew = 1.5
    lags = [float(figure.model(slew, load) - base.model(slew, load)) for load in loads]
    for lag, load in zip(lags, loads):
        assert lag == pytest.approx(slew * 0.2 / (1 + 2.0 * load / slew * math.exp(3.0)),
                                    rel=1e-12)
    smaller = int(loads[1] < loads[0])
    assert lags[smaller] > lags[1 - smaller] > 0


def test_term_names_of_each_form():
    assert stagefit.term_names("delay", 1, "ratio") == ("slow", "fast", "centre", "steepness")
    assert stagefit.term_names("transition", 2, "load")[-2:] == ("ln_q", "load_weight")
    assert stagefit.names_of("transition", None) == stagefit.term_names("transition", 1, "ratio")
    with pytest.raises(stagefit.FitError, match="slew-term values"):
        stagefit.term_value(0.01, 0.02, 0.1, (0.0, 0.3, 0.0), "delay")


def test_slow_form_is_a_build_setting(capsys):
    parser = cli.build_parser()
    args = parser.parse_args(["characterise", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
                              "--corner", "tt_025C_1v80", "--slow-form", "ratio"])
    assert args.slow_form == "ratio"
    default = parser.parse_args(["characterise", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
                                 "--corner", "tt_025C_1v80"])
    assert default.slow_form == stagefit.SLOW_FORM == "load"
    with pytest.raises(SystemExit):
        parser.parse_args(["characterise", "sky130_fd_sc_hd__lpflow_clkinvkapwr_1",
                           "--corner", "tt_025C_1v80", "--slow-form", "curved"])

# ----------------------------------------------------------------------------
# test_analytic.py    worked examples of the delay chapter
# ----------------------------------------------------------------------------

import math

import pytest

from ivcornerfit import analytic
from ivcornerfit.analytic import AnalyticError

# Example 7.8-1, 2 um n-well CMOS
C_OX   = 1e-3       # F/m^2, 1 fF/um^2
W_N    = 2e-6
L_N    = 2e-6
W_P    = 6e-6
L_P    = 2e-6
K_N    = 45e-6      # A/V^2
K_P    = 15e-6
V_DD   = 5.0
V_TN   = 1.0
V_TP   = -1.0

# Example 7.9-4, probe on the output pad
LOAD_RATIO = 1627


# ----------------------------------------------------------------------------
# Example 7.8-1, CMOS inverter pair
# ----------------------------------------------------------------------------

def test_example_7_8_1():
    c_gc = analytic.gate_capacitance(C_OX, W_N, L_N, W_P, L_P)
    r_n = analytic.equivalent_resistance(K_N, W_N, L_N, V_DD, V_TN)
    r_p = analytic.equivalent_resistance(K_P, W_P, L_P, V_DD, V_TP)
    assert c_gc == pytest.approx(0.016e-12, rel=1e-12)
    assert r_n == pytest.approx(11.1e3, abs=0.05e3)
    assert r_p == pytest.approx(11.1e3, abs=0.05e3)

    # the chapter carries R rounded to 11.1 kOhm: 2 x 11.1k x 0.016p = 0.3552 ns
    t_lh = analytic.rise_delay(11.1e3, 0.016e-12)
    t_hl = analytic.fall_delay(11.1e3, 0.016e-12)
    assert t_lh == pytest.approx(0.355e-9, abs=0.0005e-9)
    assert t_hl == pytest.approx(0.355e-9, abs=0.0005e-9)
    assert analytic.pair_delay(t_lh, t_hl) == pytest.approx(0.71e-9, abs=0.005e-9)

    # unrounded R gives 0.3556 ns
    assert analytic.rise_delay(r_p, c_gc) == pytest.approx(t_lh, rel=2e-3)
    assert analytic.fall_delay(r_n, c_gc) == pytest.approx(t_hl, rel=2e-3)


@pytest.mark.parametrize("arguments", [
    (K_N, W_N, L_N, V_TN, V_TN),
    (K_P, W_P, L_P, 1.0, V_TP),
    (0.0, W_N, L_N, V_DD, V_TN),
    (K_N, -W_N, L_N, V_DD, V_TN),
    (K_N, W_N, math.nan, V_DD, V_TN),
    (K_N, W_N, L_N, math.inf, V_TN),
    (K_N, W_N, L_N, V_DD, True),
], ids=["vdd at vtn", "vdd at |vtp|", "zero k", "negative w", "nan l", "inf vdd", "bool vt"])
def test_resistance_refuses(arguments):
    with pytest.raises(AnalyticError):
        analytic.equivalent_resistance(*arguments)


@pytest.mark.parametrize("function, arguments", [
    (analytic.gate_capacitance, (0.0, W_N, L_N, W_P, L_P)),
    (analytic.gate_capacitance, (C_OX, W_N, L_N, W_P, -L_P)),
    (analytic.rise_delay,       (-11.1e3, 0.016e-12)),
    (analytic.fall_delay,       (11.1e3, 0.0)),
    (analytic.fall_delay,       (math.nan, 0.016e-12)),
    (analytic.pair_delay,       (0.355e-9, 0.0)),
    (analytic.t_apd,            (-0.71e-9,)),
    (analytic.t_apd,            ("0.71e-9",)),
])
def test_pair_refuses(function, arguments):
    with pytest.raises(AnalyticError):
        function(*arguments)


def test_average_stage_delay():
    assert analytic.t_apd(0.71e-9) == pytest.approx(0.355e-9, rel=1e-12)


# ----------------------------------------------------------------------------
# Example 7.9-1, distributed drivers
# ----------------------------------------------------------------------------

def test_example_7_9_1():
    c_g = 0.016e-12
    assert analytic.direct_delay(1.0, 10 * c_g, c_g) == pytest.approx(10.0, rel=1e-12)
    assert analytic.path_delay(1.0, [(0, 10, 1)]) == pytest.approx(10.0, rel=1e-12)
    assert analytic.path_delay(1.0, [(0, 2, 1), (0, 5, 1)]) == pytest.approx(7.0, rel=1e-12)


def test_loading_forms_agree():
    c_g = 0.016e-12
    m = analytic.interconnect_loads(3 * c_g, c_g)
    assert m == pytest.approx(3.0, rel=1e-12)
    assert analytic.interconnect_loads(0.0, c_g) == 0.0
    assert analytic.node_delay(1.0, m, 2) == pytest.approx(5.0, rel=1e-12)
    assert analytic.fanout_delay(1.0, 2) == pytest.approx(2.0, rel=1e-12)
    assert analytic.load_delay(1.0, 5 * c_g, c_g, theta=2.5) == pytest.approx(2.0, rel=1e-12)
    assert analytic.path_delay(1.0, [(m, 2, 2.5)]) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("function, arguments", [
    (analytic.path_delay,         (1.0, [])),
    (analytic.path_delay,         (1.0, [(0, 2, 1), (0, 5, 0)])),
    (analytic.path_delay,         (1.0, [(0, 2, -1)])),
    (analytic.path_delay,         (1.0, [(-0.1, 2, 1)])),
    (analytic.path_delay,         (1.0, [(0, 0, 1)])),
    (analytic.path_delay,         (1.0, [(0, 2)])),
    (analytic.load_delay,         (1.0, 0.016e-12, 0.016e-12, 0.0)),
    (analytic.load_delay,         (1.0, -0.016e-12, 0.016e-12)),
    (analytic.interconnect_loads, (-1e-15, 0.016e-12)),
    (analytic.node_delay,         (1.0, -0.5, 2)),
    (analytic.fanout_delay,       (1.0, 0)),
    (analytic.direct_delay,       (1.0, 0.16e-12, 0.0)),
])
def test_loading_refuses(function, arguments):
    with pytest.raises(AnalyticError):
        function(*arguments)


# ----------------------------------------------------------------------------
# Example 7.9-4, cascaded drivers
# ----------------------------------------------------------------------------

def test_example_7_9_4():
    assert analytic.stage_count(LOAD_RATIO, 1, math.e) == pytest.approx(7.39, abs=0.005)

    alpha = analytic.cascade_alpha(LOAD_RATIO, 1, 7)
    assert alpha == pytest.approx(2.88, abs=0.005)

    # the chapter multiplies the rounded alpha, 7 x 2.88 = 20.16; unrounded is 20.13
    assert analytic.cascade_delay(1.0, 7, 2.88) == pytest.approx(20.16, abs=0.005)
    assert analytic.cascade_delay(1.0, 7, alpha) == pytest.approx(20.13, abs=0.005)

    alpha = analytic.cascade_alpha(LOAD_RATIO, 1, 3)
    assert alpha == pytest.approx(11.76, abs=0.005)
    assert analytic.cascade_delay(1.0, 3, 11.76) == pytest.approx(35.3, abs=0.05)
    assert analytic.cascade_delay(1.0, 3, alpha) == pytest.approx(35.3, abs=0.05)


def test_delay_ratio_forms_agree():
    alpha = analytic.cascade_alpha(LOAD_RATIO, 1, 7)
    by_stages = analytic.delay_ratio_of_stages(LOAD_RATIO, 1, 7)
    assert analytic.delay_ratio(LOAD_RATIO, 1, alpha) == pytest.approx(by_stages, rel=1e-12)
    assert by_stages == pytest.approx(7 * alpha / LOAD_RATIO, rel=1e-12)
    assert analytic.stage_count(LOAD_RATIO, 1, alpha) == pytest.approx(7.0, rel=1e-12)


def test_cascade_just_above_unit_load():
    assert analytic.cascade_alpha(1 + 1e-9, 1, 1) == pytest.approx(1 + 1e-9, abs=1e-15)


@pytest.mark.parametrize("function, arguments", [
    (analytic.cascade_alpha,         (LOAD_RATIO, 1, 0)),
    (analytic.cascade_alpha,         (LOAD_RATIO, 1, 1.5)),
    (analytic.cascade_alpha,         (LOAD_RATIO, 1, True)),
    (analytic.cascade_alpha,         (1 - 1e-9, 1, 1)),
    (analytic.cascade_alpha,         (1, 1, 1)),
    (analytic.stage_count,           (LOAD_RATIO, 1, 1.0)),
    (analytic.stage_count,           (1 - 1e-9, 1, math.e)),
    (analytic.cascade_delay,         (1.0, 0, 2.88)),
    (analytic.cascade_delay,         (1.0, 7, 1.0)),
    (analytic.delay_ratio,           (LOAD_RATIO, 1, 1.0)),
    (analytic.delay_ratio_of_stages, (LOAD_RATIO, 1, 0)),
    (analytic.optimum_cascade,       (1, 1)),
    (analytic.optimum_cascade,       (-LOAD_RATIO, 1)),
    (analytic.optimum_cascade,       (math.nan, 1)),
])
def test_cascade_refuses(function, arguments):
    with pytest.raises(AnalyticError):
        function(*arguments)


# ----------------------------------------------------------------------------
# Integer stage count
# ----------------------------------------------------------------------------

def test_optimum_cascade_rounds_down_for_chapter_load():
    cascade = analytic.optimum_cascade(LOAD_RATIO, 1)
    assert cascade.stages == 7
    assert cascade.ideal_stages == pytest.approx(7.39, abs=0.005)
    assert cascade.delay_in_t_apd == pytest.approx(20.13, abs=0.005)
    assert 8 * LOAD_RATIO ** (1 / 8) > cascade.delay_in_t_apd


def test_optimum_cascade_rounds_up():
    # ln ratio = 2.6: 2 stages give 7.34 t_apd, 3 stages give 7.14 t_apd
    ratio = math.exp(2.6)
    cascade = analytic.optimum_cascade(ratio, 1)
    assert cascade.stages == 3
    assert 2 * ratio ** (1 / 2) > 3 * ratio ** (1 / 3)
    assert cascade.delay_in_t_apd == pytest.approx(3 * ratio ** (1 / 3), rel=1e-12)


def test_optimum_cascade_single_stage():
    cascade = analytic.optimum_cascade(1 + 1e-9, 1)
    assert cascade.stages == 1
    assert cascade.alpha == pytest.approx(1 + 1e-9, abs=1e-15)

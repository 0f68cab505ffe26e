# ----------------------------------------------------------------------------
# analytic.py    closed-form delays of the textbook chapter
# ----------------------------------------------------------------------------

# Equation numbers refer to the chapter "Propagation Delay and Capacitive
# Loading" (sections 7.8.7 and 7.9). Units are SI throughout, except that the
# load and path forms take any consistent units, because only C_T / C_G enters.

import math
import numbers
from dataclasses import dataclass


class AnalyticError(ValueError):
    """An argument outside the range where the chapter's model holds."""


# ----------------------------------------------------------------------------
# Argument checks
# ----------------------------------------------------------------------------

def _real(name, value):
    # bool is an int subclass and would otherwise pass as 0 or 1
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise AnalyticError(f"{name} must be a real number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise AnalyticError(f"{name} must be finite, got {value!r}")
    return value


def _positive(name, value):
    value = _real(name, value)
    if value <= 0:
        raise AnalyticError(f"{name} must be positive, got {value!r}")
    return value


def _not_negative(name, value):
    value = _real(name, value)
    if value < 0:
        raise AnalyticError(f"{name} must not be negative, got {value!r}")
    return value


def _stages(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral):
        raise AnalyticError(f"{name} must be an integer, got {value!r}")
    if value < 1:
        raise AnalyticError(f"{name} must be at least 1, got {value!r}")
    return int(value)


def _alpha(value):
    value = _real("alpha", value)
    if value <= 1:
        raise AnalyticError(f"alpha must be above 1, got {value!r}")
    return value


def _load_ratio(c_l, c_g):
    # C_L = C_G would make alpha exactly 1 and ln alpha zero
    c_l = _positive("c_l", c_l)
    c_g = _positive("c_g", c_g)
    if c_l <= c_g:
        raise AnalyticError(f"c_l must be above c_g, got c_l={c_l!r}, c_g={c_g!r}")
    return c_l / c_g


# ----------------------------------------------------------------------------
# CMOS inverter pair (section 7.8.7)
# ----------------------------------------------------------------------------

def gate_capacitance(c_ox, w_n, l_n, w_p, l_p):
    """C_GC = C_ox (W_N L_N + W_P L_P), equations 7.8-23 to 7.8-25."""
    c_ox = _positive("c_ox", c_ox)
    w_n  = _positive("w_n", w_n)
    l_n  = _positive("l_n", l_n)
    w_p  = _positive("w_p", w_p)
    l_p  = _positive("l_p", l_p)
    return c_ox * (w_n * l_n + w_p * l_p)


def equivalent_resistance(k_prime, w, l, v_dd, v_t):
    """R = 2 L / (K' W (V_DD - |V_T|)), equation 7.8-4.

    A p-channel pullup takes its own K', W, L and V_T. Only the magnitude of
    V_T is used, so V_TP may be given with its negative sign.
    """
    k_prime = _positive("k_prime", k_prime)
    w       = _positive("w", w)
    l       = _positive("l", l)
    v_dd    = _real("v_dd", v_dd)
    v_t     = _real("v_t", v_t)
    if v_dd <= abs(v_t):
        raise AnalyticError(f"v_dd must be above |v_t|, got v_dd={v_dd!r}, v_t={v_t!r}")
    return 2 * l / (k_prime * w * (v_dd - abs(v_t)))


def rise_delay(r_p, c_gc):
    """t_LH = 2 R_P C_GC, equation 7.8-26."""
    return 2 * _positive("r_p", r_p) * _positive("c_gc", c_gc)


def fall_delay(r_n, c_gc):
    """t_HL = 2 R_N C_GC, equation 7.8-27."""
    return 2 * _positive("r_n", r_n) * _positive("c_gc", c_gc)


def pair_delay(t_lh, t_hl):
    """t_ipd = t_LH + t_HL."""
    return _positive("t_lh", t_lh) + _positive("t_hl", t_hl)


def t_apd(t_ipd):
    """Average stage delay t_apd = t_ipd / 2, equation 7.9-3."""
    return _positive("t_ipd", t_ipd) / 2


# ----------------------------------------------------------------------------
# Capacitive loading and fan-out (sections 7.9.1 to 7.9.3)
# ----------------------------------------------------------------------------

def load_delay(t_apd, c_t, c_g, theta=1.0):
    """t_apd C_T / (theta C_G), equation 7.9-2 and with drive theta 7.9-10."""
    t_apd = _positive("t_apd", t_apd)
    c_t   = _positive("c_t", c_t)
    c_g   = _positive("c_g", c_g)
    theta = _positive("theta", theta)
    return t_apd * c_t / (theta * c_g)


def interconnect_loads(c_i, c_g):
    """m = C_I / C_G, equation 7.9-7. A node without wiring has m = 0."""
    return _not_negative("c_i", c_i) / _positive("c_g", c_g)


def fanout_delay(t_apd, f):
    """t_stage = t_apd f, equation 7.9-5."""
    return _positive("t_apd", t_apd) * _positive("f", f)


def node_delay(t_apd, m, f):
    """t_node = (m + f) t_apd, equation 7.9-8."""
    t_apd = _positive("t_apd", t_apd)
    m     = _not_negative("m", m)
    f     = _positive("f", f)
    return (m + f) * t_apd


def path_delay(t_apd, stages):
    """t_path = t_apd sum((m_i + f_i) / theta_i), equation 7.9-11.

    stages holds one (m, f, theta) tuple a stage, in signal order.
    """
    t_apd = _positive("t_apd", t_apd)
    stages = list(stages)
    if not stages:
        raise AnalyticError("stages must hold at least one (m, f, theta) stage, got none")

    total = 0.0
    for index, stage in enumerate(stages):
        try:
            m, f, theta = stage
        except (TypeError, ValueError):
            raise AnalyticError(f"stages[{index}] must be an (m, f, theta) tuple, "
                                f"got {stage!r}") from None
        m     = _not_negative(f"stages[{index}] m", m)
        f     = _positive(f"stages[{index}] f", f)
        theta = _positive(f"stages[{index}] theta", theta)
        total += (m + f) / theta
    return t_apd * total


# ----------------------------------------------------------------------------
# Cascaded drivers (section 7.9.5)
# ----------------------------------------------------------------------------

def direct_delay(t_apd, c_l, c_g):
    """t_dir = t_apd C_L / C_G, equation 7.9-12."""
    t_apd = _positive("t_apd", t_apd)
    c_l   = _positive("c_l", c_l)
    c_g   = _positive("c_g", c_g)
    return t_apd * c_l / c_g


def cascade_alpha(c_l, c_g, n):
    """alpha = (C_L / C_G)^(1/n), equation 7.9-13."""
    ratio = _load_ratio(c_l, c_g)
    n = _stages("n", n)
    return ratio ** (1 / n)


def stage_count(c_l, c_g, alpha):
    """Real stage count n = ln(C_L / C_G) / ln alpha, equation 7.9-14."""
    ratio = _load_ratio(c_l, c_g)
    alpha = _alpha(alpha)
    return math.log(ratio) / math.log(alpha)


def cascade_delay(t_apd, n, alpha):
    """t_cas = n alpha t_apd, equation 7.9-17."""
    t_apd = _positive("t_apd", t_apd)
    n     = _stages("n", n)
    alpha = _alpha(alpha)
    return n * alpha * t_apd


def delay_ratio(c_l, c_g, alpha):
    """r = t_cas / t_dir = ln(C_L/C_G) / (C_L/C_G) * alpha / ln alpha,
    equation 7.9-19."""
    ratio = _load_ratio(c_l, c_g)
    alpha = _alpha(alpha)
    return math.log(ratio) / ratio * alpha / math.log(alpha)


def delay_ratio_of_stages(c_l, c_g, n):
    """r = n alpha C_G / C_L with alpha from equation 7.9-13, equation 7.9-18."""
    ratio = _load_ratio(c_l, c_g)
    n = _stages("n", n)
    return n * ratio ** (1 / n) / ratio


@dataclass(frozen=True)
class Cascade:
    stages:         int     # inverters in the cascade, reference inverter included
    alpha:          float   # stage-to-stage drive ratio, (C_L / C_G)^(1/stages)
    delay_in_t_apd: float   # stages * alpha, in units of t_apd
    ideal_stages:   float   # ln(C_L / C_G), the real count at alpha = e


def optimum_cascade(c_l, c_g):
    """The integer cascade of least delay for a load C_L.

    The real optimum is n = ln(C_L / C_G) at alpha = e (equations 7.9-14 and
    7.9-19). It is rounded to whichever of its floor and ceiling, never below
    1, gives the smaller n (C_L / C_G)^(1/n) (equations 7.9-13 and 7.9-17).
    On a tie the smaller n is taken.
    """
    ratio = _load_ratio(c_l, c_g)
    ideal = math.log(ratio)

    def delay(n):
        return n * ratio ** (1 / n)

    lower = max(1, math.floor(ideal))
    upper = max(1, math.ceil(ideal))
    stages = lower if delay(lower) <= delay(upper) else upper

    alpha = ratio ** (1 / stages)
    return Cascade(stages=stages, alpha=alpha, delay_in_t_apd=stages * alpha,
                   ideal_stages=ideal)

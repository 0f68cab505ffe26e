# ----------------------------------------------------------------------------
# stagefit.py    stage-delay model with slew term and correction
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import RBFInterpolator
from scipy.optimize import least_squares

# bound at a point: 5 % of the value or 2 ps, whichever is larger (ns)
BOUND_SHARE = 0.05
BOUND_FLOOR = 0.002

# the correction may not exceed this share of the stage model, or the floor
CORRECTION_CAP = 0.30

EDGES = ("rise", "fall")

# Where the slew term's centre drifts past the sampled range its other limits
# barely move the cost, and scipy's default tolerances stopped the fit on
# that plateau. One print quantum in the runs then stopped clkbufkapwr_8's
# rise_transition at 24 runs with its slow limit at -1.99 instead of 0.026,
# at a cost 1 % above the optimum, which changed a refinement pick and moved
# cell_fall by 1.6 %. The fit therefore runs to convergence near machine
# precision, and one that reaches its evaluation count does not stand.
MAX_EVALUATIONS = 20000
FIT_TOLERANCE = 1e-15

# share of the bound that a fit may miss its own training points by, which
# is the fit's share of the accuracy budget
TRAINING_SHARE = 0.5

# Under a prior the slew term's first limits are fitted freely and the rest of
# its shape is pulled towards the validation corner's, one term per limit in
# the residuals with the spread below. A delay's centre moves with the
# supply, so it is free. A few runs then keep the carried shape, and many
# runs can move it.
PRIOR_FREE = {"delay": 3, "transition": 2}
SHAPE_SPREAD = {2: 0.5, 3: 0.5, 4: 0.25}    # centre (ln r), ln steepness, ln q


# A term that can fade out at the optimum, with the value it is fixed at.
# A transition's share at a fast input is its fast limit. Through two stages
# the output's transition owes nothing to a fast input's, so that share
# reaches zero, and where the share then changes sign the |s k| of the q-norm
# has a kink along which least_squares creeps to its evaluation count (in a
# rerun of the corner study at commit f176dc2 every fall_transition that
# stopped so had its fast limit between -0.044 and 0 at 3000 evaluations).
# Fixed at zero, the share keeps one sign and the fit converges. The output
# stage's lag of a two-stage delay fades the same way where the output stage
# never follows its input, and its centre is then held at its start.
FADING = {"transition": {"fast": 0.0},
          "delay": {"output_slow": 0.0, "output_centre": -3.0}}

# A reduced form stands for a full fit that stopped when its root mean
# square miss per training point exceeds the stopped fit's by no more than
# this share of the bound. The recorded stops of that rerun gave 0.0004 at
# most.
FADE_LIMIT = 0.01


def bound(value):
    return np.maximum(BOUND_SHARE * np.abs(value), BOUND_FLOOR)


def correction_cap(model):
    return np.maximum(CORRECTION_CAP * np.abs(model), BOUND_FLOOR)


class FitError(RuntimeError):
    """A fit that cannot stand: too few points, no convergence, bad values."""


# ----------------------------------------------------------------------------
# Stage parameters
# ----------------------------------------------------------------------------

@dataclass
class Stage:
    """The chapter's stage parameters of one output edge of one cell.

    d_step = tau * (p + g * h / theta), h = C_L / c_g
    """

    tau: float          # ns, process time constant at the corner
    c_g: float          # pF, input capacitance of the reference inverter
    g: float            # logical effort of the edge
    theta: float        # drive of the cell for the edge
    p: float            # parasitic delay of the edge

    def step_delay(self, load):
        return self.tau * (self.p + self.g * (load / self.c_g) / self.theta)

    @property
    def load_slope(self):
        return self.tau * self.g / (self.theta * self.c_g)


def slew_share(step, slew, limits):
    """k(r): a smooth step in ln r, r = step / slew, from the slow-input limit
    to the fast-input limit."""
    slow, fast, centre, steepness = limits[:4]
    ratio = np.maximum(step, 1e-9) / slew
    argument = np.clip(steepness * (np.log(ratio) - centre), -60, 60)
    return slow + (fast - slow) / (1 + np.exp(-argument))


def model_value(step, slew, limits, form="delay", driver=None):
    """A delay adds the slew term to the step delay. A transition combines
    its step part and its slew part as a q-norm, because under a slow input
    the output follows the input and the two parts do not add.

    r is driver / slew. A one-stage arc takes the whole step delay. An arc
    through two or more stages sees the input ramp only at its first stage,
    whose load is internal, so its driver holds less of the load term."""
    share = slew_share(step if driver is None else driver, slew, limits)
    if form == "delay":
        return step + slew * share
    power = np.exp(limits[4])
    step = np.maximum(step, 1e-9)
    return (step ** power + np.abs(slew * share) ** power) ** (1 / power)


# starting values and bounds of the slew term: slow, fast, centre, steepness
# (and the transition's ln q)
SLEW_NAMES = ("slow", "fast", "centre", "steepness", "ln_q")
SLEW_START = {"delay": [0.0, 0.3, 0.0, 1.0], "transition": [0.07, 0.3, -2.0, 1.0, 0.7]}
SLEW_LOWER = {"delay": [-2, -2, -12, 0.05], "transition": [-2, -2, -12, 0.05, -2]}
SLEW_UPPER = {"delay": [2, 2, 12, 10], "transition": [2, 2, 12, 10, 3]}


# ----------------------------------------------------------------------------
# Slow-input forms
# ----------------------------------------------------------------------------

# ratio: r = d_step / s, or the load-free part through two stages.
# load: the slow-input lag carries the load apart from r. A stage's own
# output capacitance under a slow ramp is not the one that its step delay's
# parasitic part implies, so r of a one-stage arc and of every transition
# weighs the parasitic and load parts of the step delay by a fitted
# load_weight. Through two stages the input ramp reaches only the first
# stage, whose r stays load-free, and the output stage, driven by the
# internal node as it ramps with the input, adds a lag of its own,
# s * output_slow / (1 + r_out / exp(output_centre)) with r_out = its load
# term over s, which fades once that load term outgrows the slew.
SLOW_FORMS = ("ratio", "load")
SLOW_FORM = "load"
TERM_START = {"load_weight": 0.5, "output_slow": 0.0, "output_centre": -3.0}
TERM_LOWER = {"load_weight": 0.0, "output_slow": -2.0, "output_centre": -12.0}
TERM_UPPER = {"load_weight": 1.0, "output_slow": 2.0, "output_centre": 12.0}


def term_names(form, depth=1, slow_form=SLOW_FORM):
    """The slew term's parameters of one figure, in the order of its limits."""
    if slow_form not in SLOW_FORMS:
        raise FitError(f"slow-input form {slow_form!r} is none of {', '.join(SLOW_FORMS)}")
    names = SLEW_NAMES[:len(SLEW_START[form])]
    if slow_form == "ratio":
        return names
    if form == "delay" and depth > 1:
        return names + ("output_slow", "output_centre")
    return names + ("load_weight",)


def names_of(form, names=None):
    """A record written before the load form names no terms: the ratio form."""
    return tuple(names) if names else term_names(form, slow_form="ratio")


def term_value(intercept, load_term, slew, limits, form="delay", names=None, load_share=1.0):
    """The stage model of one figure at (slew, load), given the step delay's
    parasitic part and its load term."""
    names = names_of(form, names)
    if len(limits) != len(names):
        raise FitError(f"{len(limits)} slew-term values for the {len(names)} terms "
                       f"{', '.join(names)}")
    terms = dict(zip(names, limits))
    step = intercept + load_term
    if "load_weight" in terms:
        weight = terms["load_weight"]
        driver = (1 - weight) * intercept + weight * load_term
    else:
        driver = intercept + load_share * load_term
    value = model_value(step, slew, limits, form, driver)
    if "output_slow" in terms:
        ratio = np.maximum(load_term, 0) / slew
        value = value + slew * terms["output_slow"] / (1 + ratio * np.exp(-terms["output_centre"]))
    return value


# ----------------------------------------------------------------------------
# Fit of one figure
# ----------------------------------------------------------------------------

@dataclass
class FigureFit:
    """One table (a delay or a transition of one edge): the stage model with
    its slew term, plus a bounded correction over the training residuals."""

    kind: str
    form: str                           # delay or transition
    intercept: float                    # ns, tau * p (or the transition's own part)
    slope: float                        # ns/pF
    limits: tuple                       # slow, fast, centre, steepness
    points: np.ndarray                  # (n, 2) of (slew ns, load pF)
    values: np.ndarray                  # measured, ns
    frame: tuple                        # ln s and ln C of the grid corners
    load_share: float = 1.0             # share of the load term in r's driver
    fixed: dict = field(default_factory=dict)   # slew-term positions fixed where a term faded
    fade: dict = None                   # the fade decision of a reduced fit, or None
    correction: object = field(default=None, repr=False)
    prior: object = field(default=None, repr=False)
    tau: float = None                   # ns, this corner's tau, for the prior's coordinates
    effort: float = None                # ns/pF, the edge's stage load slope, or None for own
    names: tuple = None                 # slew-term names, None for the ratio form

    def carried(self, slew, load, model):
        """The prior's correction at this corner, in ns, or zero without one."""
        if self.prior is None:
            return np.zeros_like(model)
        effort = self.slope if self.effort is None else self.effort
        return self.prior.share(slew, load, self.tau, effort) * bound(model)

    def model(self, slew, load):
        slew = np.asarray(slew, dtype=float)
        load = np.asarray(load, dtype=float)
        return term_value(self.intercept, self.slope * load, slew, self.limits, self.form,
                          self.names, self.load_share)

    def scaled(self, slew, load):
        ln_s0, ln_s1, ln_c0, ln_c1 = self.frame
        return np.column_stack([(np.log(slew) - ln_s0) / (ln_s1 - ln_s0),
                                (np.log(load) - ln_c0) / (ln_c1 - ln_c0)])

    def fit_correction(self, keep=None):
        keep = np.ones(len(self.values), bool) if keep is None else keep
        slew, load = self.points[keep, 0], self.points[keep, 1]
        model = self.model(slew, load)
        share = (self.values[keep] - model - self.carried(slew, load, model)) / bound(model)
        return RBFInterpolator(self.scaled(slew, load), share,
                               kernel="thin_plate_spline", degree=1)

    def raw_correction(self, slew, load, correction=None):
        correction = correction or self.correction
        slew = np.atleast_1d(np.asarray(slew, dtype=float))
        load = np.atleast_1d(np.asarray(load, dtype=float))
        model = self.model(slew, load)
        return model, (correction(self.scaled(slew, load)) * bound(model)
                       + self.carried(slew, load, model))

    def __call__(self, slew, load, correction=None):
        model, raw = self.raw_correction(slew, load, correction)
        cap = correction_cap(model)
        return model + np.clip(raw, -cap, cap)

    def cap_share(self, slew, load):
        """Largest |correction| over its cap, before clipping."""
        model, raw = self.raw_correction(slew, load)
        return float(np.max(np.abs(raw) / correction_cap(model)))

    def leave_one_out(self, candidates=None):
        """Error of each training point, in bounds, when the correction is
        fitted without it. With candidate points, also the largest spread of
        those fits from the full fit at each candidate, in bounds."""
        errors = np.zeros(len(self.values))
        spread = None
        if candidates is not None:
            candidates = np.asarray(candidates, dtype=float).reshape(-1, 2)
            full = self(candidates[:, 0], candidates[:, 1])
            spread = np.zeros(len(candidates))
        for index in range(len(self.values)):
            keep = np.ones(len(self.values), bool)
            keep[index] = False
            correction = self.fit_correction(keep)
            slew, load = self.points[index]
            predicted = self(slew, load, correction)[0]
            errors[index] = abs(predicted - self.values[index]) / bound(self.values[index])
            if spread is not None and len(candidates):
                others = self(candidates[:, 0], candidates[:, 1], correction)
                spread = np.maximum(spread, np.abs(others - full) / bound(full))
        return errors if spread is None else (errors, spread)


def load_share_for(depth):
    """Share of the load term in r. An arc through two or more stages sees
    the input ramp only at its first stage, whose load is internal, so its r
    comes from the load-free part of the fit and the output stage's load
    term stands apart."""
    if depth < 1:
        raise FitError(f"an arc through {depth} stages cannot be fitted")
    return 1.0 if depth == 1 else 0.0


def steepness_limit(slews):
    """Steepest slew term whose 10 % to 90 % rise in ln r spans the widest
    slew interval of the grid, so that no step hides between sampled slews."""
    intervals = np.diff(np.log(np.asarray(slews, dtype=float)))
    if len(intervals) == 0 or not np.all(intervals > 0):
        raise FitError(f"slew grid {list(slews)} is not increasing")
    return 2 * np.log(9) / float(np.max(intervals))


@dataclass
class PriorFigure:
    """The same table's fit at the validation corner, carried to another
    corner in the chapter's normalized coordinates x = ln(s / tau) and
    y = ln(g h / theta) = ln(effort * C / tau), where effort is the edge's
    stage load slope tau g / (theta C_G)."""

    figure: FigureFit
    tau: float          # ns, the validation corner's tau
    effort: float       # ns/pF, the edge's stage load slope there
    memo: dict = field(default_factory=dict, repr=False, compare=False)

    # A fit evaluates the carried correction at the same points and
    # coordinates thousands of times, so the last few are kept. A kept share
    # is read-only, because every caller that reads it shares the array.
    MEMO_SIZE = 8

    def share(self, slew, load, tau, effort):
        """The validation corner's clipped correction at the point with the
        same x and y, as a share of the bound there."""
        if not (tau > 0 and effort > 0):
            raise FitError(f"{self.figure.kind}: no prior coordinates for tau {tau}, "
                           f"effort {effort}")
        slew = np.atleast_1d(np.asarray(slew, dtype=float))
        load = np.atleast_1d(np.asarray(load, dtype=float))
        key = (slew.shape, slew.tobytes(), load.shape, load.tobytes(), float(tau), float(effort))
        found = self.memo.get(key)
        if found is None:
            found = self.carried_share(slew, load, tau, effort)
            found.flags.writeable = False
            if len(self.memo) >= self.MEMO_SIZE:
                self.memo.pop(next(iter(self.memo)))
            self.memo[key] = found
        return found

    def carried_share(self, slew, load, tau, effort):
        slew = slew * self.tau / tau
        load = load * (effort / tau) * (self.tau / self.effort)

        # the surface is held at the edge of the validation corner's grid, not
        # extrapolated past it
        ln_s0, ln_s1, ln_c0, ln_c1 = self.figure.frame
        slew = np.clip(slew, np.exp(ln_s0), np.exp(ln_s1))
        load = np.clip(load, np.exp(ln_c0), np.exp(ln_c1))
        model, raw = self.figure.raw_correction(slew, load)
        cap = correction_cap(model)
        return np.clip(raw, -cap, cap) / bound(model)


def shape_pull(limits, carried, form, unpulled=()):
    """Distance of each limit past the first PRIOR_FREE from the validation
    corner's, in spreads, for the residuals of a fit with a prior. The
    positions in unpulled (fixed here, or all of them when the prior's own
    fit was reduced) are not pulled. Limits given as columns of several
    parameter sets give one column of distances per set."""
    pull = []
    for position in range(PRIOR_FREE[form], len(SLEW_START[form])):
        if position in unpulled:
            continue
        if position == 3:
            distance = np.log(limits[3] / carried[3])
        else:
            distance = limits[position] - carried[position]
        pull.append(distance / SHAPE_SPREAD[position])
    return np.array(pull)


def fit_figure(kind, form, points, values, frame, stage=None, free_slope=False, load_share=1.0,
               steepest=None, judged=True, prior=None, tau=None, effort=None, c_g=None,
               names=None):
    """Fit one figure. A delay takes its load slope from the stage (tau, g,
    theta) and only its parasitic part is free; with free_slope the slope is
    fitted too (the reference cell, and every transition). load_share is the
    share of the load term that sets r, or None to fit it between 0 and 1.
    A figure that is judged must stand at its training points.

    With a prior the correction is carried and only its change is fitted,
    against the measured values less the carried correction. The slew term
    keeps the prior's shape as a pull of SHAPE_SPREAD on every limit past
    the first PRIOR_FREE. tau None takes this corner's tau from the fitted
    slope times c_g (the reference's falling edge), and effort None takes the
    fitted slope as the stage load slope (every delay).

    A full fit that reaches its evaluation count where a term of FADING
    fades is ended as that reduced form (fade_decision)."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(values) < 6:
        raise FitError(f"{kind}: {len(values)} points are too few to fit")
    if not np.all(np.isfinite(values)):
        raise FitError(f"{kind}: a measured value is not finite")
    if prior is not None and load_share is None:
        raise FitError(f"{kind}: a fitted load share cannot take a prior")
    slew, load = points[:, 0], points[:, 1]
    weight = bound(values)
    fitted_share = load_share is None
    names = names_of(form, names)
    if prior is not None and names_of(form, prior.figure.names) != names:
        carried = ", ".join(names_of(form, prior.figure.names))
        raise FitError(f"{kind}: the prior's slew term ({carried}) is not of this fit's form "
                       f"({', '.join(names)})")
    added = names[len(SLEW_START[form]):]

    def coordinates(slope):
        return (slope * c_g if tau is None else tau), (slope if effort is None else effort)

    def solve(fixed):
        free = [position for position in range(len(names)) if position not in fixed]

        def unpack(parameters):
            share = parameters[-1] if fitted_share else load_share
            parameters = parameters[:-1] if fitted_share else parameters
            intercept = parameters[0]
            slope = parameters[1] if free_slope else stage.load_slope
            limits = dict(fixed)
            limits.update(zip(free, parameters[len(parameters) - len(free):]))
            return intercept, slope, tuple(limits[position] for position in sorted(limits)), share

        def carried_shares(slope):
            if np.ndim(slope) == 0:
                return prior.share(slew, load, *coordinates(slope))
            if tau is not None and effort is not None:
                return prior.share(slew, load, tau, effort)
            return np.vstack([prior.share(slew, load, *coordinates(value))
                              for value in slope[:, 0]])

        # Each row of the matrix is one set of parameters, held as a column
        # of one value per row, so every set takes the same arithmetic as a
        # fit of it alone.
        def residuals(matrix):
            intercept, slope, limits, share = unpack(
                [matrix[:, position:position + 1] for position in range(matrix.shape[1])])
            model = term_value(intercept, slope * load, slew, limits, form, names, share)
            if prior is not None:
                cap = correction_cap(model)
                carried = carried_shares(slope) * bound(model)
                model = model + np.clip(carried, -cap, cap)
            misses = (model - values) / weight
            if prior is None:
                return misses
            pulls = shape_pull(limits, prior.figure.limits, form, unpulled)
            if len(pulls) == 0:
                return misses
            return np.concatenate([misses, pulls[:, :, 0].T], axis=1)

        def residual(parameters):
            return residuals(parameters[np.newaxis, :])[0]

        # The finite-difference Jacobian takes every shifted set in one call.
        def shifted(function, vectors):
            return list(residuals(np.array(list(vectors))))

        # A prior's shape starts the fit and pulls on it. Where the prior's
        # own fit ended in reduced form, the rest of its slew term lay in a
        # valley that the faded term left flat, so none of it is carried: the
        # term starts from the neutral values and is fitted in full.
        slew_start = list(SLEW_START[form]) + [TERM_START[name] for name in added]
        unpulled = set(fixed)
        if prior is not None and prior.figure.fixed:
            unpulled = set(range(len(slew_start)))
        elif prior is not None:
            slew_start = list(prior.figure.limits)
        slew_lower = list(SLEW_LOWER[form]) + [TERM_LOWER[name] for name in added]
        slew_upper = list(SLEW_UPPER[form]) + [TERM_UPPER[name] for name in added]
        if steepest is not None:
            slew_upper[3] = min(slew_upper[3], steepest)
            slew_start[3] = min(slew_start[3], steepest)

        fastest = np.argmin(slew)
        start_intercept = max(values[np.argmin(slew + load)], 1e-4)
        start_slope = max((values.max() - values[fastest]) / max(load.max(), 1e-9), 1e-3)
        start = ([start_intercept] + ([start_slope] if free_slope else [])
                 + [slew_start[position] for position in free])
        lower = ([-1.0] + ([1e-6] if free_slope else [])
                 + [slew_lower[position] for position in free])
        upper = ([10.0] + ([1e3] if free_slope else [])
                 + [slew_upper[position] for position in free])
        if fitted_share:
            start, lower, upper = start + [0.5], lower + [0.0], upper + [1.0]
        result = least_squares(residual, start, bounds=(lower, upper), max_nfev=MAX_EVALUATIONS,
                               ftol=FIT_TOLERANCE, xtol=FIT_TOLERANCE, gtol=FIT_TOLERANCE,
                               workers=shifted)
        if not np.all(np.isfinite(result.x)):
            raise FitError(f"{kind}: stage model parameters are not finite")
        return result, unpack

    fixed, fade = {}, None
    result, unpack = solve(fixed)
    if not result.success:
        stopped = (f"{kind}: the stage model did not converge, it stopped after "
                   f"{result.nfev} evaluations ({result.message})")
        fixed = fading_positions(form, names)
        if result.status != 0 or not fixed:
            raise FitError(stopped)
        reduced, unpack = solve(fixed)
        fade = fade_decision(stopped, result, reduced, len(values), fixed, names)
        result = reduced

    intercept, slope, limits, share = unpack(result.x)
    figure = FigureFit(kind, form, float(intercept), float(slope), tuple(float(v) for v in limits),
                       points, values, frame, float(share), fixed=fixed, fade=fade, names=names)
    if prior is not None:
        figure.prior = prior
        figure.tau, effort_value = (float(value) for value in coordinates(slope))
        figure.effort = None if effort is None else effort_value
    figure.correction = figure.fit_correction()
    if judged:
        check_training(figure)
    return figure


def rms_share(result, count):
    """The root mean square of a fit's misses at its training points, in
    bounds: the first count residuals, without a prior's shape pulls."""
    return float(np.sqrt(np.mean(np.square(result.fun[:count]))))


def fading_positions(form, names):
    """Positions and fixed values of the terms of FADING in this layout."""
    return {names.index(name): value for name, value in FADING.get(form, {}).items()
            if name in names}


def fade_decision(stopped, full, reduced, count, fixed, names):
    """A full fit that reached its evaluation count stands as its reduced
    form when the reduced form converges and fits the training points no
    worse than the full fit where it stopped, within FADE_LIMIT of the bound
    in root mean square. Otherwise the full fit's stop is the reason it
    does not stand."""
    faded = ", ".join(f"{names[position]} {value:g}" for position, value in fixed.items())
    if not reduced.success:
        raise FitError(f"{stopped}; its reduced form ({faded}) did not converge either, it "
                       f"stopped after {reduced.nfev} evaluations")
    full_rms, reduced_rms = rms_share(full, count), rms_share(reduced, count)
    if not reduced_rms - full_rms <= FADE_LIMIT:
        raise FitError(f"{stopped}; its reduced form ({faded}) fits the training points "
                       f"{reduced_rms - full_rms:.3g} of the bound worse in root mean square, "
                       f"past {FADE_LIMIT}")
    return {"stopped_evaluations": int(full.nfev), "stopped_rms_share": full_rms,
            "reduced_rms_share": reduced_rms}


def check_training(figure):
    """A converged fit stands when its clipped correction brings it within its
    share of the bound at every training point."""
    written = figure(figure.points[:, 0], figure.points[:, 1])
    shares = np.abs(written - figure.values) / bound(figure.values)
    worst = int(np.argmax(shares))
    if not np.isfinite(shares[worst]) or shares[worst] > TRAINING_SHARE:
        slew, load = figure.points[worst]
        raise FitError(f"{figure.kind}: the fit misses its training point at {slew:g} ns, "
                       f"{load:g} pF by {shares[worst]:.2f} of the bound, past "
                       f"{TRAINING_SHARE}")


# ----------------------------------------------------------------------------
# Fit of one arc
# ----------------------------------------------------------------------------

def frame_of(slews, loads):
    return (float(np.log(slews[0])), float(np.log(slews[-1])),
            float(np.log(loads[0])), float(np.log(loads[-1])))


def delay_kind(edge):
    return f"cell_{edge}"


def transition_kind(edge):
    return f"{edge}_transition"


def fit_arc(points, results, slews, loads, reference=None, c_g=None, depth=1, shares=None,
            priors=None, slow_form=SLOW_FORM):
    """Fit the four tables of one arc.

    Without a reference this is the reference inverter: tau comes from its
    falling edge (g = 1, theta = 1) and g of the rising edge from its rise
    slope. With a reference (its stage parameters per edge), each edge's theta
    is fitted against the reference's tau and g. Every figure takes the load
    share of load_share_for(depth), unless shares gives one per form (delay,
    transition), as the slew-form study does. priors gives a PriorFigure per
    table, from the validation corner. slow_form names the slow-input form.
    """
    points = np.asarray(points, dtype=float)
    frame = frame_of(slews, loads)
    steepest = steepness_limit(slews)
    judged = reference is not None
    if shares is None:
        shares = {form: load_share_for(depth) for form in ("delay", "transition")}
    priors = priors or {}
    names = {form: term_names(form, depth, slow_form) for form in ("delay", "transition")}
    figures, stages = {}, {}

    for edge in ("fall", "rise"):
        delays = np.array([result[delay_kind(edge)] for result in results])
        share = shares["delay"]
        prior = priors.get(delay_kind(edge))
        if reference is None:
            # reference cell: its own slope fixes tau (fall) and g (rise)
            tau = None if edge == "fall" else stages["fall"].tau
            figure = fit_figure(delay_kind(edge), "delay", points, delays, frame, free_slope=True,
                                load_share=share, steepest=steepest, judged=judged, prior=prior,
                                tau=tau, c_g=c_g, names=names["delay"])
            if edge == "fall":
                tau = figure.slope * c_g
                stage = Stage(tau=tau, c_g=c_g, g=1.0, theta=1.0, p=figure.intercept / tau)
            else:
                stage = Stage(tau=tau, c_g=c_g, g=figure.slope * c_g / tau, theta=1.0,
                              p=figure.intercept / tau)
        else:
            base = reference[edge]
            slope = fit_figure(delay_kind(edge), "delay", points, delays, frame, free_slope=True,
                               load_share=share, steepest=steepest, judged=False, prior=prior,
                               tau=base.tau, names=names["delay"]).slope
            stage = Stage(tau=base.tau, c_g=base.c_g, g=base.g,
                          theta=base.tau * base.g / (base.c_g * slope), p=0.0)
            figure = fit_figure(delay_kind(edge), "delay", points, delays, frame, stage=stage,
                                load_share=share, steepest=steepest, prior=prior, tau=base.tau,
                                names=names["delay"])
            stage.p = figure.intercept / stage.tau
        stages[edge] = stage
        figures[delay_kind(edge)] = figure

        transitions = np.array([result[transition_kind(edge)] for result in results])
        figures[transition_kind(edge)] = fit_figure(
            transition_kind(edge), "transition", points, transitions, frame, free_slope=True,
            load_share=shares["transition"], steepest=steepest, judged=judged,
            prior=priors.get(transition_kind(edge)), tau=stage.tau, effort=stage.load_slope,
            names=names["transition"])

    # The reference inverter's training check waits until its four figures
    # have converged, so that a miss carries their stage parameters: its
    # tau_P, C_G and g serve the other cells of the corner even when its own
    # tables are left out.
    if judged:
        return figures, stages
    for kind in (delay_kind("fall"), transition_kind("fall"), delay_kind("rise"),
                 transition_kind("rise")):
        try:
            check_training(figures[kind])
        except FitError as error:
            error.stages, error.figures = stages, figures
            raise
    return figures, stages

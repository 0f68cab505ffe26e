# ----------------------------------------------------------------------------
# test_fit_cost.py    batched Jacobian and carried prior against plain fits
# ----------------------------------------------------------------------------

import numpy as np
import pytest

import recorded
from ivcornerfit import flow, reproduce, stagefit

NEW_CORNER = "ss_125C_1v60"
BUFFER = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8"


def small_case(corner, cell_name):
    """The reference inverter and one cell of a recorded training case."""
    case = recorded.load(f"{corner}_reproduce.json")
    case["cells"] = {name: record for name, record in case["cells"].items()
                     if name in (flow.REFERENCE_CELL, cell_name)}
    return case


def one_set_at_a_time(monkeypatch):
    """least_squares with scipy's own finite differences, one shifted set
    per call, as the fit ran before its Jacobian was batched."""
    original = stagefit.least_squares

    def plain(*args, workers=None, **kwargs):
        return original(*args, **kwargs)
    monkeypatch.setattr(stagefit, "least_squares", plain)


# ----------------------------------------------------------------------------
# Batched Jacobian
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["tt_025C_1v80", NEW_CORNER])
def test_batched_jacobian_gives_the_plain_fit(monkeypatch, corner):
    """A two-stage cell with its reference, with the prior at the new corner,
    whose delays carry it at a free load slope. Each batched row takes the
    operations of its set alone, so the tables are equal, not merely within
    a tenth of signoff's rebuilt bound."""
    batched, _, _ = reproduce.refit_case(small_case(corner, BUFFER))
    one_set_at_a_time(monkeypatch)
    plain, _, _ = reproduce.refit_case(small_case(corner, BUFFER))
    worst = reproduce.largest(reproduce.cell_moves(plain, batched))
    assert worst.share == 0, worst


def test_batched_residuals_equal_each_set_alone(monkeypatch):
    """Every row of a batched call equals the residuals of its set alone,
    and a planted swap of two sets in the batch is seen."""
    calls = []
    original = stagefit.least_squares

    def recording(residual, start, workers=None, **kwargs):
        calls.append((residual, workers, np.array(start, dtype=float)))
        return original(residual, start, workers=workers, **kwargs)
    monkeypatch.setattr(stagefit, "least_squares", recording)
    reproduce.refit_case(small_case(NEW_CORNER, BUFFER))

    assert calls
    for residual, workers, start in calls[:6]:
        sets = [start + 1e-3 * k * np.abs(start) for k in range(1, len(start) + 1)]
        rows = workers(residual, iter(sets))
        for row, parameters in zip(rows, sets):
            assert np.array_equal(row, residual(parameters))
        swapped = workers(residual, iter(sets[1::-1] + sets[2:]))
        assert not np.array_equal(swapped[0], rows[0])


# ----------------------------------------------------------------------------
# Carried prior
# ----------------------------------------------------------------------------

def prior_figure():
    case = recorded.load(f"{NEW_CORNER}_reproduce.json")
    return reproduce.cell_prior(case, BUFFER)["arcs"]["A->X"]["cell_fall"]


def test_kept_share_equals_a_fresh_one_and_is_read_only():
    prior = prior_figure()
    slews = np.array([0.01, 0.1, 1.5])
    loads = np.array([0.001, 0.01, 0.1])
    first = prior.share(slews, loads, 0.021, 3.1)
    assert np.array_equal(first, prior.carried_share(slews, loads, 0.021, 3.1))
    assert prior.share(slews.copy(), loads.copy(), 0.021, 3.1) is first
    with pytest.raises(ValueError):
        first[0] = 0.0


@pytest.mark.parametrize("changed", ["slew", "load", "tau", "effort"])
def test_share_at_other_points_or_coordinates_is_made_anew(changed):
    prior = prior_figure()
    given = {"slew": np.array([0.01, 0.1, 1.5]), "load": np.array([0.001, 0.01, 0.1]),
             "tau": 0.021, "effort": 3.1}
    first = prior.share(given["slew"], given["load"], given["tau"], given["effort"])
    other = dict(given)
    other[changed] = other[changed] * 1.5
    second = prior.share(other["slew"], other["load"], other["tau"], other["effort"])
    assert second is not first
    assert np.array_equal(second, prior.carried_share(other["slew"], other["load"],
                                                      other["tau"], other["effort"]))


def test_kept_shares_are_bounded():
    prior = prior_figure()
    loads = np.array([0.001, 0.01])
    for k in range(3 * prior.MEMO_SIZE):
        prior.share(np.array([0.01, 0.1 + k * 1e-3]), loads, 0.021, 3.1)
    assert len(prior.memo) == prior.MEMO_SIZE


def test_share_without_coordinates_fails():
    with pytest.raises(stagefit.FitError, match="no prior coordinates"):
        prior_figure().share(np.array([0.1]), np.array([0.01]), 0.0, 3.1)

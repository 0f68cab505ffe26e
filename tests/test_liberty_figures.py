# ----------------------------------------------------------------------------
# test_liberty_figures.py    max_capacitance from the filled tables
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from ivcornerfit.flow import FlowError, max_capacitance
from ivcornerfit.tables import Table

SLEWS = np.array([0.01, 0.1, 1.5])
LOADS = np.array([0.001, 0.01, 0.1])


def transition(last_row):
    """A transition table whose last row (largest slew) is given."""
    values = np.array([[0.01, 0.05, 0.4], [0.05, 0.1, 0.6], last_row])
    return Table(SLEWS, LOADS, values)


def test_max_capacitance_rule():
    # rising reaches 1.5 ns halfway between 0.01 and 0.1 pF, falling never does
    rise = transition([0.3, 1.0, 2.0])
    fall = transition([0.3, 0.8, 1.2])
    assert max_capacitance({"rise_transition": rise, "fall_transition": fall},
                           SLEWS, LOADS, 1.5) == pytest.approx(0.055)


def test_least_load_in_either_order():
    early = transition([0.3, 1.0, 2.0])      # 1.5 ns at 0.055 pF
    late = transition([0.3, 1.2, 1.8])       # 1.5 ns at 0.07 pF
    first = max_capacitance({"rise_transition": early, "fall_transition": late}, SLEWS, LOADS, 1.5)
    second = max_capacitance({"rise_transition": late, "fall_transition": early}, SLEWS, LOADS, 1.5)
    assert first == second == pytest.approx(0.055)


def test_grid_load_is_the_ceiling():
    inside = transition([0.3, 0.8, 1.4999])
    past = transition([0.3, 0.8, 1.5001])
    assert max_capacitance({"rise_transition": inside, "fall_transition": inside},
                           SLEWS, LOADS, 1.5) == pytest.approx(0.1)
    limit = max_capacitance({"rise_transition": past, "fall_transition": inside}, SLEWS, LOADS, 1.5)
    assert limit < 0.1
    assert limit == pytest.approx(0.1 - 0.09 * 0.0001 / 0.7001)


def test_transition_too_large_at_smallest_load_fails():
    over = transition([1.6, 1.8, 2.0])
    with pytest.raises(FlowError):
        max_capacitance({"rise_transition": over, "fall_transition": over}, SLEWS, LOADS, 1.5)


def test_missing_table_fails():
    with pytest.raises(KeyError):
        max_capacitance({"rise_transition": transition([0.3, 0.8, 1.2])}, SLEWS, LOADS, 1.5)

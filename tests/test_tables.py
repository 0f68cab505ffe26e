# ----------------------------------------------------------------------------
# test_tables.py    NLDM table checks, interpolation and dense axes
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from ivcornerfit import kit, stagefit, tables
from ivcornerfit.tables import Table, bilinear

SLEWS  = [0.01, 0.1, 1.5]
LOADS  = [0.001, 0.01, 0.2]
VALUES = [[0.10, 0.20, 1.10],
          [0.15, 0.32, 1.11],
          [0.60, 0.85, 2.00]]


def table():
    return Table(SLEWS, LOADS, VALUES)


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def test_bilinear_off_grid_and_last_interval():
    # first interval, u = 1/3 and v = 1/4
    expected = (2/3 * 3/4 * 0.10 + 1/3 * 3/4 * 0.15
                + 2/3 * 1/4 * 0.20 + 1/3 * 1/4 * 0.32)
    assert bilinear(table(), 0.04, 0.00325) == pytest.approx(expected, rel=1e-12)

    # last interval, u = 1/4 and v = 1/2
    expected = (3/4 * 1/2 * 0.32 + 1/4 * 1/2 * 0.85
                + 3/4 * 1/2 * 1.11 + 1/4 * 1/2 * 2.00)
    assert bilinear(table(), 0.45, 0.105) == pytest.approx(expected, rel=1e-12)


def test_bilinear_on_node_is_exact():
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            assert bilinear(table(), slew, load) == VALUES[i][j]


def test_bilinear_extrapolates_from_last_interval():
    # u = 1.5 along slew, v = 2 along load
    assert bilinear(table(), 2.2, 0.01) == pytest.approx(0.32 + 1.5 * (0.85 - 0.32), rel=1e-12)
    assert bilinear(table(), 0.1, 0.39) == pytest.approx(0.32 + 2 * (1.11 - 0.32), rel=1e-12)
    expected = (-0.5 * -1 * 0.32 + 1.5 * -1 * 0.85 + -0.5 * 2 * 1.11 + 1.5 * 2 * 2.00)
    assert bilinear(table(), 2.2, 0.39) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("index_1, index_2, values", [
    (SLEWS, LOADS, [row[:2] for row in VALUES]),
    ([0.1, 0.01, 1.5], LOADS, VALUES),
    (SLEWS, [0.001, 0.2, 0.01], VALUES),
    (SLEWS, LOADS, [VALUES[0], [0.15, np.nan, 1.11], VALUES[2]]),
    (SLEWS, LOADS, [VALUES[0], VALUES[1], [0.60, 0.85, np.inf]]),
], ids=["shape", "falling slews", "falling loads", "nan", "inf"])
def test_table_refuses(index_1, index_2, values):
    with pytest.raises(ValueError):
        Table(index_1, index_2, values)


# ----------------------------------------------------------------------------
# Dense axes
# ----------------------------------------------------------------------------

def kit_grid():
    return kit.index_grid("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")


def smooth(slew, load):
    return 0.01 + 2 * load + 0.1 * slew


def curved(slew, load):
    return 0.02 + 0.5 * load + 0.002 * np.exp(1.5 * np.log(slew / 0.01))


def middle_errors(figure, index_1, index_2):
    """Linear interpolation along each axis at every interval middle, in bounds."""
    errors = []
    for index, other, axis in ((index_1, index_2, 0), (index_2, index_1, 1)):
        other = np.asarray(other)
        for low, high in zip(index[:-1], index[1:]):
            middle = np.sqrt(low * high)
            share = (middle - low) / (high - low)
            at = [np.full(len(other), value) for value in (low, high, middle)]
            low_value, high_value, exact = ((figure(value, other) if axis == 0
                                             else figure(other, value)) for value in at)
            linear = (1 - share) * low_value + share * high_value
            errors.append(np.max(np.abs(linear - exact) / stagefit.bound(exact)))
    return np.array(errors)


def test_dense_axes_smooth_figure_takes_midpoints_only():
    slews, loads = kit_grid()
    index_1, index_2 = tables.dense_axes([smooth], slews, loads, stagefit.bound)
    assert len(index_1) == 13 and len(index_2) == 13
    assert np.array_equal(index_1, tables.with_midpoints(slews))
    assert np.array_equal(index_2, tables.with_midpoints(loads))
    assert np.all(np.isin(slews, index_1)) and np.all(np.isin(loads, index_2))


def test_dense_axes_curved_figure_adds_rows():
    slews, loads = kit_grid()
    index_1, index_2 = tables.dense_axes([curved], slews, loads, stagefit.bound)
    assert 13 < len(index_1) <= tables.MAX_AXIS_POINTS
    assert len(index_2) == 13
    assert np.all(np.isin(tables.with_midpoints(slews), index_1))
    assert np.all(np.diff(index_1) > 0)
    assert np.max(middle_errors(curved, index_1, index_2)) <= tables.INTERPOLATION_SHARE / 2

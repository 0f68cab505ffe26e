# ----------------------------------------------------------------------------
# tables.py    NLDM tables filled from the fit
# ----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np


@dataclass
class Table:
    """One NLDM table: index_1 is input_net_transition (ns), index_2 is
    total_output_net_capacitance (pF), values are in ns."""

    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def __post_init__(self):
        self.index_1 = np.asarray(self.index_1, dtype=float)
        self.index_2 = np.asarray(self.index_2, dtype=float)
        self.values = np.asarray(self.values, dtype=float)
        if self.values.shape != (len(self.index_1), len(self.index_2)):
            raise ValueError(f"table shape {self.values.shape} does not match its indices "
                             f"({len(self.index_1)} by {len(self.index_2)})")
        if np.any(np.diff(self.index_1) <= 0) or np.any(np.diff(self.index_2) <= 0):
            raise ValueError("table indices must rise strictly")
        if not np.all(np.isfinite(self.values)):
            raise ValueError("table holds a value that is not finite")


# ----------------------------------------------------------------------------
# Interpolation
# ----------------------------------------------------------------------------

def bracket(index, value):
    """Lower node of the interval that holds value; the end intervals serve
    points outside the index, as OpenSTA extrapolates."""
    position = int(np.searchsorted(index, value, side="right")) - 1
    return min(max(position, 0), len(index) - 2)


def bilinear(table, slew, load):
    """Bilinear interpolation in the table's own axes, as OpenSTA does it."""
    i = bracket(table.index_1, slew)
    j = bracket(table.index_2, load)
    x0, x1 = table.index_1[i], table.index_1[i + 1]
    y0, y1 = table.index_2[j], table.index_2[j + 1]
    u = (slew - x0) / (x1 - x0)
    v = (load - y0) / (y1 - y0)
    values = table.values
    return float((1 - u) * (1 - v) * values[i, j] + u * (1 - v) * values[i + 1, j]
                 + (1 - u) * v * values[i, j + 1] + u * v * values[i + 1, j + 1])


# ----------------------------------------------------------------------------
# Dense grid
# ----------------------------------------------------------------------------

# interpolation alone may use this share of the bound, split between the axes
INTERPOLATION_SHARE = 0.2
MAX_AXIS_POINTS = 25


def with_midpoints(index):
    index = np.asarray(index, dtype=float)
    middles = np.sqrt(index[:-1] * index[1:])
    return np.sort(np.concatenate([index, middles]))


def axis_errors(figures, index_1, index_2, axis, bound):
    """For each interval of one axis, the worst error of linear interpolation
    along that axis at the interval's geometric middle, over every node of the
    other axis and every figure, in bounds."""
    index = index_1 if axis == 0 else index_2
    other = index_2 if axis == 0 else index_1
    worst = np.zeros(len(index) - 1)
    for position in range(len(index) - 1):
        low, high = index[position], index[position + 1]
        middle = np.sqrt(low * high)
        share = (middle - low) / (high - low)
        for figure in figures:
            if axis == 0:
                at_low, at_high = figure(np.full(len(other), low), other), figure(np.full(len(other), high), other)
                exact = figure(np.full(len(other), middle), other)
            else:
                at_low, at_high = figure(other, np.full(len(other), low)), figure(other, np.full(len(other), high))
                exact = figure(other, np.full(len(other), middle))
            linear = (1 - share) * at_low + share * at_high
            worst[position] = max(worst[position], float(np.max(np.abs(linear - exact) / bound(exact))))
    return worst


def dense_axes(figures, slews, loads, bound):
    """The kit grid with its midpoints, and more rows or columns wherever
    interpolation alone would use more than its share of the bound."""
    index_1, index_2 = with_midpoints(slews), with_midpoints(loads)
    limit = INTERPOLATION_SHARE / 2
    for _ in range(MAX_AXIS_POINTS):
        changed = False
        for axis in (0, 1):
            index = index_1 if axis == 0 else index_2
            if len(index) >= MAX_AXIS_POINTS:
                continue
            errors = axis_errors(figures, index_1, index_2, axis, bound)
            worst = int(np.argmax(errors))
            if errors[worst] > limit:
                middle = np.sqrt(index[worst] * index[worst + 1])
                index = np.sort(np.append(index, middle))
                changed = True
                if axis == 0:
                    index_1 = index
                else:
                    index_2 = index
        if not changed:
            break
    return index_1, index_2


def fill(figure, index_1, index_2):
    slew, load = np.meshgrid(index_1, index_2, indexing="ij")
    values = figure(slew.ravel(), load.ravel()).reshape(slew.shape)
    return Table(index_1, index_2, values)

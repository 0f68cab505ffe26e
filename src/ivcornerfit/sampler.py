# ----------------------------------------------------------------------------
# sampler.py    training points on the kit's index grid
# ----------------------------------------------------------------------------

import numpy as np

SEED = 20261219
INITIAL_POINTS = 12
ROUND_POINTS = 4
MAX_POINTS = 36

# With the validation corner's fit as prior the first sample is smaller. The
# prior trained to 36 runs wrote the most cells over the corner study's
# choosing set in the load form (90 of 96, against 85 without the prior and
# 48 with it at 20 runs).
PRIOR_INITIAL_POINTS = 8
PRIOR_POINTS = 36


def grid_distance(first, second, slews, loads):
    """Distance between two grid nodes in ln s and ln C, each axis scaled to 1."""
    span_s = np.log(slews[-1] / slews[0])
    span_c = np.log(loads[-1] / loads[0])
    ds = np.log(slews[first[0]] / slews[second[0]]) / span_s
    dc = np.log(loads[first[1]] / loads[second[1]]) / span_c
    return float(np.hypot(ds, dc))


def initial_points(slews, loads, count=INITIAL_POINTS, seed=SEED):
    """The four grid corners, then a greedy maximin design. Ties are broken by
    a fixed random order, so the same grid always gives the same points."""
    rows, columns = len(slews), len(loads)
    corners = [(0, 0), (0, columns - 1), (rows - 1, 0), (rows - 1, columns - 1)]
    chosen = list(dict.fromkeys(corners))
    order = np.random.default_rng(seed).permutation(rows * columns)
    candidates = [(int(k) // columns, int(k) % columns) for k in order]

    while len(chosen) < min(count, rows * columns):
        best, best_distance = None, -1.0
        for node in candidates:
            if node in chosen:
                continue
            distance = min(grid_distance(node, other, slews, loads) for other in chosen)
            if distance > best_distance + 1e-12:
                best, best_distance = node, distance
        chosen.append(best)
    return chosen


def free_nodes(chosen, slews, loads):
    return [(i, j) for i in range(len(slews)) for j in range(len(loads)) if (i, j) not in chosen]


def refinement_points(spread, free, slews, loads, chosen_count, count=ROUND_POINTS,
                      limit=MAX_POINTS):
    """The untrained nodes where the leave-one-out fits disagree most with the
    full fit. A node next to one already picked in this round is passed over
    while others remain, so one round does not pile up in one place."""
    room = max(0, limit - chosen_count)
    if room == 0 or count <= 0:
        return []
    order = sorted(range(len(free)), key=lambda k: (-spread[k], free[k]))
    picked = []
    for position in order:
        node = free[position]
        if any(max(abs(node[0] - other[0]), abs(node[1] - other[1])) <= 1 for other in picked):
            continue
        picked.append(node)
        if len(picked) == min(count, room):
            return picked
    for position in order:
        if len(picked) == min(count, room):
            break
        if free[position] not in picked:
            picked.append(free[position])
    return picked

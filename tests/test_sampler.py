# ----------------------------------------------------------------------------
# test_sampler.py    initial and refinement training points
# ----------------------------------------------------------------------------

from ivcornerfit import kit, sampler

SLEWS, LOADS = kit.index_grid("sky130_fd_sc_hd__lpflow_clkinvkapwr_4")

# far apart free nodes, and one next to the highest
HIGH     = {(1, 5): 0.9, (5, 1): 0.8, (5, 5): 0.7, (2, 0): 0.6}
NEIGHBOR = {(1, 4): 0.85}


def spread_case():
    chosen = sampler.initial_points(SLEWS, LOADS)
    free = sampler.free_nodes(chosen, SLEWS, LOADS)
    spread = [{**HIGH, **NEIGHBOR}.get(node, 0.1) for node in free]
    return chosen, free, spread


def test_initial_points():
    points = sampler.initial_points(SLEWS, LOADS)
    assert points[:4] == [(0, 0), (0, 6), (6, 0), (6, 6)]
    assert len(points) == 12 and len(set(points)) == 12
    assert all(0 <= i < 7 and 0 <= j < 7 for i, j in points)
    assert sampler.initial_points(SLEWS, LOADS) == points


def test_refinement_takes_highest_spread():
    chosen, free, spread = spread_case()
    assert set(HIGH) | set(NEIGHBOR) <= set(free)
    picked = sampler.refinement_points(spread, free, SLEWS, LOADS, len(chosen))
    assert picked == list(HIGH)
    assert not set(picked) & set(chosen)


def test_refinement_respects_limit():
    _, free, spread = spread_case()
    assert sampler.refinement_points(spread, free, SLEWS, LOADS, 34) == [(1, 5), (5, 1)]
    assert sampler.refinement_points(spread, free, SLEWS, LOADS, 36) == []


def test_refinement_ignores_candidate_order():
    chosen, free, _ = spread_case()
    equal = [0.5] * len(free)
    forward = sampler.refinement_points(equal, free, SLEWS, LOADS, len(chosen))
    backward = sampler.refinement_points(equal, free[::-1], SLEWS, LOADS, len(chosen))
    assert len(forward) == 4 and forward == backward

    _, free, spread = spread_case()
    assert (sampler.refinement_points(spread[::-1], free[::-1], SLEWS, LOADS, len(chosen))
            == list(HIGH))

# ----------------------------------------------------------------------------
# test_runcount.py    direct runs per arc against the run cache
# ----------------------------------------------------------------------------

import json

import pytest

from ivcornerfit import runcount, sidereport
from ivcornerfit.runcount import RunCountError

CORNER = "ss_125C_1v60"
CELL = "sky130_fd_sc_hd__lpflow_isobufsrc_2"


def fit(prior_used=(True, False)):
    return {"cell": CELL, "corner": CORNER,
            "pin_capacitance_pf": {"A": {}, "SLEEP": {}},
            "prior": {"runs": {"A->X": 36, "SLEEP->X": 36}},
            "arcs": [{"related_pin": "A", "output_pin": "X", "prior_used": prior_used[0],
                      "training": [[0, 0]] * 16},
                     {"related_pin": "SLEEP", "output_pin": "X", "prior_used": prior_used[1],
                      "training": [[0, 0]] * 36}]}


def verdict(count):
    return {"cell": CELL, "points_per_arc": {"A->X": count, "SLEEP->X": count + 1}}


def held(count, finer=()):
    """A holdout verdict whose step check sent the arcs in finer to the
    finer step."""
    record = verdict(count)
    record["arcs"] = [{"arc": name, "step_check": {"finer_step": name in finer,
                                                   "points": [{"label": "cell 0,0"}],
                                                   "extra_runs": points if name in finer else 1}}
                      for name, points in record["points_per_arc"].items()]
    return record


def write(build, folder, record, corner=CORNER, cell=CELL):
    path = build / folder / corner / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(record if isinstance(record, str) else json.dumps(record))


def fill_cache(build, count):
    for index in range(count):
        path = build / "cache" / f"{index % 256:02x}" / f"{index:064x}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("{}")


@pytest.fixture
def build(tmp_path):
    write(tmp_path, "fit", fit())
    write(tmp_path, "audit", verdict(8))
    write(tmp_path, "holdout", held(100))
    return tmp_path


# two pins, 16 + 36 training, 8 + 9 audit, 100 + 101 holdout, one step check per arc
TOTAL = 2 + 16 + 36 + 8 + 9 + 100 + 101 + 2


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def test_rows_count_training_prior_audit_and_holdout():
    rows = runcount.arc_rows(fit(), verdict(8), held(100, finer=("SLEEP->X",)))
    assert [(row["arc"], row["training"], row["prior_runs"], row["audit"], row["holdout"],
             row["step_runs"]) for row in rows] == [("A->X", 16, 36, 8, 100, 1),
                                                    ("SLEEP->X", 36, 0, 9, 101, 101)]


def test_rows_without_audit_or_holdout_say_not_run():
    rows = runcount.arc_rows(fit())
    assert {row["audit"] for row in rows} == {None} and {row["holdout"] for row in rows} == {None}
    assert {row["step_runs"] for row in rows} == {None}


def test_rows_of_a_failed_fit_count_its_training():
    failed = {"cell": CELL, "arcs": [],
              "fit_failed": {"arc": "A->X", "training_points": [[0.1, 0.2]] * 20,
                             "dropped": [[1, 1]] * 3}}
    assert runcount.arc_rows(failed, {"points_per_arc": {}}) == [
        {"cell": CELL, "arc": "A->X", "training": 20, "dropped": 3, "prior": False,
         "prior_runs": 0, "audit": 0, "holdout": None, "step_runs": None}]


def test_rows_of_a_failed_second_arc_keep_the_first():
    record = fit()
    record["arcs"] = record["arcs"][:1]
    record["fit_failed"] = {"arc": "SLEEP->X", "training_points": [[0.1, 0.2]] * 23}
    rows = runcount.arc_rows(record, {"points_per_arc": {"A->X": 8}})
    assert [(row["arc"], row["training"], row["audit"]) for row in rows] == \
        [("A->X", 16, 8), ("SLEEP->X", 23, 0)]


def test_dropped_runs_are_counted_against_the_cache(build):
    record = fit()
    record["arcs"][0]["dropped"] = [[2, 3], [4, 5]]
    write(build, "fit", record)
    fill_cache(build, TOTAL + 2)
    assert runcount.check_cache(build, {CORNER: [CELL]}) == TOTAL + 2


def test_rows_of_a_verdict_without_an_arc_fail():
    with pytest.raises(RunCountError, match="lack 'SLEEP->X'"):
        runcount.arc_rows(fit(), {"points_per_arc": {"A->X": 8}})


def test_summary_takes_medians_and_counts_priors():
    rows = runcount.arc_rows(fit(), verdict(8), held(100))
    median = runcount.summary(rows)
    assert median == {"training": 26, "prior_runs": 36, "training_with_prior": 16,
                      "audit": 8.5, "holdout": 100.5, "with_prior": 1}


def test_summary_of_nothing_fails():
    with pytest.raises(RunCountError, match="no arc rows"):
        runcount.summary([])


# ----------------------------------------------------------------------------
# Against the cache
# ----------------------------------------------------------------------------

def test_counts_equal_to_the_cache_pass(build):
    fill_cache(build, TOTAL)
    assert runcount.check_cache(build, {CORNER: [CELL]}) == TOTAL


@pytest.mark.parametrize("entries", [TOTAL - 1, TOTAL + 1])
def test_one_entry_more_or_fewer_fails(build, entries):
    fill_cache(build, entries)
    with pytest.raises(RunCountError, match=f"count {TOTAL} direct runs but the cache"):
        runcount.check_cache(build, {CORNER: [CELL]})


def test_finer_holdout_is_counted_against_the_cache(build):
    """SLEEP->X runs its 101 points again, its worst point among them."""
    write(build, "holdout", held(100, finer=("SLEEP->X",)))
    fill_cache(build, TOTAL + 100)
    assert runcount.check_cache(build, {CORNER: [CELL]}) == TOTAL + 100
    fill_cache(build, TOTAL + 101)
    with pytest.raises(RunCountError, match=f"count {TOTAL + 100} direct runs"):
        runcount.check_cache(build, {CORNER: [CELL]})


def test_holdout_without_a_step_check_fails(build):
    write(build, "holdout", verdict(100))
    fill_cache(build, TOTAL - 2)
    with pytest.raises(RunCountError, match="no step check, so it was written by an earlier"):
        runcount.check_cache(build, {CORNER: [CELL]})


@pytest.mark.parametrize("change", [
    lambda check: check.update(extra_runs=101),
    lambda check: check.update(finer_step=True),
    lambda check: check.pop("finer_step"),
], ids=["runs", "finer", "no flag"])
def test_step_check_that_disagrees_with_its_points_fails(build, change):
    record = held(100)
    change(record["arcs"][1]["step_check"])
    write(build, "holdout", record)
    fill_cache(build, TOTAL)
    with pytest.raises(RunCountError, match="step check of .* SLEEP->X"):
        runcount.check_cache(build, {CORNER: [CELL]})


def test_missing_cache_fails(build):
    with pytest.raises(RunCountError, match="run cache .* is missing"):
        runcount.check_cache(build, {CORNER: [CELL]})


def test_missing_fit_fails(tmp_path):
    fill_cache(tmp_path, 1)
    with pytest.raises(RunCountError, match="fit .* is missing"):
        runcount.check_cache(tmp_path, {CORNER: [CELL]})


def test_garbled_audit_fails(build):
    write(build, "audit", "{\"cell\": ")
    with pytest.raises(RunCountError, match="not readable JSON"):
        runcount.build_rows(build, CORNER, [CELL])


def test_audit_of_another_cell_fails(build):
    write(build, "audit", dict(verdict(8), cell="sky130_fd_sc_hd__lpflow_clkbufkapwr_8"))
    with pytest.raises(RunCountError, match="names sky130_fd_sc_hd__lpflow_clkbufkapwr_8"):
        runcount.build_rows(build, CORNER, [CELL])


# ----------------------------------------------------------------------------
# Cost of the prior
# ----------------------------------------------------------------------------

def cost(corners, prior_runs, with_prior, without_prior, audit=8):
    """Runs per arc over a number of new corners, summed from the counts
    apart from break_even."""
    return (prior_runs + corners * (with_prior + audit), corners * (without_prior + audit))


@pytest.mark.parametrize("with_prior", [12, 16, 18, 24, 35])
def test_break_even_is_the_first_corner_that_saves(with_prior):
    corner = runcount.break_even(36, with_prior, 36)
    carried, plain = cost(corner, 36, with_prior, 36)
    assert carried < plain
    carried, plain = cost(corner - 1, 36, with_prior, 36)
    assert carried >= plain


def test_break_even_at_sixteen_runs_is_the_second_corner():
    assert runcount.break_even(36, 16, 36) == 2


@pytest.mark.parametrize("with_prior", [36, 40])
def test_no_break_even_without_a_saving(with_prior):
    assert runcount.break_even(36, with_prior, 36) is None


# ----------------------------------------------------------------------------
# Side report
# ----------------------------------------------------------------------------

def test_side_report_counts_the_prior_in_the_first_corner():
    text = "\n".join(sidereport.arc_run_lines(CORNER, {CELL: fit()},
                                              {CELL: {"audit": verdict(8)}}))
    assert "| lpflow_isobufsrc_2 | A->X | 16 | 0 | 36 | 8 | not run |" in text
    assert "| lpflow_isobufsrc_2 | SLEEP->X | 36 | 0 | none | 9 | not run |" in text
    # the arc with the prior: 16 training and 36 prior runs, and 8.5 audit runs
    assert "costs 60.5 runs with its 8.5 audit runs" in text
    assert "from the 2nd new corner on" in text


def test_side_report_at_the_validation_corner_has_no_prior():
    record = fit(prior_used=(False, False))
    record["prior"] = None
    text = "\n".join(sidereport.arc_run_lines("tt_025C_1v80", {CELL: record},
                                              {CELL: {"audit": verdict(8),
                                                      "holdout": held(100)}}))
    assert "validation corner and trains without a prior" in text
    assert "| lpflow_isobufsrc_2 | A->X | 16 | 0 | none | 8 | 100 |" in text


def test_side_report_takes_the_build_count_without_the_prior():
    """With 16 runs either way the prior never saves runs."""
    record = dict(fit(), training_limits={"without_prior": 16, "with_prior": 16})
    text = "\n".join(sidereport.arc_run_lines(CORNER, {CELL: record},
                                              {CELL: {"audit": verdict(8)}}))
    assert "against 24.5 without a prior" in text
    assert "saves runs at no corner" in text

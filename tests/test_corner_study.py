# ----------------------------------------------------------------------------
# test_corner_study.py    corner sets, build records and the chosen arm
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

from ivcornerfit import cells

SCRIPT = Path(__file__).parents[1] / "scripts" / "corner_study.py"
SPEC = importlib.util.spec_from_file_location("corner_study", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

SHIPPED = {"tt_025C_1v80", "ss_100C_1v40", "ff_n40C_1v65"}
REFERENCE = "sky130_fd_sc_hd__lpflow_clkinvkapwr_1"
ISOBUF = "sky130_fd_sc_hd__lpflow_isobufsrc_2"
CELLS = {name: cell for name, cell in cells.load().items() if name in (REFERENCE, ISOBUF)}
CORNER = "ss_n40C_1v50"


def sets(choosing, judging, shipped=()):
    return {"choosing": {"corners": list(choosing), "shipped": list(shipped)},
            "judging": {"corners": list(judging)}}


# ----------------------------------------------------------------------------
# Corner sets
# ----------------------------------------------------------------------------

def test_sets_of_the_project_are_read():
    read = study.read_sets(Path(__file__).parents[1] / "scripts" / "corner_sets.toml", SHIPPED)
    assert len(read["judging"]) >= 4 and set(read["shipped"]) <= set(read["choosing"])


def test_good_sets_pass():
    read = study.check_sets(sets(["tt_025C_1v50", "ss_100C_1v40"], ["fs_125C_1v50"],
                                 ["ss_100C_1v40"]), SHIPPED)
    assert read["choosing"] == ["tt_025C_1v50", "ss_100C_1v40"]
    assert read["shipped"] == ["ss_100C_1v40"]


@pytest.mark.parametrize("data, message", [
    (sets(["tt_025C_1v50", "tt_025C_1v50"], ["fs_125C_1v50"]), "names tt_025C_1v50 twice"),
    (sets(["tt_025C_1v50"], ["fs_125C_1v50", "fs_125C_1v50"]), "names fs_125C_1v50 twice"),
    (sets(["tt_025C_1v50", "fs_125C_1v50"], ["fs_125C_1v50"]), "stands in both sets"),
    (sets(["tt_25C_1v50"], ["fs_125C_1v50"]), "not of the form"),
    (sets(["tt_025C_1v50"], ["xx_125C_1v50"]), "which is none of"),
    (sets(["tt_025C_1v80"], ["fs_125C_1v50"], ["tt_025C_1v80"]), "validation corner"),
    (sets(["ss_100C_1v40"], ["fs_125C_1v50"]), "ss_100C_1v40 is shipped by the kit"),
    (sets(["tt_025C_1v50"], ["fs_125C_1v50"], ["tt_025C_1v50"]), "is not shipped"),
    (sets(["tt_025C_1v50"], ["ff_n40C_1v65"]), "ff_n40C_1v65 is shipped by the kit"),
    (sets(["tt_025C_1v50"], ["fs_125C_1v50"], ["ss_100C_1v40"]), "not in the choosing set"),
    (sets([], ["fs_125C_1v50"]), "choosing set has no list"),
    ({"choosing": {"corners": ["tt_025C_1v50"]}}, "judging set has no list"),
    (sets([125], ["fs_125C_1v50"]), "not a corner"),
    (sets(["ss_n40C_1v50", "ss_n040C_1v50"], ["fs_125C_1v50"]),
     "names ss_n040C_1v50 twice, once as ss_n40C_1v50"),
    (sets(["ss_n40C_1v50"], ["ss_n040C_1v50"]), "stands in both sets, once as ss_n40C_1v50"),
    (sets(["ff_n040C_1v65"], ["fs_125C_1v50"]), "shipped by the kit as ff_n40C_1v65"),
])
def test_bad_sets_fail(data, message):
    with pytest.raises(study.StudyError, match=message):
        study.check_sets(data, SHIPPED)


@pytest.mark.parametrize("text, message", [(None, "is missing"), ("[choosing\n", "not readable")])
def test_missing_or_garbled_corner_file_fails(tmp_path, text, message):
    path = tmp_path / "sets.toml"
    if text is not None:
        path.write_text(text)
    with pytest.raises(study.StudyError, match=message):
        study.read_sets(path, SHIPPED)


# ----------------------------------------------------------------------------
# Records of one build
# ----------------------------------------------------------------------------

def verdict(cell, judge, share, count):
    arcs = [{"arc": f"{arc.related_pin}->{arc.output_pin}",
             "figures": {"cell_rise": {"worst": {"share": share, "slew_ns": 1.17,
                                                 "load_pf": 0.00066, "error_pct": 5 * share,
                                                 "label": judge}}}}
            for arc in CELLS[cell].arcs]
    return {"cell": cell, "accepted": share <= 1.0, "arcs": arcs,
            "worst": {"arc": arcs[0]["arc"], "table": "cell_rise", "share": share},
            "points_per_arc": {arc["arc"]: count for arc in arcs}}


FIGURES = {kind: {"faded": {}} for kind in ("cell_rise", "cell_fall", "rise_transition",
                                            "fall_transition")}


def write_build(folder, audit, held):
    """Records and statuses of every cell, as make lib and make proof leave
    them, with each cell's audit and holdout at the shares given."""
    for cell in CELLS:
        arcs = [{"related_pin": arc.related_pin, "output_pin": arc.output_pin,
                 "training": [[0, 0]] * 36, "prior_used": False, "figures": FIGURES}
                for arc in CELLS[cell].arcs]
        records = {"fit": {"cell": cell, "arcs": arcs},
                   "audit": verdict(cell, "audit", audit[cell], 8),
                   "holdout": verdict(cell, "holdout", held[cell], 85)}
        for kind, record in records.items():
            path = folder / kind / CORNER / f"{cell}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record))
        use = audit[cell] <= 1.0
        proof = use and held[cell] <= 1.0
        (folder / "use").mkdir(parents=True, exist_ok=True)
        status = folder / "lib" / CORNER / "cells" / f"{cell}.status"
        status.parent.mkdir(parents=True, exist_ok=True)
        (folder / "use" / status.name).write_text(
            "accepted by audit\n" if use else "left out by audit: x\njudged by audit\n")
        status.write_text("accepted by audit and holdout\n" if proof else
                          "left out by holdout: x\njudged by audit and holdout\n")


def test_false_accept_and_miss_of_the_audit_alone_are_counted(tmp_path):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 1.2}, {REFERENCE: 1.3, ISOBUF: 0.4})
    result = study.build_result(tmp_path, CORNER, CELLS)
    assert result["cells"][REFERENCE]["lib"] and not result["cells"][REFERENCE]["proof"]
    results = {(CORNER, "plain-36"): result}
    count = study.totals(results, [CORNER], "plain-36")
    assert count == {"lib": 1, "proof": 0, "false_accepts": 1, "audit_alone": 1, "cells": 2}
    assert result["arcs"][(ISOBUF, "A->X")]["audit"] == 8
    assert result["arcs"][(ISOBUF, "A->X")]["holdout"] == 85
    assert result["arcs"][(REFERENCE, "A->Y")]["worst"]["share"] == 1.3


def test_stopped_reduced_and_dropped_fits_are_counted(tmp_path):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 0.5}, {REFERENCE: 0.5, ISOBUF: 0.5})
    path = tmp_path / "fit" / CORNER / f"{ISOBUF}.json"
    fit = json.loads(path.read_text())
    fit["arcs"][0]["figures"] = {**FIGURES, "fall_transition": {"faded": {"fast": 0.0}},
                                 "rise_transition": {"faded": {"fast": 0.0}}}
    fit["arcs"][1]["prior_reason"] = "dropped at 8 runs: rise_transition: planted"
    path.write_text(json.dumps(fit))
    reference = tmp_path / "fit" / CORNER / f"{REFERENCE}.json"
    record = json.loads(reference.read_text())
    record["fit_failed"] = {"arc": "A->Y", "prior_reason": "dropped at 20 runs: planted",
                            "reason": "fall_transition: the stage model did not converge, "
                                      "it stopped after 20000 evaluations"}
    reference.write_text(json.dumps(record))
    result = study.build_result(tmp_path, CORNER, CELLS)
    assert result["fits"] == {"stopped": 1, "reduced": 2, "dropped": 2}
    totals = study.fit_totals({(CORNER, "prior-20"): result}, [CORNER], "prior-20")
    assert totals == result["fits"]


def test_fit_without_its_faded_terms_fails(tmp_path):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 0.5}, {REFERENCE: 0.5, ISOBUF: 0.5})
    path = tmp_path / "fit" / CORNER / f"{ISOBUF}.json"
    fit = json.loads(path.read_text())
    fit["arcs"][0]["figures"] = {"cell_rise": {}}
    path.write_text(json.dumps(fit))
    with pytest.raises(study.StudyError, match="names no faded terms"):
        study.build_result(tmp_path, CORNER, CELLS)


def test_status_against_its_verdict_fails(tmp_path):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 0.5}, {REFERENCE: 0.5, ISOBUF: 0.5})
    (tmp_path / "use" / f"{ISOBUF}.status").write_text("left out by audit: x\njudged by audit\n")
    with pytest.raises(study.StudyError, match="make lib left out .*isobufsrc_2, against"):
        study.build_result(tmp_path, CORNER, CELLS)


@pytest.mark.parametrize("damage, message", [
    (lambda folder: (folder / "holdout" / CORNER / f"{ISOBUF}.json").unlink(), "is missing"),
    (lambda folder: (folder / "audit" / CORNER / f"{ISOBUF}.json").write_text("{"),
     "not readable JSON"),
    (lambda folder: (folder / "use" / f"{ISOBUF}.status").write_text("accepted\n"),
     "is not a status"),
    (lambda folder: (folder / "lib" / CORNER / "cells" / f"{ISOBUF}.status").unlink(),
     "no status of make proof"),
])
def test_missing_or_garbled_record_fails(tmp_path, damage, message):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 0.5}, {REFERENCE: 0.5, ISOBUF: 0.5})
    damage(tmp_path)
    with pytest.raises(study.StudyError, match=message):
        study.build_result(tmp_path, CORNER, CELLS)


def test_failed_reference_fit_stops_the_other_cells(tmp_path):
    write_build(tmp_path, {REFERENCE: 0.5, ISOBUF: 0.5}, {REFERENCE: 0.5, ISOBUF: 0.5})
    path = tmp_path / "fit" / CORNER / f"{REFERENCE}.json"
    path.write_text(json.dumps({"cell": REFERENCE, "arcs": [],
                                "fit_failed": {"arc": "A->Y", "reason": "planted"}}))
    for judge in ("audit", "holdout"):
        record = {"cell": REFERENCE, "accepted": False, "arcs": [], "points_per_arc": {},
                  "fit_failed": {"arc": "A->Y", "reason": "planted"}}
        (tmp_path / judge / CORNER / f"{REFERENCE}.json").write_text(json.dumps(record))
    (tmp_path / "use" / f"{REFERENCE}.status").write_text("left out by audit: x\njudged by audit\n")
    (tmp_path / "lib" / CORNER / "cells" / f"{REFERENCE}.status").write_text(
        "left out by audit: x\nleft out by holdout: x\njudged by audit and holdout\n")
    for folder in (tmp_path / "use", tmp_path / "lib" / CORNER / "cells"):
        (folder / f"{ISOBUF}.status").unlink()
    result = study.build_result(tmp_path, CORNER, CELLS)
    assert "reference inverter's fit failed: planted" in result["cells"][ISOBUF]["miss"]["text"]
    assert not any(entry["lib"] for entry in result["cells"].values())


# ----------------------------------------------------------------------------
# Chosen arm
# ----------------------------------------------------------------------------

def arm(proof_cells, training):
    cells_of = {f"cell{k}": {"lib": True, "proof": k < proof_cells, "audit": True,
                             "holdout": k < proof_cells} for k in range(6)}
    return {"cells": cells_of, "arcs": {("cell", "A->Y"): {"training": training}}}


@pytest.mark.parametrize("order", [("plain-36", "prior-20"), ("prior-20", "plain-36")])
def test_default_is_the_arm_writing_most_cells_in_either_order(order):
    results = {("a", "plain-36"): arm(5, 36), ("a", "prior-20"): arm(4, 20)}
    assert study.choose_default(results, ["a"], list(order)) == "plain-36"


@pytest.mark.parametrize("order", [("plain-36", "prior-20"), ("prior-20", "plain-36")])
def test_equal_cells_go_to_fewer_training_runs(order):
    results = {("a", "plain-36"): arm(5, 36), ("a", "prior-20"): arm(5, 20)}
    assert study.choose_default(results, ["a"], list(order)) == "prior-20"


@pytest.mark.parametrize("name", ["plain", "prior-", "some-36", "prior-x"])
def test_garbled_arm_fails(name):
    with pytest.raises(study.StudyError, match="is not plain-N or prior-N"):
        study.arm_parts(name)


def test_earlier_figures_are_summed_only_when_every_corner_has_them():
    """The earlier run's corners are found in either of its sets, as a
    judging corner once read moves to the choosing set."""
    earlier = {"choosing": {"a": {"prior-20": {"lib": 5, "proof": 2, "false_accepts": 3}}},
               "judging": {"b": {"prior-20": {"lib": 6, "proof": 6, "false_accepts": 0}}}}
    assert study.earlier_totals(earlier, ["a", "b"], "prior-20") == \
        {"lib": 11, "proof": 8, "false_accepts": 3}
    assert study.earlier_totals(earlier, ["a", "c"], "prior-20") is None
    assert study.earlier_totals(None, ["a"], "prior-20") is None

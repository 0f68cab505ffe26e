# ----------------------------------------------------------------------------
# test_sparsity_study.py    the study's table and its smallest passing cap
# ----------------------------------------------------------------------------

import importlib.util
import json
from pathlib import Path

import pytest

from ivcornerfit import cells

SCRIPT = Path(__file__).parents[1] / "scripts" / "sparsity_study.py"
SPEC = importlib.util.spec_from_file_location("sparsity_study", SCRIPT)
study = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(study)

CELLS = {name: cell for name, cell in cells.load().items()
         if name.endswith(("clkinvkapwr_1", "isobufsrc_2"))}
CORNERS = ("tt_025C_1v80", "ss_125C_1v60")


def write_arm(folder, corner, shares, prior_used=True):
    """Fit and holdout records of every cell, each arc at the share given."""
    for name, cell in CELLS.items():
        share = shares.get(name, 0.5)
        arcs = [{"related_pin": arc.related_pin, "output_pin": arc.output_pin,
                 "training": [[0, 0]] * 20, "prior_used": prior_used} for arc in cell.arcs]
        fit = {"cell": name, "arcs": arcs, "prior": {"runs": {f"{arc.related_pin}->"
                                                               f"{arc.output_pin}": 36
                                                               for arc in cell.arcs}}}
        verdicts = [{"arc": f"{arc.related_pin}->{arc.output_pin}",
                     "figures": {"cell_rise": {"worst": {"share": share}}}}
                    for arc in cell.arcs]
        holdout = {"cell": name, "accepted": share <= 1.0, "arcs": verdicts}
        for kind, record in (("fit", fit), ("holdout", holdout)):
            path = folder / kind / corner / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(record))


def write_study(root, missing=None, failing=None):
    """Every arm of both corners; failing maps (corner, arm, cap) to a cell
    that misses there."""
    failing = failing or {}
    for corner in CORNERS:
        for arm in study.arms_of(corner):
            for cap in study.CAPS:
                if (corner, arm, cap) == missing:
                    continue
                shares = {failing[(corner, arm, cap)]: 1.2} if (corner, arm, cap) in failing \
                    else {}
                write_arm(study.arm_folder(root, corner, arm, cap), corner, shares,
                          prior_used=arm == "prior")
    return root


def test_caps_run_from_12_to_36_in_steps_of_4():
    assert study.CAPS == (12, 16, 20, 24, 28, 32, 36)


def test_validation_corner_has_no_prior_arm(tmp_path):
    results = study.collect(write_study(tmp_path), CORNERS, CELLS)
    text = study.markdown(results, CORNERS, "make study", "0000000")
    tt = text.split("## 1 tt_025C_1v80")[1].split("## 2")[0]
    ss = text.split("## 2 ss_125C_1v60")[1].split("## 3")[0]
    assert "| prior |" not in tt and "| plain |" in tt
    assert "| prior |" in ss and "| prior's own runs (median per arc) | | prior | 36 |" in ss
    assert "| 12 | 16 | 20 | 24 | 28 | 32 | 36 |" in tt


def test_prior_arm_at_the_validation_corner_is_refused(tmp_path):
    results = study.collect(write_study(tmp_path), CORNERS, CELLS)
    results[("tt_025C_1v80", "prior", 12)] = results[("ss_125C_1v60", "prior", 12)]
    with pytest.raises(study.StudyError, match="validation corner and has no prior arm"):
        study.table(results, "tt_025C_1v80")


def test_missing_arm_fails(tmp_path):
    write_study(tmp_path, missing=("ss_125C_1v60", "prior", 24))
    with pytest.raises(study.StudyError, match="prior-24/fit/ss_125C_1v60/.* is missing"):
        study.collect(tmp_path, CORNERS, CELLS)


def test_garbled_record_fails(tmp_path):
    write_study(tmp_path)
    name = next(iter(CELLS))
    path = study.arm_folder(tmp_path, "ss_125C_1v60", "plain", 16) / "holdout" / \
        "ss_125C_1v60" / f"{name}.json"
    path.write_text('{"cell": ')
    with pytest.raises(study.StudyError, match="not readable JSON"):
        study.collect(tmp_path, CORNERS, CELLS)


def test_misses_are_marked_and_counted(tmp_path):
    cell = next(iter(CELLS))
    write_study(tmp_path, failing={("ss_125C_1v60", "prior", 12): cell})
    results = study.collect(tmp_path, CORNERS, CELLS)
    lines = study.table(results, "ss_125C_1v60")
    row = next(line for line in lines if line.startswith("| lpflow_clkinvkapwr_1 | A->Y | prior"))
    assert "| 1.20 x |" in row
    assert "| cells written | | prior | 1 of 2 | 2 of 2 |" in "\n".join(lines)


@pytest.mark.parametrize("order", [(16, 24), (24, 16)])
def test_smallest_passing_cap_needs_every_corner(tmp_path, order):
    """A cap that fails at either corner is passed over, whichever cap
    fails where."""
    cell = next(iter(CELLS))
    failing = {("ss_125C_1v60", "plain", 12): cell, ("tt_025C_1v80", "plain", 12): cell,
               ("ss_125C_1v60", "plain", order[0]): cell,
               ("tt_025C_1v80", "plain", order[1]): cell}
    results = study.collect(write_study(tmp_path, failing=failing), CORNERS, CELLS)
    assert study.smallest_passing(results, CORNERS, "plain") == 20
    assert study.smallest_passing(results, CORNERS, "prior") == 12


def test_no_passing_cap(tmp_path):
    cell = next(iter(CELLS))
    failing = {("ss_125C_1v60", "prior", cap): cell for cap in study.CAPS}
    results = study.collect(write_study(tmp_path, failing=failing), CORNERS, CELLS)
    assert study.smallest_passing(results, CORNERS, "prior") is None
    assert "| prior | none up to 36 |" in study.markdown(results, CORNERS, "make study",
                                                          "0000000")

# ----------------------------------------------------------------------------
# test_pendingcheck.py    accuracy gates never stand on the pending list
# ----------------------------------------------------------------------------

import re

import pytest

from ivcornerfit import pendingcheck
from ivcornerfit.cli import main


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_project_rows_pass(tmp_path):
    path = write(tmp_path, "ivcornerfit:liberty:tt_025C_1v50/present  corner not built\n"
                           "project:timed_paths  part not built\n")
    assert pendingcheck.accuracy_rows(pendingcheck.read_rows(path)) == []
    assert main(["pending", str(path)]) == 0


@pytest.mark.parametrize("key", ["ivcornerfit:arcs:sky130_fd_sc_hd__lpflow_clkinvkapwr_4",
                                 "ivcornerfit:reference",
                                 "project:holdout:clkinvkapwr_16",
                                 "project:kit_median_tt"])
def test_accuracy_row_fails(tmp_path, key):
    path = write(tmp_path, f"project:report  not built\n{key}  missed\n")
    assert pendingcheck.accuracy_rows(pendingcheck.read_rows(path)) == [key]
    assert main(["pending", str(path)]) == 1


def test_garbled_row_fails(tmp_path):
    with pytest.raises(pendingcheck.PendingError):
        pendingcheck.read_rows(write(tmp_path, "nokey\n"))
    with pytest.raises(pendingcheck.PendingError):
        pendingcheck.read_rows(write(tmp_path, "project:report\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pendingcheck.PendingError):
        pendingcheck.read_rows(tmp_path / "pending")
    assert main(["pending", str(tmp_path / "pending")]) == 2


def test_committed_list_passes():
    assert main(["pending"]) == 0


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

RECORDED = re.compile(r"\(([-+]?\d+(?:\.\d+)?) %, limit 5 %\)")
KEY = "project:theta:cell/tt_025C_1v80/A/fall"


@pytest.mark.parametrize("recorded, moved", [(-6.0, False), (-5.999, True), (-8.0, False),
                                             (-8.001, True)])
def test_listed_miss_just_past_its_drift(recorded, moved):
    pending = [(KEY, f"off ({recorded} %, limit 5 %)")]
    result = pendingcheck.listed_misses(pending, "project:theta:", "tt_025C_1v80", RECORDED,
                                        {KEY: -7.0}, {KEY})
    assert result == ([], [], [KEY] if moved else [])


def test_listed_misses_of_other_corners_and_stale_rows():
    other = KEY.replace("tt_025C_1v80", "ss_125C_1v60")
    stale = KEY.replace("/A/", "/SLEEP/")
    pending = [(other, "no figure"), (stale, "(-6.0 %, limit 5 %)")]
    assert pendingcheck.listed_misses(pending, "project:theta:", "tt_025C_1v80", RECORDED,
                                      {KEY: -7.0}, {KEY}) == ([KEY], [stale], [])
    with pytest.raises(pendingcheck.PendingError, match="no single error"):
        pendingcheck.listed_misses([(KEY, "(-6 %, limit 5 %) (-7 %, limit 5 %)")],
                                   "project:theta:", "tt_025C_1v80", RECORDED, {KEY: -7.0}, {KEY})

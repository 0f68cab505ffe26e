# ----------------------------------------------------------------------------
# test_signoffconfig.py    signoff configurations of one built corner
# ----------------------------------------------------------------------------

import tomllib

import pytest

from ivcornerfit import signoffconfig
from ivcornerfit.signoffconfig import SignoffConfigError

CORNER = "ss_n40C_1v50"
PREFIX = "sky130_fd_sc_hd__lpflow_"


def built_corner(build, cells, merged=True):
    folder = build / "lib" / CORNER
    (folder / "cells").mkdir(parents=True)
    for cell in cells:
        (folder / "cells" / f"{PREFIX}{cell}.lib").write_text("/* one cell */\n")
        (folder / "cells" / f"{PREFIX}{cell}.status").write_text("accepted by audit\n")
    (folder / "cells" / f"{PREFIX}isobufsrc_2.status").write_text("left out by audit\n")
    if merged:
        (folder / f"ivcornerfit__{CORNER}.lib").write_text("/* merged */\n")
    return build


def test_both_configurations_name_the_written_cells(tmp_path):
    build = built_corner(tmp_path / "build", ["clkinvkapwr_4", "clkinvkapwr_1"])
    merged, one_cell = signoffconfig.corner_configurations(CORNER, build, tmp_path / "out")
    for path, count in ((merged, 1), (one_cell, 2)):
        data = tomllib.loads(path.read_text())
        assert data["library"]["cells"] == [f"{PREFIX}clkinvkapwr_1", f"{PREFIX}clkinvkapwr_4"]
        corner = data["corner"][0]
        assert (corner["name"], corner["process"], corner["vdd"], corner["temp"]) == \
            (CORNER, "ss", 1.5, -40)
        assert len(corner["lib"]) == count
    assert tomllib.loads(merged.read_text())["corner"][0]["lib"][0].endswith(
        f"ivcornerfit__{CORNER}.lib")


def test_missing_merged_library_fails(tmp_path):
    build = built_corner(tmp_path / "build", ["clkinvkapwr_1"], merged=False)
    with pytest.raises(SignoffConfigError, match="merged library .* is missing"):
        signoffconfig.corner_configurations(CORNER, build, tmp_path / "out")


def test_corner_without_a_written_cell_fails(tmp_path):
    build = built_corner(tmp_path / "build", [])
    with pytest.raises(SignoffConfigError, match="no one-cell library"):
        signoffconfig.corner_configurations(CORNER, build, tmp_path / "out")


def test_garbled_corner_name_fails(tmp_path):
    with pytest.raises(ValueError):
        signoffconfig.configuration("tt_25C", ["a.lib"], ["cell"], "test")

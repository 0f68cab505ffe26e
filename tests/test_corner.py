# ----------------------------------------------------------------------------
# test_corner.py    corner name parsing
# ----------------------------------------------------------------------------

import pytest

from ivcornerfit.corner import Corner, parse


@pytest.mark.parametrize("name, process, vdd, temp", [
    ("tt_025C_1v80", "tt",  1.80,   25.0),
    ("ss_125C_1v60", "ss",  1.60,  125.0),
    ("ss_n40C_1v28", "ss",  1.28,  -40.0),
    ("ff_100C_1v95", "ff",  1.95,  100.0),
    ("sf_n55C_1v50", "sf",  1.50,  -55.0),
    ("fs_150C_1v62", "fs",  1.62,  150.0),
])
def test_good_names(name, process, vdd, temp):
    corner = parse(name)
    assert corner == Corner(name, process, vdd, temp)
    assert Corner.parse(name) == corner


# each edge and one degree past it, in every process section of the kit's models
EDGE_CORNERS = [
    ("tt_n41C_1v80", True),
    ("tt_n40C_1v80", False),
    ("tt_n39C_1v80", False),
    ("tt_124C_1v80", False),
    ("tt_125C_1v80", False),
    ("tt_126C_1v80", True),
    ("ss_n40C_1v60", False),
    ("ss_n41C_1v60", True),
    ("ff_125C_1v95", False),
    ("ff_126C_1v95", True),
    ("sf_n41C_1v65", True),
    ("fs_126C_1v65", True),
]


@pytest.mark.parametrize("name, extrapolated", EDGE_CORNERS)
def test_extrapolation_edges(name, extrapolated):
    corner = parse(name)
    assert corner.extrapolated is extrapolated
    ending = "are an extrapolation." if extrapolated else "are not an extrapolation."
    assert corner.temperature_note.endswith(ending)


@pytest.mark.parametrize("name", [
    "",
    "tt",
    "tt_025C",
    "tt_025C_1v8",
    "tt_25C_1v50",
    "tt_0025C_1v50",
    "tt_025C_1.80",
    "tt_025_1v80",
    "tt_-40C_1v80",
    "tt_n00C_1v80",
    "tt_025C_0v00",
    "TT_025C_1v80",
    "xx_025C_1v80",
    "tt_025C_1v80_ccsnoise",
    "sky130_fd_sc_hd__tt_025C_1v80",
    " tt_025C_1v80",
])
def test_garbled_names(name):
    with pytest.raises(ValueError, match="corner name"):
        parse(name)


@pytest.mark.parametrize("first, second, same", [
    ("ss_n40C_1v50", "ss_n040C_1v50", True),
    ("ss_n40C_1v50", "ss_n41C_1v50", False),
    ("ss_n40C_1v50", "ss_n40C_1v51", False),
    ("ss_n40C_1v50", "ff_n40C_1v50", False),
])
def test_same_conditions_whatever_the_spelling(first, second, same):
    assert Corner.parse(first).same_conditions(Corner.parse(second)) == same
    assert Corner.parse(second).same_conditions(Corner.parse(first)) == same

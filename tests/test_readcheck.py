# ----------------------------------------------------------------------------
# test_readcheck.py    OpenSTA read check of written libraries
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from ivcornerfit import cells, readcheck

CASES = Path(__file__).parent / "cases"


def test_garbled_library_fails():
    with pytest.raises(readcheck.ReadError):
        readcheck.read_in_sta(CASES / "unbalanced.lib")


def test_missing_library_fails(tmp_path):
    with pytest.raises(readcheck.ReadError, match="no such"):
        readcheck.read_in_sta(tmp_path / "absent.lib")


def test_library_with_warning_fails(tmp_path):
    # a related pin the cell lacks makes OpenSTA warn, and a warning is a failure
    text = (Path(__file__).parents[1] / "lib" / "ivcornerfit__tt_025C_1v80.lib").read_text()
    path = tmp_path / "warned.lib"
    path.write_text(text.replace('related_pin : "A";', 'related_pin : "B";', 1))
    with pytest.raises(readcheck.ReadError):
        readcheck.read_in_sta(path)


def test_committed_sample_reads():
    sample = Path(__file__).parents[1] / "lib" / "ivcornerfit__tt_025C_1v80.lib"
    assert readcheck.read_in_sta(sample) == len(cells.load())

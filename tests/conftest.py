# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the tests
# ----------------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

# Test modules import numpy ahead of ivcornerfit, so the package, which sets
# the thread counts and kernels of numpy's and scipy's BLAS, loads first.
import ivcornerfit  # noqa: F401
import recorded
from session_runs import SessionRuns


ROOT = Path(__file__).parents[1]


@pytest.fixture
def patched_copy(tmp_path):
    """Applies a fault patch to a copy of one source file and returns the
    copy's path. The patch must say in its first lines that it is a
    deliberate test bug, and must apply with no fuzz."""
    def apply(patch, source):
        assert re.search("deliberate test bug", "".join(patch.read_text().splitlines()[:10]), re.I)
        copy = tmp_path / source.relative_to(ROOT)
        copy.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, copy)
        result = subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i",
                                 str(patch)], cwd=tmp_path, capture_output=True, text=True,
                                timeout=60)
        assert result.returncode == 0, result.stdout + result.stderr
        assert copy.read_text() != source.read_text()
        return copy
    return apply


# ----------------------------------------------------------------------------
# Recorded cases and session runs
# ----------------------------------------------------------------------------

@pytest.fixture(scope="session", autouse=True)
def recorded_cases_unchanged():
    """Fails the session when a test changed a recorded case that other
    tests read, or the case's file."""
    yield
    found = recorded.changed()
    if found:
        pytest.fail("a test changed a recorded case: " + "; ".join(found), pytrace=False)


@pytest.fixture(scope="session")
def session_runs(request, tmp_path_factory):
    """The refits and replays of the session, shared by its workers. Each
    pytest-xdist worker's temporary folder lies inside the session's."""
    root = tmp_path_factory.getbasetemp()
    if hasattr(request.config, "workerinput"):
        root = root.parent
    return SessionRuns(root / "session-runs")

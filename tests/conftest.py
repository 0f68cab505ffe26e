# ----------------------------------------------------------------------------
# conftest.py    shared fixtures of the tests
# ----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

# Test modules import numpy ahead of ivcornerfit, so the package's own thread
# settings come too late for them and are made here as well.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")
os.environ.setdefault("MKL_NUM_THREADS", "1")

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

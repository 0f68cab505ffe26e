# ----------------------------------------------------------------------------
# test_recorded.py    guard of the recorded cases and session runs
# ----------------------------------------------------------------------------

import json
import shutil
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

import recorded

TESTS = Path(__file__).parent
SUITE_FILES = ("conftest.py", "recorded.py", "session_runs.py")


def run_suite(tmp_path, body, *options):
    """Runs a small suite with the project's conftest, recorded cases and
    session runs in a folder of its own, and returns the finished process."""
    folder = tmp_path / "suite"
    (folder / "cases").mkdir(parents=True)
    for name in SUITE_FILES:
        shutil.copy(TESTS / name, folder / name)
    (folder / "cases" / "small.json").write_text(json.dumps({"runs": [1.0, 2.0]}))
    (folder / "test_small.py").write_text(textwrap.dedent(body))
    return subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                           *options, str(folder)], cwd=folder, capture_output=True, text=True,
                          timeout=300)


# ----------------------------------------------------------------------------
# Guard of the recorded cases
# ----------------------------------------------------------------------------

CHANGES_SHARED = """
    import recorded

    def test_reads_the_case():
        assert recorded.shared("small.json")["runs"][0] == 1.0

    def test_changes_the_shared_case():
        recorded.shared("small.json")["runs"].append(3.0)
"""

CHANGES_COPY = """
    import recorded

    def test_reads_the_case():
        assert recorded.shared("small.json")["runs"] == [1.0, 2.0]

    def test_changes_its_own_copy():
        case = recorded.load("small.json")
        case["runs"].append(3.0)
        assert recorded.load("small.json")["runs"] == [1.0, 2.0]
"""

WRITES_FILE = """
    import json
    import recorded

    def test_writes_the_file():
        case = recorded.load("small.json")
        (recorded.CASES / "small.json").write_text(json.dumps({"runs": [0.0]}))
"""


@pytest.mark.parametrize("options", [(), ("-n", "2")], ids=["one worker", "two workers"])
def test_changed_shared_case_fails_the_session(tmp_path, options):
    finished = run_suite(tmp_path, CHANGES_SHARED, *options)
    assert finished.returncode != 0, finished.stdout
    assert "a test changed a recorded case: small.json: its shared object was changed" in (
        finished.stdout)


@pytest.mark.parametrize("options", [(), ("-n", "2")], ids=["one worker", "two workers"])
def test_changed_copy_of_a_case_passes(tmp_path, options):
    finished = run_suite(tmp_path, CHANGES_COPY, *options)
    assert finished.returncode == 0, finished.stdout + finished.stderr
    assert "2 passed" in finished.stdout


def test_written_case_file_fails_the_session(tmp_path):
    finished = run_suite(tmp_path, WRITES_FILE)
    assert finished.returncode != 0, finished.stdout
    assert "small.json: its file was written" in finished.stdout


WRITES_BEFORE_READING = """
    import json
    import recorded

    def test_writes_the_file_unread():
        (recorded.CASES / "small.json").write_text(json.dumps({"runs": [0.0]}))

    def test_reads_the_written_file():
        assert recorded.load("small.json")["runs"] == [0.0]
"""


def test_file_written_before_any_read_fails_the_session(tmp_path):
    finished = run_suite(tmp_path, WRITES_BEFORE_READING)
    assert finished.returncode != 0, finished.stdout
    assert "small.json: its file was written" in finished.stdout


def snapshot_of(monkeypatch, cases, **files):
    """A case folder with the files given, as the guard finds it when its
    session begins."""
    cases.mkdir(exist_ok=True)
    for name, text in files.items():
        (cases / f"{name}.json").write_text(text)
    monkeypatch.setattr(recorded, "CASES", cases)
    monkeypatch.setattr(recorded, "SNAPSHOT", recorded.digests(cases))
    monkeypatch.setattr(recorded, "TEXTS", {})
    monkeypatch.setattr(recorded, "SHARED", {})
    return cases


def test_case_that_is_gone_or_appeared_is_named(tmp_path, monkeypatch):
    cases = snapshot_of(monkeypatch, tmp_path / "cases", gone="{}")
    recorded.shared("gone.json")
    (cases / "gone.json").unlink()
    (cases / "new.json").write_text("{}")
    assert recorded.changed() == ["gone.json: its file is gone", "new.json: its file appeared"]


def test_unchanged_cases_give_no_finding(tmp_path, monkeypatch):
    snapshot_of(monkeypatch, tmp_path / "cases", same='{"runs": [1.0, NaN]}')
    recorded.shared("same.json")
    assert recorded.changed() == []


def test_missing_case_fails():
    with pytest.raises(FileNotFoundError):
        recorded.load("none.json")


def test_garbled_case_fails(tmp_path, monkeypatch):
    snapshot_of(monkeypatch, tmp_path, garbled='{"runs": [1.0,')
    with pytest.raises(json.JSONDecodeError):
        recorded.load("garbled.json")


# ----------------------------------------------------------------------------
# Session runs
# ----------------------------------------------------------------------------

MADE_ONCE = """
    import os
    import pytest

    def count(path):
        with open(path, "a") as log:
            log.write(os.environ.get("PYTEST_XDIST_WORKER", "main") + "\\n")
        return [1.0, 2.0]

    def fails(path):
        count(path)
        raise ValueError("planted")

    @pytest.mark.parametrize("reader", range(6))
    def test_value_is_made_once(session_runs, tmp_path_factory, reader):
        log = session_runs.folder / "made.log"
        value = session_runs.get(("value",), count, log)
        value.append(reader)
        assert session_runs.get(("value",), count, log) == [1.0, 2.0]

    @pytest.mark.parametrize("reader", range(4))
    def test_error_is_kept(session_runs, reader):
        log = session_runs.folder / "failed.log"
        with pytest.raises(ValueError, match="planted"):
            session_runs.get(("error",), fails, log)

    def test_counts(session_runs):
        pass
"""


def test_session_run_is_made_once_and_every_reader_gets_a_copy(tmp_path):
    finished = run_suite(tmp_path, MADE_ONCE, "-n", "2", "--basetemp", str(tmp_path / "base"))
    assert finished.returncode == 0, finished.stdout + finished.stderr
    folder = tmp_path / "base" / "session-runs"
    assert len((folder / "made.log").read_text().splitlines()) == 1
    assert len((folder / "failed.log").read_text().splitlines()) == 1

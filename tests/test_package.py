# ----------------------------------------------------------------------------
# test_package.py    wheel contents and deck template lookup
# ----------------------------------------------------------------------------

import ast
import os
import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

from ivcornerfit import decks
from ivcornerfit.spice import SpiceError

ROOT = Path(__file__).parents[1]
SOURCE = ROOT / "src" / "ivcornerfit"
PACKAGE = "ivcornerfit"


# ----------------------------------------------------------------------------
# Names the code reads from the package
# ----------------------------------------------------------------------------

def literal_arguments(path, function):
    names = []
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if not isinstance(node, ast.Call):
            continue
        called = node.func
        name = called.id if isinstance(called, ast.Name) else getattr(called, "attr", None)
        if name != function:
            continue
        argument = node.args[0] if node.args else None
        if not (isinstance(argument, ast.Constant) and isinstance(argument.value, str)):
            pytest.fail(f"{path.name} line {node.lineno}: {function}() is not given a "
                        "string literal, so the file it reads cannot be checked")
        names.append(argument.value)
    return names


def package_files():
    folders = literal_arguments(SOURCE / "decks.py", "with_name")
    assert len(folders) == 1, f"decks.py names template folders {folders}"
    templates = literal_arguments(SOURCE / "decks.py", "template")
    descriptions = literal_arguments(SOURCE / "cells.py", "with_name")
    assert templates and descriptions
    return sorted({f"{PACKAGE}/{folders[0]}/{name}" for name in templates}
                  | {f"{PACKAGE}/{name}" for name in descriptions})


# ----------------------------------------------------------------------------
# Wheel built from a copy of the repository
# ----------------------------------------------------------------------------

# setuptools builds in the source tree and puts whatever lies in its build
# folder into the wheel, so a stand-in for the flow's Liberty output is placed
# under build/lib of a copy. Building the copy also leaves the repository as
# it was.
@pytest.fixture(scope="module")
def wheel_members(tmp_path_factory):
    source = tmp_path_factory.mktemp("source")
    skipped = shutil.ignore_patterns("__pycache__", "*.egg-info", ".pytest_cache")
    for path in ROOT.iterdir():
        if path.is_file():
            shutil.copy(path, source / path.name)
    for name in ("src", "tests"):
        shutil.copytree(ROOT / name, source / name, ignore=skipped)
    stand_in = source / "build" / "lib" / "tt_025C_1v80" / "cells" / "stand_in.lib"
    stand_in.parent.mkdir(parents=True)
    stand_in.write_text("/* stand-in for a written one-cell library */\n")

    output = tmp_path_factory.mktemp("wheel")
    command = [sys.executable, "-m", "pip", "wheel", "--no-deps", "--no-build-isolation",
               "--no-index", "--no-cache-dir", "-w", str(output), str(source)]
    environment = {**os.environ, "PIP_DISABLE_PIP_VERSION_CHECK": "1"}
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    log = "\n".join((result.stdout + result.stderr).splitlines()[-25:])
    assert result.returncode == 0, f"wheel build failed with {sys.executable}:\n{log}"

    wheels = sorted(output.glob("*.whl"))
    assert len(wheels) == 1, f"expected one wheel in {output}, found {wheels}"
    with zipfile.ZipFile(wheels[0]) as archive:
        return archive.namelist()


def test_wheel_holds_every_file_the_code_reads(wheel_members):
    missing = [name for name in package_files() if name not in wheel_members]
    assert not missing, f"the wheel lacks {', '.join(missing)}"


def test_wheel_holds_only_the_package(wheel_members):
    metadata = f"{PACKAGE}-"
    foreign = [name for name in wheel_members
               if not name.startswith(f"{PACKAGE}/")
               and not (name.startswith(metadata) and name.split("/")[0].endswith(".dist-info"))]
    assert wheel_members and not foreign, f"the wheel holds {', '.join(foreign)}"
    stray = [name for name in wheel_members if "/tests/" in name or "/build/" in name]
    assert not stray, f"the wheel holds {', '.join(stray)}"


# ----------------------------------------------------------------------------
# Missing template
# ----------------------------------------------------------------------------

def test_missing_template_names_itself_and_its_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(decks, "TEMPLATES", tmp_path)
    with pytest.raises(SpiceError) as caught:
        decks.template("arc_point.cmd")
    assert "arc_point.cmd" in str(caught.value) and str(tmp_path) in str(caught.value)

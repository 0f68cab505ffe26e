# ----------------------------------------------------------------------------
# spice.py    ngspice sessions, measure read-back and result cache
# ----------------------------------------------------------------------------

import functools
import hashlib
import json
import math
import os
import re
import subprocess
from pathlib import Path

SPICEINIT = "set num_threads=1\n"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PRINTED = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"\berror\b|\bfailed!|\baborted\b|\bno such\b|\bnot found\b", re.IGNORECASE)
WARNING = re.compile(r"\bwarning\b", re.IGNORECASE)


class SpiceError(RuntimeError):
    """A simulation that cannot give a trusted number. Never cached."""


# ----------------------------------------------------------------------------
# Run folders and version
# ----------------------------------------------------------------------------

def run_folder(path):
    # ngspice starts two OpenMP threads whatever OMP_NUM_THREADS says, so every
    # run folder carries its own .spiceinit to hold each session to one.
    folder = Path(path)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or match is None:
        raise SpiceError(f"ngspice --version gave no version:\n{result.stdout}{result.stderr}")
    return match[1]


# ----------------------------------------------------------------------------
# Measure read-back
# ----------------------------------------------------------------------------

def read_measures(lines, expected, context):
    """Every expected name must be printed once as `name = number`, with a
    finite number, and no line may report an error or a failed measure."""
    for line in lines:
        if ERROR.search(line):
            raise SpiceError(f"{context}: ngspice reported: {line.strip()}")

    values = {}
    for line in lines:
        match = PRINTED.match(line)
        if match is None or match[1] not in expected:
            continue
        name, text = match[1], match[2]
        if not re.fullmatch(NUMBER, text):
            raise SpiceError(f"{context}: measure {name} printed {text!r}, not a number")
        value = float(text)
        if not math.isfinite(value):
            raise SpiceError(f"{context}: measure {name} is not finite ({text})")
        # a find measure echoes its value in the same form as print, so a
        # repeat must agree and anything else is a stale or mixed-up read
        if name in values and not math.isclose(values[name], value, rel_tol=1e-5, abs_tol=1e-30):
            raise SpiceError(f"{context}: measure {name} printed twice, as "
                             f"{values[name]:g} and {value:g}")
        values[name] = value

    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{context}: measure {', '.join(missing)} missing from the output")
    return values


def count_warnings(lines):
    return sum(1 for line in lines if WARNING.search(line))


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_key(deck_text, subcircuit_text, model_files, version):
    digest = hashlib.sha256()
    for part in (deck_text, subcircuit_text, version):
        digest.update(part.encode())
        digest.update(b"\0")
    for path in model_files:
        digest.update(str(path).encode())
        digest.update(file_digest(path).encode())
        digest.update(b"\0")
    return digest.hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.hits = 0
        self.misses = 0

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, key):
        path = self.path(key)
        if not path.exists():
            self.misses += 1
            return None
        self.hits += 1
        return json.loads(path.read_text())

    def put(self, key, record):
        path = self.path(key)
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(f".{os.getpid()}.tmp")
        temporary.write_text(json.dumps(record, sort_keys=True))
        temporary.replace(path)


# ----------------------------------------------------------------------------
# Live session
# ----------------------------------------------------------------------------

class Session:
    """One ngspice process in pipe mode. The circuit and its models are loaded
    once, and each point is sent as control commands."""

    def __init__(self, folder, deck_name, deck_text):
        self.folder = run_folder(folder)
        self.deck_name = deck_name
        (self.folder / deck_name).write_text(deck_text)
        self.warnings = 0
        self.points = 0
        self.tag = 0
        try:
            self.process = subprocess.Popen(
                ["ngspice", "-p", deck_name], cwd=self.folder, text=True, bufsize=1,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                env={**os.environ, "OMP_NUM_THREADS": "1"})
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        try:
            lines = self.send([], "load")
        except SpiceError:
            self.kill()
            raise
        for line in lines:
            if ERROR.search(line):
                self.kill()
                raise SpiceError(f"{self.folder / deck_name}: loading failed: {line.strip()}")
        self.warnings += count_warnings(lines)

    def send(self, commands, context):
        self.tag += 1
        marker = f"@@end {self.tag}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SpiceError(f"{self.folder / self.deck_name}: {context}: ngspice has exited") from None
        lines = []
        for line in self.process.stdout:
            if line.startswith(marker):
                return lines
            lines.append(line.rstrip("\n"))
        tail = "\n".join(lines[-20:])
        raise SpiceError(f"{self.folder / self.deck_name}: {context}: ngspice exited "
                         f"before the point finished:\n{tail}")

    def measure(self, commands, expected, context):
        try:
            lines = self.send(commands, context)
            self.points += 1
            values = read_measures(lines, expected, f"{self.folder / self.deck_name}: {context}")
        except SpiceError:
            self.kill()
            raise
        self.warnings += count_warnings(lines)
        return values

    def kill(self):
        # ngspice in pipe mode spins on a closed stdin, so a failed session is
        # killed rather than left to its own end
        if self.process.poll() is None:
            self.process.kill()
            self.process.communicate()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
            self.process.communicate()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def run_batch(folder, deck_name, deck_text, expected, context):
    """One deck in batch mode, for decks that run once (capacitance)."""
    folder = run_folder(folder)
    (folder / deck_name).write_text(deck_text)
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True,
                                text=True, stdin=subprocess.DEVNULL,
                                env={**os.environ, "OMP_NUM_THREADS": "1"})
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    lines = (result.stdout + result.stderr).splitlines()
    (folder / (deck_name + ".out")).write_text("\n".join(lines) + "\n")
    if result.returncode != 0:
        raise SpiceError(f"{folder / deck_name}: {context}: ngspice exited with {result.returncode}")
    return read_measures(lines, expected, f"{folder / deck_name}: {context}"), count_warnings(lines)

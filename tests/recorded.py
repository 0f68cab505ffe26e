# ----------------------------------------------------------------------------
# recorded.py    recorded cases, one copy per reader
# ----------------------------------------------------------------------------

import hashlib
import json
from pathlib import Path

CASES = Path(__file__).parent / "cases"


def digests(folder):
    return {path.relative_to(folder).as_posix(): hashlib.sha256(path.read_bytes()).hexdigest()
            for path in sorted(folder.rglob("*"))
            if path.is_file() and "__pycache__" not in path.parts}


# every file of the cases as the session found it, the text of each case as
# first read, and the objects handed to collection
SNAPSHOT = digests(CASES)
TEXTS = {}
SHARED = {}


def text(name):
    path = CASES / name
    if name not in TEXTS:
        TEXTS[name] = path.read_text()
    return TEXTS[name]


def load(name):
    """A copy of the case of its own, which the caller may change."""
    return json.loads(text(name))


def shared(name):
    """The one object of the case that a module reads at collection, for
    parameters and names. No test may change it, and the guard of the
    session compares it with its file at the end."""
    if name not in SHARED:
        SHARED[name] = load(name)
    return SHARED[name]


def canonical(value):
    return json.dumps(value, sort_keys=True, allow_nan=True)


def changed():
    """Every file of the cases that was written, removed or added since the
    session began, and every shared object that no longer equals its file,
    with the reason."""
    found = []
    now = digests(CASES)
    for name in sorted(set(SNAPSHOT) | set(now)):
        if name not in now:
            found.append(f"{name}: its file is gone")
        elif name not in SNAPSHOT:
            found.append(f"{name}: its file appeared")
        elif now[name] != SNAPSHOT[name]:
            found.append(f"{name}: its file was written")
    for name, first in sorted(SHARED.items()):
        path = CASES / name
        if path.exists() and canonical(first) != canonical(json.loads(path.read_text())):
            found.append(f"{name}: its shared object was changed")
    return found

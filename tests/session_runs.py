# ----------------------------------------------------------------------------
# session_runs.py    expensive refits made once per test session
# ----------------------------------------------------------------------------

import fcntl
import hashlib
import pickle
from pathlib import Path


class SessionRuns:
    """Results of refits and replays that several tests judge, kept in one
    folder that every pytest worker of the session shares. The first worker
    to ask for a key makes it under a lock on that key, and every later
    reader, on any worker, loads its own copy from the file. A run that
    raised keeps its error, so every test that reads it fails with it and
    the run is not made again."""

    def __init__(self, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.made = []

    def path(self, key):
        digest = hashlib.sha256(repr(key).encode()).hexdigest()[:24]
        return self.folder / f"{digest}.pickle"

    def get(self, key, function, *args, **kwargs):
        path = self.path(key)
        with open(path.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if not path.exists():
                self.made.append(key)
                try:
                    entry = ("value", function(*args, **kwargs))
                except Exception as error:  # kept, and raised to every reader
                    entry = ("error", error)
                try:
                    data = pickle.dumps(entry)
                except (pickle.PicklingError, TypeError, AttributeError) as error:
                    data = pickle.dumps(("error", RuntimeError(
                        f"{key!r}: the result cannot be kept ({error}): {entry[1]!r}")))
                partial = path.with_suffix(".partial")
                partial.write_bytes(data)
                partial.replace(path)
        kind, value = pickle.loads(path.read_bytes())
        if kind == "error":
            raise value
        return value

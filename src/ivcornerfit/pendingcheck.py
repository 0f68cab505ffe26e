# ----------------------------------------------------------------------------
# pendingcheck.py    no accuracy figure on the pending list
# ----------------------------------------------------------------------------

import re
from pathlib import Path

# signoff checks that judge accuracy, and words that name the project's own
# accuracy figures
ACCURACY_CHECKS = ("arcs", "reference")
ACCURACY_WORDS = ("holdout", "median", "accuracy", "unseen")

ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(ValueError):
    pass


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path}: no pending list")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if match is None or ":" not in match[1]:
            raise PendingError(f"{path}:{number}: row is not KEY and a reason: {line.strip()!r}")
        rows.append((match[1], match[2]))
    return rows


def accuracy_rows(rows):
    """Keys that name an accuracy gate, which may never be pending."""
    offending = []
    for key, _ in rows:
        fields = key.lower().split(":")
        if any(field in ACCURACY_CHECKS for field in fields[1:2]) or \
                any(word in key.lower() for word in ACCURACY_WORDS):
            offending.append(key)
    return offending

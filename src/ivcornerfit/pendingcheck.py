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


# ----------------------------------------------------------------------------
# Listed misses
# ----------------------------------------------------------------------------

# A listed miss stands only while its error stays within this many
# percentage points of the error that its pending row records.
LISTED_DRIFT = 1.0


def listed_misses(pending, prefix, corner, recorded, errors, failing, error=PendingError):
    """Failing keys that no pending row lists, pending rows of this corner
    under which nothing fails, and listed keys whose error in percent has
    moved more than LISTED_DRIFT from the one recorded. recorded is the
    pattern of the recorded error, and error the exception raised for a row
    that records none."""
    listed = {}
    for key, reason in pending:
        if key.startswith(prefix) and f"/{corner}/" in key:
            found = recorded.findall(reason)
            if len(found) != 1:
                raise error(f"pending row {key} records no single error in the form "
                            f"{recorded.pattern!r}: {reason!r}")
            listed[key] = float(found[0])
    unlisted = sorted(set(failing) - set(listed))
    stale = sorted(set(listed) - set(failing))
    moved = sorted(key for key in set(listed) & set(failing)
                   if abs(errors[key] - listed[key]) > LISTED_DRIFT)
    return unlisted, stale, moved

# ------------------------------------------------------------------------------
# pending.py    pending list: rows, and no accuracy check parked
# ------------------------------------------------------------------------------
import fnmatch
import re
import sys
from pathlib import Path

# Accuracy gates fail CI when missed and are never parked on the list. A gate
# that is not built yet stands there only as "not built yet".
ACCURACY = re.compile(r"(^|[:/])(reference|kit_shift|unseen|capacitance|timed_paths)([:/]|$)")
NOT_BUILT = "not built yet"
KEY = re.compile(r"[A-Za-z0-9_*][A-Za-z0-9_*:/.&!|-]*")


class PendingError(ValueError):
    pass


def rows(path):
    """(line number, key, reason) of every row; comments and blank lines skipped."""
    found = []
    text = Path(path).read_text()
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        parts = stripped.split(None, 1)
        if len(parts) < 2 or not KEY.fullmatch(parts[0]):
            raise PendingError(f"{path}:{number}: not a row 'KEY  reason': {stripped!r}")
        found.append((number, parts[0], parts[1].strip()))
    return found


def is_listed(key, rows):
    """Whether a pending row, * allowed, covers the key."""
    return any(fnmatch.fnmatchcase(key, row) for row in rows)


def parked_accuracy(found):
    """Rows that park a missed accuracy check."""
    return [(number, key, reason) for number, key, reason in found
            if ACCURACY.search(key.lower()) and not reason.startswith(NOT_BUILT)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        found = rows(path)
    except (OSError, PendingError) as error:
        print(f"pending: {error}", file=sys.stderr)
        return 1
    parked = parked_accuracy(found)
    for number, key, reason in parked:
        print(f"pending: {path}:{number}: accuracy check {key} may not stand on the list "
              f"({reason})", file=sys.stderr)
    print(f"pending: {len(found)} rows, {len(parked)} accuracy checks parked")
    return 1 if parked else 0


if __name__ == "__main__":
    sys.exit(main())

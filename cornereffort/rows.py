# ------------------------------------------------------------------------------
# rows.py    report rows: the worst of a set, and their CSV file
# ------------------------------------------------------------------------------
import csv
from pathlib import Path


class ReportError(ValueError):
    pass


def worst(rows, key):
    """Row with the largest key value; ties keep the first."""
    if not rows:
        raise ReportError(f"no rows to pick the worst {key} from")
    return max(rows, key=lambda row: row[key])


def write_rows(rows, path, digits=4):
    """Rows as CSV, the first row's keys as the header, floats to digits figures."""
    if not rows:
        raise ReportError(f"{path}: no rows to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.{digits}g}" if isinstance(value, float) else value
                             for key, value in row.items()})

# ------------------------------------------------------------------------------
# compare.py    constraint tables of two sweeps, entry by entry
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import store
from .search import RESOLUTION


class CompareError(ValueError):
    pass


def tables(content, where):
    """{(pin, related_pin, timing_type, when, edge): (index_1, index_2, flat values in ns)}."""
    found = {}
    try:
        for check in content.get("checks") or []:
            for edge in ("rise", "fall"):
                table = check.get(f"{edge}_constraint")
                if table is None:
                    continue
                key = (check["pin"], check["related_pin"], check["timing_type"], check["when"],
                       edge)
                if key in found:
                    raise CompareError(f"{where}: table {label(key)} twice")
                values = table["values"]
                flat = [v for row in values for v in row] if table["index_2"] else list(values)
                if len(flat) != len(table["index_1"]) * max(1, len(table["index_2"])):
                    raise CompareError(f"{where}: table {label(key)} does not fill its indexes")
                found[key] = (table["index_1"], table["index_2"], flat)
    except (KeyError, TypeError) as error:
        raise CompareError(f"{where}: a constraint table lacks {error}") from None
    return found


def label(key):
    pin, related, timing_type, when, edge = key
    return f"{pin} {timing_type} {related}{f' when {when}' if when else ''} {edge}"


def differences(old, new, where):
    """Every entry of the two sweeps' tables: (table, slews, old ns, new ns), in table order."""
    if set(old) != set(new):
        missing = sorted(label(key) for key in set(old) ^ set(new))
        raise CompareError(f"{where}: tables in one sweep only: {', '.join(missing)}")
    rows = []
    for key, (index_1, index_2, values) in old.items():
        other_1, other_2, others = new[key]
        if (index_1, index_2) != (other_1, other_2):
            raise CompareError(f"{where}: table {label(key)} has other indexes")
        slews = [(a, b) for a in index_1 for b in index_2] if index_2 else [(a,) for a in index_1]
        rows.extend((label(key), point, a, b) for point, a, b in zip(slews, values, others))
    return rows


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cornereffort.compare",
        description="constraint tables of two sweeps' data files, entry by entry; fails where "
                    "an entry moves by the search's resolution or more")
    parser.add_argument("old", help="data folder of one sweep (build/data/MODE/CORNER)")
    parser.add_argument("new", help="data folder of the other sweep")
    parser.add_argument("--cells", required=True, help="comma-separated full cell names")
    options = parser.parse_args(arguments)
    limit = RESOLUTION * 1e9
    worst, count, moved = None, 0, []
    try:
        for cell in options.cells.split(","):
            old = tables(store.read(Path(options.old) / f"{cell}.json"), f"{options.old}: {cell}")
            new = tables(store.read(Path(options.new) / f"{cell}.json"), f"{options.new}: {cell}")
            if not old:
                raise CompareError(f"{cell}: no constraint table in {options.old}")
            for table, point, a, b in differences(old, new, cell):
                count += 1
                change = b - a
                row = (abs(change), cell, table, point, a, b)
                if worst is None or row[0] > worst[0]:
                    worst = row
                if abs(change) >= limit:
                    moved.append(row)
    except (CompareError, store.StoreError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1
    for change, cell, table, point, a, b in moved:
        print(f"moved {cell} {table} at slews {point} ns: {a * 1e3:.2f} -> {b * 1e3:.2f} ps")
    change, cell, table, point, a, b = worst
    print(f"compare: {count} entries, largest move {change * 1e3:.2f} ps ({cell} {table} at "
          f"slews {point} ns, {a * 1e3:.2f} -> {b * 1e3:.2f} ps), {len(moved)} by "
          f"{limit * 1e3:.1f} ps or more")
    return 1 if moved else 0


if __name__ == "__main__":
    raise SystemExit(main())

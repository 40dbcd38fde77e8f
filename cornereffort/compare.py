# ------------------------------------------------------------------------------
# compare.py    constraint tables of two sweeps, entry by entry
# ------------------------------------------------------------------------------
import argparse
import re
import sys
from pathlib import Path

from . import kit, store
from .search import RESOLUTION

CONSTRAINTS = ("rise_constraint", "fall_constraint")


class CompareError(ValueError):
    pass


# ==============================================================================
# Tables of one sweep
# ==============================================================================
def flat(table, index_2):
    return [entry for row in table for entry in row] if index_2 else list(table)


def tables(content, where):
    """{(pin, related_pin, timing_type, when, edge): (index_1, index_2, flat values in ns,
    flat histories)} of one data file."""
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
                index_1, index_2 = table["index_1"], table["index_2"]
                values = flat(table["values"], index_2)
                history = flat(table["history"], index_2)
                size = len(index_1) * max(1, len(index_2))
                if len(values) != size:
                    raise CompareError(f"{where}: table {label(key)} does not fill its indexes")
                if len(history) != size:
                    raise CompareError(f"{where}: history of {label(key)} does not fill "
                                       f"its indexes")
                found[key] = (index_1, index_2, values, history)
    except (KeyError, TypeError) as error:
        raise CompareError(f"{where}: a constraint table lacks {error}") from None
    return found


def library_tables(path, cell):
    """The constraint groups of one cell in a Liberty file, keyed as in a data file."""
    # values are compared in ns, as data files hold them
    if not re.search(r'\btime_unit\s*:\s*"1ns"', Path(path).read_text()):
        raise CompareError(f"{path}: time_unit is not \"1ns\"")
    found = {}
    for group in kit.timing_tables(path, cell, CONSTRAINTS):
        # a group without a condition is keyed as a check whose when is null
        key = (group.pin, group.related_pin, group.timing_type, group.when or None,
               group.name.removesuffix("_constraint"))
        if key in found:
            raise CompareError(f"{path}: {cell}: table {label(key)} twice")
        table = group.table
        found[key] = (list(table.index_1), list(table.index_2),
                      [float(value) for value in table.values.ravel()], None)
    return found


def sweep_tables(source, cell):
    if source.endswith(".lib"):
        return library_tables(source, cell)
    return tables(store.read(Path(source) / f"{cell}.json"), f"{source}: {cell}")


def label(key):
    pin, related, timing_type, when, edge = key
    return f"{pin} {timing_type} {related}{f' when {when}' if when else ''} {edge}"


# ==============================================================================
# Entries
# ==============================================================================
def differences(old, new, where):
    """Every entry of the two sweeps' tables: (table, slews, old ns, new ns, new history or
    None), in table order."""
    if set(old) != set(new):
        missing = sorted(label(key) for key in set(old) ^ set(new))
        raise CompareError(f"{where}: tables in one sweep only: {', '.join(missing)}")
    rows = []
    for key, (index_1, index_2, values, _) in old.items():
        other_1, other_2, others, history = new[key]
        if (index_1, index_2) != (other_1, other_2):
            raise CompareError(f"{where}: table {label(key)} has other indexes")
        slews = [(a, b) for a in index_1 for b in index_2] if index_2 else [(a,) for a in index_1]
        history = history or [None] * len(slews)
        rows.extend((label(key), point, a, b, past)
                    for point, a, b, past in zip(slews, values, others, history))
    return rows


def picoseconds(value):
    # adding zero turns a rounded -0.00 into 0.00
    return round(value * 1e3, 2) + 0.0


def history_text(history):
    return f", history {history}" if history else ""


def entry_lines(entries):
    """One aligned line per entry, for pasting a whole table's before and after."""
    names = [f"{cell} {table}" for cell, table, *_ in entries]
    points = [str(point) for _, _, point, *_ in entries]
    name_width = max(map(len, names), default=0)
    point_width = max(map(len, points), default=0)
    lines = []
    for name, point, (_, _, _, a, b, history) in zip(names, points, entries):
        lines.append(f"entry {name:<{name_width}}  at slews {point:<{point_width}} ns: "
                     f"{picoseconds(a):8.2f} -> {picoseconds(b):8.2f} ps, "
                     f"change {picoseconds(b - a):+7.2f} ps{history_text(history)}")
    return lines


# ==============================================================================
# Command line
# ==============================================================================
def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="python -m cornereffort.compare",
        description="constraint tables of two sweeps' data files or Liberty files, entry by "
                    "entry; fails where an entry moves by the search's resolution or more")
    parser.add_argument("old", help="data folder of one sweep (build/data/MODE/CORNER), "
                                    "or a Liberty file ending in .lib")
    parser.add_argument("new", help="data folder or Liberty file of the other sweep")
    parser.add_argument("--cells", required=True, help="comma-separated full cell names")
    parser.add_argument("--entries", action="store_true",
                        help="print every entry, not only those that moved")
    options = parser.parse_args(arguments)
    limit = RESOLUTION * 1e9
    worst, entries, moved = None, [], []
    try:
        for cell in options.cells.split(","):
            old = sweep_tables(options.old, cell)
            new = sweep_tables(options.new, cell)
            if not old:
                raise CompareError(f"{cell}: no constraint table in {options.old}")
            for table, point, a, b, history in differences(old, new, cell):
                change = b - a
                row = (abs(change), cell, table, point, a, b, history)
                entries.append(row[1:])
                if worst is None or row[0] > worst[0]:
                    worst = row
                if abs(change) >= limit:
                    moved.append(row)
    except (CompareError, store.StoreError, kit.KitError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    # every entry, then the moved ones
    if options.entries:
        print("\n".join(entry_lines(entries)))
    for change, cell, table, point, a, b, history in moved:
        print(f"moved {cell} {table} at slews {point} ns: {a * 1e3:.2f} -> {b * 1e3:.2f} ps"
              f"{history_text(history)}")

    change, cell, table, point, a, b, _ = worst
    print(f"compare: {len(entries)} entries, largest move {change * 1e3:.2f} ps ({cell} {table} "
          f"at slews {point} ns, {a * 1e3:.2f} -> {b * 1e3:.2f} ps), {len(moved)} by "
          f"{limit * 1e3:.1f} ps or more")
    return 1 if moved else 0


if __name__ == "__main__":
    raise SystemExit(main())

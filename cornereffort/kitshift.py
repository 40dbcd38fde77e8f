# ------------------------------------------------------------------------------
# kitshift.py    the kit-shift check of a corner marked unlike_kit, and kit medians
# ------------------------------------------------------------------------------
# The three rules of the architecture, section 2.2: the control still shows the
# shift, the pooled median of the configuration's cells, and every cell and the
# control against the second simulation (second.py).
import argparse
import concurrent.futures
import glob
import json
import math
import os
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cell_table
from . import corners, kit, store
from .pending import is_listed
from .rows import ReportError, worst, write_rows


class KitShiftError(ReportError):
    pass


# ==============================================================================
# Kit shift
# ==============================================================================
# signoff's reference bar for extracted netlists, and the pool's bar at twice it
REFERENCE_BAR_PCT = 10.0
POOL_BAR_PCT      = 2 * REFERENCE_BAR_PCT
SHIFT_TABLES      = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def library_errors(library, cell, kit_file):
    """|table / kit - 1| in percent of every delay and transition entry of one cell.

    A group with a `when` is compared with the kit's group of the same `when`,
    or with the kit's only group of that arc where the kit has no `when`.
    """
    try:
        own = kit.timing_tables(library, cell, SHIFT_TABLES)
        reference = kit.timing_tables(kit_file, cell, SHIFT_TABLES)
    except kit.KitError as error:
        raise KitShiftError(str(error)) from None
    errors = []
    for table in own:
        where = (f"{library}: {cell} {table.related_pin}:{table.pin} {table.timing_type}"
                 f"{' when ' + table.when if table.when else ''} {table.name}")
        arc = [found for found in reference
               if (found.pin, found.related_pin, found.timing_type, found.name) ==
               (table.pin, table.related_pin, table.timing_type, table.name)]
        matched = [found for found in arc if found.when == table.when] or \
                  [found for found in arc if not found.when]
        if len(matched) != 1:
            raise KitShiftError(f"{where}: {len(matched)} tables of {kit_file} match")
        errors += entry_errors(table.table, matched[0].table, where)
    if not errors:
        raise KitShiftError(f"{library}: {cell} has no delay or transition table")
    return errors


def entry_errors(own, reference, where):
    # entries at the kit's index points only, so added midpoints are not compared
    rows = _common(own.index_1, reference.index_1)
    columns = _common(own.index_2, reference.index_2)
    if len(rows) != len(reference.index_1) or len(columns) != len(reference.index_2):
        raise KitShiftError(f"{where}: the index differs from the kit's, which must all be in it")
    errors = []
    for i, k in rows:
        for j, m in columns:
            expected = reference.values[k][m]
            if not np.isfinite(own.values[i][j]) or not np.isfinite(expected) or expected <= 0:
                raise KitShiftError(f"{where}: entry {i} {j} is not a positive number "
                                  f"({own.values[i][j]} against the kit's {expected})")
            errors.append(abs(own.values[i][j] / expected - 1) * 100)
    return errors


def _common(own, reference):
    # pairs of positions whose index values agree to nine digits
    pairs = []
    for i, value in enumerate(own):
        for k, other in enumerate(reference):
            if math.isclose(value, other, rel_tol=1e-9):
                pairs.append((i, k))
    return pairs


@dataclass
class Shift:
    cell:    str
    role:    str              # cell or control
    median:  float
    entries: int
    worst:   dict | None      # second-simulation row nearest or furthest past its bound
    points:  int
    largest: dict | None = None   # second-simulation row of the largest relative error
    rows:    list = field(default_factory=list)


def second_worst(rows, cell):
    """Second-simulation row with the largest error for its bound."""
    if not rows:
        raise KitShiftError(f"{cell}: the second simulation returned no point")
    return worst([dict(row, share=abs(row["error_ps"]) / row["bound_ps"]) for row in rows],
                 "share")


_SWEEP_NOTE = re.compile(r"^/\* sweep (\S+): ([^*]+) \*/$", re.MULTILINE)


def sweep_run(library, cell):
    """The sweep that made a cell's tables: a merged library's sweep comments, or the
    data file that a cell library names."""
    from . import liberty
    try:
        text = Path(library).read_text()
    except OSError as error:
        raise KitShiftError(f"{library}: cannot read the library ({error.strerror})") from None
    for run, names in _SWEEP_NOTE.findall(text.split("library (", 1)[0]):
        if cell in [name.strip() for name in names.split(",")]:
            return run
    try:
        source, _ = liberty.written_from(library)
        return json.loads(Path(source).read_text())["record"]["run"]
    except (liberty.LibertyError, OSError, ValueError, KeyError, TypeError) as error:
        raise KitShiftError(f"{library}: no sweep named for {cell} ({error})") from None


def kit_shift(name, corner, cells, control, kit_file, judge, listed=(), workers=1):
    """The three rules of a corner marked unlike_kit.

    cells maps each cell that the configuration lists to its library, or to
    None where no library of the corner holds it. judge(library, cell) returns
    the second simulation's rows; workers judges run at once. Returns the
    cells' and control's figures, the pooled median and the failures.
    """
    failures, shifts, pool = [], [], []

    # cells, their medians and the pool
    for cell, library in cells.items():
        if library is None:
            key = f"{name}:liberty:{cell}/{corner}/present"
            if not is_listed(key, listed):
                failures.append(f"{cell} is in no library of {corner} and not listed ({key})")
            continue
        errors = library_errors(library, cell, kit_file)
        pool += errors
        shifts.append(Shift(cell, "cell", statistics.median(errors), len(errors), None, 0))
    if not pool:
        failures.append(f"{corner}: the pool is empty, no cell of the configuration has a library")
        return shifts, None, failures

    # control
    if control is None or not Path(control).is_file():
        failures.append(f"{corner}: the control library {control} is missing")
        return shifts, statistics.median(pool), failures
    control_cell = cell_table.lookup(cell_table.CONTROL_CELL).name
    errors = library_errors(control, control_cell, kit_file)
    shifts.append(Shift(control_cell, "control", statistics.median(errors), len(errors), None, 0))

    # rule 1: the control still shows the shift
    control_shift = shifts[-1]
    if control_shift.median <= REFERENCE_BAR_PCT:
        failures.append(f"{corner}: the control's median {control_shift.median:.2f}% is not above "
                        f"the reference bar of {REFERENCE_BAR_PCT:g}%, so the shift is gone and "
                        f"unlike_kit must be removed from corner {corner}")

    # rule 2: the pooled median
    pooled = statistics.median(pool)
    if pooled > POOL_BAR_PCT:
        medians = ", ".join(f"{shift.cell} {shift.median:.2f}%" for shift in shifts)
        failures.append(f"{corner}: the pooled median {pooled:.2f}% is over {POOL_BAR_PCT:g}%, so "
                        f"the corner is left out ({name}:liberty:{corner}/present): {medians}")

    # rule 3: every cell and the control against the second simulation
    libraries = {cell: library for cell, library in cells.items() if library is not None}
    libraries[control_shift.cell] = control
    def attempt(shift):
        try:
            return judge(libraries[shift.cell], shift.cell)
        except (ValueError, RuntimeError, OSError) as error:
            return error

    # each judge runs its own ngspice processes; the results are taken in order
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(attempt, shifts))
    for shift, rows in zip(shifts, results):
        if isinstance(rows, Exception):
            failures.append(f"{shift.cell}: the second simulation failed: {rows}")
            continue
        shift.worst, shift.points, shift.rows = second_worst(rows, shift.cell), len(rows), rows
        shift.largest = worst([dict(row, size=abs(row["error_pct"])) for row in rows], "size")
        if shift.worst["share"] > 1:
            row = shift.worst
            failures.append(f"{shift.cell} misses the second simulation by "
                            f"{row['error_ps']:+.2f} ps ({row['error_pct']:+.2f}%, bound "
                            f"{row['bound_ps']:.2f} ps) at {row['arc']} {row['table']}, slew "
                            f"{row['slew_ns']:.4g} ns, load {row['load_pf'] * 1e3:.4g} fF; it "
                            f"is left out ({name}:liberty:{shift.cell}/{corner}/present)")
    return shifts, pooled, failures


# ==============================================================================
# Signoff configuration
# ==============================================================================
AGREE_PCT = 0.01


@dataclass
class Configuration:
    path:       Path
    name:       str
    cells:      list
    parasitics: str
    corners:    dict          # name -> {"lib": [paths], "unlike_kit": reason or None}


def _toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise KitShiftError(f"{path}: cannot read the signoff configuration "
                          f"({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise KitShiftError(f"{path}: {error}") from None


def configuration(path, root="."):
    """Cells and corners of a signoff configuration, its included files added."""
    path = Path(path)
    files, queue = [], [path]
    while queue:
        current = queue.pop(0)
        content = _toml(Path(root) / current)
        files.append((current, content))
        included = content.get("include", [])
        queue += [Path(item) for item in ([included] if isinstance(included, str) else included)]

    main = files[0][1]
    values = {key: str(value) for key, value in main.get("vars", {}).items()}
    library = main.get("library", {})
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells:
        raise KitShiftError(f"{path}: [library] cells is missing")

    # corners by name, their keys added up over the files
    found = {}
    for current, content in files:
        for entry in content.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str):
                raise KitShiftError(f"{current}: a [[corner]] has no name")
            found.setdefault(name, {"lib": [], "unlike_kit": None})
            for item in entry.get("lib", []):
                found[name]["lib"] += _expand(item, values, root)
            if "unlike_kit" in entry:
                found[name]["unlike_kit"] = str(entry["unlike_kit"])
    name = _substitute(str(main.get("name", path.stem)), values)
    return Configuration(path, name, cells, library.get("parasitics", ""), found)


def _substitute(text, values):
    for key, value in values.items():
        text = text.replace(f"${key}", value)
    return text


def _expand(pattern, values, root):
    text = os.path.expandvars(_substitute(pattern, values))
    return sorted(Path(found) for found in glob.glob(str(Path(root) / text)))


def corner_libraries(config, corner):
    """Each cell of the configuration and the library of the corner that holds it."""
    holders = {}
    for library in config.corners[corner]["lib"]:
        for cell in kit.cell_names(library):
            if cell in holders:
                raise KitShiftError(f"{config.path}: corner {corner}: {cell} is in both "
                                  f"{holders[cell]} and {library}")
            holders[cell] = library
    return {cell: holders.get(cell) for cell in config.cells}


def pooled_median(config, corner, kit_file):
    errors = []
    for cell, library in corner_libraries(config, corner).items():
        if library is not None:
            errors += library_errors(library, cell, kit_file)
    if not errors:
        raise KitShiftError(f"{config.path}: corner {corner} has no table to compare")
    return statistics.median(errors), len(errors)


def agree(config, figures, kit_files):
    """The project's pooled median against signoff's at every corner that signoff compares."""
    lines, failures = [], []
    for corner, entry in config.corners.items():
        if entry["unlike_kit"] is not None or not entry["lib"]:
            continue
        key = f"kit_median_error_{corner}_extracted_pct"
        if key not in figures:
            failures.append(f"{corner}: signoff's report has no figure {key}")
            continue
        median, entries = pooled_median(config, corner, kit_files[corner])
        difference = median - figures[key]
        verdict = "pass" if abs(difference) <= AGREE_PCT else "FAIL"
        lines.append(f"agree {verdict} {corner}: {median:.4f}% over {entries} entries, signoff "
                     f"{figures[key]:.4f}% (difference {difference:+.4f}, bound {AGREE_PCT})")
        if verdict == "FAIL":
            failures.append(f"{corner}: the median differs from signoff's by {difference:+.4f}")
    if not lines and not failures:
        failures.append(f"{config.path}: no corner that signoff compares has a library")
    return lines, failures



def kit_shift_main(argv):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.kitshift check")
    parser.add_argument("--config", required=True, help="signoff configuration")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--lib-root", default="build/lib")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1,
                        help="second simulations at once, one ngspice process each")
    arguments = parser.parse_args(argv)
    from . import liberty, pending

    config = configuration(arguments.config)
    flagged = [name for name, entry in config.corners.items() if entry["unlike_kit"] is not None]
    if not flagged:
        print(f"kit shift: no corner of {config.path} is marked unlike_kit, so no rule runs")
        return 0
    if config.parasitics != "c":
        raise KitShiftError(f"{config.path}: the kit-shift rules hold for extracted libraries only")
    mode = "extracted"
    listed = [key for _, key, _ in pending.rows(arguments.pending)]
    control = cell_table.lookup(cell_table.CONTROL_CELL)

    failures = []
    for name in flagged:
        corner = corners.corner(name)
        if not config.corners[name]["lib"] and \
                is_listed(f"{config.name}:liberty:{name}/present", listed):
            print(f"kit shift {name}: the corner is left out of the library and listed")
            continue
        cells = corner_libraries(config, name)
        folder = Path("build/run/second") / mode / name

        def judge(library, cell):
            from . import second
            netlist = store.netlist_path(".", mode, cell)
            return second.judge(library, cell, corner.header, netlist, corners.models_path(),
                                folder / cell)

        control_library = liberty.library_path(arguments.lib_root, mode, name, control)
        shifts, pooled, found = kit_shift(config.name, name, cells, control_library,
                                          corner.header.file, judge, listed, arguments.jobs)
        failures += [f"{name}: {failure}" for failure in found]
        libraries = {**cells, control.name: control_library}
        runs = {shift.cell: sweep_run(libraries[shift.cell], shift.cell) for shift in shifts}
        _shift_report(name, shifts, pooled, Path(arguments.reports), runs, config.name)

    for failure in failures:
        print(f"kit shift FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def _shift_report(corner, shifts, pooled, reports, runs=None, configuration=""):
    """Print and write each cell's and the control's figures and the pooled median;
    runs names the sweep of each cell."""
    rows = []
    for shift in shifts:
        row, largest = shift.worst or {}, shift.largest or {}
        rows.append({"configuration": configuration, "corner": corner, "cell": shift.cell,
                     "role": shift.role,
                     "run": (runs or {}).get(shift.cell, ""),
                     "entries": shift.entries, "kit_median_pct": shift.median,
                     "second_values": shift.points, "worst_arc": row.get("arc", ""),
                     "worst_table": row.get("table", ""), "worst_slew_ns": row.get("slew_ns", ""),
                     "worst_load_pf": row.get("load_pf", ""),
                     "worst_liberty_ps": row.get("liberty_ps", ""),
                     "worst_ngspice_ps": row.get("ngspice_ps", ""),
                     "worst_error_ps": row.get("error_ps", ""),
                     "worst_error_pct": row.get("error_pct", ""),
                     "worst_bound_ps": row.get("bound_ps", ""),
                     "largest_error_pct": largest.get("error_pct", ""),
                     "largest_error_ps": largest.get("error_ps", "")})
        second = "no second simulation"
        if row:
            second = (f"second simulation nearest the bound {row['error_ps']:+.2f} ps "
                      f"(bound {row['bound_ps']:.2f} ps) at {row['arc']} {row['table']}, slew "
                      f"{row['slew_ns']:.4g} ns, load {row['load_pf'] * 1e3:.4g} fF; largest "
                      f"{largest['error_pct']:+.2f}% ({largest['error_ps']:+.2f} ps) over "
                      f"{shift.points} values")
        print(f"kit shift {corner} {shift.role} {shift.cell}: {shift.median:.2f}% median over "
              f"{shift.entries} entries; {second}")
    if pooled is not None:
        print(f"kit shift {corner}: pooled median {pooled:.2f}% (bound {POOL_BAR_PCT:g}%)")
    judged = [shift for shift in shifts if shift.worst]
    if judged:
        shift = worst([{"shift": shift, "share": shift.worst["share"]} for shift in judged],
                      "share")["shift"]
        print(f"kit shift {corner}: worst second-simulation point in {shift.cell}, "
              f"{shift.worst['arc']} {shift.worst['table']} at slew "
              f"{shift.worst['slew_ns']:.4g} ns, load {shift.worst['load_pf'] * 1e3:.4g} fF")
    if rows and pooled is not None:
        cells = [shift for shift in shifts if shift.role == "cell"]
        rows.append({**{key: "" for key in rows[0]}, "configuration": configuration,
                     "corner": corner, "cell": "pooled",
                     "role": "pool", "entries": sum(shift.entries for shift in cells),
                     "kit_median_pct": pooled})
    if rows:
        write_rows(rows, reports / f"kitshift_{corner}.csv")
    second = [row for shift in shifts for row in shift.rows]
    if second:
        write_rows(second, reports / f"second_{corner}.csv")


def agree_main(argv):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.kitshift agree")
    parser.add_argument("--config", required=True, help="signoff configuration")
    parser.add_argument("--report", default=None, help="signoff's report.json")
    arguments = parser.parse_args(argv)

    config = configuration(arguments.config)
    report = Path(arguments.report or f"build/signoff/{config.name}/report.json")
    try:
        figures = json.loads(report.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitShiftError(f"{report}: no figures in signoff's report ({error})") from None
    kit_files = {name: corners.corner(name).header.file for name in config.corners}
    lines, failures = agree(config, figures, kit_files)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"agree FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"check": kit_shift_main, "agree": agree_main}
    if not argv or argv[0] not in commands:
        print(f"usage: python -m cornereffort.kitshift {{{','.join(commands)}}} --config FILE",
              file=sys.stderr)
        return 2
    try:
        return commands[argv[0]](argv[1:])
    except (ValueError, RuntimeError, OSError) as error:
        print(f"kitshift {argv[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

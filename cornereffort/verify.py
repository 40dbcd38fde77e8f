# ------------------------------------------------------------------------------
# verify.py    effort model and capacitance against direct runs
# ------------------------------------------------------------------------------
import argparse
import csv
import fnmatch
import glob
import json
import math
import os
import statistics
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import cells as cell_table
from . import corners, effort, kit, store, tables

UNSEEN_PCT = 5.0
UNSEEN_PS = 2.0
CAPACITANCE_FF = 0.1
RUNS_GROWTH = 0.10
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class VerifyError(ValueError):
    pass


def bound_ps(reference_ps):
    return max(UNSEEN_PCT / 100 * abs(reference_ps), UNSEEN_PS)


def worst(rows, key):
    """Row with the largest key value; ties keep the first."""
    if not rows:
        raise VerifyError(f"no rows to pick the worst {key} from")
    return max(rows, key=lambda row: row[key])


# ==============================================================================
# Unseen points
# ==============================================================================
def unseen_rows(data, model_cell):
    """The effort model (delay) and the NLDM tables (transition) at the unseen points."""
    rows = []
    cell = data["cell"]
    for arc in data["arcs"]:
        name = effort.arc_label(arc)
        if name not in model_cell["arcs"]:
            raise VerifyError(f"{cell}: arc {name} is not in the effort model")
        unseen = arc.get("unseen")
        if not isinstance(unseen, dict):
            raise VerifyError(f"{cell}: arc {name} has no unseen points")
        for edge in effort.arc_edges(arc):
            delay_table, transition_table = EDGES[edge]
            if edge not in model_cell["arcs"][name]:
                raise VerifyError(f"{cell}: arc {name} {edge} is not in the effort model")
            model = model_cell["arcs"][name][edge]
            for i, slew in enumerate(unseen["index_1"]):
                for j, load in enumerate(unseen["index_2"]):
                    delay = effort.model_delay(model, slew, load)
                    transition = tables.lookup(arc["index_1"], arc["index_2"],
                                               arc[transition_table], slew, load)
                    for kind, predicted, table in (("delay", delay, delay_table),
                                                   ("transition", transition, transition_table)):
                        direct = unseen[table][i][j]
                        error = (predicted - direct) * 1e3
                        rows.append({
                            "run": data["record"]["run"], "cell": cell, "arc": name,
                            "edge": edge, "kind": kind, "slew_ns": slew, "load_pf": load,
                            "model_ps": predicted * 1e3, "ngspice_ps": direct * 1e3,
                            "error_ps": error, "error_pct": 100 * error / (direct * 1e3),
                            "bound_ps": bound_ps(direct * 1e3),
                            "pass": abs(error) <= bound_ps(direct * 1e3)})
    return rows


# ==============================================================================
# Pin capacitance
# ==============================================================================
def capacitance_rows(data, pins):
    """Each pin's charge at the smallest and largest slew against the written value."""
    rows = []
    for pin in pins:
        if pin not in data["capacitance"]:
            raise VerifyError(f"{data['cell']}: no capacitance of pin {pin}")
        entry = data["capacitance"][pin]
        written = store.pin_capacitance(data, pin)
        for edge, value in (("rise", written.rise), ("fall", written.fall)):
            for k in (0, 2):
                measured = entry[edge][k]
                difference = (measured - value) * 1e3
                rows.append({"run": data["record"]["run"], "cell": data["cell"], "pin": pin,
                             "edge": edge,
                             "slew_ns": entry["slews"][k], "written_ff": value * 1e3,
                             "ngspice_ff": measured * 1e3, "difference_ff": difference,
                             "pass": abs(difference) <= CAPACITANCE_FF})
    return rows


# ==============================================================================
# Hand checks of the effort fit
# ==============================================================================
HAND_PCT = 2.0
SATURATION_KEY = "open:effort/saturation"
DELAY_TABLES = {"rise": "cell_rise", "fall": "cell_fall"}


def hand_tau(tau_data):
    """tau (ns), p_inv and s_ref (ns) worked from the chains' raw stage delays."""
    h = np.asarray(tau_data["fanouts"], dtype=float)
    stage = (np.asarray(tau_data["rise"]) + np.asarray(tau_data["fall"])) / 2
    slope, intercept = np.polyfit(h, stage, 1)
    four = list(tau_data["fanouts"]).index(effort.FANOUT)
    s_ref = (tau_data["rise_transition"][four] + tau_data["fall_transition"][four]) / 2
    return float(slope), float(intercept / slope), float(s_ref)


def hand_cin(data, pin):
    """The related pin's capacitance (pF) from the data file's middle-slew runs."""
    try:
        entry = data["capacitance"][pin]
        return (entry["rise"][1] + entry["fall"][1]) / 2
    except (KeyError, IndexError, TypeError):
        raise VerifyError(f"{data['cell']}: no capacitance of pin {pin} at the middle "
                          f"slew") from None


def hand_band(arc, edge, cin, tau, slew, load):
    """g, p and h of the band that holds the load, linear in slew between index rows."""
    slews, h = list(arc["index_1"]), np.asarray(arc["index_2"], dtype=float) / cin
    j = min(max(int(np.searchsorted(h, load / cin)) - 1, 0), len(h) - 2)
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    lines = []
    for row in (i, i + 1):
        delay = np.asarray(arc[DELAY_TABLES[edge]][row], dtype=float) / tau
        g = (delay[j + 1] - delay[j]) / (h[j + 1] - h[j])
        lines.append((g, delay[j] - g * h[j]))
    share = (slew - slews[i]) / (slews[i + 1] - slews[i])
    g = lines[0][0] + share * (lines[1][0] - lines[0][0])
    p = lines[0][1] + share * (lines[1][1] - lines[0][1])
    return float(g), float(p), load / cin


def saturation_key(corner, cell, arc, edge):
    short = cell.split("__", 1)[-1]
    return f"{SATURATION_KEY}/{corner}/{short}/{arc.replace(' ', '_')}/{edge}"


def hand_rows(data, tau_data, model_cell, corner, listed=()):
    """The fit's g and p at s_ref and h = 4 and its saturation load, against hand figures."""
    tau, _, s_ref = hand_tau(tau_data)
    cell, rows = data["cell"], []
    for arc in data["arcs"]:
        name = effort.arc_label(arc)
        if name not in model_cell["arcs"]:
            raise VerifyError(f"{cell}: arc {name} is not in the effort model")
        cin = hand_cin(data, arc["related_pin"])
        for edge in effort.arc_edges(arc):
            if edge not in model_cell["arcs"][name]:
                raise VerifyError(f"{cell}: arc {name} {edge} is not in the effort model")
            fitted = model_cell["arcs"][name][edge]
            g, p, _ = hand_band(arc, edge, cin, tau, s_ref, effort.FANOUT * cin)
            figures = fitted["figures"]
            g_error = 100 * (figures["g"] / g - 1)
            p_error = 100 * (figures["p"] / p - 1)

            # the model's |S| at the reported saturation load
            load = fitted["saturation"]["load"]
            sensitivity = None
            if load != effort.NOT_REACHED:
                g_load, p_load, h = hand_band(arc, edge, cin, tau, s_ref, load)
                sensitivity = g_load * h / (g_load * h + p_load)
            s_error = (None if sensitivity is None
                       else 100 * (sensitivity / effort.S_LIMIT - 1))
            key = saturation_key(corner, cell, name, edge)
            rows.append({"run": data["record"]["run"], "cell": cell, "arc": name,
                         "edge": edge, "cin_ff": cin * 1e3,
                         "g": figures["g"], "g_hand": g, "g_error_pct": g_error,
                         "p": figures["p"], "p_hand": p, "p_error_pct": p_error,
                         "saturation_load_ff": load if sensitivity is None else load * 1e3,
                         "model_s": "" if sensitivity is None else sensitivity,
                         "s_error_pct": "" if s_error is None else s_error,
                         "bound_pct": HAND_PCT,
                         "g_pass": abs(g_error) <= HAND_PCT and abs(p_error) <= HAND_PCT,
                         "s_pass": s_error is not None and abs(s_error) <= HAND_PCT,
                         "listed": is_listed(key, listed), "key": key})
    return rows


def hand_failures(rows):
    """g or p off its band; a saturation miss not listed, or listed but met."""
    failures = []
    for row in rows:
        where = f"{row['cell']} {row['arc']} {row['edge']}"
        if not row["g_pass"]:
            failures.append(f"hand g {where}: g {row['g_error_pct']:+.2f}%, "
                            f"p {row['p_error_pct']:+.2f}% from the band's line")
        if not row["s_pass"] and not row["listed"]:
            failures.append(f"hand saturation {where}: |S| {row['model_s'] or 'not reached'} "
                            f"and not listed ({row['key']})")
        if row["s_pass"] and row["listed"]:
            failures.append(f"hand saturation {where}: met, so {row['key']} must leave "
                            f"the pending list")
    return failures


# ==============================================================================
# Control cell against the kit
# ==============================================================================
def kit_median_pct(data, kit_file):
    """Median of |table / kit - 1| over the delay and transition tables, in percent."""
    errors = []
    for arc in data["arcs"]:
        for edge in effort.arc_edges(arc):
            for table in EDGES[edge]:
                errors += _kit_errors(data["cell"], arc, table, kit_file)
    if not errors:
        raise VerifyError(f"{data['cell']}: no table to compare with the kit")
    return statistics.median(errors), len(errors)


def _kit_errors(cell, arc, table, kit_file):
    reference = kit.read_table(kit_file, cell, arc["pin"], arc["related_pin"], table,
                               arc["timing_type"])
    values = np.asarray(arc[table], dtype=float)
    if values.shape != (len(arc["index_1"]), len(arc["index_2"])):
        raise VerifyError(f"{cell} {table}: {values.shape} entries on a "
                          f"{len(arc['index_1'])} by {len(arc['index_2'])} index")
    own = kit.Table(tuple(arc["index_1"]), tuple(arc["index_2"]), values)
    return _entry_errors(own, reference, f"{cell} {table} against {kit_file}")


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
        raise VerifyError(str(error)) from None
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
            raise VerifyError(f"{where}: {len(matched)} tables of {kit_file} match")
        errors += _entry_errors(table.table, matched[0].table, where)
    if not errors:
        raise VerifyError(f"{library}: {cell} has no delay or transition table")
    return errors


def _entry_errors(own, reference, where):
    # entries at the kit's index points only, so added midpoints are not compared
    rows = _common(own.index_1, reference.index_1)
    columns = _common(own.index_2, reference.index_2)
    if len(rows) != len(reference.index_1) or len(columns) != len(reference.index_2):
        raise VerifyError(f"{where}: the index differs from the kit's, which must all be in it")
    errors = []
    for i, k in rows:
        for j, m in columns:
            expected = reference.values[k][m]
            if not np.isfinite(own.values[i][j]) or not np.isfinite(expected) or expected <= 0:
                raise VerifyError(f"{where}: entry {i} {j} is not a positive number "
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
        raise VerifyError(f"{cell}: the second simulation returned no point")
    return worst([dict(row, share=abs(row["error_ps"]) / row["bound_ps"]) for row in rows],
                 "share")


def is_listed(key, rows):
    """Whether a pending row, * allowed, covers the key."""
    return any(fnmatch.fnmatchcase(key, row) for row in rows)


def kit_shift(name, corner, cells, control, kit_file, judge, listed=()):
    """The three rules of a corner marked unlike_kit.

    cells maps each cell that the configuration lists to its library, or to
    None where no library of the corner holds it. judge(library, cell) returns
    the second simulation's rows. Returns the cells' and control's figures, the
    pooled median and the failures.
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
    for shift in shifts:
        try:
            rows = judge(libraries[shift.cell], shift.cell)
        except (ValueError, RuntimeError, OSError) as error:
            failures.append(f"{shift.cell}: the second simulation failed: {error}")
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
        raise VerifyError(f"{path}: cannot read the signoff configuration "
                          f"({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise VerifyError(f"{path}: {error}") from None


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
        raise VerifyError(f"{path}: [library] cells is missing")

    # corners by name, their keys added up over the files
    found = {}
    for current, content in files:
        for entry in content.get("corner", []):
            name = entry.get("name")
            if not isinstance(name, str):
                raise VerifyError(f"{current}: a [[corner]] has no name")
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
                raise VerifyError(f"{config.path}: corner {corner}: {cell} is in both "
                                  f"{holders[cell]} and {library}")
            holders[cell] = library
    return {cell: holders.get(cell) for cell in config.cells}


def pooled_median(config, corner, kit_file):
    errors = []
    for cell, library in corner_libraries(config, corner).items():
        if library is not None:
            errors += library_errors(library, cell, kit_file)
    if not errors:
        raise VerifyError(f"{config.path}: corner {corner} has no table to compare")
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


# ==============================================================================
# Run counts
# ==============================================================================
def count_rows(counts, committed_path):
    """Transient runs per cell against the committed figures, at most 10% more."""
    committed = {}
    with open(committed_path, newline="") as handle:
        for number, row in enumerate(csv.DictReader(handle), 2):
            try:
                committed[row["cell"]] = (int(row["loads"]), int(row["runs"]))
            except (KeyError, TypeError, ValueError):
                raise VerifyError(f"{committed_path}:{number}: not a row of cell, loads "
                                  f"and runs") from None
    rows = []
    for cell, count in counts.items():
        if cell not in committed:
            raise VerifyError(f"{committed_path}: no committed run count for {cell}")
        loads, runs = committed[cell]
        rows.append({"cell": cell, "loads": count["loads"], "runs": count["runs"],
                     "committed_runs": runs,
                     "pass": count["loads"] == loads and count["runs"] <= runs * (1 + RUNS_GROWTH)})
    return rows


# ==============================================================================
# Reports
# ==============================================================================
def write_rows(rows, path, digits=4):
    if not rows:
        raise VerifyError(f"{path}: no rows to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        for row in rows:
            writer.writerow({key: f"{value:.{digits}g}" if isinstance(value, float) else value
                             for key, value in row.items()})


def model_entry(effort_path, mode, corner):
    content = json.loads(Path(effort_path).read_text())
    for entry in content["corners"]:
        if entry["mode"] == mode and entry["corner"] == corner:
            return entry
    raise VerifyError(f"{effort_path}: no effort model for {mode} {corner}")


def kit_shift_main(argv):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.verify kit-shift")
    parser.add_argument("--config", required=True, help="signoff configuration")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--lib-root", default="build/lib")
    arguments = parser.parse_args(argv)
    from . import liberty, pending

    config = configuration(arguments.config)
    flagged = [name for name, entry in config.corners.items() if entry["unlike_kit"] is not None]
    if not flagged:
        print(f"kit shift: no corner of {config.path} is marked unlike_kit, so no rule runs")
        return 0
    if config.parasitics != "c":
        raise VerifyError(f"{config.path}: the kit-shift rules hold for extracted libraries only")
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

        shifts, pooled, found = kit_shift(
            config.name, name, cells, liberty.library_path(arguments.lib_root, mode, name, control),
            corner.header.file, judge, listed)
        failures += [f"{name}: {failure}" for failure in found]
        _shift_report(name, shifts, pooled, Path(arguments.reports))

    for failure in failures:
        print(f"kit shift FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def _shift_report(corner, shifts, pooled, reports):
    rows = []
    for shift in shifts:
        row, largest = shift.worst or {}, shift.largest or {}
        rows.append({"corner": corner, "cell": shift.cell, "role": shift.role,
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
    if rows:
        write_rows(rows, reports / f"kitshift_{corner}.csv")
    second = [row for shift in shifts for row in shift.rows]
    if second:
        write_rows(second, reports / f"second_{corner}.csv")


def agree_main(argv):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.verify agree")
    parser.add_argument("--config", required=True, help="signoff configuration")
    parser.add_argument("--report", default=None, help="signoff's report.json")
    arguments = parser.parse_args(argv)

    config = configuration(arguments.config)
    report = Path(arguments.report or f"build/signoff/{config.name}/report.json")
    try:
        figures = json.loads(report.read_text())["figures"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise VerifyError(f"{report}: no figures in signoff's report ({error})") from None
    kit_files = {name: corners.corner(name).header.file for name in config.corners}
    lines, failures = agree(config, figures, kit_files)
    for line in lines:
        print(line)
    for failure in failures:
        print(f"agree FAIL {failure}", file=sys.stderr)
    return 1 if failures else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    commands = {"kit-shift": kit_shift_main, "agree": agree_main}
    if argv and argv[0] in commands:
        try:
            return commands[argv[0]](argv[1:])
        except (ValueError, RuntimeError, OSError) as error:
            print(f"verify {argv[0]}: {error}", file=sys.stderr)
            return 1
    parser = argparse.ArgumentParser(prog="python -m cornereffort.verify")
    parser.add_argument("--corner", default="nominal")
    parser.add_argument("--cells", default=",".join(cell_table.DEFAULT_CELLS))
    parser.add_argument("--netlist", default="extracted", choices=store.MODES)
    parser.add_argument("--effort", required=True)
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--counts", default=None, help="committed run counts (CSV)")
    parser.add_argument("--pending", default="signoff/pending")
    arguments = parser.parse_args(argv)
    try:
        return verify(arguments)
    except (ValueError, RuntimeError, OSError) as error:
        print(f"verify: {error}", file=sys.stderr)
        return 1


def verify(arguments):
    from . import chains, pending

    corner = corners.corner(arguments.corner)
    mode, reports = arguments.netlist, Path(arguments.reports)
    model = model_entry(arguments.effort, mode, corner.name)
    models = model["cells"]
    listed = [key for _, key, _ in pending.rows(arguments.pending)]
    # every input of the corner current and agreeing before any figure
    cells = cell_table.expand(arguments.cells)
    control = cell_table.lookup(cell_table.CONTROL_CELL)
    paths = [store.data_path(".", mode, corner.name, cell.name) for cell in cells + [control]]
    tau, *contents = store.inputs([store.tau_path(".", mode, corner.name)] + paths,
                                  mode, corner.name, corner.header.file)
    control_data = contents.pop()
    if model["tau"]["record"].get("checksum") != \
            tau["record"]["checksum"]:
        raise VerifyError(f"{arguments.effort}: tau was fitted from another fanout-chain "
                          f"file than {store.tau_path('.', mode, corner.name)} (run make fit)")
    unseen, capacitance, hand, counts, failures = [], [], [], {}, []
    for cell, path, data in zip(cells, paths, contents):
        if cell.name not in models:
            raise VerifyError(f"{arguments.effort}: no effort model for {cell.name}")
        if models[cell.name]["record"].get("checksum") != data["record"]["checksum"]:
            raise VerifyError(f"{arguments.effort}: {cell.name} was fitted from another "
                              f"data file than {path} (run make fit)")
        unseen.extend(unseen_rows(data, models[cell.name]))
        capacitance.extend(capacitance_rows(data, cell.inputs))
        hand.extend(hand_rows(data, tau, models[cell.name], corner.name, listed))
        counts[cell.short] = data["counts"]
        median, entries = kit_median_pct(data, corner.header.file)
        print(f"kit {cell.short}: {median:.2f}% median against the kit over {entries} entries")
    counts["fanout chains"] = tau["counts"]

    suffix = corner.name if mode == "extracted" else f"{corner.name}_{mode}"
    write_rows(unseen, reports / f"unseen_{suffix}.csv")
    write_rows(capacitance, reports / f"capacitance_{suffix}.csv")
    write_rows(hand, reports / f"hand_{suffix}.csv")
    for group in sorted({(r["cell"], r["arc"], r["edge"], r["kind"]) for r in unseen}):
        rows = [r for r in unseen if (r["cell"], r["arc"], r["edge"], r["kind"]) == group]
        row = worst([dict(r, size=abs(r["error_ps"]) - r["bound_ps"]) for r in rows], "size")
        largest = worst([dict(r, size=abs(r["error_pct"])) for r in rows], "size")
        verdict = "pass" if row["pass"] else "FAIL"
        print(f"unseen {verdict} {' '.join(group)}: nearest the bound {row['error_ps']:+.2f} ps "
              f"(bound {row['bound_ps']:.2f} ps) at slew {row['slew_ns']:.4g} ns, load "
              f"{row['load_pf'] * 1e3:.4g} fF; largest {largest['error_pct']:+.2f}% "
              f"({largest['error_ps']:+.2f} ps)")
        if not row["pass"]:
            failures.append(f"unseen {' '.join(group)}")
    row = worst([dict(r, size=abs(r["difference_ff"])) for r in capacitance], "size")
    verdict = "pass" if row["pass"] else "FAIL"
    print(f"capacitance {verdict}: worst {row['difference_ff']:+.4f} fF ({row['cell']} "
          f"{row['pin']} {row['edge']} at slew {row['slew_ns']:.4g} ns, bound {CAPACITANCE_FF} fF)")
    failures += [f"capacitance {r['cell']} {r['pin']} {r['edge']}" for r in capacitance
                 if not r["pass"]]

    # hand checks of the fit, then tau against the second simulation of the chains
    for row in hand:
        verdict = "pass" if row["s_pass"] else "listed miss" if row["listed"] else "FAIL"
        figure = (f"{row['model_s']:.4f} at {row['saturation_load_ff']:.4g} fF"
                  if row["model_s"] != "" else "not reached")
        print(f"hand {'pass' if row['g_pass'] else 'FAIL'} {row['cell']} {row['arc']} "
              f"{row['edge']}: g {row['g']:.4f} against {row['g_hand']:.4f}, p {row['p']:.4f} "
              f"against {row['p_hand']:.4f}; saturation {verdict}, model |S| {figure}")
    failures += hand_failures(hand)
    failures += chains.check(corner.name, mode, reports)

    median, entries = kit_median_pct(control_data, corner.header.file)
    print(f"control {control.short}: {median:.2f}% median against the kit over {entries} entries")

    if arguments.counts:
        for row in count_rows(counts, arguments.counts):
            verdict = "pass" if row["pass"] else "FAIL"
            print(f"runs {verdict} {row['cell']}: {row['runs']} runs, {row['loads']} load "
                  f"(committed {row['committed_runs']})")
            if not row["pass"]:
                failures.append(f"runs {row['cell']}")
    if failures:
        print("verify failed: " + "; ".join(failures), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

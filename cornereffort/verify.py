# ------------------------------------------------------------------------------
# verify.py    effort model and capacitance against direct runs
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import statistics
import sys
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
    if list(reference.index_1) != arc["index_1"] or list(reference.index_2) != arc["index_2"]:
        raise VerifyError(f"{cell} {table}: the index differs from {kit_file}")
    values = np.asarray(arc[table], dtype=float)
    if values.shape != reference.values.shape:
        raise VerifyError(f"{cell} {table}: {values.shape} entries, "
                          f"{kit_file} has {reference.values.shape}")
    return list((np.abs(values / reference.values - 1) * 100).ravel())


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


def model_cells(effort_path, mode, corner):
    content = json.loads(Path(effort_path).read_text())
    for entry in content["corners"]:
        if entry["mode"] == mode and entry["corner"] == corner:
            return entry["cells"]
    raise VerifyError(f"{effort_path}: no effort model for {mode} {corner}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.verify")
    parser.add_argument("--corner", default="nominal")
    parser.add_argument("--cells", default=",".join(cell_table.DEFAULT_CELLS))
    parser.add_argument("--netlist", default="extracted", choices=store.MODES)
    parser.add_argument("--effort", required=True)
    parser.add_argument("--reports", default="reports")
    parser.add_argument("--counts", default=None, help="committed run counts (CSV)")
    arguments = parser.parse_args(argv)

    corner = corners.corner(arguments.corner)
    mode, reports = arguments.netlist, Path(arguments.reports)
    models = model_cells(arguments.effort, mode, corner.name)
    unseen, capacitance, counts, failures = [], [], {}, []
    for cell in cell_table.expand(arguments.cells):
        path = store.data_path(".", mode, corner.name, cell.name)
        data = store.read(path, mode, corner.name, cell.name, corner.header.file)
        if cell.name not in models:
            raise VerifyError(f"{arguments.effort}: no effort model for {cell.name}")
        unseen.extend(unseen_rows(data, models[cell.name]))
        capacitance.extend(capacitance_rows(data, cell.inputs))
        counts[cell.short] = data["counts"]
        median, entries = kit_median_pct(data, corner.header.file)
        print(f"kit {cell.short}: {median:.2f}% median against the kit over {entries} entries "
              f"(signoff's reference check judges the library)")
    tau = store.read(store.tau_path(".", mode, corner.name), mode, corner.name)
    counts["fanout chains"] = tau["counts"]

    suffix = corner.name if mode == "extracted" else f"{corner.name}_{mode}"
    write_rows(unseen, reports / f"unseen_{suffix}.csv")
    write_rows(capacitance, reports / f"capacitance_{suffix}.csv")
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

    control = cell_table.lookup(cell_table.CONTROL_CELL)
    control_path = store.data_path(".", mode, corner.name, control.name)
    control_data = store.read(control_path, mode, corner.name, control.name, corner.header.file)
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

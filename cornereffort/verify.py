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
from .kitshift import entry_errors
from .pending import is_listed
from .rows import ReportError, worst, write_rows

UNSEEN_PCT = 5.0
UNSEEN_PS = 2.0
CAPACITANCE_FF = 0.1
RUNS_GROWTH = 0.10
EDGES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}


class VerifyError(ReportError):
    pass


def bound_ps(reference_ps):
    return max(UNSEEN_PCT / 100 * abs(reference_ps), UNSEEN_PS)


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
    """Each pin's charge at the smallest and largest slew in every state of the other
    inputs against the written value: no state above it by more than the bound, and
    the largest state within the bound either way."""
    rows = []
    for pin in pins:
        if pin not in data["capacitance"]:
            raise VerifyError(f"{data['cell']}: no capacitance of pin {pin}")
        entry = data["capacitance"][pin]
        written = store.pin_capacitance(data, pin)
        states = entry["states"]
        for edge, value in (("rise", written.rise), ("fall", written.fall)):
            for k in (0, 2):
                largest = max(range(len(states)), key=lambda position: states[position][edge][k])
                for position, state in enumerate(states):
                    measured = state[edge][k]
                    difference = (measured - value) * 1e3
                    excess = abs(difference) if position == largest else difference
                    rows.append({"run": data["record"]["run"], "cell": data["cell"], "pin": pin,
                                 "edge": edge, "state": state_text(state["levels"]),
                                 "largest": position == largest,
                                 "slew_ns": entry["slews"][k], "written_ff": value * 1e3,
                                 "ngspice_ff": measured * 1e3, "difference_ff": difference,
                                 "excess_ff": excess, "pass": excess <= CAPACITANCE_FF})
    return rows


def state_text(levels):
    return " ".join(f"{pin}={level}" for pin, level in levels.items()) or "-"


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
    return entry_errors(own, reference, f"{cell} {table} against {kit_file}")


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
def model_entry(effort_path, mode, corner):
    content = json.loads(Path(effort_path).read_text())
    for entry in content["corners"]:
        if entry["mode"] == mode and entry["corner"] == corner:
            return entry
    raise VerifyError(f"{effort_path}: no effort model for {mode} {corner}")


def main(argv=None):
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
    row = worst(capacitance, "excess_ff")
    verdict = "pass" if row["pass"] else "FAIL"
    print(f"capacitance {verdict}: nearest the bound {row['difference_ff']:+.4f} fF "
          f"({row['cell']} {row['pin']} {row['edge']} at slew {row['slew_ns']:.4g} ns, "
          f"{row['state']}{', the largest state' if row['largest'] else ''}; bound "
          f"{CAPACITANCE_FF} fF above the written value in every state, either way in the "
          f"largest)")
    failures += [f"capacitance {r['cell']} {r['pin']} {r['edge']} ({r['state']})"
                 for r in capacitance if not r["pass"]]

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

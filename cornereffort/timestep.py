# ------------------------------------------------------------------------------
# timestep.py    convergence study of the maximum time step
# ------------------------------------------------------------------------------
import argparse
import multiprocessing
import os
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from . import bench as benches
from . import cells as cell_table
from . import corners, kit, store
from .bench import Bench, Point
from .engine import Engine

STEPS = (40e-12, 20e-12, 10e-12, 5e-12)
LIMIT_PS = 0.1


def study_points(slews, loads):
    # grid corners, the second load and the middle, where slews are shortest or longest
    return [Point(slews[0], loads[0]), Point(slews[0], loads[1]), Point(slews[0], loads[-1]),
            Point(slews[-1], loads[0]), Point(slews[-1], loads[-1]),
            Point(slews[len(slews) // 2], loads[len(loads) // 2])]


def figures(result, edges=("rise", "fall")):
    """Delays and transitions of the arc's edges, in ps, in a fixed order."""
    return [value * 1e3 for edge in edges for value in result[edge]]


def worst_change(before, after):
    """Largest change (ps) between two lists of figures, and its position."""
    if len(before) != len(after) or not before:
        raise ValueError("figure lists differ in length or are empty")
    changes = [abs(a - b) for a, b in zip(before, after)]
    position = max(range(len(changes)), key=changes.__getitem__)
    return changes[position], position


def chosen_step(rows):
    """Largest step whose halving, and every smaller step's, moved no figure past the limit."""
    passing = []
    for row in sorted(rows, key=lambda row: row["step"]):
        if row["change_ps"] > LIMIT_PS:
            break
        passing.append(row["step"])
    if not passing:
        raise ValueError(f"no step moved every figure by {LIMIT_PS} ps or less on halving")
    return max(passing)


def study(cell, corner, engine, options=benches.OPTIONS, steps=STEPS):
    netlist = store.netlist_path(".", "extracted", cell.name)
    ports = kit.subckt_ports(netlist, cell.name)
    bench = Bench(engine, cell, corner, "extracted", netlist, ports, corners.models_path(),
                  options=options, max_step=min(steps))
    studied = []
    for arc in cell.arcs:
        slews, loads = benches.kit_grid(corner, cell, arc)
        bench.calibrate(arc, slews, loads)
        studied.append((arc, study_points(slews, loads)))
    names = [f"{arc.label}, slew {p.slew:g} ns load {p.load:g} pF {edge} {kind}"
             for arc, points in studied for p in points
             for edge in arc.edges for kind in ("delay", "transition")]
    runs = sum(len(points) * len(arc.side_states) for arc, points in studied)
    rows, previous = [], None
    for step in sorted(steps, reverse=True):
        bench.max_step = step
        started = time.time()
        values = [v for arc, points in studied for point in points
                  for v in figures(bench.edges(arc, point), arc.edges)]
        seconds = (time.time() - started) / runs
        if previous is not None:
            change, position = worst_change(previous, values)
            rows.append({"cell": cell.short, "step": step * 2, "halved_to": step,
                         "change_ps": change, "where": names[position],
                         "seconds": previous_seconds})
        previous, previous_seconds = values, seconds
    return rows


def cell_rows(cell_short, corner_name, options, steps):
    """One cell's study in a libngspice of its own (one circuit a simulator)."""
    folder = Path("build/run/timestep") / str(os.getpid())
    folder.mkdir(parents=True, exist_ok=True)
    engine = Engine(folder / "ngspice.log")
    return study(cell_table.lookup(cell_short), corners.corner(corner_name), engine, options,
                 steps)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.timestep")
    parser.add_argument("--cells", default="dfxtp_1,dfxtp_4,inv_1")
    parser.add_argument("--corner", default="nominal")
    parser.add_argument("--options", default=benches.OPTIONS)
    parser.add_argument("--steps-ps", default=",".join(f"{s * 1e12:g}" for s in STEPS))
    arguments = parser.parse_args(argv)
    steps = [float(step) * 1e-12 for step in arguments.steps_ps.split(",")]
    corner = corners.corner(arguments.corner)

    print(f"| cell | max step (ps) | halved to (ps) | worst change (ps) | where | s per run |")
    print(f"|---|---|---|---|---|---|")
    every = []
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("spawn"),
                             max_tasks_per_child=1) as pool:
        for cell in cell_table.expand(arguments.cells):
            rows = pool.submit(cell_rows, cell.short, corner.name, arguments.options,
                               steps).result()
            every.extend(rows)
            for row in rows:
                print(f"| {row['cell']} | {row['step'] * 1e12:g} | {row['halved_to'] * 1e12:g} | "
                      f"{row['change_ps']:.3f} | {row['where']} | {row['seconds']:.2f} |",
                      flush=True)
    steps = {}
    for row in every:
        steps.setdefault(row["step"], []).append(row["change_ps"])
    merged = [{"step": step, "change_ps": max(changes)} for step, changes in steps.items()]
    print(f"\nlargest step meeting {LIMIT_PS} ps on every cell: {chosen_step(merged) * 1e12:g} ps "
          f"(options {arguments.options}, {corner.name})")
    return 0


if __name__ == "__main__":
    sys.exit(main())

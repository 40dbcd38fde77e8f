# ------------------------------------------------------------------------------
# sweep.py    process pool over cells, one process and one circuit each
# ------------------------------------------------------------------------------
import hashlib
import math
import multiprocessing
import os
import signal
import time
import traceback
from concurrent.futures import ProcessPoolExecutor, as_completed
from concurrent.futures.process import BrokenProcessPool
from multiprocessing.managers import SyncManager
from pathlib import Path
from typing import NamedTuple

from . import bench as benches
from . import cells as cell_table
from . import corners, effort, kit, measure, store
from .bench import Bench, Point, Stimulus, param_lines, source_lines
from .constraints import Constraints, Table, degrade_of

FANOUTS = (1, 2, 3, 4, 6, 8)
CHAIN_STAGES = 5
MEASURED_STAGE = 3
CHAIN_INPUT_SLEW = 0.05

# modules whose change sweeps every cell again; the Liberty writer, the fit and
# the store are left out, so that a change there keeps the data current
SIMULATING = ("bench.py", "cells.py", "constraints.py", "corners.py", "effort.py",
              "engine.py", "kit.py", "measure.py", "search.py", "sweep.py")
PACKAGE = Path(__file__).parent
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)
CHAINS = "the fanout chains"


class SweepError(RuntimeError):
    pass


class SweepInterrupted(SweepError):
    def __init__(self, signum, text):
        super().__init__(text)
        self.signum = signum


# ==============================================================================
# Worker state
# ==============================================================================
_worker = {}


def _start_worker(root, mode, corner_name, counter, lock, tau_ready, tau_box, started,
                  modules):
    # the parent stops workers itself, so a terminal's Ctrl-C leaves them to it
    _quiet()
    with lock:
        counter.value += 1
        index = counter.value
    folder = store.run_dir(root, mode, corner_name, index)
    folder.mkdir(parents=True, exist_ok=True)
    os.chdir(folder)
    from .engine import Engine
    _worker.update(engine=Engine(folder / "ngspice.log"), index=index, root=Path(root),
                   folder=folder, tau_ready=tau_ready, tau_box=tau_box, started=started,
                   modules=modules, modules_hash=modules_hash(modules))


def _say(text):
    print(f"[worker-{_worker.get('index', 0)}] {text}", flush=True)


def geometric_midpoints(index):
    return [math.sqrt(a * b) for a, b in zip(index, index[1:])]


def cell_grid(cell, slews, loads):
    """The kit's index, with every interval's midpoint where the cell asks for it."""
    added = {"index_1": [], "index_2": []}
    if cell.midpoints:
        added = {"index_1": geometric_midpoints(slews), "index_2": geometric_midpoints(loads)}
    return sorted(slews + added["index_1"]), sorted(loads + added["index_2"]), added


def module_hashes(root):
    """Hash of each simulating module and of the corner table, by path."""
    paths = [PACKAGE / name for name in SIMULATING] + [Path(root) / "corners.toml"]
    return {str(path): store.file_hash(path) for path in paths}


def modules_hash(hashes):
    digest = hashlib.sha256()
    for path, value in hashes.items():
        digest.update(f"{Path(path).name}\0{value}\n".encode())
    return digest.hexdigest()


def changed_modules(hashes):
    """Names of the modules whose file differs from its hash, or is gone."""
    changed = []
    for path, value in hashes.items():
        try:
            same = store.file_hash(path) == value
        except OSError:
            same = False
        if not same:
            changed.append(Path(path).name)
    return changed


def s_ref_record(root, mode):
    """What defines s_ref: the control's netlist and the fanout deck."""
    control = cell_table.lookup(cell_table.CONTROL_CELL)
    return {"control_netlist_hash": store.file_hash(store.netlist_path(root, mode, control.name)),
            "fanout_deck_hash": store.deck_hashes(["fanout.sp"])["fanout.sp"]}


def grid_record(corner, cell):
    grid = {}
    for arc in cell.arcs:
        slews, loads, _ = cell_grid(cell, *benches.kit_grid(corner, cell, arc))
        grid[arc.label] = {"index_1": slews, "index_2": loads}
    return grid


def chain_grid():
    return {"fanouts": list(FANOUTS), "stages": CHAIN_STAGES, "measured": MEASURED_STAGE,
            "input_slew": CHAIN_INPUT_SLEW}


def record(root, mode, corner, cell_name, netlist, run, checks=None, chains=False,
           modules=None):
    """What defines a data file: compared with the disk before a cell is kept.

    modules is the sweep's hash of the simulating modules, taken when it started;
    without it the files on disk are hashed now.
    """
    root = Path(root)
    netlist = Path(netlist).resolve()
    cell = cell_table.lookup(cell_name)
    name = netlist.relative_to(root) if netlist.is_relative_to(root) else netlist
    return {"mode": mode, "corner": corner.name, "cell": cell_name,
            "kit_file": str(corner.header.file), "kit_hash": store.file_hash(corner.header.file),
            "netlist": str(name), "netlist_hash": store.file_hash(netlist),
            "decks": store.deck_hashes(["fanout.sp" if chains else "cell.sp"]),
            "modules": modules or modules_hash(module_hashes(root)),
            "options": {"constraints": bool(checks) if cell.checks and not chains else None},
            "s_ref": s_ref_record(root, mode) if cell.clock and not chains else None,
            "grid": chain_grid() if chains else grid_record(corner, cell),
            "run": run}


def stale(path, expected):
    """Why a data file must be swept again, or None when it is current."""
    if not path.is_file():
        return "no data file"
    try:
        content = store.read(path)
    except store.StoreError as error:
        return str(error).removeprefix(f"{path}: ")
    differ = [key for key, value in expected.items()
              if key != "run" and not _serves(key, content["record"].get(key), value)]
    return f"{', '.join(differ)} changed" if differ else None


def _serves(key, recorded, wanted):
    # a file swept with constraints serves a sweep without them
    if key == "options" and wanted == {"constraints": False}:
        return recorded in (wanted, {"constraints": True})
    return recorded == wanted


# ==============================================================================
# Cell job
# ==============================================================================
def grid_tables(bench, arc, slews, loads, label):
    tables = {}
    names = [(f"cell_{edge}", f"{edge}_transition") for edge in arc.edges]
    for name in (name for pair in names for name in pair):
        for table in (name, f"side_state_{name}"):
            tables[table] = [[None] * len(loads) for _ in slews]
    started = time.time()
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            result, picked = bench.slowest(arc, Point(slew, load))
            for edge, pair in zip(arc.edges, names):
                for position, name in enumerate(pair):
                    tables[name][i][j] = result[edge][position]
                    tables[f"side_state_{name}"][i][j] = picked[edge][position]
    runs = len(slews) * len(loads) * len(arc.side_states)
    _say(f"{bench.cell.short} {bench.corner.name}: {label}, {len(slews) * len(loads)} points, "
         f"{runs} runs, {time.time() - started:.1f} s")
    return tables


def capacitance_entry(bench, pin, slews):
    """One pin's charge (pF) at each slew in every state of the other inputs, and
    the largest of each edge at each slew, which is written."""
    states = []
    for state in cell_table.pin_states(bench.cell, pin):
        values = [bench.capacitance(pin, slew, state) for slew in slews]
        states.append({"levels": state, "rise": [v[0] for v in values],
                       "fall": [v[1] for v in values]})
    return {"slews": list(slews), **store.largest_of_states(states), "states": states}


def saturation_sweep(bench, arc, s_ref, largest):
    """Halve the load from the largest index load until |S| < 0.05 on every edge."""
    points = {edge: {"loads": [], "delays": []} for edge in arc.edges}
    load = largest
    for halving in range(effort.HALVINGS + 1):
        result = bench.edges(arc, Point(s_ref, load))
        for edge in arc.edges:
            points[edge]["loads"].append(load)
            points[edge]["delays"].append(result[edge][0])
        if halving and all(_sensitivity(points[edge]) < effort.S_LIMIT for edge in arc.edges):
            break
        load /= 2
    return {"slew": s_ref, **points}


def _sensitivity(series):
    return float(effort.sensitivities(series["loads"][-2:], series["delays"][-2:])[-1])


def check_tables(bench, corner, load):
    """Constraint tables of every check of the cell, on the kit's grids."""
    cell = bench.cell
    constraints = Constraints(bench, 0.0, load)
    entries = []
    for check in cell.checks:
        started, before = time.time(), constraints.counts()
        entry = {"pin": check.pin, "related_pin": check.related_pin,
                 "timing_type": check.timing_type, "when": check.when,
                 "side_states": list(check.side_states),
                 "histories": list(constraints.histories(check)), "load": load}
        for edge in check.edges:
            kit_table = kit.read_table(corner.header.file, cell.name, check.pin,
                                       check.related_pin, f"{edge}_constraint", check.timing_type)
            constraints.degrade = degrade_of(corner, cell, check)
            index_1, index_2 = list(kit_table.index_1), list(kit_table.index_2)
            points = [[(a, b) for b in index_2] if index_2 else [(a,)] for a in index_1]
            # the fixed row order, each search warm-started from the entries before it
            found = Table(index_1, index_2)
            tables = {name: [] for name in ("values", "side_state", "history", "runs",
                                            "searches", "warm", "confirmed")}
            for i, row in enumerate(points):
                for table in tables.values():
                    table.append([])
                for j, slews in enumerate(row):
                    earlier = constraints.counts()
                    value, state, _, history = constraints.value(check, edge, list(slews), found,
                                                                 (i, j))
                    figures = {"values": value, "side_state": state, "history": history,
                               **{name: count - earlier[name]
                                  for name, count in constraints.counts().items()}}
                    for name, figure in figures.items():
                        tables[name][-1].append(figure)
            if not index_2:
                tables = {name: [row[0] for row in table] for name, table in tables.items()}
            entry[f"{edge}_constraint"] = {"index_1": index_1, "index_2": index_2, **tables,
                                           "degrade": constraints.degrade}
        entries.append(entry)
        done = {name: count - before[name] for name, count in constraints.counts().items()}
        _say(f"{cell.short} {corner.name}: {check.label}, {done['runs']} runs, "
             f"{done['searches']} searches, {done['warm']} from a neighbour, "
             f"{done['confirmed']} histories run at two ends, {time.time() - started:.1f} s")
    return entries


def netlist_of(root, mode, cell):
    netlist = store.netlist_path(root, mode, cell.name)
    if not netlist.is_file():
        raise SweepError(f"{netlist}: netlist not found (run make netlists)")
    return netlist


def _job_inputs(cell, corner_name, mode):
    root = _worker["root"]
    corner = corners.corner(corner_name, root / "corners.toml")
    netlist = netlist_of(root, mode, cell)
    return corner, netlist, kit.subckt_ports(netlist, cell.name)


def _counts(engine):
    """Circuit loads, their seconds and transient runs: the job's, as each job has a
    simulator of its own."""
    return {"loads": engine.loads, "load_s": round(engine.load_seconds, 1), "runs": engine.runs}


def cell_job(cell_short, corner_name, mode, run, checks=True):
    root, engine = _worker["root"], _worker["engine"]
    cell = cell_table.lookup(cell_short)
    corner, netlist, ports = _job_inputs(cell, corner_name, mode)
    started = time.time()
    _say(f"{cell.short} {corner.name}: loading {netlist.name}")
    bench = Bench(engine, cell, corner, mode, netlist, ports,
                  corners.models_path(root / "corners.toml"))
    _say(f"{cell.short} {corner.name}: loaded in {engine.load_seconds:.1f} s")

    arcs = []
    for arc in cell.arcs:
        slews, loads, added = cell_grid(cell, *benches.kit_grid(corner, cell, arc))
        bench.calibrate(arc, slews, loads)
        entry = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
                 "timing_sense": arc.timing_sense, "when": arc.when,
                 "side_states": list(arc.side_states), "index_1": slews, "index_2": loads,
                 "added": added}
        entry.update(grid_tables(bench, arc, slews, loads, f"{arc.label} grid"))
        middle_slews, middle_loads = geometric_midpoints(slews), geometric_midpoints(loads)
        entry["unseen"] = {"index_1": middle_slews, "index_2": middle_loads,
                           **grid_tables(bench, arc, middle_slews, middle_loads,
                                         f"{arc.label} unseen midpoints")}
        arcs.append(entry)

    capacitance = {}
    slews = arcs[0]["index_1"]
    chosen = [slews[0], slews[len(slews) // 2], slews[-1]]
    for pin in cell.inputs:
        capacitance[pin] = capacitance_entry(bench, pin, chosen)
    _say(f"{cell.short} {corner.name}: capacitance of {', '.join(cell.inputs)}")

    if cell.clock:
        # saturation waits for the fanout chains of this corner
        _worker["tau_ready"].wait()
        if "error" in _worker["tau_box"]:
            raise SweepError(f"saturation needs s_ref: {_worker['tau_box']['error']}")
        s_ref = _worker["tau_box"]["s_ref"]
        for arc, entry in zip(cell.arcs, arcs):
            entry["saturation"] = saturation_sweep(bench, arc, s_ref, entry["index_2"][-1])
        _say(f"{cell.short} {corner.name}: saturation at s_ref {s_ref * 1e3:.2f} ps")

    # constraints at the output's smallest index load
    constraint_tables = None
    if checks and cell.checks:
        constraint_tables = check_tables(bench, corner, arcs[0]["index_2"][0])

    data = {"record": record(root, mode, corner, cell.name, netlist, run, checks,
                             modules=_worker["modules_hash"]),
            "cell": cell.name, "area": kit.lef_area(cell.name, corners.lef_path(root / "corners.toml")),
            "capacitance": capacitance, "arcs": arcs, "checks": constraint_tables,
            "counts": _counts(engine)}
    _say(f"{cell.short} {corner.name}: done, {data['counts']['loads']} load, "
         f"{data['counts']['runs']} runs, {time.time() - started:.1f} s")
    return data


# ==============================================================================
# Fanout chains
# ==============================================================================
def chain_lines(cell, ports):
    lines = []
    for fanout in FANOUTS:
        for stage in range(1, CHAIN_STAGES + 1):
            source = "in" if stage == 1 else f"n{fanout}_{stage - 1}"
            output = f"n{fanout}_{stage}"
            copies = fanout - 1 if stage < CHAIN_STAGES else fanout
            lines.append(_instance(f"x{fanout}_{stage}", ports, source, output, cell))
            for copy in range(copies):
                lines.append(_instance(f"x{fanout}_{stage}_d{copy}", ports, output,
                                       f"d{fanout}_{stage}_{copy}", cell))
    return "\n".join(lines)


def _instance(name, ports, input_net, output_net, cell):
    nets = {"A": input_net, "Y": output_net}
    return f"{name:<12} " + " ".join(nets.get(port, port) for port in ports) + f"  {cell.name}"


def tau_job(corner_name, mode, run):
    root, engine = _worker["root"], _worker["engine"]
    cell = cell_table.lookup(cell_table.CONTROL_CELL)
    corner, netlist, ports = _job_inputs(cell, corner_name, mode)
    started = time.time()
    template = (benches.DECKS / "fanout.sp").read_text()
    engine.load(template.format(
        cell=cell.name, corner=corner.name, mode=mode,
        models=corners.models_path(root / "corners.toml"),
        section=corner.header.process, netlist=netlist.resolve(),
        temperature=corner.header.temperature, options=benches.OPTIONS, vdd=corner.header.vdd,
        stimulus_params=param_lines(["IN"]), sources=source_lines(["IN"]),
        chains=chain_lines(cell, ports)))

    # one input rise and fall, long enough for every chain to settle
    ramp = benches.ramp_time(corner.header.thresholds, CHAIN_INPUT_SLEW, True)
    window = 2e-9 * (1.8 / corner.header.vdd) ** 3
    stimulus = Stimulus(["IN"], corner.header.vdd, {"IN": 0})
    stimulus.ramp("IN", 0.2e-9, ramp, True)
    stimulus.ramp("IN", 0.2e-9 + window, ramp, False)
    stop = 0.2e-9 + 2 * window
    nodes = [f"n{h}_{s}" for h in FANOUTS for s in (MEASURED_STAGE - 1, MEASURED_STAGE)]
    params = stimulus.params(stop)
    result = engine.run(params, stop, benches.MAX_STEP, nodes, benches.OPTIONS)

    vdd = corner.header.vdd
    data = {"rise": [], "fall": [], "rise_transition": [], "fall_transition": []}
    # odd stages invert, so the measured stage's output falls on the first input edge
    first_output_rising = MEASURED_STAGE % 2 == 0
    for h in FANOUTS:
        time_, vin, vout = (result["time"], result[f"n{h}_{MEASURED_STAGE - 1}"],
                            result[f"n{h}_{MEASURED_STAGE}"])
        what = f"{cell.name} fanout {h} at {corner.name}"
        for start, end, out_rising in ((0.2e-9, 0.2e-9 + window, first_output_rising),
                                       (0.2e-9 + window, stop, not first_output_rising)):
            delay, slew = measure.edge(time_, vin, vout, vdd, corner.header.thresholds,
                                       not out_rising, out_rising, start, end, what)
            measure.settled(time_, vout, vdd if out_rising else 0.0, benches.SETTLE_SHARE * vdd,
                            end, f"{what}, stage {MEASURED_STAGE} before the next edge")
            edge = "rise" if out_rising else "fall"
            data[edge].append(delay * 1e9)
            data[f"{edge}_transition"].append(slew * 1e9)
    content = {"record": record(root, mode, corner, cell.name, netlist, run, chains=True,
                                modules=_worker["modules_hash"]),
               "fanouts": list(FANOUTS), **data,
               "counts": _counts(engine)}
    fitted = effort.fit_tau(content)
    _say(f"fanout chains {corner.name}: tau {fitted.tau * 1e3:.2f} ps, p_inv {fitted.p_inv:.2f}, "
         f"FO4 {fitted.fo4 * 1e3:.2f} ps, s_ref {fitted.s_ref * 1e3:.2f} ps, "
         f"{time.time() - started:.1f} s")
    return content


# ==============================================================================
# Sweep
# ==============================================================================
class Job(NamedTuple):
    name: str           # a cell's short name, or CHAINS
    task: object
    arguments: tuple
    path: Path          # the data file it writes


def sweep(cell_names, corner_name, mode="extracted", jobs=None, root=".",
          cell_task=cell_job, tau_task=tau_job, checks=True, chains_only=False, force=False):
    root = Path(root).resolve()
    store.check_mode(mode)
    corner = corners.corner(corner_name, root / "corners.toml")
    named = [] if chains_only else cell_table.expand(cell_names)
    control = cell_table.lookup(cell_table.CONTROL_CELL)
    for cell in named + [control]:
        netlist_of(root, mode, cell)
    run = store.run_id()

    # the simulating code is hashed once, and a job whose worker finds other files fails
    modules = module_hashes(root)
    digest = modules_hash(modules)

    # a current data file is kept; the control and the chains only when not named
    cells, kept, reasons = [], [], {}
    for cell in named + ([control] if not chains_only and control not in named else []):
        path = store.data_path(root, mode, corner.name, cell.name)
        why = stale(path, record(root, mode, corner, cell.name, netlist_of(root, mode, cell),
                                 run, checks, modules=digest))
        if why is None and not force:
            kept.append(cell.short)
            continue
        cells.append(cell)
        reasons[cell.short] = why
    tau_file = store.tau_path(root, mode, corner.name)
    why = stale(tau_file, record(root, mode, corner, control.name,
                                 netlist_of(root, mode, control), run, chains=True,
                                 modules=digest))
    chains_stale = force or why is not None
    if chains_stale:
        reasons[CHAINS] = why
    else:
        kept.append(CHAINS)
    if kept:
        print(f"sweep: kept {', '.join(kept)} at {corner.name} ({mode}), current "
              f"(--force sweeps them again)", flush=True)
    for name, why in reasons.items():
        if why not in (None, "no data file"):
            print(f"sweep: {name} stale ({why})", flush=True)
    if not cells and not chains_stale:
        print(f"sweep: nothing to sweep at {corner.name} ({mode})", flush=True)
        return None

    # the chains first, then the longest cells, so that a few workers finish together
    cells.sort(key=lambda cell: -searches(cell, checks))
    every = [Job(CHAINS, tau_task, (corner.name, mode, run), tau_file)] if chains_stale else []
    every += [Job(cell.short, cell_task, (cell.short, corner.name, mode, run, checks),
                  store.data_path(root, mode, corner.name, cell.name)) for cell in cells]
    jobs = 1 if not cells else jobs or len(os.sched_getaffinity(0))
    swept = [cell.short for cell in cells] + ([CHAINS] if chains_stale else [])
    print(f"sweep {run}: {', '.join(swept)} at {corner.name} "
          f"({mode}), {jobs} workers", flush=True)
    started = time.time()
    pending, futures = every, {}
    pool = manager = outcome = None
    previous = _catch_stops()
    try:
        with _Stops():
            context = multiprocessing.get_context("spawn")
            starting = SyncManager(ctx=context)
            starting.start(_quiet)
            manager = starting
            tau_ready, tau_box, begun = manager.Event(), manager.dict(), manager.dict()
            counter, lock = context.Value("i", 0), context.Lock()
        outcome = _Outcome(reasons, tau_ready, tau_box)
        if not chains_stale:
            tau_box["s_ref"] = effort.fit_tau(store.read(tau_file)).s_ref
            tau_ready.set()

        # a pool that breaks when a worker dies is replaced, without the job that died,
        # so that each new pool holds fewer jobs
        while pending:
            with _Stops():
                # one job a process, so that every circuit is loaded into a fresh libngspice
                pool = ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                           initializer=_start_worker,
                                           initargs=(str(root), mode, corner.name, counter,
                                                     lock, tau_ready, tau_box, begun, modules),
                                           max_tasks_per_child=1)
                # the pool's own table of its processes, read for their exit codes
                processes = pool._processes
                futures, broken = {}, []
                for job in pending:
                    try:
                        futures[pool.submit(_guarded, job.name, job.task, *job.arguments)] = job
                    except BrokenProcessPool:
                        broken.append(job)
            for future in as_completed(futures):
                if isinstance(future.exception(), BrokenProcessPool):
                    broken.append(futures[future])
                else:
                    outcome.gather(future, futures[future])
            pool.shutdown()
            pool = None
            pending = outcome.after_break(broken, begun, processes)
    except SweepInterrupted as stop:
        # results that came back before the signal are still written
        for future, job in futures.items():
            if outcome and future.done() and not future.cancelled() \
                    and future.exception() is None and job.name not in outcome.written:
                outcome.gather(future, job)
        _stop(pool, manager)
        written = [job.name for job in every if outcome and job.name in outcome.written]
        left = [job.name for job in every if job.name not in written]
        text = (f"sweep {run} stopped by {signal.Signals(stop.signum).name}: written "
                f"{', '.join(written) or 'nothing'}; not swept {', '.join(left) or 'none'}")
        print(text, flush=True)
        raise SweepInterrupted(stop.signum, text) from None
    except BaseException:
        _stop(pool, manager)
        raise
    finally:
        _restore_stops(previous)
    manager.shutdown()

    for job in every:
        if job.name in outcome.counts:
            count = outcome.counts[job.name]
            label = "fanout chains" if job.name == CHAINS else job.name
            print(f"  {label:<16} loads {count['loads']:>3} ({count['load_s']:.1f} s)  "
                  f"runs {count['runs']:>5}")
    print(f"sweep {run}: {time.time() - started:.1f} s wall", flush=True)
    if outcome.failures:
        lines = "\n".join(f"  {name}: {error}" for name, error in outcome.failures)
        raise SweepError(f"sweep {run} failed for {len(outcome.failures)} job(s):\n{lines}")
    return run


class _Outcome:
    """Files written, jobs failed and their counts, over every pool of a sweep."""

    def __init__(self, reasons, tau_ready, tau_box):
        self.reasons, self.tau_ready, self.tau_box = reasons, tau_ready, tau_box
        self.written, self.failures, self.counts = [], [], {}

    def gather(self, future, job):
        content, error = future.result()
        if error:
            self.fail(job, error)
            return
        with _Stops():
            store.write(job.path, content)
            self.written.append(job.name)
        self.counts[job.name] = content["counts"]
        if job.name == CHAINS:
            self.tau_box["s_ref"] = effort.fit_tau(content).s_ref
            self.tau_ready.set()

    def fail(self, job, error):
        # a stale file of a failed job goes, so no later stage reads it
        if self.reasons.get(job.name) and job.path.is_file():
            job.path.unlink()
            error += " (its stale data file was removed)"
        self.failures.append((job.name, error))
        if job.name == CHAINS:
            # saturation runs waiting for s_ref fail with the chains' error
            self.tau_box["error"] = error
            self.tau_ready.set()

    def after_break(self, broken, begun, processes):
        """Fail the jobs whose worker died, and give back the others to run again.

        When a worker dies, Python 3.11's pool fails every running and queued job
        alike and terminates the other workers with SIGTERM, so the job that died
        is the one whose process ended otherwise.
        """
        if not broken:
            return []
        codes = {pid: process.exitcode for pid, process in list(processes.items())}
        running, failed = [], {}
        for job in broken:
            entry = begun.get(job.name) or {}
            if "pid" not in entry or entry["returned"]:
                continue
            running.append(job.name)
            code = codes.get(entry["pid"])
            if code not in (None, -signal.SIGTERM):
                failed[job.name] = (f"its worker process {entry['pid']} {_ending(code)} "
                                    f"(run folder {entry['folder']})")
        if not failed and running:
            # a SIGTERM from outside the sweep looks like the pool's own
            failed = {name: "not swept: the worker pool broke when a worker process was "
                            "stopped by SIGTERM, and the job it ran cannot be told from "
                            "the others" for name in running}
        if not failed:
            ended = ", ".join(f"worker process {pid} {_ending(code)}"
                              for pid, code in codes.items()
                              if code not in (None, -signal.SIGTERM)) or "a worker died"
            failed = {job.name: f"not swept: the worker pool broke before any job started "
                                f"({ended})" for job in broken}

        again = [job for job in broken if job.name not in failed]
        for job in broken:
            if job.name in failed:
                self.fail(job, failed[job.name])
            else:
                begun.pop(job.name, None)
        if again:
            print(f"sweep: the worker of {', '.join(failed)} died; "
                  f"{', '.join(job.name for job in again)} submitted again to a new pool",
                  flush=True)
        return again


def _ending(code):
    if code < 0:
        try:
            return f"died of {signal.Signals(-code).name}"
        except ValueError:
            return f"died of signal {-code}"
    return f"exited with code {code}"


# ==============================================================================
# Stopping on a signal
# ==============================================================================
def _quiet():
    signal.signal(signal.SIGINT, signal.SIG_IGN)
    signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)


def _raise_stop(signum, frame):
    raise SweepInterrupted(signum, f"stopped by {signal.Signals(signum).name}")


def _catch_stops():
    try:
        return {signum: signal.signal(signum, _raise_stop) for signum in STOP_SIGNALS}
    except ValueError:
        # not the main thread: leave the signals to the caller
        return None


def _restore_stops(previous):
    for signum, handler in (previous or {}).items():
        signal.signal(signum, handler)


class _Stops:
    """Hold a stop signal back over a file write and over starting processes."""

    def __enter__(self):
        # children start with the signals blocked and ignore SIGINT before unblocking
        signal.pthread_sigmask(signal.SIG_BLOCK, STOP_SIGNALS)

    def __exit__(self, *exception):
        signal.pthread_sigmask(signal.SIG_UNBLOCK, STOP_SIGNALS)


def _stop(pool, manager):
    if pool is not None:
        # Python 3.11's executor cannot stop a busy worker, so its processes are killed.
        # They go before the queue is cancelled: a future cancelled from this thread
        # makes the pool's own thread raise InvalidStateError when it fails the future.
        for process in list((pool._processes or {}).values()):
            if process.is_alive():
                process.kill()
        pool.shutdown(wait=True, cancel_futures=True)
    if manager is not None:
        manager.shutdown()


def searches(cell, checks=True):
    """Side states over every arc, and searches over every check: a cell's share of the work."""
    count = sum(len(arc.side_states) for arc in cell.arcs)
    if checks:
        count += sum(len(check.side_states) * len(check.edges) for check in cell.checks)
    return count


def _guarded(name, job, *arguments):
    """Run a job and return (content, error text), so one failure spares the others."""
    # the job's process and folder, so that a worker that dies can be named
    folder = _worker["folder"].relative_to(_worker["root"])
    begun = {"pid": os.getpid(), "folder": str(folder), "returned": False}
    _worker["started"][name] = begun
    try:
        changed = changed_modules(_worker["modules"])
        if changed:
            raise SweepError(f"{', '.join(changed)} changed since the sweep started "
                             f"(sweep again)")
        result = job(*arguments), None
    except Exception as error:
        detail = "".join(traceback.format_exception_only(error)).strip()
        _say(f"failed: {detail}")
        result = None, detail
    _worker["started"][name] = {**begun, "returned": True}
    return result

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
from multiprocessing.managers import SyncManager
from pathlib import Path

from . import bench as benches
from . import cells as cell_table
from . import corners, effort, kit, measure, store
from .bench import Bench, Point, Stimulus, param_lines, source_lines
from .constraints import Constraints, Table

FANOUTS = (1, 2, 3, 4, 6, 8)
CHAIN_STAGES = 5
MEASURED_STAGE = 3
CHAIN_INPUT_SLEW = 0.05

# modules whose change sweeps every cell again; the Liberty writer, the fit and
# the store are left out, so that a change there keeps the data current
SIMULATING = ("bench.py", "cells.py", "constraints.py", "corners.py", "effort.py",
              "engine.py", "kit.py", "measure.py", "search.py", "sweep.py")
STOP_SIGNALS = (signal.SIGINT, signal.SIGTERM)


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


def _start_worker(root, mode, corner_name, counter, lock, tau_ready, tau_box):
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
                   tau_ready=tau_ready, tau_box=tau_box)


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


def modules_hash(root):
    digest = hashlib.sha256()
    package = Path(__file__).parent
    for path in [package / name for name in SIMULATING] + [Path(root) / "corners.toml"]:
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()


def grid_record(corner, cell):
    grid = {}
    for arc in cell.arcs:
        slews, loads, _ = cell_grid(cell, *benches.kit_grid(corner, cell, arc))
        grid[arc.label] = {"index_1": slews, "index_2": loads}
    return grid


def chain_grid():
    return {"fanouts": list(FANOUTS), "stages": CHAIN_STAGES, "measured": MEASURED_STAGE,
            "input_slew": CHAIN_INPUT_SLEW}


def record(root, mode, corner, cell_name, netlist, run, checks=None, chains=False):
    """What defines a data file: compared with the disk before a cell is kept."""
    root = Path(root)
    netlist = Path(netlist).resolve()
    cell = cell_table.lookup(cell_name)
    name = netlist.relative_to(root) if netlist.is_relative_to(root) else netlist
    return {"mode": mode, "corner": corner.name, "cell": cell_name,
            "kit_file": str(corner.header.file), "kit_hash": store.file_hash(corner.header.file),
            "netlist": str(name), "netlist_hash": store.file_hash(netlist),
            "decks": store.deck_hashes(["fanout.sp" if chains else "cell.sp"]),
            "modules": modules_hash(root),
            "options": {"constraints": bool(checks) if cell.checks and not chains else None},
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
              if key != "run" and content["record"].get(key) != value]
    return f"{', '.join(differ)} changed" if differ else None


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
                 "side_states": list(check.side_states), "load": load}
        for edge in check.edges:
            kit_table = kit.read_table(corner.header.file, cell.name, check.pin,
                                       check.related_pin, f"{edge}_constraint", check.timing_type)
            constraints.degrade = kit.read_number(
                corner.header.file, cell.name, check.pin, check.related_pin, check.timing_type,
                "violation_delay_degrade_pct") / 100
            index_1, index_2 = list(kit_table.index_1), list(kit_table.index_2)
            points = [[(a, b) for b in index_2] if index_2 else [(a,)] for a in index_1]
            # the fixed row order, each search warm-started from the entries before it
            found = Table(index_1, index_2)
            tables = {name: [] for name in ("values", "side_state", "runs", "searches", "warm")}
            for i, row in enumerate(points):
                for table in tables.values():
                    table.append([])
                for j, slews in enumerate(row):
                    earlier = constraints.counts()
                    value, state, _ = constraints.value(check, edge, list(slews), found, (i, j))
                    figures = {"values": value, "side_state": state,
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
             f"{time.time() - started:.1f} s")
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
        values = [bench.capacitance(pin, slew) for slew in chosen]
        capacitance[pin] = {"slews": chosen, "rise": [v[0] for v in values],
                            "fall": [v[1] for v in values]}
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

    data = {"record": record(root, mode, corner, cell.name, netlist, run, checks),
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
    content = {"record": record(root, mode, corner, cell.name, netlist, run, chains=True),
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

    # a current data file is kept; the control and the chains only when not named
    cells, kept, reasons = [], [], {}
    for cell in named + ([control] if not chains_only and control not in named else []):
        path = store.data_path(root, mode, corner.name, cell.name)
        why = stale(path, record(root, mode, corner, cell.name, netlist_of(root, mode, cell),
                                 run, checks))
        if why is None and not force:
            kept.append(cell.short)
            continue
        cells.append(cell)
        reasons[cell.short] = why
    tau_file = store.tau_path(root, mode, corner.name)
    why = stale(tau_file, record(root, mode, corner, control.name,
                                 netlist_of(root, mode, control), run, chains=True))
    chains_stale = force or why is not None
    if chains_stale:
        reasons["the fanout chains"] = why
    else:
        kept.append("the fanout chains")
    if kept:
        print(f"sweep: kept {', '.join(kept)} at {corner.name} ({mode}), current "
              f"(--force sweeps them again)", flush=True)
    for name, why in reasons.items():
        if why not in (None, "no data file"):
            print(f"sweep: {name} stale ({why})", flush=True)
    if not cells and not chains_stale:
        print(f"sweep: nothing to sweep at {corner.name} ({mode})", flush=True)
        return None

    # the longest jobs first, so that a few workers finish together
    cells.sort(key=lambda cell: -searches(cell, checks))
    jobs = 1 if not cells else jobs or len(os.sched_getaffinity(0))
    swept = [cell.short for cell in cells] + (["the fanout chains"] if chains_stale else [])
    print(f"sweep {run}: {', '.join(swept)} at {corner.name} "
          f"({mode}), {jobs} workers", flush=True)
    started = time.time()
    written, failures, counts = [], [], {}
    pool = manager = None
    futures = {}
    previous = _catch_stops()
    try:
        with _Stops():
            context = multiprocessing.get_context("spawn")
            starting = SyncManager(ctx=context)
            starting.start(_quiet)
            manager = starting
            tau_ready, tau_box = manager.Event(), manager.dict()
            counter, lock = context.Value("i", 0), context.Lock()
            # one job a process, so that every circuit is loaded into a fresh libngspice
            pool = ProcessPoolExecutor(max_workers=jobs, mp_context=context,
                                       initializer=_start_worker,
                                       initargs=(str(root), mode, corner.name, counter, lock,
                                                 tau_ready, tau_box),
                                       max_tasks_per_child=1)
            if chains_stale:
                tau_future = pool.submit(_guarded, tau_task, corner.name, mode, run)
            futures = {pool.submit(_guarded, cell_task, cell.short, corner.name, mode, run,
                                   checks): cell
                       for cell in cells}

        if chains_stale:
            content, error = tau_future.result()
            if error:
                tau_box["error"] = error
                failures.append(("fanout chains", error))
            else:
                with _Stops():
                    store.write(tau_file, content)
                    written.append("the fanout chains")
                tau_box["s_ref"] = effort.fit_tau(content).s_ref
                counts["fanout chains"] = content["counts"]
        else:
            tau_box["s_ref"] = effort.fit_tau(store.read(tau_file)).s_ref
        tau_ready.set()

        for future in as_completed(futures):
            _gather(future, futures[future], root, mode, corner, reasons,
                    written, failures, counts)
    except SweepInterrupted as stop:
        # results that came back before the signal are still written
        for future, cell in futures.items():
            if future.done() and not future.cancelled() and cell.short not in written:
                _gather(future, cell, root, mode, corner, reasons, written, failures, counts)
        _stop(pool, manager, futures)
        left = [cell.short for cell in cells if cell.short not in written]
        text = (f"sweep {run} stopped by {signal.Signals(stop.signum).name}: written "
                f"{', '.join(written) or 'nothing'}; not swept {', '.join(left) or 'none'}")
        print(text, flush=True)
        raise SweepInterrupted(stop.signum, text) from None
    except BaseException:
        _stop(pool, manager, futures)
        raise
    finally:
        _restore_stops(previous)
    pool.shutdown()
    manager.shutdown()

    for name, count in counts.items():
        print(f"  {name:<16} loads {count['loads']:>3} ({count['load_s']:.1f} s)  "
              f"runs {count['runs']:>5}")
    print(f"sweep {run}: {time.time() - started:.1f} s wall", flush=True)
    if failures:
        lines = "\n".join(f"  {name}: {error}" for name, error in failures)
        raise SweepError(f"sweep {run} failed for {len(failures)} job(s):\n{lines}")
    return run


def _gather(future, cell, root, mode, corner, reasons, written, failures, counts):
    content, error = future.result()
    path = store.data_path(root, mode, corner.name, cell.name)
    if error:
        # a stale file of a failed cell goes, so no later stage reads it
        if reasons.get(cell.short) and path.is_file():
            path.unlink()
            error += " (its stale data file was removed)"
        failures.append((cell.short, error))
        return
    with _Stops():
        store.write(path, content)
        written.append(cell.short)
    counts[cell.short] = content["counts"]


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


def _stop(pool, manager, futures):
    for future in futures:
        future.cancel()
    if pool is not None:
        # Python 3.11's executor cannot stop a busy worker, so its processes are killed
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


def _guarded(job, *arguments):
    """Run a job and return (content, error text), so one failure spares the others."""
    try:
        return job(*arguments), None
    except Exception as error:
        detail = "".join(traceback.format_exception_only(error)).strip()
        _say(f"failed: {detail}")
        return None, detail

# ------------------------------------------------------------------------------
# test_sweep.py    sweep with stubbed jobs: crashes, current files, interrupts
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

import project
from cornereffort import cells, corners, store, sweep

ROOT = Path(__file__).resolve().parents[1]
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
DFXTP_4 = "sky130_fd_sc_hd__dfxtp_4"
INV_1 = "sky130_fd_sc_hd__inv_1"
# queue order: the chains and dfxtp_1, then dfxtp_4 and dlxtn_1 block two workers,
# and dlclkp_4 and inv_1 wait
QUICK = ("dfxtp_1",)


# stubs run in the spawned workers, so they live at module level
def stub_record(cell_short, corner_name, mode, run, checks=True, chains=False):
    root = sweep._worker["root"]
    cell = cells.lookup(cell_short)
    corner = corners.corner(corner_name, root / "corners.toml")
    return sweep.record(root, mode, corner, cell.name,
                        store.netlist_path(root, mode, cell.name), run, checks, chains,
                        modules=sweep._worker["modules_hash"])


def stub_tau(corner_name, mode, run):
    chain = json.loads((ROOT / "tests/cases/run_nominal/tau.json").read_text())
    chain["record"] = stub_record("inv_1", corner_name, mode, run, chains=True)
    chain["counts"] = {"loads": 1, "load_s": 0.1, "runs": 1}
    return chain


def stub_cell(cell_short, corner_name, mode, run, checks=True):
    if cell_short == "dfxtp_4":
        raise RuntimeError("stubbed worker crash")
    return {"record": stub_record(cell_short, corner_name, mode, run, checks),
            "cell": cells.lookup(cell_short).name, "counts": {"loads": 1, "load_s": 0.1, "runs": 0}}


def stub_blocking_cell(cell_short, corner_name, mode, run, checks=True):
    # every cell but the quick ones waits until it is killed
    if cell_short in QUICK:
        return stub_cell(cell_short, corner_name, mode, run, checks)
    (sweep._worker["root"] / f"started-{cell_short}").write_text(str(os.getpid()))
    for _ in range(6000):
        time.sleep(0.1)
    raise RuntimeError("stubbed cell was never stopped")


def stub_cell_pid(cell_short, corner_name, mode, run, checks=True):
    return {"record": stub_record(cell_short, corner_name, mode, run, checks),
            "cell": cells.lookup(cell_short).name, "pid": os.getpid(),
            "counts": {"loads": 1, "load_s": 0.1, "runs": 0}}


def stub_tau_pid(corner_name, mode, run):
    return {**stub_tau(corner_name, mode, run), "pid": os.getpid()}


def stub_dying_cell(cell_short, corner_name, mode, run, checks=True,
                    death=signal.SIGSEGV):
    # dfxtp_4 dies once dlxtn_1 runs beside it; dlxtn_1 blocks on its first run only
    root = sweep._worker["root"]
    runs = len(list(root.glob(f"run-{cell_short}-*"))) + 1
    (root / f"run-{cell_short}-{runs}").write_text(str(os.getpid()))
    if cell_short == "dfxtp_4":
        for _ in range(600):
            if (root / "run-dlxtn_1-1").is_file():
                break
            time.sleep(0.1)
        os.kill(os.getpid(), death)
    if cell_short == "dlxtn_1" and runs == 1:
        for _ in range(600):
            time.sleep(0.1)
        raise RuntimeError("stubbed cell was never stopped")
    return stub_cell_pid(cell_short, corner_name, mode, run, checks)


def stub_terminated_cell(cell_short, corner_name, mode, run, checks=True):
    return stub_dying_cell(cell_short, corner_name, mode, run, checks, signal.SIGTERM)


def stub_dying_tau(corner_name, mode, run):
    os.kill(os.getpid(), signal.SIGSEGV)


def stub_editing_tau(corner_name, mode, run):
    # a module of the copy edited while the sweep runs
    measure = next(Path(path) for path in sweep._worker["modules"] if path.endswith("measure.py"))
    measure.write_text(measure.read_text() + "# edited during the sweep\n")
    return stub_tau(corner_name, mode, run)


def run_of(root, cell_name):
    return json.loads(store.data_path(root, "extracted", "nominal", cell_name).read_text()) \
        ["record"]["run"]


def failed_sweep(root, names, cell_task, tau_task, jobs=2):
    with pytest.raises(sweep.SweepError) as failure:
        sweep.sweep(names, "nominal", jobs=jobs, root=root, cell_task=cell_task,
                    tau_task=tau_task)
    return str(failure.value)


def assert_current(root, *names):
    for name in names:
        path = store.data_path(root, "extracted", "nominal", name)
        store.current(path, store.read(path))


@pytest.fixture
def project_root(tmp_path):
    project.scratch(tmp_path)
    for cell in (DFXTP_1, DFXTP_4, INV_1):
        project.netlist(tmp_path, cell)
    return tmp_path


def stub_sweep(root, names, **options):
    return sweep.sweep(names, "nominal", jobs=2, root=root, cell_task=stub_cell,
                       tau_task=stub_tau, **options)


# ==============================================================================
# Failures
# ==============================================================================
def test_crash_names_cell_and_drops_its_stale_file(project_root):
    for cell in (DFXTP_1, DFXTP_4, INV_1):
        store.write(store.data_path(project_root, "extracted", "nominal", cell), {"old": True})
    with pytest.raises(sweep.SweepError) as failure:
        stub_sweep(project_root, "dfxtp_1,dfxtp_4")
    assert "dfxtp_4" in str(failure.value)
    assert "stubbed worker crash" in str(failure.value)
    assert "stale data file was removed" in str(failure.value)
    assert "dfxtp_1:" not in str(failure.value)

    # the crashed cell has no data file, the others are new and current
    assert not store.data_path(project_root, "extracted", "nominal", DFXTP_4).exists()
    assert_current(project_root, DFXTP_1, INV_1)
    assert store.tau_path(project_root, "extracted", "nominal").is_file()


def test_dead_worker_names_its_cell_and_the_others_finish(project_root, capsys):
    project.netlist(project_root, cells.lookup("dlxtn_1").name)
    for cell in (DFXTP_1, DFXTP_4, INV_1):
        store.write(store.data_path(project_root, "extracted", "nominal", cell), {"old": True})
    message = failed_sweep(project_root, "dfxtp_1,dfxtp_4,dlxtn_1", stub_dying_cell, stub_tau)
    assert "failed for 1 job(s)" in message
    assert re.search(r"dfxtp_4: its worker process \d+ died of SIGSEGV \(run folder "
                     r"build/run/extracted/nominal/worker-\d+\) \(its stale data file was "
                     r"removed\)", message)
    assert re.search(r"sweep: the worker of dfxtp_4 died; .*dlxtn_1.* submitted again "
                     r"to a new pool", capsys.readouterr().out)

    # the dead cell's stale file is gone; dlxtn_1, blocked when it died, ran once more
    assert not store.data_path(project_root, "extracted", "nominal", DFXTP_4).exists()
    assert_current(project_root, DFXTP_1, cells.lookup("dlxtn_1").name, INV_1)
    assert sorted(path.name for path in project_root.glob("run-dlxtn_1-*")) == \
        ["run-dlxtn_1-1", "run-dlxtn_1-2"]
    assert len(list(project_root.glob("run-dfxtp_4-*"))) == 1


def test_worker_stopped_from_outside_fails_the_jobs_it_may_have_run(project_root, capsys):
    # a SIGTERM looks like the pool's own, so neither running cell can be blamed
    project.netlist(project_root, cells.lookup("dlxtn_1").name)
    message = failed_sweep(project_root, "dfxtp_1,dfxtp_4,dlxtn_1", stub_terminated_cell, stub_tau)
    assert "failed for 2 job(s)" in message
    for cell in ("dfxtp_4", "dlxtn_1"):
        assert f"{cell}: not swept: the worker pool broke when a worker process was stopped " \
               f"by SIGTERM, and the job it ran cannot be told from the others" in message
    assert_current(project_root, DFXTP_1, INV_1)


def test_dead_chains_worker_is_named(project_root):
    store.write(store.tau_path(project_root, "extracted", "nominal"), {"old": True})
    message = failed_sweep(project_root, "dfxtp_1,dfxtp_4", stub_cell_pid, stub_dying_tau)
    assert "failed for 1 job(s)" in message
    assert re.search(r"the fanout chains: its worker process \d+ died of SIGSEGV .*"
                     r"\(its stale data file was removed\)", message)
    assert not store.tau_path(project_root, "extracted", "nominal").exists()
    assert_current(project_root, DFXTP_1, DFXTP_4, INV_1)


def test_module_edited_during_the_sweep_fails_later_jobs(project_root, monkeypatch, capsys):
    # the sweep hashes a copy of the package; the chains' job edits it
    package = project_root / "package"
    shutil.copytree(Path(sweep.__file__).parent, package)
    monkeypatch.setattr(sweep, "PACKAGE", package)
    before = sweep.modules_hash(sweep.module_hashes(project_root))
    message = failed_sweep(project_root, "dfxtp_1,dfxtp_4", stub_cell, stub_editing_tau, jobs=1)
    for cell in ("dfxtp_1", "dfxtp_4", "inv_1"):
        assert f"{cell}: cornereffort.sweep.SweepError: measure.py changed since the sweep " \
               f"started (sweep again)" in message

    # the chains ran the code of the start and say so; the next sweep takes them as stale
    tau = store.read(store.tau_path(project_root, "extracted", "nominal"))
    assert tau["record"]["modules"] == before
    assert sweep.modules_hash(sweep.module_hashes(project_root)) != before
    capsys.readouterr()
    sweep.sweep("dfxtp_1", "nominal", jobs=1, root=project_root, cell_task=stub_cell,
                tau_task=stub_tau)
    assert "the fanout chains stale (modules changed)" in capsys.readouterr().out


def test_every_job_in_a_fresh_process(project_root):
    # four jobs on two workers: each loads its circuit into a libngspice of its own
    sweep.sweep("dfxtp_1,dfxtp_4", "nominal", jobs=2, root=project_root,
                cell_task=stub_cell_pid, tau_task=stub_tau_pid)
    paths = [store.data_path(project_root, "extracted", "nominal", cell)
             for cell in (DFXTP_1, DFXTP_4, INV_1)] + \
        [store.tau_path(project_root, "extracted", "nominal")]
    contents = [store.read(path) for path in paths]
    assert len({content["pid"] for content in contents}) == 4


def test_missing_netlist_fails_before_any_run(project_root):
    store.write(store.data_path(project_root, "extracted", "nominal", DFXTP_4), {"old": True})
    store.netlist_path(project_root, "extracted", DFXTP_4).unlink()
    with pytest.raises(sweep.SweepError, match=f"{DFXTP_4}.spice: netlist not found"):
        stub_sweep(project_root, "dfxtp_4")
    assert store.data_path(project_root, "extracted", "nominal", DFXTP_4).exists()


def test_unknown_cell_and_corner_fail(project_root):
    with pytest.raises(ValueError, match="nokit_cell"):
        sweep.sweep("nokit_cell", "nominal", root=project_root)
    with pytest.raises(ValueError, match="warm"):
        sweep.sweep("dfxtp_1", "warm", root=project_root)


# ==============================================================================
# Telling the dead job from the others
# ==============================================================================
class Ended:
    def __init__(self, exitcode):
        self.exitcode = exitcode


def broken_pool(tmp_path, ends):
    """Jobs a to d, a pool table of their processes' exit codes, and an outcome."""
    jobs = [sweep.Job(name, None, (), tmp_path / f"{name}.json") for name in "abcd"]
    begun, processes = {}, {}
    for pid, (name, (code, returned)) in enumerate(ends.items(), 100):
        begun[name] = {"pid": pid, "folder": f"worker-{pid}", "returned": returned}
        processes[pid] = Ended(code)
    outcome = sweep._Outcome({}, threading.Event(), {})
    return jobs, begun, processes, outcome


@pytest.mark.parametrize("ends", [
    {"a": (-signal.SIGSEGV, False), "b": (-signal.SIGTERM, False)},
    {"b": (-signal.SIGTERM, False), "a": (-signal.SIGSEGV, False)},
    {"a": (-signal.SIGKILL, False), "b": (0, True)},
])
def test_dead_job_is_the_one_not_ended_by_the_pool(tmp_path, capsys, ends):
    jobs, begun, processes, outcome = broken_pool(tmp_path, ends)
    again = outcome.after_break(jobs, begun, processes)
    assert [job.name for job in again] == ["b", "c", "d"]
    (name, error), = outcome.failures
    code = ends["a"][0]
    assert name == "a" and error == f"its worker process {begun['a']['pid']} died of " \
        f"{signal.Signals(-code).name} (run folder worker-{begun['a']['pid']})"
    assert "b" not in begun and "a" in begun
    assert "the worker of a died; b, c, d submitted again" in capsys.readouterr().out


def test_exit_code_of_a_dead_job(tmp_path):
    jobs, begun, processes, outcome = broken_pool(tmp_path, {"c": (3, False)})
    assert [job.name for job in outcome.after_break(jobs, begun, processes)] == ["a", "b", "d"]
    assert outcome.failures[0][1].startswith("its worker process 100 exited with code 3")


def test_sigterm_alone_fails_the_running_jobs(tmp_path):
    ends = {"a": (-signal.SIGTERM, False), "b": (-signal.SIGTERM, False)}
    jobs, begun, processes, outcome = broken_pool(tmp_path, ends)
    assert [job.name for job in outcome.after_break(jobs, begun, processes)] == ["c", "d"]
    assert [name for name, _ in outcome.failures] == ["a", "b"]
    assert "cannot be told from the others" in outcome.failures[0][1]


def test_death_before_any_job_fails_them_all(tmp_path):
    jobs, _, _, outcome = broken_pool(tmp_path, {})
    again = outcome.after_break(jobs, {}, {7: Ended(1), 8: Ended(-signal.SIGTERM)})
    assert again == []
    assert [name for name, _ in outcome.failures] == ["a", "b", "c", "d"]
    assert outcome.failures[0][1] == "not swept: the worker pool broke before any job " \
                                     "started (worker process 7 exited with code 1)"


def test_dead_chains_release_the_saturation_runs(tmp_path):
    jobs, begun, processes, outcome = broken_pool(tmp_path, {})
    chains = sweep.Job(sweep.CHAINS, None, (), tmp_path / "tau.json")
    begun[sweep.CHAINS] = {"pid": 5, "folder": "worker-5", "returned": False}
    outcome.after_break([chains], begun, {5: Ended(-signal.SIGSEGV)})
    assert outcome.tau_ready.is_set()
    assert outcome.tau_box["error"].startswith("its worker process 5 died of SIGSEGV")


# ==============================================================================
# Current files
# ==============================================================================
def test_current_files_are_kept_and_named(project_root, capsys):
    first = stub_sweep(project_root, "dfxtp_1")
    capsys.readouterr()
    assert stub_sweep(project_root, "dfxtp_1") is None
    said = capsys.readouterr().out
    assert "kept dfxtp_1, inv_1, the fanout chains at nominal" in said
    assert "nothing to sweep" in said
    assert run_of(project_root, DFXTP_1) == run_of(project_root, INV_1) == first


def test_changed_netlist_sweeps_its_cell_again(project_root, capsys):
    first = stub_sweep(project_root, "dfxtp_1")
    project.netlist(project_root, DFXTP_1, text=f".subckt {DFXTP_1} A Y\n* new\n.ends\n")
    second = stub_sweep(project_root, "dfxtp_1")
    said = capsys.readouterr().out
    assert "dfxtp_1 stale (netlist_hash changed)" in said
    assert run_of(project_root, DFXTP_1) == second != first
    assert run_of(project_root, INV_1) == first


@pytest.mark.parametrize("change, reason", [
    ({"modules": "0" * 64},                 "modules changed"),
    ({"decks": {"cell.sp": "0" * 64}},      "decks changed"),
    ({"options": {"constraints": False}},   "options changed"),
    ({"grid": {}},                          "grid changed"),
    ({"kit_hash": "0" * 64},                "kit_hash changed"),
])
def test_stale_record_sweeps_again(project_root, capsys, change, reason):
    project.sealed(project_root, "dfxtp_1", **change)
    stub_sweep(project_root, "dfxtp_1")
    assert f"dfxtp_1 stale ({reason})" in capsys.readouterr().out
    assert store.read(store.data_path(project_root, "extracted", "nominal", DFXTP_1)) \
        ["record"]["options"] == {"constraints": True}


def test_edited_file_sweeps_again(project_root, capsys):
    path = project.sealed(project_root, "dfxtp_1", content={"counts": {"loads": 1, "runs": 7}})
    path.write_text(path.read_text().replace('"runs": 7', '"runs": 8'))
    stub_sweep(project_root, "dfxtp_1")
    assert "dfxtp_1 stale (content does not match its checksum" in capsys.readouterr().out


def test_file_without_histories_sweeps_again(project_root, capsys):
    checks = [{"pin": "RESET_B", "timing_type": "removal_falling",
               "rise_constraint": {"values": [[0.43]]}}]
    project.sealed(project_root, "dfrtn_1", content={"checks": checks})
    stub_sweep(project_root, "dfrtn_1")
    assert "dfrtn_1 stale (RESET_B removal_falling rise_constraint has no history" in \
        capsys.readouterr().out


def test_sweep_without_checks_keeps_a_file_with_them(project_root, capsys):
    first = stub_sweep(project_root, "dfxtp_1")
    capsys.readouterr()
    assert stub_sweep(project_root, "dfxtp_1", checks=False) is None
    assert "kept dfxtp_1, inv_1, the fanout chains" in capsys.readouterr().out
    content = store.read(store.data_path(project_root, "extracted", "nominal", DFXTP_1))
    assert content["record"]["run"] == first
    assert content["record"]["options"] == {"constraints": True}


def test_sweep_with_checks_sweeps_a_file_without_them(project_root):
    first = stub_sweep(project_root, "dfxtp_1", checks=False)
    second = stub_sweep(project_root, "dfxtp_1")
    assert run_of(project_root, DFXTP_1) == second != first
    # the control has no checks, so the option leaves it current
    assert run_of(project_root, INV_1) == first


def test_changed_control_netlist_sweeps_clocked_cells_again(project_root, capsys):
    first = stub_sweep(project_root, "dfxtp_1")
    project.netlist(project_root, INV_1, text=f".subckt {INV_1} A Y\n* re-extracted\n.ends\n")
    second = stub_sweep(project_root, "dfxtp_1")
    said = capsys.readouterr().out
    assert "dfxtp_1 stale (s_ref changed)" in said
    assert "the fanout chains stale (netlist_hash changed)" in said
    assert run_of(project_root, DFXTP_1) == run_of(project_root, INV_1) == second != first


def test_changed_fanout_deck_sweeps_clocked_cells_again(project_root, monkeypatch, capsys):
    first = stub_sweep(project_root, "dfxtp_1")
    decks = project_root / "decks"
    shutil.copytree(store.DECKS, decks)
    (decks / "fanout.sp").write_text((decks / "fanout.sp").read_text() + "* edited\n")
    monkeypatch.setattr(store, "DECKS", decks)
    second = stub_sweep(project_root, "dfxtp_1")
    said = capsys.readouterr().out
    assert "dfxtp_1 stale (s_ref changed)" in said
    assert "the fanout chains stale (decks changed)" in said
    # the control's own deck is unchanged, and it has no s_ref
    assert run_of(project_root, DFXTP_1) == second != first
    assert run_of(project_root, INV_1) == first


def test_force_sweeps_all(project_root):
    first = stub_sweep(project_root, "dfxtp_1")
    second = stub_sweep(project_root, "dfxtp_1", force=True)
    assert run_of(project_root, DFXTP_1) == run_of(project_root, INV_1) == second != first
    tau = store.read(store.tau_path(project_root, "extracted", "nominal"))
    assert tau["record"]["run"] == second


def test_chains_alone_keep_every_cell_file(project_root):
    first = stub_sweep(project_root, "dfxtp_1")
    second = stub_sweep(project_root, "dfxtp_1", chains_only=True, force=True)
    assert run_of(project_root, DFXTP_1) == run_of(project_root, INV_1) == first
    tau = store.read(store.tau_path(project_root, "extracted", "nominal"))
    assert tau["record"]["run"] == second and tau["fanouts"] == list(sweep.FANOUTS)


# ==============================================================================
# Interrupts
# ==============================================================================
BLOCKING_SWEEP = """
import sys
sys.path.insert(0, {tests!r})
import test_sweep
from cornereffort import sweep
try:
    sweep.sweep("dfxtp_1,dfxtp_4,dlxtn_1,dlclkp_4", "nominal", jobs=2, root={root!r},
                cell_task=test_sweep.stub_blocking_cell, tau_task=test_sweep.stub_tau)
except sweep.SweepInterrupted as stop:
    sys.exit(128 + stop.signum)
"""


def alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    return True


@pytest.mark.parametrize("signum, group", [
    (signal.SIGINT,  False),
    (signal.SIGTERM, False),
    (signal.SIGINT,  True),
])
def test_interrupt_keeps_written_cells(project_root, signum, group):
    for cell in ("dlxtn_1", "dlclkp_4"):
        project.netlist(project_root, cells.lookup(cell).name)
    script = BLOCKING_SWEEP.format(tests=str(ROOT / "tests"), root=str(project_root))
    # a session of its own, so that a failed test can stop the whole group
    child = subprocess.Popen([sys.executable, "-c", script], stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True, cwd=ROOT,
                             start_new_session=True)
    quick = store.data_path(project_root, "extracted", "nominal", DFXTP_1)
    for _ in range(600):
        if len(list(project_root.glob("started-*"))) == 2 and quick.is_file():
            break
        time.sleep(0.1)
    else:
        os.killpg(child.pid, signal.SIGKILL)
        pytest.fail(f"the stub sweep never reached two blocked cells: {child.communicate()}")

    # a terminal's Ctrl-C reaches the whole process group
    if group:
        os.killpg(child.pid, signum)
    else:
        child.send_signal(signum)
    try:
        out, err = child.communicate(timeout=120)
    finally:
        if child.poll() is None:
            os.killpg(child.pid, signal.SIGKILL)
    assert child.returncode == 128 + signum
    assert "Traceback" not in err

    last = out.strip().splitlines()[-1]
    name = signal.Signals(signum).name
    assert f"stopped by {name}: written the fanout chains, dfxtp_1; " \
           f"not swept dfxtp_4, dlxtn_1, dlclkp_4, inv_1" in last

    # completed files kept, blocked workers gone, the queued cells never started
    store.current(quick, store.read(quick))
    for cell in ("dfxtp_4", "dlxtn_1", "dlclkp_4", "inv_1"):
        assert not store.data_path(project_root, "extracted", "nominal",
                                   cells.lookup(cell).name).exists()
    pids = [int(path.read_text()) for path in project_root.glob("started-*")]
    assert len(pids) == 2
    for _ in range(100):
        if not any(alive(pid) for pid in pids):
            break
        time.sleep(0.1)
    assert not any(alive(pid) for pid in pids)


def test_longest_cells_first():
    order = sorted(cells.CELLS.values(), key=lambda cell: -sweep.searches(cell))
    assert [cell.short for cell in order[:2]] == ["sdfxtp_2", "dfrtn_1"]
    assert order[-1].short == "inv_1"
    assert sweep.searches(cells.CELLS["dfxtp_1"], checks=False) == 1


# ==============================================================================
# Grid
# ==============================================================================
def test_control_grid_gains_midpoints():
    slews, loads = [0.01, 0.04, 0.16], [0.001, 0.004]
    grid_slews, grid_loads, added = sweep.cell_grid(cells.lookup("inv_1"), slews, loads)
    assert grid_slews == pytest.approx([0.01, 0.02, 0.04, 0.08, 0.16])
    assert grid_loads == pytest.approx([0.001, 0.002, 0.004])
    assert added == {"index_1": pytest.approx([0.02, 0.08]), "index_2": pytest.approx([0.002])}


def test_cell_grid_is_the_kits():
    slews, loads = [0.01, 0.04, 0.16], [0.001, 0.004]
    assert sweep.cell_grid(cells.lookup("dfxtp_1"), slews, loads) == \
        (slews, loads, {"index_1": [], "index_2": []})


# ==============================================================================
# Grid tables
# ==============================================================================
class ClearBench:
    """The dfrtn_1 clear, its delay's worst state and its transition's worst apart."""

    def __init__(self):
        self.cell = cells.lookup("dfrtn_1")
        self.corner = type("Corner", (), {"name": "nominal"})()

    def slowest(self, arc, point):
        from cornereffort import bench
        states = [{"fall": (0.834 + point.load, 0.159)}, {"fall": (0.840 + point.load, 0.145)}]
        return bench.slowest(states, arc.edges)


def test_grid_tables_record_each_tables_state():
    clear = cells.lookup("dfrtn_1").arcs[1]
    found = sweep.grid_tables(ClearBench(), clear, [1.452], [0.0, 0.025], "clear")
    assert found["cell_fall"] == [[pytest.approx(0.840), pytest.approx(0.865)]]
    assert found["fall_transition"] == [[0.159, 0.159]]
    assert found["side_state_cell_fall"] == [[1, 1]]
    assert found["side_state_fall_transition"] == [[0, 0]]
    assert "cell_rise" not in found


class StateBench:
    """Charge (pF) of dlclkp_4's CLK by GATE level: one state larger in each edge
    and slew, the other in the rest."""
    cell = cells.lookup("dlclkp_4")

    def __init__(self, values):
        self.values = values
        self.asked = []

    def capacitance(self, pin, slew, state):
        self.asked.append((pin, slew, dict(state)))
        rise, fall = self.values[state["GATE"]]
        k = [0.01, 0.12, 1.5].index(slew)
        return rise[k], fall[k]


LOW_GATE  = ([1.0, 5.0, 2.0], [4.0, 1.0, 3.0])
HIGH_GATE = ([2.0, 4.0, 1.0], [3.0, 2.0, 6.0])


@pytest.mark.parametrize("values, largest", [
    ({0: LOW_GATE, 1: HIGH_GATE}, {"rise": [2.0, 5.0, 2.0], "fall": [4.0, 2.0, 6.0]}),
    ({0: HIGH_GATE, 1: LOW_GATE}, {"rise": [2.0, 5.0, 2.0], "fall": [4.0, 2.0, 6.0]}),
])
def test_capacitance_entry_takes_the_largest_state(values, largest):
    made = StateBench(values)
    entry = sweep.capacitance_entry(made, "CLK", [0.01, 0.12, 1.5])
    assert made.asked == [("CLK", slew, {"GATE": gate}) for gate in (0, 1)
                          for slew in (0.01, 0.12, 1.5)]
    assert entry["slews"] == [0.01, 0.12, 1.5]
    assert {edge: entry[edge] for edge in ("rise", "fall")} == largest
    assert entry["states"] == [{"levels": {"GATE": gate}, "rise": values[gate][0],
                                "fall": values[gate][1]} for gate in (0, 1)]
    # the written figure is the middle slew's largest, each edge apart
    written = store.pin_capacitance({"capacitance": {"CLK": entry}}, "CLK")
    assert (written.rise, written.fall) == (5.0, 2.0)

# ------------------------------------------------------------------------------
# test_sweep.py    sweep with stubbed jobs: a worker crash and old data files
# ------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

import pytest

from cornereffort import cells, store, sweep

ROOT = Path(__file__).resolve().parents[1]
DFXTP_1 = "sky130_fd_sc_hd__dfxtp_1"
DFXTP_4 = "sky130_fd_sc_hd__dfxtp_4"
INV_1 = "sky130_fd_sc_hd__inv_1"


# stubs run in the spawned workers, so they live at module level
def stub_tau(corner_name, mode, run):
    chain = json.loads((ROOT / "tests/cases/run_nominal/tau.json").read_text())
    chain["record"]["run"] = run
    return chain


def stub_cell(cell_short, corner_name, mode, run, checks=True):
    if cell_short == "dfxtp_4":
        raise RuntimeError("stubbed worker crash")
    return {"record": {"mode": mode, "corner": corner_name, "cell": cell_short, "run": run},
            "counts": {"loads": 1, "runs": 0}}


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "corners.toml", tmp_path)
    for cell in (DFXTP_1, DFXTP_4, INV_1):
        netlist = store.netlist_path(tmp_path, "extracted", cell)
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(f".subckt {cell} A\n.ends\n")
        store.write(store.data_path(tmp_path, "extracted", "nominal", cell), {"old": True})
    return tmp_path


def test_crash_names_cell_and_leaves_no_old_file(project):
    with pytest.raises(sweep.SweepError) as failure:
        sweep.sweep("dfxtp_1,dfxtp_4", "nominal", jobs=2, root=project,
                    cell_task=stub_cell, tau_task=stub_tau)
    assert "dfxtp_4" in str(failure.value)
    assert "stubbed worker crash" in str(failure.value)
    assert "dfxtp_1:" not in str(failure.value)

    # the crashed cell has no data file, the other cell's is new, the control was kept
    assert not store.data_path(project, "extracted", "nominal", DFXTP_4).exists()
    written = json.loads(store.data_path(project, "extracted", "nominal", DFXTP_1).read_text())
    assert written["record"]["cell"] == "dfxtp_1"
    control = json.loads(store.data_path(project, "extracted", "nominal", INV_1).read_text())
    assert control == {"old": True}
    assert store.tau_path(project, "extracted", "nominal").is_file()


def test_chains_alone_keep_every_cell_file(project):
    store.tau_path(project, "extracted", "nominal").write_text("{}")
    sweep.sweep("dfxtp_1", "nominal", jobs=2, root=project, cell_task=stub_cell,
                tau_task=stub_tau, chains_only=True)
    for cell in (DFXTP_1, DFXTP_4, INV_1):
        assert json.loads(store.data_path(project, "extracted", "nominal", cell).read_text()) \
            == {"old": True}
    tau = json.loads(store.tau_path(project, "extracted", "nominal").read_text())
    assert tau["fanouts"] == list(sweep.FANOUTS)


def test_missing_netlist_fails_before_any_run(project):
    store.netlist_path(project, "extracted", DFXTP_4).unlink()
    with pytest.raises(sweep.SweepError, match=f"{DFXTP_4}.spice: netlist not found"):
        sweep.sweep("dfxtp_4", "nominal", jobs=1, root=project,
                    cell_task=stub_cell, tau_task=stub_tau)
    assert store.data_path(project, "extracted", "nominal", DFXTP_4).exists()


def test_unknown_cell_and_corner_fail(project):
    with pytest.raises(ValueError, match="nokit_cell"):
        sweep.sweep("nokit_cell", "nominal", root=project)
    with pytest.raises(ValueError, match="warm"):
        sweep.sweep("dfxtp_1", "warm", root=project)


def test_longest_cells_first():
    from cornereffort import cells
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

# ------------------------------------------------------------------------------
# project.py    current data files in a scratch project, for tests
# ------------------------------------------------------------------------------
import json
import shutil
from pathlib import Path

from cornereffort import cells, corners, store, sweep

ROOT = Path(__file__).resolve().parents[1]
CHAINS = ROOT / "tests" / "cases" / "run_nominal" / "tau.json"
RUN = "20261221T000000Z-0a0b0c"


def scratch(root):
    """corners.toml and a folder tree like the project's, under root."""
    root = Path(root)
    shutil.copy(ROOT / "corners.toml", root / "corners.toml")
    return root


def extracted(root, cell_shorts):
    """A scratch project that reads the project's extracted netlists, each named
    cell's made by make netlists."""
    root = scratch(root)
    netlists = ROOT / "build" / "netlists" / "extracted"
    for cell_short in sorted(cell_shorts):
        path = netlists / f"{cells.lookup(cell_short).name}.spice"
        assert path.is_file(), f"{path} is missing: make netlists extracts it"
    (root / "build" / "netlists").mkdir(parents=True)
    (root / "build" / "netlists" / "extracted").symlink_to(netlists)
    return root


def netlist(root, cell_name, mode="extracted", text=None):
    path = store.netlist_path(root, mode, cell_name)
    path.parent.mkdir(parents=True, exist_ok=True)
    if text is not None or not path.is_file():
        path.write_text(text or f".subckt {cell_name} A Y\n.ends\n")
    return path


def sealed(root, cell_short, content=None, corner="nominal", mode="extracted", checks=True,
           run=RUN, chains=False, **change):
    """Write a data file whose record matches the files now on disk, then seal it, with
    the corner's chains beside a clocked cell."""
    root = scratch(root) if not (Path(root) / "corners.toml").is_file() else Path(root)
    cell = cells.lookup(cell_short)
    found = corners.corner(corner, root / "corners.toml")
    source = netlist(root, cell.name, mode)
    netlist(root, cells.lookup(cells.CONTROL_CELL).name, mode)

    # a clocked cell's record names the chains that gave its s_ref
    if cell.clock and not store.tau_path(root, mode, found.name).is_file():
        recorded = json.loads(CHAINS.read_text())
        sealed(root, cells.CONTROL_CELL, content={**recorded, "record": None}, corner=corner,
               mode=mode, run=run, chains=True)
    record = {**sweep.record(root, mode, found, cell.name, source, run, checks, chains),
              **change}
    content = {"cell": cell.name, **(content or {}), "record": record}
    path = store.tau_path(root, mode, found.name) if chains else \
        store.data_path(root, mode, found.name, cell.name)
    store.write(path, content)
    return path

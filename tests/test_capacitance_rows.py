# ------------------------------------------------------------------------------
# test_capacitance_rows.py    pin capacitance once written light, on the extracted netlists
# ------------------------------------------------------------------------------
# Each row runs the project's bench for one pin in one state of the other inputs,
# at the middle of the sweep's three slews, on the netlist that make netlists
# extracts, and compares the charge with a written value within the
# specification's 0.1 fF. The rows of a value written before stay, and must
# fail; the sample library's written value must pass.
import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

import project
from cornereffort import cells, kit, verify

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "lib" / "samples"

CHILD = """
import json, sys
from pathlib import Path
from cornereffort import cells, corners, kit, store, sweep
from cornereffort.bench import Bench, kit_grid
from cornereffort.engine import Engine
root, cell_name, corner_name, rows = Path(sys.argv[1]), sys.argv[2], sys.argv[3], \\
    json.loads(sys.argv[4])
cell = cells.lookup(cell_name)
corner = corners.corner(corner_name, root / "corners.toml")
netlist = store.netlist_path(root, "extracted", cell.name)
folder = store.run_dir(root, "extracted", corner.name, "rows")
folder.mkdir(parents=True, exist_ok=True)
bench = Bench(Engine(folder / "ngspice.log"), cell, corner, "extracted", netlist,
              kit.subckt_ports(netlist, cell.name), corners.models_path(root / "corners.toml"))
# the sweep's calibration and slews: the first arc's grid
arc = cell.arcs[0]
slews, loads, _ = sweep.cell_grid(cell, *kit_grid(corner, cell, arc))
bench.calibrate(arc, slews, loads)
slew = slews[len(slews) // 2]
found = [[value * 1e3 for value in bench.capacitance(row["pin"], slew, row["state"])]
         for row in rows]
print(json.dumps({"slew": slew, "found": found}))
"""

WRITTEN = "written"
FF_PER_UNIT = {"pf": 1e3, "ff": 1.0}

# cell, corner, pin, state of the other inputs, written rise and fall (fF) or WRITTEN,
# passes
ROWS = (
    # scan shift: SCE high selects SCD
    ("sdfxtp_2", "nominal", "SCD", (("CLK", 0), ("D", 0), ("SCE", 1)), (1.696, 1.683), False),
    ("sdfxtp_2", "nominal", "SCD", (("CLK", 0), ("D", 0), ("SCE", 1)), WRITTEN, True),
    # the multiplexer node moves with SCE when D and SCD differ
    ("sdfxtp_2", "nominal", "SCE", (("CLK", 0), ("D", 0), ("SCD", 1)), (3.736, 3.775), False),
    ("sdfxtp_2", "nominal", "SCE", (("CLK", 0), ("D", 0), ("SCD", 1)), WRITTEN, True),
    # the clock passing: GATE high
    ("dlclkp_4", "nominal", "CLK", (("GATE", 1),), (5.090, 5.069), False),
    ("dlclkp_4", "nominal", "CLK", (("GATE", 1),), WRITTEN, True),
    ("sdfxtp_2", "low_vdd", "SCD", (("CLK", 0), ("D", 0), ("SCE", 1)), (1.471, 1.456), False),
    ("sdfxtp_2", "low_vdd", "SCD", (("CLK", 0), ("D", 0), ("SCE", 1)), WRITTEN, True),
    ("sdfxtp_2", "low_vdd", "SCE", (("CLK", 0), ("D", 0), ("SCD", 1)), (3.374, 3.398), False),
    ("sdfxtp_2", "low_vdd", "SCE", (("CLK", 0), ("D", 0), ("SCD", 1)), WRITTEN, True),
    ("dlclkp_4", "low_vdd", "CLK", (("GATE", 1),), (4.526, 4.505), False),
    ("dlclkp_4", "low_vdd", "CLK", (("GATE", 1),), WRITTEN, True),
)


def pin_attribute(path, cell_name, pin, name):
    """A number attribute of one pin group of a Liberty file, in the file's unit."""
    group = kit._cell(str(path), cell_name)
    assert group is not None, f"{path}: no cell {cell_name}"
    pins = [child for child in group.children if child.name == "pin"
            and child.value.strip('"') == pin]
    assert len(pins) == 1, f"{path}: {cell_name} has {len(pins)} pin groups {pin}"
    values = [child.value for child in pins[0].children if child.name == name]
    assert len(values) == 1, f"{path}: {cell_name} pin {pin} has {len(values)} {name}"
    return float(values[0])


def written(cell_short, corner, pin):
    """The sample library's rise and fall capacitance (fF) of a pin."""
    path = SAMPLES / f"cornereffort_{corner}.lib"
    unit = re.search(r'capacitive_load_unit\s*\(\s*1(?:\.0*)?\s*,\s*"?(\w+)"?\s*\)', path.read_text())
    assert unit and unit[1].lower() in FF_PER_UNIT, f"{path}: capacitive_load_unit not read"
    name = cells.lookup(cell_short).name
    return tuple(pin_attribute(path, name, pin, f"{edge}_capacitance")
                 * FF_PER_UNIT[unit[1].lower()] for edge in ("rise", "fall"))


@pytest.fixture(scope="module")
def found(tmp_path_factory):
    """{row: (rise, fall) fF measured}, one child process a cell and corner, run
    side by side."""
    root = project.extracted(tmp_path_factory.mktemp("rows"), {row[0] for row in ROWS})
    children = {}
    for cell_short, corner in sorted({row[:2] for row in ROWS}):
        rows = [row for row in ROWS if row[:2] == (cell_short, corner)]
        asked = [{"pin": pin, "state": dict(state)} for _, _, pin, state, _, _ in rows]
        children[(cell_short, corner)] = (rows, subprocess.Popen(
            [sys.executable, "-c", CHILD, str(root), cell_short, corner, json.dumps(asked)],
            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=ROOT))
    measured = {}
    for rows, child in children.values():
        stdout, stderr = child.communicate()
        assert child.returncode == 0, stderr
        result = json.loads(stdout.splitlines()[-1])
        measured.update(zip(rows, result["found"]))
    return measured


@pytest.mark.parametrize("row", ROWS, ids=[
    f"{row[0]}-{row[1]}-{row[2]}-" + "".join(f"{pin}{level}" for pin, level in row[3])
    + ("-written" if row[4] == WRITTEN else "-" + "-".join(map(str, row[4]))) for row in ROWS])
def test_capacitance_row(found, row):
    cell_short, corner, pin, _, value, passes = row
    value = written(cell_short, corner, pin) if value == WRITTEN else value
    differences = [direct - figure for direct, figure in zip(found[row], value)]
    within = all(abs(difference) <= verify.CAPACITANCE_FF for difference in differences)
    assert within is passes, (row, found[row], differences)


def test_attribute_read_in_the_files_unit():
    # the nominal sample's dfxtp_1 CLK, about 2 fF written in pF
    rise, fall = written("dfxtp_1", "nominal", "CLK")
    assert 1.5 < rise < 2.5 and 1.5 < fall < 2.5

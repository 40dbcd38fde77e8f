# ------------------------------------------------------------------------------
# test_mapping.py    Yosys dfflibmap of storage elements onto the written library
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from cornereffort import liberty
from cornereffort.cells import CELLS, DEFAULT_CELLS
from test_liberty import fake_data, fake_header

ROOT   = Path(__file__).resolve().parents[1]
CASE   = Path(__file__).parent / "cases" / "map_cells.v"
SAMPLE = ROOT / "lib" / "samples" / "cornereffort_nominal.lib"


# every cell the project writes holds a state group
LIBRARY_STORAGE = {CELLS[short].name for short in DEFAULT_CELLS}

# output of map_cells.v -> the cells it may be mapped to
EXPECTED = {
    "q_pos":       {CELLS["dfxtp_1"].name, CELLS["dfxtp_4"].name},
    "q_neg_reset": {CELLS["dfrtn_1"].name},
    "q_latch":     {CELLS["dlxtn_1"].name},
}

# Yosys's internal flip-flops and latches, coarse ($dff, $adff, $dlatch, ...)
# and fine ($_DFF_P_, $_DFFSR_PNN_, $_DLATCH_N_, ...)
INTERNAL_STORAGE = re.compile(
    r"\$(?:_(?:SR|FF|DFF|DFFE|DFFSR|DFFSRE|ALDFF|ALDFFE|SDFF|SDFFE|SDFFCE|DLATCH|DLATCHSR)_\w*"
    r"|sr|ff|dff|dffe|dffsr|dffsre|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce"
    r"|dlatch|adlatch|dlatchsr|mem\w*)")

# the one warning each module of map_cells.v is meant to give
EXPECTED_WARNING = {
    "map_cells":  re.compile(r"Warning: Latch inferred for signal `\\map_cells\.\\q_latch' "),
    "async_load": re.compile(r"Warning: Async reset value `\\d_load' is not constant!"),
    "async_set":  re.compile(r"^$"),
}


# ==============================================================================
# Library from fake data
# ==============================================================================
def written_library(folder):
    paths = []
    for short in DEFAULT_CELLS:
        cell = CELLS[short]
        path = folder / "cells" / f"{cell.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.cell_library(fake_data(cell), fake_header(), cell, "nominal"))
        paths.append(path)
    return liberty.merge(paths, folder / "cornereffort_nominal.lib")


# ==============================================================================
# Yosys
# ==============================================================================
def yosys_path():
    path = shutil.which("yosys")
    if path is None:
        pytest.fail("yosys is not on PATH: the mapping checks cannot run")
    return path


def tail(text, lines=40):
    return "\n".join(text.splitlines()[-lines:])


def map_module(library, top, folder):
    """Map module top of map_cells.v with dfflibmap; its netlist as written by write_json."""
    netlist = folder / f"{top}.json"
    script  = folder / f"{top}.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {library}",
        f"read_verilog {CASE}",
        f"hierarchy -check -top {top}",
        "proc",
        "simplemap",
        "opt_clean",
        f"dfflibmap -liberty {library}",
        "opt_clean",
        "hierarchy -check",
        "stat",
        f"write_json {netlist}",
        "",
    ]))
    environment = dict(os.environ, TMPDIR="/tmp")
    try:
        result = subprocess.run([yosys_path(), "-s", str(script)], capture_output=True,
                                text=True, timeout=120, env=environment, cwd=folder)
    except subprocess.TimeoutExpired as error:
        pytest.fail(f"yosys did not finish within 120 s on {top}:\n"
                    f"{tail((error.stdout or b'').decode(errors='replace'))}")
    log = result.stdout + result.stderr
    if result.returncode != 0 or "ERROR" in log:
        pytest.fail(f"yosys failed (exit {result.returncode}) mapping {top} "
                    f"onto {library}:\n{tail(log)}")
    warnings = [line for line in log.splitlines()
                if line.startswith("Warning:") and not EXPECTED_WARNING[top].match(line)]
    assert not warnings, f"yosys warned mapping {top} onto {library}:\n" + "\n".join(warnings)

    modules = json.loads(netlist.read_text())["modules"]
    assert top in modules, f"{netlist}: no module {top} (holds {sorted(modules)})"
    return modules[top]


# ==============================================================================
# Check of the mapped netlist
# ==============================================================================
def drivers(module):
    """Output port -> (cell, type) of every cell whose output drives the port."""
    found = {}
    for port, entry in module["ports"].items():
        if entry["direction"] != "output":
            continue
        bits = set(entry["bits"])
        found[port] = [(name, cell["type"]) for name, cell in module["cells"].items()
                       if any(direction == "output" and bits & set(cell["connections"][pin])
                              for pin, direction in cell.get("port_directions", {}).items())]
    return found


def storage_problems(module, expected):
    """Every way the mapped module misses expected: output -> allowed cell types."""
    problems = []
    for name, cell in sorted(module["cells"].items()):
        kind = cell["type"]
        if INTERNAL_STORAGE.fullmatch(kind):
            problems.append(f"unmapped flip-flop or latch {name} ({kind})")
        elif kind not in LIBRARY_STORAGE:
            problems.append(f"cell {name} of type {kind} is not a storage cell of the library")

    driven = drivers(module)
    for port, allowed in expected.items():
        types = [kind for name, kind in driven.get(port, [])]
        if len(types) != 1 or types[0] not in allowed:
            problems.append(f"output {port} is driven by {types or 'no cell'}, "
                            f"expected one of {sorted(allowed)}")
    storage = [cell["type"] for cell in module["cells"].values()
               if cell["type"] in LIBRARY_STORAGE]
    if len(storage) != len(expected):
        problems.append(f"{len(storage)} storage cells of the library ({sorted(storage)}), "
                        f"expected {len(expected)}")
    return problems


def assert_maps(library, folder):
    module   = map_module(library, "map_cells", folder)
    problems = storage_problems(module, EXPECTED)
    mapped   = {port: [kind for name, kind in cells] for port, cells in drivers(module).items()}
    assert not problems, f"mapping onto {library} ({mapped}):\n" + "\n".join(problems)


# ==============================================================================
# Tests
# ==============================================================================
def test_written_library_maps_storage_elements(tmp_path):
    assert_maps(written_library(tmp_path), tmp_path)


def test_sample_library_maps_storage_elements(tmp_path):
    # the committed sample must hold every cell the project writes
    assert SAMPLE.exists(), f"{SAMPLE} is missing"
    text    = SAMPLE.read_text()
    missing = [name for name in sorted(LIBRARY_STORAGE) if f'cell ("{name}")' not in text]
    assert not missing, f"{SAMPLE} lacks cells {missing}; regenerate it"
    assert_maps(SAMPLE, tmp_path)


def test_check_reports_unmapped_flip_flop(tmp_path):
    module   = map_module(written_library(tmp_path), "async_load", tmp_path)
    problems = storage_problems(module, {"q": LIBRARY_STORAGE})
    assert any(re.fullmatch(r"unmapped flip-flop or latch \S+ \(\$_ALDFF_PP_\)", problem)
               for problem in problems), problems
    assert any(problem.startswith("output q is driven by ['$_ALDFF_PP_']")
               for problem in problems), problems


def test_check_reports_inverters_around_set_flip_flop(tmp_path):
    module   = map_module(written_library(tmp_path), "async_set", tmp_path)
    problems = storage_problems(module, {"q": LIBRARY_STORAGE})
    assert any(re.fullmatch(r"cell \S+ of type \$_NOT_ is not a storage cell of the library",
                            problem) for problem in problems), problems

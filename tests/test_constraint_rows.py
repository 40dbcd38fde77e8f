# ------------------------------------------------------------------------------
# test_constraint_rows.py    constraint entries once written wrong, on the extracted netlists
# ------------------------------------------------------------------------------
# Each row runs the project's bench at one offset of one table entry, with the
# corner's settings and watch, on the netlist that make netlists extracts. The
# rows of a value written before stay, and must fail in at least one side state;
# the sample's written value must pass in every side state from every history of
# the check.
import json
import subprocess
import sys
from pathlib import Path

import pytest

import project
from cornereffort import cells, kit

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = ROOT / "lib" / "samples"

CHILD = """
import json, sys
from cornereffort import constraints
root, cell, corner, rows = sys.argv[1], sys.argv[2], sys.argv[3], json.loads(sys.argv[4])
labels = sorted({row["check"] for row in rows})
_, found_corner, checks, found = constraints.study_bench(cell, corner, labels, root=root)
by_label = {check.label: check for check in checks}
outcomes = []
for row in rows:
    check = by_label[row["check"]]
    found.degrade = constraints.degrade_of(found_corner, found.cell, check)
    results = found.outcomes(check, row["edge"], row["slews"], [row["offset"] * 1e-12],
                             row["history"])
    outcomes.append([passes for _, _, passes, _, _ in results])
print(json.dumps({"watch": found.watch, "outcomes": outcomes}))
"""

WRITTEN = "written"

# cell, corner, check, edge, slews (ns), history, offset (ps) or WRITTEN, passes
ROWS = (
    # GCLK rose 2.4 ns after CLK, past the settle window alone
    ("dlclkp_4", "low_vdd", "GATE hold_rising CLK", "rise", (0.01, 0.01), "dc", -236.0, False),
    ("dlclkp_4", "low_vdd", "GATE hold_rising CLK", "rise", (0.01, 0.01), "dc", WRITTEN, True),
    ("dlclkp_4", "low_vdd", "GATE hold_rising CLK", "rise", (0.01, 0.01), "clocked", WRITTEN,
     True),
    # Q rose 13 ns after GATE_N closed, past the settle window alone
    ("dlxtn_1", "low_vdd", "D hold_rising GATE_N", "rise", (0.01, 0.01), "dc", -1176.1, False),
    ("dlxtn_1", "low_vdd", "D hold_rising GATE_N", "rise", (0.01, 0.01), "dc", WRITTEN, True),
    ("dlxtn_1", "low_vdd", "D hold_rising GATE_N", "rise", (0.01, 0.01), "clocked", WRITTEN,
     True),
    # with D high and SCD low, Q fell 36% past its relaxed delay once SCD had been
    # high while SCE cut it off
    ("sdfxtp_2", "low_vdd", "SCE setup_rising CLK", "rise", (5, 0.01), "toggled", 210.7, False),
    ("sdfxtp_2", "low_vdd", "SCE setup_rising CLK", "rise", (5, 0.01), "clocked", WRITTEN, True),
    ("sdfxtp_2", "low_vdd", "SCE setup_rising CLK", "rise", (5, 0.01), "toggled", WRITTEN, True),
    ("sdfxtp_2", "low_vdd", "SCE setup_rising CLK", "rise", (0.01, 0.01), "toggled", WRITTEN,
     True),
)


def written(cell_short, corner, label, edge, slews):
    """The sample library's value (ps) at the entry."""
    cell = cells.lookup(cell_short)
    check = next(check for check in cell.checks if check.label == label)
    table = kit.read_table(SAMPLES / f"cornereffort_{corner}.lib", cell.name, check.pin,
                           check.related_pin, f"{edge}_constraint", check.timing_type)
    return table.values[table.index_1.index(slews[0])][table.index_2.index(slews[1])] * 1e3


@pytest.fixture(scope="module")
def outcomes(tmp_path_factory):
    """{row: [passes of each side state]}, one child process a cell and corner."""
    root = project.extracted(tmp_path_factory.mktemp("rows"), {row[0] for row in ROWS})
    found = {}
    for cell_short, corner in sorted({row[:2] for row in ROWS}):
        rows = [row for row in ROWS if row[:2] == (cell_short, corner)]
        asked = [{"check": check, "edge": edge, "slews": list(slews), "history": history,
                  "offset": written(cell_short, corner, check, edge, slews)
                  if offset == WRITTEN else offset}
                 for _, _, check, edge, slews, history, offset, _ in rows]
        done = subprocess.run([sys.executable, "-c", CHILD, str(root), cell_short, corner,
                               json.dumps(asked)], capture_output=True, text=True, cwd=ROOT)
        assert done.returncode == 0, done.stderr
        result = json.loads(done.stdout.splitlines()[-1])
        assert result["watch"] > 0
        found.update(zip(rows, result["outcomes"]))
    return found


@pytest.mark.parametrize("row", ROWS, ids=[f"{row[0]}-{row[1]}-{row[3]}-"
                                           f"{','.join(map(str, row[4]))}-{row[5]}-{row[6]}"
                                           for row in ROWS])
def test_constraint_row(outcomes, row):
    passes = row[-1]
    assert outcomes[row], row
    assert all(outcomes[row]) is passes, (row, outcomes[row])

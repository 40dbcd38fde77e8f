# ------------------------------------------------------------------------------
# second_generate.py    plain cell tables for the second-simulation tests
# ------------------------------------------------------------------------------
# Run from the project root to rewrite second_inv_1.lib, second_dlxtn_1.lib,
# second_dlclkp_4.lib, second_dfrtn_1.lib and second_dfrtn_1_clk_n_low.lib:
#     .venv/bin/python tests/cases/second_generate.py
# Each table comes from the project's own bench (bench.py, libngspice) on the
# kit's plain netlist at nominal, never from second.py, which the tests judge.
import os
import subprocess
import sys
from pathlib import Path

from cornereffort import cells, corners, kit
from cornereffort.bench import Bench, Point, slowest
from cornereffort.engine import Engine

CORNER = "nominal"
SLEWS = (0.02, 0.032, 0.05)         # ns
LOADS = (0.004, 0.0065, 0.0105)     # pF
FOLDER = Path(__file__).parent
TEMPLATE = "del_1_3_3"

# Liberty text of each cell's state group and pins, and its arcs by label
CELLS = {
    "inv_1": {
        "groups": [],
        "pins": {"A": ["direction : \"input\";"],
                 "Y": ["direction : \"output\";", "function : \"!A\";"]},
        "arcs": {"A:Y": "negative_unate"},
    },
    "dlxtn_1": {
        "groups": ['latch ("IQ","IQ_N") {', '    data_in : "D";', '    enable : "!GATE_N";', '}'],
        "pins": {"D": ["direction : \"input\";"], "GATE_N": ["direction : \"input\";"],
                 "Q": ["direction : \"output\";", "function : \"IQ\";"]},
        "arcs": {"GATE_N:Q": "non_unate", "D:Q": "positive_unate"},
    },
    "dlclkp_4": {
        "groups": ['statetable ("CLK GATE","M0") {',
                   '    table : "L L : - : L,L H : - : H,H - : - : N";', '}'],
        "pins": {"CLK": ["direction : \"input\";"], "GATE": ["direction : \"input\";"],
                 "GCLK": ["direction : \"output\";", "state_function : \"(CLK*M0)\";"]},
        "arcs": {"CLK:GCLK": "positive_unate"},
    },
    "dfrtn_1": {
        "groups": ['ff ("IQ","IQ_N") {', '    clear : "!RESET_B";', '    clocked_on : "!CLK_N";',
                   '    next_state : "D";', '}'],
        "pins": {"CLK_N": ["direction : \"input\";"], "D": ["direction : \"input\";"],
                 "RESET_B": ["direction : \"input\";"],
                 "Q": ["direction : \"output\";", "function : \"IQ\";"]},
        "arcs": {"RESET_B:Q": "positive_unate"},
    },
}
# A wrong side level for the tests: the clear taken with CLK_N low only, where the
# sweep takes the slowest of every CLK_N and D level.
CELLS["dfrtn_1_clk_n_low"] = {**CELLS["dfrtn_1"], "cell": "dfrtn_1", "states": {"CLK_N": 0}}


def row_text(values):
    return ", ".join(f"{value:.10g}" for value in values)


def table_lines(name, grid):
    rows = ', \\\n                        '.join(f'"{row_text(row)}"' for row in grid)
    return [f'                {name} ("{TEMPLATE}") {{',
            f'                    index_1("{row_text(SLEWS)}");',
            f'                    index_2("{row_text(LOADS)}");',
            f'                    values({rows});',
            '                }']


def tables(bench, arc, only):
    """Each table of the arc over the grid: the slowest side state, as the sweep takes it,
    of the states that hold the levels in only."""
    bench.calibrate(arc, list(SLEWS), list(LOADS))
    grids = {f"{kind}_{edge}" if kind == "cell" else f"{edge}_{kind}":
             [[None] * len(LOADS) for _ in SLEWS]
             for edge in arc.edges for kind in ("cell", "transition")}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            states = arc.side_states
            results = bench.side_edges(arc, Point(slew, load))
            chosen = [result for state, result in zip(states, results)
                      if all(state.get(pin) == level for pin, level in only.items())]
            result = slowest(chosen, arc.edges)[0]
            for edge in arc.edges:
                grids[f"cell_{edge}"][i][j], grids[f"{edge}_transition"][i][j] = result[edge]
    return grids


def write(short, spec, header, engine, corner, netlist):
    cell = cells.lookup(spec.get("cell", short))
    bench = Bench(engine, cell, corner, "plain", netlist, kit.subckt_ports(netlist, cell.name),
                  corners.models_path())
    target = FOLDER / f"second_{short}.lib"
    statements = [text for text in header.statements
                  if not text.startswith("lu_table_template")]
    lines = [f"/* {target.name}: written by `.venv/bin/python tests/cases/second_generate.py`",
             f"   from the project's own ngspice runs of the plain {cell.name} at {CORNER}."]
    if "states" in spec:
        held = ", ".join(f"{pin}={level}" for pin, level in spec["states"].items())
        lines.append(f"   Only the side states with {held}: a wrong side level for the tests.")
    lines += [f"   Do not edit. */",
             f'library ("second_{CORNER}") {{']
    lines += ["    " + " ".join(text.split()) if "{" not in text else
              "    " + text.strip() for text in statements]
    lines += [f'    lu_table_template ("{TEMPLATE}") {{',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "total_output_net_capacitance";',
              '        index_1("1, 2, 3");',
              '        index_2("1, 2, 3");',
              '    }',
              f'    cell ("{cell.name}") {{']
    lines += ["        " + line for line in spec["groups"]]
    for pin, attributes in spec["pins"].items():
        lines.append(f'        pin ("{pin}") {{')
        lines += ["            " + line for line in attributes]
        for arc in cell.arcs:
            if arc.pin != pin or arc.label not in spec["arcs"]:
                continue
            lines += ['            timing () {',
                      f'                related_pin : "{arc.related_pin}";',
                      f'                timing_type : "{arc.timing_type}";',
                      f'                timing_sense : "{spec["arcs"][arc.label]}";']
            for name, grid in tables(bench, arc, spec.get("states", {})).items():
                lines += table_lines(name, grid)
            lines.append('            }')
        lines.append('        }')
    lines += ['    }', '}']
    target.write_text("\n".join(lines) + "\n")
    print(f"wrote {target}")


def main():
    # every circuit loads into a fresh libngspice, so each cell runs in a process of its own
    if len(sys.argv) == 1:
        for short in CELLS:
            subprocess.run([sys.executable, __file__, short], check=True)
        return 0
    short = sys.argv[1]
    corner = corners.corner(CORNER)
    netlist = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
               / "spice" / "sky130_fd_sc_hd.spice")
    folder = Path("build/run/second_generate") / short
    folder.mkdir(parents=True, exist_ok=True)
    engine = Engine(folder / "ngspice.log")
    write(short, CELLS[short], kit.read_header(corner.header.file), engine, corner, netlist)
    print(f"{short}: {engine.runs} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

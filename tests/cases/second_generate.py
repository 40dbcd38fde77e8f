# ------------------------------------------------------------------------------
# second_generate.py    plain inv_1 tables for the second-simulation test
# ------------------------------------------------------------------------------
# Run from the project root to rewrite second_inv_1.lib:
#     .venv/bin/python tests/cases/second_generate.py
import os
import sys
from pathlib import Path

from cornereffort import cells, corners, kit
from cornereffort.bench import Bench, Point
from cornereffort.engine import Engine

CELL = "inv_1"
CORNER = "nominal"
SLEWS = (0.02, 0.032, 0.05)         # ns
LOADS = (0.004, 0.0065, 0.0105)     # pF
TARGET = Path(__file__).parent / "second_inv_1.lib"
TEMPLATE = "del_1_3_3"


def row_text(values):
    return ", ".join(f"{value:.10g}" for value in values)


def table_lines(name, grid):
    rows = ', \\\n                        '.join(f'"{row_text(row)}"' for row in grid)
    return [f'                {name} ("{TEMPLATE}") {{',
            f'                    index_1("{row_text(SLEWS)}");',
            f'                    index_2("{row_text(LOADS)}");',
            f'                    values({rows});',
            '                }']


def main():
    cell = cells.lookup(CELL)
    corner = corners.corner(CORNER)
    netlist = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
               / "spice" / "sky130_fd_sc_hd.spice")
    folder = Path("build/run/second_generate")
    folder.mkdir(parents=True, exist_ok=True)

    # the project's own bench, one circuit for the grid
    engine = Engine(folder / "ngspice.log")
    bench = Bench(engine, cell, corner, "plain", netlist, kit.subckt_ports(netlist, cell.name),
                  corners.models_path())
    arc = cell.arcs[0]
    bench.calibrate(arc, list(SLEWS), list(LOADS))
    grids = {name: [[None] * len(LOADS) for _ in SLEWS] for name in
             ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    for i, slew in enumerate(SLEWS):
        for j, load in enumerate(LOADS):
            result = bench.edges(arc, Point(slew, load))
            for edge in ("rise", "fall"):
                grids[f"cell_{edge}"][i][j], grids[f"{edge}_transition"][i][j] = result[edge]

    # header facts of the kit, tables of the run
    header = kit.read_header(corner.header.file)
    statements = [text for text in header.statements
                  if not text.startswith("lu_table_template")]
    lines = [f"/* second_inv_1.lib: written by `.venv/bin/python tests/cases/second_generate.py`",
             f"   from the project's own ngspice runs of the plain {cell.name} at {CORNER}.",
             f"   Do not edit. */",
             f'library ("second_{CORNER}") {{']
    lines += ["    " + " ".join(text.split()) if "{" not in text else
              "    " + text.strip() for text in statements]
    lines += [f'    lu_table_template ("{TEMPLATE}") {{',
              '        variable_1 : "input_net_transition";',
              '        variable_2 : "total_output_net_capacitance";',
              '        index_1("1, 2, 3");',
              '        index_2("1, 2, 3");',
              '    }',
              f'    cell ("{cell.name}") {{',
              '        pin ("A") {',
              '            direction : "input";',
              '        }',
              '        pin ("Y") {',
              '            direction : "output";',
              '            function : "!A";',
              '            timing () {',
              '                related_pin : "A";',
              '                timing_type : "combinational";',
              '                timing_sense : "negative_unate";']
    for name, grid in grids.items():
        lines += table_lines(name, grid)
    lines += ['            }', '        }', '    }', '}']
    TARGET.write_text("\n".join(lines) + "\n")
    print(f"wrote {TARGET} ({engine.runs} runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())

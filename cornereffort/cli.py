# ------------------------------------------------------------------------------
# cli.py    cornereffort commands
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

from . import cells as cell_table
from . import corners, effort, liberty, store

NOT_BUILT = {
    "specify": "Verilog specify blocks and SDF",
    "sheet": "the datasheet and its plots",
}


def _sweep(arguments):
    from .sweep import sweep
    sweep(arguments.cells, arguments.corner, arguments.netlist, arguments.jobs,
          checks=not arguments.no_checks, chains_only=arguments.chains)


def _fit(arguments):
    rows, models = [], []
    for corner_name in arguments.corner.split(","):
        corner = corners.corner(corner_name)
        folder = store.data_dir(".", arguments.netlist, corner.name)
        cells = cell_table.expand(arguments.cells)
        files = [store.data_path(".", arguments.netlist, corner.name, cell.name) for cell in cells
                 if cell.short != cell_table.CONTROL_CELL]
        found, model = effort.fit(files, folder / "tau.json", arguments.arc)
        rows.extend(found)
        models.append(model)
    effort.write_csv(rows, arguments.report)
    model_path = Path(arguments.report).with_suffix(".json")
    effort.write_json(models, model_path)
    print(f"wrote {arguments.report} ({len(rows)} rows) and {model_path}")


def _liberty(arguments):
    corner = corners.corner(arguments.corner)
    cells = cell_table.expand(arguments.cells)
    written = liberty.build(corner.name, arguments.netlist, "build/data", arguments.output,
                            corner.header, cells)
    for path in written:
        print(f"wrote {path}")


def _not_built(arguments):
    print(f"cornereffort {arguments.command}: not built yet "
          f"({NOT_BUILT[arguments.command]} come in a later release)", file=sys.stderr)
    return 2


# ==============================================================================
# Parser
# ==============================================================================
def parser():
    top = argparse.ArgumentParser(prog="cornereffort")
    commands = top.add_subparsers(dest="command", required=True)
    default_cells = ",".join(cell_table.DEFAULT_CELLS)

    sweep = commands.add_parser("sweep", help="characterise cells in ngspice")
    sweep.add_argument("--cells", default=default_cells)
    sweep.add_argument("--corner", default="nominal")
    sweep.add_argument("--netlist", default="extracted", choices=store.MODES)
    sweep.add_argument("--jobs", type=int, default=None)
    sweep.add_argument("--no-checks", action="store_true",
                       help="delays, slews and capacitance only; the library gets no constraints")
    sweep.add_argument("--chains", action="store_true",
                       help="the fanout chains alone (tau.json), no cell")
    sweep.set_defaults(handler=_sweep)

    fit = commands.add_parser("fit", help="fit the effort model")
    fit.add_argument("--arc", default=None, help="RELATED:OUTPUT, e.g. CLK:Q")
    fit.add_argument("--report", required=True)
    fit.add_argument("--cells", default=default_cells)
    fit.add_argument("--corner", default="nominal", help="one or more, comma separated")
    fit.add_argument("--netlist", default="extracted", choices=store.MODES)
    fit.set_defaults(handler=_fit)

    lib = commands.add_parser("liberty", help="write one library per cell and corner")
    lib.add_argument("--corner", default="nominal")
    lib.add_argument("--cells", default=default_cells)
    lib.add_argument("--netlist", default="extracted", choices=store.MODES)
    lib.add_argument("-o", "--output", default="build/lib")
    lib.set_defaults(handler=_liberty)

    for name, what in NOT_BUILT.items():
        command = commands.add_parser(name, help=f"{what} (not built yet)")
        command.add_argument("rest", nargs=argparse.REMAINDER)
        command.set_defaults(handler=_not_built)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.handler(arguments) or 0
    except (ValueError, RuntimeError, OSError) as error:
        print(f"cornereffort {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------------------
# cli.py    cornereffort commands
# ------------------------------------------------------------------------------
import argparse
import errno
import os
import sys
from pathlib import Path

from . import cells as cell_table
from . import corners, effort, liberty, store

NOT_BUILT = {
    "specify": "Verilog specify blocks and SDF",
    "sheet": "the datasheet and its plots",
}


def _sweep(arguments):
    from .sweep import SweepInterrupted, sweep
    try:
        sweep(arguments.cells, arguments.corner, arguments.netlist, arguments.jobs,
              checks=not arguments.no_checks, chains_only=arguments.chains,
              force=arguments.force)
    except SweepInterrupted as stop:
        # the sweep has named the cells written and not swept
        return 128 + stop.signum


def _fit(arguments):
    mode = arguments.netlist
    if arguments.arc is not None:
        effort.parse_arc(arguments.arc)

    # corners named, or every corner folder holding tau.json
    if arguments.corner:
        names = dict.fromkeys(name.strip() for name in arguments.corner.split(",")
                              if name.strip())
    else:
        chains = store.tau_path(".", mode, "*")
        names = sorted(path.parent.name for path in Path().glob(str(chains)))
        if not names:
            raise store.StoreError(f"{chains.parents[1]}: no corner has data "
                                   f"(run cornereffort sweep first)")
    storage = [cell for short, cell in cell_table.CELLS.items()
               if short != cell_table.CONTROL_CELL]
    named = None
    if arguments.cells:
        named = [cell for cell in cell_table.expand(arguments.cells)
                 if cell.short != cell_table.CONTROL_CELL]
        if not named:
            raise cell_table.CellError(f"--cells {arguments.cells} names no storage cell")
        # without --corner, the corners holding any named cell; each must hold them all
        if not arguments.corner:
            names = [name for name in names
                     if any(store.data_path(".", mode, name, cell.name).is_file()
                            for cell in named)]
            if not names:
                raise store.StoreError(f"{chains.parents[1]}: no corner has data of "
                                       f"{arguments.cells} (run cornereffort sweep first)")
    report = Path(arguments.report)
    _writable(report.parent)

    # each corner checked and fitted apart
    rows, models, fitted = [], [], []
    for corner_name in names:
        corner = corners.corner(corner_name)
        tau = store.tau_path(".", mode, corner.name)
        chosen = named or [cell for cell in storage
                           if store.data_path(".", mode, corner.name, cell.name).is_file()]
        if not chosen and tau.is_file():
            raise store.StoreError(f"{tau.parent}: holds tau.json but no cell data file "
                                   f"(run cornereffort sweep --corner {corner.name})")
        files = [store.data_path(".", mode, corner.name, cell.name) for cell in chosen]
        store.inputs([tau, *files], mode, corner.name)
        found, model = effort.fit(files, tau, arguments.arc)
        rows.extend(found)
        models.append(model)
        fitted.append(corner.name)

    print(f"fitted {', '.join(fitted)}")
    model_path = report.with_suffix(".json")
    with _replacing(report, model_path) as (csv_partial, json_partial):
        effort.write_csv(rows, csv_partial)
        effort.write_json(models, json_partial)
    print(f"wrote {report} ({len(rows)} rows) and {model_path}")


def _liberty(arguments):
    _writable(Path(arguments.output))
    corner = corners.corner(arguments.corner)
    cells = cell_table.expand(arguments.cells)
    written = liberty.build(corner.name, arguments.netlist, "build/data", arguments.output,
                            corner.header, cells, no_checks=arguments.no_checks)
    for path in written:
        print(f"wrote {path}")


def _writable(folder):
    """Refuse an output folder that cannot be written, before any work."""
    folder.mkdir(parents=True, exist_ok=True)
    if not os.access(folder, os.W_OK | os.X_OK):
        raise PermissionError(errno.EACCES, os.strerror(errno.EACCES), str(folder))


class _replacing:
    """Write beside the files and put them in place only when every write is complete."""

    def __init__(self, *paths):
        self.paths = [Path(path) for path in paths]
        self.partials = [path.with_name(path.name + ".partial") for path in self.paths]

    def __enter__(self):
        return self.partials

    def __exit__(self, kind, error, trace):
        if kind is None:
            for partial, path in zip(self.partials, self.paths):
                os.replace(partial, path)
        else:
            for partial in self.partials:
                partial.unlink(missing_ok=True)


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
    sweep.add_argument("--force", action="store_true",
                       help="sweep again cells whose data file is current")
    sweep.set_defaults(handler=_sweep)

    fit = commands.add_parser("fit", help="fit the effort model")
    fit.add_argument("--arc", default=None,
                     help="RELATED:OUTPUT or RELATED:OUTPUT when COND, e.g. CLK:Q when !SCE")
    fit.add_argument("--report", required=True)
    fit.add_argument("--cells", default=None,
                     help="comma separated, default every storage cell with data at the corner")
    fit.add_argument("--corner", default=None,
                     help="comma separated, default every corner with data")
    fit.add_argument("--netlist", default="extracted", choices=store.MODES)
    fit.set_defaults(handler=_fit)

    lib = commands.add_parser("liberty", help="write one library per cell and corner")
    lib.add_argument("--corner", default="nominal")
    lib.add_argument("--cells", default=default_cells)
    lib.add_argument("--netlist", default="extracted", choices=store.MODES)
    lib.add_argument("-o", "--output", default="build/lib")
    lib.add_argument("--no-checks", action="store_true",
                     help="no constraint groups, for data swept with --no-checks")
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
    except OSError as error:
        # the path and the reason, without Python's error number
        where = f"{error.filename}: " if error.filename else ""
        print(f"cornereffort {arguments.command}: {where}"
              f"{(error.strerror or str(error)).lower()}", file=sys.stderr)
        return 1
    except (ValueError, RuntimeError) as error:
        print(f"cornereffort {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

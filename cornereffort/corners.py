# ------------------------------------------------------------------------------
# corners.py    corner table and the kit header of each corner
# ------------------------------------------------------------------------------
import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

from cornereffort import kit
from cornereffort.kit import Header

TABLE = "corners.toml"


class CornerError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: str
    header: Header
    constraint_options: str | None = None     # simulator options of the constraint runs
    constraint_step: float | None = None      # their maximum time step (s)
    constraint_watch: float | None = None     # an unmoving output watched past the window (s)


# ==============================================================================
# Corner table
# ==============================================================================
def _string(table, key, where, path):
    value = table.get(key)
    if not isinstance(value, str) or not value:
        raise CornerError(f"{path}: {where}{key} is missing or not a string")
    return value


def _table(path):
    path = Path(path)
    try:
        with open(path, "rb") as table_file:
            table = tomllib.load(table_file)
    except OSError as error:
        raise CornerError(f"{path}: cannot read the corner table ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    # Refuse any other key, because supply, temperature and process come from the kit file.
    for key in table:
        if key not in ("kit", "library", "corner"):
            raise CornerError(f"{path}: unknown key {key}")
    entries = table.get("corner")
    if not isinstance(entries, dict) or not entries:
        raise CornerError(f"{path}: corner table is missing")
    for name, entry in entries.items():
        if not isinstance(entry, dict):
            raise CornerError(f"{path}: corner.{name} is not a table")
        for key in entry:
            if key not in ("liberty", "constraint_options", "constraint_step",
                           "constraint_watch"):
                raise CornerError(f"{path}: corner.{name} has unknown key {key} "
                                  f"(supply, temperature and process come from the kit file)")
        _string(entry, "liberty", f"corner.{name}.", path)
        if "constraint_options" in entry:
            _string(entry, "constraint_options", f"corner.{name}.", path)
        if "constraint_step" in entry:
            _number(entry["constraint_step"], f"corner.{name}.constraint_step", path,
                    STEP_RANGE, "ps")
        if "constraint_watch" in entry:
            _number(entry["constraint_watch"], f"corner.{name}.constraint_watch", path,
                    WATCH_RANGE, "ns")
    return path, table, entries


# a step in ps, as the tran line takes it; the storage cells' delay runs use 20 ps
STEP_RANGE = (0.1, 100.0)
# a watch in ns beyond the settle window; 0 judges the output within the window
WATCH_RANGE = (0.0, 10000.0)


def _number(value, where, path, limits, unit):
    low, high = limits
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise CornerError(f"{path}: {where} is not a number of {unit}")
    if not low <= value <= high:
        raise CornerError(f"{path}: {where} = {value} {unit} lies outside {low:g} to "
                          f"{high:g} {unit}")


def kit_directory(path=TABLE):
    path, table, _ = _table(path)
    return _directory(path, table)


def _directory(path, table):
    kit_name = _string(table, "kit", "", path)
    library = _string(table, "library", "", path)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CornerError(f"{path}: PDK_ROOT is not set, so kit {kit_name} cannot be found")
    if not (Path(root) / kit_name).is_dir():
        raise CornerError(f"{path}: kit {kit_name} is not under PDK_ROOT ({root})")
    directory = Path(root) / kit_name / "libs.ref" / library
    if not directory.is_dir():
        raise CornerError(f"{path}: library {library} is not in kit {kit_name} ({directory})")
    return directory


def models_path(path=TABLE):
    # libs.tech/combined loads several times faster than libs.tech/ngspice
    models = kit_directory(path).parents[1] / "libs.tech" / "combined" / "sky130.lib.spice"
    if not models.is_file():
        raise CornerError(f"{path}: device models not found ({models})")
    return models


def lef_path(path=TABLE):
    directory = kit_directory(path)
    return directory / "lef" / f"{directory.name}.lef"


# ==============================================================================
# Corners
# ==============================================================================
def _corner(name, path, table, entries):
    directory = _directory(path, table)
    liberty = entries[name]["liberty"]
    library = f"{directory.name}__{liberty}"
    file = directory / "lib" / f"{library}.lib"
    if not file.is_file():
        raise CornerError(f"{path}: corner {name}: kit Liberty file {file} not found")
    header = kit.read_header(file)
    if header.library != library:
        raise CornerError(f"{path}: corner {name}: {file} holds library {header.library}")
    step = entries[name].get("constraint_step")
    watch = entries[name].get("constraint_watch")
    return Corner(name=name, liberty=liberty, header=header,
                  constraint_options=entries[name].get("constraint_options"),
                  constraint_step=step * 1e-12 if step is not None else None,
                  constraint_watch=watch * 1e-9 if watch is not None else None)


def load(path=TABLE):
    path, table, entries = _table(path)
    return {name: _corner(name, path, table, entries) for name in entries}


def corner(name, path=TABLE):
    path, table, entries = _table(path)
    if name not in entries:
        known = ", ".join(entries)
        raise CornerError(f"{path}: unknown corner {name!r} (the table has {known})")
    return _corner(name, path, table, entries)

# ------------------------------------------------------------------------------
# store.py    data files and their records
# ------------------------------------------------------------------------------
import hashlib
import json
import math
import os
import secrets
import time
from pathlib import Path
from typing import NamedTuple

MODES = ("extracted", "plain")
RECORD_KEYS = ("mode", "corner", "cell", "kit_file", "kit_hash", "netlist", "netlist_hash",
               "decks", "modules", "options", "s_ref", "grid", "run", "checksum")
DECKS = Path(__file__).parent / "decks"


class StoreError(ValueError):
    pass


def run_id():
    stamp = time.strftime("%Y%m%dT%H%M%SZ", time.gmtime())
    return f"{stamp}-{secrets.token_hex(3)}"


def check_mode(mode):
    if mode not in MODES:
        raise StoreError(f"unknown netlist mode {mode!r} (known: {', '.join(MODES)})")
    return mode


# ==============================================================================
# Paths
# ==============================================================================
def netlist_path(root, mode, cell_name):
    return Path(root) / "build" / "netlists" / check_mode(mode) / f"{cell_name}.spice"


def data_dir(root, mode, corner):
    return Path(root) / "build" / "data" / check_mode(mode) / corner


def data_path(root, mode, corner, cell_name):
    return data_dir(root, mode, corner) / f"{cell_name}.json"


def tau_path(root, mode, corner):
    return data_dir(root, mode, corner) / "tau.json"


def run_dir(root, mode, corner, worker):
    return Path(root) / "build" / "run" / check_mode(mode) / corner / f"worker-{worker}"


# ==============================================================================
# Hashes
# ==============================================================================
def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_hashes(names):
    return {name: file_hash(DECKS / name) for name in names}


def checksum(content):
    # the content as JSON with sorted keys, less the checksum itself
    record = {key: value for key, value in content["record"].items() if key != "checksum"}
    canonical = json.dumps({**content, "record": record}, sort_keys=True,
                           separators=(",", ":"), allow_nan=True)
    return hashlib.sha256(canonical.encode()).hexdigest()


# ==============================================================================
# Reading and writing
# ==============================================================================
def write(path, content):
    """Seal a data file with its checksum and replace the old one only when complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if isinstance(content.get("record"), dict):
        content["record"]["checksum"] = checksum(content)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(content, indent=1) + "\n")
    os.replace(partial, path)


def read(path, mode=None, corner=None, cell=None, kit_file=None):
    """Read a data file and refuse one whose record, checksum or values are wrong."""
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"{path}: data file not found (run cornereffort sweep first)")
    try:
        content = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise StoreError(f"{path}: unreadable data file ({error})") from None
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not a data file ({error})") from None
    if not isinstance(content, dict):
        raise StoreError(f"{path}: not a data file (no JSON object)")
    record = content.get("record")
    if not isinstance(record, dict):
        raise StoreError(f"{path}: no record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise StoreError(f"{path}: record lacks {', '.join(missing)} "
                         f"(written by an older sweep; sweep it again)")
    if record["checksum"] != checksum(content):
        raise StoreError(f"{path}: content does not match its checksum "
                         f"(edited or damaged; sweep it again)")
    for key, wanted in (("mode", mode), ("corner", corner), ("cell", cell)):
        if wanted is not None and record[key] != wanted:
            raise StoreError(f"{path}: record {key} is {record[key]!r}, not {wanted!r}")
    if kit_file is not None and Path(record["kit_file"]).resolve() != Path(kit_file).resolve():
        raise StoreError(f"{path}: record kit_file is {record['kit_file']}, not {kit_file}")
    check_values(content, path)
    return content


# ==============================================================================
# Values
# ==============================================================================
def _numbers(table):
    if isinstance(table, list):
        for item in table:
            yield from _numbers(item)
    else:
        yield table


def _check_table(table, where, positive):
    for value in _numbers(table):
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value):
            raise StoreError(f"{where}: {value!r} is not a finite number")
        if positive and value <= 0:
            raise StoreError(f"{where}: {value!r} is not positive")


def check_values(content, path):
    """Delays finite, and transitions, capacitances and loads finite and positive."""
    # negative delays are real: the control inverter's fall at a slow input and no load
    for edge in ("rise", "fall"):
        if edge in content:
            _check_table(content[edge], f"{path}: fanout chain {edge}", True)
        if f"{edge}_transition" in content:
            _check_table(content[f"{edge}_transition"],
                         f"{path}: fanout chain {edge}_transition", True)
    for pin, entry in (content.get("capacitance") or {}).items():
        if not isinstance(entry, dict):
            continue
        states = entry.get("states") if isinstance(entry.get("states"), list) else []
        for where, part in [("", entry)] + [(f" state {position}", state)
                                            for position, state in enumerate(states)]:
            for key in ("rise", "fall"):
                if isinstance(part, dict) and key in part:
                    _check_table(part[key], f"{path}: capacitance of {pin}{where} {key}", True)
    for arc in content.get("arcs") or []:
        if not isinstance(arc, dict):
            raise StoreError(f"{path}: an arc is not an object")
        label = f"{arc.get('related_pin')}:{arc.get('pin')}"
        for tables, where in ((arc, label), (arc.get("unseen") or {}, f"{label} unseen")):
            for name, table in tables.items():
                if name.startswith("cell_"):
                    _check_table(table, f"{path}: {where} {name}", False)
                elif name.endswith("_transition") and not name.startswith("side_state"):
                    _check_table(table, f"{path}: {where} {name}", True)
        saturation = arc.get("saturation") or {}
        for edge in ("rise", "fall"):
            if isinstance(saturation.get(edge), dict):
                _check_table(saturation[edge].get("loads"),
                             f"{path}: {label} saturation {edge} loads", True)
                _check_table(saturation[edge].get("delays"),
                             f"{path}: {label} saturation {edge} delays", False)
    for check in content.get("checks") or []:
        for edge in ("rise", "fall"):
            table = check.get(f"{edge}_constraint") if isinstance(check, dict) else None
            if isinstance(table, dict):
                where = f"{path}: {check.get('pin')} {check.get('timing_type')} " \
                        f"{edge}_constraint"
                _check_table(table.get("values"), where, False)
                # every entry names the history it was searched from
                if "history" not in table:
                    raise StoreError(f"{where} has no history (swept before histories were "
                                     f"recorded)")


# ==============================================================================
# Inputs of a later stage
# ==============================================================================
def project_root(path):
    # ROOT/build/data/MODE/CORNER/FILE.json
    path = Path(path).resolve()
    if len(path.parents) < 5 or path.parents[2].name != "data" or path.parents[3].name != "build":
        raise StoreError(f"{path}: not under build/data/MODE/CORNER of a project")
    return path.parents[4]


def current(path, content):
    """Refuse a data file whose netlist or decks differ from the files on disk."""
    record = content["record"]
    netlist = Path(record["netlist"])
    if not netlist.is_absolute():
        netlist = project_root(path) / netlist
    if not netlist.is_file():
        raise StoreError(f"{path}: its netlist {record['netlist']} is gone")
    if file_hash(netlist) != record["netlist_hash"]:
        raise StoreError(f"{path}: its netlist {record['netlist']} has changed since the sweep")
    if not isinstance(record["decks"], dict) or not record["decks"]:
        raise StoreError(f"{path}: record decks hold no deck")
    for name, digest in record["decks"].items():
        deck = DECKS / name
        if not deck.is_file() or file_hash(deck) != digest:
            raise StoreError(f"{path}: deck {name} has changed since the sweep")
    kit_file = Path(record["kit_file"])
    if not kit_file.is_file() or file_hash(kit_file) != record["kit_hash"]:
        raise StoreError(f"{path}: kit file {record['kit_file']} has changed since the sweep")
    return content


def same_run(contents, paths):
    """Files read together must share mode, corner, kit file, options and decks."""
    first, first_path = contents[0]["record"], paths[0]
    decks = dict(first.get("decks") or {})
    constraints = None
    for content, path in zip(contents, paths):
        record = content["record"]
        for key in ("mode", "corner", "kit_file", "kit_hash"):
            if key in first and record.get(key) != first[key]:
                raise StoreError(f"{path}: record {key} is {record.get(key)!r}, "
                                 f"but {first_path} has {first[key]!r}")
        for name, digest in (record.get("decks") or {}).items():
            if decks.setdefault(name, digest) != digest:
                raise StoreError(f"{path}: deck {name} differs from that of {first_path}")
        # cells without checks record no constraints option
        wanted = (record.get("options") or {}).get("constraints")
        if wanted is not None:
            if constraints is None:
                constraints = (wanted, path)
            elif wanted != constraints[0]:
                said = {True: "with", False: "without"}
                raise StoreError(f"{path}: swept {said[wanted]} constraints, but "
                                 f"{constraints[1]} {said[constraints[0]]}")


def same_s_ref(path, record, tau_path, tau_record):
    """A clocked cell's saturation points must be those of the corner's fanout chains."""
    s_ref = record["s_ref"]
    chains = {"control_netlist_hash": tau_record.get("netlist_hash"),
              "fanout_deck_hash": (tau_record.get("decks") or {}).get("fanout.sp")}
    if not isinstance(s_ref, dict):
        raise StoreError(f"{path}: record s_ref is {s_ref!r}, not the chains' hashes")
    differ = [key for key, value in chains.items() if s_ref.get(key) != value]
    if differ:
        verb = "differs" if len(differ) == 1 else "differ"
        raise StoreError(f"{path}: saturation points simulated at the s_ref of other chains "
                         f"than {tau_path} ({', '.join(differ)} {verb}; sweep it again)")


def inputs(paths, mode=None, corner=None, kit_file=None):
    """Read the data files of one corner for a later stage, current and agreeing."""
    paths = [Path(path) for path in paths]
    contents = []
    for path in paths:
        # a data file is named after its cell; tau.json holds the control's chains
        cell = None if path.name == "tau.json" else path.stem
        contents.append(current(path, read(path, mode, corner, cell, kit_file)))
    if contents:
        same_run(contents, paths)

    # the chains of each clocked cell's corner, from the inputs or beside the cell
    chains = {path: content for path, content in zip(paths, contents) if path.name == "tau.json"}
    for path, content in zip(paths, contents):
        if content["record"]["s_ref"] is None:
            continue
        tau = path.with_name("tau.json")
        if tau not in chains:
            if not tau.is_file():
                raise StoreError(f"{path}: no {tau.name} beside it to give its s_ref "
                                 f"(run cornereffort sweep first)")
            chains[tau] = read(tau, mode, corner)
        same_s_ref(path, content["record"], tau, chains[tau]["record"])
    return contents


# ==============================================================================
# Pin capacitance
# ==============================================================================
class PinCapacitance(NamedTuple):
    slews: list
    rise: float
    fall: float

    @property
    def mean(self):
        return (self.rise + self.fall) / 2


def _three_numbers(vector):
    return isinstance(vector, list) and len(vector) == 3 and all(
        isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
        for v in vector)


def largest_of_states(states):
    """Rise and fall (pF) at each slew: the largest over the states, each edge apart."""
    return {edge: [max(state[edge][k] for state in states)
                   for k in range(len(states[0][edge]))] for edge in ("rise", "fall")}


def _check_states(entry, where):
    """Every state's levels and three numbers of each edge, and the entry's rise and
    fall the largest of them."""
    states = entry.get("states")
    if not isinstance(states, list) or not states:
        raise StoreError(f"{where}: no states of the other inputs")
    for position, state in enumerate(states):
        levels = state.get("levels") if isinstance(state, dict) else None
        if not isinstance(levels, dict) or not all(
                level in (0, 1) and not isinstance(level, bool) for level in levels.values()):
            raise StoreError(f"{where}: state {position} has no levels of 0 or 1")
        for key in ("rise", "fall"):
            if not _three_numbers(state.get(key)):
                raise StoreError(f"{where}: state {position} {key} must hold 3 numbers")
    if len({tuple(sorted(state["levels"].items())) for state in states}) != len(states):
        raise StoreError(f"{where}: a state is measured twice")
    for key, vector in largest_of_states(states).items():
        if entry[key] != vector:
            raise StoreError(f"{where}: {key} {entry[key]} is not the largest of its "
                             f"states, {vector}")


def pin_capacitance(data, pin):
    """Capacitance (pF) written for a pin: at the middle of three slews, the largest
    over the states of the other inputs, rise and fall apart."""
    where = f"capacitance of {pin}"
    entry = data.get("capacitance", {}).get(pin) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise StoreError(f"{where}: not in the data file")
    values = {}
    for key in ("slews", "rise", "fall"):
        vector = entry.get(key)
        if not _three_numbers(vector):
            raise StoreError(f"{where}: {key} must hold 3 numbers")
        values[key] = vector
    _check_states(entry, where)
    rise, fall = values["rise"][1], values["fall"][1]
    if rise <= 0 or fall <= 0:
        raise StoreError(f"{where}: {rise} and {fall} pF are not both positive")
    return PinCapacitance(values["slews"], rise, fall)

# ------------------------------------------------------------------------------
# store.py    data files and their records
# ------------------------------------------------------------------------------
import json
import math
import os
import secrets
import time
from pathlib import Path
from typing import NamedTuple

MODES = ("extracted", "plain")
RECORD_KEYS = ("mode", "corner", "kit_file", "netlist", "netlist_hash", "decks", "run", "cell")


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
# Reading and writing
# ==============================================================================
def write(path, content):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial")
    partial.write_text(json.dumps(content, indent=1) + "\n")
    os.replace(partial, path)


def read(path, mode=None, corner=None, cell=None, kit_file=None):
    """Read a data file and refuse one whose record disagrees with what is asked."""
    path = Path(path)
    if not path.is_file():
        raise StoreError(f"{path}: data file not found (run cornereffort sweep first)")
    try:
        content = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StoreError(f"{path}: not a data file ({error})") from None
    if not isinstance(content, dict):
        raise StoreError(f"{path}: not a data file (no JSON object)")
    record = content.get("record")
    if not isinstance(record, dict):
        raise StoreError(f"{path}: no record")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise StoreError(f"{path}: record lacks {', '.join(missing)}")
    for key, wanted in (("mode", mode), ("corner", corner), ("cell", cell)):
        if wanted is not None and record[key] != wanted:
            raise StoreError(f"{path}: record {key} is {record[key]!r}, not {wanted!r}")
    if kit_file is not None and Path(record["kit_file"]).resolve() != Path(kit_file).resolve():
        raise StoreError(f"{path}: record kit_file is {record['kit_file']}, not {kit_file}")
    return content


def same_run(contents, paths):
    """Files read together must share mode, corner and kit file."""
    first = contents[0]["record"]
    for content, path in zip(contents[1:], paths[1:]):
        record = content["record"]
        for key in ("mode", "corner", "kit_file"):
            if record[key] != first[key]:
                raise StoreError(f"{path}: record {key} is {record[key]!r}, "
                                 f"but {paths[0]} has {first[key]!r}")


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


def pin_capacitance(data, pin):
    """Capacitance (pF) written for a pin: the run at the middle of three slews."""
    where = f"capacitance of {pin}"
    entry = data.get("capacitance", {}).get(pin) if isinstance(data, dict) else None
    if not isinstance(entry, dict):
        raise StoreError(f"{where}: not in the data file")
    values = {}
    for key in ("slews", "rise", "fall"):
        vector = entry.get(key)
        if not isinstance(vector, list) or len(vector) != 3 or not all(
                isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)
                for v in vector):
            raise StoreError(f"{where}: {key} must hold 3 numbers")
        values[key] = vector
    rise, fall = values["rise"][1], values["fall"][1]
    if rise <= 0 or fall <= 0:
        raise StoreError(f"{where}: {rise} and {fall} pF are not both positive")
    return PinCapacitance(values["slews"], rise, fall)

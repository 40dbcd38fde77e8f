# ------------------------------------------------------------------------------
# kit.py    kit Liberty header, index grids, LEF and netlists
# ------------------------------------------------------------------------------
import functools
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

PROCESSES = ("tt", "ss", "ff")

# Header statements written back into every library
WRITTEN = ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
           "pulling_resistance_unit", "capacitive_load_unit",
           "input_threshold_pct_rise", "input_threshold_pct_fall",
           "output_threshold_pct_rise", "output_threshold_pct_fall",
           "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
           "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
           "slew_derate_from_library", "nom_voltage", "nom_temperature", "nom_process",
           "default_operating_conditions", "operating_conditions", "voltage_map",
           "lu_table_template")

THRESHOLDS = {
    "input_rise":      "input_threshold_pct_rise",
    "input_fall":      "input_threshold_pct_fall",
    "output_rise":     "output_threshold_pct_rise",
    "output_fall":     "output_threshold_pct_fall",
    "slew_lower_rise": "slew_lower_threshold_pct_rise",
    "slew_lower_fall": "slew_lower_threshold_pct_fall",
    "slew_upper_rise": "slew_upper_threshold_pct_rise",
    "slew_upper_fall": "slew_upper_threshold_pct_fall",
}

# Base unit of each unit attribute
UNITS = {
    "time_unit":               "s",
    "voltage_unit":            "v",
    "current_unit":            "a",
    "leakage_power_unit":      "w",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit":    "f",
}

PREFIXES = {"": 1.0, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

_CELL_LINE = re.compile(r"\s*cell\s*\(")
_NAME = re.compile(r"[A-Za-z_][\w.]*")


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_lower_fall: float
    slew_upper_rise: float
    slew_upper_fall: float
    slew_derate: float


@dataclass(frozen=True)
class Header:
    file: Path
    library: str
    process: str
    vdd: float
    temperature: float
    thresholds: Thresholds
    statements: tuple
    templates: dict
    units: dict = field(default_factory=dict)   # unit attribute -> SI scale, 1e-9 for 1ns


@dataclass(frozen=True, eq=False)
class Table:
    index_1: tuple
    index_2: tuple
    values: np.ndarray


# ==============================================================================
# Liberty statements
# ==============================================================================
@dataclass
class _Statement:
    name: str
    value: str               # after the colon, or inside the parentheses
    text: str                # exact kit text
    children: list | None    # None for an attribute


class _Parser:
    def __init__(self, file, text):
        self.file = file
        self.text = text

    def fail(self, position, message):
        line = self.text.count("\n", 0, position) + 1
        raise KitError(f"{self.file}: line {line}: {message}")

    def skip(self, position):
        text = self.text
        while position < len(text):
            if text[position].isspace() or text[position] == "\\":
                position += 1
            elif text.startswith("/*", position):
                end = text.find("*/", position + 2)
                if end < 0:
                    self.fail(position, "unclosed comment")
                position = end + 2
            else:
                break
        return position

    def until(self, position, stops):
        # first stop character outside quotes
        quoted = False
        for index in range(position, len(self.text)):
            char = self.text[index]
            if char == '"':
                quoted = not quoted
            elif not quoted and char in stops:
                return index
        return len(self.text)

    def statement(self, position, closed=True):
        start = position
        match = _NAME.match(self.text, position)
        if not match:
            words = self.text[position:position + 40].splitlines()[0]
            self.fail(position, f"cannot parse {words!r}")
        name = match.group()
        position = self.skip(match.end())

        # simple attribute
        if self.text.startswith(":", position):
            end = self.until(position + 1, ";\n")
            if end >= len(self.text) or self.text[end] != ";":
                self.fail(start, f"attribute {name} does not end with ';'")
            value = self.text[position + 1:end].strip()
            return _Statement(name, value, self.text[start:end + 1], None), end + 1

        # complex attribute or group
        if not self.text.startswith("(", position):
            self.fail(start, f"{name} has neither ':' nor '('")
        end = self.until(position + 1, ")")
        if end >= len(self.text):
            self.fail(start, f"{name} has no closing ')'")
        value = self.text[position + 1:end].strip()
        position = self.skip(end + 1)
        if self.text.startswith("{", position):
            children, position = self.block(position + 1, closed)
            return _Statement(name, value, self.text[start:position], children), position
        if not self.text.startswith(";", position):
            self.fail(start, f"{name}(...) does not end with ';'")
        return _Statement(name, value, self.text[start:position + 1], None), position + 1

    def block(self, position, closed):
        # statements up to the closing brace, or up to the end of an unclosed text
        children = []
        while True:
            position = self.skip(position)
            if position >= len(self.text):
                if closed:
                    self.fail(position, "group is not closed")
                return children, position
            if self.text[position] == "}":
                return children, position + 1
            child, position = self.statement(position)
            children.append(child)


def _reason(error):
    return getattr(error, "strerror", None) or str(error)


def _unquote(value):
    return value.strip().strip('"').strip()


def _numbers(file, what, text):
    try:
        return tuple(float(word) for word in _unquote(text).split(","))
    except ValueError:
        raise KitError(f"{file}: {what} is not a list of numbers ({text.strip()[:60]})") from None


def _first(children, name):
    for child in children:
        if child.name == name:
            return child
    return None


# ==============================================================================
# Header
# ==============================================================================
def _header_text(path):
    # only the lines ahead of the first cell group
    lines = []
    try:
        with open(path, encoding="utf-8") as kit_file:
            for line in kit_file:
                if _CELL_LINE.match(line):
                    break
                lines.append(line)
    except (OSError, UnicodeError) as error:
        raise KitError(f"{path}: cannot read the kit Liberty file ({_reason(error)})") from None
    return "".join(lines)


def _unit(file, name, text):
    if name == "capacitive_load_unit":
        parts = text.split(",")
        if len(parts) != 2:
            raise KitError(f"{file}: {name} is not (scale, unit) ({text})")
        scale, unit = parts[0].strip(), _unquote(parts[1])
    else:
        match = re.fullmatch(r"([\d.]+)\s*([A-Za-z]+)", _unquote(text))
        scale, unit = match.groups() if match else ("", "")
    base = UNITS[name]
    prefix = unit.lower().removesuffix(base)
    if not unit.lower().endswith(base) or prefix not in PREFIXES:
        raise KitError(f"{file}: {name} has an unknown unit ({text})")
    try:
        return float(scale) * PREFIXES[prefix]
    except ValueError:
        raise KitError(f"{file}: {name} has no number ({text})") from None


def read_header(path):
    path = Path(path)
    parser = _Parser(path, _header_text(path))
    library, _ = parser.statement(parser.skip(0), closed=False)
    if library.name != "library" or library.children is None:
        raise KitError(f"{path}: does not open with a library group")
    name = _unquote(library.value)
    children = library.children

    def attribute(key, group=children, where="header"):
        found = _first(group, key)
        if found is None:
            raise KitError(f"{path}: {where} has no {key}")
        return found

    def number(key, group=children, where="header"):
        found = attribute(key, group, where)
        try:
            return float(_unquote(found.value))
        except ValueError:
            raise KitError(f"{path}: {where} attribute {key} is not a number "
                           f"({found.value})") from None

    # model section
    section = name.split("__")[-1].split("_")[0]
    if section not in PROCESSES:
        raise KitError(f"{path}: library {name} names an unknown model section {section!r}")

    # units and thresholds
    units = {key: _unit(path, key, attribute(key).value) for key in UNITS}
    thresholds = Thresholds(**{key: number(attr) / 100 for key, attr in THRESHOLDS.items()},
                            slew_derate=number("slew_derate_from_library"))

    # operating conditions
    nominal_voltage = number("nom_voltage")
    nominal_temperature = number("nom_temperature")
    number("nom_process")
    default = _unquote(attribute("default_operating_conditions").value)
    groups = {_unquote(child.value): child for child in children
              if child.name == "operating_conditions" and child.children is not None}
    if default not in groups:
        raise KitError(f"{path}: default_operating_conditions names {default!r}, "
                       f"which has no operating_conditions group")
    where = f"operating_conditions ({default})"
    vdd = number("voltage", groups[default].children, where)
    temperature = number("temperature", groups[default].children, where)
    if abs(vdd - nominal_voltage) > 1e-9:
        raise KitError(f"{path}: {where} voltage {vdd} disagrees "
                       f"with nom_voltage {nominal_voltage}")
    if abs(temperature - nominal_temperature) > 1e-9:
        raise KitError(f"{path}: {where} temperature {temperature} disagrees "
                       f"with nom_temperature {nominal_temperature}")

    # supply maps and templates
    maps = [child for child in children if child.name == "voltage_map"]
    if not maps:
        raise KitError(f"{path}: header has no voltage_map")
    for child in maps:
        parts = child.value.split(",")
        if len(parts) != 2:
            raise KitError(f"{path}: voltage_map is not (name, voltage) ({child.value})")
        _numbers(path, f"voltage_map {_unquote(parts[0])}", parts[1])
    templates = {_unquote(child.value): child.text for child in children
                 if child.name == "lu_table_template" and child.children is not None}
    if not templates:
        raise KitError(f"{path}: header has no lu_table_template")

    statements = tuple(child.text for child in children if child.name in WRITTEN)
    return Header(file=path, library=name, process=section, vdd=vdd, temperature=temperature,
                  thresholds=thresholds, statements=statements, templates=templates, units=units)


# ==============================================================================
# Tables
# ==============================================================================
@functools.lru_cache(maxsize=8)
def _text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeError) as error:
        raise KitError(f"{path}: cannot read ({_reason(error)})") from None


@functools.lru_cache(maxsize=64)
def _cell(path, cell):
    text = _text(path)
    match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)', text, re.MULTILINE)
    if not match:
        return None
    parser = _Parser(path, text)
    group, _ = parser.statement(parser.skip(match.start()))
    return group


def _timing_groups(path, cell, pin, related_pin, timing_type, where):
    group = _cell(str(path), cell)
    if group is None:
        raise KitError(f"{path}: {where}: the cell is missing")

    # pin and timing group
    pins = [child for child in group.children if child.name == "pin" and child.children is not None
            and pin in [_unquote(word) for word in child.value.split(",")]]
    if not pins:
        raise KitError(f"{path}: {where}: the pin is missing")
    arcs = []
    for child in pins[0].children:
        if child.name != "timing" or child.children is None:
            continue
        related = _first(child.children, "related_pin")
        found_type = _first(child.children, "timing_type")
        if related is None or related_pin not in _unquote(related.value).split():
            continue
        if timing_type and (found_type is None or _unquote(found_type.value) != timing_type):
            continue
        arcs.append(child)
    if not arcs:
        raise KitError(f"{path}: {where}: no timing group matches")
    return arcs


def read_number(path, cell, pin, related_pin, timing_type, name):
    """A number attribute of one timing group, as violation_delay_degrade_pct."""
    path = Path(path)
    where = f"cell {cell} pin {pin} related_pin {related_pin} timing_type {timing_type}"
    groups = _timing_groups(path, cell, pin, related_pin, timing_type, where)
    if len(groups) > 1:
        raise KitError(f"{path}: {where}: {len(groups)} timing groups match")
    found = _first(groups[0].children, name)
    if found is None:
        raise KitError(f"{path}: {where}: the timing group has no {name}")
    return _numbers(path, f"{where} {name}", _unquote(found.value))[0]


def read_table(path, cell, pin, related_pin, table, timing_type=None):
    path = Path(path)
    kind = f" timing_type {timing_type}" if timing_type else ""
    where = f"cell {cell} pin {pin} related_pin {related_pin}{kind} table {table}"
    arcs = _timing_groups(path, cell, pin, related_pin, timing_type, where)
    found = [_first(arc.children, table) for arc in arcs]
    found = [item for item in found if item is not None and item.children is not None]
    if not found:
        raise KitError(f"{path}: {where}: the timing group has no such table")
    if len(found) > 1:
        raise KitError(f"{path}: {where}: {len(found)} timing groups hold the table, "
                       f"give the timing_type")
    return _table_values(path, where, found[0])


@dataclass(frozen=True)
class TimingTable:
    pin: str
    related_pin: str
    timing_type: str
    when: str
    name: str
    table: Table


def cell_names(path):
    """Names of every cell group in a Liberty file."""
    return [_unquote(name) for name in
            re.findall(r'^\s*cell\s*\(\s*("?[^")]+"?)\s*\)', _text(path), re.MULTILINE)]


def timing_tables(path, cell, names):
    """Every table of the given names in the timing groups of one cell."""
    group = _cell(str(path), cell)
    if group is None:
        raise KitError(f"{path}: cell {cell} is missing")
    found = []
    for pin in group.children:
        if pin.name != "pin" or pin.children is None:
            continue
        for timing in pin.children:
            if timing.name != "timing" or timing.children is None:
                continue
            attributes = {child.name: _unquote(child.value) for child in timing.children
                          if child.children is None}
            for item in timing.children:
                if item.name not in names or item.children is None:
                    continue
                where = (f"cell {cell} pin {_unquote(pin.value)} related_pin "
                         f"{attributes.get('related_pin', '?')} table {item.name}")
                if "related_pin" not in attributes:
                    raise KitError(f"{path}: {where}: the timing group has no related_pin")
                found.append(TimingTable(_unquote(pin.value), attributes["related_pin"],
                                         attributes.get("timing_type", "combinational"),
                                         attributes.get("when", ""), item.name,
                                         _table_values(path, where, item)))
    return found


def _table_values(path, where, item):
    index_1 = _first(item.children, "index_1")
    index_2 = _first(item.children, "index_2")
    values = _first(item.children, "values")
    if index_1 is None or values is None:
        raise KitError(f"{path}: {where}: {'index_1' if index_1 is None else 'values'} is missing")
    index_1 = _numbers(path, f"{where} index_1", index_1.value)
    index_2 = _numbers(path, f"{where} index_2", index_2.value) if index_2 else ()
    rows = [_numbers(path, f"{where} values", row)
            for row in re.findall(r'"([^"]*)"', values.value)]
    shape = (len(index_1), len(index_2)) if index_2 else (1, len(index_1))
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        raise KitError(f"{path}: {where}: values do not fit index_1 and index_2")
    array = np.array(rows, dtype=float)
    return Table(index_1, index_2, array if index_2 else array[0])


# ==============================================================================
# LEF and netlists
# ==============================================================================
def lef_area(cell, lef_path=None):
    if lef_path is None:
        from cornereffort import corners
        lef_path = corners.lef_path()
    text = _text(str(lef_path))
    name = re.escape(cell)
    macro = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text,
                      re.MULTILINE | re.DOTALL)
    if not macro:
        raise KitError(f"{lef_path}: no MACRO {cell}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise KitError(f"{lef_path}: MACRO {cell} has no SIZE")
    try:
        return round(float(size.group(1)) * float(size.group(2)), 6)
    except ValueError:
        raise KitError(f"{lef_path}: MACRO {cell} SIZE is not a number "
                       f"({size.group(0).strip()})") from None


def subckt_ports(netlist_path, cell):
    try:
        lines = Path(netlist_path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeError) as error:
        raise KitError(f"{netlist_path}: cannot read ({_reason(error)}) "
                       f"looking for .subckt {cell}") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1].lower() != cell.lower():
            continue

        # continuation lines, then parameters end the ports
        words = words[2:]
        for more in lines[index + 1:]:
            if not more.startswith("+"):
                break
            words += more[1:].split()
        ports = []
        for word in words:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word)
        if not ports:
            raise KitError(f"{netlist_path}: .subckt {cell} has no ports")
        return tuple(ports)
    raise KitError(f"{netlist_path}: no .subckt {cell}")

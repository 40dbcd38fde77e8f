# ------------------------------------------------------------------------------
# second.py    second ngspice simulation of a written library
# ------------------------------------------------------------------------------
import argparse
import csv
import itertools
import math
import os
import re
import subprocess
import sys
import time
import zlib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import cells, corners, kit, tables

DECK          = Path(__file__).parent / "decks" / "second.sp"
POINTS        = 20
SEED          = 130
DRAWS         = 1000     # draws allowed per arc to find its off-grid points
# Halving the step moved the measured values by at most: 0.06 ps at inv_1 nominal
# (1.4 ns, 0.6 fF) and 0.04 ps at dlclkp_4 low_vdd (two points), for STEP_LOGIC;
# 0.07 ps at dfxtp_1 low_vdd (3.64 ns, 31 fF), 0.12 ps at dlxtn_1 and 0.21 ps at
# dfrtn_1 low_vdd (two points of each arc), for STEP_STORAGE (reports/benchmark.md,
# section 1.2).
STEP_LOGIC    = 5e-12
STEP_STORAGE  = 20e-12
SETTLE        = 4        # window after a ramp, in written delays plus transitions
TRIGGER_SHARE = 0.01     # input crossing may miss its ramp position by this share of the ramp
PRINTED       = 1e-6     # relative resolution of the times that meas prints
BOUND_PCT     = 5.0
BOUND_PS      = 2.0
TABLES        = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SUPPLIES      = ("VPWR", "VPB", "VGND", "VNB")
STATE_GROUPS  = ("ff", "latch", "statetable", "ff_bank", "latch_bank")

# level of the related pin after its active edge
EDGE_TYPES = {"rising_edge": 1, "falling_edge": 0}

THRESHOLDS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
              "output_threshold_pct_rise", "output_threshold_pct_fall",
              "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
              "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

COLUMNS = ("cell", "arc", "timing_type", "table", "slew_ns", "load_pf", "side", "liberty_ps",
           "ngspice_ps", "error_ps", "error_pct", "bound_ps", "pass")

_NAME = re.compile(r"[A-Za-z_]\w*")
_RESULT = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)")
_FAILED = re.compile(r"meas\s+tran\s+(\w+)\s.*failed!")
_MEASURE_ERROR = re.compile(r"Error:\s*measure\s+(\w+)")
_RUN = re.compile(r"^run\s+(\w+)\s*$")


class SecondError(RuntimeError):
    pass


# ==============================================================================
# Written library
# ==============================================================================
@dataclass(frozen=True, eq=False)
class Arc:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str
    when: str | None
    tables: dict            # table name -> kit.Table, library units
    time_unit: float = 1e-9
    load_unit: float = 1e-12

    @property
    def label(self):
        name = f"{self.related_pin}:{self.pin}"
        return name if self.when is None else f"{name} when {self.when}"

    def lookup(self, table, point):
        found = self.tables[table]
        return tables.lookup(found.index_1, found.index_2, found.values, *point)


@dataclass(frozen=True, eq=False)
class Library:
    path: Path
    cell: str
    inputs: tuple
    outputs: dict           # pin -> function, None where the pin has none
    state: dict             # state group name -> its attributes and variables
    arcs: tuple
    thresholds: dict        # Liberty attribute -> fraction of the supply
    derate: float
    time_unit: float        # s
    load_unit: float        # F
    vdd: float
    temperature: float


def _attributes(group):
    return {child.name: child.value for child in group.children if child.children is None}


def _number(path, where, key, found):
    if key not in found:
        raise SecondError(f"{path}: {where} has no {key}")
    try:
        return float(kit._unquote(found[key]))
    except ValueError:
        raise SecondError(f"{path}: {where} {key} is not a number ({found[key]})") from None


def _names(text):
    return [kit._unquote(word) for word in text.split(",")]


def _table(path, where, group):
    try:
        found = kit._table_values(path, where, group)
        tables.check_table(found.index_1, found.index_2, found.values)
    except kit.KitError as error:
        raise SecondError(str(error)) from None
    except (ValueError, tables.TableError) as error:
        raise SecondError(f"{path}: {where}: {error}") from None
    if not found.index_2:
        raise SecondError(f"{path}: {where}: no index_2")
    if found.index_1[0] <= 0 or found.index_2[0] <= 0:
        raise SecondError(f"{path}: {where}: index values must be positive")
    return found


def _timing_arcs(path, cell, pin, group, units):
    arcs = []
    for timing in group.children:
        if timing.name != "timing" or timing.children is None:
            continue
        found = {child.name: child for child in timing.children
                 if child.name in TABLES and child.children is not None}
        if not found:
            continue
        attributes = {key: kit._unquote(value) for key, value in _attributes(timing).items()}
        where = f"cell {cell} pin {pin}"
        if "related_pin" not in attributes:
            raise SecondError(f"{path}: {where}: a timing group has no related_pin")
        related = attributes["related_pin"]
        where = f"{where} related_pin {related}"
        arcs.append(Arc(cell=cell, pin=pin, related_pin=related,
                        timing_type=attributes.get("timing_type", "combinational"),
                        timing_sense=attributes.get("timing_sense", ""),
                        when=attributes.get("when"),
                        tables={name: _table(path, f"{where} table {name}", item)
                                for name, item in found.items()},
                        time_unit=units["time_unit"], load_unit=units["capacitive_load_unit"]))
    return arcs


def read_library(path, cell, header=None):
    """The cell's pins, state group, delay arcs and the header facts they need."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise SecondError(f"{path}: cannot read the library ({reason})") from None
    try:
        parser = kit._Parser(path, text)
        library, _ = parser.statement(parser.skip(0))
    except kit.KitError as error:
        raise SecondError(str(error)) from None
    if library.name != "library" or library.children is None:
        raise SecondError(f"{path}: does not open with a library group")

    # header facts
    found = _attributes(library)
    thresholds = {key: _number(path, "header", key, found) / 100 for key in THRESHOLDS}
    derate = _number(path, "header", "slew_derate_from_library", found)
    units = {}
    for key in ("time_unit", "capacitive_load_unit"):
        if key not in found:
            raise SecondError(f"{path}: header has no {key}")
        try:
            units[key] = kit._unit(path, key, found[key])
        except kit.KitError as error:
            raise SecondError(str(error)) from None
    vdd = _number(path, "header", "nom_voltage", found)
    temperature = _number(path, "header", "nom_temperature", found)
    if header is not None:
        if abs(vdd - header.vdd) > 1e-9:
            raise SecondError(f"{path}: nom_voltage is {vdd} V, the corner "
                              f"({header.library}) has {header.vdd} V")
        if abs(temperature - header.temperature) > 1e-9:
            raise SecondError(f"{path}: nom_temperature is {temperature} C, the corner "
                              f"({header.library}) has {header.temperature} C")

    # cell group
    groups = [child for child in library.children if child.name == "cell"
              and child.children is not None and kit._unquote(child.value) == cell]
    if not groups:
        raise SecondError(f"{path}: no cell {cell}")
    inputs, outputs, state, arcs = [], {}, {}, []
    for child in groups[0].children:
        if child.children is None:
            continue
        if child.name in STATE_GROUPS:
            state[child.name] = {**{key: kit._unquote(value)
                                    for key, value in _attributes(child).items()},
                                 "variables": tuple(_names(child.value))}
        if child.name != "pin":
            continue
        pin_attributes = {key: kit._unquote(value) for key, value in _attributes(child).items()}
        direction = pin_attributes.get("direction")
        for pin in _names(child.value):
            if direction == "input":
                inputs.append(pin)
            elif direction == "output":
                # a statetable cell names its output by state_function
                outputs[pin] = (pin_attributes.get("function")
                                or pin_attributes.get("state_function"))
                arcs.extend(_timing_arcs(path, cell, pin, child, units))
    if not arcs:
        raise SecondError(f"{path}: cell {cell} has no delay or transition table")

    return Library(path=path, cell=cell, inputs=tuple(inputs), outputs=outputs, state=state,
                   arcs=tuple(arcs), thresholds=thresholds, derate=derate,
                   time_unit=units["time_unit"], load_unit=units["capacitive_load_unit"],
                   vdd=vdd, temperature=temperature)


# ==============================================================================
# Points
# ==============================================================================
def _delay_table(arc):
    return arc.tables.get("cell_rise") or arc.tables.get("cell_fall")


def points(arc, count=POINTS, seed=SEED):
    """Log-uniform slews and loads over the delay table's index range, none on the grid."""
    delay = _delay_table(arc)
    if delay is None:
        raise SecondError(f"{arc.cell} arc {arc.label}: no cell_rise or cell_fall table "
                          f"to take the index range from")
    index_1 = {value for table in arc.tables.values() for value in table.index_1}
    index_2 = {value for table in arc.tables.values() for value in table.index_2}
    first = (delay.index_1[0], delay.index_2[0])
    ratio = (delay.index_1[-1] / first[0], delay.index_2[-1] / first[1])

    # the stream depends on the cell and arc only, never on other arcs
    stream = np.random.default_rng([seed, zlib.crc32(f"{arc.cell} {arc.label}".encode())])
    found = []
    for _ in range(DRAWS):
        if len(found) == count:
            break
        shares = stream.uniform(size=2)
        slew, load = (float(first[k] * ratio[k] ** shares[k]) for k in (0, 1))
        if slew in index_1 or load in index_2:
            continue
        found.append((slew, load))
    if len(found) < count:
        raise SecondError(f"{arc.cell} arc {arc.label}: {len(found)} off-grid points "
                          f"in {DRAWS} draws, {count} needed")
    return found


# ==============================================================================
# Side states
# ==============================================================================
@dataclass(frozen=True)
class Side:
    text: str
    initial: dict           # pin -> level at time zero
    events: tuple           # (phase, pin, level), each a ramp at the phase start
    measured: tuple         # (phase, output edge), triggered by the related pin's event
    phases: int


def _levels(pins):
    return [dict(zip(pins, values)) for values in itertools.product((0, 1), repeat=len(pins))]


def _side_text(levels, data=None):
    words = [f"{data} data"] if data else []
    words += [f"{pin}={level}" for pin, level in levels.items()]
    return ", ".join(words) or "none"


def _not_built(library, arc, why):
    return SecondError(f"{library.path}: cell {library.cell} arc {arc.label} "
                       f"({arc.timing_type}): {why} is not built yet")


def _evaluate(library, arc, expression, levels):
    try:
        return cells.evaluate(expression, levels)
    except cells.CellError as error:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: {error}") from None


def _side_levels(library, arc):
    """Each level of the inputs other than the related pin at which the arc's `when`
    holds, with the two states of the related pin."""
    related = arc.related_pin
    for levels in _levels([pin for pin in library.inputs if pin != related]):
        at = [{**levels, related: level} for level in (0, 1)]
        if not arc.when or all(_evaluate(library, arc, arc.when, state) for state in at):
            yield levels, at


def combinational_sides(library, arc):
    function = library.outputs[arc.pin]
    sides = []
    for levels, at in _side_levels(library, arc):
        low, high = (_evaluate(library, arc, function, state) for state in at)
        if low != high:
            # the related level that drives the output high
            sides.append(_toggle_side(library, arc, levels, high, f"{function} is"))
    return sides


def _check_sense(library, arc, driving, saying, levels):
    """The written sense against the related level that drives the output high."""
    sense = "positive_unate" if driving else "negative_unate"
    if arc.timing_sense in ("positive_unate", "negative_unate") and arc.timing_sense != sense:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label} is "
                          f"{arc.timing_sense}, but {saying} {sense} with {_side_text(levels)}")


def _toggle_side(library, arc, levels, driving, saying):
    """The related pin drives the output up in phase 1 and down in phase 2; its
    sense, from the level that drives the output high, must be the written one."""
    related = arc.related_pin
    _check_sense(library, arc, driving, saying, levels)
    return Side(text=_side_text(levels), initial={**levels, related: 1 - driving},
                events=((1, related, driving), (2, related, 1 - driving)),
                measured=((1, "rise"), (2, "fall")), phases=3)


def _stored_output(library, arc, group):
    """Output level of each stored state (0, 1), and the state that drives it high."""
    variables = group["variables"]
    function = library.outputs[arc.pin]

    def output(state):
        levels = {variables[0]: state}
        if len(variables) > 1:
            levels[variables[1]] = 1 - state
        return _evaluate(library, arc, function, levels)

    found = (output(0), output(1))
    if found[0] == found[1]:
        raise SecondError(f"{library.path}: cell {library.cell} pin {arc.pin} function "
                          f"{function} does not follow the stored state")
    return found, found.index(1)


def _require(library, arc, group_name, keys):
    group = library.state[group_name]
    for key in keys:
        if key not in group:
            raise SecondError(f"{library.path}: cell {library.cell} {group_name} group has "
                              f"no {key}")
    return group


def _released(library, arc, group, states):
    """Whether clear and preset are released in every state."""
    return not any(_evaluate(library, arc, group[key], state) for key in ("clear", "preset")
                   if key in group for state in states)


def _edge_states(library, arc, group, related):
    """(data pin, levels of the rest, states) of an edge arc: one data input moves
    between the related pin's edges, and every other input takes each level at
    which the arc's `when` holds and clear and preset stay released. The states
    are keyed by (related level, data level)."""
    others = [pin for pin in library.inputs if pin != related]
    for data in others:
        rest = [pin for pin in others if pin != data]
        for levels in _levels(rest):
            states = {(edge, level): {**levels, data: level, related: edge}
                      for edge in (0, 1) for level in (0, 1)}
            if arc.when and not all(_evaluate(library, arc, arc.when, state)
                                    for state in states.values()):
                continue
            if _released(library, arc, group, states.values()):
                yield data, levels, states


def _driving(library, arc, stored, states, active, raised):
    """Data level whose stored state drives the output high, after the active edge;
    None where the stored state does not follow the data."""
    following = [_evaluate(library, arc, stored, states[(active, level)]) for level in (0, 1)]
    return None if following[0] == following[1] else following.index(raised)


def flip_flop_sides(library, arc):
    group = _require(library, arc, "ff", ("clocked_on", "next_state"))
    clock = arc.related_pin
    active = EDGE_TYPES[arc.timing_type]
    _, raised = _stored_output(library, arc, group)

    sides = []
    for data, levels, states in _edge_states(library, arc, group, clock):
        if not all(_evaluate(library, arc, group["clocked_on"], states[(edge, level)])
                   == (edge == active) for edge in (0, 1) for level in (0, 1)):
            continue
        driving = _driving(library, arc, group["next_state"], states, active, raised)
        if driving is None:
            continue
        sides.append(Side(
            text=_side_text(levels, data),
            initial={**levels, clock: 1 - active, data: 1 - driving},
            events=((1, clock, active),
                    (2, clock, 1 - active), (2, data, driving),
                    (3, clock, active),
                    (4, clock, 1 - active), (4, data, 1 - driving),
                    (5, clock, active)),
            measured=((3, "rise"), (5, "fall")),
            phases=6))
    return sides


def latch_sides(library, arc):
    """D to Q with the latch open, or the enable edge with D opposite to the held Q."""
    group = _require(library, arc, "latch", ("enable", "data_in"))
    related = arc.related_pin
    _, raised = _stored_output(library, arc, group)
    sides = []

    # data arc: the related pin moves the stored state through the open latch
    if arc.timing_type == "combinational":
        for levels, at in _side_levels(library, arc):
            if not all(_evaluate(library, arc, group["enable"], state) for state in at):
                continue
            if not _released(library, arc, group, at):
                continue
            stored = [_evaluate(library, arc, group["data_in"], state) for state in at]
            if stored[0] == stored[1]:
                continue
            sides.append(_toggle_side(library, arc, levels, stored.index(raised),
                                      "the open latch makes it"))
        return sides

    # enable arc: closed, data moved opposite to the held state, then opened
    active = EDGE_TYPES[arc.timing_type]
    opened = False
    for data, levels, states in _edge_states(library, arc, group, related):
        enable = {key: _evaluate(library, arc, group["enable"], state)
                  for key, state in states.items()}
        if any(enable[(active, level)] for level in (0, 1)):
            opened = True
        if not all(enable[(edge, level)] == (edge == active)
                   for edge in (0, 1) for level in (0, 1)):
            continue
        driving = _driving(library, arc, group["data_in"], states, active, raised)
        if driving is None:
            continue
        sides.append(Side(
            text=_side_text(levels, data),
            initial={**levels, related: active, data: 1 - driving},
            events=((1, related, 1 - active), (2, data, driving), (3, related, active),
                    (4, related, 1 - active), (5, data, 1 - driving), (6, related, active)),
            measured=((3, "rise"), (6, "fall")),
            phases=7))
    if not opened:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: the "
                          f"{arc.timing_type} of {related} leaves the latch closed (enable "
                          f"{group['enable']})")
    return sides


# ------------------------------------------------------------------------------
# Statetable
# ------------------------------------------------------------------------------
_TABLE_LEVELS = {"L": 0, "H": 1}


def _statetable(library, arc):
    """Input nodes, internal nodes and rows of the cell's statetable."""
    group = _require(library, arc, "statetable", ("table",))
    variables = group["variables"]
    where = f"{library.path}: cell {library.cell} statetable"
    if len(variables) != 2:
        raise SecondError(f"{where}: {len(variables)} node lists, 2 needed")
    inputs, nodes = variables[0].split(), variables[1].split()
    rows = []
    for text in group["table"].split(","):
        parts = [part.split() for part in text.split(":")]
        if len(parts) != 3 or [len(part) for part in parts] != [len(inputs), len(nodes),
                                                                  len(nodes)]:
            raise SecondError(f"{where}: row {text.strip()!r} does not fit the nodes "
                              f"{' '.join(inputs)} and {' '.join(nodes)}")
        for value in parts[0] + parts[1]:
            if value not in ("L", "H", "-"):
                raise SecondError(f"{where}: row {text.strip()!r}: level {value} is not built "
                                  f"yet")
        for value in parts[2]:
            if value not in ("L", "H", "N"):
                raise SecondError(f"{where}: row {text.strip()!r}: next state {value} is not "
                                  f"built yet")
        rows.append(parts)
    return inputs, nodes, rows


def _matches(pattern, levels):
    return all(value == "-" or (level is not None and _TABLE_LEVELS[value] == level)
               for value, level in zip(pattern, levels))


def table_state(table, levels, current):
    """Internal nodes after the inputs settle at levels, None where the table leaves them open.

    current holds the internal nodes before (None where unknown)."""
    inputs, nodes, rows = table
    state = tuple(current)
    for _ in range(len(rows) + 1):
        row = next((row for row in rows if _matches(row[0], [levels[pin] for pin in inputs])
                    and _matches(row[1], state)), None)
        if row is None:
            return None
        following = tuple(state[k] if value == "N" else _TABLE_LEVELS[value]
                          for k, value in enumerate(row[2]))
        if following == state:
            return None if None in state else state
        state = following
    return None


def clock_gate_sides(library, arc):
    """The related pin toggles the output through a statetable's held node."""
    table = _statetable(library, arc)
    _, nodes, _ = table
    function = library.outputs[arc.pin]
    related = arc.related_pin
    sides = []
    for levels, at in _side_levels(library, arc):

        # a start level of the related pin that sets every held node
        for start in (0, 1):
            first = table_state(table, at[start], (None,) * len(nodes))
            if first is not None:
                break
        else:
            continue
        second_state = table_state(table, at[1 - start], first)
        if second_state is None or table_state(table, at[start], second_state) != first:
            continue
        outputs = [_evaluate(library, arc, function, {**at[level], **dict(zip(nodes, state))})
                   for level, state in ((start, first), (1 - start, second_state))]
        if outputs[0] == outputs[1]:
            continue
        # the related level that drives the output high
        _check_sense(library, arc, (1 - start) if outputs[1] else start,
                     "the statetable makes it", levels)
        edge, other = ("rise", "fall") if outputs[1] else ("fall", "rise")
        sides.append(Side(text=_side_text(levels),
                          initial=at[start],
                          events=((1, related, 1 - start), (2, related, start)),
                          measured=((1, edge), (2, other)),
                          phases=3))
    return sides


def clear_sides(library, arc):
    """A stored state that the clear changes, then the clear at every level of the others."""
    group = _require(library, arc, "ff", ("clocked_on", "next_state", "clear"))
    related = arc.related_pin
    outputs, _ = _stored_output(library, arc, group)
    # the clear stores 0; the state before it is 1
    edge = "fall" if outputs[0] == 0 else "rise"
    clocks = [pin for pin in dict.fromkeys(_NAME.findall(group["clocked_on"]))
              if pin in library.inputs]
    if len(clocks) != 1 or related in clocks:
        raise _not_built(library, arc, f"a clear of a flip-flop clocked on "
                                       f"{group['clocked_on']}")
    clock = clocks[0]
    active = next((level for level in (0, 1)
                   if _evaluate(library, arc, group["clocked_on"], {clock: level})), None)
    if active is None:
        raise SecondError(f"{library.path}: cell {library.cell} clocked_on "
                          f"{group['clocked_on']} is never true")
    others = [pin for pin in library.inputs if pin not in (related, clock)]

    # release level of the related pin, and levels of the others that store a 1
    store = None
    for release in (0, 1):
        for levels in _levels(others):
            state = {**levels, related: release, clock: active}
            if _released(library, arc, group, [state]) and \
                    _evaluate(library, arc, group["next_state"], state):
                store = levels
                break
        if store is not None:
            break
    if store is None:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: no level "
                          f"of {', '.join(others)} stores a 1 with the clear released")

    sides = []
    for levels, at in _side_levels(library, arc):
        released, asserted = at[release], at[1 - release]
        if not _released(library, arc, group, [released]):
            continue
        if not _evaluate(library, arc, group["clear"], asserted) or \
                ("preset" in group and _evaluate(library, arc, group["preset"], asserted)):
            continue
        events = [(1, clock, active)]
        if levels[clock] != active:
            events.append((2, clock, levels[clock]))
        events += [(3, pin, levels[pin]) for pin in others if levels[pin] != store[pin]]
        events.append((4, related, 1 - release))
        sides.append(Side(text=_side_text(levels),
                          initial={**store, related: release, clock: 1 - active},
                          events=tuple(events),
                          measured=((4, edge),),
                          phases=5))
    return sides


# Group kinds: a new kind needs its test, its planner and its maximum time
# step; the tables it fills follow from the edges its planner measures.
KINDS = {
    "combinational": (combinational_sides, STEP_LOGIC),
    "flip_flop":     (flip_flop_sides,     STEP_STORAGE),
    "latch":         (latch_sides,         STEP_STORAGE),
    "clock_gate":    (clock_gate_sides,    STEP_LOGIC),
    "clear":         (clear_sides,         STEP_STORAGE),
}


def kind(library, arc):
    if len(arc.related_pin.split()) != 1:
        raise _not_built(library, arc, "an arc with several related pins")
    if arc.related_pin not in library.inputs:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: "
                          f"related pin {arc.related_pin} is not an input")
    function = library.outputs.get(arc.pin)
    names = set(_NAME.findall(function or ""))
    groups = set(library.state)
    described = ", ".join(library.state) or "no state"
    if arc.timing_type == "combinational":
        if function and names <= set(library.inputs):
            return "combinational"
        if groups == {"latch"} and names <= set(library.state["latch"]["variables"]):
            return "latch"
        if groups == {"statetable"}:
            nodes = library.state["statetable"]["variables"][-1].split()
            if function and names <= set(library.inputs) | set(nodes):
                return "clock_gate"
        raise _not_built(library, arc, f"a combinational arc through stored state "
                                       f"({described} groups)")
    if arc.timing_type in EDGE_TYPES:
        for group, found in (("ff", "flip_flop"), ("latch", "latch")):
            if groups == {group}:
                if function and names <= set(library.state[group]["variables"]):
                    return found
                raise _not_built(library, arc, f"an edge arc to function {function}")
        raise _not_built(library, arc, f"an edge arc of a cell with {described} groups")
    if arc.timing_type == "clear":
        if groups == {"ff"} and function and names <= set(library.state["ff"]["variables"]):
            return "clear"
        raise _not_built(library, arc, f"a clear of a cell with {described} groups")
    raise _not_built(library, arc, f"timing_type {arc.timing_type}")


def plan(library, arc):
    """Side states and maximum step of one arc, after its kind and tables are checked."""
    planner, step = KINDS[kind(library, arc)]
    sides = planner(library, arc)
    if not sides:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: "
                          f"no side state makes the arc")
    edges = sorted({edge for side in sides for _, edge in side.measured})
    required = [name for name in TABLES if any(edge in name for edge in edges)]
    missing = [name for name in required if name not in arc.tables]
    if missing:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: "
                          f"no {', '.join(missing)} table")
    extra = [name for name in arc.tables if name not in required]
    if extra:
        raise SecondError(f"{library.path}: cell {library.cell} arc {arc.label}: the "
                          f"{', '.join(extra)} table is of an edge of {arc.pin} that the arc "
                          f"does not make (it makes {' and '.join(edges)})")
    return sides, step


# ==============================================================================
# Runs
# ==============================================================================
@dataclass(frozen=True, eq=False)
class Measurement:
    name: str
    arc: Arc
    point: tuple            # slew, load in library units
    side: Side
    table: str
    start: float            # window, s
    end: float
    trigger: float | None   # input threshold crossing of a delay, s
    ramp: float
    text: str


@dataclass(frozen=True, eq=False)
class Run:
    name: str
    arc: Arc
    point: tuple
    side: Side
    lines: tuple
    measurements: tuple


def where(arc, point):
    slew, load = point[0] * arc.time_unit * 1e9, point[1] * arc.load_unit * 1e12
    return f"{arc.cell} arc {arc.label} at slew {slew:.6g} ns, load {load:.6g} pF"


def ramps(library, slew):
    """Full 0 to 100% ramp (s) of a rising (1) and a falling (0) input edge."""
    share = library.thresholds
    span = {1: share["slew_upper_threshold_pct_rise"] - share["slew_lower_threshold_pct_rise"],
            0: share["slew_upper_threshold_pct_fall"] - share["slew_lower_threshold_pct_fall"]}
    return {edge: slew * library.time_unit * library.derate / span[edge] for edge in (0, 1)}


def phase_length(library, arc, point):
    """Ramp plus SETTLE written delays and transitions, the largest of any arc to the
    same output, so that a state stored through another arc has settled too."""
    delay = transition = 0.0
    for other in library.arcs:
        if other.pin != arc.pin:
            continue
        written = {name: other.lookup(name, point) * library.time_unit for name in other.tables}
        delay = max([delay] + [abs(written[name]) for name in ("cell_rise", "cell_fall")
                               if name in written])
        transition = max([transition] + [abs(written[name]) for name in
                                         ("rise_transition", "fall_transition")
                                         if name in written])
    return max(ramps(library, point[0]).values()) + SETTLE * (delay + transition)


def waveforms(library, side, ramp, phase):
    """PWL corners of every input, (time, volts)."""
    stop = side.phases * phase
    corners_by_pin = {}
    for pin in library.inputs:
        level = side.initial[pin]
        corners = [(0.0, level * library.vdd)]
        for step, _, new in sorted(event for event in side.events if event[1] == pin):
            start = step * phase
            corners += [(start, level * library.vdd), (start + ramp[new], new * library.vdd)]
            level = new
        corners.append((stop, level * library.vdd))
        corners_by_pin[pin] = corners
    return corners_by_pin


def _edge_word(edge):
    return "RISE" if edge == "rise" else "FALL"


def measurements(library, arc, point, side, name, ramp, phase):
    thresholds, vdd = library.thresholds, library.vdd
    output = f"v({arc.pin.lower()})"
    related = f"v({arc.related_pin.lower()})"
    found = []
    for step, edge in side.measured:
        start, end = step * phase, (step + 1) * phase
        level = next(new for at, pin, new in side.events if at == step and pin == arc.related_pin)
        input_edge = "rise" if level else "fall"
        share = thresholds[f"input_threshold_pct_{input_edge}"]
        crossing = start + (share if level else 1 - share) * ramp[level]
        middle = thresholds[f"output_threshold_pct_{edge}"] * vdd
        lower = thresholds[f"slew_lower_threshold_pct_{edge}"] * vdd
        upper = thresholds[f"slew_upper_threshold_pct_{edge}"] * vdd
        first, last = (lower, upper) if edge == "rise" else (upper, lower)
        word = _edge_word(edge)
        delay = (f"meas tran {name}_cell_{edge} "
                 f"TRIG {related} VAL={share * vdd:.6g} TD={start:.10g} {_edge_word(input_edge)}=1 "
                 f"TARG {output} VAL={middle:.6g} TD={start:.10g} {word}=1")
        transition = (f"meas tran {name}_{edge}_transition "
                      f"TRIG {output} VAL={first:.6g} TD={start:.10g} {word}=1 "
                      f"TARG {output} VAL={last:.6g} TD={start:.10g} {word}=1")
        for table, text, expected in ((f"cell_{edge}", delay, crossing),
                                      (f"{edge}_transition", transition, None)):
            found.append(Measurement(name=f"{name}_{table}", arc=arc, point=point, side=side,
                                     table=table, start=start, end=end, trigger=expected,
                                     ramp=ramp[level], text=text))
    return found


def runs(library, arc, sides, chosen, index, max_step):
    """One transient per point and side state, with its alter and meas lines."""
    found = []
    for number, point in enumerate(chosen):
        ramp = ramps(library, point[0])
        phase = phase_length(library, arc, point)
        for count, side in enumerate(sides):
            name = f"a{index}p{number}s{count}"
            lines = [f"* {where(arc, point)}, side {side.text}", f"echo run {name}"]
            for pin, corners in waveforms(library, side, ramp, phase).items():
                times = [t for t, _ in corners]
                if any(later <= earlier for earlier, later in zip(times, times[1:])):
                    raise SecondError(f"{where(arc, point)}: the written tables leave no time "
                                      f"between the edges of {pin}")
                values = " ".join(f"{t:.10g} {v:.6g}" for t, v in corners)
                lines.append(f"alter @v{pin.lower()}[pwl] = [ {values} ]")
            for pin in library.outputs:
                load = point[1] if pin == arc.pin else _delay_table(arc).index_2[0]
                lines.append(f"alter c{pin.lower()} {load * library.load_unit:.10g}")
            lines.append(f"tran {max_step:.6g} {side.phases * phase:.10g} 0 {max_step:.6g}")
            taken = measurements(library, arc, point, side, name, ramp, phase)
            lines += [item.text for item in taken]
            found.append(Run(name=name, arc=arc, point=point, side=side, lines=tuple(lines),
                             measurements=tuple(taken)))
    return found


def deck(library, header, netlist, models, every, kind_name):
    try:
        ports = kit.subckt_ports(netlist, library.cell)
    except kit.KitError as error:
        raise SecondError(str(error)) from None
    known = set(library.inputs) | set(library.outputs) | set(SUPPLIES)
    strange = [port for port in ports if port not in known]
    if strange:
        raise SecondError(f"{netlist}: .subckt {library.cell} port {', '.join(strange)} is "
                          f"neither a pin of {library.path} nor a supply")
    absent = [pin for pin in (*library.inputs, *library.outputs) if pin not in ports]
    if absent:
        raise SecondError(f"{netlist}: .subckt {library.cell} has no port "
                          f"{', '.join(absent)}")
    # a space after the pin, which may be longer than its column
    sources = [f"{'v' + pin.lower():<9}{pin:<6} 0  pwl(0 0 1e-9 0)" for pin in library.inputs]
    loads = [f"{'c' + pin.lower():<9}{pin:<6} 0  1e-15" for pin in library.outputs]
    saved = " ".join(f"v({pin.lower()})" for pin in (*library.inputs, *library.outputs))
    return DECK.read_text().format(
        cell=library.cell, kind=kind_name, library=header.library, models=models,
        section=header.process, netlist=Path(netlist).resolve(),
        temperature=header.temperature, vdd=header.vdd,
        sources="\n".join(sources), ports=" ".join(ports), loads="\n".join(loads),
        saved=saved, runs="\n\n".join("\n".join(run.lines) for run in every))


# ==============================================================================
# ngspice
# ==============================================================================
def simulate(deck_path, log_path):
    """Run the deck in its own ngspice process, one thread."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    Path(log_path).unlink(missing_ok=True)

    # -n keeps every .spiceinit out, so the kit's own spinit settings are given
    # here: ngbehavior=hsa (BSIM nf against W), without which the fanout chains
    # at low_vdd ran 0.7% faster, and no model check, which only adds load time
    command = ["ngspice", "-b", "-n", "-D", "ngbehavior=hsa", "-D", "ng_nomodcheck",
               "-o", Path(log_path).name, Path(deck_path).name]
    try:
        finished = subprocess.run(command, cwd=Path(deck_path).parent, env=environment,
                                  capture_output=True, text=True)
    except OSError as error:
        raise SecondError(f"cannot start ngspice ({error.strerror}) for {deck_path}") from None
    if finished.returncode != 0:
        tail = " | ".join((finished.stderr or finished.stdout).strip().splitlines()[-3:])
        raise SecondError(f"ngspice exited with {finished.returncode} on {deck_path}, "
                          f"see {log_path} ({tail})")
    try:
        return Path(log_path).read_text(errors="replace")
    except OSError as error:
        raise SecondError(f"ngspice wrote no log {log_path} ({error.strerror})") from None


def parse(text, every, log_path):
    """Measured values (s) by name; any failure names its cell, arc and point."""
    by_name = {run.name: run for run in every}
    measured = {item.name: item for run in every for item in run.measurements}
    values, failed, current = {}, set(), None
    for line in text.splitlines():
        started = _RUN.match(line.strip())
        if started:
            current = by_name.get(started.group(1))
            continue
        result = _RESULT.match(line)
        if result and result.group(1) in measured:
            try:
                values[result.group(1)] = tuple(float(word) for word in result.group(2, 3, 4))
            except ValueError:
                raise SecondError(f"{log_path}: unreadable result {line.strip()!r}") from None
            continue
        named = _FAILED.search(line) or _MEASURE_ERROR.search(line)
        if named:
            failed.add(named.group(1).lower())
            continue
        if "Error" in line or "aborted" in line or "too small" in line:
            place = (f"run {current.name}, {where(current.arc, current.point)}, "
                     f"side {current.side.text}" if current else "while loading the deck")
            raise SecondError(f"ngspice reports {line.strip()!r} in {place}, see {log_path}")

    found = {}
    for name, item in measured.items():
        place = f"{where(item.arc, item.point)} side {item.side.text} {item.table}"
        if name in failed:
            raise SecondError(f"{place}: ngspice reports the measurement {name} failed, "
                              f"see {log_path}")
        if name not in values:
            raise SecondError(f"{place}: measurement {name} is missing from the output, "
                              f"see {log_path}")
        value, target, trigger = values[name]
        if trigger < item.start or target > item.end:
            raise SecondError(f"{place}: {name} crossed outside its window "
                              f"({item.start:.4g} to {item.end:.4g} s), see {log_path}")
        allowed = TRIGGER_SHARE * item.ramp + PRINTED * abs(trigger)
        if item.trigger is not None and abs(trigger - item.trigger) > allowed:
            raise SecondError(f"{place}: {name} input crossed at {trigger:.6g} s, the ramp "
                              f"puts it at {item.trigger:.6g} s, see {log_path}")
        found[name] = value
    return found


# ==============================================================================
# Comparison
# ==============================================================================
def bound_ps(reference_ps):
    return max(BOUND_PCT / 100 * abs(reference_ps), BOUND_PS)


def slowest(results):
    """(side text, value) with the largest value; ties keep the first."""
    if not results:
        raise SecondError("no side state to pick the slowest from")
    return max(results, key=lambda item: item[1])


def compare(library, every, values):
    grouped = {}
    for run in every:
        for item in run.measurements:
            value = values[item.name]
            if item.table.endswith("transition"):
                value /= library.derate
            key = (id(run.arc), run.point, item.table)
            grouped.setdefault(key, (run.arc, run.point, item.table, []))[3].append(
                (run.side.text, value))

    rows = []
    for arc, point, table, results in grouped.values():
        side, value = slowest(results)
        liberty_ps = arc.lookup(table, point) * library.time_unit * 1e12
        ngspice_ps = value * 1e12
        error = liberty_ps - ngspice_ps
        rows.append({
            "cell": arc.cell, "arc": arc.label, "timing_type": arc.timing_type, "table": table,
            "slew_ns": point[0] * library.time_unit * 1e9,
            "load_pf": point[1] * library.load_unit * 1e12, "side": side,
            "liberty_ps": liberty_ps, "ngspice_ps": ngspice_ps, "error_ps": error,
            "error_pct": 100 * error / ngspice_ps if ngspice_ps else math.copysign(math.inf, error),
            "bound_ps": bound_ps(ngspice_ps), "pass": abs(error) <= bound_ps(ngspice_ps)})
    return rows


def prepare(library_path, cell, header, netlist, models, folder, count, seed, max_step=None):
    """Read the library, plan every arc and write one filled deck for each kind.

    Gives the library and, for each kind in the order of its first arc, the
    kind, its deck and its runs."""
    library = read_library(library_path, cell, header)
    planned = [(arc, kind(library, arc), *plan(library, arc)) for arc in library.arcs]
    grouped = {}
    for index, (arc, found, sides, step) in enumerate(planned):
        grouped.setdefault(found, []).extend(
            runs(library, arc, sides, points(arc, count, seed), index, max_step or step))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    decks = []
    for found, every in grouped.items():
        deck_path = folder / f"{cell}.{found}.sp"
        deck_path.write_text(deck(library, header, netlist, models, every, found))
        decks.append((found, deck_path, every))
    return library, decks


def judge(library, cell, header, netlist, models, folder, points=POINTS, seed=SEED,
          max_step=None):
    """Rows of every delay and transition table of the cell against its own ngspice runs,
    one ngspice process for each kind of arc; max_step (s) replaces each kind's own."""
    written, decks = prepare(library, cell, header, netlist, models, folder, points, seed,
                             max_step)
    every, values = [], {}
    for _, deck_path, runs_of_kind in decks:
        log_path = deck_path.with_suffix(".log")
        values.update(parse(simulate(deck_path, log_path), runs_of_kind, log_path))
        every += runs_of_kind
    return compare(written, every, values)


# ==============================================================================
# Command line
# ==============================================================================
def write_rows(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as table_file:
        writer = csv.DictWriter(table_file, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.second")
    parser.add_argument("--library", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--netlist", default=None)
    parser.add_argument("--folder", default=None)
    parser.add_argument("--csv", default=None)
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--max-step", type=float, default=None,
                        help="maximum time step (ps) in place of each kind's own, for a step study")
    arguments = parser.parse_args(argv)

    cell = arguments.cell
    if "__" not in cell:
        cell = f"{cells.LIBRARY}__{cell}"
    netlist = Path(arguments.netlist or f"build/netlists/extracted/{cell}.spice")
    folder = Path(arguments.folder or
                  f"build/run/second/{netlist.parent.name}/{arguments.corner}/{cell}")
    try:
        corner = corners.corner(arguments.corner)
        started = time.time()
        max_step = arguments.max_step * 1e-12 if arguments.max_step else None
        rows = judge(arguments.library, cell, corner.header, netlist, corners.models_path(),
                     folder, arguments.points, max_step=max_step)
    except (SecondError, corners.CornerError, kit.KitError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 2
    seconds = time.time() - started

    for label in dict.fromkeys(row["arc"] for row in rows):
        chosen = [row for row in rows if row["arc"] == label]
        row = max(chosen, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])
        verdict = "pass" if all(row["pass"] for row in chosen) else "FAIL"
        print(f"{verdict} {cell} {label}: nearest its bound {row['table']} {row['error_ps']:+.2f} ps "
              f"({row['error_pct']:+.2f}%, bound {row['bound_ps']:.2f} ps) at slew "
              f"{row['slew_ns']:.4g} ns, load {row['load_pf'] * 1e3:.4g} fF, side {row['side']}")
    print(f"{len(rows)} rows in {seconds:.1f} s, one ngspice process for each kind of arc "
          f"({folder})")
    if arguments.csv:
        write_rows(rows, arguments.csv)
    return 0 if all(row["pass"] for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main())

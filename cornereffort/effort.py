# ------------------------------------------------------------------------------
# effort.py    tau, band g and p, and saturation load
# ------------------------------------------------------------------------------
import csv
import json
import math
import re
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from cornereffort import cells, store, tables

EDGES       = ("rise", "fall")
FANOUT      = 4
S_LIMIT     = 0.05
HALVINGS    = 16
NOT_REACHED = "not reached"
CLOCK_PINS  = ("CLK", "CLK_N", "GATE_N")
OUTPUT_PINS = ("Q", "GCLK")
PS          = 1e3
FF          = 1e3
ARC_NAME    = re.compile(r"(\w+):(\w+)(?:\s+when\s+(\S.*))?")

COLUMNS = ("mode", "corner", "cell", "arc", "edge", "tau_ps", "p_inv", "fo4_ps",
           "cin_ff", "g", "p", "band_h_low", "band_h_high", "s_ref_ps",
           "saturation_load_ff", "saturation_h", "run")


class EffortError(ValueError):
    pass


@dataclass(frozen=True)
class Tau:
    tau:   float
    p_inv: float
    fo4:   float
    s_ref: float


@dataclass(frozen=True)
class Saturation:
    load:   float | None
    h:      float | None
    last_s: float

    @property
    def reached(self):
        return self.load is not None


# ==============================================================================
# Input access
# ==============================================================================
def _need(mapping, key, where):
    if not isinstance(mapping, dict) or mapping.get(key) is None:
        raise EffortError(f"{where}: missing {key}")
    return mapping[key]


def _vector(mapping, key, where):
    try:
        vector = np.asarray(_need(mapping, key, where), dtype=float)
    except (TypeError, ValueError):
        raise EffortError(f"{where}: {key} is not a list of numbers") from None
    if vector.ndim != 1 or not np.all(np.isfinite(vector)):
        raise EffortError(f"{where}: {key} is not a list of finite numbers")
    return vector


def _read(path):
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise EffortError(f"{path}: cannot be read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise EffortError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise EffortError(f"{path}: not a JSON object")
    return data


def pin_cap(data, pin):
    try:
        return store.pin_capacitance(data, pin).mean
    except store.StoreError as error:
        raise EffortError(str(error)) from None


# ==============================================================================
# Tau
# ==============================================================================
def fit_tau(tau_data):
    fanouts = _vector(tau_data, "fanouts", "tau data")
    columns = {}
    for key in ("rise", "fall", "rise_transition", "fall_transition"):
        columns[key] = _vector(tau_data, key, "tau data")
        if columns[key].shape != fanouts.shape:
            raise EffortError(f"tau data: {key} has {columns[key].size} values "
                              f"for {fanouts.size} fanouts")
        if np.any(columns[key] <= 0):
            raise EffortError(f"tau data: {key} holds a value that is not positive")
    if np.unique(fanouts).size < 2:
        raise EffortError(f"tau data: {np.unique(fanouts).size} distinct fanouts, "
                          f"at least 2 needed")
    fo4 = np.flatnonzero(fanouts == FANOUT)
    if fo4.size != 1:
        raise EffortError(f"tau data: needs exactly one fanout of {FANOUT}, has {fo4.size}")

    delay = (columns["rise"] + columns["fall"]) / 2
    slope, intercept = np.polyfit(fanouts, delay, 1)
    if not slope > 0:
        raise EffortError(f"tau data: fitted tau {slope} ns is not positive")

    k = fo4[0]
    s_ref = (columns["rise_transition"][k] + columns["fall_transition"][k]) / 2
    return Tau(tau=float(slope), p_inv=float(intercept / slope),
               fo4=float(delay[k]), s_ref=float(s_ref))


# ==============================================================================
# Bands
# ==============================================================================
def _delay_table(arc, edge):
    if edge not in EDGES:
        raise EffortError(f"edge {edge!r} is not rise or fall")
    where = f"arc {arc_label(arc)}"
    table = f"cell_{edge}"
    try:
        slews, loads, delays = tables.check_table(_need(arc, "index_1", where),
                                                  _need(arc, "index_2", where),
                                                  _need(arc, table, where))
    except tables.TableError as error:
        raise EffortError(f"{where} {table}: {error}") from None
    if loads[0] <= 0 or np.any(delays <= 0):
        raise EffortError(f"{where} {table}: loads and delays must be positive")
    return slews, loads, delays


def bands(arc, edge, cin, tau):
    slews, loads, delays = _delay_table(arc, edge)
    h = loads / cin

    rows = []
    for slew, delay in zip(slews, delays / tau.tau):
        row = []
        for k in range(h.size - 1):
            g = (delay[k + 1] - delay[k]) / (h[k + 1] - h[k])
            row.append({"slew": float(slew), "h_low": float(h[k]), "h_high": float(h[k + 1]),
                        "g": float(g), "p": float(delay[k] - g * h[k])})
        rows.append(row)
    return {"tau": tau.tau, "cin": float(cin), "bands": rows}


def _line(model, slew, load):
    # band that holds h, then g and p linear in slew
    rows = model["bands"]
    h = load / model["cin"]
    limits = [band["h_low"] for band in rows[0]] + [rows[0][-1]["h_high"]]
    k = tables.interval(np.asarray(limits), h)

    slews = [row[k]["slew"] for row in rows]
    g = tables.linear(slews, [row[k]["g"] for row in rows], slew)
    p = tables.linear(slews, [row[k]["p"] for row in rows], slew)
    return h, g, p, rows[0][k]


def model_delay(bands_or_model, slew, load):
    h, g, p, band = _line(bands_or_model, slew, load)
    return bands_or_model["tau"] * (g * h + p)


def model_sensitivity(bands_or_model, slew, load):
    h, g, p, band = _line(bands_or_model, slew, load)
    return -g * h / (g * h + p)


def figures(arc, edge, cin, tau):
    model = bands(arc, edge, cin, tau)
    h, g, p, band = _line(model, tau.s_ref, FANOUT * cin)
    return {"g": g, "p": p, "band_h_low": band["h_low"], "band_h_high": band["h_high"]}


# ==============================================================================
# Saturation
# ==============================================================================
def sensitivities(loads, delays):
    """|S| = |d ln D / d ln C_load| between adjacent simulated points."""
    return np.abs(np.diff(np.log(delays)) / np.diff(np.log(loads)))


def saturation(arc, edge, cin, tau):
    loads = _delay_table(arc, edge)[1]
    where = f"arc {arc_label(arc)} saturation"
    points = _need(arc, "saturation", f"arc {arc_label(arc)}")
    slew = float(_need(points, "slew", where))
    load = _vector(_need(points, edge, where), "loads", f"{where} {edge}")
    delay = _vector(points[edge], "delays", f"{where} {edge}")

    # checks
    if load.size != delay.size:
        raise EffortError(f"{where} {edge}: {load.size} loads but {delay.size} delays")
    if load.size < 2:
        raise EffortError(f"{where} {edge}: {load.size} points, at least 2 needed")
    if load.size > HALVINGS + 1:
        raise EffortError(f"{where} {edge}: {load.size} points, "
                          f"more than {HALVINGS} halvings")
    if np.any(load <= 0) or np.any(delay <= 0):
        raise EffortError(f"{where} {edge}: loads and delays must be positive")
    if not math.isclose(load[0], loads[-1], rel_tol=1e-3):
        raise EffortError(f"{where} {edge}: starts at {load[0]} pF, "
                          f"not at the largest index load {loads[-1]} pF")
    if not np.allclose(load[1:], load[:-1] / 2, rtol=1e-3, atol=0):
        raise EffortError(f"{where} {edge}: loads do not halve")
    if not math.isclose(slew, tau.s_ref, rel_tol=1e-2):
        raise EffortError(f"{where}: simulated at {slew} ns, s_ref is {tau.s_ref} ns")

    # sensitivity between adjacent points
    log_load = np.log(load)
    size = sensitivities(load, delay)
    middle = (log_load[:-1] + log_load[1:]) / 2

    below = np.flatnonzero(size < S_LIMIT)
    if below.size == 0:
        return Saturation(load=None, h=None, last_s=float(size[-1]))
    k = below[0]
    if k == 0:
        raise EffortError(f"{where} {edge}: |S| is {size[0]:.4f} already at the largest loads")
    if size[k] == 0:
        raise EffortError(f"{where} {edge}: equal delays at {load[k]} and {load[k + 1]} pF")

    # |S| is close to proportional to the load here, so log |S| is interpolated.
    # Interpolating |S| itself lands about 6% low with halving steps.
    t = math.log(S_LIMIT / size[k - 1]) / math.log(size[k] / size[k - 1])
    found = math.exp(middle[k - 1] + t * (middle[k] - middle[k - 1]))
    return Saturation(load=found, h=found / cin, last_s=float(size[k]))


# ==============================================================================
# Arc selection
# ==============================================================================
def _pins(arc):
    if isinstance(arc, dict):
        return _need(arc, "related_pin", "arc"), _need(arc, "pin", "arc")
    return arc.related_pin, arc.pin


def _when(arc):
    return arc.get("when") if isinstance(arc, dict) else arc.when


def arc_label(arc):
    related_pin, pin = _pins(arc)
    when = _when(arc)
    return f"{related_pin}:{pin}" if when is None else f"{related_pin}:{pin} when {when}"


def parse_arc(pattern):
    """Related pin, output and condition of an --arc value (condition None if not given)."""
    found = ARC_NAME.fullmatch(pattern.strip()) if isinstance(pattern, str) else None
    if found is None:
        raise EffortError(f"arc {pattern!r} is not written RELATED:OUTPUT or "
                          f"RELATED:OUTPUT when COND (e.g. CLK:Q when !SCE)")
    return found.group(1), found.group(2), found.group(3)


def _pin_matches(word, pin, aliases, own):
    return word == pin or (word == aliases[0] and pin in aliases and pin in own)


def arc_matches(cell, arc, pattern):
    if pattern is None:
        return True
    related, output, when = parse_arc(pattern)
    if isinstance(cell, str):
        cell = cells.lookup(cell)
    related_pin, pin = _pins(arc)
    if when is not None and _when(arc) != when:
        return False
    return (_pin_matches(related, related_pin, CLOCK_PINS, cell.inputs)
            and _pin_matches(output, pin, OUTPUT_PINS, cell.outputs))


def arc_edges(arc):
    return cells.output_edges(_need(arc, "timing_type", f"arc {arc_label(arc)}"))


# ==============================================================================
# Fit
# ==============================================================================
def _record(data, path):
    record = _need(data, "record", str(path))
    for key in ("mode", "corner"):
        _need(record, key, f"{path} record")
    return record


def _fit_cell(data, tau, arc_filter, head):
    cell = _need(data, "cell", "data")
    entry = {"record": data["record"], "cin": {}, "arcs": {}}
    rows = []
    for arc in _need(data, "arcs", "data"):
        if not arc_matches(cell, arc, arc_filter):
            continue
        name = arc_label(arc)
        if name in entry["arcs"]:
            raise EffortError(f"arc {name} appears twice")
        related_pin = arc["related_pin"]
        cin = entry["cin"][related_pin] = pin_cap(data, related_pin)
        entry["arcs"][name] = {}

        for edge in arc_edges(arc):
            model = bands(arc, edge, cin, tau)
            figure = figures(arc, edge, cin, tau)
            found = saturation(arc, edge, cin, tau)
            if found.reached:
                check = model_sensitivity(model, tau.s_ref, found.load)
                model["saturation"] = {"load": found.load, "h": found.h,
                                       "last_s": found.last_s, "model_sensitivity": check}
            else:
                model["saturation"] = {"load": NOT_REACHED, "h": NOT_REACHED,
                                       "last_s": found.last_s}
            model["figures"] = figure
            entry["arcs"][name][edge] = model

            rows.append({**head, "cell": cell, "arc": name, "edge": edge,
                         "tau_ps": tau.tau * PS, "p_inv": tau.p_inv, "fo4_ps": tau.fo4 * PS,
                         "cin_ff": cin * FF, **figure, "s_ref_ps": tau.s_ref * PS,
                         "saturation_load_ff": found.load * FF if found.reached else NOT_REACHED,
                         "saturation_h": found.h if found.reached else NOT_REACHED,
                         "run": _need(data["record"], "run", "record")})
    return cell, entry, rows


def fit(data_files, tau, arc_filter=None):
    if arc_filter is not None:
        parse_arc(arc_filter)
    tau_path = Path(tau)
    tau_data = _read(tau_path)
    tau_record = _record(tau_data, tau_path)
    try:
        constants = fit_tau(tau_data)
    except EffortError as error:
        raise EffortError(f"{tau_path}: {error}") from None

    head = {"mode": tau_record["mode"], "corner": tau_record["corner"]}
    model = {**head, "tau": {**asdict(constants), "record": tau_record}, "cells": {}}
    rows = []
    data_files = [Path(path) for path in data_files]
    for path in data_files:
        data = _read(path)
        record = _record(data, path)
        for key in ("mode", "corner"):
            if record[key] != tau_record[key]:
                raise EffortError(f"{path}: {key} {record[key]!r} disagrees with "
                                  f"{tau_path} ({tau_record[key]!r})")
        try:
            cell, entry, found = _fit_cell(data, constants, arc_filter, head)
        except ValueError as error:
            raise EffortError(f"{path}: {error}") from None
        if cell in model["cells"]:
            raise EffortError(f"{path}: cell {cell} was read from an earlier file too")
        model["cells"][cell] = entry
        rows.extend(found)

    if not rows:
        raise EffortError(f"no arc matches {arc_filter} in {len(data_files)} data files "
                          f"at {tau_record['corner']}")
    return rows, model


# ==============================================================================
# Output
# ==============================================================================
def _text(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def write_csv(rows, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([_text(row[column]) for column in COLUMNS])


def write_json(model, path):
    # one corner or a list of corners
    corners = model if isinstance(model, list) else [model]
    Path(path).write_text(json.dumps({"units": {"time": "ns", "capacitance": "pF"},
                                      "corners": corners}, indent=1) + "\n")

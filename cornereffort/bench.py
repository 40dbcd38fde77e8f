# ------------------------------------------------------------------------------
# bench.py    stimulus and measurements on one loaded circuit
# ------------------------------------------------------------------------------
import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from . import kit, measure
from .cells import EDGE_TYPES

DECKS = Path(__file__).parent / "decks"
POINTS_PER_SOURCE = 12

# Simulator settings of the delay runs. The maximum step comes from the
# convergence study in reports/benchmark.md: halving it moved no delay or
# slew of any arc by more than 0.1 ps. The inverter's slow input at the
# smallest load needs 5 ps, and every flip-flop, latch and clock gate allows
# 20 ps. The default tolerances left 2 to 5 ps of noise on 25 ps output
# slews whatever the step, so both are tightened.
OPTIONS = "method=gear reltol=1e-5 trtol=0.05"
MAX_STEP = 5e-12
STORAGE_MAX_STEP = 20e-12


def cell_max_step(cell):
    return STORAGE_MAX_STEP if cell.clock else MAX_STEP

# output must sit within this share of the swing before the next edge
SETTLE_SHARE = 0.02
# edges that set up a state run at the kit's smallest index slew (ns)
PREP_SLEW = 0.01
# gap after a latch's closing edge before its data moves
EDGE_GAP = 0.1e-9
# capacitance window in clock-to-output delays after the ramp
CHARGE_DELAYS = 5
# first window before calibration, doubled at most this many times
CALIBRATION_WINDOW = 8e-9
CALIBRATION_DOUBLINGS = 3


class BenchError(RuntimeError):
    pass


def kit_grid(corner, cell, arc):
    """Index slews (ns) and loads (pF) of the kit's delay table of one arc."""
    index = kit.read_table(corner.header.file, cell.name, arc.pin, arc.related_pin,
                           f"cell_{arc.edges[0]}", arc.timing_type if cell.clock else None)
    return list(index.index_1), list(index.index_2)


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_hashes():
    # the sweep's own decks; second.sp belongs to the kit-shift check
    return {name: file_hash(DECKS / name) for name in ("cell.sp", "fanout.sp")}


@dataclass(frozen=True)
class Point:
    """One bench point: input slew (ns) and output load (pF)."""
    slew: float
    load: float


# ==============================================================================
# Stimulus
# ==============================================================================
def ramp_time(thresholds, slew, rising):
    """Full ramp (s) whose threshold-to-threshold time over derate is slew (ns)."""
    t = thresholds
    share = (t.slew_upper_rise - t.slew_lower_rise) if rising else \
            (t.slew_upper_fall - t.slew_lower_fall)
    return slew * 1e-9 * t.slew_derate / share


class Stimulus:
    """PWL corners per input pin, built edge by edge."""

    def __init__(self, pins, vdd, initial):
        self.vdd = vdd
        self.corners = {pin: [(0.0, vdd * initial[pin])] for pin in pins}

    def level(self, pin):
        return self.corners[pin][-1][1]

    def ramp(self, pin, start, duration, high):
        target = self.vdd if high else 0.0
        self.corners[pin].append((start, self.level(pin)))
        self.corners[pin].append((start + duration, target))

    def point(self, pin, time, volts):
        self.corners[pin].append((time, volts))

    def params(self, stop):
        values = {}
        for pin, corners in self.corners.items():
            if len(corners) > POINTS_PER_SOURCE:
                raise BenchError(f"pin {pin}: {len(corners)} PWL corners, "
                                 f"the deck holds {POINTS_PER_SOURCE}")
            times = [t for t, _ in corners]
            if any(b <= a for a, b in zip(times, times[1:])):
                raise BenchError(f"pin {pin}: PWL times not increasing: {times}")
            padded = list(corners)
            while len(padded) < POINTS_PER_SOURCE:
                padded.append((max(stop, padded[-1][0]) + 1e-9 * len(padded), padded[-1][1]))
            for k, (t, v) in enumerate(padded):
                values[f"{pin.lower()}_t{k}"] = t
                values[f"{pin.lower()}_v{k}"] = v
        return values


def source_lines(pins):
    lines = []
    for pin in pins:
        corners = " ".join(f"{{{pin.lower()}_t{k}}} {{{pin.lower()}_v{k}}}"
                           for k in range(POINTS_PER_SOURCE))
        lines.append(f"v{pin.lower():<7} {pin:<5} 0  PWL({corners})")
    return "\n".join(lines)


def param_lines(pins):
    lines = []
    for pin in pins:
        for k in range(POINTS_PER_SOURCE):
            lines.append(f".param {pin.lower()}_t{k} = {k * 1e-9:g}")
            lines.append(f".param {pin.lower()}_v{k} = 0")
    return "\n".join(lines)


# ==============================================================================
# Bench
# ==============================================================================
class Bench:
    """One cell at one corner, loaded once, every point by alter."""

    def __init__(self, engine, cell, corner, mode, netlist, ports, models,
                 options=OPTIONS, max_step=None):
        self.engine = engine
        self.cell = cell
        self.corner = corner
        self.mode = mode
        self.netlist = Path(netlist)
        self.vdd = corner.header.vdd
        self.thresholds = corner.header.thresholds
        self.max_step = max_step or cell_max_step(cell)
        self.options = options
        template = (DECKS / "cell.sp").read_text()
        deck = template.format(
            cell=cell.name, corner=corner.name, mode=mode,
            models=models, section=corner.header.process,
            netlist=self.netlist.resolve(), temperature=corner.header.temperature,
            options=options, vdd=self.vdd, load="1e-15",
            stimulus_params=param_lines(cell.inputs),
            sources=source_lines(cell.inputs),
            ports=" ".join(ports), output=cell.outputs[0])
        engine.load(deck)
        self.calibration_window = CALIBRATION_WINDOW
        self.settles = {}
        self.delay_ref = None
        self.clock_arc = next((arc for arc in cell.arcs if arc.timing_type in EDGE_TYPES), None)

    def what(self, measurement, point):
        return (f"{self.cell.name} at {self.corner.name}, {measurement}, "
                f"slew {point.slew:.6g} ns, load {point.load:.6g} pF")

    def ramp_time(self, slew, rising):
        return ramp_time(self.thresholds, slew, rising)

    def settle(self, load, arc=None):
        """Time allowed after an input edge for the output to settle (s).

        Without an arc, the longest of the arcs calibrated so far.
        """
        chosen = [found for label, found in self.settles.items()
                  if arc is None or label == arc.label]
        if not chosen:
            return self.calibration_window
        return max(found.window(load) for found in chosen)

    def simulate(self, stimulus, load, stop, vectors, max_step=None, options=None):
        params = stimulus.params(stop)
        params["load"] = load * 1e-12
        return self.engine.run(params, stop, max_step or self.max_step, vectors,
                               options or self.options)

    def check_settled(self, run, node, high, at, what):
        target = self.vdd if high else 0.0
        measure.settled(run["time"], run[node.lower()], target, SETTLE_SHARE * self.vdd, at,
                        f"{what}, {node} before the next edge")

    def stimulus(self, levels, what):
        missing = sorted(set(self.cell.inputs) - set(levels))
        if missing:
            raise BenchError(f"{what}: no level for input {', '.join(missing)}")
        return Stimulus(self.cell.inputs, self.vdd, levels)

    # ==========================================================================
    # Window calibration
    # ==========================================================================
    def calibrate(self, arc, slews, loads):
        """Settling times of one arc at the smallest and largest load, every side state."""
        results = []
        for load in (loads[0], loads[-1]):
            point = Point(slews[0], load)
            for doubling in range(CALIBRATION_DOUBLINGS + 1):
                try:
                    results.append(self.side_edges(arc, point))
                    break
                except measure.MeasureError:
                    if doubling == CALIBRATION_DOUBLINGS:
                        raise
                    self.calibration_window *= 2
        low, high = (max(delay + 3 * transition for state in result
                         for delay, transition in state.values()) * 1e-9
                     for result in results)
        self.settles[arc.label] = Settle(low, high, loads[0], loads[-1])
        if self.delay_ref is None:
            self.delay_ref = max(delay for state in results[0]
                                 for delay, _ in state.values()) * 1e-9

    # ==========================================================================
    # Output edges
    # ==========================================================================
    def edges(self, arc, point):
        """Largest delay and transition (ns) of each output edge over the side states."""
        return self.slowest(arc, point)[0]

    def slowest(self, arc, point):
        """Largest delay and transition of each edge, and which state gave each."""
        return slowest(self.side_edges(arc, point), arc.edges)

    def side_edges(self, arc, point):
        """Delay and transition (ns) of each output edge, one dict per side state."""
        if arc.timing_type in EDGE_TYPES:
            run = self._clock_to_output
        elif arc.timing_type in ("clear", "preset"):
            run = self._clear
        elif arc.timing_type == "combinational":
            run = self._combinational
        else:
            raise BenchError(f"{self.cell.name} arc {arc.label}: no bench for timing_type "
                             f"{arc.timing_type}")
        return [run(arc, point, state) for state in arc.side_states]

    def _state_text(self, arc, state):
        text = ", ".join(f"{pin}={level}" for pin, level in state.items())
        return f"{arc.label}" + (f" ({text})" if text else "")

    def _clock_to_output(self, arc, point, state):
        clock, data, output = arc.related_pin, arc.data, arc.pin
        active = EDGE_TYPES[arc.timing_type]
        what = self.what(f"clock to output {self._state_text(arc, state)}", point)
        active_ramp = self.ramp_time(point.slew, active)
        inactive_ramp = self.ramp_time(point.slew, not active)
        rise_ramp = self.ramp_time(point.slew, True)
        fall_ramp = self.ramp_time(point.slew, False)
        window = max(rise_ramp, fall_ramp) + self.settle(point.load, arc)
        stimulus = self.stimulus({**self.cell.levels, **state, clock: int(not active), data: 0},
                                 what)

        # store a 0 first, then capture 1 and 0
        t = 0.2e-9
        stimulus.ramp(clock, t, active_ramp, active)
        self._prepare(stimulus, data, t + window, inactive_ramp, True)
        t += window
        stimulus.ramp(clock, t, inactive_ramp, not active)
        t += window
        rise_start = t
        stimulus.ramp(clock, t, active_ramp, active)
        self._prepare(stimulus, data, t + window, inactive_ramp, False)
        t += window
        stimulus.ramp(clock, t, inactive_ramp, not active)
        t += window
        fall_start = t
        stimulus.ramp(clock, t, active_ramp, active)
        stop = t + window

        run = self.simulate(stimulus, point.load, stop, [clock, output])
        self.check_settled(run, output, False, rise_start, what)
        self.check_settled(run, output, True, fall_start, what)
        self.check_settled(run, output, False, stop, what)
        time, vin, vout = run["time"], run[clock.lower()], run[output.lower()]
        rise = measure.edge(time, vin, vout, self.vdd, self.thresholds, active, True,
                            rise_start, fall_start, f"{what}, {output} rise")
        fall = measure.edge(time, vin, vout, self.vdd, self.thresholds, active, False,
                            fall_start, stop, f"{what}, {output} fall")
        return {"rise": (rise[0] * 1e9, rise[1] * 1e9), "fall": (fall[0] * 1e9, fall[1] * 1e9)}

    def _prepare(self, stimulus, data, settled, inactive_ramp, high):
        """The data edge for the next active edge, once the output has settled at the
        given time: a flip-flop takes it then, a latch after its closing edge.

        The edge is fast whatever the arc's slew. At the clock's own slew of
        5 ns, sdfxtp_2's scan data crossed 3.15 ns before the next clock edge
        at low_vdd, inside its 3.2 ns falling setup.
        """
        start = settled
        if self.cell.state.get("group") == "latch":
            start += inactive_ramp + EDGE_GAP
        stimulus.ramp(data, start, self.ramp_time(PREP_SLEW, high), high)

    def _combinational(self, arc, point, state):
        related, output = arc.related_pin, arc.pin
        what = self.what(f"input to output {self._state_text(arc, state)}", point)
        ramp = self.ramp_time(point.slew, True)
        fall_ramp = self.ramp_time(point.slew, False)
        window = max(ramp, fall_ramp) + self.settle(point.load, arc)
        negative = arc.timing_sense == "negative_unate"
        stimulus = self.stimulus({**self.cell.levels, **state, related: 0}, what)

        t = 0.2e-9
        first_start = t
        stimulus.ramp(related, t, ramp, True)
        t += window
        second_start = t
        stimulus.ramp(related, t, fall_ramp, False)
        stop = t + window

        run = self.simulate(stimulus, point.load, stop, [related, output])
        self.check_settled(run, output, negative, first_start, what)
        self.check_settled(run, output, not negative, second_start, what)
        self.check_settled(run, output, negative, stop, what)
        time, vin, vout = run["time"], run[related.lower()], run[output.lower()]
        first = measure.edge(time, vin, vout, self.vdd, self.thresholds, True, not negative,
                             first_start, second_start, f"{what}, {output} first edge")
        second = measure.edge(time, vin, vout, self.vdd, self.thresholds, False, negative,
                              second_start, stop, f"{what}, {output} second edge")
        rise, fall = (second, first) if negative else (first, second)
        return {"rise": (rise[0] * 1e9, rise[1] * 1e9), "fall": (fall[0] * 1e9, fall[1] * 1e9)}

    def _clear(self, arc, point, state):
        """A clear after a stored 1 (a preset after a stored 0), side inputs moved first."""
        related, output = arc.related_pin, arc.pin
        what = self.what(f"{arc.timing_type} {self._state_text(arc, state)}", point)
        if self.clock_arc is None:
            raise BenchError(f"{what}: the cell has no clock arc to store a state")
        clock, data = self.clock_arc.related_pin, self.clock_arc.data
        active = EDGE_TYPES[self.clock_arc.timing_type]
        stored = 1 if arc.timing_type == "clear" else 0
        rest = self.cell.levels
        asserting = not rest[related]
        window = max(self.ramp_time(point.slew, True), self.ramp_time(point.slew, False))
        stimulus = self.stimulus({**rest, data: stored}, what)

        # store, then bring the clock and data to the side state
        t = 0.2e-9
        stimulus.ramp(clock, t, self.ramp_time(point.slew, active), active)
        t += window + self.settle(point.load)
        moved = False
        for pin, after in ((clock, int(active)), (data, stored)):
            if state.get(pin, after) != after:
                high = bool(state[pin])
                stimulus.ramp(pin, t, self.ramp_time(point.slew, high), high)
                t += window + 0.1e-9
                moved = True
        if moved:
            t += self.settle(point.load)

        start = t
        stimulus.ramp(related, t, self.ramp_time(point.slew, asserting), asserting)
        stop = t + window + self.settle(point.load, arc)

        run = self.simulate(stimulus, point.load, stop, [related, output])
        self.check_settled(run, output, bool(stored), start, what)
        self.check_settled(run, output, not stored, stop, what)
        time, vin, vout = run["time"], run[related.lower()], run[output.lower()]
        found = measure.edge(time, vin, vout, self.vdd, self.thresholds, asserting, not stored,
                             start, stop, f"{what}, {output} edge")
        edge = "fall" if stored else "rise"
        return {edge: (found[0] * 1e9, found[1] * 1e9)}

    # ==========================================================================
    # Pin capacitance
    # ==========================================================================
    def capacitance(self, pin, slew, state=None):
        """Charge over swing (pF) of one input pin, rising and falling, with the
        other inputs at the levels of state (default: their rest levels).

        The other inputs take their levels from the start with the clock at rest,
        a clock pulse stores what they capture, and the clock then goes to its
        level in state; so the clock pin's own edges keep the stored state.
        """
        if self.delay_ref is None:
            raise BenchError("capacitance needs the calibrated clock-to-output delay")
        point = Point(slew, 0.0005)
        levels = {**self.cell.levels, **(state or {})}
        what = self.what(f"capacitance of {pin}" + (
            f" ({', '.join(f'{name}={level}' for name, level in state.items())})"
            if state else ""), point)
        if state and (pin in state or set(state) - set(self.cell.inputs)):
            raise BenchError(f"{what}: the state names {', '.join(sorted(state))}, "
                             f"not the other inputs of {', '.join(self.cell.inputs)}")

        def window(high):
            return self.ramp_time(slew, high) + CHARGE_DELAYS * self.delay_ref

        clock = self.cell.clock
        start = dict(levels)
        if clock is not None:
            start[clock] = self.cell.levels[clock]
        start[pin] = self.cell.levels[pin]
        stimulus = self.stimulus(start, what)

        t = 0.2e-9
        if clock is not None:
            rest = bool(self.cell.levels[clock])
            moves = [not rest, rest]
            if clock != pin and levels[clock] != rest:
                moves.append(not rest)
            for high in moves:
                stimulus.ramp(clock, t, self.ramp_time(slew, high), high)
                t += window(high)
        first_high = not start[pin]
        first_start = t
        stimulus.ramp(pin, t, self.ramp_time(slew, first_high), first_high)
        t += window(first_high)
        second_start = t
        stimulus.ramp(pin, t, self.ramp_time(slew, not first_high), not first_high)
        stop = t + window(not first_high)

        source = f"v{pin.lower()}#branch"
        run = self.simulate(stimulus, point.load, stop, [source])
        first = measure.charge(run["time"], run[source], first_start, second_start, what)
        second = measure.charge(run["time"], run[source], second_start, stop, what)
        rise, fall = (first, -second) if first_high else (second, -first)
        return rise / self.vdd * 1e12, fall / self.vdd * 1e12


# ==============================================================================
# Side states
# ==============================================================================
@dataclass(frozen=True)
class Settle:
    low: float
    high: float
    load_low: float
    load_high: float

    def window(self, load):
        share = max(0.0, (load - self.load_low) / (self.load_high - self.load_low))
        return 1.5 * (self.low + (self.high - self.low) * share) + 0.2e-9


def slowest(results, edges):
    """Per output edge, the largest delay and the largest transition apart.

    Returns (delay, transition) per edge and, per edge, the index of the side
    state of each; a tie keeps the first state. The state of the largest delay
    need not have the slowest edge, so each table takes its own worst.
    """
    if not results:
        raise BenchError("no side state was measured")
    picked, index = {}, {}
    for edge in edges:
        for position, result in enumerate(results):
            if edge not in result:
                raise BenchError(f"side state {position} has no {edge} edge")
        delay = max(range(len(results)), key=lambda position: results[position][edge][0])
        transition = max(range(len(results)), key=lambda position: results[position][edge][1])
        picked[edge] = (results[delay][edge][0], results[transition][edge][1])
        index[edge] = (delay, transition)
    return picked, index

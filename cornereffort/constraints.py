# ------------------------------------------------------------------------------
# constraints.py    setup, hold, recovery, removal and pulse-width benches
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import itertools
import sys
from pathlib import Path

import numpy as np

from . import cells, corners, kit, measure, search, store
from .bench import EDGE_GAP, PREP_SLEW, SETTLE_SHARE, Bench, BenchError, kit_grid
from .engine import Engine, EngineError
from .cells import EDGE_TYPES, evaluate
from .search import Sample

# an output that must not move may stray this share of the supply from its rail
PEAK_SHARE = 0.10
START = 0.2e-9

# Simulator settings of a corner whose table entry gives none. Every corner of
# corners.toml gives its own, chosen by a convergence study (reports/benchmark.md,
# section 1.1); these held every grid corner at hot and seven steep points at
# low_vdd within 0.5 ps.
OPTIONS = "method=gear reltol=1e-5 trtol=0.05"
MAX_STEP = 20e-12
# How much longer than the settle window an output that must not move is watched,
# where the corner gives no constraint_watch: the longest that corners.toml gives.
WATCH = 400e-9

# What the cell went through before the measured edges. While RESET_B holds
# the clear, nodes of the series stacks that it gates float, and a clock pulse
# under clear charges them, so a cell in use can start from either. In the same
# way a multiplexer input that the select cuts off leaves its stack's inner node
# where its last level set it, so a flip-flop's checks also run after each
# cut-off side input has moved away from its level and back.
HISTORIES = ("dc", "clocked", "toggled")

RELATED_EDGE = {"setup_rising": True, "hold_rising": True, "setup_falling": False,
                "hold_falling": False, "recovery_rising": True, "removal_rising": True,
                "recovery_falling": False, "removal_falling": False}


class ConstraintError(RuntimeError):
    pass


class StateError(ConstraintError):
    """A history that left the output away from its old level before the measured edges."""

    def __init__(self, text, volts):
        super().__init__(text)
        self.volts = volts


# ==============================================================================
# Input edges placed by their threshold crossing
# ==============================================================================
class Sequence:
    def __init__(self, bench, levels, what, window):
        self.bench = bench
        self.vdd = bench.vdd
        self.thresholds = bench.thresholds
        self.stimulus = bench.stimulus(levels, what)
        self.what = what
        self.window = window
        self.cursor = START

    def prep(self, pin, high, settle=True):
        """A fast edge that sets up the state, at the cursor; the cursor moves past it."""
        ramp = self.bench.ramp_time(PREP_SLEW, high)
        self.stimulus.ramp(pin, self.cursor, ramp, high)
        self.cursor += ramp + (self.window if settle else EDGE_GAP)

    def share(self, high):
        # part of a full ramp before its threshold crossing
        t = self.thresholds
        return t.input_rise if high else 1 - t.input_fall

    def edge(self, pin, cross, slew, high):
        ramp = self.bench.ramp_time(slew, high)
        start = cross - self.share(high) * ramp
        self.stimulus.ramp(pin, start, ramp, high)
        return start

    def pulse(self, pin, cross, width, slew, high):
        """A pulse whose two threshold crossings lie width apart.

        A pulse shorter than its ramps turns back before the far rail, so
        its edges keep their slope and the peak falls short.
        """
        out_ramp = self.bench.ramp_time(slew, high)
        back_ramp = self.bench.ramp_time(slew, not high)
        first = self.share(high)
        back = 1 - self.share(not high)
        start = cross - first * out_ramp
        rest = self.stimulus.level(pin)
        peak_time = (cross + width + back * back_ramp + start * back_ramp / out_ramp) / \
            (1 + back_ramp / out_ramp)
        excursion = (peak_time - start) / out_ramp
        if excursion < 1:
            level = rest + (1 if high else -1) * excursion * self.vdd
            self.stimulus.point(pin, start, rest)
            self.stimulus.point(pin, peak_time, level)
            self.stimulus.point(pin, peak_time + excursion * back_ramp, rest)
        else:
            self.stimulus.ramp(pin, start, out_ramp, high)
            self.stimulus.ramp(pin, cross + width - (1 - back) * back_ramp, back_ramp, not high)
        return start


# ==============================================================================
# Output outcomes
# ==============================================================================
def moved(bench, run, output, high, trigger, begin, stop):
    """The output ends at its new rail: delay from the trigger's crossing to its last crossing."""
    time, volts = run["time"], run[output.lower()]
    target = bench.vdd if high else 0.0
    if time[-1] < stop - measure.END_ALLOWANCE or \
            abs(float(np.interp(stop, time, volts)) - target) > SETTLE_SHARE * bench.vdd:
        return Sample(reached=False)
    t = bench.thresholds
    level = (t.output_rise if high else t.output_fall) * bench.vdd
    inside = (time >= begin) & (time <= stop)
    above = volts >= level
    crossings = np.nonzero((~above[:-1] & above[1:]) if high else (above[:-1] & ~above[1:]))[0]
    crossings = [k for k in crossings if inside[k] or inside[k + 1]]
    if not crossings:
        return Sample(reached=False)
    k = crossings[-1]
    at = time[k] + (level - volts[k]) * (time[k + 1] - time[k]) / (volts[k + 1] - volts[k])
    return Sample(reached=True, delay=float(at) - trigger)


def stayed(bench, run, output, high, begin, stop):
    """The output never strays more than PEAK_SHARE from its rail and ends on it."""
    time, volts = run["time"], run[output.lower()]
    target = bench.vdd if high else 0.0
    if time[-1] < stop - measure.END_ALLOWANCE:
        return Sample(reached=False)
    inside = (time >= begin) & (time <= stop)
    if not inside.any():
        return Sample(reached=False)
    peak = float(np.max(np.abs(volts[inside] - target)))
    final = abs(float(np.interp(stop, time, volts)) - target)
    return Sample(reached=peak <= PEAK_SHARE * bench.vdd and final <= SETTLE_SHARE * bench.vdd)


def settled_low(bench, run, output, begin, stop):
    """The output falls within PEAK_SHARE of ground and stays there to the end."""
    time, volts = run["time"], run[output.lower()]
    if time[-1] < stop - measure.END_ALLOWANCE:
        return Sample(reached=False)
    limit = PEAK_SHARE * bench.vdd
    inside = np.nonzero((time >= begin) & (time <= stop) & (volts <= limit))[0]
    if not inside.size:
        return Sample(reached=False)
    after = (time >= time[inside[0]]) & (time <= stop)
    final = float(np.interp(stop, time, volts))
    return Sample(reached=float(np.max(volts[after])) <= limit and
                  final <= SETTLE_SHARE * bench.vdd)


# ==============================================================================
# Constraint benches
# ==============================================================================
class Constraints:
    """The checks of one cell on a loaded, calibrated bench."""

    def __init__(self, bench, degrade, load):
        if bench.clock_arc is None and bench.cell.state.get("group") != "statetable":
            raise BenchError(f"{bench.cell.name}: constraints need a clock arc")
        self.bench = bench
        self.cell = bench.cell
        self.degrade = degrade
        self.load = load
        self.runs = 0
        self.searches = 0
        self.warm = 0
        self.confirmed = 0
        self.max_step = bench.corner.constraint_step or MAX_STEP
        self.options = bench.corner.constraint_options or OPTIONS
        self.watch = watch_of(bench.corner)

    def counts(self):
        """Runs, searches, searches found from a narrow bracket next to a guess, and
        histories run at another history's two ends, so far."""
        return {"runs": self.runs, "searches": self.searches, "warm": self.warm,
                "confirmed": self.confirmed}

    def window(self):
        return self.bench.settle(self.load)

    def simulate(self, sequence, stop, output):
        self.runs += 1
        return self.bench.simulate(sequence.stimulus, self.load, stop, [output],
                                   self.max_step, self.options)

    def what(self, check, edge, slews, state, history):
        text = ", ".join(f"{pin}={level}" for pin, level in state.items())
        slew_text = ", ".join(f"{slew:.6g}" for slew in slews)
        return (f"{self.cell.name} at {self.bench.corner.name}, {check.label} {edge}"
                + (f" ({text})" if text else "") + f", slews ({slew_text}) ns, "
                + history_text(history, check.related_pin))

    # ==========================================================================
    # Search over side states and histories
    # ==========================================================================
    def value(self, check, edge, slews, table=None, at=None):
        """Constraint (ns) of one table entry, the largest over the side states and
        histories: (value, side state, search result, history).

        With a table and the entry's position in it, every search starts from
        the values that the table's earlier entries found at the same side state
        and history. A history after the first is run at the two offsets where
        the first one's search ended, and searched in full only where an outcome
        differs there.
        """
        results = []
        start = search.half_width([s * 1e-9 for s in slews], self.bench.delay_ref)
        first, *others = self.histories(check)
        probes = {history: self.probes(check, edge, slews, history)
                  for history in (first, *others)}
        for position, (state, what, measure_at) in enumerate(probes[first]):
            found = self.find(check, measure_at, start, what, table_key(state, first), table,
                              at)
            results.append((found.value * 1e9, state, found, first))
            for history in others:
                _, what, measure_at = probes[history][position]
                passing, failing, known = search.confirm(measure_at, found, start,
                                                         self.degrade)
                self.confirmed += 1
                if passing and not failing:
                    if table:
                        table.found.setdefault(table_key(state, history), {})[at] = found.value
                    continue
                again = self.find(check, measure_at, start, what, table_key(state, history),
                                  table, at, known)
                results.append((again.value * 1e9, state, again, history))
        return worst(results)

    def find(self, check, measure_at, start, what, key, table=None, at=None, known=None):
        """One full or warm-started search, kept in the table under its key (side state
        and history)."""
        lower = 0.0 if check.timing_type == "min_pulse_width" else None
        near = table.near(key, at) if table else None
        try:
            found = search.find(measure_at, start, self.degrade, what, lower=lower, near=near,
                                timed=table.timed(key) if table else True, known=known)
        except search.SearchError as error:
            raise ConstraintError(str(error)) from None
        self.searches += 1
        self.warm += found.warm
        if table:
            table.found.setdefault(key, {})[at] = found.value
            table.delays.setdefault(key, found.reference is not None)
        return found

    def outcomes(self, check, edge, slews, offsets, history=None):
        """Pass or fail at each offset (s) of one entry, for every side state that moves
        the output: (state, offset, passes, sample, the delay limit or None)."""
        rows = []
        start = search.half_width([s * 1e-9 for s in slews], self.bench.delay_ref)
        for state, what, measure_at in self.probes(check, edge, slews,
                                                   history or self.histories(check)[0]):
            relaxed = measure_at(start)
            if not relaxed.reached:
                raise ConstraintError(f"{what}: the relaxed end of the bracket fails")
            limit = relaxed.delay * (1 + self.degrade) if relaxed.delay is not None else None
            for offset in offsets:
                sample = measure_at(offset)
                rows.append((state, offset, search.passes(sample, relaxed.delay, self.degrade),
                             sample, limit))
        return rows

    def history_rows(self, check, edge, slews, first, second):
        """HistoryRow of every side state of one entry, for the history study."""
        rows = []
        start = search.half_width([s * 1e-9 for s in slews], self.bench.delay_ref)
        pairs = zip(self.probes(check, edge, slews, first),
                    self.probes(check, edge, slews, second))
        for (state, what, measure_first), (_, other, measure_second) in pairs:
            row = HistoryRow(check.label, edge, tuple(slews), state)
            before = self.runs
            try:
                found = self.find(check, measure_first, start, what,
                                  table_key(state, first))
                row.value, row.failing = found.value, found.failing
            except StateError as error:
                row.first_volts = error.volts
            if row.value is not None:
                try:
                    passing, failing, known = search.confirm(measure_second, found, start,
                                                             self.degrade)
                    row.second_passes, row.second_fails = passing, not failing
                    if row.differs:
                        again = self.find(check, measure_second, start, other,
                                          table_key(state, second), known=known)
                        row.second_value = again.value
                except StateError as error:
                    row.second_volts = error.volts
            row.runs = self.runs - before
            rows.append(row)
        return rows

    def probes(self, check, edge, slews, history):
        """(side state, its name, measure function) of every side state that moves the
        output; an error where none does."""
        found = []
        for state in check.side_states:
            for captured in self.captured_values(check, state):
                what = self.what(check, edge, slews, {**state, **captured}, history)
                measure_at = self.probe(check, edge, slews, state, captured, what, history)
                if measure_at is not None:
                    found.append(({**state, **captured}, what, measure_at))
        if not found:
            raise ConstraintError(f"{self.what(check, edge, slews, {}, history)}: no side "
                                  f"state moves the output")
        return found

    def captured_values(self, check, state):
        # pulse widths store either level; other checks have one case per state
        if check.timing_type == "min_pulse_width" and check.pin != self.reset_pin():
            return ({"stored": 0}, {"stored": 1})
        return ({},)

    def asserted(self, reset):
        return next(level for level in (0, 1)
                    if evaluate(self.cell.state["clear"], {reset: level}))

    def reset_pin(self):
        clear = self.cell.state.get("clear")
        return clear.lstrip("!") if clear else None

    def histories(self, check):
        """The check's histories, its bench's own where the cell table names none."""
        if check.histories:
            return check.histories
        # a flip-flop's data pins and every pulse width store their old state by edges
        flop_data = self.cell.state.get("group") == "ff" and \
            check.timing_type.startswith(("setup", "hold"))
        return ("clocked",) if flop_data or check.timing_type == "min_pulse_width" else ("dc",)

    def probe(self, check, edge, slews, state, captured, what, history):
        group = self.cell.state.get("group")
        rising = edge == "rise"
        if history not in HISTORIES:
            raise BenchError(f"{what}: no history {history!r} (known: {', '.join(HISTORIES)})")
        if history == "toggled" and not (group == "ff" and
                                         check.timing_type.startswith(("setup", "hold"))):
            raise BenchError(f"{what}: only a flip-flop's setup and hold run after "
                             f"cut-off inputs toggled")
        if check.timing_type == "min_pulse_width":
            # a pulse width's bench stores its old state by edges of its own
            if history != "clocked":
                raise BenchError(f"{what}: a pulse width has no history but its own")
            if check.pin == self.reset_pin():
                return self.clear_pulse(check, rising, slews[0], state, what)
            if group == "ff":
                return self.clock_pulse(check, rising, slews[0], state, captured["stored"], what)
            if group == "latch":
                return self.enable_pulse(check, rising, slews[0], state, captured["stored"],
                                         what)
            if group == "statetable":
                return self.gate_pulse(check, rising, slews[0], state, captured["stored"], what)
        elif check.timing_type.startswith(("recovery", "removal")):
            return self.reset_release(check, slews, state, what, history)
        elif check.timing_type.startswith(("setup", "hold")):
            if group == "ff":
                return self.flop_data(check, rising, slews, state, what, history)
            if group == "latch":
                return self.latch_data(check, rising, slews, state, what, history)
            if group == "statetable":
                return self.gate_enable(check, rising, slews, state, what, history)
        raise BenchError(f"{what}: no bench for {check.timing_type} on a {group} cell")

    # ==========================================================================
    # Placing the constrained and the related edge
    # ==========================================================================
    def order(self, offset, begin, related_first):
        """Crossings (related, constrained) of the two edges.

        The offset runs from the edge that comes first at a positive offset,
        the related one where related_first, to the other.
        """
        if offset >= 0:
            first, second = begin, begin + offset
        else:
            first, second = begin - offset, begin
        return (first, second) if related_first else (second, first)

    def lead(self, slews):
        return max(self.bench.ramp_time(slew, high) for slew in slews for high in (True, False))

    def sequence(self, levels, what):
        return Sequence(self.bench, levels, what, self.window())

    def pulse_related(self, sequence, pin, history):
        """The clocked history: the related pin away from its level and back, each edge
        settled before the next."""
        if history == "clocked":
            rest = sequence.stimulus.level(pin) > 0
            sequence.prep(pin, not rest)
            sequence.prep(pin, rest)

    def stop(self, last, lead, window, stays):
        """End of a run whose last input edge crosses at last: the settle window after
        it, and the watch beyond where the output must not move, because a latch left
        between its states can resolve long after the window."""
        return last + lead + window + (self.watch if stays else 0.0)

    def pair(self, sequence, check, slews, offset, related_first, related_high, pin_high, old,
             stays=False):
        """The related and the constrained edge at the offset, after the set-up; one run.

        The output must sit at its old level when the first of the two edges
        starts, or the history has not set the state that the check changes.
        """
        lead = self.lead(slews)
        begin = sequence.cursor + lead
        related_at, pin_at = self.order(offset, begin, related_first)
        related_start = sequence.edge(check.related_pin, related_at, slews[0], related_high)
        pin_start = sequence.edge(check.pin, pin_at, slews[1], pin_high)
        stop = self.stop(max(related_at, pin_at), lead, sequence.window, stays)
        output = self.cell.outputs[0]
        run = self.simulate(sequence, stop, output)
        placed = Placed(related_at, related_start, pin_at, pin_start, stop)
        volts = float(np.interp(placed.first_start, run["time"], run[output.lower()]))
        if abs(volts - old * self.bench.vdd) > SETTLE_SHARE * self.bench.vdd:
            raise StateError(f"{sequence.what}, offset {offset * 1e12:.1f} ps: {output} at "
                             f"{volts:.3f} V before the measured edges, not at its old level "
                             f"{old}", volts)
        return run, placed

    # ==========================================================================
    # Flip-flop data pins
    # ==========================================================================
    def flop_data(self, check, rising, slews, state, what, history):
        clock, output, pin = check.related_pin, self.cell.outputs[0], check.pin
        active = RELATED_EDGE[check.timing_type]
        new, old = int(rising), int(not rising)
        next_state = self.cell.state["next_state"]
        levels = {**self.cell.levels, **state}
        captured_old = evaluate(next_state, {**levels, pin: old})
        captured_new = evaluate(next_state, {**levels, pin: new})
        if captured_old == captured_new:
            return None
        setup = check.timing_type.startswith("setup")
        target = captured_new if setup else captured_old
        toggled = ()
        if history == "toggled":
            toggled = cut_off(next_state, {**levels, pin: old}, check.free)
            if not toggled:
                raise BenchError(f"{what}: no side input is cut off before the measured edges")

        def measure_at(offset):
            # store the value the measured edge must change; from the DC point
            # the feedback loop picks a value of its own, which pair refuses
            stored = old if setup else new
            sequence = self.sequence({**levels, clock: int(not active), pin: stored}, what)
            if history in ("clocked", "toggled"):
                sequence.prep(clock, active)
                sequence.prep(clock, not active, settle=setup)
            if not setup:
                sequence.prep(pin, bool(old))
            # each cut-off input away from its level and back, while it stays cut off
            for side in toggled:
                sequence.prep(side, not levels[side])
                sequence.prep(side, bool(levels[side]))
            run, at = self.pair(sequence, check, slews, offset, not setup, active, rising,
                                1 - target)
            return moved(self.bench, run, output, bool(target), at.related, at.related_start,
                         at.stop)
        return measure_at

    # ==========================================================================
    # Reset release
    # ==========================================================================
    def reset_release(self, check, slews, state, what, history):
        clock, output, reset = check.related_pin, self.cell.outputs[0], check.pin
        active = RELATED_EDGE[check.timing_type]
        asserted = self.asserted(reset)
        recovery = check.timing_type.startswith("recovery")

        def measure_at(offset):
            # the clear holds the output low from the start, so no clock edge stores it
            sequence = self.sequence({**self.cell.levels, **state, clock: int(not active),
                                      reset: asserted}, what)
            self.pulse_related(sequence, clock, history)
            run, at = self.pair(sequence, check, slews, offset, not recovery, active,
                                not asserted, 0, stays=not recovery)
            if recovery:
                return moved(self.bench, run, output, True, at.related, at.related_start, at.stop)
            return stayed(self.bench, run, output, False, at.first_start, at.stop)
        return measure_at

    # ==========================================================================
    # Latch data pin and clock gate enable
    # ==========================================================================
    def latch_data(self, check, rising, slews, state, what, history):
        enable, output, pin = check.related_pin, self.cell.outputs[0], check.pin
        closing = RELATED_EDGE[check.timing_type]
        new, old = int(rising), int(not rising)
        setup = check.timing_type.startswith("setup")

        def measure_at(offset):
            # the latch is open from the start, so the output follows the data
            sequence = self.sequence({**self.cell.levels, **state, enable: int(not closing),
                                      pin: old}, what)
            self.pulse_related(sequence, enable, history)
            run, at = self.pair(sequence, check, slews, offset, not setup, closing, rising, old,
                                stays=not setup)
            if setup:
                return moved(self.bench, run, output, bool(new), at.pin, at.pin_start, at.stop)
            return stayed(self.bench, run, output, bool(old), at.first_start, at.stop)
        return measure_at

    def gate_enable(self, check, rising, slews, state, what, history):
        clock, output, pin = check.related_pin, self.cell.outputs[0], check.pin
        closing = RELATED_EDGE[check.timing_type]
        new, old = int(rising), int(not rising)
        setup = check.timing_type.startswith("setup")
        enabled = new if setup else old

        def measure_at(offset):
            # the latch is open while the clock is low, so it holds the old enable
            sequence = self.sequence({**self.cell.levels, **state, clock: int(not closing),
                                      pin: old}, what)
            self.pulse_related(sequence, clock, history)
            run, at = self.pair(sequence, check, slews, offset, not setup, closing, rising, 0,
                                stays=not enabled)
            if enabled:
                return moved(self.bench, run, output, True, at.related, at.related_start, at.stop)
            return stayed(self.bench, run, output, False, at.first_start, at.stop)
        return measure_at

    # ==========================================================================
    # Pulse widths
    # ==========================================================================
    def pulse_run(self, sequence, pin, width, slew, high, stays=False):
        """The pulse after the set-up; one run. Gives the run, the first crossing,
        the pulse's start and the stop time."""
        lead = self.lead([slew])
        begin = sequence.cursor + lead
        start = sequence.pulse(pin, begin, width, slew, high)
        stop = self.stop(begin + width, lead, sequence.window, stays)
        return self.simulate(sequence, stop, self.cell.outputs[0]), begin, start, stop

    def clock_pulse(self, check, high, slew, state, stored, what):
        clock, output = check.pin, self.cell.outputs[0]
        arc = self.bench.clock_arc
        data = arc.data
        active = EDGE_TYPES[arc.timing_type]

        def measure_at(width):
            # the other value stored, the clock left where the pulse starts
            sequence = self.sequence({**self.cell.levels, **state, clock: int(not active),
                                      data: 1 - stored}, what)
            sequence.prep(clock, active)
            if high == active:
                sequence.prep(clock, not active, settle=False)
            sequence.prep(data, bool(stored))
            run, begin, start, stop = self.pulse_run(sequence, clock, width, slew, high)
            trigger = begin if high == active else begin + width
            return moved(self.bench, run, output, bool(stored), trigger, start, stop)
        return measure_at

    def clear_pulse(self, check, high, slew, state, what):
        reset, output = check.pin, self.cell.outputs[0]
        arc = self.bench.clock_arc
        clock, data = arc.related_pin, arc.data
        active = EDGE_TYPES[arc.timing_type]
        asserted = self.asserted(reset)
        if high != bool(asserted):
            raise BenchError(f"{what}: a pulse width of {reset} must be its asserted level")

        def measure_at(width):
            # a stored 1, the clock and data moved to the side state, then the clear pulse
            sequence = self.sequence({**self.cell.levels, clock: int(not active), data: 1,
                                      reset: 1 - asserted}, what)
            sequence.prep(clock, active)
            sequence.prep(clock, not active)
            for pin in (clock, data):
                level = state.get(pin, sequence.stimulus.level(pin) > 0)
                if bool(level) != (sequence.stimulus.level(pin) > 0):
                    sequence.prep(pin, bool(level))
            run, begin, start, stop = self.pulse_run(sequence, reset, width, slew, high)
            return moved(self.bench, run, output, False, begin, start, stop)
        return measure_at

    def enable_pulse(self, check, high, slew, state, stored, what):
        enable, output = check.pin, self.cell.outputs[0]
        arc = self.bench.clock_arc
        data = arc.data
        opening = EDGE_TYPES[arc.timing_type]

        def measure_at(width):
            # open with the other value, close, move the data, then the pulse
            sequence = self.sequence({**self.cell.levels, **state, enable: int(opening),
                                      data: 1 - stored}, what)
            sequence.prep(enable, not opening, settle=False)
            sequence.prep(data, bool(stored))
            run, begin, start, stop = self.pulse_run(sequence, enable, width, slew, high)
            trigger = begin if high == opening else begin + width
            return moved(self.bench, run, output, bool(stored), trigger, start, stop)
        return measure_at

    def gate_pulse(self, check, high, slew, state, stored, what):
        clock, output = check.pin, self.cell.outputs[0]
        gate = next(pin for pin in self.cell.inputs if pin != clock)

        def measure_at(width):
            # transparent with the other enable, clock high, move the enable, then the pulse
            sequence = self.sequence({**self.cell.levels, **state, clock: 0, gate: 1 - stored},
                                     what)
            sequence.prep(clock, True)
            sequence.prep(gate, bool(stored))
            run, begin, start, stop = self.pulse_run(sequence, clock, width, slew, high,
                                                     stays=not stored)
            if stored:
                return moved(self.bench, run, output, True, begin + width, start, stop)
            return settled_low(self.bench, run, output, start, stop)
        return measure_at


class Table:
    """Values (s) found so far in one constraint table, per side state and history, in row
    order."""

    def __init__(self, index_1, index_2):
        self.index_1, self.index_2 = list(index_1), list(index_2)
        self.found = {}
        # whether the side state's outcome has a delay, from its first search
        self.delays = {}

    def timed(self, key):
        """False where the side state's first search found an outcome with no delay."""
        return self.delays.get(key, True)

    def near(self, key, at):
        """(guess, first step) of the entry at (i, j) for one side state, or None.

        Where a side state searched before this one has found the entry, the guess
        comes from it (search.beside), else from this state's own earlier entries.
        """
        earlier = self.found.get(key, {})
        others = [found for other, found in self.found.items() if other != key and at in found]
        if others:
            return search.beside(earlier, others[-1], at)
        try:
            return search.neighbour(earlier, *at, self.index_1, self.index_2)
        except KeyError:
            # a side state first searched at a later entry starts from the full bracket
            return None


@dataclasses.dataclass(frozen=True)
class Placed:
    """Threshold crossings and ramp starts (s) of the two edges of one run."""
    related: float
    related_start: float
    pin: float
    pin_start: float
    stop: float

    @property
    def first_start(self):
        return min(self.related_start, self.pin_start)


def watch_of(corner):
    """The corner's watch (s), WATCH where it gives none."""
    return corner.constraint_watch if corner.constraint_watch is not None else WATCH


def table_key(state, history):
    return tuple(sorted(state.items())) + (("history", history),)


def history_text(history, pin):
    return {"dc": "from the DC operating point",
            "clocked": f"after a {pin} pulse",
            "toggled": f"after a {pin} pulse and a pulse of each cut-off input"}.get(
                history, f"history {history!r}")


def cut_off(next_state, levels, free):
    """The free side inputs on which the next state does not depend at these levels,
    whatever the other free inputs are: those that a select cuts off, in order."""
    found = []
    for pin in free:
        others = [other for other in free if other != pin]
        cases = [{**levels, **dict(zip(others, values))}
                 for values in itertools.product((0, 1), repeat=len(others))]
        if all(evaluate(next_state, {**case, pin: 0}) == evaluate(next_state, {**case, pin: 1})
               for case in cases):
            found.append(pin)
    return tuple(found)


def worst(results):
    """The largest constraint of the side states; a tie keeps the first."""
    best = max(range(len(results)), key=lambda position: results[position][0])
    return results[best]


# ==============================================================================
# One point of chosen checks, for studies
# ==============================================================================
def study_bench(cell_name, corner_name, labels, mode="extracted", root=".", state=None):
    """A loaded, calibrated bench of one cell for studies: (run id, corner, checks,
    constraints at the sweep's load)."""
    root = Path(root).resolve()
    cell = cells.lookup(cell_name)
    corner = corners.corner(corner_name, root / "corners.toml")
    netlist = store.netlist_path(root, mode, cell.name)
    run = store.run_id()
    folder = store.run_dir(root, mode, corner.name, f"study-{run}")
    folder.mkdir(parents=True, exist_ok=True)
    engine = Engine(folder / "ngspice.log")
    bench = Bench(engine, cell, corner, mode, netlist, kit.subckt_ports(netlist, cell.name),
                  corners.models_path(root / "corners.toml"))
    loads = []
    for arc in cell.arcs:
        grid_slews, grid_loads = kit_grid(corner, cell, arc)
        bench.calibrate(arc, grid_slews, grid_loads)
        loads.append(grid_loads[0])
    checks = [check for check in cell.checks if check.label in labels]
    if state:
        # a side input held at another level than the cell table's
        checks = [dataclasses.replace(check, held=tuple({**dict(check.held), **state}.items()))
                  for check in checks]
    missing = sorted(set(labels) - {check.label for check in checks})
    if missing:
        raise ConstraintError(f"{cell.name}: no check {', '.join(missing)}")
    # the first arc's smallest load, as in the sweep
    return run, corner, checks, Constraints(bench, 0.0, loads[0])


def degrade_of(corner, cell, check):
    return kit.read_number(corner.header.file, cell.name, check.pin, check.related_pin,
                           check.timing_type, "violation_delay_degrade_pct") / 100


def study(cell_name, corner_name, slews, labels, mode="extracted", root=".",
          delay_settings=False, state=None, offsets=None, options=None, max_step=None,
          watch=None):
    """Constraints of the named checks at one slew point, each with its run count;
    with offsets (s), the outcome at each offset instead of a search. options and
    max_step (s) replace the constraint runs' simulator settings, and watch (s) the
    corner's watch."""
    run, corner, checks, found = study_bench(cell_name, corner_name, labels, mode, root, state)
    bench = found.bench
    if delay_settings:
        found.options, found.max_step = bench.options, bench.max_step
    found.options = options or found.options
    found.max_step = max_step or found.max_step
    found.watch = watch if watch is not None else found.watch
    rows = []
    for check in checks:
        for edge in check.edges:
            found.degrade = degrade_of(corner, found.cell, check)
            point = slews[:2 if check.pin != check.related_pin else 1]
            if offsets:
                rows.extend((check.label, edge, *row)
                            for row in found.outcomes(check, edge, point, offsets))
                continue
            before = found.runs
            value, state, result, _ = found.value(check, edge, point)
            rows.append((check.label, edge, value, state, found.runs - before, result))
    return run, rows


@dataclasses.dataclass
class HistoryRow:
    """One side state of one table entry from two histories (values in s)."""
    check: str
    edge: str
    slews: tuple
    state: dict
    value: float | None = None          # the first history's passing end
    failing: float | None = None        # and its failing end
    first_volts: float | None = None    # output where the first history set no old state
    second_passes: bool | None = None   # the second history at the passing end
    second_fails: bool | None = None    # and at the failing end
    second_volts: float | None = None
    second_value: float | None = None   # its own search, where an outcome differs
    runs: int = 0

    @property
    def differs(self):
        return self.second_passes is not None and \
            not (self.second_passes and self.second_fails)


def grid_corners(corner, cell, check, edge):
    """The slews (ns) of the four corners of a constraint table, two ends of a pulse width."""
    table = kit.read_table(corner.header.file, cell.name, check.pin, check.related_pin,
                           f"{edge}_constraint", check.timing_type)
    ends = [table.index_1[0], table.index_1[-1]]
    if not table.index_2:
        return [(a,) for a in ends]
    return [(a, b) for a in ends for b in (table.index_2[0], table.index_2[-1])]


def history_study(cell_name, corner_name, labels, pair, slews=None, mode="extracted", root="."):
    """Each check from two histories, by the sweep's comparison: the first searched,
    the second run at the two ends where that search ended and searched in full
    only where an outcome differs. A history that leaves the output away from its
    old level gives that level as a result. Points are the table's grid corners
    unless slews are given."""
    first, second = pair
    run, corner, checks, found = study_bench(cell_name, corner_name, labels, mode, root)
    rows = []
    for check in checks:
        for edge in check.edges:
            found.degrade = degrade_of(corner, found.cell, check)
            points = [tuple(point[:2 if check.pin != check.related_pin else 1])
                      for point in slews] if slews else grid_corners(corner, found.cell, check,
                                                                      edge)
            for point in points:
                rows.extend(found.history_rows(check, edge, list(point), first, second))
    return run, rows


MAX_OFFSETS = 200
SLEWS = "0.01,0.01"


def offset_range(text):
    """Offsets (s) of FIRST:LAST:STEP in ps, LAST included, at most MAX_OFFSETS."""
    try:
        first, last, step = (float(value) for value in text.split(":"))
    except ValueError:
        raise ConstraintError(f"offsets {text!r}: not FIRST:LAST:STEP in ps") from None
    if step <= 0 or last < first:
        raise ConstraintError(f"offsets {text!r}: the step must be positive and LAST "
                              f"not below FIRST")
    count = int(round((last - first) / step)) + 1
    if count > MAX_OFFSETS:
        raise ConstraintError(f"offsets {text!r}: {count} offsets, at most {MAX_OFFSETS}")
    return [(first + k * step) * 1e-12 for k in range(count)]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m cornereffort.constraints",
                                     description="constraints of chosen checks at one point")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--corner", default="nominal")
    parser.add_argument("--slews", default=None,
                        help=f"related,constrained (ns), default {SLEWS}")
    parser.add_argument("--check", action="append", required=True,
                        help="a check's label, e.g. 'RESET_B recovery_falling CLK_N'")
    parser.add_argument("--state", default="", help="side inputs to hold, e.g. SCD=1")
    parser.add_argument("--delay-settings", action="store_true",
                        help="the delay runs' tolerances and step instead of the constraints'")
    parser.add_argument("--options", default=None,
                        help="simulator options of the constraint runs, e.g. 'reltol=1e-6'")
    parser.add_argument("--max-step", type=float, default=None,
                        help="maximum time step of the constraint runs (ps)")
    parser.add_argument("--watch", type=float, default=None,
                        help="how much longer than the settle window an output that must "
                             "not move is watched (ns), instead of the corner's")
    parser.add_argument("--offsets", default=None,
                        help="FIRST:LAST:STEP in ps: the outcome at each offset, no search")
    parser.add_argument("--histories", default=None,
                        help="FIRST,SECOND: each check from both histories (dc, clocked, "
                             "toggled) at the four grid corners of its tables, or at --slews")
    options = parser.parse_args(arguments)
    if options.histories:
        return histories_main(parser, options)
    options.slews = options.slews or SLEWS
    slews = [float(value) for value in options.slews.split(",")]
    state = {pin: int(level) for pin, level in
             (item.split("=") for item in options.state.split(",") if item)}
    try:
        offsets = offset_range(options.offsets) if options.offsets else None
    except ConstraintError as error:
        parser.error(str(error))
    if options.watch is not None and not 0 <= options.watch <= corners.WATCH_RANGE[1]:
        parser.error(f"--watch {options.watch:g}: not 0 to {corners.WATCH_RANGE[1]:g} ns")
    try:
        run, rows = study(options.cell, options.corner, slews, options.check,
                          delay_settings=options.delay_settings, state=state, offsets=offsets,
                          options=options.options,
                          max_step=options.max_step * 1e-12 if options.max_step else None,
                          watch=options.watch * 1e-9 if options.watch is not None else None)
    except (ConstraintError, BenchError, EngineError, ValueError, OSError) as error:
        print(f"python -m cornereffort.constraints: {error}", file=sys.stderr)
        return 1
    settings = "delay" if options.delay_settings else "constraint"
    corner = corners.corner(options.corner)
    if options.options or options.max_step:
        settings += f" settings with '{options.options or ''}', step {options.max_step or '-'} ps"
    elif not options.delay_settings:
        settings += f" settings of the corner ('{corner.constraint_options or OPTIONS}', " \
                    f"step {(corner.constraint_step or MAX_STEP) * 1e12:g} ps)"
    else:
        settings += " settings"
    watch = options.watch if options.watch is not None else watch_of(corner) * 1e9
    print(f"study {run}: {options.cell} at {options.corner}, slews {options.slews} ns, "
          f"{settings}, watch {watch:g} ns")
    if offsets:
        print(f"{'check':<36} {'edge':<5} {'offset (ps)':>11} {'outcome':>7} {'delay (ps)':>10} "
              f"{'limit (ps)':>10}  side state")
        for label, edge, state, offset, passed, sample, limit in rows:
            delay = f"{sample.delay * 1e12:.2f}" if sample.delay is not None else "-"
            limit = f"{limit * 1e12:.2f}" if limit is not None else "-"
            print(f"{label:<36} {edge:<5} {offset * 1e12:>11.2f} "
                  f"{'pass' if passed else 'fail':>7} {delay:>10} {limit:>10}  {state}")
        return 0
    print(f"{'check':<36} {'edge':<5} {'value (ps)':>10} {'runs':>5} {'doublings':>9} "
          f"{'reference (ps)':>14}  side state")
    for label, edge, value, state, runs, result in rows:
        reference = f"{result.reference * 1e12:.1f}" if result.reference else "-"
        print(f"{label:<36} {edge:<5} {value * 1e3:>10.1f} {runs:>5} {result.doublings:>9} "
              f"{reference:>14}  {state}")
    return 0


def histories_main(parser, options):
    pair = options.histories.split(",")
    if len(pair) != 2 or pair[0] == pair[1] or not set(pair) <= set(HISTORIES):
        parser.error(f"--histories {options.histories!r}: two of {', '.join(HISTORIES)}")
    if options.offsets or options.state or options.delay_settings or options.options or \
            options.max_step or options.watch is not None:
        parser.error("--histories takes only --cell, --corner, --check and --slews")
    slews = [[float(value) for value in options.slews.split(",")]] if options.slews else None
    try:
        run, rows = history_study(options.cell, options.corner, options.check, pair, slews)
    except (ConstraintError, BenchError, EngineError, ValueError, OSError) as error:
        print(f"python -m cornereffort.constraints: {error}", file=sys.stderr)
        return 1
    first, second = pair
    print(f"study {run}: {options.cell} at {options.corner}, histories {first} then {second}, "
          f"constraint settings")
    print(f"{'check':<36} {'edge':<5} {'slews (ns)':<11} {first + ' (ps)':>12} "
          f"{'fails (ps)':>10} {second + ' there':>14} {second + ' (ps)':>12} {'runs':>5}  "
          f"side state")

    output = cells.lookup(options.cell).outputs[0]

    def volts(value):
        return f"{output} {value:.3f} V"

    for row in rows:
        slew_text = ",".join(f"{slew:g}" for slew in row.slews)
        if row.value is None:
            own, failing = volts(row.first_volts), "-"
        else:
            own, failing = f"{row.value * 1e12:.1f}", f"{row.failing * 1e12:.1f}"
        if row.second_volts is not None:
            there, value = volts(row.second_volts), "-"
        elif row.second_passes is None:
            there, value = "-", "-"
        else:
            there = f"{'pass' if row.second_passes else 'fail'}/" \
                    f"{'fail' if row.second_fails else 'pass'}"
            value = f"{row.second_value * 1e12:.1f}" if row.second_value is not None else "same"
        print(f"{row.check:<36} {row.edge:<5} {slew_text:<11} {own:>12} {failing:>10} "
              f"{there:>14} {value:>12} {row.runs:>5}  {row.state}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

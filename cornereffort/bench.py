# ------------------------------------------------------------------------------
# bench.py    stimulus and measurements on one loaded circuit
# ------------------------------------------------------------------------------
import hashlib
import math
from dataclasses import dataclass
from pathlib import Path

from . import measure

DECKS = Path(__file__).parent / "decks"
POINTS_PER_SOURCE = 12

# Simulator settings, fixed for every run. The maximum step comes from the
# convergence study in reports/benchmark.md: halving it moved no delay or
# slew by more than 0.1 ps. The default tolerances left 2 to 5 ps of noise on
# 25 ps output slews whatever the step, so both are tightened.
OPTIONS = "method=gear reltol=1e-5 trtol=0.05"
MAX_STEP = 5e-12

# output must sit within this share of the swing before the next edge
SETTLE_SHARE = 0.02
# capacitance window in clock-to-output delays after the ramp
CHARGE_DELAYS = 5
# first window before calibration, doubled at most this many times
CALIBRATION_WINDOW = 8e-9
CALIBRATION_DOUBLINGS = 3


class BenchError(RuntimeError):
    pass


def file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def deck_hashes():
    return {path.name: file_hash(path) for path in sorted(DECKS.glob("*.sp"))}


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
    """One cell at one corner, loaded once, every point by alterparam."""

    def __init__(self, engine, cell, corner, mode, netlist, ports, models,
                 options=OPTIONS, max_step=MAX_STEP):
        self.engine = engine
        self.cell = cell
        self.corner = corner
        self.mode = mode
        self.netlist = Path(netlist)
        self.vdd = corner.header.vdd
        self.thresholds = corner.header.thresholds
        self.max_step = max_step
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
        self.settle_low = None
        self.settle_high = None
        self.load_range = None
        self.delay_ref = None

    def what(self, measurement, point):
        return (f"{self.cell.name} at {self.corner.name}, {measurement}, "
                f"slew {point.slew:.6g} ns, load {point.load:.6g} pF")

    def ramp_time(self, slew, rising):
        return ramp_time(self.thresholds, slew, rising)

    def settle(self, load):
        """Time allowed after an input edge for the output to settle (s)."""
        if self.settle_low is None:
            return self.calibration_window
        low, high = self.load_range
        share = max(0.0, (load - low) / (high - low))
        return 1.5 * (self.settle_low + (self.settle_high - self.settle_low) * share) + 0.2e-9

    def simulate(self, stimulus, load, stop, vectors):
        params = stimulus.params(stop)
        params["load"] = load * 1e-12
        return self.engine.run(params, stop, self.max_step, vectors)

    def check_settled(self, run, node, high, at, what):
        target = self.vdd if high else 0.0
        measure.settled(run["time"], run[node.lower()], target, SETTLE_SHARE * self.vdd, at,
                        f"{what}, {node} before the next edge")

    # ==========================================================================
    # Window calibration
    # ==========================================================================
    def calibrate(self, slews, loads):
        """Settling times at the smallest and largest load, with a long window."""
        results = []
        for load in (loads[0], loads[-1]):
            point = Point(slews[0], load)
            for doubling in range(CALIBRATION_DOUBLINGS + 1):
                try:
                    results.append(self.edges(point))
                    break
                except measure.MeasureError:
                    if doubling == CALIBRATION_DOUBLINGS:
                        raise
                    self.calibration_window *= 2
        self.settle_low, self.settle_high = (
            max(delay + 3 * transition for delay, transition in result.values()) * 1e-9
            for result in results)
        self.load_range = (loads[0], loads[-1])
        self.delay_ref = max(delay for delay, _ in results[0].values()) * 1e-9

    # ==========================================================================
    # Output edges
    # ==========================================================================
    def edges(self, point):
        """Delay and transition (ns) of the output's rise and fall at one point."""
        if self.cell.state.get("group") == "ff":
            return self._clock_to_output(point)
        return self._combinational(point)

    def _clock_to_output(self, point):
        clock = self.cell.clock
        data = self.cell.state["next_state"]
        output = self.cell.outputs[0]
        what = self.what("clock to output", point)
        ramp = self.ramp_time(point.slew, True)
        fall_ramp = self.ramp_time(point.slew, False)
        window = ramp + self.settle(point.load)
        stimulus = Stimulus(self.cell.inputs, self.vdd, {clock: 0, data: 0})

        # store a 0 first, then capture 1 and 0
        t = 0.2e-9
        stimulus.ramp(clock, t, ramp, True)
        t += window
        stimulus.ramp(clock, t, fall_ramp, False)
        stimulus.ramp(data, t + fall_ramp + 0.1e-9, ramp, True)
        t += window
        rise_start = t
        stimulus.ramp(clock, t, ramp, True)
        t += window
        stimulus.ramp(clock, t, fall_ramp, False)
        stimulus.ramp(data, t + fall_ramp + 0.1e-9, fall_ramp, False)
        t += window
        fall_start = t
        stimulus.ramp(clock, t, ramp, True)
        stop = t + window

        run = self.simulate(stimulus, point.load, stop, [clock, output])
        self.check_settled(run, output, False, rise_start, what)
        self.check_settled(run, output, True, fall_start, what)
        self.check_settled(run, output, False, stop, what)
        time, vin, vout = run["time"], run[clock.lower()], run[output.lower()]
        rise = measure.edge(time, vin, vout, self.vdd, self.thresholds, True, True,
                            rise_start, fall_start, f"{what}, {output} rise")
        fall = measure.edge(time, vin, vout, self.vdd, self.thresholds, True, False,
                            fall_start, stop, f"{what}, {output} fall")
        return {"rise": (rise[0] * 1e9, rise[1] * 1e9), "fall": (fall[0] * 1e9, fall[1] * 1e9)}

    def _combinational(self, point):
        arc = self.cell.arcs[0]
        related = arc.related_pin
        output = arc.pin
        what = self.what("input to output", point)
        ramp = self.ramp_time(point.slew, True)
        fall_ramp = self.ramp_time(point.slew, False)
        window = max(ramp, fall_ramp) + self.settle(point.load)
        negative = arc.timing_sense == "negative_unate"
        stimulus = Stimulus(self.cell.inputs, self.vdd, {related: 0})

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

    # ==========================================================================
    # Pin capacitance
    # ==========================================================================
    def capacitance(self, pin, slew):
        """Charge over swing (pF) of one input pin, rising and falling."""
        if self.delay_ref is None:
            raise BenchError("capacitance needs the calibrated clock-to-output delay")
        point = Point(slew, 0.0005)
        what = self.what(f"capacitance of {pin}", point)
        ramp = self.ramp_time(slew, True)
        fall_ramp = self.ramp_time(slew, False)
        rise_window = ramp + CHARGE_DELAYS * self.delay_ref
        fall_window = fall_ramp + CHARGE_DELAYS * self.delay_ref
        clock = self.cell.clock
        initial = {name: 0 for name in self.cell.inputs}
        stimulus = Stimulus(self.cell.inputs, self.vdd, initial)

        # the clock stores D = 0 first, so later clock edges leave Q at 0
        t = 0.2e-9
        if pin == clock:
            stimulus.ramp(clock, t, ramp, True)
            t += rise_window
            stimulus.ramp(clock, t, fall_ramp, False)
            t += fall_window
        rise_start = t
        stimulus.ramp(pin, t, ramp, True)
        t += rise_window
        fall_start = t
        stimulus.ramp(pin, t, fall_ramp, False)
        stop = t + fall_window

        source = f"v{pin.lower()}#branch"
        run = self.simulate(stimulus, point.load, stop, [source])
        rise = measure.charge(run["time"], run[source], rise_start, fall_start, what)
        fall = -measure.charge(run["time"], run[source], fall_start, stop, what)
        return rise / self.vdd * 1e12, fall / self.vdd * 1e12

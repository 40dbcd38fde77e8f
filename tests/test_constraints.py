# ------------------------------------------------------------------------------
# test_constraints.py    constraint benches on a fake flip-flop and latch
# ------------------------------------------------------------------------------
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cornereffort import constraints, corners, search, sweep
from cornereffort.constraints import Constraints, Sequence
from cornereffort.engine import Engine
from cornereffort.search import Sample

from test_bench import (MID, NS, SKEWED, SKY130, VDD, crossings, fake_bench, input_corners,
                        moves)

ROOT = Path(__file__).resolve().parents[1]
SETUP = 0.083 * NS
HOLD = -0.031 * NS
DELAY = 0.30 * NS
RAMP = 0.05 * NS


# ==============================================================================
# Pulses
# ==============================================================================
def pulse_corners(thresholds, width, slew, high):
    made = fake_bench("dfxtp_1")
    made.thresholds = thresholds
    sequence = Sequence(made, {"CLK": int(not high), "D": 0}, "pulse", 0.5 * NS)
    sequence.pulse("CLK", 2 * NS, width, slew, high)
    return sequence.stimulus.corners["CLK"]


def threshold_crossings(corners, level, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 < level <= v1) if rising else (v0 >= level > v1):
            found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


@pytest.mark.parametrize("thresholds", [SKY130, SKEWED], ids=["sky130", "skewed"])
@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("width", [0.04 * NS, 0.12 * NS, 0.5 * NS])
def test_pulse_crossings_lie_width_apart(thresholds, high, width):
    # slew 0.1 ns makes a full ramp of 0.167 ns on sky130
    corners = pulse_corners(thresholds, width, 0.1, high)
    first_level = (thresholds.input_rise if high else thresholds.input_fall) * VDD
    back_level = (thresholds.input_fall if high else thresholds.input_rise) * VDD
    (first,) = threshold_crossings(corners, first_level, high)
    (back,) = threshold_crossings(corners, back_level, not high)
    assert first == pytest.approx(2 * NS, abs=1e-15)
    assert back - first == pytest.approx(width, abs=1e-15)


@pytest.mark.parametrize("high", [True, False])
def test_short_pulse_turns_back_short_of_the_rail(high):
    # 0.05 ns on a 0.1667 ns ramp peaks at 0.5 + 0.05 / (2 * 0.1667) of the swing
    corners = pulse_corners(SKY130, 0.05 * NS, 0.1, high)
    levels = [v for _, v in corners]
    peak = max(levels) if high else VDD - min(levels)
    assert peak == pytest.approx(VDD * (0.5 + 0.05 / (2 * 0.1 / 0.6)), rel=1e-9)
    assert levels[-1] == (0.0 if high else VDD)


def test_zero_width_pulse_touches_the_threshold():
    corners = pulse_corners(SKY130, 0.0, 0.1, True)
    assert max(v for _, v in corners) == pytest.approx(VDD / 2, rel=1e-9)


def test_long_pulse_reaches_the_rail():
    corners = pulse_corners(SKY130, 0.5 * NS, 0.1, True)
    assert max(v for _, v in corners) == VDD
    assert [v for _, v in corners] == [0.0, 0.0, VDD, VDD, 0.0]


# ==============================================================================
# Output outcomes
# ==============================================================================
def run_of(corners, stop=3 * NS):
    time = np.linspace(0.0, stop, 3001)
    return {"time": time, "q": np.interp(time, [t for t, _ in corners], [v for _, v in corners])}


def rising_q(at=1.0 * NS):
    return [(0.0, 0.0), (at - RAMP / 2, 0.0), (at + RAMP / 2, VDD), (3 * NS, VDD)]


def test_moved_delay_from_trigger_to_last_crossing():
    made = fake_bench("dfxtp_1")
    found = constraints.moved(made, run_of(rising_q()), "Q", True, 0.7 * NS, 0.5 * NS, 3 * NS)
    assert found.reached
    assert found.delay == pytest.approx(0.3 * NS, abs=2e-12)


def test_moved_takes_the_last_crossing_of_a_glitch():
    made = fake_bench("dfxtp_1")
    corners = [(0.0, 0.0), (0.9 * NS, 0.0), (0.95 * NS, VDD), (1.0 * NS, 0.0),
               (1.4 * NS, 0.0), (1.45 * NS, VDD), (3 * NS, VDD)]
    found = constraints.moved(made, run_of(corners), "Q", True, 0.7 * NS, 0.5 * NS, 3 * NS)
    assert found.delay == pytest.approx(0.725 * NS, abs=2e-12)


@pytest.mark.parametrize("final, reached", [(VDD * (1 - 0.0199), True),
                                            (VDD * (1 - 0.0201), False)])
def test_moved_final_level_limit(final, reached):
    made = fake_bench("dfxtp_1")
    corners = rising_q()[:-1] + [(2 * NS, VDD), (3 * NS, final)]
    found = constraints.moved(made, run_of(corners), "Q", True, 0.7 * NS, 0.5 * NS, 3 * NS)
    assert found.reached is reached


def test_moved_without_crossing_fails():
    made = fake_bench("dfxtp_1")
    found = constraints.moved(made, run_of([(0.0, 0.0), (3 * NS, 0.0)]), "Q", True,
                              0.7 * NS, 0.5 * NS, 3 * NS)
    assert found == Sample(reached=False)


def test_run_ending_early_fails():
    made = fake_bench("dfxtp_1")
    short = run_of(rising_q(), stop=2 * NS)
    assert not constraints.moved(made, short, "Q", True, 0.7 * NS, 0.5 * NS, 3 * NS).reached
    assert not constraints.stayed(made, short, "Q", True, 0.5 * NS, 3 * NS).reached


@pytest.mark.parametrize("peak, reached", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_stayed_peak_limit(peak, reached):
    made = fake_bench("dfxtp_1")
    corners = [(0.0, 0.0), (1.0 * NS, 0.0), (1.1 * NS, peak), (1.2 * NS, 0.0), (3 * NS, 0.0)]
    assert constraints.stayed(made, run_of(corners), "Q", False, 0.5 * NS, 3 * NS).reached \
        is reached


def test_stayed_ignores_what_came_before():
    made = fake_bench("dfxtp_1")
    corners = [(0.0, VDD), (0.4 * NS, VDD), (0.45 * NS, 0.0), (3 * NS, 0.0)]
    assert constraints.stayed(made, run_of(corners), "Q", False, 0.5 * NS, 3 * NS).reached


@pytest.mark.parametrize("bump, reached", [(0.0999 * VDD, True), (0.1001 * VDD, False)])
def test_settled_low_after_its_fall(bump, reached):
    made = fake_bench("dlclkp_4")
    corners = [(0.0, VDD), (1.0 * NS, VDD), (1.1 * NS, 0.0), (1.5 * NS, 0.0),
               (1.6 * NS, bump), (1.7 * NS, 0.0), (3 * NS, 0.0)]
    assert constraints.settled_low(made, run_of(corners), "Q", 0.5 * NS, 3 * NS).reached \
        is reached


def test_settled_low_never_falling_fails():
    made = fake_bench("dlclkp_4")
    corners = [(0.0, VDD), (3 * NS, VDD)]
    assert not constraints.settled_low(made, run_of(corners), "Q", 0.5 * NS, 3 * NS).reached


# ==============================================================================
# Worst side state
# ==============================================================================
@pytest.mark.parametrize("values, position", [([0.12, 0.15], 1), ([0.15, 0.12], 0),
                                              ([-0.2, -0.1], 1), ([0.1, 0.1], 0)])
def test_worst_is_the_largest(values, position):
    results = [(value, {"D": k}, None) for k, value in enumerate(values)]
    assert constraints.worst(results) is results[position]


# ==============================================================================
# A fake flip-flop with a known window
# ==============================================================================
class WindowEngine:
    """A flip-flop that captures D only when it is stable from SETUP before
    to HOLD after the clock's crossing, and else goes to mid-rail.

    Q moves DELAY after the clock crossing with a RAMP long edge.
    """

    def __init__(self, cell, clock="CLK", active=True, data="D"):
        self.cell = cell
        self.clock, self.active, self.data = clock, active, data
        self.runs = 0

    def output(self, sources):
        data = sources[self.data]

        def level(at):
            return int(np.interp(at, [t for t, _ in data], [v for _, v in data]) > MID)

        q = 0.0
        corners = [(0.0, q)]
        for at in crossings(sources[self.clock], self.active):
            early, late = level(at - SETUP), level(at + HOLD)
            target = early * VDD if early == late else MID
            if target != q:
                start = at + DELAY - RAMP / 2
                corners += [(start, q), (start + RAMP, target)]
                q = target
        return corners

    def run(self, params, stop, max_step, vectors, options=None):
        self.runs += 1
        sources = {pin: input_corners(params, pin) for pin in self.cell.inputs}
        output = self.output(sources)
        time = np.array(sorted({*np.linspace(0.0, stop, 2001), *(t for t, _ in output if t < stop)}))
        name = self.cell.outputs[0].lower()
        return {"time": time, name: np.interp(time, [t for t, _ in output] + [stop + 1],
                                              [v for _, v in output] + [output[-1][1]])}


def window_bench(short, **keywords):
    made = fake_bench(short)
    made.engine = WindowEngine(made.cell, **keywords)
    made.delay_ref = DELAY
    return made


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("slews", [(0.01, 0.01), (0.5, 0.1), (0.1, 1.5)])
def test_flop_setup_and_hold_found(edge, slews):
    made = window_bench("dfxtp_1")
    checks = {check.timing_type: check for check in made.cell.checks}
    found = Constraints(made, 0.1, 0.0005)
    setup, _, _, _ = found.value(checks["setup_rising"], edge, list(slews))
    hold, _, _, _ = found.value(checks["hold_rising"], edge, list(slews))
    assert setup * NS == pytest.approx(SETUP, abs=search.RESOLUTION)
    assert hold * NS == pytest.approx(HOLD, abs=search.RESOLUTION)
    assert hold < 0 < setup


@pytest.mark.parametrize("own", [None, "method=gear reltol=1e-6 trtol=0.1"])
def test_constraint_runs_take_the_corners_own_options(own):
    made = window_bench("dfxtp_1")
    made.corner = SimpleNamespace(name="low_vdd", constraint_options=own, constraint_step=None,
                                  constraint_watch=None)
    options = []
    run = made.engine.run
    made.engine.run = lambda *args, **keywords: options.append(args[4]) or run(*args, **keywords)
    check = next(check for check in made.cell.checks if check.timing_type == "setup_rising")
    Constraints(made, 0.1, 0.0005).value(check, "rise", [0.01, 0.01])
    assert set(options) == {own or constraints.OPTIONS}
    assert constraints.OPTIONS != "method=gear reltol=1e-6 trtol=0.1"


class TranEngine(Engine):
    """The engine's own run, its commands kept and its vectors flat."""

    def __init__(self):
        self.lines, self.runs = [], 0

    def command(self, line):
        self.lines.append(line)

    def vector(self, name):
        return np.array([0.0, 1e-9])


@pytest.mark.parametrize("name", ["nominal", "hot", "low_vdd"])
def test_corners_step_and_options_reach_the_tran_line(name):
    corner = corners.corner(name, ROOT / "corners.toml")
    made = window_bench("dfxtp_1")
    made.corner = corner
    calls = []
    run = made.engine.run
    made.engine.run = lambda *args, **keywords: calls.append(args) or run(*args, **keywords)
    check = next(check for check in made.cell.checks if check.timing_type == "hold_rising")
    Constraints(made, 0.1, 0.0005).value(check, "fall", [0.5, 0.5])
    step = corner.constraint_step or constraints.MAX_STEP
    assert {(args[2], args[4]) for args in calls} == \
        {(step, corner.constraint_options or constraints.OPTIONS)}

    # the same arguments through the engine's run
    engine = TranEngine()
    params, stop, max_step, vectors, options = calls[-1]
    engine.run(params, stop, max_step, vectors, options)
    assert f"option {options}" in engine.lines
    assert f"tran {step:.6g} {stop:.12g} 0 {step:.6g}" in engine.lines


@pytest.mark.parametrize("name", ["nominal", "hot"])
def test_nominal_and_hot_have_their_own_constraint_settings(name):
    # chosen by the convergence study of reports/benchmark.md, section 1.1
    corner = corners.corner(name, ROOT / "corners.toml")
    assert corner.constraint_options and corner.constraint_step


def test_negative_edge_flop_setup_found():
    made = window_bench("dfrtn_1", clock="CLK_N", active=False)
    check = next(check for check in made.cell.checks if check.timing_type == "setup_falling")
    value, state, _, _ = Constraints(made, 0.1, 0.0005).value(check, "rise", [0.1, 0.1])
    assert value * NS == pytest.approx(SETUP, abs=search.RESOLUTION)
    assert state == {"RESET_B": 1}


def test_check_that_moves_nothing_fails():
    # SCE chooses between D and SCD; with both held low it changes nothing
    made = window_bench("sdfxtp_2")
    check = next(check for check in made.cell.checks if check.pin == "SCE")
    still = dataclasses.replace(check, free=(), held=(("D", 0), ("SCD", 0)))
    with pytest.raises(constraints.ConstraintError, match=r"sdfxtp_2 at nominal, SCE "
                                                          r"setup_rising CLK rise.*no side state"):
        Constraints(made, 0.1, 0.0005).value(still, "rise", [0.01, 0.01])


def test_search_failure_names_the_point():
    # a flip-flop whose output never moves
    made = window_bench("dfxtp_1")
    made.engine.output = lambda sources: [(0.0, 0.0)]
    check = next(check for check in made.cell.checks if check.timing_type == "setup_rising")
    with pytest.raises(constraints.ConstraintError, match=r"dfxtp_1 at nominal, D setup_rising "
                                                          r"CLK rise, slews \(0.5, 0.1\) ns, after a CLK pulse: no "
                                                          r"bracket"):
        Constraints(made, 0.1, 0.0005).value(check, "rise", [0.5, 0.1])


# ==============================================================================
# A fake latch and clock gate with the same window
# ==============================================================================
class LatchEngine(WindowEngine):
    """A latch open from the start that closes at GATE_N's last rising crossing.

    Q follows D until SETUP before that crossing, ignores D from HOLD after
    it, and goes to mid-rail for a D edge between the two. A GATE_N pulse
    before it, with D held, changes nothing.
    """

    def output(self, sources):
        data = sources["D"]
        *_, closing = crossings(sources["GATE_N"], True)
        q = VDD if data[0][1] > MID else 0.0
        corners = [(0.0, q)]
        edges = sorted((at, rising) for rising in (True, False) for at in crossings(data, rising))
        for at, rising in edges:
            if at >= closing + HOLD:
                continue
            target, start = (VDD if rising else 0.0), at + DELAY - RAMP / 2
            if at > closing - SETUP:
                target, start = MID, closing + DELAY - RAMP / 2
            corners += [(start, q), (start + RAMP, target)]
            q = target
        return corners


class GateEngine(WindowEngine):
    """A clock gate whose latch follows GATE until SETUP before CLK's last rise
    and ignores it from HOLD after; GCLK follows CLK when the latch holds a 1.
    A CLK pulse before that rise is left out of GCLK."""

    def output(self, sources):
        gate = sources["GATE"]
        *_, rising_clock = crossings(sources["CLK"], True)
        enable = 1.0 if gate[0][1] > MID else 0.0
        for at, rising in sorted((at, rising) for rising in (True, False)
                                 for at in crossings(gate, rising)):
            if at <= rising_clock - SETUP:
                enable = float(rising)
            elif at < rising_clock + HOLD:
                enable = 0.5
        corners = [(0.0, 0.0)]
        if enable:
            start = rising_clock + DELAY - RAMP / 2
            corners += [(start, 0.0), (start + RAMP, enable * VDD)]
        return corners


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("short, engine", [("dlxtn_1", LatchEngine), ("dlclkp_4", GateEngine)])
def test_latch_and_clock_gate_setup_and_hold_found(short, engine, edge):
    # the latch's setup is its D to Q push-out; the gate's GCLK must pass or stay low
    made = fake_bench(short)
    made.engine = engine(made.cell)
    made.delay_ref = DELAY
    checks = {check.timing_type: check for check in made.cell.checks}
    found = Constraints(made, 0.1, 0.0005)
    setup, _, _, _ = found.value(checks["setup_rising"], edge, [0.1, 0.1])
    hold, _, _, _ = found.value(checks["hold_rising"], edge, [0.1, 0.1])
    assert setup * NS == pytest.approx(SETUP, abs=search.RESOLUTION)
    assert hold * NS == pytest.approx(HOLD, abs=search.RESOLUTION)


# ==============================================================================
# Outputs that must not move, watched beyond the settle window
# ==============================================================================
LATE = 0.02 * NS
WATCH = 40 * NS


class LateGateEngine(GateEngine):
    """GateEngine whose latch, when GATE rises from HOLD to HOLD + LATE after
    CLK's last rise, is left between its states and resolves to 1 resolve
    after that rise, when GCLK rises."""

    def __init__(self, cell, resolve):
        super().__init__(cell)
        self.resolve = resolve

    def output(self, sources):
        *_, rising_clock = crossings(sources["CLK"], True)
        rises = crossings(sources["GATE"], True)
        if rises and rising_clock + HOLD <= rises[-1] < rising_clock + HOLD + LATE:
            start = rising_clock + self.resolve
            return [(0.0, 0.0), (start, 0.0), (start + RAMP, VDD)]
        return super().output(sources)


def late_gate_hold(resolve, watch):
    made = fake_bench("dlclkp_4")
    made.engine = LateGateEngine(made.cell, resolve)
    made.delay_ref = DELAY
    check = next(check for check in made.cell.checks if check.timing_type == "hold_rising")
    found = Constraints(made, 0.1, 0.0005)
    found.watch = watch
    value, _, _, _ = found.value(check, "rise", [0.1, 0.1])
    # the later edge near both boundaries is CLK's, at a negative offset
    return value * NS, found.lead([0.1, 0.1]) + found.window() + watch


@pytest.mark.parametrize("resolve, watch, hold", [
    (20 * NS, WATCH, HOLD + LATE), (20 * NS, 0.0, HOLD)], ids=["watched", "window only"])
def test_late_resolution_within_the_watch_fails_the_hold(resolve, watch, hold):
    value, _ = late_gate_hold(resolve, watch)
    assert value == pytest.approx(hold, abs=search.RESOLUTION)


@pytest.mark.parametrize("past, hold", [(-0.01 * NS, HOLD + LATE), (0.001 * NS, HOLD)])
def test_resolution_just_past_the_watch_is_not_seen(past, hold):
    # a GCLK rise that starts before the run's end fails; one that starts after
    # it is the method's limit, so the watch must cover the corner's slowest
    _, end = late_gate_hold(0.0, WATCH)
    value, _ = late_gate_hold(end + past, WATCH)
    assert value == pytest.approx(hold, abs=search.RESOLUTION)


def test_watch_lengthens_only_a_run_whose_output_must_stay():
    found = Constraints(window_bench("dfxtp_1"), 0.1, 0.0005)
    found.watch = 7 * NS
    assert found.stop(1 * NS, 0.2 * NS, 0.5 * NS, False) == pytest.approx(1.7 * NS)
    assert found.stop(1 * NS, 0.2 * NS, 0.5 * NS, True) == pytest.approx(8.7 * NS)


@pytest.mark.parametrize("watch, expected", [(None, constraints.WATCH), (0.0, 0.0),
                                             (5 * NS, 5 * NS)])
def test_watch_of_a_corner(watch, expected):
    assert constraints.watch_of(SimpleNamespace(constraint_watch=watch)) == expected


def test_fallback_watch_is_the_longest_of_the_corners():
    table = corners.load(ROOT / "corners.toml")
    assert constraints.WATCH == pytest.approx(max(corner.constraint_watch
                                                  for corner in table.values()))


# every (cell, check, edge, stored level or None) whose output must not move
STAYS = {("dfrtn_1", "RESET_B removal_falling CLK_N", "rise", None),
         ("dlxtn_1", "D hold_rising GATE_N", "rise", None),
         ("dlxtn_1", "D hold_rising GATE_N", "fall", None),
         ("dlclkp_4", "GATE setup_rising CLK", "fall", None),
         ("dlclkp_4", "GATE hold_rising CLK", "rise", None),
         ("dlclkp_4", "CLK min_pulse_width", "fall", 0)}


class Stopped(Exception):
    pass


@pytest.mark.parametrize("short", ["dfxtp_1", "dfxtp_4", "dfrtn_1", "sdfxtp_2", "dlxtn_1",
                                   "dlclkp_4"])
def test_only_outputs_that_must_not_move_are_watched(monkeypatch, short):
    seen = []

    def stop(self, last, lead, window, stays):
        seen.append(stays)
        raise Stopped

    monkeypatch.setattr(Constraints, "stop", stop)
    found = Constraints(window_bench(short), 0.1, 0.0005)
    judged = set()
    for check in found.cell.checks:
        for edge in check.edges:
            slews = [0.1, 0.1][:2 if check.pin != check.related_pin else 1]
            for history in found.histories(check):
                for state, _, measure_at in found.probes(check, edge, slews, history):
                    with pytest.raises(Stopped):
                        measure_at(0.5 * NS)
                    key = (short, check.label, edge, state.get("stored"))
                    assert seen.pop() is (key in STAYS), key
                    judged.add(key)
    assert {key for key in STAYS if key[0] == short} <= judged


class ResetEngine(WindowEngine):
    """dfrtn_1 held clear from the start: a CLK_N fall captures D only when
    RESET_B rose a recovery before it, and leaves Q low when RESET_B rises a
    removal after it; between the two Q goes to mid-rail.

    The last CLK_N fall is the measured one. A fall before it, under clear,
    is the clocked history, whose recovery and removal are given apart; a
    leak (V) makes that fall lift Q by that much, as a clear that fails to hold.
    """

    def __init__(self, cell, recovery=None, removal=None, leak=0.0):
        super().__init__(cell, clock="CLK_N", active=False)
        self.recovery = {"dc": SETUP, "clocked": SETUP, **(recovery or {})}
        self.removal = {"dc": REMOVAL, "clocked": REMOVAL, **(removal or {})}
        self.leak = leak

    def output(self, sources):
        (release,) = crossings(sources["RESET_B"], True)
        *before, clock = crossings(sources["CLK_N"], False)
        history = "clocked" if before else "dc"
        corners = [(0.0, 0.0)]
        low = self.leak if before else 0.0
        if low:
            corners += [(before[0], 0.0), (before[0] + RAMP, low)]
        if release < clock + self.removal[history]:
            target = VDD if release <= clock - self.recovery[history] else MID
            start = clock + DELAY - RAMP / 2
            corners += [(start, low), (start + RAMP, target)]
        return corners


REMOVAL = 0.047 * NS


def reset_checks(engine):
    made = fake_bench("dfrtn_1")
    made.engine = engine(made.cell)
    made.delay_ref = DELAY
    checks = {check.timing_type: check for check in made.cell.checks}
    return Constraints(made, 0.1, 0.0005), checks["recovery_falling"], checks["removal_falling"]


def test_recovery_and_removal_found():
    found, recovery_check, removal_check = reset_checks(ResetEngine)
    recovery, state, _, history = found.value(recovery_check, "rise", [0.1, 0.1])
    removal, _, _, _ = found.value(removal_check, "rise", [0.1, 0.1])
    assert recovery * NS == pytest.approx(SETUP, abs=search.RESOLUTION)
    assert removal * NS == pytest.approx(REMOVAL, abs=search.RESOLUTION)
    assert state == {"D": 1} and history == "dc"


# ==============================================================================
# Histories
# ==============================================================================
def test_histories_with_the_same_outcomes_make_one_search():
    # the clocked history gives the same boundaries, so it runs at the two ends
    # (and at the relaxed end for the recovery's delay) and is never searched
    found, recovery_check, removal_check = reset_checks(ResetEngine)
    assert recovery_check.histories == removal_check.histories == ("dc", "clocked")
    for check, runs in ((recovery_check, 3), (removal_check, 2)):
        before = found.counts()
        value, _, result, history = found.value(check, "rise", [0.1, 0.1])
        done = {name: count - before[name] for name, count in found.counts().items()}
        assert history == "dc" and done["searches"] == 1 and done["confirmed"] == 1
        assert done["runs"] == result.runs + runs


@pytest.mark.parametrize("which", ["recovery", "removal"])
@pytest.mark.parametrize("dc, clocked", [(0.083, 0.121), (0.121, 0.083)])
def test_histories_that_differ_write_the_worse(which, dc, clocked):
    engine = lambda cell: ResetEngine(cell, **{which: {"dc": dc * NS, "clocked": clocked * NS}})
    found, recovery_check, removal_check = reset_checks(engine)
    check = recovery_check if which == "recovery" else removal_check
    before = found.counts()
    value, _, _, history = found.value(check, "rise", [0.1, 0.1])
    assert found.counts()["searches"] - before["searches"] == 2
    assert value * NS == pytest.approx(max(dc, clocked) * NS, abs=search.RESOLUTION)
    assert history == ("dc" if dc > clocked else "clocked")


def test_second_history_warm_starts_from_the_first():
    # the clocked history lies 60 ps later everywhere; each of its searches
    # starts from the dc value at the same entry, so only the first search of
    # the dc history takes the full bracket
    engine = lambda cell: ResetEngine(cell, recovery={"clocked": SETUP + 0.06 * NS})
    found, recovery_check, _ = reset_checks(engine)
    table = constraints.Table(GRID, GRID)
    for i, a in enumerate(GRID):
        for j, b in enumerate(GRID):
            value, _, _, history = found.value(recovery_check, "rise", [a, b], table, (i, j))
            assert value * NS == pytest.approx(SETUP + 0.06 * NS, abs=search.RESOLUTION)
            assert history == "clocked"
    assert found.counts()["searches"] == 18 and found.counts()["warm"] == 17


def test_sweep_tables_record_each_entry_history():
    # the clocked recovery lies later and the dc removal, so the two tables
    # take their values and histories from opposite histories
    made = fake_bench("dfrtn_1")
    made.engine = ResetEngine(made.cell, recovery={"clocked": SETUP + 0.06 * NS},
                              removal={"clocked": REMOVAL - 0.02 * NS})
    made.delay_ref = DELAY
    made.corner = corners.corner("nominal", ROOT / "corners.toml")
    made.cell = dataclasses.replace(made.cell, checks=tuple(
        check for check in made.cell.checks if check.timing_type.startswith(("rec", "rem"))))
    tables = sweep.check_tables(made, made.corner, 0.0005)
    expected = {"recovery_falling": (SETUP + 0.06 * NS, "clocked"),
                "removal_falling": (REMOVAL, "dc")}
    for entry in tables:
        value, history = expected[entry["timing_type"]]
        table = entry["rise_constraint"]
        assert entry["histories"] == ["dc", "clocked"]
        assert table["history"] == [[history] * 3] * 3
        assert np.array(table["values"]) * NS == pytest.approx(np.full((3, 3), value),
                                                               abs=search.RESOLUTION)
        assert table["confirmed"] == [[1] * 3] * 3
        assert sum(map(sum, table["searches"])) == 18


def test_history_that_sets_no_old_state_is_an_error():
    found, recovery_check, _ = reset_checks(lambda cell: ResetEngine(cell, leak=VDD))
    with pytest.raises(constraints.StateError, match=r"dfrtn_1 at nominal, RESET_B "
                       r"recovery_falling CLK_N rise \(D=1\), slews \(0.1, 0.1\) ns, after a "
                       r"CLK_N pulse, offset [-0-9.]+ ps: Q at 1.800 V before the measured "
                       r"edges, not at its old level 0") as error:
        found.value(recovery_check, "rise", [0.1, 0.1])
    assert error.value.volts == pytest.approx(VDD)


@pytest.mark.parametrize("clocked, differs", [(SETUP + 0.06 * NS, True), (SETUP, False)])
def test_history_rows_compare_the_second_at_the_first_ones_ends(clocked, differs):
    found, recovery_check, _ = reset_checks(
        lambda cell: ResetEngine(cell, recovery={"clocked": clocked}))
    (row,) = found.history_rows(recovery_check, "rise", [0.1, 0.1], "dc", "clocked")
    assert row.value == pytest.approx(SETUP, abs=search.RESOLUTION)
    assert row.differs is differs
    assert (row.second_passes, row.second_fails) == ((False, True) if differs else (True, True))
    if differs:
        assert row.second_value == pytest.approx(clocked, abs=search.RESOLUTION)
    else:
        assert row.second_value is None


def test_history_rows_give_the_level_of_a_history_that_sets_no_state():
    found, recovery_check, _ = reset_checks(lambda cell: ResetEngine(cell, leak=VDD))
    (row,) = found.history_rows(recovery_check, "rise", [0.1, 0.1], "dc", "clocked")
    assert row.value is not None and row.second_volts == pytest.approx(VDD)
    assert row.second_passes is None and not row.differs
    (row,) = found.history_rows(recovery_check, "rise", [0.1, 0.1], "clocked", "dc")
    assert row.value is None and row.first_volts == pytest.approx(VDD)


def test_grid_corners_of_a_table_and_a_pulse_width():
    corner = corners.corner("nominal", ROOT / "corners.toml")
    cell = constraints.cells.lookup("dfrtn_1")
    checks = {check.timing_type: check for check in cell.checks}
    assert constraints.grid_corners(corner, cell, checks["recovery_falling"], "rise") == \
        [(0.01, 0.01), (0.01, 1.5), (1.5, 0.01), (1.5, 1.5)]
    pulse = next(check for check in cell.checks if check.pin == "CLK_N"
                 and check.timing_type == "min_pulse_width")
    assert constraints.grid_corners(corner, cell, pulse, "rise") == [(0.01,), (1.5,)]


@pytest.mark.parametrize("pair", ["dc", "dc,dc", "dc,nokit", "dc,clocked,dc"])
def test_histories_option_needs_two_known_histories(capsys, pair):
    with pytest.raises(SystemExit):
        constraints.main(["--cell", "dfrtn_1", "--check", "x", "--histories", pair])
    assert "--histories" in capsys.readouterr().err


@pytest.mark.parametrize("watch", ["-0.001", "10000.1", "long"])
def test_watch_option_out_of_range_or_garbled_fails(capsys, watch):
    with pytest.raises(SystemExit):
        constraints.main(["--cell", "dlclkp_4", "--check", "x", f"--watch={watch}"])
    assert "--watch" in capsys.readouterr().err


def test_histories_option_refuses_a_watch(capsys):
    with pytest.raises(SystemExit):
        constraints.main(["--cell", "dlclkp_4", "--check", "x", "--histories", "dc,clocked",
                          "--watch", "5"])
    assert "--histories takes only" in capsys.readouterr().err


def test_histories_table_names_the_cells_output(monkeypatch, capsys):
    rows = [constraints.HistoryRow("GATE setup_rising CLK", "fall", (0.01, 0.01), {},
                                   value=140.1e-12, failing=139.8e-12, second_passes=False,
                                   second_fails=True, second_value=142.6e-12, runs=34),
            constraints.HistoryRow("GATE hold_rising CLK", "rise", (1.5, 1.5), {},
                                   first_volts=1.8, runs=3)]
    monkeypatch.setattr(constraints, "history_study", lambda *arguments: ("run-1", rows))
    assert constraints.main(["--cell", "dlclkp_4", "--check", "x",
                             "--histories", "dc,clocked"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[0].startswith("study run-1: dlclkp_4 at nominal, histories dc then clocked")
    assert out[2].split() == ["GATE", "setup_rising", "CLK", "fall", "0.01,0.01", "140.1",
                              "139.8", "fail/fail", "142.6", "34", "{}"]
    assert out[3].split()[5:8] == ["GCLK", "1.800", "V"]


@pytest.mark.parametrize("share, fails", [(0.0199, False), (0.0201, True)])
def test_old_level_within_two_percent_of_the_supply(share, fails):
    # a leak just inside the limit passes, and its output stays off the new rail
    found, recovery_check, _ = reset_checks(lambda cell: ResetEngine(cell, leak=share * VDD))
    if fails:
        with pytest.raises(constraints.StateError, match=f"Q at {share * VDD:.3f} V"):
            found.value(recovery_check, "rise", [0.1, 0.1])
    else:
        assert found.value(recovery_check, "rise", [0.1, 0.1])[3] == "dc"


def test_pulse_width_has_no_other_history():
    made = window_bench("dfxtp_1")
    check = next(check for check in made.cell.checks if check.timing_type == "min_pulse_width")
    other = dataclasses.replace(check, histories=("dc",))
    with pytest.raises(constraints.BenchError, match="no history but its own"):
        Constraints(made, 0.1, 0.0005).value(other, "rise", [0.01])


# ==============================================================================
# The toggled history: cut-off multiplexer inputs moved and back
# ==============================================================================
SCAN = "(D&!SCE) | (SCD&SCE)"


@pytest.mark.parametrize("levels, free, expected", [
    ({"SCE": 0, "D": 1, "SCD": 0}, ("D", "SCD"), ("SCD",)),
    ({"SCE": 1, "D": 1, "SCD": 0}, ("D", "SCD"), ("D",)),
    ({"SCE": 1, "D": 0, "SCD": 1}, ("SCD", "D"), ("D",)),
    # a free select cuts off nothing, though D equals SCD here
    ({"SCE": 0, "D": 0, "SCD": 0}, ("SCE", "SCD"), ()),
    ({"SCE": 0, "D": 0, "SCD": 0}, ("D",), ()),
])
def test_cut_off_inputs_are_those_the_select_ignores(levels, free, expected):
    assert constraints.cut_off(SCAN, levels, free) == expected


class Stimulated(Exception):
    def __init__(self, corners):
        self.corners = corners


def stimulus_of(check, edge, state, history, offset=0.5 * NS):
    """PWL corners of every input of one run of the toggled or clocked bench."""
    found = Constraints(window_bench("sdfxtp_2"), 0.1, 0.0005)

    def simulate(sequence, stop, output):
        raise Stimulated(sequence.stimulus.corners)

    found.simulate = simulate
    (measure_at,) = [measure for probed, _, measure in
                     found.probes(check, edge, [0.1, 0.1], history) if probed == state]
    with pytest.raises(Stimulated) as stopped:
        measure_at(offset)
    return stopped.value.corners


def scan_check(label):
    return next(check for check in constraints.cells.lookup("sdfxtp_2").checks
                if check.label == label)


@pytest.mark.parametrize("label, edge, state, toggled", [
    # SCE stays low through the set-up, so SCD is cut off and pulsed after the clock
    ("SCE setup_rising CLK", "rise", {"D": 1, "SCD": 0}, "SCD"),
    ("SCE setup_rising CLK", "fall", {"D": 1, "SCD": 0}, "D"),
    # the hold's set-up ends with SCE at its old level, which cuts off SCD
    ("SCE hold_rising CLK", "rise", {"D": 0, "SCD": 1}, "SCD"),
    ("D setup_rising CLK when !SCE", "rise", {"SCE": 0, "SCD": 1}, "SCD"),
    ("SCD hold_rising CLK when SCE", "fall", {"SCE": 1, "D": 0}, "D"),
])
def test_toggled_history_pulses_the_cut_off_input_after_the_set_up(label, edge, state, toggled):
    check = scan_check(label)
    corners = stimulus_of(check, edge, state, "toggled")
    clocked = stimulus_of(check, edge, state, "clocked")
    level = VDD * state[toggled]
    # away from its side level and back, and nothing else
    assert [v for _, v in corners[toggled]] == [level, level, VDD - level, VDD - level, level]
    assert all(v == level for _, v in clocked[toggled])
    # every other input makes the clocked history's edges, one set-up and one measured
    # edge of the constrained pin and of the clock each
    for pin in ("CLK", check.pin):
        assert [rising for *_, rising in moves(corners[pin])] == \
            [rising for *_, rising in moves(clocked[pin])]
    set_up = [end for pin in ("CLK", check.pin) for _, end, _ in moves(corners[pin])[:-1]]
    measured = [start for pin in ("CLK", check.pin) for start, _, _ in moves(corners[pin])[-1:]]
    pulse = moves(corners[toggled])
    assert max(set_up) < pulse[0][0] and pulse[-1][1] < min(measured)


def test_toggled_history_needs_a_cut_off_input():
    found = Constraints(window_bench("dfxtp_1"), 0.1, 0.0005)
    check = next(check for check in found.cell.checks if check.timing_type == "setup_rising")
    with pytest.raises(constraints.BenchError, match=r"dfxtp_1 at nominal, D setup_rising CLK rise, "
                       r".*no side input is cut off"):
        found.probes(check, "rise", [0.1, 0.1], "toggled")


@pytest.mark.parametrize("short, timing_type", [("dlxtn_1", "setup_rising"),
                                                ("dfrtn_1", "recovery_falling"),
                                                ("sdfxtp_2", "min_pulse_width")])
def test_toggled_history_is_only_a_flip_flops_setup_and_hold(short, timing_type):
    found = Constraints(window_bench(short), 0.1, 0.0005)
    check = next(check for check in found.cell.checks if check.timing_type == timing_type)
    slews = [0.1, 0.1][:2 if check.pin != check.related_pin else 1]
    with pytest.raises(constraints.BenchError, match=f"{short} at nominal, .*only a flip-flop's "
                                                     f"setup and hold run after cut-off inputs"):
        found.probes(check, check.edges[0], slews, "toggled")


TOGGLED = 0.06 * NS


class ScanEngine(WindowEngine):
    """sdfxtp_2 capturing (D&!SCE) | (SCD&SCE) in a SETUP to HOLD window around
    the last CLK rise; where D or SCD moved before it, the window opens TOGGLED
    earlier, as a cut-off stack whose inner node kept its last level."""

    def output(self, sources):
        *_, at = crossings(sources["CLK"], True)

        def level(pin, time):
            corners = sources[pin]
            return int(np.interp(time, [t for t, _ in corners], [v for _, v in corners]) > MID)

        def captured(time):
            return constraints.evaluate(SCAN, {pin: level(pin, time)
                                               for pin in ("D", "SCD", "SCE")})

        toggled = any(crossings(sources[pin], True) for pin in ("D", "SCD"))
        early = captured(at - SETUP - (TOGGLED if toggled else 0.0))
        late = captured(at + HOLD)
        # the set-up's clock pulse stores the old state
        stored = captured(crossings(sources["CLK"], True)[0])
        target = early * VDD if early == late else MID
        corners = [(0.0, stored * VDD)]
        if target != stored * VDD:
            start = at + DELAY - RAMP / 2
            corners += [(start, stored * VDD), (start + RAMP, target)]
        return corners


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_sce_setup_writes_the_toggled_history_where_it_is_larger(edge):
    made = window_bench("sdfxtp_2")
    made.engine = ScanEngine(made.cell)
    check = scan_check("SCE setup_rising CLK")
    assert check.histories == ("clocked", "toggled")
    found = Constraints(made, 0.1, 0.0005)
    value, _, _, history = found.value(check, edge, [0.1, 0.1])
    assert value * NS == pytest.approx(SETUP + TOGGLED, abs=search.RESOLUTION)
    assert history == "toggled"
    assert found.counts()["confirmed"] == 2


# ==============================================================================
# Pulse widths on a fake flip-flop
# ==============================================================================
HIGH_PULSE = 0.161 * NS
LOW_PULSE = 0.237 * NS


class PulseEngine(WindowEngine):
    """A rising-edge flip-flop that captures D at a CLK rise only after a low
    phase of at least LOW_PULSE, and keeps it only if the high phase that
    follows lasts HIGH_PULSE; a capture that fails leaves Q at mid-rail."""

    def output(self, sources):
        clock, data = sources["CLK"], sources["D"]
        rises, falls = crossings(clock, True), crossings(clock, False)
        q = 0.0
        corners = [(0.0, q)]
        for at in rises:
            before = [t for t in falls if t < at]
            after = [t for t in falls if t > at]
            low_ok = not before or at - before[-1] >= LOW_PULSE
            high_ok = not after or after[0] - at >= HIGH_PULSE
            level = VDD if np.interp(at, [t for t, _ in data], [v for _, v in data]) > MID \
                else 0.0
            target = level if low_ok and high_ok else MID
            if target != q:
                start = at + DELAY - RAMP / 2
                corners += [(start, q), (start + RAMP, target)]
                q = target
        return corners


@pytest.mark.parametrize("edge, width", [("rise", HIGH_PULSE), ("fall", LOW_PULSE)])
def test_clock_pulse_widths_found(edge, width):
    made = fake_bench("dfxtp_1")
    made.engine = PulseEngine(made.cell)
    made.delay_ref = DELAY
    check = next(check for check in made.cell.checks if check.timing_type == "min_pulse_width")
    value, state, _, _ = Constraints(made, 0.1, 0.0005).value(check, edge, [0.01])
    assert value * NS == pytest.approx(width, abs=search.RESOLUTION)
    assert state["stored"] in (0, 1)


def test_stayed_without_points_in_the_window_fails():
    made = fake_bench("dfxtp_1")
    run = {"time": np.array([0.0, 3 * NS]), "q": np.array([0.0, 0.0])}
    assert not constraints.stayed(made, run, "Q", False, 1 * NS, 2 * NS).reached


# ==============================================================================
# Tables warm-started from the entries before
# ==============================================================================
GRID = [0.01, 0.5, 1.5]


def table_values(made, check, edge, warm):
    found = Constraints(made, 0.1, 0.0005)
    table = constraints.Table(GRID, GRID) if warm else None
    values = [[found.value(check, edge, [a, b], table, (i, j))[0]
               for j, b in enumerate(GRID)] for i, a in enumerate(GRID)]
    return values, found


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_warm_table_finds_the_full_values(edge):
    made = window_bench("dfxtp_1")
    check = next(check for check in made.cell.checks if check.timing_type == "setup_rising")
    warm, warm_counts = table_values(made, check, edge, True)
    full, full_counts = table_values(made, check, edge, False)
    for warm_row, full_row in zip(warm, full):
        assert warm_row == pytest.approx(full_row, abs=search.RESOLUTION * 1e9)
        assert [value * NS for value in warm_row] == \
            pytest.approx([SETUP] * 3, abs=search.RESOLUTION)
    assert warm_counts.counts()["warm"] == 8 and warm_counts.counts()["searches"] == 9
    assert full_counts.counts()["warm"] == 0
    assert warm_counts.runs < full_counts.runs


def test_warm_table_without_delay_runs_no_relaxed_end(monkeypatch):
    # the latch's hold must not move the output: its outcome has no delay
    made = fake_bench("dlxtn_1")
    made.engine = LatchEngine(made.cell)
    made.delay_ref = DELAY
    check = next(check for check in made.cell.checks if check.timing_type == "hold_rising")
    found = Constraints(made, 0.1, 0.0005)
    table = constraints.Table(GRID, GRID)
    found.value(check, "rise", [0.01, 0.01], table, (0, 0))
    assert set(table.found) == {constraints.table_key({}, "dc"),
                                constraints.table_key({}, "clocked")}
    assert table.timed(constraints.table_key({}, "dc")) is False
    offsets, find = [], search.find

    def recorded(measure, start, *arguments, **keywords):
        offsets.append(start)
        return find(lambda offset: offsets.append(offset) or measure(offset), start,
                    *arguments, **keywords)
    monkeypatch.setattr(search, "find", recorded)
    value, _, result, _ = found.value(check, "rise", [0.01, 0.5], table, (0, 1))
    assert result.warm and result.reference is None
    assert value * NS == pytest.approx(HOLD, abs=search.RESOLUTION)
    # the first entry is the bracket's relaxed end, never run
    start, *runs = offsets
    assert start not in runs and len(runs) == result.runs


def test_side_state_first_met_later_takes_the_full_bracket():
    table = constraints.Table(GRID, GRID)
    table.found[(("SCD", 0),)] = {(0, 0): 1e-10}
    assert table.near((("SCD", 1),), (0, 1)) is None
    assert table.near((("SCD", 0),), (0, 1)) is not None
    assert table.timed((("SCD", 1),)) is True


def test_another_side_state_at_the_same_entry_gives_the_guess():
    table = constraints.Table(GRID, GRID)
    table.found[(("SCD", 0),)] = {(0, 0): 100e-12, (0, 1): 300e-12}
    table.found[(("SCD", 1),)] = {(0, 0): 104e-12}
    # the other state's value, moved by the two states' difference at (0, 0)
    guess, step = table.near((("SCD", 1),), (0, 1))
    assert guess == pytest.approx(304e-12)
    # a state's first entry takes the value of the state searched last there
    assert table.near((("SCD", 2),), (0, 0)) == (104e-12, search.STATE_STEP)


def test_second_side_state_runs_fewer_than_the_first():
    # two side states of one check, both with the stub's boundary at every entry
    made = window_bench("sdfxtp_2")
    check = next(check for check in made.cell.checks
                 if check.pin == "D" and check.timing_type == "setup_rising")
    assert len(check.side_states) == 2
    runs = []
    found = Constraints(made, 0.1, 0.0005)
    find = search.find

    def counted(measure, start, *arguments, **keywords):
        result = find(measure, start, *arguments, **keywords)
        runs.append(result.runs)
        return result
    search.find, saved = counted, search.find
    try:
        table = constraints.Table(GRID, GRID)
        for i, a in enumerate(GRID):
            for j, b in enumerate(GRID):
                value, _, _, _ = found.value(check, "rise", [a, b], table, (i, j))
                assert value * NS == pytest.approx(SETUP, abs=search.RESOLUTION)
    finally:
        search.find = saved
    # the two states are searched in turn at every entry
    assert len(runs) == 18
    assert sum(runs[1::2]) < sum(runs[0::2])


# ==============================================================================
# Outcomes at chosen offsets
# ==============================================================================
def test_outcomes_around_the_setup():
    made = window_bench("dfxtp_1")
    check = next(check for check in made.cell.checks if check.timing_type == "setup_rising")
    found = Constraints(made, 0.1, 0.0005)
    offsets = [SETUP - 2e-12, SETUP + 2e-12]
    rows = found.outcomes(check, "rise", [0.01, 0.01], offsets)
    assert [(offset, passed) for _, offset, passed, _, _ in rows] == \
        [(offsets[0], False), (offsets[1], True)]
    limit = rows[0][4]
    assert limit == pytest.approx(rows[1][3].delay * 1.1, rel=0.05)


def test_offset_range():
    assert constraints.offset_range("-16.9:-15.3:0.1") == pytest.approx(
        [(-16.9 + 0.1 * k) * 1e-12 for k in range(17)])
    assert len(constraints.offset_range("0:199:1")) == constraints.MAX_OFFSETS
    with pytest.raises(constraints.ConstraintError, match="201 offsets, at most 200"):
        constraints.offset_range("0:200:1")


@pytest.mark.parametrize("text", ["1:2", "a:b:c", "1:2:0", "2:1:0.1", "", "1:2:-1"])
def test_offset_range_garbled_fails(text):
    with pytest.raises(constraints.ConstraintError, match="offsets"):
        constraints.offset_range(text)


# ==============================================================================
# The study at one point
# ==============================================================================
@pytest.mark.parametrize("offsets", [None, [0.1e-9]])
def test_study_runs_at_the_slews_it_is_given(tmp_path, monkeypatch, offsets):
    # the kit grid of every arc is read for calibration, and must not replace the point
    made = window_bench("dfxtp_1")
    seen = []
    monkeypatch.setattr(constraints, "Engine", lambda path: None)
    monkeypatch.setattr(constraints, "Bench", lambda *arguments: made)
    monkeypatch.setattr(constraints.kit, "subckt_ports", lambda netlist, name: [])
    monkeypatch.setattr(made, "calibrate", lambda arc, slews, loads: None)
    monkeypatch.setattr(Constraints, "value", lambda self, check, edge, slews, *rest:
                        seen.append(list(slews)) or (0.1, {}, None, "clocked"))
    monkeypatch.setattr(Constraints, "outcomes", lambda self, check, edge, slews, offsets:
                        seen.append(list(slews)) or [])
    project_root = tmp_path
    (project_root / "corners.toml").write_text((constraints.Path(__file__).parents[1] /
                                                "corners.toml").read_text())
    constraints.study("dfxtp_1", "nominal", [1.5, 0.5], ["D setup_rising CLK"],
                      root=project_root, offsets=offsets)
    assert seen == [[1.5, 0.5], [1.5, 0.5]]


@pytest.mark.parametrize("watch, expected", [(None, 0.0), (0.0, 0.0), (7e-9, 7e-9)])
def test_study_takes_the_corners_watch_unless_given(tmp_path, monkeypatch, watch, expected):
    # nominal's corners.toml watch is 0; a watch given replaces it, 0 included
    made = window_bench("dlclkp_4")
    made.corner = corners.corner("nominal", ROOT / "corners.toml")
    seen = []
    monkeypatch.setattr(constraints, "Engine", lambda path: None)
    monkeypatch.setattr(constraints, "Bench", lambda *arguments: made)
    monkeypatch.setattr(constraints.kit, "subckt_ports", lambda netlist, name: [])
    monkeypatch.setattr(made, "calibrate", lambda arc, slews, loads: None)
    monkeypatch.setattr(Constraints, "value", lambda self, *rest:
                        seen.append(self.watch) or (0.1, {}, None, "dc"))
    (tmp_path / "corners.toml").write_text((ROOT / "corners.toml").read_text())
    constraints.study("dlclkp_4", "nominal", [0.01, 0.01], ["GATE hold_rising CLK"],
                      root=tmp_path, watch=watch)
    assert seen and all(value == expected for value in seen)


@pytest.mark.parametrize("cell, text", [("nokit_cell", "cell 'nokit_cell' is not characterised"),
                                        ("dfxtp_1", "no check nokit check")])
def test_study_error_is_one_line(tmp_path, monkeypatch, capsys, cell, text):
    made = window_bench("dfxtp_1")
    monkeypatch.setattr(constraints, "Engine", lambda path: None)
    monkeypatch.setattr(constraints, "Bench", lambda *arguments: made)
    monkeypatch.setattr(constraints.kit, "subckt_ports", lambda netlist, name: [])
    monkeypatch.setattr(made, "calibrate", lambda arc, slews, loads: None)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "corners.toml").write_text((constraints.Path(__file__).parents[1] /
                                            "corners.toml").read_text())
    assert constraints.main(["--cell", cell, "--check", "nokit check"]) == 1
    err = capsys.readouterr().err.strip().splitlines()
    assert len(err) == 1 and text in err[0]

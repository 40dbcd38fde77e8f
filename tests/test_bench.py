# ------------------------------------------------------------------------------
# test_bench.py    stimulus, edge sequences and side states, no simulator
# ------------------------------------------------------------------------------
import dataclasses
import math
import re
from types import SimpleNamespace

import numpy as np
import pytest

from cornereffort import bench, sweep
from cornereffort.bench import POINTS_PER_SOURCE, Bench, BenchError, Point, Stimulus
from cornereffort.cells import CELLS, DEFAULT_CELLS, EDGE_TYPES, pin_states
from cornereffort.kit import Thresholds

NS  = 1e-9
VDD = 1.8

SKY130 = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                    slew_lower_rise=0.2, slew_lower_fall=0.2,
                    slew_upper_rise=0.8, slew_upper_fall=0.8, slew_derate=1.0)
SKEWED = Thresholds(input_rise=0.45, input_fall=0.55, output_rise=0.4, output_fall=0.6,
                    slew_lower_rise=0.1, slew_lower_fall=0.3,
                    slew_upper_rise=0.9, slew_upper_fall=0.7, slew_derate=1.0)


# ==============================================================================
# Ramp time
# ==============================================================================
@pytest.mark.parametrize("rising", [True, False])
def test_ramp_sky130(rising):
    # 0.1 ns between 20 and 80% is 0.1 / 0.6 ns for the full swing
    ramp = bench.ramp_time(SKY130, 0.1, rising)
    assert ramp == pytest.approx(0.16667 * NS, rel=1e-4, abs=0)
    assert ramp == pytest.approx(0.1 * NS / 0.6, rel=1e-12, abs=0)


@pytest.mark.parametrize("rising", [True, False])
def test_ramp_half_derate(rising):
    thresholds = dataclasses.replace(SKY130, slew_derate=0.5)
    assert bench.ramp_time(thresholds, 0.1, rising) == \
        pytest.approx(0.1 * NS / 0.6 / 2, rel=1e-12, abs=0)


def test_ramp_edges_apart():
    # rise over 10 to 90% (0.8 of the swing), fall over 70 to 30% (0.4)
    assert bench.ramp_time(SKEWED, 0.2, True) == pytest.approx(0.25 * NS, rel=1e-12, abs=0)
    assert bench.ramp_time(SKEWED, 0.2, False) == pytest.approx(0.5 * NS, rel=1e-12, abs=0)


def test_ramp_namespace():
    thresholds = SimpleNamespace(slew_lower_rise=0.2, slew_upper_rise=0.8,
                                 slew_lower_fall=0.2, slew_upper_fall=0.8, slew_derate=1.0)
    assert bench.ramp_time(thresholds, 1.5, True) == pytest.approx(2.5 * NS, rel=1e-12, abs=0)


# ==============================================================================
# Stimulus
# ==============================================================================
def corners_of(values, pin):
    name = pin.lower()
    return [(values[f"{name}_t{k}"], values[f"{name}_v{k}"]) for k in range(POINTS_PER_SOURCE)]


def test_ramp_corners():
    stimulus = Stimulus(["CLK", "D"], VDD, {"CLK": 0, "D": 1})
    stimulus.ramp("CLK", 0.2 * NS, 0.1 * NS, True)
    stimulus.ramp("CLK", 2.0 * NS, 0.1 * NS, False)
    stimulus.ramp("D", 1.0 * NS, 0.3 * NS, False)
    assert stimulus.corners["CLK"] == [(0.0, 0.0), (0.2 * NS, 0.0), (0.2 * NS + 0.1 * NS, VDD),
                                       (2.0 * NS, VDD), (2.0 * NS + 0.1 * NS, 0.0)]
    assert stimulus.corners["D"] == [(0.0, VDD), (1.0 * NS, VDD), (1.0 * NS + 0.3 * NS, 0.0)]
    assert stimulus.level("CLK") == 0.0
    assert stimulus.level("D") == 0.0


def test_padding():
    stimulus = Stimulus(["CLK", "RESET_B"], VDD, {"CLK": 0, "RESET_B": 1})
    stimulus.ramp("CLK", 0.2 * NS, 0.1 * NS, True)
    stop = 3 * NS
    values = stimulus.params(stop)
    assert len(values) == 2 * 2 * POINTS_PER_SOURCE

    clock = corners_of(values, "CLK")
    assert clock[:3] == [(0.0, 0.0), (0.2 * NS, 0.0), (0.2 * NS + 0.1 * NS, VDD)]
    assert all(t > stop and v == VDD for t, v in clock[3:])
    reset = corners_of(values, "RESET_B")
    assert reset[0] == (0.0, VDD)
    assert all(t > stop and v == VDD for t, v in reset[1:])
    for pin_corners in (clock, reset):
        times = [t for t, _ in pin_corners]
        assert all(b > a for a, b in zip(times, times[1:]))


def test_padding_past_last_corner():
    # corners after the stop time still pad beyond the last one
    stimulus = Stimulus(["D"], VDD, {"D": 0})
    stimulus.ramp("D", 2.0 * NS, 0.5 * NS, True)
    times = [t for t, _ in corners_of(stimulus.params(1 * NS), "D")]
    assert times[2] == 2.5 * NS
    assert all(b > a for a, b in zip(times, times[1:]))


@pytest.mark.parametrize("start", [0.0, 0.9 * NS, 1.0 * NS])
def test_times_not_increasing(start):
    # a ramp at zero repeats the first corner, the others overlap or touch a ramp
    stimulus = Stimulus(["CLK"], VDD, {"CLK": 0})
    if start:
        stimulus.ramp("CLK", 0.5 * NS, 0.5 * NS, True)
    stimulus.ramp("CLK", start, 0.1 * NS, start == 0.0)
    with pytest.raises(BenchError, match="pin CLK: PWL times not increasing"):
        stimulus.params(3 * NS)


def test_zero_length_ramp():
    stimulus = Stimulus(["CLK"], VDD, {"CLK": 0})
    stimulus.ramp("CLK", 0.5 * NS, 0.0, True)
    with pytest.raises(BenchError, match="pin CLK"):
        stimulus.params(3 * NS)


def test_corner_count():
    stimulus = Stimulus(["CLK"], VDD, {"CLK": 0})
    for k in range((POINTS_PER_SOURCE - 1) // 2):
        stimulus.ramp("CLK", (k + 1) * NS, 0.1 * NS, k % 2 == 0)
    stimulus.corners["CLK"].append((20 * NS, stimulus.level("CLK")))
    assert len(stimulus.corners["CLK"]) == POINTS_PER_SOURCE
    assert len(corners_of(stimulus.params(30 * NS), "CLK")) == POINTS_PER_SOURCE

    stimulus.corners["CLK"].append((21 * NS, stimulus.level("CLK")))
    with pytest.raises(BenchError, match=f"pin CLK: {POINTS_PER_SOURCE + 1} PWL corners"):
        stimulus.params(30 * NS)


def test_initial_level_missing():
    with pytest.raises(KeyError):
        Stimulus(["CLK", "D"], VDD, {"CLK": 0})


# ==============================================================================
# Deck text
# ==============================================================================
def test_source_lines():
    lines = bench.source_lines(["CLK", "RESET_B"]).splitlines()
    assert len(lines) == 2
    for line, pin in zip(lines, ["CLK", "RESET_B"]):
        words = line.split()
        # capacitance() reads the branch current of this source by name
        assert words[:3] == [f"v{pin.lower()}", pin, "0"]
        fields = re.findall(r"\{(\w+)\}", line)
        assert fields == [f"{pin.lower()}_{kind}{k}"
                          for k in range(POINTS_PER_SOURCE) for kind in ("t", "v")]


def test_param_lines():
    lines = bench.param_lines(["D"]).splitlines()
    assert len(lines) == 2 * POINTS_PER_SOURCE
    values = {}
    for line in lines:
        match = re.fullmatch(r"\.param (\w+) = (\S+)", line)
        assert match, line
        values[match.group(1)] = float(match.group(2))
    times = [values[f"d_t{k}"] for k in range(POINTS_PER_SOURCE)]
    assert all(b > a for a, b in zip(times, times[1:]))
    assert all(values[f"d_v{k}"] == 0 for k in range(POINTS_PER_SOURCE))


def test_names_agree():
    # every field of the sources is a deck parameter and a stimulus value
    pins = ["CLK", "D"]
    fields = set(re.findall(r"\{(\w+)\}", bench.source_lines(pins)))
    defined = set(re.findall(r"^\.param (\w+)", bench.param_lines(pins), re.MULTILINE))
    stimulus = Stimulus(pins, VDD, {"CLK": 0, "D": 0})
    assert fields == defined == set(stimulus.params(1 * NS))


def test_cell_deck_fill():
    pins = ["CLK", "D"]
    template = (bench.DECKS / "cell.sp").read_text()
    deck = template.format(
        cell="sky130_fd_sc_hd__dfxtp_1", corner="nominal", mode="extracted",
        models="models.lib", section="tt", netlist="cell.spice", temperature=25.0,
        options=bench.OPTIONS, vdd=VDD, load="1e-15",
        stimulus_params=bench.param_lines(pins), sources=bench.source_lines(pins),
        ports="CLK D VGND VNB VPB VPWR Q", output="Q")
    used = set(re.findall(r"\{(\w+)\}", deck))
    defined = set(re.findall(r"^\.param (\w+)", deck, re.MULTILINE))
    assert used <= defined
    assert "vclk" in deck and "vd " in deck


# ==============================================================================
# Sweep helpers
# ==============================================================================
def test_geometric_midpoints():
    assert sweep.geometric_midpoints([1, 4, 16]) == pytest.approx([2, 8], rel=1e-12)
    assert sweep.geometric_midpoints([0.0005, 0.0045]) == pytest.approx([0.0015], rel=1e-12)


def test_sensitivity():
    # halving the load from 0.2 to 0.1 pF takes the delay from 0.4 to 0.3 ns:
    # ln(0.75) / ln(0.5) = 0.2876821 / 0.6931472 = 0.4150375
    series = {"loads": [0.2, 0.1], "delays": [0.4, 0.3]}
    assert sweep._sensitivity(series) == pytest.approx(0.4150375, rel=1e-7)


def test_sensitivity_last_two():
    series = {"loads": [0.4, 0.2, 0.1], "delays": [0.9, 0.4, 0.3]}
    assert sweep._sensitivity(series) == pytest.approx(math.log(0.75) / math.log(0.5), rel=1e-12)


def test_sensitivity_size():
    # a delay that grows with the load still gives a positive size
    rising = {"loads": [0.1, 0.2], "delays": [0.3, 0.4]}
    falling = {"loads": [0.2, 0.1], "delays": [0.4, 0.3]}
    assert sweep._sensitivity(rising) == pytest.approx(sweep._sensitivity(falling), rel=1e-12)


def test_chain_fanouts():
    cell = SimpleNamespace(name="sky130_fd_sc_hd__inv_1")
    ports = ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    lines = sweep.chain_lines(cell, ports).splitlines()
    driven = {}
    for line in lines:
        words = line.split()
        assert words[-1] == cell.name
        assert words[2:6] == ["VGND", "VNB", "VPB", "VPWR"]
        driven[words[1]] = driven.get(words[1], 0) + 1

    # the input drives the first stage of every chain, every stage h inputs
    assert driven["in"] == len(sweep.FANOUTS)
    for fanout in sweep.FANOUTS:
        for stage in range(1, sweep.CHAIN_STAGES + 1):
            assert driven[f"n{fanout}_{stage}"] == fanout
    stages = len(sweep.FANOUTS) * sweep.CHAIN_STAGES
    dummies = sum(sweep.CHAIN_STAGES * fanout - (sweep.CHAIN_STAGES - 1)
                  for fanout in sweep.FANOUTS)
    assert len(lines) == stages + dummies


# ==============================================================================
# Slowest side state
# ==============================================================================
SLOW = {"rise": (0.42, 0.071), "fall": (0.35, 0.064)}
FAST = {"rise": (0.40, 0.090), "fall": (0.31, 0.080)}


@pytest.mark.parametrize("states, position", [([SLOW, FAST], 0), ([FAST, SLOW], 1)])
def test_slowest_takes_each_tables_own_worst(states, position):
    # the state of the larger delay has the faster edges
    picked, index = bench.slowest(states, ("rise", "fall"))
    assert picked == {"rise": (0.42, 0.090), "fall": (0.35, 0.080)}
    assert index == {"rise": (position, 1 - position), "fall": (position, 1 - position)}


# dfrtn_1 RESET_B to Q at nominal, slew 1.452 ns, load 25.11 fF (CLK_N, D)
CLEAR_STATES = {(0, 0): (0.83439, 0.15938), (0, 1): (0.83446, 0.15945),
                (1, 0): (0.84032, 0.14482), (1, 1): (0.84026, 0.14479)}


@pytest.mark.parametrize("order", [[(0, 0), (0, 1), (1, 0), (1, 1)],
                                   [(1, 1), (1, 0), (0, 1), (0, 0)]])
def test_slowest_clear_delay_and_fall_transition_from_different_states(order):
    states = [{"fall": CLEAR_STATES[state]} for state in order]
    picked, index = bench.slowest(states, ("fall",))
    assert picked == {"fall": (0.84032, 0.15945)}
    assert [order[position] for position in index["fall"]] == [(1, 0), (0, 1)]


@pytest.mark.parametrize("reverse", [False, True])
def test_slowest_per_edge(reverse):
    rise_slow = {"rise": (0.50, 0.05), "fall": (0.20, 0.09)}
    fall_slow = {"rise": (0.40, 0.08), "fall": (0.30, 0.04)}
    states = [fall_slow, rise_slow] if reverse else [rise_slow, fall_slow]
    picked, index = bench.slowest(states, ("rise", "fall"))
    assert picked == {"rise": (0.50, 0.08), "fall": (0.30, 0.09)}
    assert index == ({"rise": (1, 0), "fall": (0, 1)} if reverse
                     else {"rise": (0, 1), "fall": (1, 0)})


def test_slowest_tie_keeps_first():
    first  = {"rise": (0.40, 0.05), "fall": (0.30, 0.07)}
    second = {"rise": (0.40, 0.05), "fall": (0.30, 0.07)}
    assert bench.slowest([first, second], ("rise", "fall"))[1] == \
        {"rise": (0, 0), "fall": (0, 0)}


def test_slowest_clear_edge_only():
    states = [{"fall": (0.21, 0.03)}, {"fall": (0.26, 0.02)}, {"fall": (0.24, 0.05)}]
    assert bench.slowest(states, ("fall",)) == ({"fall": (0.26, 0.05)}, {"fall": (1, 2)})


def test_slowest_without_states_fails():
    with pytest.raises(BenchError, match="no side state was measured"):
        bench.slowest([], ("rise", "fall"))


def test_slowest_missing_edge_fails():
    with pytest.raises(BenchError, match="side state 1 has no fall edge"):
        bench.slowest([SLOW, {"rise": (0.5, 0.05)}], ("rise", "fall"))


# ==============================================================================
# Fake simulator
# ==============================================================================
OUTPUT_DELAY = {"rise": 0.30 * NS, "fall": 0.20 * NS}
OUTPUT_RAMP  = 0.05 * NS
PIN_CAP      = {"rise": 2.0e-15, "fall": 3.5e-15}
POINT        = Point(0.1, 0.01)
MID          = VDD / 2


def input_corners(params, pin):
    return [(params[f"{pin.lower()}_t{k}"], params[f"{pin.lower()}_v{k}"])
            for k in range(POINTS_PER_SOURCE)]


def moves(corners):
    """(start, end, rising) of every ramp in a list of PWL corners."""
    return [(t0, t1, v1 > v0) for (t0, v0), (t1, v1) in zip(corners, corners[1:]) if v1 != v0]


def crossings(corners, rising):
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 < MID <= v1) if rising else (v0 >= MID > v1):
            found.append(t0 + (MID - v0) * (t1 - t0) / (v1 - v0))
    return found


def level_at(corners, time):
    return float(np.interp(time, [t for t, _ in corners], [v for _, v in corners]))


def react(short, levels, moved, state):
    """Stored and output levels after one input crosses mid-rail."""
    if short in ("dfxtp_1", "dfxtp_4") and moved == ("CLK", True):
        state["Q"] = levels["D"]
    elif short == "dfrtn_1":
        if not levels["RESET_B"]:
            state["Q"] = 0
        elif moved == ("CLK_N", False):
            state["Q"] = levels["D"]
    elif short == "sdfxtp_2" and moved == ("CLK", True):
        state["Q"] = levels["SCD"] if levels["SCE"] else levels["D"]
    elif short == "dlxtn_1" and not levels["GATE_N"]:
        state["Q"] = levels["D"]
    elif short == "dlclkp_4":
        if not levels["CLK"]:
            state["M0"] = levels["GATE"]
        state["GCLK"] = int(levels["CLK"] and state["M0"])


class FakeEngine:
    """Digital cell model with fixed output delays, PWL in and PWL out.

    With a setup time, an input edge reads the other inputs as they were that
    long before its crossing, so data that moved later is not yet seen.
    """

    def __init__(self, cell, lag=None, setup=0.0):
        self.cell = cell
        self.lag = lag or (lambda levels: 0.0)
        self.setup = setup
        self.runs = []

    def output(self, sources):
        events = sorted((time, pin, rising) for pin, corners in sources.items()
                        for rising in (True, False) for time in crossings(corners, rising))
        levels = {pin: int(corners[0][1] > MID) for pin, corners in sources.items()}
        state = {"Q": 0, "M0": 0, "GCLK": 0}
        react(self.cell.short, levels, None, state)
        name = self.cell.outputs[0]
        corners = [(0.0, state[name] * VDD)]
        for time, pin, rising in events:
            levels[pin] = int(rising)
            before = state[name]
            seen = levels
            if self.setup:
                seen = {other: int(level_at(corners, time - self.setup) > MID)
                        for other, corners in sources.items()}
                seen[pin] = int(rising)
            react(self.cell.short, seen, (pin, rising), state)
            if state[name] != before:
                start = time + OUTPUT_DELAY["rise" if state[name] else "fall"] + self.lag(levels)
                assert start > corners[-1][0], "output edges overlap"
                corners += [(start, before * VDD), (start + OUTPUT_RAMP, state[name] * VDD)]
        return corners

    def current(self, corners):
        # a triangle over each ramp, so the trapezoid charge is exact
        points = [(0.0, 0.0)]
        for start, end, rising in moves(corners):
            delivered = PIN_CAP["rise" if rising else "fall"] * (VDD if rising else -VDD)
            points += [(start, 0.0), ((start + end) / 2, -2 * delivered / (end - start)),
                       (end, 0.0)]
        return points

    def run(self, params, stop, max_step, vectors, options=None):
        sources = {pin: input_corners(params, pin) for pin in self.cell.inputs}
        self.runs.append({"params": params, "stop": stop, "vectors": vectors,
                          "sources": sources})
        waves = {pin.lower(): corners for pin, corners in sources.items()}
        waves[self.cell.outputs[0].lower()] = self.output(sources)
        for pin, corners in sources.items():
            waves[f"v{pin.lower()}#branch"] = self.current(corners)

        times = {0.0, stop, *np.linspace(0.0, stop, 401)}
        times |= {t for name in vectors for t, _ in waves[name.lower()] if t < stop}
        time = np.array(sorted(times))
        result = {"time": time}
        for name in vectors:
            corners = waves[name.lower()]
            result[name.lower()] = np.interp(time, [t for t, _ in corners],
                                             [v for _, v in corners])
        return result


def fake_bench(short, lag=None, setup=0.0):
    cell = CELLS[short]
    made = object.__new__(Bench)
    made.engine = FakeEngine(cell, lag, setup)
    made.cell = cell
    made.corner = SimpleNamespace(name="nominal", constraint_options=None, constraint_step=None,
                                  constraint_watch=None)
    made.vdd = VDD
    made.thresholds = SKY130
    made.max_step = bench.MAX_STEP
    made.options = bench.OPTIONS
    made.settles = {}
    made.calibration_window = bench.CALIBRATION_WINDOW
    made.delay_ref = 0.3 * NS
    made.clock_arc = next((arc for arc in cell.arcs if arc.timing_type in EDGE_TYPES), None)
    return made


def expected(edge, lag=0.0):
    # delay to the output's 50% point, transition over 20 to 80% of the ramp
    return ((OUTPUT_DELAY[edge] + lag + OUTPUT_RAMP / 2) / NS, 0.6 * OUTPUT_RAMP / NS)


# ==============================================================================
# Edge sequences
# ==============================================================================
@pytest.mark.parametrize("short, position", [(short, position) for short in DEFAULT_CELLS
                                             for position in range(len(CELLS[short].arcs))])
def test_fake_runs_measure_every_arc(short, position):
    made = fake_bench(short)
    arc = CELLS[short].arcs[position]
    results = made.side_edges(arc, POINT)
    assert len(results) == len(arc.side_states) == len(made.engine.runs)
    assert all(run["params"]["load"] == pytest.approx(POINT.load * 1e-12, rel=1e-12)
               for run in made.engine.runs)
    for result in results:
        assert sorted(result) == sorted(arc.edges)
        for edge in arc.edges:
            assert result[edge] == pytest.approx(expected(edge), rel=1e-6)


def test_clear_sequence_per_side_state():
    made = fake_bench("dfrtn_1")
    clear = CELLS["dfrtn_1"].arcs[1]
    made.side_edges(clear, POINT)
    assert len(made.engine.runs) == 4
    for state, run in zip(clear.side_states, made.engine.runs):
        sources = run["sources"]
        reset = sources["RESET_B"]
        assert len(crossings(reset, False)) == 1
        assert crossings(reset, True) == []
        start = moves(reset)[0][0]

        # side inputs in place before the clear and still after it
        for pin in ("CLK_N", "D"):
            assert level_at(sources[pin], start) == state[pin] * VDD
            assert all(v == state[pin] * VDD for t, v in sources[pin] if t >= start)

        # the one active clock edge stored a 1
        stored = crossings(sources["CLK_N"], False)
        assert len(stored) == 1 and stored[0] < start
        assert level_at(sources["D"], stored[0]) == VDD


@pytest.mark.parametrize("position, scan, data, other", [(0, 0, "D", "SCD"),
                                                         (1, 1, "SCD", "D")])
def test_scan_group_data_pin(position, scan, data, other):
    made = fake_bench("sdfxtp_2")
    arc = CELLS["sdfxtp_2"].arcs[position]
    made.side_edges(arc, POINT)
    for state, run in zip(arc.side_states, made.engine.runs):
        sources = run["sources"]
        assert {v for _, v in sources["SCE"]} == {scan * VDD}
        assert {v for _, v in sources[other]} == {state[other] * VDD}
        assert len(crossings(sources[data], True)) == 1
        assert len(crossings(sources[data], False)) == 1


# every clock-to-output arc of the six cells and both sdfxtp_2 groups
EDGE_ARCS = [(short, position) for short in DEFAULT_CELLS
             for position, arc in enumerate(CELLS[short].arcs) if arc.timing_type in EDGE_TYPES]
SLOWEST = Point(5.0, 0.0005)


def calibrated(short):
    made = fake_bench(short)
    for arc in made.cell.arcs:
        made.calibrate(arc, [0.01, SLOWEST.slew], [SLOWEST.load, 0.1])
    made.engine.runs.clear()
    return made


@pytest.mark.parametrize("short, position", EDGE_ARCS)
def test_data_edges_fast_and_clear_of_the_clock_edges(short, position):
    made = calibrated(short)
    arc = made.cell.arcs[position]
    made.side_edges(arc, SLOWEST)
    settle = made.settle(SLOWEST.load, arc)
    active = EDGE_TYPES[arc.timing_type]
    fast = bench.ramp_time(SKY130, bench.PREP_SLEW, True)
    for run in made.engine.runs:
        clock, data = run["sources"][arc.related_pin], run["sources"][arc.data]
        clock_moves = moves(clock)
        captures = crossings(clock, active)
        assert len(captures) == 3
        for start, end, rising in moves(data):
            assert end - start == pytest.approx(fast, rel=1e-9)
            cross = (start + end) / 2
            before = max(t for t in captures if t < cross)
            after = min(t for t in captures if t > cross)
            # the output of the edge before has settled, the next edge is a window away
            assert start >= before + settle
            assert after - cross > settle
            if made.cell.state["group"] == "latch":
                closing = max(e for s, e, r in clock_moves if r != active and e <= start)
                assert closing > before
            else:
                assert level_at(clock, start) == active * VDD


@pytest.mark.parametrize("short, position", EDGE_ARCS)
def test_data_setup_longer_than_the_settle_window(short, position):
    # a stub whose setup exceeds the settle window, past the 0.1 ns short of it
    # that the data edge at the clock's slew left at slew 5 ns
    made = calibrated(short)
    arc = made.cell.arcs[position]
    made.engine.setup = made.settle(SLOWEST.load, arc) + 1.0 * NS
    for result in made.side_edges(arc, SLOWEST):
        for edge in arc.edges:
            delay, transition = result[edge]
            assert transition == pytest.approx(expected(edge)[1], rel=1e-6)
            # the clock's 5 ns edge adds its own crossing time, not a missed capture
            assert delay == pytest.approx(expected(edge)[0], rel=1e-6)


@pytest.mark.parametrize("slow_level", [0, 1])
def test_slowest_side_state_picked_for_when_leaving_side_input_free(slow_level):
    # with SCE held, D is free, one of its levels is made 40 ps slower
    arc = CELLS["sdfxtp_2"].arcs[1]
    made = fake_bench("sdfxtp_2", lag=lambda levels: 0.04 * NS * (levels["D"] == slow_level))
    picked, index = made.slowest(arc, POINT)
    assert index == {"rise": (slow_level, 0), "fall": (slow_level, 0)}
    for edge in ("rise", "fall"):
        assert picked[edge] == pytest.approx(expected(edge, 0.04 * NS), rel=1e-6)


# ==============================================================================
# Pin capacitance
# ==============================================================================
CAPACITANCE_CASES = [(short, pin, state) for short in DEFAULT_CELLS
                     for pin in CELLS[short].inputs
                     for state in pin_states(CELLS[short], pin)]


@pytest.mark.parametrize("short, pin, state", CAPACITANCE_CASES,
                         ids=[f"{short}-{pin}-" + "".join(f"{k}{v}" for k, v in state.items())
                              for short, pin, state in CAPACITANCE_CASES])
def test_capacitance_holds_the_state(short, pin, state):
    made = fake_bench(short)
    rise, fall = made.capacitance(pin, 0.1, state)
    assert (rise, fall) == pytest.approx((PIN_CAP["rise"] * 1e12, PIN_CAP["fall"] * 1e12),
                                         rel=1e-9)
    assert len(made.engine.runs) == 1
    sources = made.engine.runs[0]["sources"]
    rest, clock = made.cell.levels, made.cell.clock

    # the other inputs sit at the state's levels from the start
    for other, level in state.items():
        if other != clock:
            assert sources[other][0][1] == level * VDD
            assert moves(sources[other]) == []

    # the clock leaves its rest level and returns, then goes to the state's level
    store = moves(sources[clock])[:2]
    assert sources[clock][0][1] == rest[clock] * VDD
    assert [rising for _, _, rising in store] == [not rest[clock], bool(rest[clock])]
    if clock != pin:
        after = [rising for _, _, rising in moves(sources[clock])[2:]]
        assert after == ([] if state[clock] == rest[clock] else [bool(state[clock])])

    # the pin leaves its rest level, then returns, once the clock has stopped
    own = moves(sources[pin])[2 if pin == clock else 0:]
    assert sources[pin][0][1] == rest[pin] * VDD
    assert [rising for _, _, rising in own] == [not rest[pin], bool(rest[pin])]
    assert own[0][0] > moves(sources[clock])[-1 if clock != pin else 1][1]

    # the clock pin's own edges keep the stored state
    if pin == clock and made.cell.state.get("group") != "statetable":
        output = made.engine.output(sources)
        assert level_at(output, own[0][0]) == level_at(output, made.engine.runs[0]["stop"])
        assert all(t <= own[0][0] for t, _ in output[1:])


def test_capacitance_stores_what_the_state_captures():
    # scan enabled with scan data high: the clock pulse stores 1 before CLK is measured
    made = fake_bench("sdfxtp_2")
    made.capacitance("CLK", 0.1, {"D": 0, "SCD": 1, "SCE": 1})
    sources = made.engine.runs[0]["sources"]
    output = made.engine.output(sources)
    own = moves(sources["CLK"])[2:]
    assert level_at(output, own[0][0]) == VDD
    assert level_at(output, made.engine.runs[0]["stop"]) == VDD


def test_capacitance_of_the_clock_gate_passes_the_clock():
    # with GATE high, GCLK follows CLK while CLK is measured; with GATE low it stays low
    for gate, moved in ((1, True), (0, False)):
        made = fake_bench("dlclkp_4")
        made.capacitance("CLK", 0.1, {"GATE": gate})
        output = made.engine.output(made.engine.runs[0]["sources"])
        assert (len(moves(output)) > 0) is moved


@pytest.mark.parametrize("state, named", [
    ({"D": 0, "SCD": 0, "SCE": 0, "CLK": 0}, "CLK, D, SCD, SCE"),
    ({"D": 0, "SCD": 0, "SCE": 0, "A": 1}, "A, D, SCD, SCE"),
])
def test_capacitance_state_of_other_pins_only(state, named):
    made = fake_bench("sdfxtp_2")
    with pytest.raises(BenchError, match=f"capacitance of CLK .*the state names {named}"):
        made.capacitance("CLK", 0.1, state)


def test_capacitance_without_reference_fails():
    made = fake_bench("dfxtp_1")
    made.delay_ref = None
    with pytest.raises(BenchError, match="calibrated clock-to-output delay"):
        made.capacitance("D", 0.1)


def test_max_step_by_cell():
    assert bench.cell_max_step(CELLS["inv_1"]) == bench.MAX_STEP == 5e-12
    for short in DEFAULT_CELLS:
        assert bench.cell_max_step(CELLS[short]) == bench.STORAGE_MAX_STEP == 20e-12

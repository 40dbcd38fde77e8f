# ------------------------------------------------------------------------------
# test_measure.py    crossings, settling, edges and charge on PWL vectors
# ------------------------------------------------------------------------------
import dataclasses

import numpy as np
import pytest

from cornereffort import measure
from cornereffort.kit import Thresholds
from cornereffort.measure import MeasureError

VDD = 1.8
NS  = 1e-9
PS  = 1e-12
FS  = 1e-15

# sky130 header, and one whose every threshold differs
SKY130 = Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                    slew_lower_rise=0.2, slew_lower_fall=0.2,
                    slew_upper_rise=0.8, slew_upper_fall=0.8, slew_derate=1.0)
SKEWED = Thresholds(input_rise=0.45, input_fall=0.55, output_rise=0.4, output_fall=0.6,
                    slew_lower_rise=0.1, slew_lower_fall=0.3,
                    slew_upper_rise=0.9, slew_upper_fall=0.7, slew_derate=1.0)


def pwl(corners, time):
    # corners as (ns, fraction of VDD)
    times = [t * NS for t, _ in corners]
    values = [v * VDD for _, v in corners]
    return np.interp(time, times, values)


def time_base(*waves):
    # uniform points plus every corner, so the vectors are exactly the PWL
    points = np.linspace(0.0, 4 * NS, 97)
    corners = [t * NS for wave in waves for t, _ in wave]
    return np.union1d(points, corners)


# ==============================================================================
# Crossings
# ==============================================================================
# 0 to VDD over 0.1 to 1.1 ns, sampled every 0.1 ns
RAMP_TIME    = np.arange(0, 13) * 0.1 * NS
RAMP_VOLTAGE = np.clip((RAMP_TIME - 0.1 * NS) / NS, 0, 1) * VDD


def test_straight_ramp_between_points():
    # 0.5 V lies between the samples at 0.3 and 0.4 ns
    found = measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.5, True, 0.0, 1.2 * NS, "ramp")
    assert found == pytest.approx(0.1 * NS + 0.5 / VDD * NS, rel=1e-12, abs=0)


def test_rising_and_falling_sense():
    wave = [(0, 0), (1.0, 0), (1.2, 1), (2.0, 1), (2.4, 0)]
    time = time_base(wave)
    voltage = pwl(wave, time)
    rising = measure.crossing(time, voltage, 0.9, True, 0.0, 4 * NS, "pulse")
    falling = measure.crossing(time, voltage, 0.9, False, 0.0, 4 * NS, "pulse")
    assert rising == pytest.approx(1.1 * NS, rel=1e-12, abs=0)
    assert falling == pytest.approx(2.2 * NS, rel=1e-12, abs=0)


def test_first_crossing_after_start():
    wave = [(0, 0), (1.0, 0), (1.2, 1), (1.6, 1), (1.8, 0), (2.6, 0), (2.8, 1)]
    time = time_base(wave)
    voltage = pwl(wave, time)
    assert measure.crossing(time, voltage, 0.9, True, 0.0, 4 * NS, "pulse") == \
        pytest.approx(1.1 * NS, rel=1e-12, abs=0)
    assert measure.crossing(time, voltage, 0.9, True, 1.5 * NS, 4 * NS, "pulse") == \
        pytest.approx(2.7 * NS, rel=1e-12, abs=0)


def test_crossing_at_window_end():
    crossed = 0.1 * NS + 0.5 / VDD * NS
    found = measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.5, True, 0.0, crossed + FS, "ramp")
    assert found == pytest.approx(crossed, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.5, True, 0.0, crossed - FS, "ramp")


def test_crossing_at_window_start():
    crossed = 0.1 * NS + 0.5 / VDD * NS
    found = measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.5, True, crossed - FS, NS, "ramp")
    assert found == pytest.approx(crossed, rel=1e-12, abs=0)
    with pytest.raises(MeasureError):
        measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.5, True, crossed + FS, NS, "ramp")


def test_missing_crossing_message():
    # the ramp only rises, so no falling crossing exists
    with pytest.raises(MeasureError) as caught:
        measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.9, False, 0.2 * NS, 1.0 * NS,
                         "dfxtp_1 clock to output")
    message = str(caught.value)
    assert "dfxtp_1 clock to output" in message
    assert "falling" in message
    assert "0.9 V" in message
    assert "0.2000 ns" in message and "1.0000 ns" in message


def test_missing_crossing_outside_window():
    with pytest.raises(MeasureError, match="early window"):
        measure.crossing(RAMP_TIME, RAMP_VOLTAGE, 0.9, True, 0.0, 0.5 * NS, "early window")


@pytest.mark.parametrize("time, voltage", [
    ([0.0, 1 * NS, 2 * NS], [0.0, 1.8]),
    ([0.0, 1 * NS], [0.0, 0.9, 1.8]),
    ([0.0], [0.0]),
    ([], []),
])
def test_garbled_vectors(time, voltage):
    with pytest.raises(MeasureError, match="garbled run"):
        measure.crossing(time, voltage, 0.9, True, 0.0, 2 * NS, "garbled run")


# ==============================================================================
# Settling
# ==============================================================================
SETTLE_TIME = np.array([0.0, 1.0, 2.0]) * NS


@pytest.mark.parametrize("level, passes", [
    (VDD - 0.0359, True),
    (VDD - 0.0361, False),
    (VDD + 0.0359, True),
    (VDD + 0.0361, False),
])
def test_settled_tolerance(level, passes):
    voltage = [0.0, level, level]
    if passes:
        assert measure.settled(SETTLE_TIME, voltage, VDD, 0.036, 1.5 * NS, "Q") == \
            pytest.approx(level)
    else:
        with pytest.raises(MeasureError, match="Q before the next edge"):
            measure.settled(SETTLE_TIME, voltage, VDD, 0.036, 1.5 * NS, "Q before the next edge")


def test_settled_past_run():
    with pytest.raises(MeasureError, match="Q"):
        measure.settled(SETTLE_TIME, [0.0, 0.0, VDD], VDD, 0.036, 3.0 * NS, "Q")


def test_settled_garbled_vectors():
    with pytest.raises(MeasureError, match="garbled run"):
        measure.settled(SETTLE_TIME, [0.0, VDD], VDD, 0.036, 1.5 * NS, "garbled run")


# ==============================================================================
# Edges
# ==============================================================================
# input ramps over 1.0 to 1.1 ns; output in two slopes, half the swing
# over 1.20 to 1.24 ns and the rest over 1.24 to 1.34 ns
INPUT_RISE  = [(0, 0), (1.0, 0), (1.1, 1), (4.0, 1)]
INPUT_FALL  = [(0, 1), (1.0, 1), (1.1, 0), (4.0, 0)]
OUTPUT_RISE = [(0, 0), (1.2, 0), (1.24, 0.5), (1.34, 1), (4.0, 1)]
OUTPUT_FALL = [(0, 1), (1.2, 1), (1.24, 0.5), (1.34, 0), (4.0, 0)]


def fraction_time(corners, fraction):
    # time (ns) of a PWL at a fraction of VDD, monotonic part only
    times = [t for t, _ in corners]
    values = [v for _, v in corners]
    if values[-1] < values[0]:
        values = [1 - v for v in values]
        fraction = 1 - fraction
    for k in range(len(times) - 1):
        if values[k] < fraction <= values[k + 1]:
            return times[k] + (fraction - values[k]) / (values[k + 1] - values[k]) \
                * (times[k + 1] - times[k])
    raise AssertionError("fraction not reached")


def measure_edge(input_wave, output_wave, thresholds, input_rising, output_rising):
    time = time_base(input_wave, output_wave)
    return measure.edge(time, pwl(input_wave, time), pwl(output_wave, time), VDD, thresholds,
                        input_rising, output_rising, 0.5 * NS, 3.5 * NS, "edge")


# hand calculations, thresholds at 50/20/80 and skewed:
#   sky130 rise: 50% at 1.05 and 1.24 ns, 20% at 1.216 ns, 80% at 1.30 ns
#   sky130 fall: 80% at 1.216 ns, 20% at 1.30 ns
#   skewed rise: input 45% at 1.045 ns; output 40% at 1.232, 10% at 1.208, 90% at 1.32 ns
#   skewed fall: input 55% falling at 1.045 ns; output 60% at 1.232, 70% at 1.224, 30% at 1.28 ns
HAND_EDGES = [
    ("sky130 rise", SKY130, INPUT_RISE, OUTPUT_RISE, True,  True,  0.19,  0.084),
    ("sky130 fall", SKY130, INPUT_RISE, OUTPUT_FALL, True,  False, 0.19,  0.084),
    ("skewed rise", SKEWED, INPUT_RISE, OUTPUT_RISE, True,  True,  0.187, 0.112),
    ("skewed fall", SKEWED, INPUT_FALL, OUTPUT_FALL, False, False, 0.187, 0.056),
]


@pytest.mark.parametrize("derate", [1.0, 0.5])
@pytest.mark.parametrize("name, base, input_wave, output_wave, input_rising, output_rising, "
                         "delay_ns, transition_ns", HAND_EDGES, ids=[e[0] for e in HAND_EDGES])
def test_edge_hand_calculation(name, base, input_wave, output_wave, input_rising, output_rising,
                               delay_ns, transition_ns, derate):
    thresholds = dataclasses.replace(base, slew_derate=derate)
    delay, transition = measure_edge(input_wave, output_wave, thresholds, input_rising,
                                     output_rising)
    assert delay == pytest.approx(delay_ns * NS, rel=1e-9, abs=0)
    assert transition == pytest.approx(transition_ns * NS / derate, rel=1e-9, abs=0)


@pytest.mark.parametrize("input_wave, output_wave, input_rising, output_rising", [
    (INPUT_RISE, OUTPUT_RISE, True,  True),
    (INPUT_RISE, OUTPUT_FALL, True,  False),
    (INPUT_FALL, OUTPUT_RISE, False, True),
    (INPUT_FALL, OUTPUT_FALL, False, False),
])
def test_skewed_against_fractions(input_wave, output_wave, input_rising, output_rising):
    t = SKEWED
    level_in = t.input_rise if input_rising else t.input_fall
    if output_rising:
        level_out, first, last = t.output_rise, t.slew_lower_rise, t.slew_upper_rise
    else:
        level_out, first, last = t.output_fall, t.slew_upper_fall, t.slew_lower_fall
    delay, transition = measure_edge(input_wave, output_wave, t, input_rising, output_rising)
    expected_delay = fraction_time(output_wave, level_out) - fraction_time(input_wave, level_in)
    expected_transition = fraction_time(output_wave, last) - fraction_time(output_wave, first)
    assert delay == pytest.approx(expected_delay * NS, rel=1e-9, abs=0)
    assert transition == pytest.approx(expected_transition * NS, rel=1e-9, abs=0)


@pytest.mark.parametrize("output_wave, output_rising", [
    (OUTPUT_RISE, False),
    (OUTPUT_FALL, True),
])
def test_swapped_output_edge_fails(output_wave, output_rising):
    with pytest.raises(MeasureError, match="edge output"):
        measure_edge(INPUT_RISE, output_wave, SKY130, True, output_rising)


def test_swapped_input_edge_fails():
    with pytest.raises(MeasureError, match="edge input"):
        measure_edge(INPUT_RISE, OUTPUT_RISE, SKY130, False, True)


def test_output_before_input():
    # slow input, 50% at 2.0 ns; output 50% at 1.55 ns, 20% at 1.52, 80% at 1.58 ns
    slow_input = [(0, 0), (1.0, 0), (3.0, 1), (4.0, 1)]
    early_output = [(0, 0), (1.5, 0), (1.6, 1), (4.0, 1)]
    delay, transition = measure_edge(slow_input, early_output, SKY130, True, True)
    assert delay == pytest.approx(-0.45 * NS, rel=1e-9, abs=0)
    assert transition == pytest.approx(0.06 * NS, rel=1e-9, abs=0)


# ==============================================================================
# Charge
# ==============================================================================
# source delivers 2 mA, ramping in over 1.0 to 1.1 ns and out over 1.3 to 1.4 ns
PULSE_TIME    = np.array([0.0, 1.0, 1.1, 1.2, 1.3, 1.4, 3.0]) * NS
PULSE_CURRENT = np.array([0.0, 0.0, -2.0, -2.0, -2.0, 0.0, 0.0]) * 1e-3


def test_delivered_charge_positive():
    # 2 mA over 0.2 ns flat plus two 0.1 ns ramps: 0.6 pC
    delivered = measure.charge(PULSE_TIME, PULSE_CURRENT, 0.0, 3 * NS, "pulse")
    assert delivered == pytest.approx(0.6e-12, rel=1e-12, abs=0)


def test_absorbed_charge_negative():
    absorbed = measure.charge(PULSE_TIME, -PULSE_CURRENT, 0.0, 3 * NS, "pulse")
    assert absorbed == pytest.approx(-0.6e-12, rel=1e-12, abs=0)


def test_window_off_the_samples():
    # 1.15 to 1.25 ns lies on the flat 2 mA part, 0.2 pC. 1.05 to 1.35 ns adds
    # 0.05 ns of each ramp at a mean of 1.5 mA, 0.55 pC in all
    assert measure.charge(PULSE_TIME, PULSE_CURRENT, 1.15 * NS, 1.25 * NS, "pulse") == \
        pytest.approx(0.2e-12, rel=1e-9, abs=0)
    assert measure.charge(PULSE_TIME, PULSE_CURRENT, 1.05 * NS, 1.35 * NS, "pulse") == \
        pytest.approx(0.55e-12, rel=1e-9, abs=0)


def test_end_tolerance():
    # a stop time one femtosecond past the last point is the simulator's rounding
    delivered = measure.charge(PULSE_TIME, PULSE_CURRENT, 0.0, 3 * NS + FS, "pulse")
    assert delivered == pytest.approx(0.6e-12, rel=1e-12, abs=0)
    with pytest.raises(MeasureError, match="pulse"):
        measure.charge(PULSE_TIME, PULSE_CURRENT, 0.0, 3 * NS + PS, "pulse")


@pytest.mark.parametrize("start, end", [
    (-0.1 * NS, 2 * NS),      # before the run
    (1 * NS, 3.1 * NS),       # past the run
    (2 * NS, 2 * NS),         # empty window
    (2 * NS, 1 * NS),         # reversed window
])
def test_window_not_covered(start, end):
    with pytest.raises(MeasureError, match="CLK capacitance"):
        measure.charge(PULSE_TIME, PULSE_CURRENT, start, end, "CLK capacitance")


def test_one_point_fails():
    with pytest.raises(MeasureError, match="pulse"):
        measure.charge([0.0], [0.0], 0.0, 0.0, "pulse")


def test_charge_garbled_vectors():
    with pytest.raises(MeasureError, match="garbled run"):
        measure.charge(PULSE_TIME, PULSE_CURRENT[:-1], 0.0, 2 * NS, "garbled run")

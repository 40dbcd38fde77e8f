# ------------------------------------------------------------------------------
# test_bench.py    ramps, PWL stimulus and deck text, no simulator
# ------------------------------------------------------------------------------
import dataclasses
import math
import re
from types import SimpleNamespace

import pytest

from cornereffort import bench, sweep
from cornereffort.bench import POINTS_PER_SOURCE, BenchError, Stimulus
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

# ------------------------------------------------------------------------------
# test_chains.py    second simulation of the fanout chains
# ------------------------------------------------------------------------------
import dataclasses
import os
import re
from collections import Counter
from pathlib import Path

import pytest

import numpy as np

from cornereffort import bench, cells, chains, corners, effort, measure, sweep
from cornereffort.chains import ChainError

ROOT   = Path(__file__).resolve().parents[1]
TABLE  = ROOT / "corners.toml"
PLAIN  = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
          / "sky130_fd_sc_hd.spice")
PORTS  = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
HEADER = corners.corner("nominal", TABLE).header


# ==============================================================================
# Chains
# ==============================================================================
def test_same_chains_as_the_sweep():
    assert (chains.STAGES, chains.MEASURED) == (sweep.CHAIN_STAGES, sweep.MEASURED_STAGE)
    assert chains.INPUT_SLEW == sweep.CHAIN_INPUT_SLEW
    assert chains.STEP == bench.MAX_STEP
    assert chains.CELL == cells.lookup(cells.CONTROL_CELL).name


@pytest.mark.parametrize("fanouts", [(1, 2, 3, 4, 6, 8), (4, 1)])
def test_every_stage_drives_h_inputs(fanouts):
    lines = chains.chain_netlist(fanouts, PORTS).splitlines()
    inputs = Counter(line.split()[1] for line in lines)
    assert inputs["in"] == len(fanouts)
    for h in fanouts:
        for stage in range(1, chains.STAGES + 1):
            assert inputs[f"s{h}_{stage}"] == h
    assert len(lines) == sum(chains.STAGES * h + 1 for h in fanouts)
    assert all(line.endswith(chains.CELL) for line in lines)


def test_ports_in_netlist_order():
    line = chains.chain_netlist([1], ["VPWR", "Y", "A", "VGND", "VNB", "VPB"]).splitlines()[0]
    assert line.split()[1:7] == ["VPWR", "s1_1", "in", "VGND", "VNB", "VPB"]


@pytest.mark.parametrize("fanouts", [(1.5, 4), (0, 4)])
def test_bad_fanout_fails(fanouts):
    with pytest.raises(ChainError, match="whole number"):
        chains.chain_netlist(fanouts, PORTS)


def test_cell_without_a_and_y_fails():
    with pytest.raises(ChainError, match="not A and Y"):
        chains.chain_netlist([1], ["B", "VGND", "VNB", "VPB", "VPWR", "Y"])


def test_measures_by_hand():
    # thresholds at 50% of 1.8 V, slews 20 to 80%; the windows are 2 ns at 1.8 V
    lines = chains.measures([4], HEADER)
    assert lines == [
        "meas tran rise_4 trig v(s4_2) val=0.9 fall=1 targ v(s4_3) val=0.9 rise=1",
        "meas tran rise_slew_4 trig v(s4_3) val=0.36 rise=1 targ v(s4_3) val=1.44 rise=1",
        "meas tran fall_4 trig v(s4_2) val=0.9 rise=1 targ v(s4_3) val=0.9 fall=1",
        "meas tran fall_slew_4 trig v(s4_3) val=1.44 fall=1 targ v(s4_3) val=0.36 fall=1",
        "meas tran end0_4 find v(s4_3) at=2.2e-09",
        "meas tran end1_4 find v(s4_3) at=4.2e-09"]


# ==============================================================================
# ngspice output
# ==============================================================================
def output(values=None, skip=()):
    # stage delays tau * (h + p_inv), rise 3 ps slower than fall
    found = {}
    for h in (1, 4):
        found[f"rise_{h}"] = 20e-12 * (h + 0.6) + 3e-12
        found[f"fall_{h}"] = 20e-12 * (h + 0.6) - 3e-12
        found[f"end0_{h}"] = 1e-6
        found[f"end1_{h}"] = 1.8
    found["rise_slew_4"] = 60e-12
    found["fall_slew_4"] = 40e-12
    found.update(values or {})
    return "\n".join(f"{name:<20}=  {value:e} targ=  1e-09 trig=  1e-09" for name, value
                     in found.items() if name not in skip)


def test_output_parses_and_fits():
    delays, slews = chains.parse(output(), [1, 4], HEADER, "log")
    assert delays["rise"] == pytest.approx([0.035, 0.095])
    assert delays["fall"] == pytest.approx([0.029, 0.089])
    assert slews == pytest.approx([0.06, 0.04])
    found = chains.fit([1, 4], delays["rise"], delays["fall"], slews)
    assert (found.tau, found.p_inv, found.fo4, found.s_ref) == \
        pytest.approx((0.02, 0.6, 0.092, 0.05), rel=1e-9)


def test_slews_over_derate_as_the_sweep_measures():
    # 60 ps between the slew thresholds is a table slew of 120 ps at derate 0.5
    thresholds = dataclasses.replace(HEADER.thresholds, slew_derate=0.5)
    header = dataclasses.replace(HEADER, thresholds=thresholds)
    _, slews = chains.parse(output(), [1, 4], header, "log")
    assert slews == pytest.approx([0.12, 0.08])

    # the sweep's own measurement of an output ramp 60 ps from 20 to 80%
    time = np.array([0.0, 0.9e-9, 1.0e-9, 1.1e-9, 2e-9])
    falling_input = np.array([1.8, 1.8, 0.0, 0.0, 0.0])
    rising_output = np.array([0.0, 0.0, 0.0, 1.8, 1.8])
    _, transition = measure.edge(time, falling_input, rising_output, 1.8, thresholds,
                                 False, True, 0.0, 2e-9, "ramp")
    assert transition * 1e9 == pytest.approx(slews[0], rel=1e-9)


@pytest.mark.parametrize("text, words", [
    (output(skip=["fall_4"]), "no value fall_4"),
    (output() + "\nmeas tran rise_1 failed!", "failed"),
    (output() + "\nError: measure rise_4 out of interval", "Error"),
    (output({"end0_1": 0.05}), "fanout 1: stage 3 sits at 0.05 V"),
    (output({"end1_4": 1.7}), "fanout 4: stage 3 sits at 1.7 V"),
])
def test_bad_output_fails(text, words):
    with pytest.raises(ChainError, match=re.escape(words)):
        chains.parse(text, [1, 4], HEADER, "log")


@pytest.mark.parametrize("fanouts, words", [((4, 4), "do not make a line"),
                                            ((1, 2), "exactly one fanout of 4"),
                                            ((1, 4, 8), "3 fanouts and 2 delays")])
def test_fit_needs_a_line_through_fanout_4(fanouts, words):
    with pytest.raises(ChainError, match=words):
        chains.fit(fanouts, [0.03, 0.09], [0.03, 0.09], [0.05, 0.05])


# ==============================================================================
# Comparison
# ==============================================================================
SWEPT = effort.Tau(tau=0.02, p_inv=0.6, fo4=0.092, s_ref=0.05)


@pytest.mark.parametrize("figure, second, passes", [
    ("tau_ps",   chains.Figures(0.02 / 1.019, 0.6, 0.092, 0.05), True),
    ("tau_ps",   chains.Figures(0.02 / 1.021, 0.6, 0.092, 0.05), False),
    ("tau_ps",   chains.Figures(0.02 / 0.979, 0.6, 0.092, 0.05), False),
    ("p_inv",    chains.Figures(0.02, 0.6 / 1.021, 0.092, 0.05), False),
    ("p_inv",    chains.Figures(0.02, 0.6 / 0.981, 0.092, 0.05), True),
    ("fo4_ps",   chains.Figures(0.02, 0.6, 0.092 / 1.021, 0.05), False),
    ("fo4_ps",   chains.Figures(0.02, 0.6, 0.092 / 0.979, 0.05), False),
    ("s_ref_ps", chains.Figures(0.02, 0.6, 0.092, 0.05 / 1.021), False),
])
def test_compare_just_past_the_bound(figure, second, passes):
    rows = {row["figure"]: row for row in chains.compare(SWEPT, second)}
    assert rows[figure]["pass"] is passes
    assert all(row["pass"] for name, row in rows.items() if name != figure)


def test_doubled_tau_fails():
    rows = chains.compare(effort.Tau(tau=0.04, p_inv=0.3, fo4=0.172, s_ref=0.09),
                          chains.Figures(0.02, 0.6, 0.092, 0.05))
    assert [row["pass"] for row in rows] == [False, False, False, False]


# ==============================================================================
# One ngspice run
# ==============================================================================
def test_plain_chains_run(tmp_path):
    found, delays = chains.run([1, 2, 4], HEADER, PLAIN, PORTS, corners.models_path(TABLE),
                               "nominal", tmp_path)
    for edge in ("rise", "fall"):
        assert delays[edge] == sorted(delays[edge])
    assert found.tau * (4 + found.p_inv) == pytest.approx(found.fo4, rel=0.02)
    assert found.s_ref > 0
    assert (tmp_path / "chains.log").is_file()

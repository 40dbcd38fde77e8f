# ------------------------------------------------------------------------------
# test_effort_record.py    effort figures of a recorded run against hand calculations
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import numpy as np
import pytest

from cornereffort import effort

RUN = Path(__file__).parent / "cases" / "run_nominal"
CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4")
TABLE = {"rise": "cell_rise", "fall": "cell_fall"}


@pytest.fixture(scope="module")
def fitted():
    rows, model = effort.fit([RUN / f"{cell}.json" for cell in CELLS], RUN / "tau.json", "CLK:Q")
    return {(row["cell"], row["edge"]): row for row in rows}, model


def raw(name):
    return json.loads((RUN / name).read_text())


def hand_tau():
    chain = raw("tau.json")
    h = np.array(chain["fanouts"], dtype=float)
    stage = (np.array(chain["rise"]) + np.array(chain["fall"])) / 2
    slope, intercept = np.polyfit(h, stage, 1)
    four = chain["fanouts"].index(4)
    s_ref = (chain["rise_transition"][four] + chain["fall_transition"][four]) / 2
    return slope, intercept / slope, stage[four], s_ref


def hand_band(cell, edge, slew, load):
    """g and p of the band holding the load, worked from the raw tables."""
    data = raw(f"{cell}.json")
    clock = data["capacitance"]["CLK"]
    cin = (clock["rise"][1] + clock["fall"][1]) / 2
    tau = hand_tau()[0]
    arc = data["arcs"][0]
    slews, h = arc["index_1"], np.array(arc["index_2"]) / cin
    j = min(max(int(np.searchsorted(h, load / cin)) - 1, 0), len(h) - 2)
    i = min(max(int(np.searchsorted(slews, slew)) - 1, 0), len(slews) - 2)
    lines = []
    for row in (i, i + 1):
        delay = np.array(arc[TABLE[edge]][row]) / tau
        g = (delay[j + 1] - delay[j]) / (h[j + 1] - h[j])
        lines.append((g, delay[j] - g * h[j]))
    share = (slew - slews[i]) / (slews[i + 1] - slews[i])
    g = lines[0][0] + share * (lines[1][0] - lines[0][0])
    p = lines[0][1] + share * (lines[1][1] - lines[0][1])
    return g, p, load / cin


# ==============================================================================
# Tau
# ==============================================================================
def test_tau_against_fo4(fitted):
    rows, _ = fitted
    row = rows[(CELLS[0], "rise")]
    fo4 = row["tau_ps"] * (4 + row["p_inv"])
    assert fo4 == pytest.approx(row["fo4_ps"], rel=0.02)
    tau, p_inv, stage_at_four, _ = hand_tau()
    assert row["tau_ps"] == pytest.approx(tau * 1e3, rel=1e-6)
    assert row["fo4_ps"] == pytest.approx(stage_at_four * 1e3, rel=1e-6)


# ==============================================================================
# g against its band's slope
# ==============================================================================
@pytest.mark.parametrize("cell", CELLS)
@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_g_moved(fitted, cell, edge):
    rows, _ = fitted
    row = rows[(cell, edge)]
    s_ref = hand_tau()[3]
    data = raw(f"{cell}.json")
    clock = data["capacitance"]["CLK"]
    cin = (clock["rise"][1] + clock["fall"][1]) / 2
    g, p, _ = hand_band(cell, edge, s_ref, 4 * cin)
    assert row["cin_ff"] == pytest.approx(cin * 1e3, rel=1e-6), "g moved: C_in differs"
    assert row["g"] == pytest.approx(g, rel=0.005), "g moved"
    assert row["p"] == pytest.approx(p, rel=0.005), "p moved"


def test_edges_apart(fitted):
    rows, _ = fitted
    for cell in CELLS:
        assert rows[(cell, "rise")]["g"] != pytest.approx(rows[(cell, "fall")]["g"], rel=0.05)


# ==============================================================================
# Saturation load against the model's own sensitivity
# ==============================================================================
# The band line through two index loads bends less than the delay does at the
# smallest loads, so the model's |S| at the simulated saturation load can miss
# 0.05 by more than 2%. The misses are listed in signoff/pending.
MISSES = {(CELLS[0], "rise"), (CELLS[0], "fall"), (CELLS[1], "rise")}


@pytest.mark.parametrize("cell,edge", [
    pytest.param(cell, edge, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the band model's |S| misses 0.05 by more than 2%"))
    if (cell, edge) in MISSES else (cell, edge)
    for cell in CELLS for edge in ("rise", "fall")])
def test_saturation_against_model(fitted, cell, edge):
    rows, _ = fitted
    row = rows[(cell, edge)]
    s_ref = hand_tau()[3]
    g, p, h = hand_band(cell, edge, s_ref, row["saturation_load_ff"] * 1e-3)
    assert g * h / (g * h + p) == pytest.approx(0.05, rel=0.02)

# ------------------------------------------------------------------------------
# test_effort_record.py    effort figures of a recorded run against hand calculations
# ------------------------------------------------------------------------------
import json
from pathlib import Path

import pytest

from cornereffort import effort, verify

CASES = Path(__file__).parent / "cases"
CELLS = ("sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dfrtn_1",
         "sky130_fd_sc_hd__sdfxtp_2", "sky130_fd_sc_hd__dlxtn_1", "sky130_fd_sc_hd__dlclkp_4")
RUNS = {"nominal": CELLS, "low_vdd": CELLS[:1], "hot": CELLS[:1]}


def raw(corner, name):
    return json.loads((CASES / f"run_{corner}" / name).read_text())


def recorded_arcs():
    # (corner, cell, arc label, edge) of every recorded arc
    found = []
    for corner, cells in RUNS.items():
        for cell in cells:
            for arc in raw(corner, f"{cell}.json")["arcs"]:
                found += [(corner, cell, effort.arc_label(arc), edge)
                          for edge in effort.arc_edges(arc)]
    return found


ARCS = recorded_arcs()


@pytest.fixture(scope="module")
def fitted():
    rows = {}
    for corner, cells in RUNS.items():
        folder = CASES / f"run_{corner}"
        found, _ = effort.fit([folder / f"{cell}.json" for cell in cells], folder / "tau.json")
        rows.update({(corner, row["cell"], row["arc"], row["edge"]): row for row in found})
    return rows


def hand_tau(corner):
    chain = raw(corner, "tau.json")
    tau, p_inv, s_ref = verify.hand_tau(chain)
    four = chain["fanouts"].index(4)
    return tau, p_inv, (chain["rise"][four] + chain["fall"][four]) / 2, s_ref


def hand_cin(corner, cell, label):
    return verify.hand_cin(raw(corner, f"{cell}.json"), label.split(":")[0])


def hand_band(corner, cell, label, edge, slew, load):
    """g and p of the band holding the load, worked from the raw tables."""
    arc = next(arc for arc in raw(corner, f"{cell}.json")["arcs"]
               if effort.arc_label(arc) == label)
    return verify.hand_band(arc, edge, hand_cin(corner, cell, label), hand_tau(corner)[0],
                            slew, load)


# ==============================================================================
# Tau
# ==============================================================================
@pytest.mark.parametrize("corner", RUNS)
def test_tau_against_fo4(fitted, corner):
    row = fitted[next(arc for arc in ARCS if arc[0] == corner)]
    fo4 = row["tau_ps"] * (4 + row["p_inv"])
    assert fo4 == pytest.approx(row["fo4_ps"], rel=0.02)
    tau, p_inv, stage_at_four, _ = hand_tau(corner)
    assert row["tau_ps"] == pytest.approx(tau * 1e3, rel=1e-6)
    assert row["fo4_ps"] == pytest.approx(stage_at_four * 1e3, rel=1e-6)


# ==============================================================================
# g against its band's slope
# ==============================================================================
@pytest.mark.parametrize("corner,cell,label,edge", ARCS)
def test_g_moved(fitted, corner, cell, label, edge):
    row = fitted[(corner, cell, label, edge)]
    s_ref = hand_tau(corner)[3]
    cin = hand_cin(corner, cell, label)
    g, p, _ = hand_band(corner, cell, label, edge, s_ref, 4 * cin)
    assert row["cin_ff"] == pytest.approx(cin * 1e3, rel=1e-6), "g moved: C_in differs"
    assert row["g"] == pytest.approx(g, rel=0.005), "g moved"
    assert row["p"] == pytest.approx(p, rel=0.005), "p moved"


def test_edges_apart(fitted):
    for corner, cell, label, edge in ARCS:
        if edge == "rise" and (corner, cell, label, "fall") in fitted:
            assert fitted[(corner, cell, label, "rise")]["g"] != \
                pytest.approx(fitted[(corner, cell, label, "fall")]["g"], rel=0.05)


# ==============================================================================
# Saturation load against the model's own sensitivity
# ==============================================================================
# The band line through two index loads bends less than the delay does at the
# smallest loads, so the model's |S| at the simulated saturation load can miss
# 0.05 by more than 2%. The misses are listed in signoff/pending.
MISSES = {("nominal", *arc) for arc in (
    (CELLS[0], "CLK:Q", "rise"), (CELLS[0], "CLK:Q", "fall"), (CELLS[1], "CLK:Q", "rise"),
    (CELLS[2], "CLK_N:Q", "fall"),
    (CELLS[3], "CLK:Q when !SCE", "rise"), (CELLS[3], "CLK:Q when !SCE", "fall"),
    (CELLS[3], "CLK:Q when SCE", "rise"), (CELLS[3], "CLK:Q when SCE", "fall"),
    (CELLS[4], "GATE_N:Q", "fall"), (CELLS[4], "D:Q", "fall"),
    (CELLS[5], "CLK:GCLK", "rise"), (CELLS[5], "CLK:GCLK", "fall"),
)} | {("hot", CELLS[0], "CLK:Q", "rise"), ("hot", CELLS[0], "CLK:Q", "fall")}


@pytest.mark.parametrize("corner,cell,label,edge", [
    pytest.param(*arc, marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the band model's |S| misses 0.05 by more than 2%"))
    if arc in MISSES else arc
    for arc in ARCS])
def test_saturation_against_model(fitted, corner, cell, label, edge):
    row = fitted[(corner, cell, label, edge)]
    if row["saturation_load_ff"] == effort.NOT_REACHED:
        pytest.fail(f"{cell} {label} {edge}: saturation not reached, last |S| recorded")
    s_ref = hand_tau(corner)[3]
    g, p, h = hand_band(corner, cell, label, edge, s_ref, row["saturation_load_ff"] * 1e-3)
    assert g * h / (g * h + p) == pytest.approx(0.05, rel=0.02)

# ------------------------------------------------------------------------------
# test_effort.py    tau, band g and p, saturation and effort.csv
# ------------------------------------------------------------------------------
import csv
import json
import math
from pathlib import Path

import pytest

from cornereffort import cells, effort, tables

TAU     = effort.Tau(tau=0.005, p_inv=1.2, fo4=0.026, s_ref=0.03)
CIN     = 0.002
SLEWS   = [0.01, 0.02, 0.1, 0.5]
LOADS   = [0.0005, 0.002, 0.006, 0.012, 0.048]
LIMITS  = [load / CIN for load in LOADS]
CELL    = "sky130_fd_sc_hd__dfxtp_1"
RECORD  = {"mode": "extracted", "corner": "nominal", "run": "20261220T031500Z-test", "cell": CELL}
NOMINAL = Path(__file__).parent / "cases" / "run_nominal"


# ==============================================================================
# Synthetic cells
# ==============================================================================
def linear(g, p, slew_g=0.0, slew_p=0.0):
    # d = tau * (g * h + p), with g and p linear in slew
    def delay(slew, load):
        return TAU.tau * (g * (1 + slew_g * slew) * load / CIN + p + slew_p * slew)
    return delay


def piecewise(slopes, p=5.0):
    # one slope per band of LIMITS, the end bands extend
    def delay(slew, load):
        h = load / CIN
        total = p
        for k, slope in enumerate(slopes):
            low = LIMITS[k] if k > 0 else -math.inf
            high = LIMITS[k + 1] if k < len(slopes) - 1 else math.inf
            total += slope * (min(max(h, low), high) - LIMITS[k])
        return TAU.tau * total
    return delay


def grid(delay):
    return [[delay(slew, load) for load in LOADS] for slew in SLEWS]


def sweep(delay, points=effort.HALVINGS + 1):
    # halve from the largest index load until |S| falls below 0.05
    loads = [LOADS[-1]]
    while len(loads) < points:
        loads.append(loads[-1] / 2)
        first, second = delay(TAU.s_ref, loads[-2]), delay(TAU.s_ref, loads[-1])
        if abs(math.log(second / first) / math.log(0.5)) < effort.S_LIMIT:
            break
    return {"loads": loads, "delays": [delay(TAU.s_ref, load) for load in loads]}


def make_arc(rise, fall, related="CLK", pin="Q", timing_type="rising_edge"):
    return {"related_pin": related, "pin": pin, "timing_type": timing_type,
            "timing_sense": "non_unate", "when": None,
            "index_1": SLEWS, "index_2": LOADS,
            "cell_rise": grid(rise), "cell_fall": grid(fall),
            "rise_transition": grid(rise), "fall_transition": grid(fall),
            "saturation": {"slew": TAU.s_ref, "rise": sweep(rise), "fall": sweep(fall)}}


def pin_entry(rise, fall, other):
    """A pin's charge with the other pin low, and 0.1 fF less with it high."""
    states = [{"levels": {other: 0}, "rise": rise, "fall": fall},
              {"levels": {other: 1}, "rise": [v - 1e-4 for v in rise],
               "fall": [v - 1e-4 for v in fall]}]
    return {"slews": [0.01, 0.1224745, 1.5], "rise": rise, "fall": fall, "states": states}


def make_data(arcs, clock_cap=CIN):
    return {"record": dict(RECORD), "cell": CELL, "area": 20.0192,
            "capacitance": {
                "CLK": pin_entry([clock_cap * 0.9, clock_cap * 1.05, clock_cap * 1.1],
                                 [clock_cap * 0.9, clock_cap * 0.95, clock_cap * 1.0], "D"),
                "D":   pin_entry([0.0017, 0.0017, 0.0017], [0.0016, 0.0016, 0.0016], "CLK")},
            "arcs": arcs, "counts": {"loads": 1, "runs": 100}}


def tau_data(fo4_bump=0.0):
    fanouts = [1, 2, 3, 4, 6, 8]
    delay = [0.005 * (h + 1.2) + (fo4_bump if h == 4 else 0.0) for h in fanouts]
    return {"record": {**RECORD, "cell": "sky130_fd_sc_hd__inv_1"},
            "fanouts": fanouts,
            "rise": [value * 1.1 for value in delay],
            "fall": [value * 0.9 for value in delay],
            "rise_transition": [0.033 * (h + 1) / 5 for h in fanouts],
            "fall_transition": [0.027 * (h + 1) / 5 for h in fanouts],
            "cin": 0.00238}


def write(path, content):
    path.write_text(json.dumps(content))
    return path


# ==============================================================================
# Tau
# ==============================================================================
def test_tau_exact():
    tau = effort.fit_tau(tau_data())
    assert tau.tau == pytest.approx(0.005, rel=1e-9)
    assert tau.p_inv == pytest.approx(1.2, rel=1e-9)
    assert tau.s_ref == pytest.approx(0.03, rel=1e-9)
    assert tau.fo4 == pytest.approx(tau.tau * (4 + tau.p_inv), rel=0.02)


def test_fo4_is_measured():
    tau = effort.fit_tau(tau_data(fo4_bump=0.0003))
    assert tau.fo4 == pytest.approx(0.026 + 0.0003, rel=1e-9)
    assert tau.fo4 == pytest.approx(tau.tau * (4 + tau.p_inv), rel=0.02)
    assert tau.fo4 != pytest.approx(tau.tau * (4 + tau.p_inv), rel=1e-6)


@pytest.mark.parametrize("change", [
    {"fanouts": [4], "rise": [0.026], "fall": [0.026],
     "rise_transition": [0.03], "fall_transition": [0.03]},
    {"fanouts": [4, 4], "rise": [0.026] * 2, "fall": [0.026] * 2,
     "rise_transition": [0.03] * 2, "fall_transition": [0.03] * 2},
    {"fanouts": [1, 2, 3, 5, 6, 8]},
    {"rise": [0.03, 0.025, 0.02, 0.015, 0.01, 0.005],
     "fall": [0.03, 0.025, 0.02, 0.015, 0.01, 0.005]},
    {"rise": [0.03, 0.025]},
    {"fall": None},
    {"rise_transition": [0.01, 0.02, "x", 0.04, 0.05, 0.06]},
])
def test_tau_fails(change):
    with pytest.raises(ValueError):
        effort.fit_tau({**tau_data(), **change})


# ==============================================================================
# g and p
# ==============================================================================
def test_g_against_slope():
    # 1.5 ns/pF at zero slew, growing with slew
    arc = make_arc(linear(0.6, 8.0, slew_g=2.0), linear(0.6, 8.0, slew_g=2.0))
    slope = 1.5 * (1 + 2.0 * TAU.s_ref)
    figure = effort.figures(arc, "rise", CIN, TAU)
    assert figure["g"] == pytest.approx(slope * CIN / TAU.tau, rel=1e-9)
    assert figure["p"] == pytest.approx(8.0, rel=1e-9)
    assert (figure["band_h_low"], figure["band_h_high"]) == pytest.approx((3.0, 6.0))

    model = effort.bands(arc, "rise", CIN, TAU)
    for slew, row in zip(SLEWS, model["bands"]):
        for band in row:
            assert band["slew"] == slew
            assert band["g"] == pytest.approx(1.5 * (1 + 2.0 * slew) * CIN / TAU.tau, rel=1e-9)


@pytest.mark.parametrize("slopes", [
    [2.0, 3.0, 0.8, 2.5],     # steep then shallow at h = 4
    [0.5, 0.6, 2.0, 0.7],     # shallow then steep at h = 4
])
def test_band_choice(slopes):
    delay = piecewise(slopes)
    arc = make_arc(delay, delay)
    figure = effort.figures(arc, "fall", CIN, TAU)
    assert figure["g"] == pytest.approx(slopes[2], rel=1e-9)
    assert (figure["band_h_low"], figure["band_h_high"]) == pytest.approx((3.0, 6.0))

    # below, inside and beyond every band
    model = effort.bands(arc, "fall", CIN, TAU)
    for h in [0.1, 0.5, 2.9, 3.1, 4.0, 5.9, 6.1, 20.0, 40.0]:
        load = h * CIN
        assert effort.model_delay(model, TAU.s_ref, load) == pytest.approx(delay(0, load), rel=1e-9)


def test_edges_not_swapped():
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    assert effort.figures(arc, "rise", CIN, TAU)["g"] == pytest.approx(0.6, rel=1e-9)
    assert effort.figures(arc, "fall", CIN, TAU)["g"] == pytest.approx(1.1, rel=1e-9)
    assert effort.figures(arc, "fall", CIN, TAU)["p"] == pytest.approx(6.0, rel=1e-9)


def test_model_is_bilinear():
    def delay(slew, load):
        return 0.02 + 0.1 * slew ** 0.7 + 3.0 * load ** 0.8 + 20.0 * slew * load
    arc = make_arc(delay, delay)
    model = effort.bands(arc, "rise", CIN, TAU)
    for slew, load in [(0.015, 0.001), (0.3, 0.03), (0.07, 0.009), (0.02, 0.006),
                       (0.8, 0.07), (0.005, 0.0002)]:
        expected = tables.lookup(SLEWS, LOADS, arc["cell_rise"], slew, load)
        assert effort.model_delay(model, slew, load) == pytest.approx(expected, rel=1e-9)


def test_model_from_json_entry():
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    model = json.loads(json.dumps(effort.bands(arc, "rise", CIN, TAU)))
    assert effort.model_delay(model, 0.05, 0.004) == pytest.approx(linear(0.6, 8.0)(0.05, 0.004))


# ==============================================================================
# Saturation
# ==============================================================================
@pytest.mark.parametrize("g, p", [(0.6, 8.0), (2.0, 3.0), (0.3, 20.0)])
def test_saturation_hand_check(g, p):
    delay = linear(g, p, slew_g=2.0, slew_p=10.0)
    arc = make_arc(delay, delay)
    g_ref, p_ref = g * (1 + 2.0 * TAU.s_ref), p + 10.0 * TAU.s_ref

    found = effort.saturation(arc, "rise", CIN, TAU)
    assert found.reached
    assert found.load == pytest.approx(p_ref / (19 * g_ref) * CIN, rel=0.02)
    assert found.h == pytest.approx(found.load / CIN)

    model = effort.bands(arc, "rise", CIN, TAU)
    assert effort.model_sensitivity(model, TAU.s_ref, found.load) == pytest.approx(-0.05, rel=0.02)


def test_saturation_not_reached():
    delay = linear(1.0, 1e-5)
    arc = make_arc(delay, delay)
    assert len(arc["saturation"]["rise"]["loads"]) == effort.HALVINGS + 1
    found = effort.saturation(arc, "rise", CIN, TAU)
    assert not found.reached
    assert found.load is None and found.h is None
    assert found.last_s > effort.S_LIMIT


def test_saturation_too_many_halvings():
    delay = linear(1.0, 1e-5)
    arc = make_arc(delay, delay)
    arc["saturation"]["rise"] = sweep(delay, points=effort.HALVINGS + 2)
    assert len(arc["saturation"]["rise"]["loads"]) == effort.HALVINGS + 2
    with pytest.raises(ValueError, match="halvings"):
        effort.saturation(arc, "rise", CIN, TAU)


@pytest.mark.parametrize("garble", [
    lambda points: points["loads"].pop(),                               # lengths differ
    lambda points: points["loads"].__setitem__(2, points["loads"][2] * 0.8),
    lambda points: points["loads"].__setitem__(0, 0.05),                # not the largest index load
    lambda points: points["delays"].__setitem__(3, -1.0),
    lambda points: points.pop("delays"),
    lambda points: points.update(loads=points["loads"][:1], delays=points["delays"][:1]),
])
def test_saturation_garbled(garble):
    arc = make_arc(linear(0.6, 8.0), linear(0.6, 8.0))
    garble(arc["saturation"]["rise"])
    with pytest.raises(ValueError):
        effort.saturation(arc, "rise", CIN, TAU)


def test_saturation_wrong_slew():
    arc = make_arc(linear(0.6, 8.0), linear(0.6, 8.0))
    arc["saturation"]["slew"] = 0.3
    with pytest.raises(ValueError, match="s_ref"):
        effort.saturation(arc, "rise", CIN, TAU)


def test_saturation_below_limit_at_start():
    delay = linear(0.001, 8.0)
    arc = make_arc(delay, delay)
    with pytest.raises(ValueError, match="largest loads"):
        effort.saturation(arc, "rise", CIN, TAU)


# ==============================================================================
# Arc names
# ==============================================================================
def test_arc_matches():
    clock_arc = {"related_pin": "CLK", "pin": "Q"}
    assert effort.arc_matches(CELL, clock_arc, "CLK:Q")
    assert effort.arc_matches(CELL, clock_arc, None)
    assert not effort.arc_matches(CELL, clock_arc, "D:Q")

    latch = cells.Cell(short="dlxtn_1", inputs=("D", "GATE_N"), outputs=("Q",), clock="GATE_N")
    assert effort.arc_matches(latch, {"related_pin": "GATE_N", "pin": "Q"}, "CLK:Q")
    assert effort.arc_matches(latch, {"related_pin": "GATE_N", "pin": "Q"}, "GATE_N:Q")
    assert not effort.arc_matches(latch, {"related_pin": "D", "pin": "Q"}, "CLK:Q")
    assert effort.arc_matches(latch, {"related_pin": "D", "pin": "Q"}, "D:Q")

    gate = cells.Cell(short="dlclkp_4", inputs=("CLK", "GATE"), outputs=("GCLK",), clock="CLK")
    assert effort.arc_matches(gate, {"related_pin": "CLK", "pin": "GCLK"}, "CLK:Q")
    assert not effort.arc_matches(gate, {"related_pin": "GATE", "pin": "GCLK"}, "CLK:Q")

    with pytest.raises(ValueError):
        effort.arc_matches(CELL, clock_arc, "CLK")


def test_arc_when_form():
    scan = cells.lookup("sdfxtp_2")
    low = {"related_pin": "CLK", "pin": "Q", "when": "!SCE"}
    high = {"related_pin": "CLK", "pin": "Q", "when": "SCE"}
    assert effort.arc_matches(scan, low, "CLK:Q") and effort.arc_matches(scan, high, "CLK:Q")
    assert effort.arc_matches(scan, low, "CLK:Q when !SCE")
    assert not effort.arc_matches(scan, high, "CLK:Q when !SCE")
    assert effort.arc_matches(scan, high, "CLK:Q when SCE")
    assert not effort.arc_matches(scan, low, "CLK:Q when SCE")
    assert not effort.arc_matches(CELL, {"related_pin": "CLK", "pin": "Q"}, "CLK:Q when SCE")


@pytest.mark.parametrize("pattern", ["CLK:Q when", "CLK:Q when ", "CLK:Q wen SCE",
                                     "CLK:Q SCE", "CLK:Qwhen SCE", "CLK:", ":Q", "CLK Q",
                                     "CLK:Q:D", ""])
def test_garbled_arc_names_fail(pattern):
    arc = {"related_pin": "CLK", "pin": "Q", "when": "SCE"}
    with pytest.raises(ValueError, match="RELATED:OUTPUT when COND"):
        effort.arc_matches("sdfxtp_2", arc, pattern)


def test_garbled_arc_name_fails_before_files(tmp_path):
    with pytest.raises(ValueError, match="'CLK:Q when' is not written"):
        effort.fit([tmp_path / "absent.json"], tmp_path / "tau.json", "CLK:Q when")


def recorded_labels():
    # (file, label) of every arc in the recorded nominal run
    found = []
    for path in sorted(NOMINAL.glob("sky130_fd_sc_hd__*.json")):
        for arc in json.loads(path.read_text())["arcs"]:
            found.append((path.name, effort.arc_label(arc)))
    return found


@pytest.mark.parametrize("name, label", recorded_labels())
def test_recorded_label_selects_its_arcs(name, label):
    data = json.loads((NOMINAL / name).read_text())
    chosen = [arc for arc in data["arcs"] if effort.arc_matches(data["cell"], arc, label)]
    assert chosen == [arc for arc in data["arcs"] if effort.arc_label(arc) == label]

    rows, _ = effort.fit([NOMINAL / name], NOMINAL / "tau.json", label)
    assert {row["arc"] for row in rows} == {label}
    assert [row["edge"] for row in rows] == list(effort.arc_edges(chosen[0]))


def test_recorded_labels_hold_when_form():
    assert ("sky130_fd_sc_hd__sdfxtp_2.json", "CLK:Q when !SCE") in recorded_labels()
    assert ("sky130_fd_sc_hd__sdfxtp_2.json", "CLK:Q when SCE") in recorded_labels()


# ==============================================================================
# Fit and reports
# ==============================================================================
def test_fit_and_reports(tmp_path):
    arc = make_arc(linear(0.6, 8.0, slew_g=2.0), linear(1.1, 6.0))
    data = write(tmp_path / "dfxtp_1.json", make_data([arc]))
    tau = write(tmp_path / "tau.json", tau_data())

    rows, model = effort.fit([data], tau, "CLK:Q")
    effort.write_csv(rows, tmp_path / "effort.csv")
    effort.write_json(model, tmp_path / "effort.json")

    with open(tmp_path / "effort.csv", newline="") as stream:
        table = list(csv.reader(stream))
    assert tuple(table[0]) == effort.COLUMNS
    written = [dict(zip(table[0], line)) for line in table[1:]]
    assert [(row["arc"], row["edge"]) for row in written] == [("CLK:Q", "rise"), ("CLK:Q", "fall")]

    rise, fall = written
    assert (rise["mode"], rise["corner"], rise["cell"]) == ("extracted", "nominal", CELL)
    assert float(rise["tau_ps"]) == pytest.approx(5.0, rel=1e-5)
    assert float(rise["fo4_ps"]) == pytest.approx(26.0, rel=1e-5)
    assert float(rise["cin_ff"]) == pytest.approx(2.0, rel=1e-5)
    assert float(rise["s_ref_ps"]) == pytest.approx(30.0, rel=1e-5)
    assert float(rise["g"]) == pytest.approx(0.6 * (1 + 2.0 * 0.03), rel=1e-5)
    assert float(fall["g"]) == pytest.approx(1.1, rel=1e-5)
    assert float(fall["saturation_load_ff"]) == pytest.approx(6.0 / (19 * 1.1) * 2.0, rel=0.02)
    assert float(fall["saturation_h"]) == pytest.approx(6.0 / (19 * 1.1), rel=0.02)
    assert rise["run"] == RECORD["run"]

    stored = json.loads((tmp_path / "effort.json").read_text())
    corner = stored["corners"][0]
    assert corner["tau"]["tau"] == pytest.approx(0.005)
    entry = corner["cells"][CELL]
    assert entry["record"]["run"] == RECORD["run"]
    assert entry["cin"]["CLK"] == pytest.approx(CIN)
    bands = entry["arcs"]["CLK:Q"]["fall"]["bands"]
    assert len(bands) == len(SLEWS) and len(bands[0]) == len(LOADS) - 1
    assert set(bands[0][0]) == {"slew", "h_low", "h_high", "g", "p"}
    assert effort.model_delay(entry["arcs"]["CLK:Q"]["fall"], 0.05, 0.004) == \
        pytest.approx(linear(1.1, 6.0)(0.05, 0.004), rel=1e-9)


def test_not_reached_in_csv(tmp_path):
    arc = make_arc(linear(1.0, 1e-5), linear(0.6, 8.0))
    data = write(tmp_path / "dfxtp_1.json", make_data([arc]))
    tau = write(tmp_path / "tau.json", tau_data())
    rows, model = effort.fit([data], tau, "CLK:Q")
    effort.write_csv(rows, tmp_path / "effort.csv")
    with open(tmp_path / "effort.csv", newline="") as stream:
        rise, fall = list(csv.DictReader(stream))
    assert rise["saturation_load_ff"] == rise["saturation_h"] == "not reached"
    assert fall["saturation_load_ff"] != "not reached"
    saturation = model["cells"][CELL]["arcs"]["CLK:Q"]["rise"]["saturation"]
    assert saturation["load"] == "not reached" and saturation["last_s"] > 0.05


def test_clock_cap_factor_moves_g(tmp_path):
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    tau = write(tmp_path / "tau.json", tau_data())
    right = write(tmp_path / "right.json", make_data([arc]))
    wrong = write(tmp_path / "wrong.json", make_data([arc], clock_cap=CIN * 1000))

    good, _ = effort.fit([right], tau, "CLK:Q")
    bad, _ = effort.fit([wrong], tau, "CLK:Q")
    for before, after in zip(good, bad):
        assert after["cin_ff"] == pytest.approx(before["cin_ff"] * 1000)
        assert after["g"] == pytest.approx(before["g"] * 1000, rel=1e-6)


def test_mix_of_corners_fails(tmp_path):
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    tau = write(tmp_path / "tau.json", tau_data())
    other = make_data([arc])
    other["cell"] = other["record"]["cell"] = "sky130_fd_sc_hd__dfxtp_4"
    other["record"]["corner"] = "hot"
    nominal = write(tmp_path / "nominal.json", make_data([arc]))
    hot = write(tmp_path / "hot.json", other)
    with pytest.raises(ValueError, match="hot.json: corner 'hot'"):
        effort.fit([nominal, hot], tau, "CLK:Q")


@pytest.mark.parametrize("garble", [
    lambda data: data["capacitance"].pop("CLK"),
    lambda data: data["arcs"][0].pop("cell_fall"),
    lambda data: data["arcs"][0]["cell_rise"].pop(),
    lambda data: data["arcs"][0]["cell_rise"][1].__setitem__(2, float("nan")),
    lambda data: data["arcs"][0].__setitem__("index_2", LOADS[::-1]),
    lambda data: data["arcs"][0]["saturation"].pop("fall"),
    lambda data: data["record"].pop("run"),
    lambda data: data.pop("record"),
    lambda data: data["arcs"].append(data["arcs"][0]),
])
def test_garbled_data_fails(tmp_path, garble):
    content = make_data([make_arc(linear(0.6, 8.0), linear(1.1, 6.0))])
    garble(content)
    data = write(tmp_path / "dfxtp_1.json", content)
    tau = write(tmp_path / "tau.json", tau_data())
    with pytest.raises(ValueError, match="dfxtp_1.json"):
        effort.fit([data], tau, "CLK:Q")


def test_missing_and_broken_files_fail(tmp_path):
    tau = write(tmp_path / "tau.json", tau_data())
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    data = write(tmp_path / "dfxtp_1.json", make_data([arc]))
    broken = tmp_path / "broken.json"
    broken.write_text('{"record": ')
    with pytest.raises(ValueError, match="absent.json"):
        effort.fit([tmp_path / "absent.json"], tau, "CLK:Q")
    with pytest.raises(ValueError, match="broken.json"):
        effort.fit([broken], tau, "CLK:Q")
    with pytest.raises(ValueError, match="nothing.json"):
        effort.fit([data], tmp_path / "nothing.json", "CLK:Q")
    with pytest.raises(ValueError, match="no arc"):
        effort.fit([data], tau, "D:Q")

    no_fo4 = {**tau_data(), "fanouts": [1, 2, 3, 5, 6, 8]}
    with pytest.raises(ValueError, match="tau.json"):
        effort.fit([data], write(tmp_path / "tau.json", no_fo4), "CLK:Q")


def test_same_cell_twice_fails(tmp_path):
    arc = make_arc(linear(0.6, 8.0), linear(1.1, 6.0))
    tau = write(tmp_path / "tau.json", tau_data())
    first = write(tmp_path / "first.json", make_data([arc]))
    second = write(tmp_path / "second.json", make_data([arc]))
    with pytest.raises(ValueError, match="second.json"):
        effort.fit([first, second], tau, "CLK:Q")


def test_clear_arc_falls_only(tmp_path):
    clear = make_arc(linear(0.9, 4.0), linear(0.9, 4.0), related="RESET_B", timing_type="clear")
    del clear["cell_rise"], clear["rise_transition"], clear["saturation"]["rise"]
    content = make_data([make_arc(linear(0.6, 8.0), linear(1.1, 6.0)), clear])
    content["capacitance"]["RESET_B"] = content["capacitance"]["D"]
    data = write(tmp_path / "dfxtp_1.json", content)
    rows, model = effort.fit([data], write(tmp_path / "tau.json", tau_data()), None)
    assert [(row["arc"], row["edge"]) for row in rows] == \
        [("CLK:Q", "rise"), ("CLK:Q", "fall"), ("RESET_B:Q", "fall")]
    assert rows[2]["cin_ff"] == pytest.approx(1.65)

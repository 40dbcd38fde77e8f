# ------------------------------------------------------------------------------
# test_verify.py    unseen-point, capacitance, kit and run-count checks, inputs
# ------------------------------------------------------------------------------
import copy
import csv
import json
from pathlib import Path

import pytest

from cornereffort import effort, kit, store, verify
from cornereffort.rows import ReportError
from cornereffort.verify import VerifyError

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).resolve().parents[1]
KIT   = CASES / "kit_tables.lib"

TAU    = effort.Tau(tau=0.005, p_inv=1.2, fo4=0.026, s_ref=0.03)
CIN    = 0.002
SLEWS  = [0.02, 0.32]
LOADS  = [0.001, 0.016]
SLEW   = 0.08        # geometric midpoint of SLEWS
LOAD   = 0.004       # geometric midpoint of LOADS
CELL   = "sky130_fd_sc_hd__dfxtp_1"
RECORD = {"run": "20261220T000000Z-000000"}
TABLES = {"cell_rise":       ("rise", "delay"),
          "cell_fall":       ("fall", "delay"),
          "rise_transition": ("rise", "transition"),
          "fall_transition": ("fall", "transition")}

# bilinear in slew and load (ns, pF), so the band model and the NLDM lookup
# both give the exact value at the midpoint
SURFACES = {"cell_rise":       (0.020, 0.10, 5.0, 20.0),
            "cell_fall":       (0.015, 0.12, 4.0, 25.0),
            "rise_transition": (0.010, 0.30, 8.0, 10.0),
            "fall_transition": (0.008, 0.25, 6.0, 12.0)}

# values at the midpoint, ns
MIDPOINT = {"cell_rise": 0.0544, "cell_fall": 0.0486,
            "rise_transition": 0.0692, "fall_transition": 0.05584}


def surface(table, slew, load, scale=1.0):
    a, b, c, d = SURFACES[table]
    return scale * (a + b * slew + c * load + d * slew * load)


def make_arc(scale=1.0):
    arc = {"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge",
           "timing_sense": "non_unate", "when": None, "index_1": SLEWS, "index_2": LOADS,
           "unseen": {"index_1": [SLEW], "index_2": [LOAD]}}
    for table in TABLES:
        arc[table] = [[surface(table, slew, load, scale) for load in LOADS] for slew in SLEWS]
        arc["unseen"][table] = [[surface(table, SLEW, LOAD, scale)]]
    return arc


def model_of(arc):
    name = f"{arc['related_pin']}:{arc['pin']}"
    return {"arcs": {name: {edge: effort.bands(arc, edge, CIN, TAU) for edge in ("rise", "fall")}}}


def row_for(rows, table):
    edge, kind = TABLES[table]
    found = [row for row in rows if row["edge"] == edge and row["kind"] == kind]
    assert len(found) == 1
    return found[0]


# ==============================================================================
# Bound
# ==============================================================================
@pytest.mark.parametrize("reference_ps, bound", [
    (100.0,  5.0),
    (-100.0, 5.0),
    (40.0,   2.0),
    (20.0,   2.0),
    (0.0,    2.0),
])
def test_bound(reference_ps, bound):
    assert verify.bound_ps(reference_ps) == pytest.approx(bound, rel=1e-12)


# ==============================================================================
# Worst
# ==============================================================================
def test_worst_both_orders():
    small, large = {"name": "small", "size": 1.0}, {"name": "large", "size": 2.5}
    assert verify.worst([small, large], "size")["name"] == "large"
    assert verify.worst([large, small], "size")["name"] == "large"


def test_worst_negative_values():
    low, high = {"name": "low", "size": -3.0}, {"name": "high", "size": -0.5}
    assert verify.worst([low, high], "size")["name"] == "high"
    assert verify.worst([high, low], "size")["name"] == "high"


def test_worst_empty():
    with pytest.raises(ReportError, match="size"):
        verify.worst([], "size")


# ==============================================================================
# Unseen points
# ==============================================================================
def test_model_at_midpoint():
    arc = make_arc()
    model = model_of(arc)["arcs"]["CLK:Q"]
    assert effort.model_delay(model["rise"], SLEW, LOAD) == pytest.approx(0.0544, rel=1e-9)
    assert effort.model_delay(model["fall"], SLEW, LOAD) == pytest.approx(0.0486, rel=1e-9)


def test_exact_rows():
    arc = make_arc()
    rows = verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model_of(arc))
    assert len(rows) == 4
    for table, expected in MIDPOINT.items():
        row = row_for(rows, table)
        assert (row["cell"], row["arc"]) == (CELL, "CLK:Q")
        assert (row["slew_ns"], row["load_pf"]) == (SLEW, LOAD)
        assert row["ngspice_ps"] == pytest.approx(expected * 1e3, rel=1e-9)
        assert row["model_ps"] == pytest.approx(expected * 1e3, rel=1e-9)
        assert abs(row["error_ps"]) < 1e-9
        assert row["pass"] is True


# errors as a share of the bound: just inside and just past, both signs
SHARES = [(0.99, True), (1.01, False), (-0.99, True), (-1.01, False)]


@pytest.mark.parametrize("table", list(TABLES))
@pytest.mark.parametrize("share, passes", SHARES)
def test_five_percent(table, share, passes):
    # every value near 50 ps, so 5% is above 2 ps
    arc = make_arc()
    model = model_of(arc)
    predicted = MIDPOINT[table]
    direct = predicted / (1 + share * 0.05)
    arc["unseen"][table] = [[direct]]
    assert verify.bound_ps(direct * 1e3) == pytest.approx(0.05 * direct * 1e3, rel=1e-12)
    assert verify.bound_ps(direct * 1e3) > 2.0

    rows = verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model)
    row = row_for(rows, table)
    assert row["error_ps"] == pytest.approx(share * 0.05 * direct * 1e3, rel=1e-6)
    assert row["error_pct"] == pytest.approx(share * 5, rel=1e-6)
    assert row["pass"] is passes
    assert all(other["pass"] for other in rows if other is not row)


@pytest.mark.parametrize("table", list(TABLES))
@pytest.mark.parametrize("share, passes", SHARES)
def test_two_ps(table, share, passes):
    # every value near 15 ps, so 2 ps is above 5%
    scale = 0.25
    arc = make_arc(scale)
    model = model_of(arc)
    predicted = MIDPOINT[table] * scale
    direct = predicted - share * 0.002
    arc["unseen"][table] = [[direct]]
    assert verify.bound_ps(direct * 1e3) == 2.0
    assert 0.05 * direct * 1e3 < 2.0

    rows = verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model)
    row = row_for(rows, table)
    assert row["error_ps"] == pytest.approx(share * 2.0, rel=1e-6)
    assert row["pass"] is passes
    assert all(other["pass"] for other in rows if other is not row)


def test_missing_unseen():
    arc = make_arc()
    model = model_of(arc)
    del arc["unseen"]
    with pytest.raises(ReportError, match="CLK:Q has no unseen points"):
        verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model)


def test_arc_missing_from_model():
    arc = make_arc()
    model = model_of(arc)
    arc["related_pin"] = "D"
    with pytest.raises(ReportError, match="D:Q is not in the effort model"):
        verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model)


def test_edge_missing_from_model():
    arc = make_arc()
    model = model_of(arc)
    del model["arcs"]["CLK:Q"]["fall"]
    with pytest.raises(ReportError, match="CLK:Q fall is not in the effort model"):
        verify.unseen_rows({"cell": CELL, "record": RECORD, "arcs": [arc]}, model)


# ==============================================================================
# Pin capacitance
# ==============================================================================
CAPACITANCE = 0.002     # pF, the middle run of the largest state
SLEWS = [0.01, 0.1224745, 1.5]


def capacitance_data(rise_shift_ff, fall_shift_ff, below_ff=(0.3, 0.3)):
    """CLK with D low (the largest state) and D high, below_ff less at each edge's
    middle run. Shifts of the smallest- and largest-slew runs from the middle run
    apply to both states, fF."""
    def vector(first, last, less=0.0):
        return [CAPACITANCE + (first - less) * 1e-3, CAPACITANCE - less * 1e-3,
                CAPACITANCE + (last - less) * 1e-3]
    states = [{"levels": {"D": 0}, "rise": vector(*rise_shift_ff),
               "fall": vector(*fall_shift_ff)},
              {"levels": {"D": 1}, "rise": vector(*rise_shift_ff, below_ff[0]),
               "fall": vector(*fall_shift_ff, below_ff[1])}]
    entry = {"slews": SLEWS, **store.largest_of_states(states), "states": states}
    return {"cell": CELL, "record": RECORD, "capacitance": {"CLK": entry}}


def test_capacitance_rows_exact():
    rows = verify.capacitance_rows(capacitance_data((0.0, 0.0), (0.0, 0.0)), ["CLK"])
    assert [(row["edge"], row["slew_ns"], row["state"], row["largest"]) for row in rows] == \
        [(edge, slew, state, state == "D=0") for edge in ("rise", "fall")
         for slew in (0.01, 1.5) for state in ("D=0", "D=1")]
    for row in rows:
        assert row["written_ff"] == pytest.approx(2.0, rel=1e-12)
        assert row["difference_ff"] == pytest.approx(0.0 if row["largest"] else -0.3, rel=1e-9)
        assert row["pass"] is True


@pytest.mark.parametrize("shift, passes", [
    (0.099,  True),
    (0.101,  False),
    (-0.099, True),
    (-0.101, False),
])
@pytest.mark.parametrize("edge, position", [("rise", 0), ("rise", 1), ("fall", 0), ("fall", 1)])
def test_capacitance_bound(shift, passes, edge, position):
    # the largest state off the written value either way
    shifts = {"rise": [0.0, 0.0], "fall": [0.0, 0.0]}
    shifts[edge][position] = shift
    rows = verify.capacitance_rows(capacitance_data(shifts["rise"], shifts["fall"]), ["CLK"])
    slew = (0.01, 1.5)[position]
    row = [r for r in rows if r["edge"] == edge and r["slew_ns"] == slew and r["largest"]][0]
    assert row["state"] == "D=0"
    assert row["difference_ff"] == pytest.approx(shift, rel=1e-9)
    assert row["pass"] is passes
    assert all(other["pass"] for other in rows if other is not row)


@pytest.mark.parametrize("above, passes", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_capacitance_other_state_largest_at_the_smallest_slew(above, passes, edge):
    # D high is 0.5 fF below the written value at the middle slew but the largest at
    # the smallest slew, above the written value there
    data = capacitance_data((0.0, 0.0), (0.0, 0.0), below_ff=(0.5, 0.5))
    entry = data["capacitance"]["CLK"]
    entry["states"][1][edge][0] = CAPACITANCE + above * 1e-3
    entry.update(store.largest_of_states(entry["states"]))
    rows = verify.capacitance_rows(data, ["CLK"])
    row = [r for r in rows if r["edge"] == edge and r["slew_ns"] == 0.01 and r["largest"]][0]
    assert (row["state"], row["written_ff"]) == ("D=1", pytest.approx(2.0))
    assert row["difference_ff"] == pytest.approx(above, rel=1e-9)
    assert row["pass"] is passes
    # a state below the written value passes by any amount
    assert all(other["pass"] for other in rows if other is not row)
    assert min(other["difference_ff"] for other in rows) == pytest.approx(-0.5)


@pytest.mark.parametrize("first, second", [(0.002, 0.0021), (0.0021, 0.002)])
def test_capacitance_largest_state_either_order(first, second):
    # the largest state at the smallest slew is the one measured larger there
    data = capacitance_data((0.0, 0.0), (0.0, 0.0))
    states = data["capacitance"]["CLK"]["states"]
    states[0]["rise"][0], states[1]["rise"][0] = first, second
    data["capacitance"]["CLK"].update(store.largest_of_states(states))
    rows = verify.capacitance_rows(data, ["CLK"])
    picked = [row for row in rows if row["edge"] == "rise" and row["slew_ns"] == 0.01
              and row["largest"]]
    assert [row["state"] for row in picked] == ["D=0" if first > second else "D=1"]
    assert picked[0]["ngspice_ff"] == pytest.approx(2.1)


def test_capacitance_missing_pin():
    with pytest.raises(verify.ReportError, match="no capacitance of pin D"):
        verify.capacitance_rows(capacitance_data((0.0, 0.0), (0.0, 0.0)), ["CLK", "D"])


@pytest.mark.parametrize("change", [
    lambda entry: entry["rise"].pop(),
    lambda entry: entry["rise"].__setitem__(1, "x"),
    lambda entry: entry.pop("fall"),
    lambda entry: entry.pop("states"),
    lambda entry: entry["states"][1]["rise"].pop(),
    lambda entry: entry["rise"].__setitem__(1, 0.0),
])
def test_capacitance_garbled(change):
    data = capacitance_data((0.0, 0.0), (0.0, 0.0))
    change(data["capacitance"]["CLK"])
    with pytest.raises(store.StoreError, match="capacitance of CLK"):
        verify.capacitance_rows(data, ["CLK"])


# ==============================================================================
# Control cell against the kit
# ==============================================================================
KIT_VALUES = {"cell_rise":       [[0.10, 0.20], [0.30, 0.40]],
              "cell_fall":       [[0.11, 0.21], [0.31, 0.41]],
              "rise_transition": [[0.05, 0.15], [0.25, 0.35]],
              "fall_transition": [[0.06, 0.16], [0.26, 0.36]]}

# error of every entry in percent, 1 to 16 in size, so the median is 8.5
ERRORS_PCT = {"cell_rise":       [[1, -2], [3, -4]],
              "cell_fall":       [[5, 6], [-7, 8]],
              "rise_transition": [[9, -10], [11, 12]],
              "fall_transition": [[-13, 14], [15, 16]]}


def control_data():
    arc = {"related_pin": "A", "pin": "Y", "timing_type": "combinational",
           "timing_sense": "negative_unate", "when": None,
           "index_1": [0.01, 0.5], "index_2": [0.0005, 0.05]}
    for table, values in KIT_VALUES.items():
        arc[table] = [[value * (1 + error / 100) for value, error in zip(row, errors)]
                      for row, errors in zip(values, ERRORS_PCT[table])]
    return {"cell": "case_inv", "arcs": [arc]}


def test_kit_median():
    median, entries = verify.kit_median_pct(control_data(), KIT)
    assert entries == 16
    assert median == pytest.approx(8.5, rel=1e-9)


def test_kit_median_moves():
    data = control_data()
    data["arcs"][0]["cell_rise"][0][0] = 0.10 * 1.30
    median, _ = verify.kit_median_pct(data, KIT)
    assert median == pytest.approx(9.5, rel=1e-9)


@pytest.mark.parametrize("index, value", [
    ("index_1", [0.01, 0.6]),
    ("index_2", [0.0005, 0.04]),
    ("index_2", [0.0001, 0.05]),
])
def test_kit_index_differs(index, value):
    data = control_data()
    data["arcs"][0][index] = value
    with pytest.raises(ReportError, match="index differs"):
        verify.kit_median_pct(data, KIT)


def test_kit_added_midpoint():
    # an added load midpoint is written but not compared
    data = control_data()
    arc = data["arcs"][0]
    arc["index_2"] = [0.0005, 0.005, 0.05]
    for table in KIT_VALUES:
        arc[table] = [[row[0], 99.0, row[1]] for row in arc[table]]
    median, entries = verify.kit_median_pct(data, KIT)
    assert entries == 16
    assert median == pytest.approx(8.5, rel=1e-9)


def test_kit_values_off_index():
    data = control_data()
    data["arcs"][0]["index_2"] = [0.0005, 0.005, 0.05]
    with pytest.raises(ReportError, match="entries on a 2 by 3 index"):
        verify.kit_median_pct(data, KIT)


def test_kit_cell_missing():
    data = control_data()
    data["cell"] = "case_buf"
    with pytest.raises(kit.KitError, match="case_buf"):
        verify.kit_median_pct(data, KIT)


def test_kit_no_arcs():
    with pytest.raises(ReportError, match="case_inv"):
        verify.kit_median_pct({"cell": "case_inv", "arcs": []}, KIT)


def test_kit_table_short():
    data = control_data()
    del data["arcs"][0]["cell_fall"][1]
    with pytest.raises(ReportError, match="cell_fall"):
        verify.kit_median_pct(data, KIT)


# ==============================================================================
# Run counts
# ==============================================================================
COMMITTED = "cell,loads,runs\ndfxtp_1,1,200\nfanout chains,1,1\n"


def committed(tmp_path, text=COMMITTED):
    path = tmp_path / "counts.csv"
    path.write_text(text)
    return path


@pytest.mark.parametrize("runs, passes", [
    (150, True),
    (200, True),
    (220, True),
    (221, False),
])
def test_run_growth(tmp_path, runs, passes):
    rows = verify.count_rows({"dfxtp_1": {"loads": 1, "runs": runs}}, committed(tmp_path))
    assert rows == [{"cell": "dfxtp_1", "loads": 1, "runs": runs, "committed_runs": 200,
                     "pass": passes}]


@pytest.mark.parametrize("committed_runs", [10, 30, 70, 130, 1230, 4570])
def test_run_growth_exact_tenth(tmp_path, committed_runs):
    # exactly 10% more passes whatever the rounding of 1.1
    path = committed(tmp_path, f"cell,loads,runs\ndfxtp_1,1,{committed_runs}\n")
    grown = committed_runs + committed_runs // 10
    assert verify.count_rows({"dfxtp_1": {"loads": 1, "runs": grown}}, path)[0]["pass"]
    assert not verify.count_rows({"dfxtp_1": {"loads": 1, "runs": grown + 1}}, path)[0]["pass"]


@pytest.mark.parametrize("loads", [0, 2])
def test_load_count_changed(tmp_path, loads):
    rows = verify.count_rows({"dfxtp_1": {"loads": loads, "runs": 200}}, committed(tmp_path))
    assert rows[0]["pass"] is False


def test_cell_not_committed(tmp_path):
    path = committed(tmp_path)
    counts = {"dfxtp_1": {"loads": 1, "runs": 200}, "dfxtp_4": {"loads": 1, "runs": 200}}
    with pytest.raises(ReportError) as caught:
        verify.count_rows(counts, path)
    assert str(path) in str(caught.value)
    assert "dfxtp_4" in str(caught.value)


@pytest.mark.parametrize("text", [
    "cell,loads\ndfxtp_1,1\n",
    "cell,loads,runs\ndfxtp_1,1,many\n",
])
def test_committed_garbled(tmp_path, text):
    with pytest.raises((KeyError, ValueError)):
        verify.count_rows({"dfxtp_1": {"loads": 1, "runs": 200}}, committed(tmp_path, text))


def test_committed_missing(tmp_path):
    with pytest.raises(OSError):
        verify.count_rows({"dfxtp_1": {"loads": 1, "runs": 200}}, tmp_path / "counts.csv")


# ==============================================================================
# Reports
# ==============================================================================
def test_write_rows(tmp_path):
    rows = [{"cell": "dfxtp_1", "error_ps": 1.23456789, "runs": 12, "pass": True},
            {"cell": "dfxtp_4", "error_ps": -0.000123456, "runs": 7, "pass": False}]
    path = tmp_path / "reports" / "unseen_nominal.csv"
    verify.write_rows(rows, path)
    with open(path, newline="") as handle:
        read = list(csv.reader(handle))
    assert read == [["cell", "error_ps", "runs", "pass"],
                    ["dfxtp_1", "1.235", "12", "True"],
                    ["dfxtp_4", "-0.0001235", "7", "False"]]


def test_write_rows_digits(tmp_path):
    path = tmp_path / "rows.csv"
    verify.write_rows([{"value": 2.0 / 3.0}], path, digits=6)
    assert path.read_text().splitlines() == ["value", "0.666667"]


def test_rows_unchanged_by_check():
    arc = make_arc()
    data = {"cell": CELL, "record": RECORD, "arcs": [arc]}
    before = copy.deepcopy(data)
    verify.unseen_rows(data, model_of(arc))
    assert data == before


# ==============================================================================
# Hand checks of the effort fit
# ==============================================================================
# chains on a straight line: tau 20 ps, p_inv 0.5, s_ref 50 ps
CHAINS = {"fanouts": [1, 2, 4], "rise": [0.03, 0.05, 0.09], "fall": [0.03, 0.05, 0.09],
          "rise_transition": [0.03, 0.04, 0.06], "fall_transition": [0.03, 0.04, 0.04]}
# C_in 2 fF, so the loads are h = 0.5, 2 and 8 and s_ref lies halfway between the slews
HAND_ARC = {"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "when": None,
            "index_1": [0.01, 0.09], "index_2": [0.001, 0.004, 0.016],
            "cell_rise": [[0.040, 0.070, 0.190], [0.060, 0.100, 0.280]],
            "cell_fall": [[0.030, 0.060, 0.150], [0.050, 0.080, 0.230]]}
HAND_DATA = {"cell": CELL, "arcs": [HAND_ARC], "record": {"run": "20261221T000000Z-0a0b0c"},
             "capacitance": {"CLK": {"slews": [0.01, 0.05, 0.09], "rise": [0, 0.0019, 0],
                                     "fall": [0, 0.0021, 0]}}}
# worked from the tables: at h = 4 the rise rows give g 1.0 and 1.5, p 1.5 and 2.0,
# and the fall rows g 0.75 and 1.25, p 1.5 and 1.5; in the first band the rise
# rows give g 1 and 4/3, p 1.5 and 7/3
HAND = {"rise": (1.25, 1.75), "fall": (1.0, 1.5)}
FIRST_BAND = (7 / 6, 23 / 12)


def saturated_load(scale=1.0):
    # |S| = g h / (g h + p) = 0.05 * scale in the first band, which extends below h = 0.5
    g, p = FIRST_BAND
    s = 0.05 * scale
    return s * p / ((1 - s) * g) * 0.002


def hand_model(edge_figures=HAND, load=None):
    load = saturated_load() if load is None else load
    return {"arcs": {"CLK:Q": {edge: {"figures": {"g": g, "p": p},
                                      "saturation": {"load": load}}
                               for edge, (g, p) in edge_figures.items()}}}


def test_hand_tau():
    assert verify.hand_tau(CHAINS) == pytest.approx((0.02, 0.5, 0.05), rel=1e-9)


def test_hand_band_by_hand():
    for edge, (g, p) in HAND.items():
        assert verify.hand_band(HAND_ARC, edge, 0.002, 0.02, 0.05, 0.008) == \
            pytest.approx((g, p, 4.0), rel=1e-9)


def test_hand_band_agrees_with_the_fit():
    tau = effort.Tau(tau=0.02, p_inv=0.5, fo4=0.09, s_ref=0.05)
    for edge, (g, p) in HAND.items():
        figures = effort.figures(HAND_ARC, edge, 0.002, tau)
        assert (figures["g"], figures["p"]) == pytest.approx((g, p), rel=1e-9)


def test_hand_rows_pass():
    rows = verify.hand_rows(HAND_DATA, CHAINS, hand_model(), "nominal")
    assert [row["edge"] for row in rows] == ["rise", "fall"]
    assert all(row["g_pass"] for row in rows)
    assert {row["run"] for row in rows} == {"20261221T000000Z-0a0b0c"}
    rise = rows[0]
    assert rise["s_pass"] and rise["model_s"] == pytest.approx(0.05, rel=1e-9)


def test_swapped_edges_fail():
    swapped = {"rise": HAND["fall"], "fall": HAND["rise"]}
    rows = verify.hand_rows(HAND_DATA, CHAINS, hand_model(swapped), "nominal")
    assert [row["g_pass"] for row in rows] == [False, False]
    assert len(verify.hand_failures(rows)) >= 2


@pytest.mark.parametrize("scale, passes", [(1.019, True), (1.021, False),
                                           (0.981, True), (0.979, False)])
def test_saturation_just_past_the_bound(scale, passes):
    rows = verify.hand_rows(HAND_DATA, CHAINS, hand_model(load=saturated_load(scale)),
                            "nominal")
    assert rows[0]["s_pass"] is passes
    assert bool(verify.hand_failures(rows[:1])) is not passes


def test_g_just_past_the_bound():
    g, p = HAND["rise"]
    for factor, passes in ((1.019, True), (1.021, False), (0.981, True), (0.979, False)):
        rows = verify.hand_rows(HAND_DATA, CHAINS,
                                hand_model({**HAND, "rise": (g * factor, p)}), "nominal")
        assert rows[0]["g_pass"] is passes


def test_listed_miss_and_stale_row():
    key = "open:effort/saturation/nominal/dfxtp_1/CLK:Q/rise"
    missed = hand_model(load=saturated_load(1.1))
    rows = verify.hand_rows(HAND_DATA, CHAINS, missed, "nominal", [key])
    assert rows[0]["key"] == key and rows[0]["listed"]
    assert verify.hand_failures(rows[:1]) == []

    # a listed row whose figure is met must leave the list
    rows = verify.hand_rows(HAND_DATA, CHAINS, hand_model(), "nominal", [key])
    assert "must leave the pending list" in verify.hand_failures(rows[:1])[0]


def test_not_reached_fails_unless_listed():
    rows = verify.hand_rows(HAND_DATA, CHAINS, hand_model(load=effort.NOT_REACHED), "nominal")
    assert rows[0]["model_s"] == "" and not rows[0]["s_pass"]
    assert "not reached" in verify.hand_failures(rows[:1])[0]


def test_when_arc_key():
    assert verify.saturation_key("hot", "sky130_fd_sc_hd__sdfxtp_2", "CLK:Q when !SCE", "fall") \
        == "open:effort/saturation/hot/sdfxtp_2/CLK:Q_when_!SCE/fall"


def test_missing_capacitance_and_arc_fail():
    data = copy.deepcopy(HAND_DATA)
    del data["capacitance"]["CLK"]
    with pytest.raises(ReportError, match="no capacitance of pin CLK"):
        verify.hand_rows(data, CHAINS, hand_model(), "nominal")
    with pytest.raises(ReportError, match="CLK:Q is not in the effort model"):
        verify.hand_rows(HAND_DATA, CHAINS, {"arcs": {}}, "nominal")


# ==============================================================================
# Inputs of make verify
# ==============================================================================
def verify_project(root, monkeypatch, cell_sum=None, tau_sum=None):
    import project
    monkeypatch.chdir(root)
    recorded = json.loads((ROOT / "tests/cases/run_nominal/tau.json").read_text())
    recorded.pop("record")
    tau = project.sealed(root, "inv_1", content=recorded, chains=True)
    cell = project.sealed(root, "dfxtp_1", content={"counts": {"loads": 1, "runs": 1}})
    project.sealed(root, "inv_1", content={"counts": {"loads": 1, "runs": 1}})
    sums = {"cell": store.read(cell)["record"]["checksum"],
            "tau": store.read(tau)["record"]["checksum"]}
    model = {"corners": [{"mode": "extracted", "corner": "nominal",
                          "tau": {"record": {"checksum": tau_sum or sums["tau"]}},
                          "cells": {"sky130_fd_sc_hd__dfxtp_1":
                                    {"record": {"checksum": cell_sum or sums["cell"]}}}}]}
    Path("effort.json").write_text(json.dumps(model))
    Path("pending").write_text("")
    return cell, tau


def run_verify(capsys):
    code = verify.main(["--corner", "nominal", "--cells", "dfxtp_1", "--effort", "effort.json",
                        "--pending", "pending", "--reports", "reports"])
    return code, capsys.readouterr().err


def test_verify_refuses_model_of_another_data_file(tmp_path, monkeypatch, capsys):
    cell, _ = verify_project(tmp_path, monkeypatch, cell_sum="0" * 64)
    code, err = run_verify(capsys)
    assert code == 1
    assert err.splitlines() == [f"verify: effort.json: sky130_fd_sc_hd__dfxtp_1 was fitted from "
                                f"another data file than build/data/extracted/nominal/"
                                f"sky130_fd_sc_hd__dfxtp_1.json (run make fit)"]


def test_verify_refuses_model_of_other_chains(tmp_path, monkeypatch, capsys):
    verify_project(tmp_path, monkeypatch, tau_sum="0" * 64)
    code, err = run_verify(capsys)
    assert code == 1 and "tau was fitted from another fanout-chain file" in err


def test_verify_refuses_edited_data(tmp_path, monkeypatch, capsys):
    cell, _ = verify_project(tmp_path, monkeypatch)
    cell.write_text(cell.read_text().replace('"runs": 1', '"runs": 2'))
    code, err = run_verify(capsys)
    assert code == 1
    assert err.startswith(f"verify: {cell.relative_to(tmp_path)}: content does not match")


def test_verify_refuses_control_of_another_deck(tmp_path, monkeypatch, capsys):
    import project
    verify_project(tmp_path, monkeypatch)
    control = project.sealed(tmp_path, "inv_1", content={"counts": {"loads": 1, "runs": 1}},
                             decks={"cell.sp": "0" * 64})
    code, err = run_verify(capsys)
    assert code == 1
    assert f"{control.relative_to(tmp_path)}: deck cell.sp has changed" in err

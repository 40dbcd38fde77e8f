# ------------------------------------------------------------------------------
# test_second.py    second simulation of a written library
# ------------------------------------------------------------------------------
import os
import re
from pathlib import Path

import numpy as np
import pytest

from cornereffort import corners, kit, second
from cornereffort.second import SecondError

ROOT   = Path(__file__).parent.parent
CASES  = Path(__file__).parent / "cases"
TABLE  = ROOT / "corners.toml"
DFXTP  = "sky130_fd_sc_hd__dfxtp_1"
INV    = "sky130_fd_sc_hd__inv_1"
STUBS  = CASES / "second_cells.spice"
MODELS = "/models/sky130.lib.spice"
PLAIN  = (Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice"
          / "sky130_fd_sc_hd.spice")

# corner of the synthetic libraries
HEADER = kit.Header(file=Path("kit.lib"), library="sky130_fd_sc_hd__ss_n40C_1v28",
                    process="ss", vdd=1.28, temperature=-40.0, thresholds=None,
                    statements=(), templates={})

# bilinear surfaces of second_dfxtp.lib (ns against ns and pF)
SURFACES = {"cell_rise":       (0.30, 0.10, 5.0),
            "cell_fall":       (0.35, 0.12, 3.0),
            "rise_transition": (0.03, 0.02, 10.0),
            "fall_transition": (0.02, 0.01, 6.0)}


def surface(table, slew, load):
    a, b, c = SURFACES[table]
    return a + b * slew + c * load


def flat(value):
    return kit.Table((0.01, 0.1), (0.001, 0.01), np.full((2, 2), value))


def library_of(cell, inputs, outputs, arcs, state=None):
    thresholds = {key: 0.5 for key in second.THRESHOLDS}
    for edge in ("rise", "fall"):
        thresholds[f"slew_lower_threshold_pct_{edge}"] = 0.2
        thresholds[f"slew_upper_threshold_pct_{edge}"] = 0.8
    return second.Library(path=Path(f"{cell}.lib"), cell=cell, inputs=inputs, outputs=outputs,
                          state=state or {}, arcs=tuple(arcs), thresholds=thresholds,
                          derate=1.0, time_unit=1e-9, load_unit=1e-12, vdd=1.8,
                          temperature=25.0)


def arc_of(cell, related, pin, timing_type, sense, when=None):
    return second.Arc(cell=cell, pin=pin, related_pin=related, timing_type=timing_type,
                      timing_sense=sense, when=when,
                      tables={name: flat(0.1) for name in second.TABLES})


def fake_log(every, missing=None, failed=None, shift=0.0):
    """ngspice output with every measurement inside its window."""
    lines = ["Circuit: * second.sp"]
    for run in every:
        lines.append(f"run {run.name}")
        for item in run.measurements:
            if item.name == missing:
                continue
            if item.name == failed:
                lines.append(f" meas tran {item.name} trig v(clk) val=0.576 rise=1 "
                             f"targ v(q) val=0.512 rise=1 failed!")
                continue
            trigger = (item.trigger if item.trigger is not None else item.start + item.ramp)
            trigger += shift
            value = 1e-10
            lines.append(f"{item.name:<20}=  {value:.6e} targ=  {trigger + value:.6e} "
                         f"trig=  {trigger:.6e}")
    return "\n".join(lines) + "\n"


@pytest.fixture
def prepared(tmp_path):
    library, decks = second.prepare(CASES / "second_dfxtp.lib", DFXTP, HEADER, STUBS, MODELS,
                                    tmp_path, 1, second.SEED)
    (kind, deck_path, every), = decks
    assert kind == "flip_flop" and deck_path.name == f"{DFXTP}.flip_flop.sp"
    return library, every, deck_path


# ==============================================================================
# Points
# ==============================================================================
def test_points_repeat_inside_the_range_and_off_the_grid():
    library = second.read_library(CASES / "second_dfxtp.lib", DFXTP, HEADER)
    arc = library.arcs[0]
    first = second.points(arc)
    assert first == second.points(arc)
    assert first != second.points(arc, seed=second.SEED + 1)
    assert len(first) == second.POINTS
    table = arc.tables["cell_rise"]
    for slew, load in first:
        assert table.index_1[0] < slew < table.index_1[-1]
        assert table.index_2[0] < load < table.index_2[-1]
        assert slew not in table.index_1 and load not in table.index_2


class Stream:
    """Shares of the index ratio, given in turn; the last one repeats."""

    def __init__(self, draws):
        self.draws = list(draws)

    def uniform(self, size):
        return np.array(self.draws.pop(0) if len(self.draws) > 1 else self.draws[0])


def test_point_on_the_grid_is_drawn_again(monkeypatch):
    library = second.read_library(CASES / "second_dfxtp.lib", DFXTP, HEADER)
    # the first slew, the first load and the middle slew lie on the grid
    draws = [(0.0, 0.3), (0.3, 0.0), (0.5, 0.3), (0.25, 0.75), (0.75, 0.25)]
    monkeypatch.setattr(np.random, "default_rng", lambda seed: Stream(draws))
    assert second.points(library.arcs[0], 2) == [
        pytest.approx((0.01 * 100 ** 0.25, 0.001 * 100 ** 0.75)),
        pytest.approx((0.01 * 100 ** 0.75, 0.001 * 100 ** 0.25))]


def test_grid_only_draws_fail(monkeypatch):
    library = second.read_library(CASES / "second_dfxtp.lib", DFXTP, HEADER)
    monkeypatch.setattr(np.random, "default_rng", lambda seed: Stream([(0.0, 0.0)]))
    with pytest.raises(SecondError, match=r"CLK:Q: 0 off-grid points in 1000 draws"):
        second.points(library.arcs[0], 1)


# ==============================================================================
# Filled deck
# ==============================================================================
def numbers(line):
    return [float(word) for word in line.split("= [")[1].split("]")[0].split()]


def test_deck_by_hand(prepared):
    library, every, deck_path = prepared
    text = deck_path.read_text()
    slew, load = every[0].point
    assert text.startswith(f"* second.sp {DFXTP} at sky130_fd_sc_hd__ss_n40C_1v28")
    assert f'.lib "{MODELS}" ss\n' in text
    assert ".temp -40.0\n" in text
    assert re.search(r"^\.param vdd\s+= 1\.28$", text, re.MULTILINE)
    assert re.search(r"^vvpwr\s+VPWR\s+0\s+\{vdd\}$", text, re.MULTILINE)
    assert re.search(r"^xdut\s+CLK D VGND VNB VPB VPWR Q\s+" + DFXTP, text, re.MULTILINE)

    # ramps over 10-90% rising and 20-80% falling, derate 0.5, ns
    rise = slew * 0.5 / 0.8 * 1e-9
    fall = slew * 0.5 / 0.6 * 1e-9
    delay = max(surface("cell_rise", slew, load), surface("cell_fall", slew, load))
    transition = max(surface("rise_transition", slew, load), surface("fall_transition", slew, load))
    phase = max(rise, fall) + second.SETTLE * (delay + transition) * 1e-9
    lines = {line.split()[1]: line for line in text.splitlines() if line.startswith("alter")}
    clock = [0, 0, phase, 0, phase + rise, 1.28, 2 * phase, 1.28, 2 * phase + fall, 0,
             3 * phase, 0, 3 * phase + rise, 1.28, 4 * phase, 1.28, 4 * phase + fall, 0,
             5 * phase, 0, 5 * phase + rise, 1.28, 6 * phase, 1.28]
    data = [0, 0, 2 * phase, 0, 2 * phase + rise, 1.28, 4 * phase, 1.28, 4 * phase + fall, 0,
            6 * phase, 0]
    assert numbers(lines["@vclk[pwl]"]) == pytest.approx(clock, rel=1e-8)
    assert numbers(lines["@vd[pwl]"]) == pytest.approx(data, rel=1e-8)
    assert float(lines["cq"].split()[2]) == pytest.approx(load * 1e-12, rel=1e-8)
    tran = next(line for line in text.splitlines() if line.startswith("tran"))
    assert float(tran.split()[2]) == pytest.approx(6 * phase, rel=1e-8)
    assert float(tran.split()[1]) == second.STEP_STORAGE

    # thresholds: input 45/55%, output 40/60%, slews 10-90% and 80-20%
    measured = {line.split()[2].split("_", 1)[1]: line for line in text.splitlines()
                if line.startswith("meas")}
    pattern = (r"TRIG v\((\w+)\) VAL=(\S+) TD=(\S+) (RISE|FALL)=1 "
               r"TARG v\((\w+)\) VAL=(\S+) TD=(\S+) (RISE|FALL)=1$")
    expected = {
        "cell_rise":       ("clk", 0.576, 3, "RISE", "q", 0.512, "RISE"),
        "rise_transition": ("q",   0.128, 3, "RISE", "q", 1.152, "RISE"),
        "cell_fall":       ("clk", 0.576, 5, "RISE", "q", 0.768, "FALL"),
        "fall_transition": ("q",   1.024, 5, "FALL", "q", 0.256, "FALL"),
    }
    for table, (trig, trig_value, step, trig_edge, targ, targ_value, targ_edge) in expected.items():
        found = re.search(pattern, measured[table]).groups()
        assert (found[0], found[3], found[4], found[7]) == (trig, trig_edge, targ, targ_edge)
        assert float(found[1]) == pytest.approx(trig_value, rel=1e-6)
        assert float(found[5]) == pytest.approx(targ_value, rel=1e-6)
        assert float(found[2]) == float(found[6]) == pytest.approx(step * phase, rel=1e-8)


def test_deck_needs_every_pin_as_a_port(tmp_path):
    stub = tmp_path / "stub.spice"
    stub.write_text(f".subckt {DFXTP} CLK VGND VNB VPB VPWR Q\n.ends\n")
    with pytest.raises(SecondError, match=r"stub\.spice: \.subckt \S+ has no port D"):
        second.prepare(CASES / "second_dfxtp.lib", DFXTP, HEADER, stub, MODELS, tmp_path,
                       1, second.SEED)


# ==============================================================================
# ngspice output
# ==============================================================================
def test_complete_output_parses(prepared):
    _, every, _ = prepared
    values = second.parse(fake_log(every), every, "second.log")
    assert sorted(values) == sorted(item.name for run in every for item in run.measurements)
    assert all(value == pytest.approx(1e-10) for value in values.values())


@pytest.mark.parametrize("kind, words", [("missing", "is missing from the output"),
                                         ("failed", "reports the measurement a0p0s0_cell_fall "
                                                    "failed")])
def test_lost_measurement_names_the_point(prepared, kind, words):
    _, every, _ = prepared
    slew, load = every[0].point
    text = fake_log(every, **{kind: "a0p0s0_cell_fall"})
    with pytest.raises(SecondError) as caught:
        second.parse(text, every, "run/second.log")
    message = str(caught.value)
    assert f"{DFXTP} arc CLK:Q at slew {slew:.6g} ns, load {load:.6g} pF" in message
    assert words in message and "run/second.log" in message


def test_aborted_run_names_the_point(prepared):
    _, every, _ = prepared
    slew, _ = every[0].point
    text = fake_log(every).replace("run a0p0s0\n", "run a0p0s0\ntran simulation(s) aborted\n")
    with pytest.raises(SecondError, match=rf"aborted.*CLK:Q at slew {slew:.6g} ns.*second\.log"):
        second.parse(text, every, "second.log")


def test_stale_waveform_fails(prepared):
    # a tran that never ran leaves the previous waveform, whose edges sit elsewhere
    _, every, _ = prepared
    with pytest.raises(SecondError, match=r"input crossed at"):
        second.parse(fake_log(every, shift=1e-9), every, "second.log")


# ==============================================================================
# Side states
# ==============================================================================
MUX = "sky130_fd_sc_hd__mux2_1"


@pytest.mark.parametrize("larger", [0, 1])
def test_slowest_side_state_sets_the_value(larger):
    arc = arc_of(MUX, "A0", "X", "combinational", "positive_unate")
    library = library_of(MUX, ("A0", "A1", "S"), {"X": "(A0&!S) | (A1&S)"}, [arc])
    sides, step = second.plan(library, arc)
    assert [side.text for side in sides] == ["A1=0, S=0", "A1=1, S=0"]
    every = second.runs(library, arc, sides, [(0.05, 0.005)], 0, step)

    # one side slower on rising edges, the other on falling edges
    values = {}
    for run, side in zip(every, (0, 1)):
        for item in run.measurements:
            slow = (side == larger) == item.table.endswith("rise")
            values[item.name] = 3e-11 if slow else 2e-11
    rows = {row["table"]: row for row in second.compare(library, every, values)}
    texts = [side.text for side in sides]
    assert rows["cell_rise"]["side"] == texts[larger]
    assert rows["cell_fall"]["side"] == texts[1 - larger]
    assert all(row["ngspice_ps"] == pytest.approx(30.0) for row in rows.values())
    assert rows["cell_rise"]["liberty_ps"] == pytest.approx(100.0)


@pytest.mark.parametrize("when, texts", [
    ("!SCE", ["D data, SCD=0, SCE=0", "D data, SCD=1, SCE=0"]),
    ("SCE",  ["SCD data, D=0, SCE=1", "SCD data, D=1, SCE=1"]),
])
def test_scan_flip_flop_sides(when, texts):
    cell = "sky130_fd_sc_hd__sdfxtp_1"
    arc = arc_of(cell, "CLK", "Q", "rising_edge", "non_unate", when)
    state = {"ff": {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)",
                    "variables": ("IQ", "IQ_N")}}
    library = library_of(cell, ("CLK", "D", "SCD", "SCE"), {"Q": "IQ"}, [arc], state)
    sides, _ = second.plan(library, arc)
    assert [side.text for side in sides] == texts
    assert arc.label == f"CLK:Q when {when}"


def test_inverted_output_stores_the_opposite():
    arc = arc_of(DFXTP, "CLK", "Q_N", "rising_edge", "non_unate")
    state = {"ff": {"clocked_on": "CLK", "next_state": "D", "variables": ("IQ", "IQ_N")}}
    library = library_of(DFXTP, ("CLK", "D"), {"Q_N": "IQ_N"}, [arc], state)
    (side,), _ = second.plan(library, arc)
    assert side.initial == {"CLK": 0, "D": 1}
    assert (2, "D", 0) in side.events and (4, "D", 1) in side.events


def test_sense_against_function_fails():
    arc = arc_of(INV, "A", "Y", "combinational", "positive_unate")
    library = library_of(INV, ("A",), {"Y": "!A"}, [arc])
    with pytest.raises(SecondError, match=r"A:Y is positive_unate, but !A is negative_unate"):
        second.plan(library, arc)


def test_zero_tables_leave_no_window():
    arc = second.Arc(cell=INV, pin="Y", related_pin="A", timing_type="combinational",
                     timing_sense="negative_unate", when=None,
                     tables={name: flat(0.0) for name in second.TABLES})
    library = library_of(INV, ("A",), {"Y": "!A"}, [arc])
    sides, step = second.plan(library, arc)
    with pytest.raises(SecondError, match=r"A:Y at slew 0\.05 ns, load 0\.005 pF: the written "
                                          r"tables leave no time between the edges of A"):
        second.runs(library, arc, sides, [(0.05, 0.005)], 0, step)


# ==============================================================================
# Refused libraries
# ==============================================================================
def test_garbled_library_names_the_file(tmp_path):
    with pytest.raises(SecondError, match=r"second_garbled\.lib: line \d+"):
        second.judge(CASES / "second_garbled.lib", DFXTP, HEADER, STUBS, MODELS, tmp_path)


def test_missing_library_names_the_file(tmp_path):
    with pytest.raises(SecondError, match=r"absent\.lib: cannot read the library"):
        second.judge(tmp_path / "absent.lib", DFXTP, HEADER, STUBS, MODELS, tmp_path)


def test_missing_table_names_the_arc(tmp_path):
    text = (CASES / "second_dfxtp.lib").read_text()
    start = text.index("                fall_transition")
    end = text.index("}", start) + 2
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SecondError, match=r"short\.lib: cell \S+ arc CLK:Q: no fall_transition"):
        second.judge(path, DFXTP, HEADER, STUBS, MODELS, tmp_path)


def test_other_corner_is_refused(tmp_path):
    header = kit.Header(file=Path("kit.lib"), library="sky130_fd_sc_hd__tt_025C_1v80",
                        process="tt", vdd=1.8, temperature=25.0, thresholds=None,
                        statements=(), templates={})
    with pytest.raises(SecondError, match=r"second_dfxtp\.lib: nom_voltage is 1\.28 V"):
        second.judge(CASES / "second_dfxtp.lib", DFXTP, header, STUBS, MODELS, tmp_path)


def test_command_line_error_exits_2(capsys, monkeypatch, tmp_path):
    monkeypatch.chdir(ROOT)
    assert second.main(["--library", str(CASES / "second_garbled.lib"), "--cell", "dfxtp_1",
                        "--corner", "low_vdd", "--netlist", str(STUBS),
                        "--folder", str(tmp_path)]) == 2
    assert "second_garbled.lib" in capsys.readouterr().err


# ==============================================================================
# One ngspice run
# ==============================================================================
def judge_plain(library, folder):
    header = corners.corner("nominal", TABLE).header
    return second.judge(library, INV, header, PLAIN, corners.models_path(TABLE), folder,
                        points=2)


def test_plain_inverter_agrees(tmp_path):
    rows = judge_plain(CASES / "second_inv_1.lib", tmp_path)
    assert len(rows) == 8
    assert all(row["pass"] for row in rows), rows


def test_swapped_delays_fail(tmp_path):
    text = (CASES / "second_inv_1.lib").read_text()
    text = (text.replace("cell_rise (", "swapped (").replace("cell_fall (", "cell_rise (")
            .replace("swapped (", "cell_fall ("))
    path = tmp_path / "swapped.lib"
    path.write_text(text)
    rows = judge_plain(path, tmp_path / "run")
    assert {row["table"] for row in rows if not row["pass"]} == {"cell_rise", "cell_fall"}


# ==============================================================================
# The kit's ngspice settings
# ==============================================================================
def test_batch_runs_take_the_kits_spinit_settings(tmp_path):
    # the batch decks skip every .spiceinit, so they must set what the kit's spinit sets
    spinit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    settings = [line.split(None, 1)[1].strip() for line in spinit.read_text().splitlines()
                if line.startswith("set ")]
    assert "ngbehavior=hsa" in settings
    names = [setting.split("=")[0] for setting in settings]
    deck = tmp_path / "settings.sp"
    deck.write_text("* settings.sp the variables a batch run sees\nv1 a 0 1\nr1 a 0 1k\n"
                    ".control\nop\n" + "".join(f"echo seen {name} ${name}\n" for name in names) +
                    ".endc\n.end\n")
    log = second.simulate(deck, tmp_path / "settings.log")
    for setting in settings:
        name, _, value = setting.partition("=")
        assert re.search(rf"^seen {name} {value or '.+'}\s*$", log, re.MULTILINE), setting


# ==============================================================================
# Latch, clock gate and clear: side states
# ==============================================================================
LATCH      = "sky130_fd_sc_hd__dlxtn_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
CLEARED    = "sky130_fd_sc_hd__dfrtn_1"
LATCH_GROUP = {"latch": {"enable": "!GATE_N", "data_in": "D", "variables": ("IQ", "IQ_N")}}
GATE_TABLE  = "L L : - : L,L H : - : H,H - : - : N"
CLEAR_GROUP = {"ff": {"clear": "!RESET_B", "clocked_on": "!CLK_N", "next_state": "D",
                      "variables": ("IQ", "IQ_N")}}


def latch_library(arc, enable="!GATE_N", function="IQ"):
    state = {"latch": {**LATCH_GROUP["latch"], "enable": enable}}
    return library_of(LATCH, ("D", "GATE_N"), {"Q": function}, [arc], state)


def gate_library(arc, table=GATE_TABLE):
    state = {"statetable": {"table": table, "variables": ("CLK GATE", "M0")}}
    return library_of(CLOCK_GATE, ("CLK", "GATE"), {"GCLK": "(CLK*M0)"}, [arc], state)


def clear_library(arc, clear="!RESET_B"):
    state = {"ff": {**CLEAR_GROUP["ff"], "clear": clear}}
    return library_of(CLEARED, ("CLK_N", "D", "RESET_B"), {"Q": "IQ"}, [arc], state)


def clear_arc(tables=("cell_fall", "fall_transition")):
    return second.Arc(cell=CLEARED, pin="Q", related_pin="RESET_B", timing_type="clear",
                      timing_sense="positive_unate", when=None,
                      tables={name: flat(0.1) for name in tables})


def walk_latch(side, phases):
    """Q of a latch open while GATE_N is low, before and after each phase's events."""
    levels = dict(side.initial)
    held = levels["D"] if levels["GATE_N"] == 0 else None
    found = []
    for step in range(1, phases):
        before = held
        for at, pin, level in side.events:
            if at == step:
                levels[pin] = level
        if levels["GATE_N"] == 0:
            held = levels["D"]
        found.append((step, before, held))
    return found


def test_latch_data_arc_runs_with_the_latch_open():
    arc = arc_of(LATCH, "D", "Q", "combinational", "positive_unate")
    library = latch_library(arc)
    assert second.kind(library, arc) == "latch"
    (side,), step = second.plan(library, arc)
    assert side.text == "GATE_N=0"
    assert side.initial == {"GATE_N": 0, "D": 0}
    assert side.events == ((1, "D", 1), (2, "D", 0))
    assert side.measured == ((1, "rise"), (2, "fall"))
    assert step == second.STEP_STORAGE


def test_latch_enable_edge_meets_the_opposite_data():
    arc = arc_of(LATCH, "GATE_N", "Q", "falling_edge", "non_unate")
    (side,), _ = second.plan(latch_library(arc), arc)
    assert side.text == "D data"
    assert side.measured == ((3, "rise"), (6, "fall"))
    walked = {step: (before, after) for step, before, after in walk_latch(side, side.phases)}
    # Q moves only at the measured opening edges, each time to the level opposite the held one
    assert walked[3] == (0, 1) and walked[6] == (1, 0)
    assert all(before == after for step, (before, after) in walked.items() if step not in (3, 6))
    # the data moved while the latch was closed, a whole phase before it opened
    assert [(at, level) for at, pin, level in side.events if pin == "D"] == [(2, 1), (5, 0)]


def test_latch_enable_edge_that_closes_it_fails():
    arc = arc_of(LATCH, "GATE_N", "Q", "falling_edge", "non_unate")
    with pytest.raises(SecondError, match=r"GATE_N:Q: the falling_edge of GATE_N leaves the "
                                          r"latch closed \(enable GATE_N\)"):
        second.plan(latch_library(arc, enable="GATE_N"), arc)


def test_latch_sense_against_the_stored_output_fails():
    arc = arc_of(LATCH, "D", "Q", "combinational", "positive_unate")
    with pytest.raises(SecondError, match=r"D:Q is positive_unate, but the open latch makes it "
                                          r"negative_unate with GATE_N=0"):
        second.plan(latch_library(arc, function="IQ_N"), arc)


def test_clock_gate_sets_gate_while_the_clock_is_low():
    arc = arc_of(CLOCK_GATE, "CLK", "GCLK", "combinational", "positive_unate")
    library = gate_library(arc)
    assert second.kind(library, arc) == "clock_gate"
    (side,), step = second.plan(library, arc)
    assert side.text == "GATE=1"
    assert side.initial == {"GATE": 1, "CLK": 0}
    assert side.events == ((1, "CLK", 1), (2, "CLK", 0))
    assert side.measured == ((1, "rise"), (2, "fall"))
    assert step == second.STEP_LOGIC


def test_clock_gate_follows_the_written_table():
    # a table that enables on GATE low gives that side level; the ngspice test catches it
    arc = arc_of(CLOCK_GATE, "CLK", "GCLK", "combinational", "positive_unate")
    (side,), _ = second.plan(gate_library(arc, "L L : - : H,L H : - : L,H - : - : N"), arc)
    assert side.text == "GATE=0"


def test_clock_gate_sense_against_the_table_fails():
    arc = arc_of(CLOCK_GATE, "CLK", "GCLK", "combinational", "negative_unate")
    with pytest.raises(SecondError, match=r"CLK:GCLK is negative_unate, but the statetable "
                                          r"makes it positive_unate with GATE=1"):
        second.plan(gate_library(arc), arc)


@pytest.mark.parametrize("inputs, current, expected", [
    ({"CLK": 0, "GATE": 1}, (None,), (1,)),      # transparent: set from nothing
    ({"CLK": 0, "GATE": 0}, (1,), (0,)),
    ({"CLK": 1, "GATE": 0}, (1,), (1,)),         # held
    ({"CLK": 1, "GATE": 1}, (0,), (0,)),
    ({"CLK": 1, "GATE": 1}, (None,), None),      # held, but nothing to hold
])
def test_table_state(inputs, current, expected):
    arc = arc_of(CLOCK_GATE, "CLK", "GCLK", "combinational", "positive_unate")
    table = second._statetable(gate_library(arc), arc)
    assert second.table_state(table, inputs, current) == expected


@pytest.mark.parametrize("table, words", [
    ("L L : - : L,L H : H", r"row 'L H : H' does not fit the nodes CLK GATE and M0"),
    ("L L : - : L,L H : - : X", r"row 'L H : - : X': next state X is not built yet"),
    ("L R : - : L", r"row 'L R : - : L': level R is not built yet"),
])
def test_garbled_statetable_fails(table, words):
    arc = arc_of(CLOCK_GATE, "CLK", "GCLK", "combinational", "positive_unate")
    with pytest.raises(SecondError, match=words):
        second.plan(gate_library(arc, table), arc)


def test_clear_stores_a_one_then_clears_at_every_side_level():
    arc = clear_arc()
    library = clear_library(arc)
    assert second.kind(library, arc) == "clear"
    sides, step = second.plan(library, arc)
    assert step == second.STEP_STORAGE
    assert [side.text for side in sides] == ["CLK_N=0, D=0", "CLK_N=0, D=1",
                                             "CLK_N=1, D=0", "CLK_N=1, D=1"]
    for side in sides:
        # D high and the clock's falling edge store a 1, then the clear pulls Q low
        assert side.initial == {"D": 1, "RESET_B": 1, "CLK_N": 1}
        assert side.events[0] == (1, "CLK_N", 0)
        assert side.events[-1] == (4, "RESET_B", 0)
        assert side.measured == ((4, "fall"),)
    assert sides[2].events == ((1, "CLK_N", 0), (2, "CLK_N", 1), (3, "D", 0), (4, "RESET_B", 0))
    assert sides[1].events == ((1, "CLK_N", 0), (4, "RESET_B", 0))


@pytest.mark.parametrize("larger", [0, 3])
def test_clear_takes_the_larger_side_value(larger):
    arc = clear_arc()
    library = clear_library(arc)
    sides, step = second.plan(library, arc)
    every = second.runs(library, arc, sides, [(0.05, 0.005)], 0, step)
    # one side slowest in delay, another in transition
    slow = {"cell_fall": larger, "fall_transition": 3 - larger}
    values = {item.name: 3e-11 if position == slow[item.table] else 2e-11
              for position, run in enumerate(every) for item in run.measurements}
    rows = {row["table"]: row for row in second.compare(library, every, values)}
    assert rows["cell_fall"]["side"] == sides[larger].text
    assert rows["fall_transition"]["side"] == sides[3 - larger].text
    assert all(row["ngspice_ps"] == pytest.approx(30.0) for row in rows.values())


def test_clear_written_as_a_rising_edge_fails():
    arc = clear_arc(("cell_rise", "rise_transition"))
    with pytest.raises(SecondError, match=r"RESET_B:Q: no cell_fall, fall_transition table"):
        second.plan(clear_library(arc), arc)
    arc = clear_arc(("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    with pytest.raises(SecondError, match=r"RESET_B:Q: the cell_rise, rise_transition table is "
                                          r"of an edge of Q that the arc does not make \(it "
                                          r"makes fall\)"):
        second.plan(clear_library(arc), arc)


def test_clear_of_a_flip_flop_with_two_clocks_is_not_built():
    arc = clear_arc()
    library = clear_library(arc)
    state = {"ff": {**CLEAR_GROUP["ff"], "clocked_on": "!CLK_N & D"}}
    library = library_of(CLEARED, ("CLK_N", "D", "RESET_B"), {"Q": "IQ"}, [arc], state)
    with pytest.raises(SecondError, match=r"RESET_B:Q \(clear\): a clear of a flip-flop clocked "
                                          r"on !CLK_N & D is not built yet"):
        second.plan(library, arc)


def test_preset_is_not_built_yet():
    arc = second.Arc(cell=CLEARED, pin="Q", related_pin="RESET_B", timing_type="preset",
                     timing_sense="negative_unate", when=None,
                     tables={name: flat(0.1) for name in ("cell_rise", "rise_transition")})
    with pytest.raises(SecondError, match=r"RESET_B:Q \(preset\): timing_type preset is not "
                                          r"built yet"):
        second.plan(clear_library(arc), arc)


# ==============================================================================
# Latch, clock gate and clear: their tables at one point in ngspice
# ==============================================================================
# The case libraries hold the project's own bench tables of the plain cells at
# nominal (second_generate.py); each kind is judged at one point.
CASE_CELLS = {"latch": "dlxtn_1", "clock_gate": "dlclkp_4", "clear": "dfrtn_1"}


def judge_case(short, folder, path=None):
    header = corners.corner("nominal", TABLE).header
    return second.judge(path or CASES / f"second_{short}.lib", f"sky130_fd_sc_hd__{short}",
                        header, PLAIN, corners.models_path(TABLE), folder, points=1)


def rewritten(tmp_path, short, *pairs):
    text = (CASES / f"second_{short}.lib").read_text()
    for old, new in pairs:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{short}_rewritten.lib"
    path.write_text(text)
    return path


@pytest.fixture(scope="module")
def agreed(tmp_path_factory):
    """One ngspice run of each kind on its case library, rows and folder."""
    found = {}
    for kind, short in CASE_CELLS.items():
        folder = tmp_path_factory.mktemp(kind)
        found[kind] = (judge_case(short, folder), folder)
    return found


@pytest.mark.parametrize("kind", list(CASE_CELLS))
def test_case_library_agrees(agreed, kind):
    rows, _ = agreed[kind]
    assert rows and all(row["pass"] for row in rows), rows
    assert {row["timing_type"] for row in rows} == {
        "latch": {"combinational", "falling_edge"}, "clock_gate": {"combinational"},
        "clear": {"clear"}}[kind]


SWAPPED = (("cell_rise (", "swapped ("), ("cell_fall (", "cell_rise ("), ("swapped (", "cell_fall ("),
           ("rise_transition (", "swapped ("), ("fall_transition (", "rise_transition ("),
           ("swapped (", "fall_transition ("))


@pytest.mark.parametrize("kind", ["latch", "clock_gate"])
def test_swapped_edges_are_caught(agreed, tmp_path, kind):
    # the swap leaves every phase as long, so the deck is the one already run
    short = CASE_CELLS[kind]
    _, folder = agreed[kind]
    library, decks = second.prepare(rewritten(tmp_path, short, *SWAPPED),
                                    f"sky130_fd_sc_hd__{short}", corners.corner("nominal",
                                                                                TABLE).header,
                                    PLAIN, corners.models_path(TABLE), tmp_path, 1, second.SEED)
    (_, deck_path, every), = decks
    ran = folder / deck_path.name
    assert deck_path.read_text() == ran.read_text()
    log = ran.with_suffix(".log")
    rows = second.compare(library, every, second.parse(log.read_text(), every, log))
    failed = {(row["arc"], row["table"]) for row in rows if not row["pass"]}
    arcs = {row["arc"] for row in rows}
    assert {table for _, table in failed} >= {"cell_rise", "cell_fall"}
    assert {arc for arc, _ in failed} == arcs


def test_swapped_clear_edge_is_caught(tmp_path):
    path = rewritten(tmp_path, "dfrtn_1", ("cell_fall (", "cell_rise ("),
                     ("fall_transition (", "rise_transition ("))
    with pytest.raises(SecondError, match=r"RESET_B:Q: no cell_fall, fall_transition table"):
        judge_case("dfrtn_1", tmp_path, path)


@pytest.mark.parametrize("kind, pairs, words", [
    ("latch", (('enable : "!GATE_N"', 'enable : "GATE_N"'),
               ('timing_type : "falling_edge"', 'timing_type : "rising_edge"')),
     r"arc (GATE_N|D):Q .*measurement \w+ failed"),
    ("clock_gate", (("L L : - : L,L H : - : H", "L L : - : H,L H : - : L"),),
     r"arc CLK:GCLK .*side GATE=0 .*measurement \w+ failed"),
    ("clear", (('clear : "!RESET_B"', 'clear : "RESET_B"'),),
     r"arc RESET_B:Q .*measurement \w+ failed"),
])
def test_wrong_side_level_is_caught(tmp_path, kind, pairs, words):
    short = CASE_CELLS[kind]
    path = rewritten(tmp_path, short, *pairs)
    with pytest.raises(SecondError, match=words):
        rows = judge_case(short, tmp_path / "run", path)
        assert all(row["pass"] for row in rows), rows


def test_clear_at_one_clock_level_is_caught(tmp_path):
    # the case library takes the clear with CLK_N low only; the slowest level is high
    rows = judge_case("dfrtn_1", tmp_path, CASES / "second_dfrtn_1_clk_n_low.lib")
    failed = [row for row in rows if not row["pass"]]
    assert [row["table"] for row in failed] == ["fall_transition"]
    assert failed[0]["side"].startswith("CLK_N=1")
    assert failed[0]["error_ps"] < -failed[0]["bound_ps"]


@pytest.mark.parametrize("kind", list(CASE_CELLS))
def test_missing_case_table_fails(tmp_path, kind):
    short = CASE_CELLS[kind]
    text = (CASES / f"second_{short}.lib").read_text()
    start = text.index("                cell_fall (")
    end = text.index("}", start) + 2
    path = tmp_path / "short.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SecondError, match=r"short\.lib: cell \S+ arc \S+: no cell_fall table"):
        judge_case(short, tmp_path, path)


@pytest.mark.parametrize("kind", list(CASE_CELLS))
def test_garbled_case_table_fails(tmp_path, kind):
    short = CASE_CELLS[kind]
    text = (CASES / f"second_{short}.lib").read_text()
    start = text.index("values(", text.index("cell_fall ("))
    path = tmp_path / "garbled.lib"
    path.write_text(text[:start] + "values(\"0.1, x.2\", " + text[start + 7:])
    with pytest.raises(SecondError, match=r"garbled\.lib"):
        judge_case(short, tmp_path, path)

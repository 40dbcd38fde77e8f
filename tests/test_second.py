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
    return second.prepare(CASES / "second_dfxtp.lib", DFXTP, HEADER, STUBS, MODELS, tmp_path,
                          1, second.SEED)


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


def test_latch_is_not_built_yet(tmp_path):
    with pytest.raises(SecondError, match=r"second_latch\.lib: cell sky130_fd_sc_hd__dlxtn_1 "
                                          r"arc GATE_N:Q \(falling_edge\): an edge arc of a cell "
                                          r"with latch groups is not built yet"):
        second.judge(CASES / "second_latch.lib", "sky130_fd_sc_hd__dlxtn_1", HEADER, STUBS,
                     MODELS, tmp_path)


def test_clear_arc_is_not_built_yet():
    cell = "sky130_fd_sc_hd__dfrtn_1"
    arc = arc_of(cell, "RESET_B", "Q", "clear", "positive_unate")
    state = {"ff": {"clocked_on": "!CLK_N", "next_state": "D", "clear": "!RESET_B",
                    "variables": ("IQ", "IQ_N")}}
    library = library_of(cell, ("CLK_N", "D", "RESET_B"), {"Q": "IQ"}, [arc], state)
    with pytest.raises(SecondError, match=r"dfrtn_1\.lib: cell \S+ arc RESET_B:Q \(clear\): "
                                          r"timing_type clear is not built yet"):
        second.plan(library, arc)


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

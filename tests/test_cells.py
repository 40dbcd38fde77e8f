# ------------------------------------------------------------------------------
# test_cells.py    cell table, rest levels, arcs and side states
# ------------------------------------------------------------------------------
import itertools

import pytest

from cornereffort.cells import CELLS, EDGE_TYPES, CellError, evaluate

EVERY_CELL = sorted(CELLS)
EVERY_ARC  = [(short, position) for short in EVERY_CELL
              for position in range(len(CELLS[short].arcs))]
EDGE_ARCS  = [(short, position) for short, position in EVERY_ARC
              if CELLS[short].arcs[position].timing_type in EDGE_TYPES]


def arc_of(short, position):
    return CELLS[short], CELLS[short].arcs[position]


# ==============================================================================
# Pins at rest
# ==============================================================================
@pytest.mark.parametrize("short", EVERY_CELL)
def test_rest_covers_exactly_the_inputs(short):
    cell = CELLS[short]
    pins = [pin for pin, _ in cell.rest]
    assert sorted(pins) == sorted(cell.inputs)
    assert len(set(pins)) == len(pins)
    assert all(level in (0, 1) for _, level in cell.rest)
    assert cell.levels == dict(cell.rest)


def test_rest_levels_of_active_low_pins():
    assert CELLS["dfrtn_1"].levels == {"CLK_N": 1, "D": 0, "RESET_B": 1}
    assert CELLS["dlxtn_1"].levels == {"D": 0, "GATE_N": 1}


# ==============================================================================
# Arcs
# ==============================================================================
@pytest.mark.parametrize("short, position", EVERY_ARC)
def test_held_and_free_are_side_inputs(short, position):
    cell, arc = arc_of(short, position)
    held = [pin for pin, _ in arc.held]
    for pin in held + list(arc.free):
        assert pin in cell.inputs
        assert pin != arc.related_pin
    assert not set(held) & set(arc.free)
    assert arc.related_pin in cell.inputs and arc.pin in cell.outputs


@pytest.mark.parametrize("short, position", EDGE_ARCS)
def test_edge_arc_clock_and_data(short, position):
    cell, arc = arc_of(short, position)
    assert arc.related_pin == cell.clock
    assert arc.data in cell.inputs
    assert arc.data != cell.clock


def test_edge_arcs_found():
    # one edge arc per sequential cell, two groups on the scan flop
    assert sorted({short for short, _ in EDGE_ARCS}) == \
        ["dfrtn_1", "dfxtp_1", "dfxtp_4", "dlxtn_1", "sdfxtp_2"]
    assert [position for short, position in EDGE_ARCS if short == "sdfxtp_2"] == [0, 1]


def test_clear_drives_only_the_fall():
    clear = CELLS["dfrtn_1"].arcs[1]
    assert (clear.name, clear.timing_type) == ("RESET_B:Q", "clear")
    assert clear.edges == ("fall",)
    assert CELLS["dfrtn_1"].arcs[0].edges == ("rise", "fall")
    assert CELLS["dlxtn_1"].arcs[1].edges == ("rise", "fall")


def test_scan_group_labels():
    labels = [arc.label for arc in CELLS["sdfxtp_2"].arcs]
    assert labels == ["CLK:Q when !SCE", "CLK:Q when SCE"]
    assert [arc.data for arc in CELLS["sdfxtp_2"].arcs] == ["D", "SCD"]
    assert CELLS["dfxtp_1"].arcs[0].label == "CLK:Q"


# ==============================================================================
# Side states
# ==============================================================================
def test_clear_side_states():
    clear = CELLS["dfrtn_1"].arcs[1]
    assert clear.side_states == ({"CLK_N": 0, "D": 0}, {"CLK_N": 0, "D": 1},
                                 {"CLK_N": 1, "D": 0}, {"CLK_N": 1, "D": 1})


def test_scan_side_states():
    without, with_scan = CELLS["sdfxtp_2"].arcs
    assert without.side_states == ({"SCE": 0, "SCD": 0}, {"SCE": 0, "SCD": 1})
    assert with_scan.side_states == ({"SCE": 1, "D": 0}, {"SCE": 1, "D": 1})


def test_fixed_arc_has_one_empty_state():
    assert CELLS["dfxtp_1"].arcs[0].side_states == ({},)


def test_held_levels_in_every_state():
    assert CELLS["dlxtn_1"].arcs[1].side_states == ({"GATE_N": 0},)
    assert CELLS["dlclkp_4"].arcs[0].side_states == ({"GATE": 1},)
    assert CELLS["dfrtn_1"].arcs[0].side_states == ({"RESET_B": 1},)


# ==============================================================================
# Boolean functions
# ==============================================================================
SCAN_NEXT = CELLS["sdfxtp_2"].state["next_state"]
SCAN_LEVELS = [dict(zip(("D", "SCD", "SCE"), levels))
               for levels in itertools.product((0, 1), repeat=3)]


@pytest.mark.parametrize("expression", [SCAN_NEXT, "(D*!SCE) + (SCD*SCE)", "D&!SCE|SCD&SCE"])
def test_scan_next_state(expression):
    assert SCAN_NEXT == "(D&!SCE) | (SCD&SCE)"
    for levels in SCAN_LEVELS:
        expected = levels["SCD"] if levels["SCE"] else levels["D"]
        assert evaluate(expression, levels) == expected, levels


def test_missing_level_fails():
    with pytest.raises(CellError, match="no level for SCD"):
        evaluate(SCAN_NEXT, {"D": 1, "SCE": 0})


@pytest.mark.parametrize("expression", ["D & ? SCE", "D & | SCE", "(D & SCE"])
def test_garbled_function_fails(expression):
    with pytest.raises(CellError, match="function"):
        evaluate(expression, {"D": 1, "SCE": 0})


@pytest.mark.parametrize("d, sce", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_operands_side_by_side_are_anded(d, sce):
    assert evaluate("D SCE", {"D": d, "SCE": sce}) == (d & sce)
    assert evaluate("!D (SCE)", {"D": d, "SCE": sce}) == ((1 - d) & sce)

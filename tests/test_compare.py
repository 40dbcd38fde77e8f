# ------------------------------------------------------------------------------
# test_compare.py    constraint tables of two sweeps, entry by entry
# ------------------------------------------------------------------------------
import copy

import pytest

import project
from cornereffort import compare, store

CELL = "sky130_fd_sc_hd__dfxtp_1"
SLEWS = [0.01, 0.5, 1.5]
# dfxtp_1 setup fall at nominal (ns), every entry different
SETUP = [[0.1139, 0.3356, 0.6666], [0.0084, 0.2256, 0.5524], [-0.0619, 0.1538, 0.4763]]
PULSE = [0.1617, 0.3144, 0.4516]


def checks(setup=SETUP, pulse=PULSE):
    return [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None,
             "rise_constraint": {"index_1": SLEWS, "index_2": SLEWS,
                                 "values": copy.deepcopy(setup)},
             "fall_constraint": {"index_1": SLEWS, "index_2": SLEWS,
                                 "values": copy.deepcopy(setup)}},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "when": None, "rise_constraint": {"index_1": SLEWS, "index_2": [],
                                               "values": list(pulse)}}]


def folders(tmp_path, old, new):
    roots = []
    for name, content in (("old", old), ("new", new)):
        root = tmp_path / name
        root.mkdir()
        project.sealed(root, "dfxtp_1", content={"checks": content})
        roots.append(str(store.data_dir(root, "extracted", "nominal")))
    return roots


def moved(setup_change=None, pulse_change=None):
    setup = copy.deepcopy(SETUP)
    pulse = list(PULSE)
    if setup_change:
        i, j, change = setup_change
        setup[i][j] += change
    if pulse_change:
        i, change = pulse_change
        pulse[i] += change
    return checks(setup, pulse)


# ==============================================================================
# Entries
# ==============================================================================
def test_equal_sweeps_pass(tmp_path, capsys):
    assert compare.main([*folders(tmp_path, checks(), checks()), "--cells", CELL]) == 0
    out = capsys.readouterr().out
    assert "21 entries, largest move 0.00 ps" in out
    assert "0 by 0.5 ps or more" in out


@pytest.mark.parametrize("change, code", [(0.49e-3, 0), (0.51e-3, 1), (-0.51e-3, 1)])
def test_move_just_inside_and_past_the_resolution(tmp_path, capsys, change, code):
    # in the last row and column of a two-index table
    new = moved(setup_change=(2, 2, change))
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == code
    out = capsys.readouterr().out
    assert f"largest move {abs(change) * 1e3:.2f} ps" in out
    assert "at slews (1.5, 1.5) ns" in out
    assert ("moved " in out) is bool(code)


@pytest.mark.parametrize("order", ["first", "second"])
def test_largest_move_named_in_both_orders(tmp_path, capsys, order):
    # a 0.3 ps move in the setup table and a 0.4 ps move in the pulse width
    old, new = checks(), moved(setup_change=(0, 1, 0.3e-3), pulse_change=(2, -0.4e-3))
    if order == "second":
        old, new = new, old
    assert compare.main([*folders(tmp_path, old, new), "--cells", CELL]) == 0
    out = capsys.readouterr().out
    assert "largest move 0.40 ps (sky130_fd_sc_hd__dfxtp_1 CLK min_pulse_width CLK rise " \
           "at slews (1.5,) ns" in out


# ==============================================================================
# Missing or garbled input
# ==============================================================================
def test_table_in_one_sweep_only_fails(tmp_path, capsys):
    new = checks()
    del new[0]["fall_constraint"]
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == 1
    assert "tables in one sweep only: D setup_rising CLK fall" in capsys.readouterr().err


def test_other_indexes_fail(tmp_path, capsys):
    new = checks()
    new[0]["rise_constraint"]["index_1"] = [0.01, 0.6, 1.5]
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == 1
    assert "D setup_rising CLK rise has other indexes" in capsys.readouterr().err


def test_short_table_fails(tmp_path, capsys):
    new = checks()
    new[0]["rise_constraint"]["values"] = SETUP[:2]
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == 1
    assert "does not fill its indexes" in capsys.readouterr().err


def test_check_without_a_pin_fails(tmp_path, capsys):
    new = checks()
    del new[1]["pin"]
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == 1
    assert "a constraint table lacks 'pin'" in capsys.readouterr().err


def test_missing_data_file_fails(tmp_path, capsys):
    old, new = folders(tmp_path, checks(), checks())
    assert compare.main([old, new, "--cells", f"{CELL},sky130_fd_sc_hd__dfxtp_4"]) == 1
    assert "sky130_fd_sc_hd__dfxtp_4.json" in capsys.readouterr().err


def test_no_constraint_tables_fail(tmp_path, capsys):
    assert compare.main([*folders(tmp_path, [], []), "--cells", CELL]) == 1
    assert "no constraint table" in capsys.readouterr().err


def test_edited_data_file_fails(tmp_path, capsys):
    old, new = folders(tmp_path, checks(), checks())
    path = f"{new}/{CELL}.json"
    text = open(path).read().replace("0.6666", "0.6667")
    open(path, "w").write(text)
    assert compare.main([old, new, "--cells", CELL]) == 1
    assert "checksum" in capsys.readouterr().err

# ------------------------------------------------------------------------------
# test_compare.py    constraint tables of two sweeps, entry by entry
# ------------------------------------------------------------------------------
import copy
import re

import pytest

import project
from cornereffort import compare, kit, store

CELL = "sky130_fd_sc_hd__dfxtp_1"
SLEWS = [0.01, 0.5, 1.5]
CASES = project.ROOT / "tests" / "cases"
LIBRARY = CASES / "compare_dfxtp_1.lib"
SAMPLE = project.ROOT / "lib" / "samples" / "cornereffort_nominal.lib"

# dfxtp_1 setup and pulse width at nominal (ns), every entry different and as in LIBRARY
SETUP_RISE = [[0.0718, 0.1824, 0.254], [-0.0001, 0.0999, 0.1553], [-0.0077, 0.0869, 0.136]]
SETUP      = [[0.1139, 0.3356, 0.6666], [0.0084, 0.2256, 0.5524], [-0.0619, 0.1538, 0.4763]]
PULSE      = [0.1617, 0.3144, 0.4516]

# Histories of the new sweep differ from table to table and are not symmetric, and the
# old sweep has the other history everywhere, so a history shown at the wrong entry,
# from the wrong table or from the old sweep shows the wrong word.
HISTORY = {"rise":  [["dc", "clocked", "clocked"], ["dc", "dc", "clocked"],
                     ["clocked", "dc", "dc"]],
           "fall":  [["clocked", "dc", "clocked"], ["clocked", "clocked", "dc"],
                     ["dc", "clocked", "dc"]],
           "pulse": ["clocked", "dc", "clocked"]}
ENTRY = re.compile(r"entry (\S+) (.+?) +at slews (\(.*?\)) +ns: +(\S+) -> +(\S+) ps, "
                   r"change +(\S+) ps(?:, history (\w+))?")


def other(history):
    if isinstance(history, list):
        return [other(item) for item in history]
    if isinstance(history, dict):
        return {key: other(item) for key, item in history.items()}
    return {"dc": "clocked", "clocked": "dc"}[history]


def checks(rise=SETUP_RISE, fall=SETUP, pulse=PULSE, history=HISTORY):
    history = copy.deepcopy(history)
    return [{"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising", "when": None,
             "rise_constraint": {"index_1": SLEWS, "index_2": SLEWS,
                                 "values": copy.deepcopy(rise), "history": history["rise"]},
             "fall_constraint": {"index_1": SLEWS, "index_2": SLEWS,
                                 "values": copy.deepcopy(fall), "history": history["fall"]}},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "when": None, "rise_constraint": {"index_1": SLEWS, "index_2": [],
                                               "values": list(pulse),
                                               "history": history["pulse"]}}]


def folder(tmp_path, name, content, cells=("dfxtp_1",)):
    root = tmp_path / name
    root.mkdir()
    for cell in cells:
        project.sealed(root, cell, content={"checks": content})
    return str(store.data_dir(root, "extracted", "nominal"))


def folders(tmp_path, old, new):
    return [folder(tmp_path, "old", old), folder(tmp_path, "new", new)]


def moved(rise_change=None, fall_change=None, pulse_change=None, history=HISTORY):
    tables = {"rise": copy.deepcopy(SETUP_RISE), "fall": copy.deepcopy(SETUP)}
    pulse = list(PULSE)
    for edge, change in (("rise", rise_change), ("fall", fall_change)):
        if change:
            i, j, step = change
            tables[edge][i][j] += step
    if pulse_change:
        i, step = pulse_change
        pulse[i] += step
    return checks(tables["rise"], tables["fall"], pulse, history)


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
    new = moved(fall_change=(2, 2, change))
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == code
    out = capsys.readouterr().out
    assert f"largest move {abs(change) * 1e3:.2f} ps" in out
    assert "at slews (1.5, 1.5) ns" in out
    assert ("moved " in out) is bool(code)


@pytest.mark.parametrize("order", ["first", "second"])
def test_largest_move_named_in_both_orders(tmp_path, capsys, order):
    # a 0.3 ps move in the setup table and a 0.4 ps move in the pulse width
    old, new = checks(), moved(rise_change=(0, 1, 0.3e-3), pulse_change=(2, -0.4e-3))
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


def test_short_history_fails(tmp_path, capsys):
    new = checks()
    new[0]["fall_constraint"]["history"] = HISTORY["fall"][:2]
    assert compare.main([*folders(tmp_path, checks(), new), "--cells", CELL]) == 1
    assert "history of D setup_rising CLK fall does not fill its indexes" in \
        capsys.readouterr().err


# ==============================================================================
# Histories and every entry
# ==============================================================================
def expected_entries(rise, fall, pulse, new_rise, new_fall, new_pulse, history):
    """(table, slews, old ps, new ps, change ps, history) of every entry, in table order."""
    rows = []
    for table, old, new, past in (("D setup_rising CLK rise", rise, new_rise, history["rise"]),
                                  ("D setup_rising CLK fall", fall, new_fall, history["fall"])):
        for i, a in enumerate(SLEWS):
            for j, b in enumerate(SLEWS):
                rows.append((table, f"({a}, {b})", old[i][j], new[i][j], past[i][j]))
    for i, a in enumerate(SLEWS):
        rows.append(("CLK min_pulse_width CLK rise", f"({a},)", pulse[i], new_pulse[i],
                     history["pulse"][i]))
    return [(table, point, f"{old * 1e3:.2f}", f"{new * 1e3:.2f}",
             f"{round((new - old) * 1e3, 2) + 0.0:+.2f}", past)
            for table, point, old, new, past in rows]


def printed_entries(out):
    lines = [line for line in out.splitlines() if line.startswith("entry ")]
    rows = []
    for line in lines:
        match = ENTRY.fullmatch(line)
        assert match, line
        assert match.group(1) == CELL
        rows.append(match.groups()[1:])

    # columns line up
    assert len({line.index(" at slews") for line in lines}) == 1
    assert len({line.index(" ns:") for line in lines}) == 1
    assert len({line.index(" ps,") for line in lines}) == 1
    return rows


def test_moved_rows_show_the_new_history(tmp_path, capsys):
    # a rise entry off the diagonal and a pulse width entry, whose histories differ
    new = moved(rise_change=(0, 1, 0.7e-3), pulse_change=(1, -0.6e-3))
    old = checks(history=other(HISTORY))
    assert compare.main([*folders(tmp_path, old, new), "--cells", CELL]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == [
        f"moved {CELL} D setup_rising CLK rise at slews (0.01, 0.5) ns: "
        f"182.40 -> 183.10 ps, history clocked",
        f"moved {CELL} CLK min_pulse_width CLK rise at slews (0.5,) ns: "
        f"314.40 -> 313.80 ps, history dc"]
    assert lines[2].startswith("compare: 21 entries, largest move 0.70 ps")
    assert lines[2].endswith("2 by 0.5 ps or more")
    assert len(lines) == 3


def test_entries_print_every_entry_of_both_tables(tmp_path, capsys):
    new = moved(fall_change=(2, 0, 0.8e-3), pulse_change=(0, 0.2e-3))
    old = checks(history=other(HISTORY))
    assert compare.main([*folders(tmp_path, old, new), "--cells", CELL, "--entries"]) == 1
    out = capsys.readouterr().out
    fall = copy.deepcopy(SETUP)
    fall[2][0] += 0.8e-3
    pulse = list(PULSE)
    pulse[0] += 0.2e-3
    expected = expected_entries(SETUP_RISE, SETUP, PULSE, SETUP_RISE, fall, pulse, HISTORY)
    assert printed_entries(out) == expected
    assert ("D setup_rising CLK fall", "(1.5, 0.01)", "-61.90", "-61.10", "+0.80", "dc") in \
        expected

    # the moved row and the summary as without --entries
    assert f"moved {CELL} D setup_rising CLK fall at slews (1.5, 0.01) ns: -61.90 -> " \
           f"-61.10 ps, history dc" in out
    assert out.splitlines()[-1].startswith("compare: 21 entries, largest move 0.80 ps")
    assert out.count("\n") == 21 + 1 + 1


def test_entries_of_equal_sweeps(tmp_path, capsys):
    old = checks(history=other(HISTORY))
    assert compare.main([*folders(tmp_path, old, checks()), "--cells", CELL, "--entries"]) == 0
    rows = printed_entries(capsys.readouterr().out)
    assert rows == expected_entries(SETUP_RISE, SETUP, PULSE, SETUP_RISE, SETUP, PULSE, HISTORY)
    assert {row[4] for row in rows} == {"+0.00"}


# ==============================================================================
# Liberty files
# ==============================================================================
def test_case_library_holds_the_tables():
    groups = {(table.pin, table.timing_type, table.name): table.table
              for table in kit.timing_tables(LIBRARY, CELL, compare.CONSTRAINTS)}
    assert len(groups) == 3
    assert groups["D", "setup_rising", "rise_constraint"].values.tolist() == SETUP_RISE
    assert groups["D", "setup_rising", "fall_constraint"].values.tolist() == SETUP
    assert groups["CLK", "min_pulse_width", "rise_constraint"].values.tolist() == PULSE
    values = [*sum(SETUP_RISE, []), *sum(SETUP, []), *PULSE]
    assert len(set(values)) == len(values)


@pytest.mark.parametrize("side", ["old", "new"])
def test_library_against_a_data_folder(tmp_path, capsys, side):
    data = folder(tmp_path, "data", checks())
    sweeps = [str(LIBRARY), data] if side == "old" else [data, str(LIBRARY)]
    assert compare.main([*sweeps, "--cells", CELL]) == 0
    out = capsys.readouterr().out
    assert "21 entries, largest move 0.00 ps" in out
    assert "0 by 0.5 ps or more" in out


def test_library_as_old_shows_the_new_history(tmp_path, capsys):
    new = folder(tmp_path, "new", moved(rise_change=(1, 0, -0.9e-3)))
    assert compare.main([str(LIBRARY), new, "--cells", CELL, "--entries"]) == 1
    out = capsys.readouterr().out
    assert f"moved {CELL} D setup_rising CLK rise at slews (0.5, 0.01) ns: -0.10 -> -1.00 ps, " \
           f"history dc" in out
    rise = copy.deepcopy(SETUP_RISE)
    rise[1][0] -= 0.9e-3

    # the library lists the pulse width first
    expected = expected_entries(SETUP_RISE, SETUP, PULSE, rise, SETUP, PULSE, HISTORY)
    assert printed_entries(out) == expected[-3:] + expected[:-3]
    assert "1 by 0.5 ps or more" in out


def test_library_as_new_shows_no_history(tmp_path, capsys):
    old = folder(tmp_path, "old", moved(pulse_change=(2, 0.5e-3)))
    assert compare.main([old, str(LIBRARY), "--cells", CELL, "--entries"]) == 1
    out = capsys.readouterr().out
    assert f"moved {CELL} CLK min_pulse_width CLK rise at slews (1.5,) ns: 452.10 -> 451.60 ps\n" \
        in out
    rows = printed_entries(out)
    assert len(rows) == 21
    assert {row[5] for row in rows} == {None}
    assert "history" not in out


@pytest.mark.parametrize("side", ["old", "new"])
def test_library_without_the_cell_fails(tmp_path, capsys, side):
    data = folder(tmp_path, "data", checks(), cells=("dfxtp_1", "dfxtp_4"))
    sweeps = [str(LIBRARY), data] if side == "old" else [data, str(LIBRARY)]
    assert compare.main([*sweeps, "--cells", f"{CELL},sky130_fd_sc_hd__dfxtp_4"]) == 1
    captured = capsys.readouterr()
    assert captured.err == f"compare: {LIBRARY}: cell sky130_fd_sc_hd__dfxtp_4 is missing\n"
    assert captured.out == ""


def test_library_table_short_of_its_indexes_fails(tmp_path, capsys):
    short = CASES / "compare_short.lib"
    data = folder(tmp_path, "data", checks())
    assert compare.main([data, str(short), "--cells", CELL]) == 1
    captured = capsys.readouterr()
    assert captured.err.startswith(f"compare: {short}: cell {CELL} pin D ")
    assert "values do not fit index_1 and index_2" in captured.err
    assert captured.err.count("\n") == 1
    assert captured.out == ""


def test_library_in_another_time_unit_fails(tmp_path, capsys):
    picoseconds = tmp_path / "picoseconds.lib"
    picoseconds.write_text(LIBRARY.read_text().replace('time_unit : "1ns"', 'time_unit : "1ps"'))
    data = folder(tmp_path, "data", checks())
    assert compare.main([data, str(picoseconds), "--cells", CELL]) == 1
    assert capsys.readouterr().err == f'compare: {picoseconds}: time_unit is not "1ns"\n'


def test_sample_library_against_itself(capsys):
    # every cell, with the scan flop's conditional groups
    names = kit.cell_names(SAMPLE)
    assert "sky130_fd_sc_hd__sdfxtp_2" in names
    cells = ",".join(name for name in names if kit.timing_tables(SAMPLE, name,
                                                                 compare.CONSTRAINTS))
    assert compare.main([str(SAMPLE), str(SAMPLE), "--cells", cells, "--entries"]) == 0
    out = capsys.readouterr().out
    assert " D setup_rising CLK when !SCE rise " in out
    assert "largest move 0.00 ps" in out

# ------------------------------------------------------------------------------
# test_liberty.py    Liberty writer, build refusals and merge
# ------------------------------------------------------------------------------
import json
import os
import re
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import pytest

import project
from cornereffort import cli, corners, liberty, store, sweep
from cornereffort.cells import Arc, CELLS, pin_states
from cornereffort.liberty import LibertyError
from cornereffort.store import StoreError

PDK_LIB = Path("/opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib")
KIT     = PDK_LIB / "sky130_fd_sc_hd__tt_025C_1v80.lib"
HOT_KIT = PDK_LIB / "sky130_fd_sc_hd__tt_100C_1v80.lib"
DFXTP   = CELLS["dfxtp_1"]
INV     = CELLS["inv_1"]

SLEWS = [0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5]
LOADS = [0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058]


# ==============================================================================
# Fake header
# ==============================================================================
DEL_1_7_7 = '''lu_table_template ("del_1_7_7") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("1, 2, 3, 4, 5, 6, 7");
        index_2("1, 2, 3, 4, 5, 6, 7");
    }'''

OPERATING = '''operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }'''

STATEMENTS = (
    'time_unit : "1ns";',
    'voltage_unit : "1V";',
    'leakage_power_unit : "1nW";',
    'current_unit : "1mA";',
    'capacitive_load_unit(1.0000000000, "pf");',
    'default_operating_conditions : "tt_025C_1v80";',
    OPERATING,
    DEL_1_7_7,
    'voltage_map("VGND", 0.0000000000);',
    'voltage_map("VNB", 0.0000000000);',
    'voltage_map("VPB", 1.8000000000);',
    'voltage_map("VPWR", 1.8000000000);',
    'input_threshold_pct_fall : 50.000000000;',
    'input_threshold_pct_rise : 50.000000000;',
    'nom_process : 1.0000000000;',
    'nom_temperature : 25.000000000;',
    'nom_voltage : 1.8000000000;',
    'output_threshold_pct_fall : 50.000000000;',
    'output_threshold_pct_rise : 50.000000000;',
    'slew_derate_from_library : 1.0000000000;',
    'slew_lower_threshold_pct_fall : 20.000000000;',
    'slew_lower_threshold_pct_rise : 20.000000000;',
    'slew_upper_threshold_pct_fall :  80.00000000;',
    'slew_upper_threshold_pct_rise :  80.00000000;',
)


def fake_header(kit=KIT, statements=STATEMENTS):
    return SimpleNamespace(file=kit, library=kit.stem, process="tt", vdd=1.8,
                           temperature=25.0, statements=statements,
                           templates={"del_1_7_7": DEL_1_7_7})


# ==============================================================================
# Fake data
# ==============================================================================
def table(offset, rows, columns):
    # every entry of every table differs
    return [[offset + 0.1 * row + 0.01 * column + 0.0001 * row * column
             for column in range(columns)] for row in range(rows)]


def fake_arc(arc, rows=7, columns=7):
    slews = SLEWS + [1.5 + 0.5 * extra for extra in range(1, rows - 6)]
    record = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_type": arc.timing_type,
              "timing_sense": arc.timing_sense, "when": arc.when,
              "index_1": slews[:rows], "index_2": LOADS[:columns],
              "cell_rise": table(1.0, rows, columns), "cell_fall": table(2.0, rows, columns),
              "rise_transition": table(3.0, rows, columns),
              "fall_transition": table(4.0, rows, columns)}
    # the sweep stores only the edge that a clear or preset drives
    undriven = {"clear": "rise", "preset": "fall"}.get(arc.timing_type)
    if undriven:
        del record[f"cell_{undriven}"], record[f"{undriven}_transition"]
    return record


def fake_check(check, base=0.05):
    # every entry differs, and setup rows grow with the constrained slew
    entry = {"pin": check.pin, "related_pin": check.related_pin,
             "timing_type": check.timing_type, "when": check.when,
             "side_states": list(check.side_states), "load": 0.0005}
    slews = [0.01, 0.5, 1.5]
    for offset, edge in enumerate(check.edges):
        if check.timing_type == "min_pulse_width":
            values = [base + 0.1 * i + 0.01 * offset for i in range(3)]
            index_2 = []
        else:
            values = [[base - 0.03 * i + 0.07 * j + 0.011 * offset for j in range(3)]
                      for i in range(3)]
            index_2 = slews
        history = [["dc"] * 3 for _ in range(3)] if index_2 else ["clocked"] * 3
        entry[f"{edge}_constraint"] = {"index_1": slews, "index_2": index_2, "values": values,
                                       "history": history, "degrade": 0.1}
    return entry


def fake_states(cell, pin, rise, fall):
    """The rest state with the given charge, and each other state 0.02 fF less."""
    rows = []
    for state in pin_states(cell, pin):
        less = 0.0 if state == {other: cell.levels[other] for other in state} else 0.00002
        rows.append({"levels": state, "rise": [value - less for value in rise],
                     "fall": [value - less for value in fall]})
    return rows


def fake_data(cell, rows=7):
    capacitance = {}
    for position, pin in enumerate(cell.inputs):
        base = 0.0019 - 0.0002 * position
        rise = [base + 0.00001, base + 0.00003, base + 0.00005]
        fall = [base - 0.00009, base - 0.00003, base + 0.00009]
        capacitance[pin] = {"slews": [0.01, 0.1224745, 1.5], "rise": rise, "fall": fall,
                            "states": fake_states(cell, pin, rise, fall)}
    return {"cell": cell.name,
            "area": 20.0192,
            "capacitance": capacitance,
            "arcs": [fake_arc(arc, rows) for arc in cell.arcs],
            "checks": [fake_check(check) for check in cell.checks],
            "counts": {"loads": 1, "runs": 1}}


def unchecked_data(cell):
    # as the sweep writes a cell with checks under --no-checks
    return {**fake_data(cell), "checks": None}


def sealed(root, cell, data=None, **change):
    """A current data file of fake values in the scratch project at root."""
    return project.sealed(root, cell.short, content=data or fake_data(cell), **change)


def resealed(path, **change):
    """The data file at path with its record changed, sealed again."""
    content = json.loads(path.read_text())
    content["record"].update(change)
    store.write(path, content)
    return path


@pytest.fixture
def root(tmp_path, monkeypatch):
    # commands run from the project root, and libraries name data files relative to it
    monkeypatch.chdir(tmp_path)
    return project.scratch(tmp_path)


def build(root, cells, header=None, no_checks=False):
    return liberty.build("nominal", "extracted", root / "build/data", root / "build/lib",
                         header or fake_header(), cells, no_checks=no_checks)


# ==============================================================================
# Reading written text
# ==============================================================================
def group(text, opener):
    # body of the first group whose opening line matches
    start = re.search(opener, text).end()
    depth = 1
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if depth == 0:
            return text[start:position]
    raise AssertionError(f"group {opener} not closed")


def attribute(text, name):
    return float(re.search(rf"\b{name} : ([-0-9.e+]+);", text)[1])


def parse(quoted):
    return [float(value) for value in quoted.split(",")]


def written_table(text, name):
    body   = group(text, rf"\b{name} \(\"del_1_\d+_\d+\"\) \{{")
    index  = [parse(re.search(rf'index_{axis}\("([^"]*)"\)', body)[1]) for axis in (1, 2)]
    values = [parse(row) for row in re.findall(r'"([^"]*)"', body[body.index("values"):])]
    return index[0], index[1], values


def assert_close(written, expected):
    assert written == pytest.approx(expected, rel=1e-9, abs=0)


# ==============================================================================
# Cell library
# ==============================================================================
def test_numbers_keep_ten_digits():
    assert liberty.number(0.12247448713915890) == "0.1224744871"
    assert liberty.number(1.5) == "1.5"
    assert liberty.number(0.00131045) == "0.00131045"


def test_tables_read_back():
    data = fake_data(DFXTP)
    text = liberty.cell_library(data, fake_header(), DFXTP, "nominal")
    for name in liberty.TABLES:
        index_1, index_2, values = written_table(text, name)
        assert_close(index_1, data["arcs"][0]["index_1"])
        assert_close(index_2, data["arcs"][0]["index_2"])
        for written_row, row in zip(values, data["arcs"][0][name], strict=True):
            assert_close(written_row, row)


def test_rise_and_fall_not_swapped():
    data = fake_data(DFXTP)
    text = liberty.cell_library(data, fake_header(), DFXTP, "nominal")
    assert written_table(text, "cell_rise")[2][0][0] == pytest.approx(1.0)
    assert written_table(text, "cell_fall")[2][0][0] == pytest.approx(2.0)
    assert written_table(text, "rise_transition")[2][6][6] == pytest.approx(3.6636)
    assert written_table(text, "fall_transition")[2][6][6] == pytest.approx(4.6636)


def test_capacitance_is_mean_at_middle_slew():
    data = fake_data(DFXTP)
    text = liberty.cell_library(data, fake_header(), DFXTP, "nominal")
    for pin in ("CLK", "D"):
        body = group(text, rf'pin \("{pin}"\) \{{')
        rise = data["capacitance"][pin]["rise"][1]
        fall = data["capacitance"][pin]["fall"][1]
        assert attribute(body, "rise_capacitance") == pytest.approx(rise, rel=1e-9)
        assert attribute(body, "fall_capacitance") == pytest.approx(fall, rel=1e-9)
        assert attribute(body, "capacitance") == pytest.approx((rise + fall) / 2, rel=1e-9)
        assert attribute(body, "max_transition") == 1.5
    assert 'clock : "true";' in group(text, r'pin \("CLK"\) \{')
    assert "clock" not in group(text, r'pin \("D"\) \{')


def test_header_cell_and_state():
    text = liberty.cell_library(fake_data(DFXTP), fake_header(), DFXTP, "nominal")
    assert text.startswith(liberty.BANNER + '\nlibrary ("cornereffort_nominal") {')
    for statement in STATEMENTS:
        assert text.count(statement) == 1
    assert 'ff ("IQ","IQ_N") {\n            clocked_on : "CLK";\n            next_state : "D";' in text
    assert 'related_bias_pin : "VPB";' in group(text, r'pg_pin \("VPWR"\) \{')
    assert 'pg_type : "pwell";' in group(text, r'pg_pin \("VNB"\) \{')
    output = group(text, r'pin \("Q"\) \{')
    assert 'function : "IQ";' in output
    assert attribute(output, "max_capacitance") == 0.162058
    assert 'timing_type : "rising_edge";' in output
    assert "when" not in output and "sdf_cond" not in output
    assert not re.search(r"power\w*\s*\(", text) and "leakage" not in text.split("cell (")[1]


def test_inverter_arc():
    text = liberty.cell_library(fake_data(INV), fake_header(), INV, "nominal")
    output = group(text, r'pin \("Y"\) \{')
    assert 'function : "!A";' in output
    assert 'timing_type : "combinational";' in output
    assert 'timing_sense : "negative_unate";' in output
    assert "clock" not in text and "ff (" not in text


def test_other_size_gets_its_template():
    text = liberty.cell_library(fake_data(DFXTP, rows=9), fake_header(), DFXTP, "nominal")
    template = group(text, r'lu_table_template \("del_1_9_7"\) \{')
    assert 'variable_1 : "input_net_transition";' in template
    assert 'variable_2 : "total_output_net_capacitance";' in template
    assert 'index_1("1, 2, 3, 4, 5, 6, 7, 8, 9");' in template
    assert 'index_2("1, 2, 3, 4, 5, 6, 7");' in template
    assert 'cell_rise ("del_1_9_7")' in text
    assert len(written_table(text, "cell_fall")[2]) == 9


def test_when_writes_sdf_cond():
    cell = replace(DFXTP, arcs=(Arc("CLK", "Q", "rising_edge", "non_unate", "!D"),))
    output = group(liberty.cell_library(fake_data(cell), fake_header(), cell, "nominal"),
                   r'pin \("Q"\) \{')
    assert 'when : "!D";' in output and 'sdf_cond : "!D";' in output


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("area"), "'area'"),
    (lambda data: data["capacitance"].pop("D"), "capacitance of D: not in the data file"),
    (lambda data: data["arcs"][0]["cell_rise"].pop(), "cell_rise: not 7 rows"),
    (lambda data: data["arcs"][0]["cell_fall"][3].append(0.5), "cell_fall: a row"),
    (lambda data: data["arcs"][0]["cell_fall"][3].__setitem__(2, "x"), "'x' is not"),
    (lambda data: data["arcs"][0].update(timing_sense="positive_unate"), "timing_sense"),
    (lambda data: data["arcs"][0].update(timing_type="falling_edge"), "no arc CLK:Q"),
    (lambda data: data["arcs"].append(dict(data["arcs"][0], related_pin="D")), "not in the cell"),
    (lambda data: data["arcs"].append(dict(data["arcs"][0])), "listed twice"),
    (lambda data: data["capacitance"]["CLK"]["rise"].pop(), "rise must hold 3 numbers"),
])
def test_garbled_data_fails(change, message):
    data = fake_data(DFXTP)
    change(data)
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.cell_library(data, fake_header(), DFXTP, "nominal")


def test_missing_base_template_fails():
    header = fake_header(statements=tuple(s for s in STATEMENTS if s != DEL_1_7_7))
    header.templates = {}
    with pytest.raises(LibertyError, match="no lu_table_template del_1_7_7"):
        liberty.cell_library(fake_data(DFXTP), header, DFXTP, "nominal")


# ==============================================================================
# Build
# ==============================================================================
def test_build_writes_each_cell(root):
    sources = [sealed(root, cell) for cell in (DFXTP, INV)]
    paths = build(root, [DFXTP, INV])
    # the control inverter is written beside the cells, out of the merge's reach
    assert paths == [root / "build/lib/extracted/nominal" / f"{DFXTP.name}.lib",
                     root / "build/lib/extracted/nominal/control" / f"{INV.name}.lib"]
    assert sorted((root / "build/lib/extracted/nominal").glob("*.lib")) == paths[:1]
    for path, source in zip(paths, sources):
        checksum = json.loads(source.read_text())["record"]["checksum"]
        note = f"/* data build/data/extracted/nominal/{source.name} checksum {checksum} */"
        assert path.read_text().startswith(
            f'{liberty.BANNER}\n{note}\nlibrary ("cornereffort_nominal")')


@pytest.mark.parametrize("key, value", [
    ("mode",     "plain"),
    ("corner",   "hot"),
    ("kit_file", str(HOT_KIT)),
    ("cell",     INV.name),
])
def test_build_refuses_other_record(root, key, value):
    path = resealed(sealed(root, DFXTP), **{key: value})
    with pytest.raises((LibertyError, StoreError), match=rf"{re.escape(str(path))}: record {key}"):
        build(root, [DFXTP])
    assert not (root / "build/lib").exists()


def test_build_refuses_record_without_kit_file(root):
    path = sealed(root, DFXTP)
    content = json.loads(path.read_text())
    del content["record"]["kit_file"]
    store.write(path, content)
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: record lacks kit_file"):
        build(root, [DFXTP])


def test_build_missing_data_file_fails(root):
    with pytest.raises(StoreError, match=rf"{DFXTP.name}\.json: data file not found"):
        build(root, [DFXTP])


def test_build_garbled_data_file_fails(root):
    path = sealed(root, DFXTP)
    path.write_text(path.read_text()[:-20])
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: not a data file"):
        build(root, [DFXTP])


def test_build_names_file_of_bad_table(root):
    data = fake_data(DFXTP)
    data["arcs"][0]["rise_transition"][0].pop()
    path = sealed(root, DFXTP, data)
    with pytest.raises(LibertyError, match=re.escape(f"{path}: cell {DFXTP.name} arc CLK:Q")):
        build(root, [DFXTP])


def test_build_refuses_changed_deck(root):
    path = sealed(root, DFXTP, decks={"cell.sp": "0" * 64})
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: deck cell.sp has changed"):
        build(root, [DFXTP])


def test_build_refuses_changed_netlist(root):
    path = sealed(root, DFXTP)
    project.netlist(root, DFXTP.name, text=f".subckt {DFXTP.name} CLK D Q\n.ends\n")
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: its netlist .* has changed"):
        build(root, [DFXTP])


def test_build_refuses_edited_data_file(root):
    path = sealed(root, DFXTP)
    content = json.loads(path.read_text())
    content["area"] = 21.0
    path.write_text(json.dumps(content))
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: content does not match"):
        build(root, [DFXTP])


def test_build_refuses_control_inverter_of_other_run(root):
    sealed(root, DFXTP)
    path = sealed(root, INV, kit_hash="0" * 64)
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: kit file .* has changed"):
        build(root, [DFXTP, INV])
    assert not (root / "build/lib").exists()


def test_build_refuses_data_swept_without_constraints(root):
    path = sealed(root, DFXTP, unchecked_data(DFXTP), checks=False)
    with pytest.raises(LibertyError, match=rf"{re.escape(str(path))}: swept with --no-checks"):
        build(root, [DFXTP])


def test_build_refuses_cells_swept_with_and_without_constraints(root):
    sealed(root, DFXTP, unchecked_data(DFXTP), checks=False)
    path = sealed(root, DLXTN)
    with pytest.raises(StoreError, match=rf"{re.escape(str(path))}: swept with constraints"):
        build(root, [DFXTP, DLXTN], no_checks=True)


def test_build_without_checks_writes_no_constraints(root):
    sealed(root, DFXTP, unchecked_data(DFXTP), checks=False)
    (path,) = build(root, [DFXTP], no_checks=True)
    text = path.read_text()
    assert "_constraint" not in text and "vio_3_3_1" not in text
    assert check_groups(text, "D") == [] and len(timing_groups(text, "CLK")) == 1


def test_build_without_checks_writes_the_constraints_held(root):
    # a file swept with constraints, kept by a sweep without them (make corners)
    sealed(root, DFXTP)
    (without,) = build(root, [DFXTP], no_checks=True)
    text = without.read_text()
    (with_checks,) = build(root, [DFXTP])
    assert text == with_checks.read_text()
    assert len(check_groups(text, "D")) == 2 and "_constraint" in text


def test_cli_prints_refusal_on_one_line(root, capsys):
    path = sealed(root, DFXTP, unchecked_data(DFXTP), checks=False)
    assert cli.main(["liberty", "--cells", "dfxtp_1"]) == 1
    error = capsys.readouterr().err
    name = path.relative_to(root)
    assert error.startswith(f"cornereffort liberty: {name}: swept with --no-checks")
    assert error.count("\n") == 1

    assert cli.main(["liberty", "--cells", "dfxtp_1", "--no-checks"]) == 0
    assert "_constraint" not in (root / "build/lib/extracted/nominal" /
                                 f"{DFXTP.name}.lib").read_text()


# ==============================================================================
# Merge
# ==============================================================================
def cell_libraries(folder, cells=(INV, DFXTP), header=None, rows=7):
    paths = []
    for cell in cells:
        path = folder / f"{cell.name}.lib"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(liberty.cell_library(fake_data(cell, rows=rows), header or fake_header(),
                                             cell, "nominal"))
        paths.append(path)
    return paths


def test_merge_two_cells(tmp_path):
    paths = cell_libraries(tmp_path)
    text  = liberty.merge(paths, tmp_path / "merged.lib").read_text()
    assert text.count("library (") == 1
    assert text.count('time_unit : "1ns";') == 1
    assert text.count('lu_table_template ("del_1_7_7")') == 1
    assert text.index(DFXTP.name) < text.index(INV.name)
    assert group(text, rf'cell \("{INV.name}"\) \{{') == \
        group(paths[0].read_text(), rf'cell \("{INV.name}"\) \{{')


def test_merge_joins_templates(tmp_path):
    paths  = cell_libraries(tmp_path / "a", cells=(INV,), rows=9)
    paths += cell_libraries(tmp_path / "b", cells=(DFXTP,))
    text   = liberty.merge(paths, tmp_path / "merged.lib").read_text()
    assert text.count('lu_table_template ("del_1_9_7")') == 1
    assert text.count('lu_table_template ("del_1_7_7")') == 1


def test_merge_refuses_unequal_headers(tmp_path):
    hot = tuple(s.replace("nom_temperature : 25.000000000", "nom_temperature : 100.00000000")
                for s in STATEMENTS)
    first  = cell_libraries(tmp_path / "a", cells=(INV,))[0]
    second = cell_libraries(tmp_path / "b", cells=(DFXTP,), header=fake_header(statements=hot))[0]
    for paths in ([first, second], [second, first]):
        with pytest.raises(LibertyError, match=rf"{paths[0]} and {paths[1]}: headers differ "
                                               r"\(nom_temperature"):
            liberty.merge(paths, tmp_path / "merged.lib")


def test_merge_refuses_same_cell_twice(tmp_path):
    first  = cell_libraries(tmp_path / "a", cells=(INV,))[0]
    second = cell_libraries(tmp_path / "b", cells=(INV,))[0]
    with pytest.raises(LibertyError, match=f"{first} and {second}: both hold cell {INV.name}"):
        liberty.merge([first, second], tmp_path / "merged.lib")


def test_merge_nothing_fails(tmp_path):
    with pytest.raises(LibertyError, match="no library to merge"):
        liberty.merge([], tmp_path / "merged.lib")


def test_merge_garbled_library_fails(tmp_path):
    path = cell_libraries(tmp_path, cells=(INV,))[0]
    path.write_text(path.read_text().rstrip()[:-1])
    with pytest.raises(LibertyError, match=re.escape(str(path))):
        liberty.merge([path], tmp_path / "merged.lib")


def merge_corner():
    liberty.main(["merge", "--corner", "nominal", "--mode", "extracted",
                  "--lib-root", "build/lib"])
    return Path("build/lib/extracted/cornereffort_nominal.lib")


def test_main_merges_corner(root, capsys):
    for cell in (DFXTP, DLXTN):
        sealed(root, cell)
    paths = build(root, [DFXTP, DLXTN])
    target = merge_corner()
    text = target.read_text()
    assert text.count("cell (") == 2
    run = project.RUN
    assert text.startswith(f"{liberty.BANNER}\n/* sweep {run}: {DFXTP.name}, {DLXTN.name} */\n"
                           f'library ("cornereffort_nominal")')
    assert capsys.readouterr().out.splitlines() == \
        [f"merged {path.relative_to(root)} into {target}" for path in sorted(paths)]


def test_merge_names_each_sweep(root):
    sealed(root, DFXTP, run="20261222T000000Z-0d0e0f")
    sealed(root, DLXTN)
    build(root, [DFXTP, DLXTN])
    lines = merge_corner().read_text().splitlines()
    assert lines[1:3] == [f"/* sweep {project.RUN}: {DLXTN.name} */",
                          f"/* sweep 20261222T000000Z-0d0e0f: {DFXTP.name} */"]
    liberty.read_library(Path("build/lib/extracted/cornereffort_nominal.lib"))


def test_merge_refuses_library_without_data_comment(root):
    sealed(root, DFXTP)
    (path,) = build(root, [DFXTP])
    path.write_text(liberty.cell_library(fake_data(DFXTP), fake_header(), DFXTP, "nominal"))
    with pytest.raises(SystemExit, match=rf"{re.escape(str(path.relative_to(root)))}: "
                                         r"no data comment"):
        merge_corner()


def test_merge_refuses_library_of_data_swept_again(root):
    sealed(root, DFXTP)
    (path,) = build(root, [DFXTP])
    sealed(root, DFXTP, run="20261222T000000Z-0d0e0f")
    with pytest.raises(SystemExit, match=rf"{re.escape(str(path.relative_to(root)))}: "
                                         r"written from an older data file"):
        merge_corner()


def test_merge_refuses_deck_hashes_that_differ(root):
    for cell in (DFXTP, DLXTN):
        sealed(root, cell)
    build(root, [DFXTP, DLXTN])
    # the latch swept again with another deck, after its library was written
    path = sealed(root, DLXTN, decks={"cell.sp": "0" * 64}).relative_to(root)
    with pytest.raises(SystemExit, match=rf"{re.escape(str(path))}: deck cell.sp"):
        merge_corner()


def test_merge_refuses_cells_swept_with_and_without_constraints(root):
    sealed(root, DFXTP, unchecked_data(DFXTP), checks=False)
    build(root, [DFXTP], no_checks=True)
    path = sealed(root, DLXTN).relative_to(root)
    build(root, [DLXTN])
    with pytest.raises(SystemExit, match=rf"{re.escape(str(path))}: swept with constraints"):
        merge_corner()


def test_corners_after_a_sweep_with_checks(root):
    # make sweep lib CORNER=hot, then make corners: the sweep without checks keeps
    # dfxtp_1, liberty --no-checks writes its constraints, and the merge takes the corner
    for cell in (DFXTP, DLXTN):
        sealed(root, cell)
    build(root, [DFXTP, DLXTN])
    path = store.data_path(root, "extracted", "nominal", DFXTP.name)
    corner = corners.corner("nominal", root / "corners.toml")
    without = sweep.record(root, "extracted", corner, DFXTP.name,
                           store.netlist_path(root, "extracted", DFXTP.name), "", checks=False)
    assert sweep.stale(path, without) is None

    build(root, [DFXTP], no_checks=True)
    text = merge_corner().read_text()
    for kind in ("setup_rising", "hold_rising"):
        assert text.count(f'timing_type : "{kind}";') == 2


@pytest.mark.parametrize("change", ["control netlist", "fanout deck"])
def test_build_and_merge_refuse_saturation_of_other_chains(root, monkeypatch, change):
    sealed(root, DFXTP)
    build(root, [DFXTP])

    # the chains swept again alone (sweep --chains) on a new control netlist or deck
    if change == "control netlist":
        project.netlist(root, INV.name, text=f".subckt {INV.name} A Y\n* new\n.ends\n")
        key = "control_netlist_hash"
    else:
        decks = root / "decks"
        shutil.copytree(store.DECKS, decks)
        (decks / "fanout.sp").write_text((decks / "fanout.sp").read_text() + "* edited\n")
        monkeypatch.setattr(store, "DECKS", decks)
        key = "fanout_deck_hash"
    chains = json.loads(project.CHAINS.read_text())
    project.sealed(root, "inv_1", content=chains, chains=True)

    path = store.data_path(root, "extracted", "nominal", DFXTP.name)
    words = (f"{path}: saturation points simulated at the s_ref of other chains than "
             f"{path.with_name('tau.json')} ({key} differs")
    with pytest.raises(StoreError, match=re.escape(words)):
        build(root, [DFXTP])
    with pytest.raises(SystemExit, match=re.escape(words.replace(f"{root}/", ""))):
        merge_corner()


def test_main_without_libraries_fails(tmp_path):
    with pytest.raises(SystemExit, match="no .lib file"):
        liberty.main(["merge", "--corner", "nominal", "--mode", "extracted",
                      "--lib-root", str(tmp_path)])


# ==============================================================================
# OpenSTA and Yosys
# ==============================================================================
def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def merged_library(folder):
    # the inverter brings a 9 by 7 template of its own
    paths = cell_libraries(folder / "a", cells=(INV,), rows=9) + \
        cell_libraries(folder / "b", cells=(DFXTP,))
    return liberty.merge(paths, folder / "cornereffort_nominal.lib")


def opensta_reads(library, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {library}\n"
                      "puts \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Warning" not in output and "Error" not in output, output
    return output


def test_opensta_reads_library(tmp_path):
    output = opensta_reads(merged_library(tmp_path), tmp_path)
    assert "cells 2" in output


def test_yosys_reads_library(tmp_path):
    library = merged_library(tmp_path)
    result  = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {library}; ls =*"],
                             capture_output=True, text=True, timeout=120)
    output  = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert DFXTP.name in output and INV.name in output


def test_kit_header_library_reads(root, tmp_path):
    from cornereffort import kit

    kit_file = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / KIT.name
    header   = kit.read_header(kit_file)
    for cell in (DFXTP, INV):
        sealed(root, cell)
    paths   = build(root, [DFXTP, INV], header)
    library = liberty.merge(paths, tmp_path / "cornereffort_nominal.lib")

    text = library.read_text()
    for statement in header.statements:
        assert text.count(statement) == 1
    assert "cells 2" in opensta_reads(library, tmp_path)


# ==============================================================================
# Sequential cells and clock gate
# ==============================================================================
DFRTN  = CELLS["dfrtn_1"]
SDFXTP = CELLS["sdfxtp_2"]
DLXTN  = CELLS["dlxtn_1"]
DLCLKP = CELLS["dlclkp_4"]
SIX    = tuple(CELLS[short] for short in
               ("dfxtp_1", "dfxtp_4", "dfrtn_1", "sdfxtp_2", "dlxtn_1", "dlclkp_4"))


def written(cell, data=None):
    return liberty.cell_library(data or fake_data(cell), fake_header(), cell, "nominal")


def timing_groups(text, related_pin):
    # delay groups only; constraint groups are read by check_groups
    bodies = []
    for match in re.finditer(r"\btiming \(\) \{", text):
        body = group(text[match.start():], r"timing \(\) \{")
        if f'related_pin : "{related_pin}";' in body and "_constraint (" not in body:
            bodies.append(body)
    return bodies


def check_groups(text, pin):
    bodies = []
    for match in re.finditer(r"\btiming \(\) \{", group(text, rf'pin \("{pin}"\) \{{')):
        body = group(group(text, rf'pin \("{pin}"\) \{{')[match.start():], r"timing \(\) \{")
        bodies.append(body)
    return bodies


def tables_in(body):
    return re.findall(r'(\w+) \("del_1_\d+_\d+"\) \{', body)


def test_clock_gate_cell():
    text = written(DLCLKP)
    cell = group(text, rf'cell \("{DLCLKP.name}"\) \{{')
    assert 'clock_gating_integrated_cell : "latch_posedge";' in cell
    table = group(cell, r'statetable \("CLK GATE","M0"\) \{')
    assert 'table : "L L : - : L,L H : - : H,H - : - : N";' in table

    internal = group(cell, r'pin \("M0"\) \{')
    assert 'direction : "internal";' in internal
    assert 'clock_gate_clock_pin : "true";' in group(cell, r'pin \("CLK"\) \{')
    assert 'clock_gate_enable_pin : "true";' in group(cell, r'pin \("GATE"\) \{')

    output = group(cell, r'pin \("GCLK"\) \{')
    assert 'direction : "output";' in output
    assert 'clock_gate_out_pin : "true";' in output
    assert 'state_function : "(CLK*M0)";' in output
    assert not re.search(r"^\s*function :", output, re.MULTILINE)


@pytest.mark.parametrize("data_tables", ["driven", "all four"])
def test_clear_arc_writes_its_fall_only(data_tables):
    # tables the clear cannot drive are left out even when the data holds them
    data = fake_data(DFRTN)
    if data_tables == "all four":
        data["arcs"][1] = dict(fake_arc(DFRTN.arcs[0]), related_pin="RESET_B",
                               timing_type="clear", timing_sense="positive_unate", when=None)
    text = written(DFRTN, data)
    state = group(text, r'ff \("IQ","IQ_N"\) \{')
    assert 'clear : "!RESET_B";' in state and 'clocked_on : "!CLK_N";' in state

    (clear,) = timing_groups(text, "RESET_B")
    assert 'timing_type : "clear";' in clear
    assert 'timing_sense : "positive_unate";' in clear
    assert tables_in(clear) == ["cell_fall", "fall_transition"]
    (clock,) = timing_groups(text, "CLK_N")
    assert 'timing_type : "falling_edge";' in clock
    assert tables_in(clock) == list(liberty.TABLES)


def test_clear_arc_without_fall_table_fails():
    data = fake_data(DFRTN)
    del data["arcs"][1]["fall_transition"]
    with pytest.raises(LibertyError, match="arc RESET_B:Q: no field 'fall_transition'"):
        written(DFRTN, data)


def test_scan_groups_carry_when():
    groups = timing_groups(group(written(SDFXTP), r'pin \("Q"\) \{'), "CLK")
    conditions = [(re.search(r'\bwhen : "([^"]*)";', body)[1],
                   re.search(r'\bsdf_cond : "([^"]*)";', body)[1]) for body in groups]
    assert conditions == [("!SCE", "!SCE"), ("SCE", "SCE")]
    assert all('timing_type : "rising_edge";' in body for body in groups)
    assert all(tables_in(body) == list(liberty.TABLES) for body in groups)


def test_scan_group_missing_fails():
    data = fake_data(SDFXTP)
    data["arcs"].pop(1)
    with pytest.raises(LibertyError, match="no arc CLK:Q rising_edge when SCE"):
        written(SDFXTP, data)


def test_latch_cell():
    text = written(DLXTN)
    state = group(text, r'latch \("IQ","IQ_N"\) \{')
    assert 'enable : "!GATE_N";' in state and 'data_in : "D";' in state
    assert 'clock : "true";' in group(text, r'pin \("GATE_N"\) \{')

    (through,) = timing_groups(text, "D")
    assert 'timing_type : "combinational";' in through
    assert 'timing_sense : "positive_unate";' in through
    (opening,) = timing_groups(text, "GATE_N")
    assert 'timing_type : "falling_edge";' in opening


@pytest.mark.parametrize("cell", [
    replace(DFXTP, functions={}),
    replace(DLCLKP, pin_attributes={**DLCLKP.pin_attributes,
                                    "GCLK": (("clock_gate_out_pin", "true"),)}),
], ids=["dfxtp_1", "dlclkp_4"])
def test_output_without_function_fails(cell):
    output = cell.outputs[0]
    with pytest.raises(LibertyError,
                       match=f"output {output} has neither function nor state_function"):
        written(cell)


def test_opensta_reads_six_cells(tmp_path):
    paths = cell_libraries(tmp_path / "cells", cells=SIX)
    library = liberty.merge(paths, tmp_path / "cornereffort_nominal.lib")
    assert "cells 6" in opensta_reads(library, tmp_path)


# ==============================================================================
# Constraint groups
# ==============================================================================
CHECKED = [short for short in sorted(CELLS) if CELLS[short].checks]

VIO_3_3_1 = '''lu_table_template ("vio_3_3_1") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2, 3");
        index_2("1, 2, 3");
    }'''

SWAPPED_VIO = VIO_3_3_1.replace('"related', '"x').replace('"constrained', '"related') \
    .replace('"x', '"constrained')

# same swap, with the variable_2 line written first
REORDERED_VIO = VIO_3_3_1.replace("variable_1", "variable_x") \
    .replace("variable_2", "variable_1").replace("variable_x", "variable_2")


def check_key(body):
    when = re.search(r'\bwhen : "([^"]*)";', body)
    return (re.search(r'related_pin : "([^"]*)";', body)[1],
            re.search(r'timing_type : "([^"]*)";', body)[1],
            when[1] if when else None)


def constraint_tables(body):
    # edge -> template, index_1, index_2 and rows; a 1-D table is one row
    tables = {}
    for match in re.finditer(r'\b(rise|fall)_constraint \("(\w+)"\) \{', body):
        inner   = group(body[match.start():], r'_constraint \("\w+"\) \{')
        index_2 = re.search(r'index_2\("([^"]*)"\)', inner)
        tables[match[1]] = (match[2],
                            parse(re.search(r'index_1\("([^"]*)"\)', inner)[1]),
                            parse(index_2[1]) if index_2 else [],
                            [parse(row) for row in
                             re.findall(r'"([^"]*)"', inner[inner.index("values"):])])
    return tables


@pytest.mark.parametrize("short", CHECKED)
def test_every_check_written(short):
    cell = CELLS[short]
    data = fake_data(cell)
    text = written(cell, data)
    for pin in cell.inputs:
        expected = [(check.related_pin, check.timing_type, check.when)
                    for check in cell.checks if check.pin == pin]
        assert [check_key(body) for body in check_groups(text, pin)] == expected
    for pin in cell.outputs:
        assert "_constraint (" not in group(text, rf'pin \("{pin}"\) \{{')

    for check, entry in zip(cell.checks, data["checks"], strict=True):
        (body,) = [body for body in check_groups(text, check.pin)
                   if check_key(body) == (check.related_pin, check.timing_type, check.when)]
        tables = constraint_tables(body)
        assert list(tables) == list(check.edges)
        for edge, (template, index_1, index_2, rows) in tables.items():
            table = entry[f"{edge}_constraint"]
            assert template == ("constraint_3_0_1" if check.timing_type == "min_pulse_width"
                                else "vio_3_3_1")
            assert_close(index_1, table["index_1"])
            assert_close(index_2, table["index_2"])
            expected = table["values"] if table["index_2"] else [table["values"]]
            assert len(rows) == len(expected)
            for row, data_row in zip(rows, expected):
                assert_close(row, data_row)


def test_scan_checks_carry_when():
    text = written(SDFXTP)
    for pin, when in (("D", "!SCE"), ("SCD", "SCE")):
        bodies = check_groups(text, pin)
        assert len(bodies) == 2
        for body in bodies:
            assert f'when : "{when}";' in body and f'sdf_cond : "{when}";' in body
    for pin in ("SCE", "CLK"):
        assert not any(re.search(r"\b(when|sdf_cond) :", body)
                       for body in check_groups(text, pin))


def test_constraint_table_shapes():
    data = fake_data(DFXTP)
    text = written(DFXTP, data)
    setup, hold = check_groups(text, "D")
    (width,) = check_groups(text, "CLK")

    pulse = group(width, r'rise_constraint \("constraint_3_0_1"\) \{')
    assert re.findall(r"\b(\w+)\(", pulse) == ["index_1", "values"]
    template = group(text, r'lu_table_template \("constraint_3_0_1"\) \{')
    assert re.findall(r'variable_\d : "(\w+)";', template) == ["related_pin_transition"]

    vio = group(setup, r'rise_constraint \("vio_3_3_1"\) \{')
    assert re.findall(r"\b(\w+)\(", vio) == ["index_1", "index_2", "values"]
    template = group(text, r'lu_table_template \("vio_3_3_1"\) \{')
    assert re.findall(r'variable_\d : "(\w+)";', template) == \
        ["related_pin_transition", "constrained_pin_transition"]

    # rows are related pin slews, columns constrained pin slews
    rows   = constraint_tables(setup)["rise"][3]
    values = data["checks"][0]["rise_constraint"]["values"]
    assert rows[0][2] == pytest.approx(values[0][2]) and rows[2][0] == pytest.approx(values[2][0])
    assert rows[0][2] != pytest.approx(rows[2][0])


def test_kit_constraint_template_reused():
    templates = {"vio_3_3_1": VIO_3_3_1}
    assert liberty.constraint_template(templates, 3, 3, "cell A") == "vio_3_3_1"
    assert templates == {"vio_3_3_1": VIO_3_3_1}
    assert liberty.constraint_template(templates, 3, 0, "cell A") == "constraint_3_0_1"
    assert 'index_1("1, 2, 3");' in templates["constraint_3_0_1"]


@pytest.mark.parametrize("change, message", [
    (lambda checks: checks.pop(1), "no check D hold_rising CLK"),
    (lambda checks: checks.append(dict(checks[0], timing_type="recovery_rising")),
     "checks not in the cell table (D recovery_rising)"),
    (lambda checks: checks.append(dict(checks[0])), "check D setup_rising CLK is listed twice"),
    (lambda checks: checks[0]["fall_constraint"]["values"][1].pop(),
     "check D setup_rising CLK fall_constraint: a row is not 3 long"),
    (lambda checks: checks[2]["rise_constraint"]["values"].pop(),
     "check CLK min_pulse_width rise_constraint: not 3 values"),
    (lambda checks: checks[1]["rise_constraint"]["values"][2].__setitem__(0, "x"),
     "check D hold_rising CLK rise_constraint: 'x' is not a number"),
], ids=["missing", "extra", "twice", "short row", "short pulse", "word"])
def test_garbled_checks_fail(change, message):
    data = fake_data(DFXTP)
    change(data["checks"])
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        written(DFXTP, data)
    assert f"cell {DFXTP.name}" in str(error.value)


def test_constraint_template_with_other_variables_fails():
    with pytest.raises(LibertyError, match=r"^cell A: lu_table_template vio_3_3_1 has variables "
                                           r"\['constrained_pin_transition'"):
        liberty.constraint_template({"vio_3_3_1": SWAPPED_VIO}, 3, 3, "cell A")


def test_reordered_template_with_other_variables_fails():
    with pytest.raises(LibertyError, match="lu_table_template vio_3_3_1 has variables"):
        liberty.constraint_template({"vio_3_3_1": REORDERED_VIO}, 3, 3, "cell A")


def test_header_template_with_other_variables_names_check():
    header = fake_header()
    header.templates = {**header.templates, "vio_3_3_1": SWAPPED_VIO}
    with pytest.raises(LibertyError, match="lu_table_template vio_3_3_1") as error:
        liberty.cell_library(fake_data(DFXTP), header, DFXTP, "nominal")
    assert f"cell {DFXTP.name}" in str(error.value)
    assert "D setup_rising" in str(error.value)


def test_skipped_checks_write_delays_only():
    data = fake_data(SDFXTP)
    data["checks"] = None
    text = written(SDFXTP, data)
    for pin in SDFXTP.inputs:
        assert check_groups(text, pin) == []
    assert "_constraint" not in text and "vio_3_3_1" not in text
    assert len(timing_groups(text, "CLK")) == 2


def test_data_without_checks_fails():
    data = fake_data(DFXTP)
    del data["checks"]
    with pytest.raises(LibertyError, match=rf"cell {DFXTP.name}: no field 'checks'"):
        written(DFXTP, data)

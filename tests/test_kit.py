# ------------------------------------------------------------------------------
# test_kit.py    kit Liberty header, tables, LEF and ports
# ------------------------------------------------------------------------------
import os
from pathlib import Path

import pytest

from cornereffort import kit
from cornereffort.cells import CELLS
from cornereffort.kit import KitError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
NOMINAL = KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
LEF = KIT / "lef" / "sky130_fd_sc_hd.lef"
DFXTP = CELLS["dfxtp_1"].name


def _variant(tmp_path, old, new, name="variant.lib"):
    # The kit reader caches by path, so every variant needs its own name.
    text = (CASES / "kit_header.lib").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


# ==============================================================================
# Kit header
# ==============================================================================
def test_nominal_header():
    header = kit.read_header(NOMINAL)
    assert header.library == "sky130_fd_sc_hd__tt_025C_1v80"
    assert header.process == "tt"
    assert header.vdd == 1.8
    assert header.temperature == 25.0

    thresholds = header.thresholds
    assert thresholds.input_rise == thresholds.input_fall == 0.5
    assert thresholds.output_rise == thresholds.output_fall == 0.5
    assert thresholds.slew_lower_rise == thresholds.slew_lower_fall == 0.2
    assert thresholds.slew_upper_rise == thresholds.slew_upper_fall == 0.8
    assert thresholds.slew_derate == 1.0

    assert header.units["time_unit"] == 1e-9
    assert header.units["capacitive_load_unit"] == 1e-12
    assert 'time_unit : "1ns";' in header.statements
    assert 'capacitive_load_unit(1.0000000000, "pf");' in header.statements


def test_nominal_statements_are_kit_text():
    header = kit.read_header(NOMINAL)
    text = NOMINAL.read_text()[:20000]
    for statement in header.statements:
        assert statement in text

    maps = [line.strip() for line in text.splitlines() if line.strip().startswith("voltage_map(")]
    assert len(maps) == 8
    assert [item for item in header.statements if item.startswith("voltage_map")] == maps

    template = header.templates["del_1_7_7"]
    assert template.startswith('lu_table_template ("del_1_7_7") {')
    assert 'index_2("1, 2, 3, 4, 5, 6, 7");' in template
    assert template in header.statements
    conditions = [item for item in header.statements if item.startswith("operating_conditions")]
    assert len(conditions) == 1 and "temperature : 25.000000000;" in conditions[0]


def test_case_header():
    header = kit.read_header(CASES / "kit_header.lib")
    assert header.thresholds == kit.Thresholds(
        input_rise=0.45, input_fall=0.55, output_rise=0.40, output_fall=0.60,
        slew_lower_rise=0.10, slew_lower_fall=0.30, slew_upper_rise=0.90,
        slew_upper_fall=0.70, slew_derate=0.5)
    assert header.units["capacitive_load_unit"] == 1e-15
    assert list(header.templates) == ["del_1_2_3", "constraint_2"]
    assert not any("delay_model" in item or "case_buf" in item for item in header.statements)


def test_garbled_attribute_fails():
    path = CASES / "kit_header_garbled.lib"
    with pytest.raises(KitError, match=r"kit_header_garbled\.lib.*slew_derate_from_library"):
        kit.read_header(path)


def test_missing_threshold_fails():
    path = CASES / "kit_header_missing.lib"
    with pytest.raises(KitError, match=r"kit_header_missing\.lib.*slew_upper_threshold_pct_rise"):
        kit.read_header(path)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(KitError, match="absent.lib"):
        kit.read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("old, new, item", [
    ("nom_voltage                   : 1.8;", "nom_voltage : 1.7;", "nom_voltage"),
    ("nom_temperature               : 25.0;", "nom_temperature : 26.0;", "nom_temperature"),
    ('default_operating_conditions : "tt_025C_1v80";',
     'default_operating_conditions : "tt_026C_1v80";', "tt_026C_1v80"),
    ("        temperature : 25.0;\n", "", "temperature"),
    ('library ("sky130_fd_sc_hd__tt_025C_1v80")',
     'library ("sky130_fd_sc_hd__typical")', "model section"),
    ('voltage_map("VPWR", 1.8);', 'voltage_map("VPWR", high);', "voltage_map VPWR"),
    ('time_unit : "1ns";', 'time_unit : "1nm";', "time_unit"),
    ("nom_process                   : 1.0;", "nom_process 1.0;", r"line \d+: nom_process"),
    ("nom_process                   : 1.0;", "nom_process : 1.0", "nom_process"),
])
def test_bad_header_fails(tmp_path, old, new, item):
    path = _variant(tmp_path, old, new)
    with pytest.raises(KitError, match=rf"variant\.lib.*{item}"):
        kit.read_header(path)


# ==============================================================================
# Tables
# ==============================================================================
def test_dfxtp_cell_rise():
    table = kit.read_table(NOMINAL, DFXTP, "Q", "CLK", "cell_rise")
    assert table.values.shape == (7, 7)
    assert len(table.index_1) == len(table.index_2) == 7
    assert table.index_1[0] == 0.01 and table.index_1[-1] == 1.5


def test_dfxtp_constraints():
    setup = kit.read_table(NOMINAL, DFXTP, "D", "CLK", "rise_constraint", "setup_rising")
    assert setup.values.shape == (3, 3)
    width = kit.read_table(NOMINAL, DFXTP, "CLK", "CLK", "fall_constraint", "min_pulse_width")
    assert width.index_2 == () and width.values.shape == (3,)

    # setup and hold both hold rise_constraint
    with pytest.raises(KitError, match="timing_type"):
        kit.read_table(NOMINAL, DFXTP, "D", "CLK", "rise_constraint")


def test_case_table_is_row_major():
    path = CASES / "kit_header.lib"
    table = kit.read_table(path, "case_buf", "Y", "A", "cell_rise")
    assert table.index_1 == (0.1, 0.4)
    assert table.index_2 == (0.001, 0.01, 0.1)
    assert table.values.tolist() == [[1.0, 2.0, 3.0], [4.0, 5.0, 6.0]]
    width = kit.read_table(path, "case_buf", "A", "A", "rise_constraint", "min_pulse_width")
    assert width.values.tolist() == [0.7, 0.8]


@pytest.mark.parametrize("cell, pin, related, table, timing_type, item", [
    ("sky130_fd_sc_hd__nocell_1", "Q", "CLK", "cell_rise", None, "the cell is missing"),
    (DFXTP, "QN", "CLK", "cell_rise", None, "the pin is missing"),
    (DFXTP, "Q", "D", "cell_rise", None, "no timing group"),
    (DFXTP, "Q", "CLK", "cell_rise", "falling_edge", "no timing group"),
    (DFXTP, "Q", "CLK", "rise_constraint", None, "the timing group has no such table"),
])
def test_absent_table_fails(cell, pin, related, table, timing_type, item):
    kind = f" timing_type {timing_type}" if timing_type else ""
    where = rf"tt_025C_1v80\.lib: cell {cell} pin {pin} related_pin {related}{kind} table {table}: "
    with pytest.raises(KitError, match=where + item):
        kit.read_table(NOMINAL, cell, pin, related, table, timing_type)


def test_garbled_table_fails(tmp_path):
    path = _variant(tmp_path, '"4.0, 5.0, 6.0"', '"4.0, 5.0"')
    where = r"variant\.lib: cell case_buf pin Y related_pin A table cell_rise: values"
    with pytest.raises(KitError, match=where):
        kit.read_table(path, "case_buf", "Y", "A", "cell_rise")
    path = _variant(tmp_path, '"4.0, 5.0, 6.0"', '"4.0, five, 6.0"', "word.lib")
    with pytest.raises(KitError, match=r"word\.lib: cell case_buf .* cell_rise values"):
        kit.read_table(path, "case_buf", "Y", "A", "cell_rise")


# ==============================================================================
# Timing group numbers
# ==============================================================================
PULSE = 'timing_type : "min_pulse_width";'
DEGRADE = "violation_delay_degrade_pct"
PULSE_WHERE = r"cell case_buf pin A related_pin A timing_type min_pulse_width"


def _pulse_number(path):
    return kit.read_number(path, "case_buf", "A", "A", "min_pulse_width", DEGRADE)


def test_read_number(tmp_path):
    path = _variant(tmp_path, PULSE, f"{PULSE}\n                {DEGRADE} : 12.5;")
    assert _pulse_number(path) == 12.5
    assert kit.read_number(NOMINAL, DFXTP, "D", "CLK", "setup_rising", DEGRADE) == 10.0


def test_missing_number_fails():
    with pytest.raises(KitError, match=rf"kit_header\.lib: {PULSE_WHERE}: "
                                       rf"the timing group has no {DEGRADE}"):
        _pulse_number(CASES / "kit_header.lib")


def test_two_matching_groups_fail(tmp_path):
    second = f'timing () {{ related_pin : "A"; {PULSE} {DEGRADE} : 5.0; }}'
    path = _variant(tmp_path, 'direction : "input";', f'direction : "input";\n{second}')
    with pytest.raises(KitError, match=rf"variant\.lib: {PULSE_WHERE}: 2 timing groups match"):
        _pulse_number(path)


def test_word_for_number_fails(tmp_path):
    path = _variant(tmp_path, PULSE, f"{PULSE}\n                {DEGRADE} : ten;")
    with pytest.raises(KitError, match=rf"variant\.lib: {PULSE_WHERE} {DEGRADE} "
                                       r"is not a list of numbers \(ten\)"):
        _pulse_number(path)


# ==============================================================================
# LEF and ports
# ==============================================================================
def test_lef_area():
    assert kit.lef_area(DFXTP, LEF) == pytest.approx(7.36 * 2.72, abs=1e-9)


def test_lef_area_default_path(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert kit.lef_area(DFXTP) == round(7.36 * 2.72, 6)


def test_lef_area_absent_cell_fails():
    with pytest.raises(KitError, match=r"sky130_fd_sc_hd\.lef.*sky130_fd_sc_hd__nocell_1"):
        kit.lef_area("sky130_fd_sc_hd__nocell_1", LEF)


def test_subckt_ports():
    path = CASES / "case_cells.spice"
    assert kit.subckt_ports(path, "case_inv") == ("A", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert kit.subckt_ports(path, "case_res") == ("IN", "OUT")
    ports = kit.subckt_ports(KIT / "spice" / "sky130_fd_sc_hd.spice", DFXTP)
    assert ports == ("CLK", "D", "VGND", "VNB", "VPB", "VPWR", "Q")


def test_subckt_absent_fails(tmp_path):
    with pytest.raises(KitError, match=r"case_cells\.spice.*case_nand"):
        kit.subckt_ports(CASES / "case_cells.spice", "case_nand")
    with pytest.raises(KitError, match=r"absent\.spice.*case_inv"):
        kit.subckt_ports(tmp_path / "absent.spice", "case_inv")

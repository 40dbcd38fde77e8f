# ------------------------------------------------------------------------------
# test_kitshift.py    kit-shift rules and agreement with signoff's median
# ------------------------------------------------------------------------------
import csv
import json
import threading

import pytest

from cornereffort import kitshift
from cornereffort.kitshift import KitShiftError

CONTROL = "sky130_fd_sc_hd__inv_1"
FLOP    = "case_flop"
LATCH   = "case_latch"
TABLES  = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
SLEWS   = (0.01, 0.5)
LOADS   = (0.0005, 0.05)

# kit entries, every one different; a library scales them by (1 + error)
KIT_VALUES = {"cell_rise":       ((0.10, 0.20), (0.30, 0.40)),
              "cell_fall":       ((0.11, 0.21), (0.31, 0.41)),
              "rise_transition": ((0.05, 0.15), (0.25, 0.35)),
              "fall_transition": ((0.06, 0.16), (0.26, 0.36))}
ARCS = {CONTROL: ("A", "Y", "combinational", ""),
        FLOP:    ("CLK", "Q", "rising_edge", ""),
        LATCH:   ("GATE_N", "Q", "falling_edge", "")}


# ==============================================================================
# Liberty text
# ==============================================================================
def timing_text(related, pin, timing_type, when, values):
    lines = ["            timing () {", f'                related_pin : "{related}";',
             f'                timing_type : "{timing_type}";']
    if when:
        lines.append(f'                when : "{when}";')
    for table in TABLES:
        rows = ", ".join(f'"{row[0]:.9g}, {row[1]:.9g}"' for row in values[table])
        lines += [f'                {table} ("del_1_2_2") {{',
                  f'                    index_1("{SLEWS[0]}, {SLEWS[1]}");',
                  f'                    index_2("{LOADS[0]}, {LOADS[1]}");',
                  f"                    values({rows});", "                }"]
    lines.append("            }")
    return lines


def library_text(cells):
    """cells: name -> list of (related, pin, timing_type, when, values)."""
    lines = ['library ("case") {', '    time_unit : "1ns";']
    for name, groups in cells.items():
        lines.append(f'    cell ("{name}") {{')
        for pin in sorted({group[1] for group in groups}):
            lines.append(f'        pin ("{pin}") {{')
            for related, own, timing_type, when, values in groups:
                if own == pin:
                    lines += timing_text(related, pin, timing_type, when, values)
            lines.append("        }")
        lines.append("    }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def scaled(error_pct):
    return {table: tuple(tuple(value * (1 + error_pct / 100) for value in row) for row in rows)
            for table, rows in KIT_VALUES.items()}


def write_kit(tmp_path, cells=(CONTROL, FLOP, LATCH)):
    path = tmp_path / "kit.lib"
    path.write_text(library_text({cell: [(*ARCS[cell], KIT_VALUES)] for cell in cells}))
    return path


def write_cell(tmp_path, cell, error_pct):
    path = tmp_path / f"{cell}.lib"
    path.write_text(library_text({cell: [(*ARCS[cell], scaled(error_pct))]}))
    return path


# ==============================================================================
# Second simulation stub
# ==============================================================================
def row(error_ps, ngspice_ps=100.0, arc="CLK:Q", table="cell_rise", slew=0.1, load=0.01):
    return {"arc": arc, "table": table, "slew_ns": slew, "load_pf": load,
            "liberty_ps": ngspice_ps + error_ps, "ngspice_ps": ngspice_ps, "error_ps": error_ps,
            "error_pct": 100 * error_ps / ngspice_ps,
            "bound_ps": max(0.05 * ngspice_ps, 2.0),
            "pass": abs(error_ps) <= max(0.05 * ngspice_ps, 2.0)}


def stub(rows_by_cell):
    def judge(library, cell):
        found = rows_by_cell.get(cell, [row(0.5)])
        if isinstance(found, Exception):
            raise found
        return found
    return judge


def check(tmp_path, errors, control_pct=32.0, judge=None, listed=(), workers=1):
    kit_file = write_kit(tmp_path)
    cells = {cell: None if error is None else write_cell(tmp_path, cell, error)
             for cell, error in errors.items()}
    control = write_cell(tmp_path, CONTROL, control_pct) if control_pct is not None else \
        tmp_path / "missing_control.lib"
    return kitshift.kit_shift("ci_corners", "low_vdd", cells, control, kit_file,
                              judge or stub({}), listed, workers)


# ==============================================================================
# Medians
# ==============================================================================
def test_median_by_hand(tmp_path):
    kit_file = write_kit(tmp_path)
    library = write_cell(tmp_path, FLOP, 16.0)
    errors = kitshift.library_errors(library, FLOP, kit_file)
    assert len(errors) == 16
    assert errors == pytest.approx([16.0] * 16)


def test_median_mixed_entries(tmp_path):
    kit_file = write_kit(tmp_path)
    values = scaled(0.0)
    values["cell_rise"] = ((0.13, 0.20), (0.30, 0.40))        # one entry 30% off
    values["fall_transition"] = ((0.06, 0.16), (0.26, 0.18))  # one entry 50% off
    library = tmp_path / "mixed.lib"
    library.write_text(library_text({FLOP: [(*ARCS[FLOP], values)]}))
    errors = sorted(kitshift.library_errors(library, FLOP, kit_file))
    assert errors[-2:] == pytest.approx([30.0, 50.0])
    assert errors[:-2] == pytest.approx([0.0] * 14)


def test_when_groups_share_the_kit_group(tmp_path):
    kit_file = write_kit(tmp_path)
    library = tmp_path / "when.lib"
    library.write_text(library_text({FLOP: [("CLK", "Q", "rising_edge", "!SCE", scaled(10.0)),
                                            ("CLK", "Q", "rising_edge", "SCE", scaled(20.0))]}))
    errors = kitshift.library_errors(library, FLOP, kit_file)
    assert sorted(errors) == pytest.approx([10.0] * 16 + [20.0] * 16)


def test_added_index_point_not_compared(tmp_path):
    kit_file = write_kit(tmp_path)
    text = library_text({FLOP: [(*ARCS[FLOP], scaled(16.0))]})
    text = text.replace('index_2("0.0005, 0.05")', 'index_2("0.0005, 0.005, 0.05")')
    for table, rows in scaled(16.0).items():
        for row in rows:
            text = text.replace(f'"{row[0]:.9g}, {row[1]:.9g}"', f'"{row[0]:.9g}, 9, {row[1]:.9g}"')
    library = tmp_path / "added.lib"
    library.write_text(text)
    assert kitshift.library_errors(library, FLOP, kit_file) == pytest.approx([16.0] * 16)


def test_kit_index_point_missing(tmp_path):
    kit_file = write_kit(tmp_path)
    library = write_cell(tmp_path, FLOP, 16.0)
    library.write_text(library.read_text().replace('index_1("0.01, 0.5")', 'index_1("0.01, 0.6")'))
    with pytest.raises(KitShiftError, match="index differs"):
        kitshift.library_errors(library, FLOP, kit_file)


def test_garbled_kit_table(tmp_path):
    kit_file = write_kit(tmp_path)
    kit_file.write_text(kit_file.read_text().replace('"0.3, 0.4"', '"0.3, 0.4, 0.5"'))
    library = write_cell(tmp_path, FLOP, 16.0)
    with pytest.raises(KitShiftError, match="values do not fit"):
        kitshift.library_errors(library, FLOP, kit_file)


def test_kit_cell_missing(tmp_path):
    kit_file = write_kit(tmp_path, cells=(CONTROL,))
    library = write_cell(tmp_path, FLOP, 16.0)
    with pytest.raises(KitShiftError, match=f"cell {FLOP} is missing"):
        kitshift.library_errors(library, FLOP, kit_file)


# ==============================================================================
# Rules
# ==============================================================================
def test_all_rules_hold(tmp_path):
    shifts, pooled, failures = check(tmp_path, {FLOP: 16.0, LATCH: 7.0})
    assert failures == []
    assert pooled == pytest.approx(11.5)
    assert [shift.cell for shift in shifts] == [FLOP, LATCH, CONTROL]
    assert [shift.median for shift in shifts] == pytest.approx([16.0, 7.0, 32.0])


@pytest.mark.parametrize("control_pct, fails", [(9.99, True), (10.01, False)])
def test_control_bar(tmp_path, control_pct, fails):
    _, _, failures = check(tmp_path, {FLOP: 16.0}, control_pct=control_pct)
    assert any("unlike_kit must be removed" in failure for failure in failures) == fails


@pytest.mark.parametrize("error_pct, fails", [(20.01, True), (19.99, False)])
def test_pool_bar(tmp_path, error_pct, fails):
    _, pooled, failures = check(tmp_path, {FLOP: error_pct, LATCH: error_pct})
    assert pooled == pytest.approx(error_pct)
    left_out = [failure for failure in failures if "left out (ci_corners:liberty:low_vdd" in failure]
    assert bool(left_out) == fails
    if fails:
        assert f"{FLOP} 20.01%" in left_out[0] and f"{LATCH} 20.01%" in left_out[0]
        assert f"{CONTROL} 32.00%" in left_out[0]


def test_pool_of_every_cell(tmp_path):
    # one cell far out and one close: the pool is the median of both, never the worst cell's
    _, pooled, failures = check(tmp_path, {FLOP: 27.0, LATCH: 9.0})
    assert pooled == pytest.approx(18.0)
    assert failures == []


@pytest.mark.parametrize("error_ps, ngspice_ps, fails", [
    (5.01, 100.0, True), (4.99, 100.0, False), (-5.01, 100.0, True),
    (2.01, 20.0, True), (1.99, 20.0, False), (-2.01, 20.0, True),
])
def test_second_simulation_bound(tmp_path, error_ps, ngspice_ps, fails):
    rows = [row(0.1)] * 19 + [row(error_ps, ngspice_ps, slew=0.2345, load=0.0123)]
    shifts, _, failures = check(tmp_path, {FLOP: 16.0}, judge=stub({FLOP: rows}))
    assert bool(failures) == fails
    assert shifts[0].points == 20
    assert shifts[0].worst["slew_ns"] == 0.2345
    if fails:
        assert failures[0].startswith(f"{FLOP} misses the second simulation")
        assert "slew 0.2345 ns, load 12.3 fF" in failures[0]
        assert f"ci_corners:liberty:{FLOP}/low_vdd/present" in failures[0]


def test_control_held_to_second_simulation(tmp_path):
    judge = stub({CONTROL: [row(0.1), row(9.0, arc="A:Y", table="cell_fall")]})
    _, _, failures = check(tmp_path, {FLOP: 16.0}, judge=judge)
    assert len(failures) == 1 and failures[0].startswith(f"{CONTROL} misses")
    assert "A:Y cell_fall" in failures[0]


@pytest.mark.parametrize("first, second", [(3.0, 7.0), (7.0, 3.0)])
def test_worst_point_both_orders(tmp_path, first, second):
    rows = [row(first, slew=0.11), row(second, slew=0.22)]
    shifts, _, _ = check(tmp_path, {FLOP: 16.0}, judge=stub({FLOP: rows}))
    assert shifts[0].worst["slew_ns"] == (0.22 if second > first else 0.11)


@pytest.mark.parametrize("rows", [
    [row(4.0, 100.0, slew=0.11), row(1.9, 20.0, slew=0.22)],
    [row(1.9, 20.0, slew=0.22), row(4.0, 100.0, slew=0.11)],
])
def test_worst_point_for_its_bound(tmp_path, rows):
    # 1.9 ps of a 2 ps bound is nearer its bound than 4 ps of a 5 ps bound
    shifts, _, failures = check(tmp_path, {FLOP: 16.0}, judge=stub({FLOP: rows}))
    assert failures == []
    assert shifts[0].worst["slew_ns"] == 0.22
    assert shifts[0].largest["slew_ns"] == 0.22


@pytest.mark.parametrize("flop_ps, latch_ps", [(6.0, 9.0), (9.0, 6.0)])
def test_worst_cell_both_orders(tmp_path, capsys, flop_ps, latch_ps):
    judge = stub({FLOP: [row(flop_ps, slew=0.11)], LATCH: [row(latch_ps, slew=0.22)]})
    shifts, pooled, failures = check(tmp_path, {FLOP: 16.0, LATCH: 7.0}, judge=judge)
    assert len(failures) == 2
    kitshift._shift_report("low_vdd", shifts, pooled, tmp_path)
    worst = FLOP if flop_ps > latch_ps else LATCH
    slew = 0.11 if flop_ps > latch_ps else 0.22
    assert f"worst second-simulation point in {worst}, CLK:Q cell_rise at slew {slew:g} ns" \
        in capsys.readouterr().out


def test_judges_at_once_keep_the_order_of_the_cells(tmp_path):
    # the flip-flop's judge waits until the latch's has finished
    done = threading.Event()

    def judge(library, cell):
        if cell == FLOP:
            assert done.wait(10), "the judges did not run at once"
            return [row(9.0, slew=0.11)]
        if cell == LATCH:
            done.set()
            return [row(6.0, slew=0.22)]
        return [row(0.5)]

    shifts, _, failures = check(tmp_path, {FLOP: 16.0, LATCH: 7.0}, judge=judge, workers=3)
    assert [shift.cell for shift in shifts] == [FLOP, LATCH, CONTROL]
    assert [shift.worst["slew_ns"] for shift in shifts[:2]] == [0.11, 0.22]
    assert [failure.split()[0] for failure in failures] == [FLOP, LATCH]


def test_report_names_the_runs_and_the_pool(tmp_path):
    shifts, pooled, _ = check(tmp_path, {FLOP: 16.0, LATCH: 7.0})
    kitshift._shift_report("low_vdd", shifts, pooled, tmp_path,
                           {FLOP: "run-a", LATCH: "run-b", CONTROL: "run-c"}, "ci_corners")
    with open(tmp_path / "kitshift_low_vdd.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(r["cell"], r["role"], r["run"]) for r in rows] == [
        (FLOP, "cell", "run-a"), (LATCH, "cell", "run-b"), (CONTROL, "control", "run-c"),
        ("pooled", "pool", "")]
    assert {r["configuration"] for r in rows} == {"ci_corners"}
    assert float(rows[-1]["kit_median_pct"]) == pytest.approx(11.5)
    assert int(rows[-1]["entries"]) == int(rows[0]["entries"]) + int(rows[1]["entries"])


def test_run_of_a_merged_library(tmp_path):
    path = tmp_path / "merged.lib"
    path.write_text(f"/* sweep run-a: {LATCH} */\n/* sweep run-b: {FLOP}, other */\n"
                    f"library (\"x\") {{\n}}\n")
    assert kitshift.sweep_run(path, FLOP) == "run-b"
    assert kitshift.sweep_run(path, LATCH) == "run-a"


def test_run_of_a_cell_library(tmp_path):
    data = tmp_path / "cell.json"
    data.write_text(json.dumps({"record": {"run": "run-c"}}))
    path = tmp_path / "cell.lib"
    path.write_text(f"/* Generated */\n/* data {data} checksum {'0' * 64} */\n"
                    f"library (\"x\") {{\n}}\n")
    assert kitshift.sweep_run(path, CONTROL) == "run-c"


@pytest.mark.parametrize("text", ["library (\"x\") {\n}\n",
                                  f"/* sweep run-a: {LATCH} */\nlibrary (\"x\") {{\n}}\n"])
def test_library_that_names_no_run_fails(tmp_path, text):
    path = tmp_path / "bare.lib"
    path.write_text(text)
    with pytest.raises(KitShiftError, match=rf"bare\.lib: no sweep named for {FLOP}"):
        kitshift.sweep_run(path, FLOP)


# ==============================================================================
# Failures of the check itself
# ==============================================================================
def test_empty_pool(tmp_path):
    _, pooled, failures = check(tmp_path, {FLOP: None, LATCH: None})
    assert pooled is None
    assert any("the pool is empty" in failure for failure in failures)


def test_missing_control(tmp_path):
    _, _, failures = check(tmp_path, {FLOP: 16.0}, control_pct=None)
    assert any("control library" in failure and "missing" in failure for failure in failures)


def test_failed_second_run(tmp_path):
    judge = stub({FLOP: RuntimeError("ngspice exited with 1")})
    shifts, _, failures = check(tmp_path, {FLOP: 16.0}, judge=judge)
    assert failures == [f"{FLOP}: the second simulation failed: ngspice exited with 1"]
    assert shifts[0].worst is None


def test_second_run_without_points(tmp_path):
    with pytest.raises(KitShiftError, match="no point"):
        check(tmp_path, {FLOP: 16.0}, judge=stub({FLOP: []}))


@pytest.mark.parametrize("listed, fails", [
    ((), True),
    (("ci_corners:liberty:case_latch/low_vdd/present",), False),
    (("*:liberty:case_latch/low_vdd/present",), False),
    (("ci_corners:liberty:case_latch/hot/present",), True),
])
def test_cell_left_out(tmp_path, listed, fails):
    shifts, _, failures = check(tmp_path, {FLOP: 16.0, LATCH: None}, listed=listed)
    assert bool(failures) == fails
    assert [shift.cell for shift in shifts] == [FLOP, CONTROL]


# ==============================================================================
# Configuration
# ==============================================================================
LIMITS = """\
kind = "models"
kit  = "sky130"
[[corner]]
name    = "low_vdd"
process = "ss"
vdd     = 1.28
temp    = -40
{flag}
[[corner]]
name    = "nominal"
process = "tt"
vdd     = 1.80
temp    = 25
"""

CONFIG = """\
include = "{limits}"
[[corner]]
name = "low_vdd"
lib  = ["{folder}/low/*.lib"]
[[corner]]
name = "nominal"
lib  = ["{folder}/nominal/*.lib"]
[library]
cells      = ["{cell}"]
parasitics = "c"
"""


def write_config(tmp_path, flag):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.format(flag=flag))
    config = tmp_path / "case.toml"
    config.write_text(CONFIG.format(limits=limits, folder=tmp_path, cell=FLOP))
    for folder in ("low", "nominal"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / f"{FLOP}.lib").write_text(
            library_text({FLOP: [(*ARCS[FLOP], scaled(16.0))]}))
    return config


def test_configuration_flag(tmp_path):
    config = kitshift.configuration(write_config(tmp_path, 'unlike_kit = "shifted"'))
    assert config.name == "case"
    assert config.corners["low_vdd"]["unlike_kit"] == "shifted"
    assert config.corners["nominal"]["unlike_kit"] is None
    assert config.corners["low_vdd"]["lib"] == [tmp_path / "low" / f"{FLOP}.lib"]


def test_no_flag_runs_no_rule(tmp_path, capsys):
    config = write_config(tmp_path, "")
    assert kitshift.main(["check", "--config", str(config)]) == 0
    assert "no rule runs" in capsys.readouterr().out


def test_configuration_missing(tmp_path):
    assert kitshift.main(["check", "--config", str(tmp_path / "none.toml")]) == 1


def test_configuration_without_cells(tmp_path):
    config = write_config(tmp_path, "")
    config.write_text(config.read_text().replace("cells", "names"))
    with pytest.raises(KitShiftError, match="cells is missing"):
        kitshift.configuration(config)


@pytest.mark.parametrize("figure, fails", [(16.0, False), (16.0099, False), (15.9901, False),
                                           (16.0101, True), (15.9899, True)])
def test_agree(tmp_path, figure, fails):
    config = kitshift.configuration(write_config(tmp_path, ""))
    kit_files = {"low_vdd": write_kit(tmp_path), "nominal": write_kit(tmp_path)}
    figures = {"kit_median_error_nominal_extracted_pct": figure,
               "kit_median_error_low_vdd_extracted_pct": figure}
    lines, failures = kitshift.agree(config, figures, kit_files)
    assert bool(failures) == fails
    assert len(lines) == 2
    assert sum("FAIL" in line for line in lines) == (2 if fails else 0)


def test_agree_skips_flagged_corner(tmp_path):
    config = kitshift.configuration(write_config(tmp_path, 'unlike_kit = "shifted"'))
    kit_files = {"low_vdd": write_kit(tmp_path), "nominal": write_kit(tmp_path)}
    lines, failures = kitshift.agree(config, {"kit_median_error_nominal_extracted_pct": 16.0},
                                   kit_files)
    assert failures == [] and len(lines) == 1 and "nominal" in lines[0]


def test_agree_figure_missing(tmp_path):
    config = kitshift.configuration(write_config(tmp_path, 'unlike_kit = "shifted"'))
    kit_files = {"low_vdd": write_kit(tmp_path), "nominal": write_kit(tmp_path)}
    _, failures = kitshift.agree(config, {}, kit_files)
    assert failures == ["nominal: signoff's report has no figure "
                        "kit_median_error_nominal_extracted_pct"]


def test_plain_configuration_refused(tmp_path, capsys):
    config = write_config(tmp_path, 'unlike_kit = "shifted"')
    config.write_text(config.read_text().replace('parasitics = "c"\n', ""))
    assert kitshift.main(["check", "--config", str(config)]) == 1
    assert "extracted libraries only" in capsys.readouterr().err

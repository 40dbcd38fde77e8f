# ------------------------------------------------------------------------------
# test_convergence.py    comparison with the reference and the setting chosen
# ------------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from cornereffort import convergence
from cornereffort.convergence import (FIELDS, REFERENCE, ConvergenceError, Setting, choose,
                                      compare, misses, read_rows, scan_figures, scan_offsets,
                                      scan_summary, timed, unheld, write_rows)

CHEAP = "method=gear reltol=1e-4 trtol=1@20"
DEAR = "method=gear reltol=1e-5 trtol=0.05@20"


def row(setting, value, seconds=1.0, runs=10, check="D setup_rising CLK", slews="0.01,0.01",
        cell="dfxtp_1", error=""):
    return {"cell": cell, "check": check, "edge": "rise", "slews": slews, "state": "",
            "history": "clocked", "setting": setting,
            "value_ps": "" if value is None else f"{value}", "failing_ps": "",
            "runs": str(runs), "seconds": str(seconds), "error": error}


def study(values, seconds):
    """Rows of two entries: the reference, then each setting's values and seconds."""
    rows = [row(str(REFERENCE), 10.0, slews="0.01,0.01"), row(str(REFERENCE), -5.0, slews="1.5,1.5")]
    for setting, (first, second) in values.items():
        rows.append(row(setting, first, seconds[setting], slews="0.01,0.01"))
        rows.append(row(setting, second, seconds[setting], slews="1.5,1.5"))
    return rows


# ==============================================================================
# Settings
# ==============================================================================
def test_setting_parsed():
    setting = Setting.parse("method=gear reltol=1e-5 trtol=1@5")
    assert (setting.options, setting.step) == ("method=gear reltol=1e-5 trtol=1", 5.0)
    assert setting.name == "reltol=1e-5 trtol=1 at 5 ps"
    assert Setting.parse(str(setting)) == setting


def test_setting_with_a_watch_parsed():
    setting = Setting.parse("method=gear reltol=1e-5 trtol=0.05@20@250")
    assert (setting.step, setting.watch) == (20.0, 250.0)
    assert setting.name == "reltol=1e-5 trtol=0.05 at 20 ps, watch 250 ns"
    assert Setting.parse(str(setting)) == setting
    assert Setting.parse("reltol=1e-5@20@0").watch == 0.0


@pytest.mark.parametrize("watch, expected", [(None, 3e-9), (0.0, 0.0), (250.0, 250e-9)])
def test_setting_sets_the_watch_only_where_it_gives_one(watch, expected):
    found = SimpleNamespace(options=None, max_step=None, watch=3e-9)
    Setting("reltol=1e-5", 20.0, watch).apply(found)
    assert (found.options, found.max_step) == ("reltol=1e-5", pytest.approx(20e-12))
    assert found.watch == pytest.approx(expected)


@pytest.mark.parametrize("text", ["method=gear reltol=1e-5", "@5", "reltol=1e-5@0",
                                  "reltol=1e-5@-2", "reltol=1e-5@fast", "reltol=1e-5@20@-0.1",
                                  "reltol=1e-5@20@10000.1", "reltol=1e-5@20@long",
                                  "reltol=1e-5@20@5@5"])
def test_bad_setting_fails(text):
    with pytest.raises(ConvergenceError, match="setting"):
        Setting.parse(text)


# ==============================================================================
# Choice
# ==============================================================================
@pytest.mark.parametrize("cheap_values, dear_values",
                         [((10.4, -5.3), (9.8, -4.9)), ((9.8, -4.9), (10.4, -5.3))])
@pytest.mark.parametrize("cheap_seconds, dear_seconds, chosen",
                         [(1.0, 3.0, CHEAP), (3.0, 1.0, DEAR)])
def test_cheaper_of_two_holding_settings_chosen(cheap_seconds, dear_seconds, chosen,
                                                cheap_values, dear_values):
    values = {CHEAP: cheap_values, DEAR: dear_values}
    _, overall = compare(study(values, {CHEAP: cheap_seconds, DEAR: dear_seconds}))
    assert overall[CHEAP].holds and overall[DEAR].holds
    assert choose(overall).setting == chosen


@pytest.mark.parametrize("difference", [0.501, -0.501])
def test_setting_just_past_the_bound_rejected(difference):
    values = {CHEAP: (10.0 + difference, -5.0), DEAR: (10.2, -5.2)}
    _, overall = compare(study(values, {CHEAP: 1.0, DEAR: 3.0}))
    assert not overall[CHEAP].holds
    assert overall[CHEAP].worst == pytest.approx(0.501)
    assert overall[CHEAP].misses == 1
    assert choose(overall).setting == DEAR


def test_setting_at_the_bound_holds():
    _, overall = compare(study({CHEAP: (10.5, -5.5)}, {CHEAP: 1.0}))
    assert overall[CHEAP].holds and choose(overall).setting == CHEAP


@pytest.mark.parametrize("first, second", [(10.9, -5.2), (10.2, -5.9)])
def test_worst_difference_of_unequal_entries_in_either_order(first, second):
    by_check, overall = compare(study({CHEAP: (first, second)}, {CHEAP: 1.0}))
    summary = overall[CHEAP]
    assert summary.worst == pytest.approx(0.9)
    assert summary.where[3] == ("0.01,0.01" if first == 10.9 else "1.5,1.5")
    assert summary.signed == pytest.approx(0.9 if first == 10.9 else -0.9)
    assert by_check[("dfxtp_1", "D setup_rising CLK")][CHEAP].worst == pytest.approx(0.9)


def test_time_per_run_over_the_same_searches():
    _, overall = compare(study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.5}))
    assert overall[CHEAP].runs == 20
    assert overall[CHEAP].per_run == pytest.approx(3.0 / 20)


def test_failed_search_does_not_hold():
    rows = study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.0})
    rows[-1] = row(CHEAP, None, slews="1.5,1.5", error="no bracket")
    _, overall = compare(rows)
    assert overall[CHEAP].missing == 1 and not overall[CHEAP].holds
    assert choose(overall) is None


def test_entry_that_every_setting_failed_is_named_and_left_out():
    rows = study({CHEAP: (10.0, -5.0), DEAR: (10.2, -5.2)}, {CHEAP: 1.0, DEAR: 3.0})
    rows[3] = row(CHEAP, None, slews="1.5,1.5", error="no bracket")
    rows[5] = row(DEAR, None, slews="1.5,1.5", error="no bracket")
    left_out = unheld(rows)
    assert [key[3] for key in left_out] == ["1.5,1.5"]
    _, overall = compare(rows, unheld=left_out)
    assert overall[CHEAP].missing == 0 and choose(overall).setting == CHEAP


def test_failed_reference_blocks_a_choice():
    rows = study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.0})
    rows[1] = row(str(REFERENCE), None, slews="1.5,1.5", error="no bracket")
    assert unheld(rows) == {}
    _, overall = compare(rows, unheld=unheld(rows))
    assert overall[CHEAP].missing == 1 and choose(overall) is None


def test_entry_left_out_of_a_setting_does_not_hold():
    rows = study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.0})[:-1]
    _, overall = compare(rows)
    assert overall[CHEAP].missing == 1 and not overall[CHEAP].holds


def test_entry_that_no_setting_holds_is_named_and_left_out():
    # the second entry misses with both settings, the first with the cheap one alone
    rows = study({CHEAP: (10.4, -3.0), DEAR: (10.2, -6.2)}, {CHEAP: 1.0, DEAR: 3.0})
    left_out = unheld(rows)
    ((key, (difference, setting)),) = left_out.items()
    assert (key[3], setting) == ("1.5,1.5", DEAR) and difference == pytest.approx(1.2)
    by_check, overall = compare(rows, unheld=left_out)
    assert overall[CHEAP].holds and choose(overall).setting == CHEAP
    assert by_check[("dfxtp_1", "D setup_rising CLK")][CHEAP].worst == pytest.approx(2.0)


def test_entry_that_one_setting_holds_stays_in():
    rows = study({CHEAP: (10.4, -3.0), DEAR: (10.2, -5.2)}, {CHEAP: 1.0, DEAR: 3.0})
    assert unheld(rows) == {}
    _, overall = compare(rows, unheld=unheld(rows))
    assert choose(overall).setting == DEAR


def test_no_reference_fails():
    rows = [row(CHEAP, 1.0)]
    with pytest.raises(ConvergenceError, match="no rows of the reference"):
        compare(rows)


def test_garbled_value_fails():
    rows = study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.0})
    rows[2]["value_ps"] = "ten"
    with pytest.raises(ConvergenceError, match="unparsed value 'ten'"):
        compare(rows)


def test_misses_are_the_entries_past_the_bound():
    rows = study({CHEAP: (10.6, -5.4), DEAR: (10.0, -5.0)}, {CHEAP: 1.0, DEAR: 1.0})
    (found,) = misses(rows)
    key, setting, value, known = found
    assert (key[3], setting, value, known) == ("0.01,0.01", CHEAP, 10.6, 10.0)


# ==============================================================================
# Scans
# ==============================================================================
@pytest.mark.parametrize("outcomes, boundary, span", [
    ("ffffpppp", 0.4, 0.0),
    ("ffpfpppp", 0.4, 0.1),
    ("fpffpfpp", 0.6, 0.4)])
def test_scan_boundary_and_span(outcomes, boundary, span):
    found = scan_figures({**row(CHEAP, 0.0), "first_ps": "0.0", "outcomes": outcomes})
    assert found[0] == pytest.approx(boundary)
    assert found[1] == pytest.approx(span)


@pytest.mark.parametrize("outcomes", ["pppp", "ffff", "ppff"])
def test_scan_with_no_crossing_gives_none(outcomes):
    assert scan_figures({**row(CHEAP, 0.0), "first_ps": "0.0", "outcomes": outcomes}) is None


@pytest.mark.parametrize("outcomes", ["", "ffxp"])
def test_garbled_scan_fails(outcomes):
    with pytest.raises(ConvergenceError, match="garbled outcomes"):
        scan_figures({**row(CHEAP, 0.0), "first_ps": "0.0", "outcomes": outcomes})


def test_scan_covers_both_boundaries():
    offsets = scan_offsets(12.0, 10.0)
    assert offsets[0] == pytest.approx(9.5e-12) and offsets[-1] == pytest.approx(12.5e-12)
    assert len(offsets) == 31


def test_scan_of_far_boundaries_takes_a_window_about_each():
    offsets = scan_offsets(-30.0, 10.0)
    assert len(offsets) == 62
    assert offsets[0] == pytest.approx(-31.5e-12) and offsets[30] == pytest.approx(-28.5e-12)
    assert offsets[31] == pytest.approx(8.5e-12) and offsets[-1] == pytest.approx(11.5e-12)


def scan(slews, outcomes, first="9.5"):
    return {**row(CHEAP, None, slews=slews), "first_ps": first, "outcomes": outcomes}


@pytest.mark.parametrize("spans", [("ffpfpppp", "ffpffppp"), ("ffpffppp", "ffpfpppp")])
def test_scan_summary_keeps_the_widest_span(spans):
    rows = study({CHEAP: (11.0, -6.0)}, {CHEAP: 1.0})
    found = scan_summary([scan("0.01,0.01", spans[0]), scan("1.5,1.5", spans[1], "-5.6")],
                         rows)[CHEAP]
    assert (found.scanned, found.alternating) == (2, 2)
    assert found.widest == pytest.approx(0.2)
    assert found.where[3] == ("1.5,1.5" if spans[1] == "ffpffppp" else "0.01,0.01")


def test_scan_summary_counts_boundaries_away_from_the_reference():
    # boundaries at 9.9, -5.4 and 10.6 ps against the reference's 10.0 and -5.0 ps
    rows = study({CHEAP: (11.0, -5.0)}, {CHEAP: 1.0})
    found = scan_summary([scan("0.01,0.01", "ffffpppp"), scan("1.5,1.5", "ffffpppp", "-5.8"),
                          scan("0.01,0.01", "fffffffffffppp", "9.5")], rows)[CHEAP]
    assert (found.scanned, found.alternating, found.away) == (3, 0, 1)


@pytest.mark.parametrize("outcomes, message", [("pppp", "no fail below a pass"),
                                               ("ffxp", "garbled outcomes")])
def test_scan_summary_refuses_a_scan_it_cannot_read(outcomes, message):
    rows = study({CHEAP: (11.0, -5.0)}, {CHEAP: 1.0})
    with pytest.raises(ConvergenceError, match=message):
        scan_summary([scan("0.01,0.01", outcomes)], rows)


def test_scan_summary_refuses_a_failed_scan():
    rows = study({CHEAP: (11.0, -5.0)}, {CHEAP: 1.0})
    with pytest.raises(ConvergenceError, match="failed: relaxed end"):
        scan_summary([{**scan("0.01,0.01", ""), "error": "relaxed end fails"}], rows)


class Counted:
    runs = 3


@pytest.mark.parametrize("fails", [False, True])
def test_timed_row_keeps_its_runs_and_the_error(fails):
    found = Counted()

    def work():
        found.runs += 4
        if fails:
            raise ConvergenceError("no bracket")
        return {"value_ps": "1.000"}
    row = timed(found, {"error": ""}, work, (ConvergenceError,))
    assert row["runs"] == 4 and float(row["seconds"]) >= 0
    assert (row["error"], "value_ps" in row) == (("no bracket", False) if fails else ("", True))


def test_timed_row_lets_other_errors_through():
    def work():
        raise KeyError("garbled")
    with pytest.raises(KeyError):
        timed(Counted(), {"error": ""}, work, (ConvergenceError,))


# ==============================================================================
# Files
# ==============================================================================
def test_rows_written_and_read(tmp_path):
    rows = study({CHEAP: (10.0, -5.0)}, {CHEAP: 1.0})
    write_rows(tmp_path / "rows.csv", FIELDS, rows)
    assert read_rows(tmp_path / "rows.csv", FIELDS) == rows


def test_missing_rows_file_fails(tmp_path):
    with pytest.raises(ConvergenceError, match="rows.csv: cannot read"):
        read_rows(tmp_path / "rows.csv", FIELDS)


def test_rows_file_without_a_column_fails(tmp_path):
    (tmp_path / "rows.csv").write_text("cell,check\ndfxtp_1,D setup_rising CLK\n")
    with pytest.raises(ConvergenceError, match="no column edge"):
        read_rows(tmp_path / "rows.csv", FIELDS)


def test_report_fails_where_no_setting_holds(tmp_path, capsys):
    # each setting holds the entry that the other misses
    rows = study({CHEAP: (11.0, -5.0), DEAR: (10.0, -6.0)}, {CHEAP: 1.0, DEAR: 3.0})
    write_rows(tmp_path / "rows.csv", FIELDS, rows)
    assert convergence.main(["report", str(tmp_path / "rows.csv")]) == 1
    assert "chosen: no setting holds every entry within 0.5 ps" in capsys.readouterr().out

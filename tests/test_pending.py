# ------------------------------------------------------------------------------
# test_pending.py    pending list rows and parked accuracy checks
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from cornereffort import pending

ROOT = Path(__file__).resolve().parents[1]


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_committed_list_parks_no_accuracy_check():
    assert pending.main([str(ROOT / "signoff/pending")]) == 0


def test_rows_skip_comments_and_blanks(tmp_path):
    path = write(tmp_path, "# heading\n\nopen:cell/sdfxtp_2  not characterised yet\n")
    assert pending.rows(path) == [(3, "open:cell/sdfxtp_2", "not characterised yet")]


@pytest.mark.parametrize("line", [
    "open:cell/sdfxtp_2",
    "  lonely-key-with-trailing-space   ",
    "=broken  reason",
])
def test_garbled_row_fails(tmp_path, line):
    path = write(tmp_path, f"open:cell/dlxtn_1  not characterised yet\n{line}\n")
    with pytest.raises(pending.PendingError, match=f"{path}:2"):
        pending.rows(path)


def test_missing_list_fails(tmp_path):
    assert pending.main([str(tmp_path / "absent")]) == 1


@pytest.mark.parametrize("key, reason, parked", [
    ("ci:reference:low_vdd/extracted",  "16% (at most 10)",                  True),
    ("open:check/unseen",               "dfxtp_4 CLK:Q rise 6.1%",           True),
    ("open:check/capacitance",          "0.12 fF",                           True),
    ("open:check/timed_paths",          "11% on shiftreg",                   True),
    ("open:check/kit_shift",            "pooled median 21% at low_vdd",      True),
    ("open:check/kit_shift",            "not built yet: needs the pool",     False),
    ("open:check/timed_paths",          "not built yet: needs specify",      False),
    ("open:check/capacitances_table",   "a row of another kind",             False),
    ("ci:liberty:sky130_fd_sc_hd__dfxtp_4/nominal/present", "6.1% unseen", False),
    ("open:cell/dfrtn_1",               "not characterised yet",             False),
])
def test_parked_accuracy(tmp_path, key, reason, parked):
    path = write(tmp_path, f"{key}  {reason}\n")
    found = pending.rows(path)
    assert bool(pending.parked_accuracy(found)) is parked
    assert pending.main([str(path)]) == (1 if parked else 0)


def test_one_parked_row_among_many_fails(tmp_path):
    path = write(tmp_path, "open:cell/dfrtn_1  not characterised yet\n"
                           "ci:reference:nominal/extracted  11%\n"
                           "open:command/sheet  not built yet\n")
    assert [key for _, key, _ in pending.parked_accuracy(pending.rows(path))] == \
        ["ci:reference:nominal/extracted"]

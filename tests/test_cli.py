# ------------------------------------------------------------------------------
# test_cli.py    commands, fit on a scratch project, and errors
# ------------------------------------------------------------------------------
import csv
import json
import re
import shutil
from pathlib import Path

import pytest

import project
from cornereffort import cells, cli, effort, store

CASES = Path(__file__).parent / "cases"
OTHER = "low_vdd" if (CASES / "run_low_vdd").is_dir() else "hot"


@pytest.mark.parametrize("command", ["specify", "sheet"])
def test_not_built_yet(command, capsys):
    assert cli.main([command, "dfxtp_1"]) != 0
    assert "not built yet" in capsys.readouterr().err


def test_unknown_corner_names_the_table(capsys):
    assert cli.main(["liberty", "--corner", "warm"]) == 1
    error = capsys.readouterr().err
    assert "corners.toml" in error and "warm" in error


def test_unknown_cell_names_the_cell(capsys):
    assert cli.main(["liberty", "--corner", "nominal", "--cells", "dfxtp_9"]) == 1
    error = capsys.readouterr().err
    assert "dfxtp_9" in error and "cells.py" in error


def test_short_names_expand():
    assert [cell.name for cell in cells.expand("dfxtp_1,sky130_fd_sc_hd__dfxtp_4")] == \
        ["sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_4"]


# ==============================================================================
# fit on a scratch project
# ==============================================================================
def recorded(corner, name):
    content = json.loads((CASES / f"run_{corner}" / name).read_text())
    content.pop("record")
    return content


def seal_run(root, corner):
    """The recorded run of a corner, sealed against the scratch project's files."""
    folder = CASES / f"run_{corner}"
    project.sealed(root, "inv_1", content=recorded(corner, "tau.json"), corner=corner,
                   chains=True)
    for path in sorted(folder.glob("sky130_fd_sc_hd__*.json")):
        short = path.stem.removeprefix("sky130_fd_sc_hd__")
        project.sealed(root, short, content=recorded(corner, path.name), corner=corner)


def fit(capsys, *arguments):
    code = cli.main(["fit", *arguments])
    out, err = capsys.readouterr()
    return code, out.splitlines(), err


def report_rows(path="effort.csv"):
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def fitted_directly(corner, arc):
    # the same recorded files fitted directly, without the CLI
    folder = CASES / f"run_{corner}"
    files = sorted(folder.glob("sky130_fd_sc_hd__*.json"))
    rows, _ = effort.fit(files, folder / "tau.json", arc)
    return {(row["cell"], row["arc"], row["edge"]): row for row in rows}


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_fit_one_corner_without_corner(scratch, capsys):
    seal_run(scratch, OTHER)
    code, out, err = fit(capsys, "--arc", "CLK:Q", "--report", "effort.csv")
    assert code == 0, err
    assert out[0] == f"fitted {OTHER}"
    assert not any("nominal" in line for line in out)

    rows = report_rows()
    assert rows and {row["corner"] for row in rows} == {OTHER}
    expected = fitted_directly(OTHER, "CLK:Q")
    assert len(rows) == len(expected)
    for row in rows:
        assert float(row["g"]) == pytest.approx(expected[(row["cell"], row["arc"],
                                                          row["edge"])]["g"], rel=1e-5)
    stored = json.loads((scratch / "effort.json").read_text())
    assert [corner["corner"] for corner in stored["corners"]] == [OTHER]


def test_fit_two_corners_without_corner(scratch, capsys):
    seal_run(scratch, OTHER)
    seal_run(scratch, "hot")
    code, out, err = fit(capsys, "--arc", "CLK:Q", "--report", "effort.csv")
    assert code == 0, err
    assert out[0] == f"fitted {', '.join(sorted([OTHER, 'hot']))}"
    assert not any("nominal" in line for line in out)

    rows = report_rows()
    for corner in (OTHER, "hot"):
        own = [row for row in rows if row["corner"] == corner]
        assert len(own) == len(fitted_directly(corner, "CLK:Q"))
    assert {row["corner"] for row in rows} == {OTHER, "hot"}


def test_fit_nominal_and_other_corner(scratch, capsys):
    seal_run(scratch, "nominal")
    seal_run(scratch, OTHER)
    code, out, err = fit(capsys, "--arc", "CLK:Q", "--report", "effort.csv")
    assert code == 0, err
    assert out[0] == f"fitted {', '.join(sorted([OTHER, 'nominal']))}"

    rows = report_rows()
    nominal = {(row["cell"], row["arc"], row["edge"]) for row in rows
               if row["corner"] == "nominal"}
    assert nominal == set(fitted_directly("nominal", "CLK:Q"))
    assert {row["cell"] for row in rows if row["corner"] == OTHER} == \
        {"sky130_fd_sc_hd__dfxtp_1"}


def test_fit_named_corner_only(scratch, capsys):
    seal_run(scratch, OTHER)
    seal_run(scratch, "hot")
    code, out, err = fit(capsys, "--corner", "hot", "--report", "effort.csv")
    assert code == 0, err
    assert out[0] == "fitted hot"
    assert {row["corner"] for row in report_rows()} == {"hot"}


def test_fit_control_cell_left_out(scratch, capsys):
    seal_run(scratch, OTHER)
    project.sealed(scratch, "inv_1", content={"arcs": []}, corner=OTHER)
    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 0, err
    assert {row["cell"] for row in report_rows()} == {"sky130_fd_sc_hd__dfxtp_1"}


@pytest.mark.parametrize("arc", ["CLK:Q when !SCE", "CLK:Q when SCE"])
def test_fit_when_form(scratch, capsys, arc):
    seal_run(scratch, "nominal")
    code, out, err = fit(capsys, "--arc", arc, "--cells", "sdfxtp_2", "--report", "x.csv")
    assert code == 0, err
    rows = report_rows("x.csv")
    assert [(row["cell"], row["arc"], row["edge"]) for row in rows] == \
        [("sky130_fd_sc_hd__sdfxtp_2", arc, "rise"), ("sky130_fd_sc_hd__sdfxtp_2", arc, "fall")]


@pytest.mark.parametrize("arc", ["CLK:Q when", "CLK:Q wen SCE"])
def test_fit_garbled_arc(scratch, capsys, arc):
    seal_run(scratch, OTHER)
    code, out, err = fit(capsys, "--arc", arc, "--report", "x.csv")
    assert code == 1
    assert err.splitlines() == [f"cornereffort fit: arc {arc!r} is not written RELATED:OUTPUT "
                                f"or RELATED:OUTPUT when COND (e.g. CLK:Q when !SCE)"]
    assert not (scratch / "x.csv").exists()


def test_fit_edited_data_refused(scratch, capsys):
    seal_run(scratch, "hot")
    seal_run(scratch, OTHER)
    path = store.data_path(".", "extracted", OTHER, "sky130_fd_sc_hd__dfxtp_1")
    text = path.read_text()
    number = re.compile(r"\d+\.\d+").search(text, text.index('"cell_rise"'))
    edited = text[:number.start()] + repr(float(number.group()) * 1.01) + text[number.end():]
    assert json.loads(edited) != json.loads(text)
    path.write_text(edited)

    code, out, err = fit(capsys, "--arc", "CLK:Q", "--report", "effort.csv")
    assert code == 1
    assert len(err.splitlines()) == 1
    assert err.startswith(f"cornereffort fit: {path}: content does not match its checksum")
    assert not (scratch / "effort.csv").exists()


def test_fit_changed_netlist_refused(scratch, capsys):
    seal_run(scratch, OTHER)
    project.netlist(scratch, "sky130_fd_sc_hd__dfxtp_1", text=".subckt changed A Y\n.ends\n")
    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 1
    assert f"{OTHER}/sky130_fd_sc_hd__dfxtp_1.json: its netlist" in err
    assert "changed since the sweep" in err


@pytest.mark.parametrize("change, key", [
    ("control netlist", "control_netlist_hash"),
    ("fanout deck",     "fanout_deck_hash"),
])
def test_fit_refuses_saturation_of_other_chains(scratch, capsys, monkeypatch, change, key):
    # the chains swept again alone (sweep --chains) after a new control netlist or deck
    seal_run(scratch, OTHER)
    if change == "control netlist":
        project.netlist(scratch, "sky130_fd_sc_hd__inv_1",
                        text=".subckt sky130_fd_sc_hd__inv_1 A Y\n* re-extracted\n.ends\n")
    else:
        decks = scratch / "decks"
        shutil.copytree(store.DECKS, decks)
        (decks / "fanout.sp").write_text((decks / "fanout.sp").read_text() + "* edited\n")
        monkeypatch.setattr(store, "DECKS", decks)
    project.sealed(scratch, "inv_1", content=recorded(OTHER, "tau.json"), corner=OTHER,
                   chains=True)

    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 1
    path = store.data_path(".", "extracted", OTHER, "sky130_fd_sc_hd__dfxtp_1")
    assert err.startswith(f"cornereffort fit: {path}: saturation points simulated at the "
                          f"s_ref of other chains than {path.with_name('tau.json')} "
                          f"({key} differs; sweep it again)")
    assert not (scratch / "effort.csv").exists()


def test_fit_folder_without_cells(scratch, capsys):
    seal_run(scratch, OTHER)
    project.sealed(scratch, "inv_1", content=recorded("hot", "tau.json"), corner="hot",
                   chains=True)
    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 1
    assert err.startswith("cornereffort fit: build/data/extracted/hot: holds tau.json but no "
                          "cell data file")


@pytest.mark.parametrize("runs", [(OTHER,), ("nominal", OTHER)])
def test_fit_named_cell_without_data(scratch, capsys, runs):
    # with nominal holding both cells, the other corner still misses dfxtp_4
    for corner in runs:
        seal_run(scratch, corner)
    code, out, err = fit(capsys, "--cells", "dfxtp_1,dfxtp_4", "--report", "effort.csv")
    assert code == 1
    assert err.startswith(f"cornereffort fit: build/data/extracted/{OTHER}/"
                          f"sky130_fd_sc_hd__dfxtp_4.json: data file not found")


def test_fit_named_corner_without_data(scratch, capsys):
    seal_run(scratch, OTHER)
    code, out, err = fit(capsys, "--corner", "hot", "--report", "effort.csv")
    assert code == 1
    assert err.startswith("cornereffort fit: build/data/extracted/hot/tau.json: "
                          "data file not found")


def test_fit_without_any_data(scratch, capsys):
    project.scratch(scratch)
    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 1
    assert err.startswith("cornereffort fit: build/data/extracted: no corner has data")


def test_fit_named_cell_at_the_corners_holding_it(scratch, capsys):
    seal_run(scratch, "nominal")
    seal_run(scratch, OTHER)
    code, out, err = fit(capsys, "--arc", "CLK:Q when !SCE", "--cells", "sdfxtp_2",
                         "--report", "x.csv")
    assert code == 0, err
    assert out[0] == "fitted nominal"
    code, out, err = fit(capsys, "--cells", "dfxtp_1", "--report", "x.csv")
    assert out[0] == f"fitted {', '.join(sorted(['nominal', OTHER]))}"


# ==============================================================================
# Output folders
# ==============================================================================
def test_fit_report_folder_that_cannot_be_made(scratch, capsys):
    seal_run(scratch, OTHER)
    Path("taken").write_text("a file where the folder should be\n")
    code, out, err = fit(capsys, "--report", "taken/effort.csv")
    assert code == 1
    assert err.splitlines() == ["cornereffort fit: taken: file exists"]
    assert not list(scratch.glob("**/effort*"))


def test_liberty_output_folder_that_cannot_be_made(scratch, capsys):
    seal_run(scratch, "nominal")
    Path("taken").write_text("a file where the folder should be\n")
    code = cli.main(["liberty", "--corner", "nominal", "--cells", "dfxtp_1", "-o", "taken/lib"])
    out, err = capsys.readouterr()
    assert code == 1
    assert err.splitlines() == ["cornereffort liberty: taken/lib: not a directory"] or \
        err.splitlines() == ["cornereffort liberty: taken: file exists"]
    assert not list(scratch.glob("**/*.lib"))


def test_fit_report_written_whole_or_not_at_all(scratch, capsys, monkeypatch):
    seal_run(scratch, OTHER)

    def broken(models, path):
        Path(path).write_text("{")
        raise OSError(28, "No space left on device", str(path))

    monkeypatch.setattr(effort, "write_json", broken)
    code, out, err = fit(capsys, "--report", "effort.csv")
    assert code == 1
    assert err.splitlines() == ["cornereffort fit: effort.json.partial: no space left on device"]
    assert not list(scratch.glob("effort*"))


# ==============================================================================
# Interrupted sweep
# ==============================================================================
def test_interrupted_sweep_exits_with_the_signal(monkeypatch, capsys):
    import signal

    from cornereffort import sweep

    def stopped(*arguments, **options):
        raise sweep.SweepInterrupted(signal.SIGTERM, "stopped by SIGTERM")

    monkeypatch.setattr(sweep, "sweep", stopped)
    assert cli.main(["sweep", "--cells", "dfxtp_1"]) == 128 + signal.SIGTERM
    assert capsys.readouterr().err == ""

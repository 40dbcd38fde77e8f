# ------------------------------------------------------------------------------
# test_cli.py    commands that are not built, and errors that name the item
# ------------------------------------------------------------------------------
import pytest

from cornereffort import cells, cli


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

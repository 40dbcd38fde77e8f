# ------------------------------------------------------------------------------
# test_corners.py    corner table against the kit and the limits files
# ------------------------------------------------------------------------------
import re
import shutil
import tomllib
from pathlib import Path

import pytest

from cornereffort import corners
from cornereffort.corners import CornerError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "corners.toml"
CASES = Path(__file__).parent / "cases"

GOOD = """kit     = "sky130A"
library = "sky130_fd_sc_hd"

[corner.nominal]
liberty = "tt_025C_1v80"
"""


def _table(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    return path


def _limits(name):
    with open(ROOT / "signoff" / name, "rb") as limits_file:
        return tomllib.load(limits_file)["corner"]


# ==============================================================================
# Shipped table
# ==============================================================================
def test_load_all_corners():
    table = corners.load(TABLE)
    assert {name: item.liberty for name, item in table.items()} == {
        "low_vdd": "ss_n40C_1v28", "nominal": "tt_025C_1v80", "hot": "tt_100C_1v80"}
    for name, item in table.items():
        assert item.name == name
        assert item.header.library == f"sky130_fd_sc_hd__{item.liberty}"


@pytest.mark.parametrize("limits", ["ci.limits.toml", "cornereffort.limits.toml",
                                    "cornereffort_plain.limits.toml"])
def test_limits_agree(limits):
    entries = _limits(limits)
    assert entries
    for entry in entries:
        header = corners.corner(entry["name"], TABLE).header
        assert header.process == entry["process"]
        assert header.vdd == pytest.approx(entry["vdd"], abs=1e-9)
        assert header.temperature == pytest.approx(entry["temp"], abs=1e-9)


def test_limits_cover_every_corner():
    assert [entry["name"] for entry in _limits("ci.limits.toml")] == ["nominal"]
    names = {entry["name"] for entry in _limits("cornereffort.limits.toml")}
    assert names == set(corners.load(TABLE))


def test_default_path(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert corners.corner("low_vdd").header.vdd == 1.28
    assert corners.lef_path().name == "sky130_fd_sc_hd.lef"


# ==============================================================================
# Broken tables
# ==============================================================================
def test_unknown_corner_fails():
    with pytest.raises(CornerError, match=r"corners\.toml: unknown corner 'fast'"):
        corners.corner("fast", TABLE)


def test_constraint_options_of_a_corner():
    found = corners.load(TABLE)
    assert found["low_vdd"].constraint_options == "method=gear reltol=1e-5 trtol=0.05"
    assert found["nominal"].constraint_options == "method=gear reltol=1e-5 trtol=1"
    assert found["nominal"].constraint_step == pytest.approx(5e-12)
    assert found["hot"].constraint_options == "method=gear reltol=1e-5 trtol=0.05"
    assert found["hot"].constraint_step == pytest.approx(20e-12)
    assert found["low_vdd"].constraint_step is None
    assert found["low_vdd"].constraint_watch == pytest.approx(400e-9)
    assert found["nominal"].constraint_watch == found["hot"].constraint_watch == 0.0


@pytest.mark.parametrize("key, value, seconds", [
    ("constraint_step", 0.1, 0.1e-12), ("constraint_step", 5, 5e-12),
    ("constraint_step", 100, 100e-12), ("constraint_watch", 0, 0.0),
    ("constraint_watch", 2.5, 2.5e-9), ("constraint_watch", 10000, 10e-6)])
def test_constraint_step_in_ps_and_watch_in_ns(tmp_path, key, value, seconds):
    text = GOOD + f"{key} = {value}\n"
    assert getattr(corners.load(_table(tmp_path, text))["nominal"], key) == \
        pytest.approx(seconds, abs=0)


@pytest.mark.parametrize("key, value, message", [
    ("constraint_step", "0.09", "outside 0.1 to 100 ps"),
    ("constraint_step", "100.1", "outside 0.1 to 100 ps"),
    ("constraint_step", "0", "outside"), ("constraint_step", "-5", "outside"),
    ("constraint_step", '"5"', "not a number of ps"), ("constraint_step", "true", "not a number"),
    ("constraint_watch", "-0.001", "outside 0 to 10000 ns"),
    ("constraint_watch", "10000.1", "outside 0 to 10000 ns"),
    ("constraint_watch", '"250"', "not a number of ns"), ("constraint_watch", "false",
                                                          "not a number")])
def test_bad_constraint_step_or_watch_fails(tmp_path, key, value, message):
    path = _table(tmp_path, GOOD + f"{key} = {value}\n")
    with pytest.raises(CornerError, match=rf"corners\.toml: corner\.nominal\.{key}.*{message}"):
        corners.load(path)


def test_missing_table_fails(tmp_path):
    path = tmp_path / "corners.toml"
    with pytest.raises(CornerError, match=rf"{re.escape(str(path))}: cannot read"):
        corners.load(path)


@pytest.mark.parametrize("old, new, item", [
    ('library = "sky130_fd_sc_hd"\n', "", "library"),
    ('liberty = "tt_025C_1v80"\n', "", "corner.nominal.liberty"),
    ('kit     = "sky130A"', 'kit     = "nokit"', "kit nokit is not under PDK_ROOT"),
    ('library = "sky130_fd_sc_hd"', 'library = "nolibrary"', "library nolibrary"),
    ('liberty = "tt_025C_1v80"\n', 'liberty = "tt_025C_1v80"\nvdd = 1.8\n', "unknown key vdd"),
    ('liberty = "tt_025C_1v80"\n', 'liberty = "tt_025C_1v80"\nconstraint_options = 1e-5\n',
     "corner.nominal.constraint_options is missing or not a string"),
    ("[corner.nominal]", "[corner.nominal", "line 4"),
])
def test_broken_table_fails(tmp_path, old, new, item):
    path = _table(tmp_path, GOOD.replace(old, new))
    with pytest.raises(CornerError, match=rf"{re.escape(str(tmp_path))}/corners\.toml: .*{item}"):
        corners.load(path)


def test_missing_pdk_root_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CornerError, match=r"corners\.toml: PDK_ROOT is not set"):
        corners.corner("nominal", _table(tmp_path, GOOD))


def test_missing_kit_file_fails(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    library.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    file = r"sky130_fd_sc_hd__tt_025C_1v80\.lib not found"
    with pytest.raises(CornerError, match=r"corners\.toml: corner nominal: .*" + file):
        corners.corner("nominal", _table(tmp_path, GOOD))


def test_misnamed_kit_file_fails(tmp_path, monkeypatch):
    library = tmp_path / "pdk" / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    library.mkdir(parents=True)
    shutil.copy(CASES / "kit_header.lib", library / "sky130_fd_sc_hd__tt_100C_1v80.lib")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    path = _table(tmp_path, GOOD.replace("tt_025C_1v80", "tt_100C_1v80"))
    with pytest.raises(CornerError, match="holds library sky130_fd_sc_hd__tt_025C_1v80"):
        corners.corner("nominal", path)

# ------------------------------------------------------------------------------
# test_store.py    data files, records and pin capacitance
# ------------------------------------------------------------------------------
import json
import re
from pathlib import Path

import pytest

from cornereffort import store
from cornereffort.store import StoreError

CELL     = "sky130_fd_sc_hd__dfxtp_1"
KIT_NAME = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def record(kit, **change):
    base = {"mode": "extracted", "corner": "nominal", "kit_file": str(kit), "kit_hash": "2" * 64,
            "netlist": f"build/netlists/extracted/{CELL}.spice",
            "netlist_hash": "0" * 64, "decks": {"cell.sp": "1" * 64}, "modules": "3" * 64,
            "options": {"constraints": True}, "grid": {}, "checksum": "",
            "run": "20261220T031500Z-1a2b3c", "cell": CELL}
    return {**base, **change}


def kit_path(tmp_path, kit="sky130A"):
    return tmp_path / kit / "libs.ref" / "sky130_fd_sc_hd" / "lib" / KIT_NAME


def data_file(tmp_path, **change):
    path = store.data_path(tmp_path, "extracted", "nominal", CELL)
    store.write(path, {"record": record(kit_path(tmp_path), **change), "cell": CELL,
                       "counts": {"loads": 1, "runs": 12}})
    return path


# ==============================================================================
# Paths
# ==============================================================================
def test_paths():
    root = Path("/project")
    assert store.netlist_path(root, "plain", CELL) == \
        root / "build" / "netlists" / "plain" / f"{CELL}.spice"
    assert store.data_path(root, "extracted", "hot", CELL) == \
        root / "build" / "data" / "extracted" / "hot" / f"{CELL}.json"
    assert store.tau_path(root, "extracted", "nominal") == \
        root / "build" / "data" / "extracted" / "nominal" / "tau.json"
    assert store.run_dir(root, "extracted", "low_vdd", 3) == \
        root / "build" / "run" / "extracted" / "low_vdd" / "worker-3"


@pytest.mark.parametrize("function, arguments", [
    (store.netlist_path, ("layout", CELL)),
    (store.data_path,    ("layout", "nominal", CELL)),
    (store.tau_path,     ("layout", "nominal")),
    (store.run_dir,      ("layout", "nominal", 1)),
])
def test_unknown_mode(function, arguments):
    with pytest.raises(StoreError, match="layout"):
        function(".", *arguments)


def test_run_id():
    assert re.fullmatch(r"\d{8}T\d{6}Z-[0-9a-f]{6}", store.run_id())


# ==============================================================================
# Reading and writing
# ==============================================================================
def test_round_trip(tmp_path):
    path = data_file(tmp_path)
    content = store.read(path, "extracted", "nominal", CELL, kit_path(tmp_path))
    assert content["record"] == record(kit_path(tmp_path), checksum=store.checksum(content))
    assert content["counts"] == {"loads": 1, "runs": 12}
    assert not list(path.parent.glob("*.partial"))


def test_read_without_checks(tmp_path):
    path = data_file(tmp_path, mode="plain", corner="hot")
    assert store.read(path)["record"]["mode"] == "plain"


def test_same_kit_other_spelling(tmp_path):
    path = data_file(tmp_path)
    spelled = tmp_path / "sky130A" / "libs.ref" / ".." / "libs.ref" / "sky130_fd_sc_hd" / \
        "lib" / KIT_NAME
    assert store.read(path, kit_file=spelled)["cell"] == CELL


@pytest.mark.parametrize("key, wanted", [
    ("mode",   "plain"),
    ("corner", "hot"),
    ("cell",   "sky130_fd_sc_hd__dfxtp_4"),
])
def test_refuses_other_record(tmp_path, key, wanted):
    path = data_file(tmp_path)
    asked = {"mode": "extracted", "corner": "nominal", "cell": CELL, key: wanted}
    with pytest.raises(StoreError) as caught:
        store.read(path, asked["mode"], asked["corner"], asked["cell"], kit_path(tmp_path))
    message = str(caught.value)
    assert str(path) in message
    assert key in message and wanted in message


def test_refuses_other_kit(tmp_path):
    path = data_file(tmp_path)
    other = kit_path(tmp_path, "nokit")
    with pytest.raises(StoreError) as caught:
        store.read(path, "extracted", "nominal", CELL, other)
    message = str(caught.value)
    assert str(path) in message
    assert "kit_file" in message and str(other) in message


def test_missing_file(tmp_path):
    path = store.data_path(tmp_path, "extracted", "nominal", CELL)
    with pytest.raises(StoreError, match=re.escape(str(path))):
        store.read(path)


@pytest.mark.parametrize("text", ['{"record": ', "", "not json"])
def test_garbled_json(tmp_path, text):
    path = tmp_path / "cell.json"
    path.write_text(text)
    with pytest.raises(StoreError, match=re.escape(str(path))):
        store.read(path)


@pytest.mark.parametrize("key", store.RECORD_KEYS)
def test_missing_record_key(tmp_path, key):
    path = tmp_path / "cell.json"
    content = {"record": record(kit_path(tmp_path)), "cell": CELL}
    del content["record"][key]
    path.write_text(json.dumps(content))
    with pytest.raises(StoreError) as caught:
        store.read(path)
    assert str(path) in str(caught.value) and key in str(caught.value)


@pytest.mark.parametrize("content", [{"cell": CELL}, {"record": None}, {"record": [1, 2]}])
def test_no_record(tmp_path, content):
    path = tmp_path / "cell.json"
    path.write_text(json.dumps(content))
    with pytest.raises(StoreError, match="no record"):
        store.read(path)


def test_top_level_not_object(tmp_path):
    path = tmp_path / "cell.json"
    path.write_text("[1, 2, 3]")
    with pytest.raises(StoreError, match=re.escape(str(path))):
        store.read(path)


# ==============================================================================
# Files read together
# ==============================================================================
def test_same_run_agrees(tmp_path):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file)},
                {"record": record(kit_file, cell="sky130_fd_sc_hd__inv_1", run="other")}]
    assert store.same_run(contents, ["first.json", "second.json"]) is None


@pytest.mark.parametrize("key, value", [
    ("mode",     "plain"),
    ("corner",   "hot"),
    ("kit_file", "/pdk/nokit/libs.ref/sky130_fd_sc_hd/lib/" + KIT_NAME),
])
def test_same_run_disagrees(tmp_path, key, value):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file)}, {"record": record(kit_file)},
                {"record": record(kit_file, **{key: value})}]
    with pytest.raises(StoreError) as caught:
        store.same_run(contents, ["first.json", "second.json", "third.json"])
    message = str(caught.value)
    assert "third.json" in message and "first.json" in message and key in message


# ==============================================================================
# Pin capacitance
# ==============================================================================
def capacitance(**entry):
    base = {"slews": [0.01, 0.1224745, 1.5], "rise": [0.00191, 0.00193, 0.00195],
            "fall": [0.00181, 0.00187, 0.00199]}
    return {"capacitance": {"CLK": {**base, **entry}}}


def test_middle_value():
    found = store.pin_capacitance(capacitance(), "CLK")
    assert found.slews == [0.01, 0.1224745, 1.5]
    assert found.rise == 0.00193
    assert found.fall == 0.00187
    assert found.mean == pytest.approx(0.0019, rel=1e-12)


def test_mean_both_orders():
    first = store.pin_capacitance(capacitance(rise=[1, 0.003, 1], fall=[1, 0.001, 1]), "CLK")
    second = store.pin_capacitance(capacitance(rise=[1, 0.001, 1], fall=[1, 0.003, 1]), "CLK")
    assert first.mean == second.mean == pytest.approx(0.002, rel=1e-12)


@pytest.mark.parametrize("entry", [
    {"rise": [0.00191, 0.00193]},
    {"rise": [0.00191, 0.00193, 0.00195, 0.00197]},
    {"rise": 0.00193},
    {"rise": None},
    {"fall": [0.00181, "0.00187", 0.00199]},
    {"fall": [0.00181, True, 0.00199]},
    {"fall": [0.00181, float("nan"), 0.00199]},
    {"fall": [0.00181, float("inf"), 0.00199]},
    {"slews": [0.01, 0.12]},
    {"rise": [0.00191, 0.0, 0.00195]},
    {"fall": [0.00181, -0.00187, 0.00199]},
])
def test_garbled_capacitance(entry):
    with pytest.raises(StoreError, match="capacitance of CLK"):
        store.pin_capacitance(capacitance(**entry), "CLK")


@pytest.mark.parametrize("data", [
    {"capacitance": {"D": {"slews": [1, 2, 3], "rise": [1, 2, 3], "fall": [1, 2, 3]}}},
    {"capacitance": {"CLK": None}},
    {"capacitance": {}},
    {},
    [],
])
def test_pin_missing(data):
    with pytest.raises(StoreError, match="capacitance of CLK: not in the data file"):
        store.pin_capacitance(data, "CLK")


@pytest.mark.parametrize("key", ["slews", "rise", "fall"])
def test_capacitance_key_missing(key):
    data = capacitance()
    del data["capacitance"]["CLK"][key]
    with pytest.raises(StoreError, match=f"capacitance of CLK: {key}"):
        store.pin_capacitance(data, "CLK")

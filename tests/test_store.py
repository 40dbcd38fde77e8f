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
            "s_ref": {"control_netlist_hash": "4" * 64, "fanout_deck_hash": "5" * 64},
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
def states_below(rise, fall):
    """D low with the given charge, D high 0.01 fF less."""
    return [{"levels": {"D": 0}, "rise": list(rise), "fall": list(fall)},
            {"levels": {"D": 1}, "rise": [v - 1e-5 for v in rise],
             "fall": [v - 1e-5 for v in fall]}]


def capacitance(**entry):
    base = {"slews": [0.01, 0.1224745, 1.5], "rise": [0.00191, 0.00193, 0.00195],
            "fall": [0.00181, 0.00187, 0.00199]}
    merged = {**base, **entry}
    if "states" not in entry:
        numbers = [merged[key] if store._three_numbers(merged.get(key)) else base[key]
                   for key in ("rise", "fall")]
        merged["states"] = states_below(*numbers)
    return {"capacitance": {"CLK": merged}}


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


@pytest.mark.parametrize("low, high", [((0.003, 0.001), (0.002, 0.004)),
                                       ((0.002, 0.004), (0.003, 0.001))])
def test_largest_state_each_edge(low, high):
    # one state is larger in rise, the other in fall, in both orders
    states = [{"levels": {"D": 0}, "rise": [1, low[0], 1], "fall": [1, low[1], 1]},
              {"levels": {"D": 1}, "rise": [1, high[0], 1], "fall": [1, high[1], 1]}]
    largest = store.largest_of_states(states)
    found = store.pin_capacitance(capacitance(states=states, **largest), "CLK")
    assert (found.rise, found.fall) == (0.003, 0.004)


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("written", [0, 1])
def test_written_not_the_largest_state(edge, written):
    # the entry written from either state where the other is larger in one edge
    states = states_below([0.00191, 0.00193, 0.00195], [0.00181, 0.00187, 0.00199])
    other = 1 - written
    states[other][edge][1] = states[written][edge][1] + 1e-6
    entry = store.largest_of_states(states)
    entry[edge] = list(states[written][edge])
    with pytest.raises(StoreError, match=f"capacitance of CLK: {edge} .* is not the "
                                         f"largest of its states"):
        store.pin_capacitance(capacitance(states=states, **entry), "CLK")


def garbled_states(change):
    data = capacitance()
    change(data["capacitance"]["CLK"]["states"])
    return data


@pytest.mark.parametrize("change, message", [
    (lambda states: states.clear(), "no states of the other inputs"),
    (lambda states: states.__setitem__(0, None), "state 0 has no levels"),
    (lambda states: states[1].pop("levels"), "state 1 has no levels"),
    (lambda states: states[1]["levels"].update(D=2), "state 1 has no levels of 0 or 1"),
    (lambda states: states[1]["levels"].update(D=True), "state 1 has no levels of 0 or 1"),
    (lambda states: states[0]["rise"].pop(), "state 0 rise must hold 3 numbers"),
    (lambda states: states[1]["fall"].__setitem__(2, "x"), "state 1 fall must hold 3 numbers"),
    (lambda states: states[1].pop("fall"), "state 1 fall must hold 3 numbers"),
    (lambda states: states[1]["levels"].update(D=0), "a state is measured twice"),
])
def test_garbled_states(change, message):
    with pytest.raises(StoreError, match=f"capacitance of CLK: {message}"):
        store.pin_capacitance(garbled_states(change), "CLK")


def test_states_missing():
    data = capacitance()
    del data["capacitance"]["CLK"]["states"]
    with pytest.raises(StoreError, match="capacitance of CLK: no states of the other inputs"):
        store.pin_capacitance(data, "CLK")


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


# ==============================================================================
# Checksum and values
# ==============================================================================
def sealed_file(tmp_path, content):
    path = store.data_path(tmp_path, "extracted", "nominal", CELL)
    store.write(path, {"record": record(kit_path(tmp_path)), "cell": CELL, **content})
    return path


def test_edited_value_fails_checksum(tmp_path):
    path = sealed_file(tmp_path, {"arcs": [{"related_pin": "CLK", "pin": "Q",
                                            "cell_rise": [[0.2715, 0.3]]}]})
    path.write_text(path.read_text().replace("0.2715", "1000000.0"))
    with pytest.raises(StoreError, match=re.escape(f"{path}: content does not match its checksum")):
        store.read(path)


def test_checksum_ignores_key_order_and_layout(tmp_path):
    path = sealed_file(tmp_path, {"counts": {"loads": 1, "runs": 12}})
    content = json.loads(path.read_text())
    path.write_text(json.dumps(dict(reversed(list(content.items())))))
    assert store.read(path)["counts"]["runs"] == 12


def arc_with(**tables):
    return {"arcs": [{"related_pin": "CLK", "pin": "Q", **tables}]}


@pytest.mark.parametrize("content, where", [
    (arc_with(cell_rise=[[0.27, float("nan")]]),            "CLK:Q cell_rise"),
    (arc_with(cell_fall=[[0.27, float("inf")]]),            "CLK:Q cell_fall"),
    (arc_with(rise_transition=[[0.02, 0.0]]),               "CLK:Q rise_transition"),
    (arc_with(fall_transition=[[0.02, -0.01]]),             "CLK:Q fall_transition"),
    (arc_with(unseen={"rise_transition": [[-0.02]]}),       "CLK:Q unseen rise_transition"),
    (arc_with(unseen={"cell_rise": [[None]]}),              "CLK:Q unseen cell_rise"),
    (arc_with(saturation={"rise": {"loads": [0.1, 0.0], "delays": [0.3, 0.3]}}),
     "CLK:Q saturation rise loads"),
    (arc_with(saturation={"fall": {"loads": [0.1], "delays": ["0.3"]}}),
     "CLK:Q saturation fall delays"),
    ({"capacitance": {"CLK": {"rise": [0.0019, -0.0019, 0.0019], "fall": [1, 1, 1]}}},
     "capacitance of CLK rise"),
    ({"capacitance": {"D": {"rise": [1, 1, 1], "fall": [1, True, 1]}}},
     "capacitance of D fall"),
    ({"capacitance": {"D": {"rise": [1, 1, 1], "fall": [1, 1, 1],
                            "states": [{"rise": [1, 1, 1], "fall": [1, 1, 1]},
                                       {"rise": [1, 0.0, 1], "fall": [1, 1, 1]}]}}},
     "capacitance of D state 1 rise"),
    ({"checks": [{"pin": "D", "timing_type": "setup_rising",
                  "rise_constraint": {"values": [[0.07, float("nan")]]}}]},
     "D setup_rising rise_constraint"),
    ({"rise": [0.1, 0.2, -0.3]},                            "fanout chain rise"),
    ({"fall_transition": [0.1, 0.0]},                       "fanout chain fall_transition"),
])
def test_bad_values_are_refused(tmp_path, content, where):
    path = sealed_file(tmp_path, content)
    with pytest.raises(StoreError, match=re.escape(f"{path}: {where}")):
        store.read(path)


def test_negative_delay_and_hold_are_kept(tmp_path):
    # the control inverter's fall at a slow input, and a hold time
    path = sealed_file(tmp_path, {**arc_with(cell_fall=[[-0.0224, 0.01]]),
                                  "checks": [{"pin": "D", "timing_type": "hold_rising",
                                              "rise_constraint": {"values": [[-0.03]],
                                                                  "history": [["clocked"]]}}]})
    assert store.read(path)["arcs"][0]["cell_fall"] == [[-0.0224, 0.01]]


def test_constraint_table_without_history_is_refused(tmp_path):
    # a file swept before histories were recorded is stale
    path = sealed_file(tmp_path, {"checks": [{"pin": "RESET_B",
                                              "timing_type": "recovery_falling",
                                              "rise_constraint": {"values": [[-0.3]]}}]})
    with pytest.raises(StoreError, match=re.escape(
            f"{path}: RESET_B recovery_falling rise_constraint has no history (swept before "
            f"histories were recorded)")):
        store.read(path)


# ==============================================================================
# Current against the disk
# ==============================================================================
@pytest.fixture
def scratch(tmp_path):
    import project
    return project.scratch(tmp_path)


def sealed_current(root, **change):
    import project
    path = project.sealed(root, "dfxtp_1", content={"counts": {"loads": 1, "runs": 12}},
                          **change)
    return path, store.read(path)


def test_current_file_passes(scratch):
    path, content = sealed_current(scratch)
    assert store.current(path, content) is content
    assert store.inputs([path], "extracted", "nominal") == [content]


def test_changed_netlist_is_refused(scratch):
    import project
    path, content = sealed_current(scratch)
    project.netlist(scratch, CELL, text=f".subckt {CELL} A Y\n* edited\n.ends\n")
    with pytest.raises(StoreError, match=re.escape(f"{path}: its netlist build/netlists/")):
        store.current(path, content)


def test_missing_netlist_is_refused(scratch):
    path, content = sealed_current(scratch)
    store.netlist_path(scratch, "extracted", CELL).unlink()
    with pytest.raises(StoreError, match="is gone"):
        store.current(path, content)


def test_netlist_at_its_recorded_path(scratch):
    # a netlist copied elsewhere in the project is hashed where the record says
    import project
    copy = scratch / "build" / "run" / "extracted" / "nominal" / "worker-1" / f"{CELL}.spice"
    copy.parent.mkdir(parents=True)
    copy.write_text(f".subckt {CELL} A Y\n* longer output\n.ends\n")
    path, content = sealed_current(scratch, netlist=str(copy.relative_to(scratch)),
                                   netlist_hash=store.file_hash(copy))
    project.netlist(scratch, CELL, text=f".subckt {CELL} A Y\n* other\n.ends\n")
    assert store.current(path, content) is content


def test_changed_deck_is_refused(scratch):
    path, content = sealed_current(scratch, decks={"cell.sp": "0" * 64})
    with pytest.raises(StoreError, match=re.escape(f"{path}: deck cell.sp has changed")):
        store.current(path, content)


def test_changed_kit_is_refused(scratch):
    path, content = sealed_current(scratch, kit_hash="0" * 64)
    with pytest.raises(StoreError, match=re.escape(f"{path}: kit file")):
        store.current(path, content)


def test_file_outside_a_project_is_refused(tmp_path):
    path = tmp_path / f"{CELL}.json"
    store.write(path, {"record": record(kit_path(tmp_path)), "cell": CELL})
    with pytest.raises(StoreError, match="not under build/data/MODE/CORNER"):
        store.current(path, store.read(path))


def test_inputs_refuse_file_of_another_cell(scratch):
    import shutil
    path, _ = sealed_current(scratch)
    other = path.with_name("sky130_fd_sc_hd__dfxtp_4.json")
    shutil.copy(path, other)
    with pytest.raises(StoreError, match=re.escape(f"{other}: record cell")):
        store.inputs([other])


def test_clocked_cell_without_chains_is_refused(scratch):
    path, _ = sealed_current(scratch)
    tau = store.tau_path(scratch, "extracted", "nominal")
    tau.unlink()
    with pytest.raises(StoreError, match=re.escape(f"{path}: no tau.json beside it")):
        store.inputs([path])


@pytest.mark.parametrize("key", ["control_netlist_hash", "fanout_deck_hash"])
def test_s_ref_of_other_chains_is_refused_with_and_without_tau(scratch, key):
    path, content = sealed_current(scratch)
    tau = store.tau_path(scratch, "extracted", "nominal")
    s_ref = {**content["record"]["s_ref"], key: "9" * 64}
    resealed = {**content, "record": {**content["record"], "s_ref": s_ref}}
    store.write(path, resealed)
    words = f"{path}: saturation points simulated at the s_ref of other chains than {tau} " \
            f"({key} differs; sweep it again)"
    with pytest.raises(StoreError, match=re.escape(words)):
        store.inputs([path])
    with pytest.raises(StoreError, match=re.escape(words)):
        store.inputs([tau, path])


def test_control_needs_no_chains(scratch):
    import project
    control = project.sealed(scratch, "inv_1", content={"counts": {"loads": 1, "runs": 1}})
    assert store.read(control)["record"]["s_ref"] is None
    assert not store.tau_path(scratch, "extracted", "nominal").exists()
    assert len(store.inputs([control])) == 1


def test_garbled_s_ref_is_refused(scratch):
    path, content = sealed_current(scratch)
    store.write(path, {**content, "record": {**content["record"], "s_ref": "garbled"}})
    with pytest.raises(StoreError, match=re.escape(f"{path}: record s_ref is 'garbled'")):
        store.inputs([path])


# ==============================================================================
# Agreement among the inputs
# ==============================================================================
@pytest.mark.parametrize("first, second", [(True, False), (False, True)])
def test_constraints_option_must_agree_both_orders(tmp_path, first, second):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file, options={"constraints": first})},
                {"record": record(kit_file, options={"constraints": None})},
                {"record": record(kit_file, options={"constraints": second})}]
    with pytest.raises(StoreError) as caught:
        store.same_run(contents, ["first.json", "control.json", "third.json"])
    message = str(caught.value)
    assert message.startswith("third.json: swept") and "first.json" in message


def test_control_without_checks_agrees(tmp_path):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file, options={"constraints": None})},
                {"record": record(kit_file, options={"constraints": False})}]
    assert store.same_run(contents, ["control.json", "cell.json"]) is None


@pytest.mark.parametrize("key, value", [
    ("decks",    {"cell.sp": "4" * 64}),
    ("kit_hash", "5" * 64),
])
def test_decks_and_kit_hash_must_agree(tmp_path, key, value):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file)}, {"record": record(kit_file, **{key: value})}]
    with pytest.raises(StoreError, match="second.json"):
        store.same_run(contents, ["first.json", "second.json"])


def test_chains_deck_beside_cell_deck_agrees(tmp_path):
    kit_file = kit_path(tmp_path)
    contents = [{"record": record(kit_file, decks={"fanout.sp": "6" * 64})},
                {"record": record(kit_file)}]
    assert store.same_run(contents, ["tau.json", "cell.json"]) is None

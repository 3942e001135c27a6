import itertools
import re
import subprocess
from pathlib import Path

import pytest

from zelign.kit import cells

ROOT = Path(__file__).resolve().parent.parent
NAMES = [driver.short for driver in cells.DRIVERS.values()]

# Output-stage gates on internal nets, each with its logic as we read it from the extracted netlist
INTERNAL = {"inv_2": {}, "buf_8": {"a_27_47": "!A"}, "nand3_2": {}, "a21oi_2": {},
            "mux2i_1": {"a_283_205": "!S"}, "xor2_1": {"a_35_297": "!(A|B)"}}


@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    names = list(cells.DRIVERS)
    done = subprocess.run(["signoff", "extract", "signoff/zelign.toml", *names, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return {cells.driver(name).short: (folder / f"{name}.spice").read_text() for name in names}


def vectors(driver):
    for levels in itertools.product((0, 1), repeat=len(driver.inputs)):
        yield dict(zip(driver.inputs, levels))


def moving_states(driver, pin):
    """[(side levels, sense)] of every side state in which the pin moves the output."""
    found = []
    others = [other for other in driver.inputs if other != pin]
    for levels in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, levels))
        low = cells.evaluate(driver.function, side | {pin: 0})
        high = cells.evaluate(driver.function, side | {pin: 1})
        if low != high:
            found.append((side, "positive_unate" if high else "negative_unate"))
    return found


def liberty_condition(sdf):
    def term(found):
        return found.group(1) if found.group(2) == "1" else f"!{found.group(1)}"

    return re.sub(r"(\w+) == 1'b([01])", term, sdf).replace("&&", "&").replace("||", "|")


# ARCS AND TIMING GROUPS

@pytest.mark.parametrize("name", NAMES)
def test_arcs_are_every_moving_side_state_with_its_sense(name):
    driver = cells.driver(name)
    expected = {(pin, tuple(sorted(side.items())), sense)
                for pin in driver.inputs for side, sense in moving_states(driver, pin)}
    found = {(arc.pin, tuple(sorted(arc.side)), arc.sense) for arc in cells.arcs(driver)}
    assert found == expected
    assert all(arc.output == driver.output for arc in cells.arcs(driver))


@pytest.mark.parametrize("name", NAMES)
def test_when_holds_exactly_on_the_side_states_of_its_group(name):
    driver = cells.driver(name)
    for group in cells.timing_groups(driver):
        states = moving_states(driver, group.pin)
        mine = [dict(arc.side) for arc in group.arcs]
        assert all(arc.pin == group.pin and arc.sense == group.sense for arc in group.arcs)
        if group.when is None:
            assert group.sdf_cond is None
            assert {sense for _, sense in states} == {group.sense}
            assert len(mine) == len(states)
            continue
        for side, sense in states:
            chosen = side in mine
            assert cells.evaluate(group.when, side) == chosen, (group.pin, group.when, side)
            assert cells.evaluate(liberty_condition(group.sdf_cond), side) == chosen, (group.pin, group.sdf_cond, side)
            assert (sense == group.sense) == chosen


@pytest.mark.parametrize("name, pins", [("xor2_1", {"A", "B"}), ("mux2i_1", {"S"}), ("inv_2", set()), ("buf_8", set()),
                                        ("nand3_2", set()), ("a21oi_2", set())])
def test_pins_that_are_not_unate_get_both_senses(name, pins):
    groups = cells.timing_groups(cells.driver(name))
    senses = {pin: sorted(group.sense for group in groups if group.pin == pin) for pin in cells.driver(name).inputs}
    assert {pin for pin, found in senses.items() if len(found) > 1} == pins
    for pin in pins:
        assert senses[pin] == ["negative_unate", "positive_unate"]


# SWITCH-LEVEL EVALUATION

@pytest.mark.parametrize("name", NAMES)
def test_node_levels_follow_the_function_for_every_input_vector(extracted, name):
    driver = cells.driver(name)
    for levels in vectors(driver):
        found = cells.node_levels(extracted[name], driver, levels)
        assert found[driver.output.lower()] == driver.evaluate(levels), levels
        for node, function in INTERNAL[name].items():
            assert found[node] == cells.evaluate(function, levels), (node, levels)


@pytest.mark.parametrize("name", NAMES)
def test_internal_nodes_of_each_cell(extracted, name):
    assert cells.internal_nodes(extracted[name], cells.driver(name)) == sorted(INTERNAL[name])


def test_mux_select_node_drives_only_stack_devices(extracted):
    driver = cells.driver("mux2i_1")
    gated = [device for device in cells.output_stage(extracted["mux2i_1"], driver) if device.gate == "a_283_205"]
    assert len(gated) == 2
    assert all("y" not in (device.drain, device.source) for device in gated)


@pytest.mark.parametrize("side, moving", [(1, []), (0, ["a_35_297"])])
def test_xor_internal_node_moves_only_with_the_other_pin_low(extracted, side, moving):
    driver = cells.driver("xor2_1")
    arc = next(arc for arc in cells.arcs(driver) if arc.pin == "A" and arc.side == (("B", side),))
    assert cells.moving_nodes(extracted["xor2_1"], driver, arc) == moving


def test_both_senses_of_the_mux_select_move_its_node(extracted):
    driver = cells.driver("mux2i_1")
    select = [arc for arc in cells.arcs(driver) if arc.pin == "S"]
    assert sorted(arc.sense for arc in select) == ["negative_unate", "positive_unate"]
    for arc in select:
        assert cells.moving_nodes(extracted["mux2i_1"], driver, arc) == ["a_283_205"]
        assert cells.risen_levels(extracted["mux2i_1"], driver, arc) == {"a_283_205": 0}


# HAND-WRITTEN NETLISTS

INVERTER = cells.driver("inv_2")
NFET, PFET = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"


def inverter(*devices):
    return "\n".join([".subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y", *devices, ".ends", ""])


def test_hand_written_inverter_evaluates():
    text = inverter(f"X0 Y A VPWR VPB {PFET}", f"X1 Y A VGND VNB {NFET}")
    assert [cells.node_levels(text, INVERTER, {"A": level})["y"] for level in (0, 1)] == [1, 0]


@pytest.mark.parametrize("text, levels, message", [
    (inverter(f"X0 Y A VPWR VPB {PFET}", f"X1 Y VPWR VGND VNB {NFET}"), {"A": 0}, "both rails"),
    (inverter(f"X0 Y A VPWR VPB {PFET}", f"X1 Y A VGND VNB {NFET}", f"X2 stack mid VGND VNB {NFET}"), {"A": 0}, "mid"),
    (inverter(f"X0 Y A VPWR VPB {PFET}"), {"A": 1}, "neither rail"),
    (inverter(f"X0 Y A VPWR VPB {PFET}", f"X1 Y A VGND VNB {NFET}"), {}, "no level for A"),
    (inverter("C0 A Y 1f"), {"A": 0}, "no MOS device"),
    (inverter(f"X0 Y A VPWR VPB {PFET}", "X1 Y A VGND VNB sky130_fd_pr__res_generic_po w=1 l=2"), {"A": 0}, "no MOS"),
    (inverter(f"X0 Y A VPWR VPB {PFET}").replace("inv_2", "buf_8"), {"A": 0}, "no .subckt"),
])
def test_bad_netlist_raises(text, levels, message):
    with pytest.raises(cells.CellError, match=message):
        cells.node_levels(text, INVERTER, levels)


# ARC OF A PIN AND SIDE STATE

NAND3 = cells.driver("nand3_2")


def test_arc_of_finds_the_arc_from_levels_or_pairs():
    found = cells.arc_of(NAND3, "A", {"C": 1, "B": 1})
    assert found in cells.arcs(NAND3)
    assert (found.name, found.sense) == ("A-B1-C1", "negative_unate")
    assert cells.arc_of(NAND3, "A", [("B", 1), ("C", 1)]) == found
    assert cells.group_of(NAND3, found).pin == "A"


# Requests of nand3_2 that name no arc, with the words of each refusal, also used by test_driver.py
BAD_REQUESTS = [
    ("A", {"B": 0, "C": 1}, "does not move"),
    ("D", {"A": 1, "B": 1, "C": 1}, "has no input D"),
    ("A", {"B": 1}, "needs a side state"),
    ("A", {"B": 1, "C": 1, "D": 0}, "needs a side state"),
    ("A", {"A": 1, "B": 1, "C": 1}, "needs a side state"),
    ("A", {"B": 1, "C": 2}, "other than 0 or 1"),
]
BAD_IDS = ["disabled", "no pin", "missing pin", "extra pin", "pin in its side", "level 2"]


@pytest.mark.parametrize("pin, side, message", BAD_REQUESTS, ids=BAD_IDS)
def test_arc_of_refuses_a_request_that_names_no_arc(pin, side, message):
    with pytest.raises(cells.CellError, match=message):
        cells.arc_of(NAND3, pin, side)

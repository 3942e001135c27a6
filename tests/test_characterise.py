import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from tests.direct import deck as direct_deck
from zelign import kit, spice
from zelign.kit import cells
from zelign.library import characterise, internal, waveforms

ROOT = Path(__file__).resolve().parent.parent
INV = "sky130_fd_sc_hd__inv_2"
VDD = 1.8


@pytest.fixture(scope="module")
def facts():
    return kit.liberty_facts(kit.corner("tt"))


@pytest.fixture(scope="module")
def netlist():
    path = ROOT / "build" / "extracted" / f"{INV}.spice"
    if not path.exists():
        done = subprocess.run(["signoff", "extract", "signoff/zelign.toml", INV, "--to", str(path.parent)],
                              cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    assert path.exists(), f"signoff extract wrote no {path}"
    return path


def inverter_arc():
    return cells.arcs(cells.driver("inv_2"))[0]


# CELL TABLE

def test_inverter_has_one_negative_arc():
    found = cells.arcs(cells.driver("inv_2"))
    assert [(arc.pin, arc.side, arc.sense) for arc in found] == [("A", (), "negative_unate")]
    assert found[0].input_edge("rise") == "fall"


def test_xor_gets_one_group_a_sense_with_its_side_state():
    groups = [group for group in cells.timing_groups(cells.driver("xor2_1")) if group.pin == "A"]
    assert [(group.sense, group.when, group.sdf_cond) for group in groups] == [
        ("positive_unate", "!B", "B == 1'b0"), ("negative_unate", "B", "B == 1'b1")]


def test_unate_pin_with_three_side_states_has_no_when():
    groups = [group for group in cells.timing_groups(cells.driver("a21oi_2")) if group.pin == "B1"]
    assert len(groups) == 1 and groups[0].when is None and len(groups[0].arcs) == 3


def test_mux_select_is_not_unate():
    senses = {group.sense: group.when for group in cells.timing_groups(cells.driver("mux2i_1")) if group.pin == "S"}
    assert senses == {"positive_unate": "A0&!A1", "negative_unate": "!A0&A1"}


@pytest.mark.parametrize("function", ["!(A&B", "A&", "A B", "A&C"])
def test_garbled_function_raises(function):
    with pytest.raises(cells.CellError):
        cells.evaluate(function, {"A": 1, "B": 0})


def test_internal_nodes_are_gates_of_the_output_stage(netlist):
    assert cells.internal_nodes(netlist.read_text(), cells.driver("inv_2")) == []
    text = (".subckt sky130_fd_sc_hd__buf_8 A VGND VNB VPB VPWR X\n"
            "X0 mid A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X1 X mid VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
            "X2 VPWR mid X VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
            ".ends\n")
    assert cells.internal_nodes(text, cells.driver("buf_8")) == ["mid"]


# MEASUREMENTS

def one_point(edge="fall"):
    return characterise.Point(inverter_arc(), edge, 100e-12, 10e-15)


# Level times of a 50 ps edge whose 50 % time is at 100 ps
LEVEL_TIMES = [f"{100e-12 + (share - 0.5) * 50e-12:.6g}" for share in waveforms.LEVELS]


def log_for(delay="2.5E-11", slew="3.0E-11", end="0.001", charge="-8.4E-15", levels=LEVEL_TIMES):
    lines = [f"p0.delay = {delay}", f"p0.slew = {slew}", f"p0.end = {end}", f"p0.charge = {charge}", "p0.out = 1e-10"]
    lines += [f"p0.level.{number} = {time}" for number, time in enumerate(levels)]
    return "\n".join(lines) + "\n"


def test_measurements_read_a_clean_log():
    point = one_point()
    found = characterise.measurements(log_for(), [point], {point.key: "p0"}, VDD)
    assert found[point.key]["delay"] == pytest.approx(25e-12)
    assert found[point.key]["charge"] == pytest.approx(8.4e-15)
    assert found[point.key]["shape"] == pytest.approx([(share - 0.5) * 50e-12 for share in waveforms.LEVELS])


def swapped(levels, first, second):
    levels = list(levels)
    levels[first], levels[second] = levels[second], levels[first]
    return levels


@pytest.mark.parametrize("log", [log_for(delay="abc"), log_for(slew=""), log_for().replace("p0.charge", "p1.charge"),
                                 log_for(end="0.19"), log_for(slew="-1e-12"), "",
                                 log_for(levels=LEVEL_TIMES[:-1]), log_for().replace("p0.level.4 ", "p1.level.4 "),
                                 log_for(levels=LEVEL_TIMES[:3] + ["nan"] + LEVEL_TIMES[4:]),
                                 log_for(levels=swapped(LEVEL_TIMES, 7, 8)),
                                 log_for(levels=LEVEL_TIMES[:5] + [LEVEL_TIMES[4]] + LEVEL_TIMES[6:])])
def test_measurements_of_a_garbled_log_raise(log):
    point = one_point()
    with pytest.raises(spice.SpiceError):
        characterise.measurements(log, [point], {point.key: "p0"}, VDD)


def test_settled_output_just_inside_the_rail_share_passes():
    point = one_point()
    found = characterise.measurements(log_for(end="0.179"), [point], {point.key: "p0"}, VDD)
    assert point.key in found


def test_deck_refuses_a_port_that_is_no_pin(tmp_path, facts):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {INV} A VGND VNB VPB VPWR Y EXTRA\n.ends\n")
    with pytest.raises(characterise.CharacteriseError):
        characterise.deck(cells.driver("inv_2"), netlist, "", [one_point()], characterise.Thresholds(facts), VDD)


# GRID

def fake_measured(arc, slews, loads, function):
    measured = {}
    for edge in characterise.EDGES:
        for slew in slews + characterise.centers(slews):
            for load in loads + characterise.centers(loads):
                value = function(slew, load)
                measured[characterise.Point(arc, edge, slew, load).key] = {"delay": value, "slew": value}
    return measured


def test_mid_point_error_just_past_the_margin_splits_and_just_under_does_not():
    arc = inverter_arc()
    driver = cells.driver("inv_2")
    slews, loads = [100e-12, 300e-12, 500e-12], [1e-15, 3e-15, 5e-15]
    # Small enough that the bound is its 2 ps floor at the centre too
    base = 10e-12
    for share, split in ((characterise.MARGIN * 1.01, True), (characterise.MARGIN * 0.99, False)):
        bump = share * characterise.bound(base)

        def function(slew, load):
            # Only the centre of the first cell is off the bilinear surface
            centre = (slew, load) == (200e-12, 2e-15)
            return base - bump if centre else base

        measured = fake_measured(arc, slews, loads, function)
        errors = characterise.mid_point_errors(driver, measured, slews, loads)
        worst = max(errors, key=lambda error: error[0])
        assert worst[0] == pytest.approx(share)
        assert worst[2]["interval"] == (0, 0)
        cuts = characterise.splits(driver, measured, slews, loads, errors)
        assert (cuts != (set(), set())) == split


@pytest.mark.parametrize("order", [(10e-12, 20e-12), (20e-12, 10e-12)])
def test_slowest_side_state_is_taken_in_either_order(order):
    driver = cells.driver("a21oi_2")
    group = next(group for group in cells.timing_groups(driver) if group.pin == "B1")
    delays = dict(zip([arc.name for arc in group.arcs], [order[0], order[1], 5e-12]))
    measured = {characterise.Point(arc, "fall", 1e-10, 1e-15).key: {"delay": delays[arc.name], "slew": delays[arc.name] * 2}
                for arc in group.arcs}
    found = characterise.slowest(measured, group.arcs, "fall", 1e-10, 1e-15)
    assert found["delay"] == 20e-12 and found["slew"] == 40e-12


def test_split_inserts_the_geometric_mean():
    assert characterise.split([1e-12, 4e-12, 16e-12], {1}) == [1e-12, 4e-12, 8e-12, 16e-12]


# AGAINST A DIRECT RUN

def measures(probe, input_edge, output_edge, first, second):
    return [f"meas tran direct_delay trig v(in) val=0.9 {input_edge}=1 targ {probe} val=0.9 {output_edge}=1",
            f"meas tran direct_slew trig {probe} val={first} {output_edge}=1 targ {probe} val={second} {output_edge}=1",
            "print direct_delay direct_slew"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_table_value_matches_a_direct_run(tmp_path, facts, netlist, edge):
    arc, slews, loads = inverter_arc(), [60e-12, 240e-12], [4e-15, 16e-15]
    thresholds = characterise.Thresholds(facts)
    header = kit.header(kit.corner("tt"), VDD, 25)
    points = [characterise.Point(arc, edge, slew, load) for slew in slews for load in loads]
    measured = characterise.simulate(cells.driver("inv_2"), netlist, header, points, thresholds, VDD,
                                     tmp_path / "session", "session", None)
    table = characterise.table(measured, arc, edge, "delay", slews, loads)
    slew_table = characterise.table(measured, arc, edge, "slew", slews, loads)

    # Straight ramp whose 20-80 % time is the slew, written here without the package's conversion
    ramp = 240e-12 / 0.6
    rising_input = edge == "fall"
    deck = direct_deck(header, netlist, INV, VDD, rising_input, ramp, "16f",
                       measures("v(out)", "rise" if rising_input else "fall", edge, 0.36 if edge == "rise" else 1.44,
                                1.44 if edge == "rise" else 0.36))
    found = spice.values(spice.run(deck, tmp_path / "direct", "direct"))
    assert table.at(240e-12, 16e-15).value == pytest.approx(spice.value(found, "direct_delay"), rel=0.02)
    assert slew_table.at(240e-12, 16e-15).value == pytest.approx(spice.value(found, "direct_slew"), rel=0.02)
    assert np.all(table.values > 0)


# INTERNAL NODES

BUFFER = cells.driver("buf_8")
NODE = "a_27_47"


@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    done = subprocess.run(["signoff", "extract", "signoff/zelign.toml", BUFFER.name, "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return folder / f"{BUFFER.name}.spice"


@pytest.fixture(scope="module")
def buffer_session(tmp_path_factory, facts, buffer):
    """Points, ids, moving nodes and log of a real two-point session of buf_8, one point an edge."""
    arc = cells.arcs(BUFFER)[0]
    nodes = characterise.moving(buffer.read_text(), BUFFER)
    points = [characterise.Point(arc, edge, 100e-12, 20e-15) for edge in characterise.EDGES]
    text, ids = characterise.deck(BUFFER, buffer, kit.header(kit.corner("tt"), VDD, 25), points,
                                  characterise.Thresholds(facts), VDD, nodes)
    return points, ids, nodes, spice.run(text, tmp_path_factory.mktemp("session"), "session")


def test_buffer_moves_its_internal_node(buffer):
    assert characterise.moving(buffer.read_text(), BUFFER) == {"A": {NODE: 0}}


def test_deck_refuses_a_node_the_netlist_does_not_have(facts, buffer):
    point = characterise.Point(cells.arcs(BUFFER)[0], "rise", 100e-12, 20e-15)
    with pytest.raises(characterise.CharacteriseError, match="no net a_1_1"):
        characterise.deck(BUFFER, buffer, "", [point], characterise.Thresholds(facts), VDD, {"A": {"a_1_1": 0}})


def test_measurements_of_the_whole_session_read_every_node(buffer_session):
    points, ids, nodes, log = buffer_session
    found = characterise.measurements(log, points, ids, VDD, nodes)
    assert all(found[point.key]["nodes"][NODE]["delay"] > 0 for point in points)


@pytest.mark.parametrize("cut", ["half", "last point", "last point's nodes"])
def test_measurements_of_a_truncated_log_raise(buffer_session, cut):
    points, ids, nodes, log = buffer_session
    last = ids[points[-1].key]
    end = {"half": len(log) // 2, "last point": log.index(f"{last}.delay"),
           "last point's nodes": log.index(f"{last}.{NODE}.delay")}[cut]
    with pytest.raises(spice.SpiceError, match="printed no value"):
        characterise.measurements(log[:end], points, ids, VDD, nodes)


def with_node_end(log, identity, volts):
    return re.sub(rf"^{identity}\.{NODE}\.end = .*$", f"{identity}.{NODE}.end = {volts}", log, flags=re.M)


# The node falls to 0 V at the rising point p0 and rises to 1.8 V at p1, each end within 0.18 V of its rail
@pytest.mark.parametrize("identity, volts, passes", [("p0", "0.179", True), ("p0", "0.181", False),
                                                     ("p1", "1.621", True), ("p1", "1.619", False),
                                                     ("p0", "1.8", False), ("p1", "0", False)])
def test_internal_node_ending_off_its_rail_raises(buffer_session, identity, volts, passes):
    points, ids, nodes, log = buffer_session
    assert [ids[point.key] for point in points] == ["p0", "p1"] and points[0].edge == "rise"
    changed = with_node_end(log, identity, volts)
    if passes:
        characterise.measurements(changed, points, ids, VDD, nodes)
        return
    with pytest.raises(spice.SpiceError, match=f"node {NODE}"):
        characterise.measurements(changed, points, ids, VDD, nodes)


# CAPACITANCE CHECK

@pytest.mark.parametrize("share, misses", [(0.049, 0), (0.051, 1), (-0.049, 0), (-0.051, 1)])
def test_capacitance_check_at_the_bound(share, misses):
    second = {"A": {"rise": 4e-15, "fall": 5e-15}}
    library = {"A": {"rise": 4e-15 * (1 + share), "fall": 5e-15}}
    rows, found = characterise.capacitance_check(library, second)
    assert [row[4] for row in rows] == pytest.approx([share, 0.0])
    assert len(found) == misses


@pytest.mark.parametrize("second", [{"A": {"rise": 4e-15}}, {"A": {"rise": 4e-15, "fall": 4e-15}}])
def test_capacitance_check_without_an_edge_or_pin_raises(second):
    library = {"A": {"rise": 4e-15, "fall": 4e-15}, "B": {"rise": 4e-15, "fall": 4e-15}}
    with pytest.raises(characterise.CharacteriseError):
        characterise.capacitance_check(library, second)


# INTERNAL NODE AGAINST A DIRECT RUN

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_internal_node_table_matches_a_direct_run(tmp_path, facts, buffer, edge):
    arc, slews, loads = cells.arcs(BUFFER)[0], [100e-12, 160e-12], [20e-15, 40e-15]
    header = kit.header(kit.corner("tt"), VDD, 25)
    nodes = characterise.moving(buffer.read_text(), BUFFER)
    points = [characterise.Point(arc, one, slew, load)
              for one in characterise.EDGES for slew in slews for load in loads]
    measured = characterise.simulate(BUFFER, buffer, header, points, characterise.Thresholds(facts), VDD,
                                     tmp_path / "session", "session", None, nodes)
    result = {"driver": BUFFER, "slews": slews, "loads": loads, "measured": measured, "nodes": nodes}
    characterise._write_json(tmp_path / "internal.json", characterise._internal_data(result, kit.corner("tt")))
    tables = internal.read(tmp_path / "internal.json", buffer)

    # The buffer's output rises on a rising input, and its internal node falls
    ramp = 140e-12 / 0.6
    rising = edge == "rise"
    deck = direct_deck(header, buffer, BUFFER.name, VDD, rising, ramp, "26f",
                       measures(f"v(xcell.{NODE})", "rise" if rising else "fall", "fall" if rising else "rise",
                                1.44 if rising else 0.36, 0.36 if rising else 1.44))
    found = spice.values(spice.run(deck, tmp_path / "direct", "direct"))

    # The node's rise and fall differ by a factor of 1.7 to 1.9, so 5 % also catches a swapped edge
    for kind in ("delay", "slew"):
        interpolated = tables.table(arc.name, edge, NODE, kind).at(140e-12, 26e-15).value
        direct = spice.value(found, f"direct_{kind}")
        assert interpolated == pytest.approx(direct, rel=0.05), (
            f"{kind} {interpolated * 1e12:.2f} ps interpolated against {direct * 1e12:.2f} ps direct, tolerance 5 %")


# SECOND CAPACITANCE RUN

# Oxide capacitance per square micron, and overlap per side and micron of width from the kit's models
COX = 8.4e-15
OVERLAP = {"n": 0.245e-15, "p": 0.0593e-15}


def test_second_capacitance_run_matches_the_library_and_the_gate_area(tmp_path, facts, netlist):
    driver = cells.driver("inv_2")
    header, thresholds = kit.header(kit.corner("tt"), VDD, 25), characterise.Thresholds(facts)
    points = [characterise.Point(arc, edge, characterise.CAPACITANCE_SLEW, characterise.LOAD_RANGE[0])
              for arc in cells.arcs(driver) for edge in characterise.EDGES]
    measured = characterise.simulate(driver, netlist, header, points, thresholds, VDD, tmp_path / "library",
                                     "library", None)
    library = characterise._capacitance({"driver": driver, "capacitance_points": points, "measured": measured}, VDD)
    second, count, ran = characterise.second_capacitance(driver, netlist, header, thresholds, VDD,
                                                         tmp_path / "second", None)
    rows, misses = characterise.capacitance_check(library, second)
    assert count == 2 and ran and len(rows) == 2 and misses == []

    # Channel at full oxide capacitance plus overlap on both sides, wiring left out
    text = netlist.read_text()
    sizes = {line.split()[0]: [float(value) for value in re.search(r"\bw=(\S+) l=(\S+)", line).groups()]
             for line in text.splitlines() if line.startswith("X")}
    estimate = 0.0
    for device in cells.transistors(text, driver):
        width, length = sizes[device.name]
        estimate += COX * width * length + 2 * OVERLAP[device.kind] * width
    for edge in characterise.EDGES:
        ratio = second["A"][edge] / estimate
        assert 2 ** -0.5 < ratio < 2 ** 0.5, (
            f"{edge} {second['A'][edge] * 1e15:.2f} fF against {estimate * 1e15:.2f} fF from the gate area, "
            f"a ratio of {ratio:.2f} outside 0.71 to 1.41, the window that a factor of 2 leaves")


# STRUCTURE RANGE

def test_largest_structure_load_is_the_met3_line_and_the_largest_pin(facts):
    # met3 in the OpenRCX nominal rules, per um: fringe 0.0562 fF at 0.3 um plus the open side, coupling 0.1103 fF
    hand = 2000 * (0.05619908 + 2 * 0.110251) * 1e-15
    pins = {"one": {"A": {"rise": 2e-15, "fall": 3e-15}}, "two": {"B": {"rise": 7e-15, "fall": 1e-15}}}
    for order in (pins, dict(reversed(pins.items()))):
        span = characterise.structure_range(kit.corner("tt"), characterise.Thresholds(facts), order)
        assert span["layer"] == "met3"
        assert span["line"] == pytest.approx(hand, rel=1e-6)
        assert span["load"] == pytest.approx(hand + 7e-15, rel=1e-6)
    # A 100 ps and a 300 ps ramp between the 20 % and 80 % thresholds
    assert span["slews"] == pytest.approx((60e-12, 180e-12))


@pytest.mark.parametrize("load, low, high, holds", [
    (600e-15, 60e-12, 180e-12, True),
    (600.1e-15, 60e-12, 180e-12, False),
    (500e-15, 4.9e-12, 180e-12, False),
    (500e-15, 60e-12, 1.5001e-9, False)])
def test_grid_must_hold_the_structure_range(load, low, high, holds):
    span = {"load": load, "layer": "met3", "slews": (low, high)}
    slews, loads = [5e-12, 1.5e-9], [0.5e-15, 600e-15]
    if holds:
        characterise.spans(span, slews, loads)
    else:
        with pytest.raises(characterise.CharacteriseError):
            characterise.spans(span, slews, loads)

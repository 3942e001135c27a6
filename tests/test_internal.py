import json

import pytest

from zelign import kit
from zelign.kit import cells
from zelign.library import characterise, internal

BUFFER = cells.driver("buf_8")
ARC = cells.arcs(BUFFER)[0]
SLEWS, LOADS = [100e-12, 200e-12, 400e-12], [10e-15, 20e-15, 50e-15]
# Every corner differs, so a swapped axis or corner changes the value
PICOSECONDS = [[10, 14, 23], [13, 18, 29], [19, 25, 37]]
OFFSETS = {("rise", "delay"): 0, ("rise", "slew"): 100, ("fall", "delay"): 200, ("fall", "slew"): 300}

NFET, PFET = "sky130_fd_pr__nfet_01v8 w=0.65 l=0.15", "sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"


def netlist(tmp_path, node="mid"):
    path = tmp_path / "buf_8.spice"
    path.write_text("\n".join([f".subckt {BUFFER.name} A VGND VNB VPB VPWR X",
                               f"X0 {node} A VGND VNB {NFET}", f"X1 {node} A VPWR VPB {PFET}",
                               f"X2 X {node} VGND VNB {NFET}", f"X3 X {node} VPWR VPB {PFET}", ".ends", ""]))
    return path


def data():
    measured = {}
    for edge in characterise.EDGES:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                values = {kind: (PICOSECONDS[i][j] + OFFSETS[edge, kind]) * 1e-12 for kind in ("delay", "slew")}
                measured[characterise.Point(ARC, edge, slew, load).key] = {"nodes": {"mid": values}}
    result = {"driver": BUFFER, "slews": SLEWS, "loads": LOADS, "measured": measured, "nodes": {ARC.name: {"mid": 0}}}
    return characterise._internal_data(result, kit.corner("tt"))


def written(tmp_path, change=None):
    found = data()
    if change:
        change(found)
    path = tmp_path / "internal.json"
    path.write_text(json.dumps(found))
    return path


# INTERPOLATION

@pytest.mark.parametrize("edge, kind", list(OFFSETS))
def test_table_off_grid_in_the_last_interval(tmp_path, edge, kind):
    tables = internal.read(written(tmp_path), netlist(tmp_path))
    found = tables.table(ARC.name, edge, "mid", kind).at(250e-12, 44e-15)

    # Slew 250 ps is a quarter of the way from 200 to 400 ps, load 44 fF four fifths from 20 to 50 fF
    expected = 0.75 * 0.2 * 18 + 0.75 * 0.8 * 29 + 0.25 * 0.2 * 25 + 0.25 * 0.8 * 37
    assert expected == pytest.approx(28.75)
    assert found.value == pytest.approx((expected + OFFSETS[edge, kind]) * 1e-12)
    assert not found.extrapolated
    assert tables.risen(ARC.name) == {"mid": 0}


@pytest.mark.parametrize("arc, node", [(ARC.name, "other"), ("B", "mid")])
def test_lookup_of_an_arc_or_node_without_tables_raises(tmp_path, arc, node):
    tables = internal.read(written(tmp_path))
    with pytest.raises(internal.InternalError):
        tables.table(arc, "rise", node, "delay")


# AGAINST THE NETLIST

def test_netlist_without_the_node_raises(tmp_path):
    with pytest.raises(internal.InternalError, match="no net mid"):
        internal.read(written(tmp_path), netlist(tmp_path, node="inner"))


def no_moving_node(found):
    found["arcs"][0]["risen"] = {}
    found["arcs"][0]["tables"] = {"rise": {}, "fall": {}}


@pytest.mark.parametrize("change", [lambda found: found["arcs"][0]["risen"].update(mid=1), no_moving_node,
                                    lambda found: found["arcs"].clear()])
def test_moving_set_that_disagrees_with_the_netlist_raises(tmp_path, change):
    path = written(tmp_path, change)
    internal.read(path)
    with pytest.raises(internal.InternalError):
        internal.read(path, netlist(tmp_path))


# GARBLED FILES

def drop(*keys):
    def change(found):
        for key in keys[:-1]:
            found = found[key]
        del found[keys[-1]]
    return change


@pytest.mark.parametrize("change", [
    drop("index_2_load"), drop("corner"), drop("arcs", 0, "risen"), drop("arcs", 0, "tables", "fall"),
    drop("arcs", 0, "tables", "rise", "mid", "slew"),
    drop("arcs", 0, "tables", "rise", "mid", "delay", 2),
    drop("arcs", 0, "tables", "rise", "mid", "delay", 2, 2),
    lambda found: found["arcs"][0]["tables"]["rise"].update(other=found["arcs"][0]["tables"]["rise"]["mid"]),
    lambda found: found["arcs"][0]["tables"]["fall"]["mid"]["slew"][0].__setitem__(1, None),
])
def test_garbled_file_raises(tmp_path, change):
    with pytest.raises(internal.InternalError):
        internal.read(written(tmp_path, change))


def test_unreadable_or_missing_file_raises(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text()[:len(path.read_text()) // 2])
    with pytest.raises(internal.InternalError, match="does not read"):
        internal.read(path)
    with pytest.raises(internal.InternalError, match="does not exist"):
        internal.read(tmp_path / "missing.json")

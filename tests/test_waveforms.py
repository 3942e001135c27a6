import json

import numpy as np
import pytest

from tests.direct import deck as direct_deck
from zelign import kit, spice
from zelign.kit import cells
from zelign.library import characterise, waveforms

INVERTER = cells.driver("inv_2")
ARC = cells.arcs(INVERTER)[0]
SLEWS, LOADS = [100e-12, 200e-12, 400e-12], [10e-15, 20e-15, 50e-15]
# Every corner differs, so a swapped axis or corner changes the value
PICOSECONDS = [[10, 14, 23], [13, 18, 29], [19, 25, 37]]
# The falling edge is stretched otherwise, so a swapped edge changes every level but the middle one
STRETCH = {"rise": 2, "fall": 3}
SHARES = np.array(waveforms.LEVELS) - 0.5
VDD = 1.8


def data():
    measured = {}
    for edge in characterise.EDGES:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                shape = [PICOSECONDS[i][j] * share * STRETCH[edge] * 1e-12 for share in SHARES]
                measured[characterise.Point(ARC, edge, slew, load).key] = {"shape": shape}
    result = {"driver": INVERTER, "slews": SLEWS, "loads": LOADS, "measured": measured}
    return characterise._waveform_data(result, kit.corner("tt"))


def written(tmp_path, change=None):
    found = data()
    if change:
        change(found)
    path = tmp_path / "waveforms.json"
    path.write_text(json.dumps(found))
    return path


# INTERPOLATION

@pytest.mark.parametrize("edge", characterise.EDGES)
def test_shape_off_grid_in_the_last_interval(tmp_path, edge):
    tables = waveforms.read(written(tmp_path))
    times, extrapolated = tables.shape(ARC.name, edge, 250e-12, 44e-15)

    # Slew 250 ps is a quarter of the way from 200 to 400 ps, load 44 fF four fifths from 20 to 50 fF
    expected = 0.75 * 0.2 * 18 + 0.75 * 0.8 * 29 + 0.25 * 0.2 * 25 + 0.25 * 0.8 * 37
    assert expected == pytest.approx(28.75)
    assert times == pytest.approx(expected * SHARES * STRETCH[edge] * 1e-12)
    assert not extrapolated


def test_shape_outside_the_grid_is_extrapolated_and_reported(tmp_path):
    tables = waveforms.read(written(tmp_path))
    times, extrapolated = tables.shape(ARC.name, "rise", 800e-12, 50e-15)

    # Slew 800 ps is three times the last interval, 200 to 400 ps, past 200 ps, at the last load
    expected = (1 - 3) * 29 + 3 * 37
    assert expected == 53
    assert times == pytest.approx(expected * SHARES * STRETCH["rise"] * 1e-12)
    assert extrapolated


def test_extrapolated_shape_that_folds_over_raises(tmp_path):
    def narrowing(found):
        # Level times that close up with the slew, so they cross over past the largest slew
        rows = found["arcs"][0]["tables"]["rise"]
        for i, row in enumerate(rows):
            for j in range(len(row)):
                row[j] = list(SHARES * (3 - i) * 1e-12)

    tables = waveforms.read(written(tmp_path, narrowing))
    tables.shape(ARC.name, "rise", 400e-12, 20e-15)
    with pytest.raises(waveforms.WaveformError, match="interpolated times"):
        tables.shape(ARC.name, "rise", 2e-9, 20e-15)


# GARBLED FILES

def drop(*keys):
    def change(found):
        for key in keys[:-1]:
            found = found[key]
        del found[keys[-1]]
    return change


def put(value, *keys):
    def change(found):
        for key in keys[:-1]:
            found = found[key]
        found[keys[-1]] = value
    return change


def swap_levels(found):
    times = found["arcs"][0]["tables"]["fall"][1][2]
    times[3], times[4] = times[4], times[3]


@pytest.mark.parametrize("change", [
    drop("levels"), drop("index_1_slew"), drop("corner"), drop("arcs", 0, "name"),
    put([0.1, 0.5, 0.9], "levels"), put([0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.99], "levels"),
    drop("arcs", 0, "tables"), drop("arcs", 0, "tables", "fall"),
    drop("arcs", 0, "tables", "rise", 2), drop("arcs", 0, "tables", "rise", 2, 2),
    drop("arcs", 0, "tables", "rise", 2, 2, 5), put([1e-12] * 13, "arcs", 0, "tables", "rise", 2, 2, 5),
    put(None, "arcs", 0, "tables", "fall", 0, 1, 4), put(float("inf"), "arcs", 0, "tables", "fall", 0, 1, 4),
    put(float("nan"), "arcs", 0, "tables", "rise", 1, 1, 0), put("1e-12", "arcs", 0, "tables", "rise", 1, 1, 0),
    swap_levels,
])
def test_garbled_file_raises(tmp_path, change):
    path = written(tmp_path, change)
    with pytest.raises(waveforms.WaveformError, match="waveforms.json"):
        waveforms.read(path)


def test_unreadable_or_missing_file_raises(tmp_path):
    path = written(tmp_path)
    path.write_text(path.read_text()[:len(path.read_text()) // 2])
    with pytest.raises(waveforms.WaveformError, match="does not read"):
        waveforms.read(path)
    with pytest.raises(waveforms.WaveformError, match="missing.json does not exist"):
        waveforms.read(tmp_path / "missing.json")


def test_lookup_of_an_arc_without_tables_raises(tmp_path):
    tables = waveforms.read(written(tmp_path))
    with pytest.raises(waveforms.WaveformError, match="no tables for arc B"):
        tables.shape("B", "rise", 200e-12, 20e-15)


# AGAINST A DIRECT RUN

def measures(low, high):
    return [f"meas tran direct_low when v(out)={low} cross=last", "meas tran direct_middle when v(out)=0.9 cross=last",
            f"meas tran direct_high when v(out)={high} cross=last", "let direct_lower = direct_low - direct_middle",
            "let direct_upper = direct_high - direct_middle", "print direct_lower direct_upper"]


@pytest.mark.parametrize("edge", characterise.EDGES)
def test_shape_at_a_grid_point_matches_a_direct_run(tmp_path, extracted_netlists, edge):
    netlist = extracted_netlists / f"{INVERTER.name}.spice"
    slews, loads = [60e-12, 240e-12], [4e-15, 16e-15]
    header = kit.header(kit.corner("tt"), VDD, 25)
    points = [characterise.Point(ARC, one, slew, load) for one in characterise.EDGES for slew in slews for load in loads]
    measured = characterise.simulate(INVERTER, netlist, header, points,
                                     characterise.Thresholds(kit.liberty_facts(kit.corner("tt"))), VDD,
                                     tmp_path / "session", "session", None)
    result = {"driver": INVERTER, "slews": slews, "loads": loads, "measured": measured}
    characterise._write_json(tmp_path / "waveforms.json", characterise._waveform_data(result, kit.corner("tt")))
    times, extrapolated = waveforms.read(tmp_path / "waveforms.json").shape(ARC.name, edge, 240e-12, 16e-15)

    # Straight ramp whose 20-80 % time is the slew, written here without the package's conversion. The output
    # of the inverter falls on a rising input, and its 20 % level is 1.44 V on a falling edge.
    ramp = 240e-12 / 0.6
    rising_input = edge == "fall"
    deck = direct_deck(header, netlist, INVERTER.name, VDD, rising_input, ramp, "16f",
                       measures(0.36 if edge == "rise" else 1.44, 1.44 if edge == "rise" else 0.36), step="0.2p")
    found = spice.values(spice.run(deck, tmp_path / "direct", "direct"))
    assert not extrapolated
    for share, kind in ((0.2, "lower"), (0.8, "upper")):
        read = times[waveforms.LEVELS.index(share)]
        direct = spice.value(found, f"direct_{kind}")
        assert read == pytest.approx(direct, rel=0.02, abs=1e-12), (
            f"{share:.0%} level {read * 1e12:.2f} ps from the table against {direct * 1e12:.2f} ps direct, "
            "tolerance 1 ps or 2 %")

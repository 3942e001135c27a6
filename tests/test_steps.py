import contextlib
import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from zelign import kit
from zelign.estimate import driver, steps
from zelign.library import internal, liberty
from zelign.library.liberty import THRESHOLDS

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.8
CELL = "made_up_1"
SLEWS, LOADS = [10e-12, 50e-12, 200e-12], [1e-15, 5e-15, 20e-15]
# Every corner differs, and the fall tables are the rise ones times FALL_SHARE
DELAY_PS = [[20, 35, 80], [28, 44, 95], [61, 79, 130]]
SLEW_PS = [[15, 30, 90], [22, 38, 104], [50, 66, 140]]
FALL_SHARE = 1.5
MODELS = {"nfet_01v8": "made-up model"}

# The pin A and one internal node N1, which falls once A has risen
MADE_UP = driver.Drive(CELL, "A", "A-B1", "negative_unate", None, (), ("A", "N1"), (1, 0), (("B", 1),))


def _tables(delay_ps=DELAY_PS, slew_ps=SLEW_PS):
    def node(share):
        return {"n1": {kind: liberty.Table(SLEWS, LOADS, np.array(values, float) * share * 1e-12)
                       for kind, values in (("delay", delay_ps), ("slew", slew_ps))}}

    arc = {"risen": {"n1": 0}, "tables": {"rise": node(1.0), "fall": node(FALL_SHARE)}}
    return internal.InternalTables(CELL, "tt", {"A-B1": arc})


def _inputs(derate=1.0, internal_tables=None, library=None):
    facts = kit.liberty_facts(kit.corner("tt"))
    thresholds = {key: float(facts[key]) for key in THRESHOLDS} | {"slew_derate_from_library": derate}
    return steps.Inputs(structure=None, network=None, library=library, victim=MADE_UP, aggressor=MADE_UP,
                        models=MODELS, vdd=VDD, thresholds=thresholds,
                        internal={CELL: _tables()} if internal_tables is None else internal_tables)


def _bilinear(values, slew, load):
    i, j = int(slew > SLEWS[1]), int(load > LOADS[1])
    u = (slew - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    v = (load - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return ((1 - u) * (1 - v) * values[i][j] + (1 - u) * v * values[i][j + 1]
            + u * (1 - v) * values[i + 1][j] + u * v * values[i + 1][j + 1])


def _full(slew, derate):
    """Full swing of a ramp whose 20 % to 80 % Liberty slew is slew."""
    return slew * derate / 0.6


# GATE WAVES

# Slew 20 ps is a quarter of the way from 10 to 50 ps and load 4 fF three quarters from 1 to 5 fF, slew 170 ps
# four fifths from 50 to 200 ps and load 8 fF one fifth from 5 to 20 fF
@pytest.mark.parametrize("slew_ps, load_ff, delay_ps", [(20, 4, 33.4375), (170, 8, 82.2)], ids=["first", "last"])
@pytest.mark.parametrize("risen, line_edge", [(0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")])
@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_internal_node_ramp_follows_its_tables(slew_ps, load_ff, delay_ps, risen, line_edge, derate):
    assert _bilinear(DELAY_PS, slew_ps * 1e-12, load_ff * 1e-15) == pytest.approx(delay_ps)
    drive = dataclasses.replace(MADE_UP, risen=(1, risen))
    full = _full(slew_ps * 1e-12, derate)
    waves, extrapolated = steps.gate_waves(_inputs(derate), drive, full, line_edge, load_ff * 1e-15)
    assert not extrapolated

    # Negative unate, so the pin rises where the line falls
    input_rising = line_edge == "fall"
    pin = waves(np.array([-full / 2, 0.0, full / 2]))[0]
    assert pin == pytest.approx([0.0, VDD / 2, VDD] if input_rising else [VDD, VDD / 2, 0.0])

    share = (FALL_SHARE if line_edge == "fall" else 1.0) * 1e-12
    middle = _bilinear(DELAY_PS, slew_ps * 1e-12, load_ff * 1e-15) * share
    span = _bilinear(SLEW_PS, slew_ps * 1e-12, load_ff * 1e-15) * share * derate
    levels = [0.2, 0.5, 0.8] if (risen == 1) == input_rising else [0.8, 0.5, 0.2]
    node = waves(np.array([middle - span / 2, middle, middle + span / 2]))[1]
    assert node == pytest.approx(VDD * np.array(levels), abs=1e-9)


@pytest.mark.parametrize("load, outside", [(LOADS[-1], False), (LOADS[-1] * 1.005, True)])
def test_internal_node_past_the_load_grid_is_flagged(load, outside):
    _, extrapolated = steps.gate_waves(_inputs(), MADE_UP, _full(30e-12, 1.0), "rise", load)
    assert extrapolated is outside


def test_pin_alone_needs_no_tables():
    drive = dataclasses.replace(MADE_UP, moving=("A",), risen=(1,))
    waves, extrapolated = steps.gate_waves(_inputs(internal_tables={}), drive, 100e-12, "rise", 3e-15)
    assert waves(np.array([0.0]))[0] == pytest.approx([VDD / 2]) and not extrapolated


@pytest.mark.parametrize("change", [{"cell": "other_1"}, {"arc": "A-B0"}, {"moving": ("A", "N2")}])
def test_drive_that_the_tables_lack_fails(change):
    with pytest.raises(steps.EstimateError):
        steps.gate_waves(_inputs(), dataclasses.replace(MADE_UP, **change), 100e-12, "rise", 3e-15)


@pytest.mark.parametrize("kind", ["delay", "slew"])
@pytest.mark.parametrize("value_ps, fails", [(0.0, True), (-1.0, True), (1e-3, False)])
def test_internal_node_without_a_positive_time_or_slew_fails(kind, value_ps, fails):
    inputs = _inputs(internal_tables={CELL: _tables(**{f"{kind}_ps": [[value_ps] * 3] * 3})})
    with pytest.raises(steps.EstimateError) if fails else contextlib.nullcontext():
        steps.gate_waves(inputs, MADE_UP, 100e-12, "rise", 3e-15)


# TIMING GROUP

XOR = "sky130_fd_sc_hd__xor2_1"


@pytest.fixture(scope="module")
def library():
    return liberty.read(ROOT / "lib" / "zelign_hd_tt.lib")


def _xor(side):
    path = ROOT / "build" / "extracted" / f"{XOR}.spice"
    _, devices = driver.read_netlist(path, XOR)
    return driver.drive(path.read_text(), XOR, "A", side, devices)


@pytest.mark.parametrize("side, sense, when", [({"B": 0}, "positive_unate", "!B"), ({"B": 1}, "negative_unate", "B")])
def test_timing_picks_the_group_of_the_drive_sense(library, side, sense, when):
    found = steps.timing(_inputs(library=library), _xor(side))
    assert (found.pin, found.related_pin, found.sense, found.when) == ("X", "A", sense, when)


@pytest.mark.parametrize("side, when", [({"B": 0}, "B"), ({"B": 0}, None), ({"B": 1}, "!B")])
def test_timing_of_a_drive_whose_when_differs_fails(library, side, when):
    with pytest.raises(steps.EstimateError, match="needs"):
        steps.timing(_inputs(library=library), dataclasses.replace(_xor(side), when=when))


def test_timing_of_a_cell_the_library_lacks_fails(library):
    with pytest.raises(steps.EstimateError):
        steps.timing(_inputs(library=dataclasses.replace(library, cells={})), _xor({"B": 0}))


# HOLDING RESISTANCE

@pytest.mark.parametrize("sense, line_edge, settled, pin, output", [
    ("negative_unate", "rise", False, 1, 0.0), ("negative_unate", "rise", True, 0, VDD),
    ("negative_unate", "fall", False, 0, VDD), ("negative_unate", "fall", True, 1, 0.0),
    ("positive_unate", "rise", False, 0, 0.0), ("positive_unate", "rise", True, 1, VDD)])
def test_holding_sets_each_moving_gate_at_its_level(monkeypatch, sense, line_edge, settled, pin, output):
    calls = []
    monkeypatch.setattr(driver, "holding_resistance", lambda *given: calls.append(given) or 1234.0)

    # N1 moves against the pin, N2 with it
    drive = dataclasses.replace(MADE_UP, sense=sense, moving=("A", "N1", "N2"), risen=(1, 0, 1))
    assert steps.holding(_inputs(), drive, line_edge, settled) == 1234.0
    gates = tuple(VDD * level for level in (pin, 1 - pin, pin))
    assert calls == [((), MODELS, VDD, ("A", "N1", "N2"), {"B": 1}, gates, output)]


# NOISE FAILURE

RESULT = {"structure": "s", "status": "ok", "reason": None, "worst": {}, "ceff": {"victim": [1e-15, 2e-15]}}


@pytest.mark.parametrize("glitches", [{"near": VDD / 2 - 1e-6, "far": 0.3}, {"near": 0.3, "far": VDD / 2 - 1e-6}])
def test_glitch_just_below_half_vdd_is_no_failure(glitches):
    assert steps.noise_failure(RESULT, glitches, VDD) is None


@pytest.mark.parametrize("glitches, heights", [({"near": VDD / 2, "far": 0.3}, "near 0.900 V, far 0.300 V"),
                                               ({"near": 0.3, "far": VDD / 2}, "near 0.300 V, far 0.900 V")])
def test_glitch_at_half_vdd_at_either_end_is_a_noise_failure(glitches, heights):
    found = steps.noise_failure(RESULT, glitches, VDD)
    assert found == {"structure": "s", "status": "noise_failure", "ceff": RESULT["ceff"], "glitch": glitches,
                     "reason": f"quiet-victim glitch reaches vdd/2 ({heights})"}


@pytest.mark.parametrize("glitches", [{"near": math.nan, "far": 0.3}, {"near": 0.3, "far": math.nan},
                                      {"near": 0.3}, {}])
def test_garbled_glitch_fails(glitches):
    with pytest.raises(steps.EstimateError):
        steps.noise_failure(RESULT, glitches, VDD)

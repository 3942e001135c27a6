from pathlib import Path

import numpy as np
import pytest

from tests.test_cells import BAD_IDS, BAD_REQUESTS
from zelign import kit, spice
from zelign.estimate import driver
from zelign.devices import conditions
from zelign.kit import cells

INVERTER = """* made-up inverter in the extracted form
.subckt cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends cell
"""


class Linear:
    """Device whose current is g (Vgs - 0.4) Vds above threshold, so every resistance is known."""

    def __init__(self, scale):
        self.scale = scale

    def current(self, vgs, vds, vbs, w_um, l_um):
        return self.scale * w_um * np.maximum(vgs - 0.4, 0.0) * vds


MODELS = {"nfet_01v8": Linear(1e-3), "pfet_01v8_hvt": Linear(5e-4)}


def devices(tmp_path, text=INVERTER):
    path = tmp_path / "cell.spice"
    path.write_text(text)
    return driver.read_netlist(path, "cell")


def test_netlist_gives_ports_and_devices(tmp_path):
    ports, found = devices(tmp_path)
    assert ports == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert [(one.kind, one.w_um) for one in found] == [("p", 1.0), ("n", 0.65)]


@pytest.mark.parametrize("text", ["", ".subckt cell A Y\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt l=0.15\n.ends\n",
                                  ".subckt other A Y\n.ends\n"])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(driver.DriverError):
        devices(tmp_path, text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(driver.DriverError):
        driver.read_netlist(tmp_path / "none.spice", "cell")


def test_holding_resistance_by_hand(tmp_path):
    _, found = devices(tmp_path)

    # Input high: only the NMOS conducts, R = 1 / (g w (Vgs - Vt))
    held = driver.holding_resistance(found, MODELS, 1.8, "A", {}, 1.8, 0.0)
    assert held == pytest.approx(1 / (1e-3 * 0.65 * 1.4), rel=1e-3)

    # Input low: only the PMOS
    held = driver.holding_resistance(found, MODELS, 1.8, "A", {}, 0.0, 1.8)
    assert held == pytest.approx(1 / (5e-4 * 1.0 * 1.4), rel=1e-3)


@pytest.mark.parametrize("noise", [0.2, -0.2])
def test_secant_of_a_linear_device_is_its_resistance(tmp_path, noise):
    _, found = devices(tmp_path)
    result = driver.secant_values(found, MODELS, 1.8, "A", {}, [1.8, 1.8], [0.5, 0.5], [noise, 1e-5])
    assert result == pytest.approx([1 / (1e-3 * 0.65 * 1.4)] * 2, rel=1e-3)


class Square:
    """Device whose current is k Vds^2, so its secant over a noise n at Vds = v is 1 / (k (2 v + n))."""

    def __init__(self, scale):
        self.scale = scale

    def current(self, vgs, vds, vbs, w_um, l_um):
        return self.scale * vds**2


def test_secant_has_no_step_at_the_noise_floor(tmp_path):
    """inv_2-A-rise_inv_2_fast_met1_1800um_300ps_100ps did not settle in step 6 because the
    resistance below the floor was the fitted R_D(T_X), not the device's own tangent."""
    _, found = devices(tmp_path)
    models = {"nfet_01v8": Square(1e-3), "pfet_01v8_hvt": Square(0.0)}
    floor = driver.NOISE_FLOOR_V
    noise = np.array([0.999 * floor, 1.001 * floor, -0.999 * floor, -1.001 * floor])
    result = driver.secant_values(found, models, 1.8, "A", {}, np.full(4, 1.8), np.full(4, 0.5), noise)
    tangent = 1 / (1e-3 * 2 * 0.5)
    assert result == pytest.approx([tangent] * 4, rel=2 * floor / 0.5)
    assert result[1] == pytest.approx(1 / (1e-3 * (2 * 0.5 + noise[1])), rel=1e-9)


def test_gate_on_an_inner_node_fails(tmp_path):
    text = INVERTER.replace("X1 VGND A Y", "X1 VGND inner Y")
    _, found = devices(tmp_path, text)
    with pytest.raises(driver.DriverError):
        driver.conducting(found, {}, "Y", "A")


def test_region_b_with_too_few_valid_points_fails(tmp_path):
    _, found = devices(tmp_path)

    # Input below both thresholds' reach: neither device conducts
    with pytest.raises(driver.DriverError):
        driver.output_resistance(found, {"nfet_01v8": Linear(1e-3), "pfet_01v8_hvt": Linear(0.0)}, 1.8, "A", {},
                                 lambda t: 0.2, lambda t: 0.9, (0.0, 1e-10), (-1e-10, 2e-10))


def test_region_b_fit_and_the_values_outside_it(tmp_path):
    _, found = devices(tmp_path)
    rising = lambda t: np.clip(1.8 * (t + 5e-11) / 1e-10, 0, 1.8)
    falling = lambda t: np.clip(1.8 - 1.8 * t / 2e-10, 0, 1.8)
    resistance = driver.output_resistance(found, MODELS, 1.8, "A", {}, rising, falling, (4e-11, 1.6e-10),
                                          (-2e-10, 4e-10))
    assert resistance.points == driver.POINTS
    late = resistance.at(np.array([3.9e-10]))[0]
    assert late == pytest.approx(1 / (1e-3 * 0.65 * 1.4), rel=1e-2)


# ARRAYS AGAINST SAMPLE BY SAMPLE

INV_2 = """* output stage of sky130_fd_sc_hd__inv_2 as extracted
.subckt cell A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends cell
"""
RISING = lambda t: np.interp(t, [-5e-11, 5e-11], [0.0, 1.8])
FALLING = lambda t: np.interp(t, [-2e-11, 1.8e-10], [1.8, 0.0])
FLOOR = driver.NOISE_FLOOR_V


def per_network(patch):
    """Send every stage through each network's numpy evaluation, as for models without a sized law."""
    patch.setattr(driver.Stage, "_compiled", lambda stage: False)


def both_paths(monkeypatch, call):
    """call() through the compiled kernel, then again through each network's numpy evaluation."""
    at_once = call()
    with monkeypatch.context() as patch:
        per_network(patch)
        return at_once, call()


def test_inv_2_is_evaluated_on_arrays(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    assert not stage.pull_down.inner and not stage.pull_up.inner


@pytest.mark.filterwarnings("ignore:invalid value")
def test_output_resistance_on_arrays(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)

    # No output before -50 ps, so those samples are skipped
    output = lambda t: np.where(np.asarray(t) < -5e-11, np.nan, FALLING(t))
    at_once, alone = both_paths(monkeypatch, lambda: driver.output_resistance(
        found, fitted, 1.8, "A", {}, RISING, output, (0.0, 1.6e-10), (-1e-10, 4e-10), outside=120))
    times, values = np.array(at_once.samples).T
    assert times.min() >= -5e-11 and len(times) > driver.POINTS

    # The array path differences the stage's total current over 1 mV, the loop each network's, and the
    # difference magnifies the rounding of the currents by up to 1e4
    assert np.array(alone.samples) == pytest.approx(np.array(at_once.samples), rel=1e-11)
    assert alone.coefficients == pytest.approx(at_once.coefficients, rel=1e-11)


def test_rail_resistance_on_arrays(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    tangent = driver.output_resistance(found, fitted, 1.8, "A", {}, RISING, FALLING, (0.0, 1.6e-10), (-1e-10, 4e-10))
    times = np.linspace(1e-10, 3e-10, 7)
    output = np.array([0.9, 0.3, 0.05, 2 * FLOOR, 0.999 * FLOOR, -0.5 * FLOOR, 0.0])
    at_once, alone = both_paths(monkeypatch, lambda: driver.rail_resistance(
        found, fitted, 1.8, "A", {}, RISING, output, times, 0.0, tangent))
    assert alone == pytest.approx(at_once, rel=1e-12)
    assert at_once[4:] == pytest.approx(tangent.at(times[4:]), rel=1e-12)

    # Input low: the pull-up drives the output away from the ground rail
    with pytest.raises(driver.DriverError, match="away from the rail at 100.0 ps") as first:
        driver.rail_resistance(found, fitted, 1.8, "A", {}, lambda t: 0 * t, output, times, 0.0, tangent)
    with monkeypatch.context() as patch, pytest.raises(driver.DriverError) as second:
        per_network(patch)
        driver.rail_resistance(found, fitted, 1.8, "A", {}, lambda t: 0 * t, output, times, 0.0, tangent)
    assert str(first.value) == str(second.value)


@pytest.mark.filterwarnings("ignore:invalid value")
def test_secant_on_arrays(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    times = np.linspace(-5e-11, 2e-10, 8)
    noise = np.array([0.0, 0.999 * FLOOR, 1.001 * FLOOR, -0.999 * FLOOR, -1.001 * FLOOR, 0.2, -0.3, 0.05])
    at_once, alone = both_paths(monkeypatch, lambda: driver.secant_values(
        found, fitted, 1.8, "A", {}, RISING(times), FALLING(times), noise))

    # Below the noise floor the secant differences the current over 2 mV, which magnifies the rounding
    # of the two paths' currents by up to 1e3
    assert alone == pytest.approx(at_once, rel=1e-11)

    # Two alignments joined end to end
    joined = driver.secant_values(found, fitted, 1.8, "A", {}, np.tile(RISING(times), 2),
                                  np.concatenate([FALLING(times), FALLING(times + 2e-11)]), np.tile(noise, 2))
    shifted = driver.secant_values(found, fitted, 1.8, "A", {}, RISING(times), FALLING(times + 2e-11), noise)
    assert joined == pytest.approx(np.concatenate([at_once, shifted]), rel=1e-12)

    # The first bad sample is named in either path
    noise[3:5] = np.nan
    for compiled in (True, False):
        with monkeypatch.context() as patch, pytest.raises(driver.DriverError, match="nan V of noise at sample 3$"):
            if not compiled:
                per_network(patch)
            driver.secant_values(found, fitted, 1.8, "A", {}, RISING(times), FALLING(times), noise)


@pytest.mark.parametrize("input_volts, quiet_volts, noise", [
    ([], [], []), ([1.8, 1.8], [0.5], [0.1, 0.1]), ([1.8, np.nan], [0.5, 0.5], [0.1, 0.1])])
def test_secant_values_refuse_bad_samples(tmp_path, input_volts, quiet_volts, noise):
    _, found = devices(tmp_path)
    with pytest.raises(driver.DriverError):
        driver.secant_values(found, MODELS, 1.8, "A", {}, input_volts, quiet_volts, noise)


def test_rail_resistance_refuses_unequal_samples(tmp_path):
    _, found = devices(tmp_path)
    with pytest.raises(driver.DriverError, match="one length"):
        driver.rail_resistance(found, MODELS, 1.8, "A", {}, lambda t: 1.8 + 0 * t, [0.5, 0.4], [0.0], 0.0, None)


# SIZED LAWS AGAINST THE PER-DEVICE PATH

INPUTS, OUTPUTS = (volts.ravel() for volts in np.meshgrid(np.linspace(0.0, 1.8, 19), np.linspace(-0.3, 2.1, 25)))
SAME_ORDER = INV_2.replace("X2 Y A VGND", "X2 VGND A Y").replace("X3 VPWR A Y", "X3 Y A VPWR")
NARROWER = INV_2.replace("A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65", "A VGND VNB sky130_fd_pr__nfet_01v8 w=0.64")


def per_device(stage, input_volts, out_volts):
    gates = stage.gates(input_volts)
    return [network.current(out_volts, gates, stage.bulks) for network in (stage.pull_down, stage.pull_up)]


def close(found, down, up, share=1e-12):
    """Agreement to a share of the larger pull current, since the two cancel near the switching point."""
    return np.all(np.abs(found - down - up) <= share * np.maximum(np.abs(down), np.abs(up)))


def test_sized_stage_matches_the_per_device_path(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    into = stage.into(INPUTS, OUTPUTS)
    assert stage._sized is not False
    assert OUTPUTS.min() < 0 and OUTPUTS.max() > 1.8
    assert close(into, *per_device(stage, INPUTS, OUTPUTS))


def test_sized_slope_matches_the_per_network_slope(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    compiled, numpy_path = both_paths(monkeypatch, lambda: stage.slope(INPUTS, OUTPUTS))
    assert np.all(numpy_path > 0)
    assert compiled == pytest.approx(numpy_path, rel=1e-10)


@pytest.mark.parametrize("shape", [(), (3, 2)])
def test_sized_stage_takes_volts_of_any_shape(tmp_path, fitted, shape):
    _, found = devices(tmp_path, INV_2)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    input_volts, out_volts = np.full(shape, 1.2), np.full(shape, 0.6)
    down, up = per_device(stage, input_volts, out_volts)
    into = stage.into(input_volts, out_volts)
    assert np.shape(into) == shape and close(into, down, up)


def test_models_without_a_sized_law_take_the_per_device_path(tmp_path):
    _, found = devices(tmp_path)
    stage = driver._stage(found, MODELS, 1.8, "A", {})
    into = stage.into(np.array([1.8, 0.0, 1.8, 0.0]), np.array([0.5, 0.5, -0.2, 2.0]))
    assert stage._sized is False

    # The NMOS sinks g w (Vgs - 0.4) Vds and the PMOS sources it, with Vgs from the lower terminal
    assert into == pytest.approx([1e-3 * 0.65 * 1.4 * 0.5, -5e-4 * 1.0 * 1.4 * 1.3, -1e-3 * 0.65 * 1.6 * 0.2,
                                  5e-4 * 1.0 * 1.6 * 0.2], rel=1e-12)


def test_one_model_without_a_sized_law_takes_the_per_device_path(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    stage = driver._stage(found, {"nfet_01v8": fitted["nfet_01v8"], "pfet_01v8_hvt": Linear(5e-4)}, 1.8, "A", {})
    into = stage.into(INPUTS, OUTPUTS)
    assert stage._sized is False
    assert np.array_equal(into, sum(per_device(stage, INPUTS, OUTPUTS)))


@pytest.mark.parametrize("text", [INV_2, SAME_ORDER])
def test_fingers_of_one_device_count_twice(tmp_path, fitted, text):
    _, single = devices(tmp_path)
    one = driver._stage(single, fitted, 1.8, "A", {}).into(INPUTS, OUTPUTS)
    _, found = devices(tmp_path, text)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    into = stage.into(INPUTS, OUTPUTS)
    assert stage._sized[2].tolist() == [2, 2]
    assert into == pytest.approx(2 * one, rel=1e-15, abs=0)


def test_fingers_of_another_width_are_taken_apart(tmp_path, fitted):
    _, found = devices(tmp_path, NARROWER)
    stage = driver._stage(found, fitted, 1.8, "A", {})
    into = stage.into(INPUTS, OUTPUTS)
    assert stage._sized[2].tolist() == [1, 1, 2]
    assert close(into, *per_device(stage, INPUTS, OUTPUTS))


# SECANTS KEPT ACROSS CALLS

TIMES = np.linspace(-5e-11, 2e-10, 8)
NOISE = np.array([0.999 * FLOOR, 1.001 * FLOOR, -0.999 * FLOOR, -1.001 * FLOOR, 0.2, -0.3, 0.05, 0.0])
CHOSEN = np.array([5, 0, 2, 7, 1, 3, 6, 4])


def spy(monkeypatch):
    """Sample count of every call of Stage.into."""
    sizes, into = [], driver.Stage.into

    def counted(stage, input_volts, out_volts):
        sizes.append(np.size(out_volts))
        return into(stage, input_volts, out_volts)

    monkeypatch.setattr(driver.Stage, "into", counted)
    return sizes


def expected(found, fitted, chosen, noise, shift=0.0):
    return driver.secant_values(found, fitted, 1.8, "A", {}, RISING(TIMES)[chosen], FALLING(TIMES + shift)[chosen],
                                noise)


def test_kept_secants_match_secant_values(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    secants = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES))
    reference = expected(found, fitted, CHOSEN, NOISE)
    sizes = spy(monkeypatch)
    first = secants.resistances(CHOSEN, NOISE)
    assert first == pytest.approx(reference, rel=1e-11)

    # Again the noise-free currents and the tangents are kept, so only the five noisy outputs are evaluated
    again = secants.resistances(CHOSEN, NOISE)
    assert sizes == [5 + 5 + 2 * 3, 5]
    assert np.array_equal(again, first)


def test_kept_secants_change_at_the_noise_floor(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    secants = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES))
    under = secants.resistances([4, 4], [0.999 * FLOOR, -0.999 * FLOOR])
    over = secants.resistances([4, 4], [1.001 * FLOOR, -1.001 * FLOOR])
    assert under[0] == under[1]
    assert over[0] != over[1]
    assert over == pytest.approx(under, rel=1e-2)


def test_two_requests_on_one_stage_take_one_evaluation(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    first = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES))
    second = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES + 2e-11))
    assert first.stage is second.stage
    sizes = spy(monkeypatch)
    chosen, noise = np.array([6, 1, 3]), np.array([0.1, -0.999 * FLOOR, 1.001 * FLOOR])
    found_first, found_second = driver.resistances([(first, CHOSEN, NOISE), (second, chosen, noise)])
    assert len(sizes) == 1
    assert found_first == pytest.approx(expected(found, fitted, CHOSEN, NOISE), rel=1e-11)
    assert found_second == pytest.approx(expected(found, fitted, chosen, noise, 2e-11), rel=1e-11)


@pytest.mark.parametrize("noise", [[0.1, 0.1], [0.1, 0.1, 0.1, 0.1], [[0.1, 0.1, 0.1]], [0.1, np.nan, 0.1],
                                   [0.1, 0.1, -np.inf]])
def test_kept_secants_refuse_bad_noise(tmp_path, fitted, noise):
    _, found = devices(tmp_path, INV_2)
    secants = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES))
    with pytest.raises(driver.DriverError, match="one finite noise value"):
        secants.resistances(np.array([0, 1, 2]), noise)
    with pytest.raises(driver.DriverError, match="one finite noise value"):
        driver.resistances([(secants, np.array([3, 4, 5]), [0.1, 0.1, 0.1]), (secants, np.array([0, 1, 2]), noise)])


class Bend:
    """Device whose current k Vds (1.2 - Vds) peaks at 0.6 V, past which its resistance is negative."""

    def __init__(self, scale):
        self.scale = scale

    def current(self, vgs, vds, vbs, w_um, l_um):
        return self.scale * vds * (1.2 - vds)


@pytest.mark.parametrize("chosen, noise, named", [([1, 0, 2], [0.19, 0.21, 0.4], "0.210 V of noise at sample 0"),
                                                  ([2, 0, 1], [0.4, 0.21, 0.19], "0.400 V of noise at sample 2")])
def test_kept_secants_name_the_first_sample_without_a_positive_resistance(tmp_path, chosen, noise, named):
    # From 0.5 V the secant k n (0.2 - n) turns negative for noise n past 0.2 V
    _, found = devices(tmp_path)
    models = {"nfet_01v8": Bend(1e-3), "pfet_01v8_hvt": Bend(0.0)}
    secants = driver.quiet_secants(found, models, 1.8, "A", {}, np.full(3, 1.8), np.full(3, 0.5))
    with pytest.raises(driver.DriverError, match=f"{named}$"):
        secants.resistances(np.array(chosen), np.array(noise))
    assert secants.resistances(np.array([0]), np.array([0.19])) == pytest.approx([1 / (1e-3 * 0.01)], rel=1e-9)


# KEPT STAGES

NAND2 = """* two-input NAND with a series pull-down
.subckt cell A B VGND VNB VPB VPWR Y
X0 Y A inner VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 inner B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X3 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends cell
"""


def test_flat_stage_is_kept_for_its_models(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "_stages", {})
    _, found = devices(tmp_path)
    stage = driver._stage(found, MODELS, 1.8, "A", {})
    assert driver._stage(found, MODELS, 1.8, "A", {}) is stage
    other = driver._stage(found, dict(MODELS), 1.8, "A", {})
    assert other is not stage and other.pull_down.models is not MODELS
    assert driver._stage(found, MODELS, 1.8, "A", {}) is stage


def test_kept_stage_of_another_models_dictionary_is_not_taken(tmp_path, monkeypatch):
    # An entry under the id of a dictionary that is gone, now taken by a new one
    monkeypatch.setattr(driver, "_stages", {})
    _, found = devices(tmp_path)
    models = dict(MODELS)
    key = (tuple(found), id(models), 1.8, "A", ())
    driver._stages[key] = (MODELS, "stale")
    stage = driver._stage(found, models, 1.8, "A", {})
    assert isinstance(stage, driver.Stage) and stage.pull_up.models is models


@pytest.mark.parametrize("kept, same", [(3, True), (2, False)])
def test_kept_stages_are_dropped_past_their_count(tmp_path, monkeypatch, kept, same):
    monkeypatch.setattr(driver, "_stages", {})
    monkeypatch.setattr(driver, "STAGES_KEPT", kept)
    _, found = devices(tmp_path)
    dictionaries = [dict(MODELS) for _ in range(3)]
    stages = [driver._stage(found, models, 1.8, "A", {}) for models in dictionaries]
    assert (driver._stage(found, dictionaries[0], 1.8, "A", {}) is stages[0]) == same


def test_stage_with_inner_nodes_is_kept_too(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "_stages", {})
    _, found = devices(tmp_path, NAND2)
    stage = driver._stage(found, MODELS, 1.8, "A", {"B": 1})
    assert stage.pull_down.inner == ["inner"]
    assert driver._stage(found, MODELS, 1.8, "A", {"B": 1}) is stage


@pytest.mark.parametrize("chosen", [[-1, 0], [0, 16], [0.0, 1.0]], ids=["negative", "past the end", "float"])
def test_kept_secants_refuse_indices_that_name_no_sample(tmp_path, fitted, chosen):
    _, found = devices(tmp_path, INV_2)
    secants = driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), FALLING(TIMES))
    with pytest.raises(driver.DriverError, match="indices"):
        secants.resistances(np.array(chosen), np.array([0.01, 0.01]))


def test_kept_secants_refuse_noise_free_volts_that_are_not_finite(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    quiet = FALLING(TIMES)
    quiet[3] = np.nan
    with pytest.raises(driver.DriverError, match="not finite"):
        driver.quiet_secants(found, fitted, 1.8, "A", {}, RISING(TIMES), quiet)


# DRIVES OF THE EXTRACTED CELLS

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
VDD, TEMP = conditions("tt")


def extracted_drive(cell, pin, side):
    name = cells.driver(cell).name
    path = EXTRACTED / f"{name}.spice"
    _, found = driver.read_netlist(path, name)
    return driver.drive(path.read_text(), cell, pin, side, found)


def reaches(devices, gates, start, rail):
    """Switch level: whether channels that conduct at the gate levels (NMOS at 1, PMOS at 0) join start to rail."""
    on = [device for device in devices if gates[device.gate] == (1 if device.kind == "n" else 0)]
    joined, grown = {start}, True
    while grown:
        ends = [{device.drain, device.source} for device in on]
        grown = any(pair & joined and not pair <= joined for pair in ends)
        joined |= set().union(*(pair for pair in ends if pair & joined))
    return rail in joined


@pytest.mark.parametrize("cell, pin, side", [
    ("inv_2", "A", {}), ("buf_8", "A", {}), ("nand3_2", "A", {"B": 1, "C": 1}),
    ("a21oi_2", "B1", {"A1": 1, "A2": 0}), ("mux2i_1", "S", {"A0": 1, "A1": 0}), ("mux2i_1", "S", {"A0": 0, "A1": 1}),
    ("xor2_1", "A", {"B": 0}), ("xor2_1", "A", {"B": 1})])
def test_conducting_devices_of_a_drive_give_the_cell_function(cell, pin, side):
    drive = extracted_drive(cell, pin, side)
    output = driver.output_net(drive.devices)
    down, up = driver.conducting(drive.devices, drive.levels, output, drive.moving)
    for level in (0, 1):
        gates = drive.levels | dict(zip(drive.moving, drive.gate_levels(level)))
        expected = cells.driver(cell).evaluate(side | {pin: level})
        assert reaches(down, gates, output, "VGND") == (expected == 0), (level, expected)
        assert reaches(up, gates, output, "VPWR") == (expected == 1), (level, expected)


@pytest.mark.parametrize("cell, pin, side, sense, moving, held", [
    ("mux2i_1", "S", {"A0": 1, "A1": 0}, "positive_unate", {"S": 1, "a_283_205": 0}, {"A0": 1, "A1": 0}),
    ("mux2i_1", "S", {"A0": 0, "A1": 1}, "negative_unate", {"S": 1, "a_283_205": 0}, {"A0": 0, "A1": 1}),
    ("xor2_1", "A", {"B": 0}, "positive_unate", {"A": 1, "a_35_297": 0}, {"B": 0}),
    ("xor2_1", "A", {"B": 1}, "negative_unate", {"A": 1}, {"B": 1, "a_35_297": 0})])
def test_drive_moving_gates_and_held_levels(cell, pin, side, sense, moving, held):
    drive = extracted_drive(cell, pin, side)
    assert drive.sense == sense
    assert drive.moving[0] == pin
    assert dict(zip(drive.moving, drive.risen)) == moving
    assert drive.levels == held


@pytest.mark.parametrize("pin, side, message", BAD_REQUESTS, ids=BAD_IDS)
def test_drive_refuses_a_request_that_names_no_arc(pin, side, message):
    with pytest.raises(driver.DriverError, match=message):
        extracted_drive("nand3_2", pin, side)


@pytest.mark.parametrize("cell, pin, side, gate, out", [
    # Three series NMOS with two inner nodes, and the A PMOS
    ("nand3_2", "A", {"B": 1, "C": 1}, 1.2, 0.6),
    # Two series hvt PMOS, with the pull-down stack nearly off
    ("mux2i_1", "A0", {"S": 0, "A1": 1}, 0.5, 1.2)])
def test_stack_output_resistance_matches_ngspice(fitted, tmp_path, cell, pin, side, gate, out):
    """Design review R2 at a stack: one R_D point against a small-signal perturbation of the whole cell."""
    drive = extracted_drive(cell, pin, side)
    assert drive.moving == (pin,)
    stage = driver._stage(drive.devices, fitted, VDD, drive.moving, drive.levels)
    assert stage.pull_down.inner or stage.pull_up.inner
    model = 1 / float(stage.slope(np.array([[gate]]), np.array([out]))[0])

    found = cells.driver(cell)
    netlist = EXTRACTED / f"{found.name}.spice"
    wiring = {"VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr", found.output: "y", pin: "a"}
    wiring |= {other: "vpwr" if level else "0" for other, level in side.items()}
    half_step = 0.5e-3
    deck = (kit.header(kit.corner("tt"), VDD, TEMP) + f".include {netlist}\n"
            + f"X1 {' '.join(wiring[port] for port in cells.ports(netlist.read_text(), found.name))} {found.name}\n"
            + f"Vpwr vpwr 0 {VDD}\nVa a 0 {gate}\nVy y 0 {out - half_step}\n"
            + ".control\nop\nlet low = i(vy)\nprint low\n"
            + f"alter vy dc={out + half_step}\nop\nlet high = i(vy)\nprint high\n.endc\n.end\n")
    values = spice.values(spice.run(deck, tmp_path, cell))
    simulated = -2 * half_step / (spice.value(values, "high") - spice.value(values, "low"))
    ratio = model / simulated
    print(f"{cell} output resistance at {pin}={gate} V, {found.output}={out} V: ngspice {simulated:.0f} Ohm, "
          f"model {model:.0f} Ohm, ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 1.33


# NEWTON STEPS OF A STACK'S INNER NODES

STACK_GATES, STACK_BULKS = {"A": 1.5, "B": 1.8}, {"VNB": 0.0}
STACK_OUT = np.array([0.1, 0.5, 0.9, 1.5])


def stack(tmp_path):
    """NAND2's pull-down: Y -A- inner -B- VGND, of Linear devices."""
    _, found = devices(tmp_path, NAND2)
    return driver.PullNetwork([device for device in found if device.kind == "n"], "Y", "VGND", 0.0, MODELS)


def test_newton_solves_a_two_nmos_stack_by_hand(tmp_path):
    network = stack(tmp_path)
    assert network.inner == ["inner"]
    inner = network._solve(STACK_BULKS | {"Y": STACK_OUT, "VGND": 0.0}, STACK_GATES)[0]

    # Bottom b x = top (a - x)(v - x), with a, b the gates' overdrives: the root of the quadratic below v
    a, b, v = 1.5 - 0.4, 1.8 - 0.4, STACK_OUT
    by_hand = ((a + b + v) - np.sqrt((a + b + v) ** 2 - 4 * a * v)) / 2
    # The steps stop below NEWTON_TOLERANCE_V, 0.1 uV
    assert inner == pytest.approx(by_hand, abs=1e-6)
    current = network.current(STACK_OUT, STACK_GATES, STACK_BULKS)
    assert current == pytest.approx(1e-3 * 0.65 * b * by_hand, rel=1e-5)


def test_newton_sample_that_does_not_settle_is_nan(tmp_path, monkeypatch):
    monkeypatch.setattr(driver, "NEWTON_STEPS", 1)
    network = stack(tmp_path)
    out = np.array([0.0, 0.9])

    # At 0 V the inner node settles at once, and at 0.9 V one step leaves it moving
    inner = network._solve(STACK_BULKS | {"Y": out, "VGND": 0.0}, STACK_GATES)[0]
    assert inner[0] == 0.0 and np.isnan(inner[1])
    current = network.current(out, STACK_GATES, STACK_BULKS)
    assert current[0] == 0.0 and np.isnan(current[1])


def test_stack_held_off_at_its_rail_end_solves_near_its_output(fitted):
    """nand3_2 with C low: the inner nodes float up to the output, where the device next to the output
    trades drain and source and the steps turned back and forth, and without halving them the last
    sample did not settle within NEWTON_STEPS."""
    drive = extracted_drive("nand3_2", "C", {"A": 1, "B": 1})
    stage = driver._stage(drive.devices, fitted, VDD, drive.moving, drive.levels)
    out = np.concatenate([np.linspace(0.0, VDD, 181), [1.49892281]])
    gates = stage.gates(np.zeros((1, out.size)))
    inner = stage.pull_down._solve(dict(stage.bulks) | {"Y": out, "VGND": 0.0}, gates)
    assert np.all(np.isfinite(inner))
    assert np.all(inner <= out + 1e-12) and np.all(inner >= -1e-12)


def test_newton_sample_whose_step_is_not_a_number_stays_unsolved(tmp_path):
    network = stack(tmp_path)
    gates = {"A": np.array([1.5, np.nan, 1.5]), "B": 1.8}
    inner = network._solve(STACK_BULKS | {"Y": np.array([0.5, 0.5, 0.9]), "VGND": 0.0}, gates)[0]
    assert np.isnan(inner[1]) and np.all(np.isfinite(inner[[0, 2]]))
    assert inner[0] == pytest.approx(network._solve(STACK_BULKS | {"Y": 0.5, "VGND": 0.0}, STACK_GATES)[0], abs=1e-6)

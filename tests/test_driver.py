import numpy as np
import pytest

from zelign import driver
from zelign.devices import USED, load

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
    times = np.array([0.0, 1e-10])
    result = driver.secant_resistance(found, MODELS, 1.8, "A", {}, lambda t: 1.8, lambda t: 0.5,
                                      np.array([noise, 1e-5]), times)
    assert result.values == pytest.approx([1 / (1e-3 * 0.65 * 1.4)] * 2, rel=1e-3)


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
    result = driver.secant_resistance(found, models, 1.8, "A", {}, lambda t: 1.8, lambda t: 0.5, noise,
                                      np.arange(4) * 1e-12)
    tangent = 1 / (1e-3 * 2 * 0.5)
    assert result.values == pytest.approx([tangent] * 4, rel=2 * floor / 0.5)
    assert result.values[1] == pytest.approx(1 / (1e-3 * (2 * 0.5 + noise[1])), rel=1e-9)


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


@pytest.fixture(scope="module")
def fitted(built):
    return {name: load("tt", name, built[0]) for name in USED}


def both_paths(monkeypatch, call):
    """call() on whole arrays, then again with every sample on its own as for a stage with inner nodes."""
    at_once = call()
    with monkeypatch.context() as patch:
        patch.setattr(driver.Stage, "flat", property(lambda stage: False))
        return at_once, call()


def test_inv_2_is_evaluated_on_arrays(tmp_path, fitted):
    _, found = devices(tmp_path, INV_2)
    assert driver._stage(found, fitted, 1.8, "A", {}).flat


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
        patch.setattr(driver.Stage, "flat", property(lambda stage: False))
        driver.rail_resistance(found, fitted, 1.8, "A", {}, lambda t: 0 * t, output, times, 0.0, tangent)
    assert str(first.value) == str(second.value)


@pytest.mark.filterwarnings("ignore:invalid value")
def test_secant_on_arrays(tmp_path, fitted, monkeypatch):
    _, found = devices(tmp_path, INV_2)
    times = np.linspace(-5e-11, 2e-10, 8)
    noise = np.array([0.0, 0.999 * FLOOR, 1.001 * FLOOR, -0.999 * FLOOR, -1.001 * FLOOR, 0.2, -0.3, 0.05])
    at_once, alone = both_paths(monkeypatch, lambda: driver.secant_resistance(
        found, fitted, 1.8, "A", {}, RISING, FALLING, noise, times).values)
    assert alone == pytest.approx(at_once, rel=1e-12)

    # Two alignments joined end to end
    joined = driver.secant_values(found, fitted, 1.8, "A", {}, np.tile(RISING(times), 2),
                                  np.concatenate([FALLING(times), FALLING(times + 2e-11)]), np.tile(noise, 2))
    shifted = driver.secant_resistance(found, fitted, 1.8, "A", {}, RISING, lambda t: FALLING(t + 2e-11), noise, times)
    assert joined == pytest.approx(np.concatenate([at_once, shifted.values]), rel=1e-12)

    # The first bad sample is named in either path
    noise[3:5] = np.nan
    for flat in (True, False):
        with monkeypatch.context() as patch, pytest.raises(driver.DriverError, match="nan V of noise at 57.1 ps"):
            patch.setattr(driver.Stage, "flat", property(lambda stage: flat))
            driver.secant_resistance(found, fitted, 1.8, "A", {}, RISING, FALLING, noise, times)
        with monkeypatch.context() as patch, pytest.raises(driver.DriverError, match="nan V of noise at sample 3$"):
            patch.setattr(driver.Stage, "flat", property(lambda stage: flat))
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

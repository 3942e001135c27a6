import dataclasses

import numpy as np
import pytest

from tests.test_driver import INVERTER, VDD, devices, extracted_drive
from zelign.devices import Sized
from zelign.estimate import driver, kernel

GATES, OUTPUTS = (volts.ravel() for volts in np.meshgrid(np.linspace(0.0, VDD, 16), np.linspace(-0.2, 2.0, 23)))
NEWTON = (driver.NEWTON_STEPS, driver.NEWTON_LIMIT_V, driver.NEWTON_TOLERANCE_V, driver.NEWTON_LEAK_SHARE)

UNEQUAL = """* made-up stage of a three-high NMOS stack and a two-high PMOS stack
.subckt cell A B C VGND VNB VPB VPWR Y
X0 Y A lower VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 lower B bottom VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 bottom C VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 Y A upper VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 upper B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends cell
"""


def extracted_stage(models, cell, pin, side):
    drive = extracted_drive(cell, pin, side)
    return driver._stage(drive.devices, models, VDD, drive.moving, drive.levels)


def numpy_solve(stage, input_volts, out_volts):
    """Inner node volts of both networks, a row a node, and the current of each, by the numpy Newton steps."""
    gates = stage.gates(input_volts)
    inner = [row for network in (stage.pull_down, stage.pull_up) if network.inner
             for row in network._solve(stage.bulks | {network.output: out_volts, network.rail: network.rail_volts},
                                       gates)]
    down, up = (network.current(out_volts, gates, stage.bulks) for network in (stage.pull_down, stage.pull_up))
    return np.array(inner), down, up


def assert_currents_close(current, down, up):
    """Agreement to 1e-5 of the larger pull current and 0.1 nA where both solves settle, NaN where neither does.

    A stack held off leaks under 1 nA through inner nodes within a few uV of its rail, where the 0.1 uV
    to which both solves settle is up to half of the leakage.
    """
    assert np.array_equal(np.isnan(current), np.isnan(down + up))
    solved = ~np.isnan(current)
    gap = np.abs(current - down - up)[solved]
    assert np.all(gap <= 1e-5 * np.maximum(np.abs(down), np.abs(up))[solved] + 1e-10)


# COMPILED AGAINST NUMPY

@pytest.mark.filterwarnings("ignore:invalid value")
def test_compiled_stack_matches_the_numpy_solve(fitted, monkeypatch):
    """The last sample's output is not a number, so it settles in neither solve."""
    settled = driver.NEWTON_STEPS
    outputs = np.append(OUTPUTS, np.nan)
    for cell, pin, side in [("nand3_2", "C", {"A": 1, "B": 1}), ("nand3_2", "A", {"B": 1, "C": 1}),
                            ("mux2i_1", "S", {"A0": 1, "A1": 0})]:
        stage = extracted_stage(fitted, cell, pin, side)
        input_volts = np.array([np.append(GATES, VDD / 2), np.append(VDD - GATES, VDD / 2)][:len(stage.moving)])
        current, inner = stage.solved(input_volts, outputs)
        expected, down, up = numpy_solve(stage, input_volts, outputs)
        assert inner.shape == expected.shape == (2, outputs.size)
        assert np.array_equal(np.isnan(inner), np.isnan(expected))
        assert np.isnan(current[-1]) and not np.isnan(current[:-1]).any()
        assert np.nanmax(np.abs(inner - expected)) < 1e-6, (cell, pin)
        assert_currents_close(current, down, up)

        # Ten steps leave samples unsettled in both solves, and those that settle agree
        monkeypatch.setattr(driver, "NEWTON_STEPS", 10)
        current, inner = stage.solved(input_volts, outputs)
        expected, down, up = numpy_solve(stage, input_volts, outputs)
        monkeypatch.setattr(driver, "NEWTON_STEPS", settled)
        both = ~np.isnan(inner).any(axis=0) & ~np.isnan(expected).any(axis=0)
        assert np.isnan(current[:-1]).any() and np.isnan((down + up)[:-1]).any() and both.any()
        assert np.max(np.abs(inner - expected)[:, both]) < 1e-6, (cell, pin)
        assert_currents_close(current[both], down[both], up[both])


def test_unequal_stacks_give_their_own_answers_in_either_order(tmp_path, fitted):
    _, found = devices(tmp_path, UNEQUAL)
    stage = driver._stage(found, fitted, VDD, ("A", "B", "C"), {})
    swapped = dataclasses.replace(stage, pull_down=stage.pull_up, pull_up=stage.pull_down, _sized=None)
    assert stage.pull_down.inner == ["bottom", "lower"] and stage.pull_up.inner == ["upper"]
    input_volts = np.array([GATES, GATES[::-1], VDD - GATES])
    current, inner = stage.solved(input_volts, OUTPUTS)
    current_swapped, inner_swapped = swapped.solved(input_volts, OUTPUTS)

    assert np.array_equal(inner_swapped, inner[[2, 0, 1]], equal_nan=True)
    expected, down, up = numpy_solve(stage, input_volts, OUTPUTS)
    assert np.nanmax(np.abs(inner - expected)) < 1e-6
    assert_currents_close(current, down, up)
    assert_currents_close(current_swapped, down, up)


def test_stacked_stage_never_reaches_the_numpy_solve(fitted, monkeypatch):
    stage = extracted_stage(fitted, "nand3_2", "A", {"B": 1, "C": 1})
    monkeypatch.setattr(driver.PullNetwork, "_solve", None)
    gates, low, high = stage.gates(np.full((1, 3), 1.2)), np.full(3, 0.5), np.full(3, 0.7)
    found = [stage.into(np.full((1, 3), 1.2), low), stage.slope(np.full((1, 3), 1.2), low), stage.given(gates, low),
             stage.change(gates, low, high)]
    assert all(np.all(np.isfinite(values)) for values in found)


# REFUSALS

def described(stage):
    """Arrays of a stage as kernel.stage takes them, at four samples, with copies that a test may change."""
    laws, polarity, fingers, terminals, networks, fixed = stage._compiled()
    rows = np.vstack([np.full(4, 0.6), np.full((len(stage.moving), 4), 1.2)])
    return rows, fixed.copy(), laws, polarity, fingers, terminals.copy(), networks.copy()


@pytest.mark.parametrize("volts", [np.nan, np.inf])
def test_gate_volts_that_are_not_finite_fail(fitted, volts):
    stage = extracted_stage(fitted, "nand3_2", "C", {"A": 1, "B": 1})
    gates = np.array([[1.2, 1.2, volts, 1.2]])
    with pytest.raises(driver.DriverError, match="gate C are not finite at sample 2$"):
        stage.into(gates, np.full(4, 0.6))

    # The output alone may be NaN, as before the driver's waveform starts
    assert np.isnan(stage.into(np.full((1, 2), 1.2), np.array([0.6, np.nan]))).tolist() == [False, True]


def test_device_of_zero_width_fails(tmp_path, fitted):
    _, found = devices(tmp_path, INVERTER.replace("w=0.65", "w=0"))
    stage = driver._stage(found, fitted, VDD, "A", {})
    with pytest.raises(driver.DriverError, match="X1 is 0.0 um wide"):
        stage.into(1.2, 0.6)


@pytest.mark.parametrize("change, message", [
    ("fixed volts not finite", "fixed volts"), ("terminal past the nodes", "outside the node volts"),
    ("one inner node more", "inner node count"), ("inner node moved to the pull-up", "inner node count"),
    ("one device fewer", "device counts")])
def test_stack_description_that_disagrees_fails(fitted, change, message):
    stage = extracted_stage(fitted, "nand3_2", "C", {"A": 1, "B": 1})
    rows, fixed, laws, polarity, fingers, terminals, networks = described(stage)
    assert kernel.stage(rows, fixed, laws, polarity, fingers, terminals, networks, NEWTON)[0] == 0
    if change == "fixed volts not finite":
        fixed[0] = np.nan
    elif change == "terminal past the nodes":
        terminals[0, 0] = rows.shape[0] + fixed.size + networks[:, 1].sum()
    elif change == "one inner node more":
        networks[0, 1] += 1
    elif change == "inner node moved to the pull-up":
        networks[:, 1] += [-1, 1]
    else:
        networks[0, 0] -= 1
    with pytest.raises(kernel.KernelError, match=message):
        kernel.stage(rows, fixed, laws, polarity, fingers, terminals, networks, NEWTON)


# DERIVATIVES OF THE COMPILED LAW

@pytest.mark.parametrize("vgs, vds, vbs", [(1.2, 0.6, 0.0), (0.4, 0.9, 0.0), (1.5, 1e-5, 0.0), (1.0, 0.4, -0.6),
                                           (1.0, 0.4, 0.6)],
                         ids=["strong", "weak", "vds near 0", "reverse body bias", "forward past the knee"])
def test_law_derivatives_match_a_central_difference(fitted, vgs, vds, vbs):
    step = 1e-6
    for model in fitted.values():
        law = model.sized(0.65, 0.15)
        laws = np.tile([getattr(law, name) for name in kernel.LAW], (7, 1))
        shifts = np.vstack([np.zeros(3), step * np.eye(3), -step * np.eye(3)])
        terms = kernel.sized_law(laws, *(np.array([vgs, vds, vbs]) + shifts).T)
        assert terms[0, 0] == pytest.approx(law.current(vgs, vds, vbs), rel=1e-13)
        assert terms[0, 1:] == pytest.approx((terms[1:4, 0] - terms[4:, 0]) / (2 * step), rel=1e-6)


def test_law_slope_by_vds_is_finite_at_zero(fitted):
    for model in fitted.values():
        law = model.sized(0.65, 0.15)
        laws = np.tile([getattr(law, name) for name in kernel.LAW], (2, 1))
        terms = kernel.sized_law(laws, [1.2, 1.2], [0.0, 1e-9], [0.0, 0.0])
        assert terms[0, 0] == 0.0
        assert terms[0, 2] == pytest.approx(terms[1, 0] / 1e-9, rel=1e-6)


def test_law_terms_are_in_the_order_of_sized():
    assert kernel.LAW == tuple(field.name for field in dataclasses.fields(Sized))

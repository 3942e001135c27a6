import json
import re
from pathlib import Path

import numpy as np
import pytest

from zelign import devices, kit, spice

EXTRACTED = Path(__file__).resolve().parents[1] / "build" / "extracted"
VDD, TEMP = devices.conditions("tt")


@pytest.fixture(scope="module")
def nmos(built):
    return devices.load("tt", "nfet_01v8", built[0])


@pytest.fixture(scope="module")
def pmos(built):
    return devices.load("tt", "sky130_fd_pr__pfet_01v8_hvt", built[0])


def direct(folder, device, w_um, l_um, vgs, vds):
    """Drain current magnitude of one device at one bias, by a direct ngspice operating point."""
    sign = devices.polarity(device)
    deck = (kit.header(kit.corner("tt"), VDD, TEMP)
            + f"X1 d g 0 0 sky130_fd_pr__{device} w={w_um} l={l_um}\n"
            + f"Vd d 0 {sign * vds}\nVg g 0 {sign * vgs}\n"
            + ".control\nop\nlet drain = i(vd)\nprint drain\n.endc\n.end\n")
    return abs(spice.value(spice.values(spice.run(deck, folder, "direct")), "drain"))


# FIT AGAINST NGSPICE

def test_off_sweep_point_matches_direct_run(nmos, tmp_path):
    # 10 % would catch a factor of two; the fit's rms error above threshold is under 8 %
    simulated = direct(tmp_path, "nfet_01v8", 0.65, 0.15, 1.23, 0.77)
    fitted = nmos.current(1.23, 0.77, 0.0, 0.65, 0.15)
    assert fitted == pytest.approx(simulated, rel=0.10)


def test_pmos_off_sweep_point_matches_direct_run(pmos, tmp_path):
    simulated = direct(tmp_path, "pfet_01v8_hvt", 1.0, 0.15, 1.37, 0.93)
    fitted = pmos.current(1.37, 0.93, 0.0, 1.0, 0.15)
    assert fitted == pytest.approx(simulated, rel=0.10)


def test_fit_errors_are_reported_and_bounded(built):
    build, reports = built
    for device in devices.USED:
        stored = json.loads((build / "tt" / "devices" / f"{device}.json").read_text())["fit"]
        for region, (rms, worst) in devices.ERROR_BOUNDS.items():
            assert stored[region]["points"] > 1000
            assert stored[region]["rms"] <= rms
            assert stored[region]["worst"] <= worst
        assert stored["calls"] <= devices.FIT_CALLS


def test_doubled_length_lies_inside_the_fit(built, nmos):
    build, _ = built
    stored = json.loads((build / "tt" / "devices" / "nfet_01v8.json").read_text())
    low, high = stored["range"]["l_um"]
    assert low <= 0.30 <= high
    data = devices.read_sweeps("nfet_01v8", (build / "tt/devices/nfet_01v8/iv_sweep.log").read_text(),
                               build / "tt/devices/nfet_01v8", VDD, TEMP)
    at = ((data.w_um == 0.65) & (data.l_um == 0.30) & (data.vbs == 0) & np.isclose(data.vgs, VDD)
          & np.isclose(data.vds, VDD / 2))
    assert at.sum() == 1
    assert nmos.current(VDD, VDD / 2, 0.0, 0.65, 0.30) == pytest.approx(data.current[at][0], rel=0.10)


# OUTPUT CONDUCTANCE

def test_output_conductance_is_finite_and_positive(nmos, pmos):
    vgs, vds, vbs = np.meshgrid(np.linspace(0, VDD, 37), np.linspace(1e-3, VDD, 37), (0.0, -0.3, -0.6))
    for model, w_um in ((nmos, 0.65), (pmos, 1.0)):
        for l_um in (0.15, 0.30):
            found = model.output_conductance(vgs, vds, vbs, w_um, l_um)
            assert np.all(np.isfinite(found)) and np.all(found > 0)


def test_output_conductance_is_the_slope_of_the_current(nmos):
    vgs, vds = np.meshgrid(np.linspace(0.3, VDD, 16), np.linspace(0.05, VDD, 16))
    step = 1e-5
    slope = (nmos.current(vgs, vds + step, 0.0, 0.65, 0.15) - nmos.current(vgs, vds - step, 0.0, 0.65, 0.15)) / (2 * step)
    assert nmos.output_conductance(vgs, vds, 0.0, 0.65, 0.15) == pytest.approx(slope, rel=1e-4)


def test_current_alone_matches_the_full_law(nmos):
    vgs, vds = np.meshgrid(np.linspace(0, VDD, 19), np.linspace(0, VDD, 19))
    full = devices._terms(nmos.parameters, nmos.vt, vgs, vds, -0.3, 0.65, 0.15)
    alone = devices._terms(nmos.parameters, nmos.vt, vgs, vds, -0.3, 0.65, 0.15, derivatives=False)
    assert alone[1:4] == (None, None, None)
    assert np.array_equal(alone[0], full[0]) and np.array_equal(alone[4], full[4])


def test_sizes_as_a_column_give_one_row_per_device(pmos):
    vgs, vds = np.linspace(0, VDD, 7), np.linspace(VDD, 0.1, 7)
    rows = pmos.current(vgs, vds, -0.3, np.array([[0.42], [1.0]]), np.array([[0.15], [0.3]]))
    # numpy's vector exp and log1p may round the last bit apart from their scalar tail loop
    expected = [pmos.current(vgs, vds, -0.3, 0.42, 0.15), pmos.current(vgs, vds, -0.3, 1.0, 0.3)]
    assert rows == pytest.approx(np.array(expected), rel=1e-14, abs=0)


def test_negative_vds_raises(nmos):
    with pytest.raises(ValueError):
        nmos.current(1.0, -0.1, 0.0, 0.65, 0.15)


def test_inverter_output_resistance_matches_ngspice(nmos, pmos, tmp_path):
    """Design review R2: one R_D point against a small-signal perturbation of the whole cell."""
    netlist = EXTRACTED / "sky130_fd_sc_hd__inv_2.spice"
    text = netlist.read_text()
    sizes = {model: [(float(w), float(l)) for w, l in
                     re.findall(rf"sky130_fd_pr__{model}\s.*?\bw=([\d.]+) l=([\d.]+)", text)]
             for model in ("nfet_01v8", "pfet_01v8_hvt")}
    assert len(sizes["nfet_01v8"]) == 2 and len(sizes["pfet_01v8_hvt"]) == 2
    gate, out, half_step = 1.2, 0.6, 0.5e-3
    deck = (kit.header(kit.corner("tt"), VDD, TEMP) + f".include {netlist}\n"
            + "X1 a 0 0 vpwr vpwr y sky130_fd_sc_hd__inv_2\n"
            + f"Vpwr vpwr 0 {VDD}\nVa a 0 {gate}\nVy y 0 {out - half_step}\n"
            + ".control\nop\nlet low = i(vy)\nprint low\n"
            + f"alter vy dc={out + half_step}\nop\nlet high = i(vy)\nprint high\n.endc\n.end\n")
    found = spice.values(spice.run(deck, tmp_path, "inv_2"))
    simulated = -2 * half_step / (spice.value(found, "high") - spice.value(found, "low"))

    conductance = (sum(nmos.output_conductance(gate, out, 0.0, w, l) for w, l in sizes["nfet_01v8"])
                   + sum(pmos.output_conductance(VDD - gate, VDD - out, 0.0, w, l) for w, l in sizes["pfet_01v8_hvt"]))
    ratio = (1 / conductance) / simulated
    print(f"inv_2 output resistance at A={gate} V, Y={out} V: ngspice {simulated:.0f} Ohm, "
          f"fit {1 / conductance:.0f} Ohm, ratio {ratio:.3f}")
    assert 0.75 <= ratio <= 1.33


# STACKS

def test_stack_balances_its_devices(nmos):
    sizes, gates = [(0.65, 0.15), (0.65, 0.15)], [VDD, VDD]
    solved = devices.stack(nmos, sizes, gates, 0.9)
    inner = solved.nodes[0]
    assert 0 < inner < 0.9
    bottom = nmos.current(VDD, inner, 0.0, 0.65, 0.15)
    top = nmos.current(VDD - inner, 0.9 - inner, -inner, 0.65, 0.15)
    assert bottom == pytest.approx(solved.current, rel=1e-6)
    assert top == pytest.approx(solved.current, rel=1e-6)
    assert solved.current < nmos.current(VDD, 0.9, 0.0, 0.65, 0.15)


def test_stack_conductance_is_the_slope_of_its_current(nmos):
    sizes, gates = [(0.65, 0.15), (0.65, 0.30), (1.0, 0.15)], [VDD, 1.2, 1.5]
    step = 1e-3
    solved = devices.stack(nmos, sizes, gates, 0.8)
    slope = (devices.stack(nmos, sizes, gates, 0.8 + step).current
             - devices.stack(nmos, sizes, gates, 0.8 - step).current) / (2 * step)
    assert solved.conductance > 0
    assert solved.conductance == pytest.approx(slope, rel=0.01)


def test_single_device_stack_and_parallel_branches_add(pmos):
    one = devices.stack(pmos, [(1.0, 0.15)], [1.5], 0.7)
    assert one.current == pytest.approx(pmos.current(1.5, 0.7, 0.0, 1.0, 0.15))
    assert one.conductance == pytest.approx(pmos.output_conductance(1.5, 0.7, 0.0, 1.0, 0.15))
    branches = [([(1.0, 0.15)], [1.5]), ([(1.0, 0.15), (1.0, 0.15)], [1.5, VDD])]
    both = devices.parallel(pmos, branches, 0.7)
    two = devices.stack(pmos, *branches[1], 0.7)
    assert both.current == pytest.approx(one.current + two.current)
    assert both.conductance == pytest.approx(one.conductance + two.conductance)


def test_stack_needs_one_gate_per_device(nmos):
    with pytest.raises(devices.DeviceError):
        devices.stack(nmos, [(0.65, 0.15), (0.65, 0.15)], [VDD], 0.9)


# SWEEP OUTPUT

def fake_sweeps(folder, device="nfet_01v8"):
    """A well-formed log and wrdata files in the layout of decks/iv_sweep.sp."""
    sign = devices.polarity(device)
    grid = np.arange(devices.POINTS) * VDD / (devices.POINTS - 1)
    drain, gate = np.tile(grid, devices.POINTS), np.repeat(grid, devices.POINTS)
    lines = []
    for number, (w, l, reverse) in enumerate(devices.steps(), start=1):
        lines.append(f"sweep {number} width {w:g} length {l:g} bulk {-sign * reverse:g}")
        rows = [f" {sign * d:.10e}  {sign * g:.10e}  {sign * d:.10e}  {1e-5 * w * g * d:.10e} "
                for d, g in zip(drain, gate)]
        (folder / f"sweep{number}").write_text("\n".join(rows) + "\n")
    lines.append(f"sweeps done {len(devices.steps())}")
    return "\n".join(lines) + "\n"


def test_well_formed_sweeps_are_read(tmp_path):
    data = devices.read_sweeps("pfet_01v8", fake_sweeps(tmp_path, "pfet_01v8"), tmp_path, VDD, TEMP)
    assert len(data.current) == len(devices.steps()) * devices.POINTS ** 2
    assert data.vgs.min() == 0 and data.vgs.max() == pytest.approx(VDD)
    assert set(np.unique(data.vbs)) == {-v for v in devices.REVERSE_BIAS_V}


def test_missing_sweep_file_raises(tmp_path):
    log = fake_sweeps(tmp_path)
    (tmp_path / "sweep7").unlink()
    with pytest.raises(devices.DeviceError, match="does not exist"):
        devices.read_sweeps("nfet_01v8", log, tmp_path, VDD, TEMP)


def test_garbled_sweep_row_raises(tmp_path):
    log = fake_sweeps(tmp_path)
    path = tmp_path / "sweep3"
    rows = path.read_text().splitlines()
    rows[100] = rows[100].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(devices.DeviceError, match="cannot read"):
        devices.read_sweeps("nfet_01v8", log, tmp_path, VDD, TEMP)


def test_short_sweep_file_raises(tmp_path):
    log = fake_sweeps(tmp_path)
    path = tmp_path / "sweep60"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(devices.DeviceError, match="rows"):
        devices.read_sweeps("nfet_01v8", log, tmp_path, VDD, TEMP)


def test_log_missing_a_sweep_raises(tmp_path):
    log = fake_sweeps(tmp_path)
    with pytest.raises(devices.DeviceError, match="sweeps"):
        devices.read_sweeps("nfet_01v8", log.replace("sweep 5 ", "swept 5 "), tmp_path, VDD, TEMP)


def test_sweep_out_of_order_raises(tmp_path):
    log = fake_sweeps(tmp_path).replace("width 0.42 length 0.15 bulk -0.3", "width 0.42 length 0.18 bulk -0.3")
    with pytest.raises(devices.DeviceError, match="expected"):
        devices.read_sweeps("nfet_01v8", log, tmp_path, VDD, TEMP)


# FIT ERRORS AND BOUNDS

def report(above_floor=(0.1, 1.0), above_threshold=(0.05, 0.5)):
    return {region: {"rms": rms, "worst": worst, "points": 100}
            for region, (rms, worst) in (("above_floor", above_floor), ("above_threshold", above_threshold))}


@pytest.mark.parametrize("region", ["above_floor", "above_threshold"])
@pytest.mark.parametrize("which", [0, 1])
def test_fit_error_just_past_its_bound_raises(region, which):
    bound = list(devices.ERROR_BOUNDS[region])
    devices.check("nfet_01v8", report(**{region: tuple(bound)}))
    bound[which] *= 1.001
    with pytest.raises(devices.DeviceError, match=region):
        devices.check("nfet_01v8", report(**{region: tuple(bound)}))


def test_unused_device_is_reported_not_held():
    devices.check("pfet_01v8", report(above_threshold=(0.5, 3.0)))


@pytest.mark.parametrize("first, second", [(0.05, 0.2), (0.2, 0.05)])
def test_worst_error_is_the_larger_in_either_order(nmos, first, second):
    bias = dict(vgs=np.array([1.8, 1.2]), vds=np.array([1.0, 0.9]), vbs=np.zeros(2),
                w_um=np.array([0.65, 0.65]), l_um=np.array([0.15, 0.15]))
    exact = nmos.current(**bias)
    data = devices.Sweep("nfet_01v8", VDD, TEMP, **bias, current=exact / (1 + np.array([first, second])))
    found = devices.errors(nmos, data)["above_threshold"]
    assert found["worst"] == pytest.approx(max(first, second))
    assert found["worst_at"]["vgs"] == (1.8 if first > second else 1.2)
    assert found["rms"] == pytest.approx(np.sqrt((first ** 2 + second ** 2) / 2))


def test_fit_rejects_data_that_are_not_finite(nmos):
    bias = dict(vgs=np.ones(3), vds=np.ones(3), vbs=np.zeros(3), w_um=np.ones(3), l_um=np.full(3, 0.15))
    with pytest.raises(devices.DeviceError):
        devices.fit("nfet_01v8", devices.Sweep("nfet_01v8", VDD, TEMP, **bias, current=np.array([1e-4, np.nan, 1e-4])))


# LOADING

def test_missing_fit_raises(tmp_path):
    with pytest.raises(devices.DeviceError, match="does not exist"):
        devices.load("tt", "nfet_01v8", tmp_path)


def test_garbled_fit_raises(built, tmp_path):
    source = built[0] / "tt" / "devices" / "nfet_01v8.json"
    content = json.loads(source.read_text())
    del content["parameters"]["alpha0"]
    (tmp_path / "tt" / "devices").mkdir(parents=True)
    (tmp_path / "tt" / "devices" / "nfet_01v8.json").write_text(json.dumps(content))
    with pytest.raises(devices.DeviceError, match="cannot read"):
        devices.load("tt", "nfet_01v8", tmp_path)


def test_unknown_device_raises():
    with pytest.raises(devices.DeviceError):
        devices.family("nfet_01v8_lvt")


# SIZED LAW

GRID = np.meshgrid(np.linspace(-0.3, 2.1, 25), np.linspace(0.0, 2.1, 22), indexing="ij")


def body(kind, shape):
    """Body bias of every sample: none, reverse, forward inside and past the knee, or on one sample only."""
    if kind == "one":
        found = np.zeros(shape)
        found[10, 10] = -0.3
        return found
    return np.full(shape, {"none": 0.0, "reverse": -0.6, "forward": 0.2, "past knee": 0.9}[kind])


@pytest.mark.parametrize("kind", ["none", "reverse", "forward", "past knee", "one"])
@pytest.mark.parametrize("w_um, l_um", [(0.42, 0.15), (1.0, 0.30), (2.0, 0.18)])
def test_sized_law_matches_the_full_law(nmos, pmos, kind, w_um, l_um):
    vgs, vds = GRID
    vbs = body(kind, vgs.shape)
    for model in (nmos, pmos):
        found = model.sized(w_um, l_um).current(vgs, vds, vbs)
        expected = devices._terms(model.parameters, model.vt, vgs, vds, vbs, w_um, l_um, derivatives=False)[0]
        above = expected > 1e-12
        assert above.sum() > 300
        assert found[above] == pytest.approx(expected[above], rel=1e-12, abs=0)
        assert found[~above] == pytest.approx(expected[~above], rel=0, abs=1e-24)

        # The first column is vds = 0
        assert np.all(found[:, 0] == 0) and np.all(expected[:, 0] == 0)


def test_sized_law_without_body_bias_takes_a_scalar(nmos):
    law = nmos.sized(0.65, 0.15)
    assert law.current(1.2, 0.6, 0.0) == pytest.approx(nmos.current(1.2, 0.6, 0.0, 0.65, 0.15), rel=1e-12)


def test_sized_law_gives_no_number_for_negative_vds(nmos):
    # The law trusts its caller to take the lower terminal as the source, as Stage.into does
    with np.errstate(invalid="ignore"):
        assert not np.isfinite(nmos.sized(0.65, 0.15).current(1.2, -0.1, 0.0))

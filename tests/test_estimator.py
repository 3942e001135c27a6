import dataclasses
import types

import numpy as np
import pytest

from tests.direct import deck as direct_deck
from zelign import kit, spef, spice, structures
from zelign.library import liberty, waveforms
from zelign.estimate import alignment, estimator, methods, reduction, response, steps
from zelign.kit import interconnect
from zelign.devices import USED, load
from zelign.estimate.driver import drive, read_netlist
from zelign.library.liberty import THRESHOLDS

CELL = "sky130_fd_sc_hd__inv_2"
NETLIST = f""".subckt {CELL} A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends {CELL}
"""
SLOW = {"victim": "inv_2", "victim_pin": "A", "aggressor": "inv_2", "aggressor_pin": "A", "victim_edge": "fall",
        "case": "slow", "length_um": 400, "layer": "met2", "victim_ramp_ps": 100, "aggressor_ramp_ps": 100,
        "receiver": "inv_2"}
WAVEFORMS = "lib/waveforms/tt/sky130_fd_sc_hd__inv_2.json"
FAST = SLOW | {"victim_edge": "rise", "case": "fast", "length_um": 800, "victim_ramp_ps": 150, "aggressor_ramp_ps": 250}


def _inputs(entry, built, folder):
    one = structures.structure(entry)
    corner = kit.corner("tt")
    path = folder / f"{one.name}.spef"
    path.write_text(interconnect.spef_text(interconnect.structure_pair(one, corner.rc), one.name,
                                           victim_cell=one.cell("victim"), aggressor_cell=one.cell("aggressor")))
    netlist = folder / "inv_2.spice"
    netlist.write_text(NETLIST)
    _, found = read_netlist(netlist, CELL)
    inverter = drive(NETLIST, CELL, "A", {}, found)
    facts = kit.liberty_facts(corner)
    models = {name: load("tt", name, built[0]) for name in USED}
    return steps.Inputs(one, spef.read(path), liberty.read("lib/zelign_hd_tt.lib"), inverter, inverter, models,
                        float(facts["nom_voltage"]), {key: float(facts[key]) for key in THRESHOLDS}, {},
                        {CELL: waveforms.read(WAVEFORMS)})


@pytest.fixture(scope="module", params=[SLOW, FAST], ids=["slow", "fast"])
def prepared(request, built, tmp_path_factory):
    inputs = _inputs(request.param, built, tmp_path_factory.mktemp("estimator"))
    context, _, far = estimator._setup(inputs)
    return context, estimator._prepare(context, (("near", context.v), ("far", far)))


def _grid(node):
    return np.linspace(node.lower, node.lower + 2 * node.transition, 9)


# BATCHES

def test_a_bracket_at_once_equals_its_alignments_one_by_one(prepared):
    context, nodes = prepared
    members = [(nodes[0], shift, []) for shift in _grid(nodes[0])[[2, 4, 6]]] + [(nodes[1], _grid(nodes[1])[5], [])]
    together = estimator.Batch(context, members).settle()
    alone = [estimator.Batch(context, [member]).settle() for member in members]
    assert together[0] == pytest.approx([delays[0] for delays, _ in alone], rel=1e-9)
    assert list(together[1]) == [int(passes[0]) for _, passes in alone]


def _first_pass(context, member, monkeypatch):
    """Waveform at X, noise at the driving points and samples solved of one alignment's first pass."""
    batch = estimator.Batch(context, [member])
    r_victim, r_aggressor = batch.r_victim.copy(), batch.r_aggressor.copy()
    monkeypatch.setattr(steps, "ITERATIONS", 1)
    with pytest.raises(steps.EstimateError, match="did not settle"):
        batch.settle()
    return batch, r_victim, r_aggressor


def _solve(model, source, r_source, r_term, times):
    return response.varying(model, (times, source), r_source, r_term, times)


@pytest.mark.parametrize("which", [0, 1], ids=["near", "far"])
def test_a_pass_agrees_with_the_time_varying_solve_of_each_model(prepared, which, monkeypatch):
    context, nodes = prepared
    node = nodes[which]
    batch, r_victim, r_aggressor = _first_pass(context, (node, _grid(node)[4], []), monkeypatch)
    solved = int(batch.solved[0])
    times = batch.times[:solved]
    source_v = (batch.quiet_v + r_victim * batch.current_v)[:solved]
    source_a = (batch.quiet_a + r_aggressor * batch.current_a)[:solved]
    r_v, r_a = r_victim[:solved], r_aggressor[:solved]

    # Second solve: each reduced model on its own, read at X and at the driving points
    own = _solve(node.victim_model, source_v, r_v, r_a, times)
    noise = _solve(node.aggressor_model, source_a, r_a, r_v, times)
    wave = own.at(node.victim_model.output) + noise.at(node.aggressor_model.output)
    assert batch.wave[:solved] == pytest.approx(wave, abs=1e-9 * context.inputs.vdd)
    own = _solve(node.victim_port, source_v, r_v, r_a, times)
    noise = _solve(node.near_aggressor, source_a, r_a, r_v, times)
    assert batch.off_victim[:solved] == pytest.approx(own.driven_port + noise.held_port - batch.quiet_v[:solved],
                                                      abs=1e-9 * context.inputs.vdd)
    assert batch.off_aggressor[:solved] == pytest.approx(own.held_port + noise.driven_port - batch.quiet_a[:solved],
                                                         abs=1e-9 * context.inputs.vdd)


def test_a_pass_stops_only_once_its_crossing_is_decided(prepared, monkeypatch):
    context, nodes = prepared
    node = nodes[1]
    shift = _grid(node)[4]
    batch, r_victim, r_aggressor = _first_pass(context, (node, shift, []), monkeypatch)
    solved, length = int(batch.solved[0]), int(batch.lengths[0])
    times = batch.times[:length]
    own = _solve(node.victim_model, batch.quiet_v + r_victim * batch.current_v, r_victim, r_aggressor, times)
    noise = _solve(node.aggressor_model, batch.quiet_a + r_aggressor * batch.current_a, r_aggressor, r_victim, times)
    wave = own.at(node.victim_model.output) + noise.at(node.aggressor_model.output)
    which = "last" if context.inputs.structure.case == "slow" else "first"
    found = response.crossing(times, wave, context.threshold, which)
    cut = batch.times[:solved]
    assert solved < length
    assert response.crossing(cut, batch.wave[:solved], context.threshold, which) == pytest.approx(found, abs=1e-15)
    if which == "first":
        assert solved == np.searchsorted(times, found) + estimator.UPDATE_STRIDE + 1
    else:
        assert cut[-1] >= shift + node.noise_peak


# ESTIMATE

def test_an_estimate_counts_the_passes_of_each_alignment(built, tmp_path):
    found = methods.estimate(_inputs(SLOW, built, tmp_path))
    assert found["status"] == "ok"
    for name in ("near", "far"):
        assert found["iterations"][name] == max(found["passes"][name])
        assert all(2 <= count <= steps.ITERATIONS for count in found["passes"][name])
        assert len(found["passes"][name]) >= alignment.BRACKET_POINTS


# TIME AXES

def test_refined_axis_halves_every_interval_of_the_base_one():
    base = estimator._axis(0.0, 1.0, 11, 1, 0.537)
    refined = estimator._axis(0.0, 1.0, 11, 2, 0.537)
    assert refined.size == 2 * base.size - 1
    assert np.allclose(refined[::2], base, rtol=0, atol=1e-15)
    assert np.allclose(np.diff(refined), np.diff(base)[0] / 2, rtol=1e-9, atol=0)


@pytest.mark.parametrize("through", [0.537, 0.05, 0.95])
def test_axis_puts_a_sample_on_its_switch_and_still_covers_its_span(through):
    found = estimator._axis(0.0, 1.0, 11, 1, through)
    assert np.min(np.abs(found - through)) < 1e-12
    assert -0.1 < found[0] <= 0.0 and found[-1] >= 1.0
    assert np.allclose(np.diff(found), 0.1, rtol=1e-9, atol=0)


@pytest.mark.parametrize("through", [-0.3, 0.0, 1.0, 1.4, None])
def test_axis_without_its_switch_inside_is_the_plain_one(through):
    assert np.array_equal(estimator._axis(0.0, 1.0, 11, 1, through), np.linspace(0.0, 1.0, 11))


@pytest.mark.parametrize("middle, index", [(0.3, 3), (0.3 - 1e-9, 3), (0.3 + 1e-9, 3), (0.31, 4), (-1.0, 0),
                                           (1.0, 10), (1.05, None)])
def test_switch_sample_of_a_tail(middle, index):
    tail = types.SimpleNamespace(times=np.linspace(0.0, 1.0, 11), wave=types.SimpleNamespace(middle=middle), ramp=0.0)
    assert estimator._switch_index(tail) == index


def test_tails_converge_at_second_order(prepared):
    # The finest pair, 3200 against 1600 intervals, since the coarser pairs are not yet in the range
    # where the error falls by a steady factor. With the shaped waveforms of C11 the fast case fell by
    # 1.9 from 400 to 800 intervals and by 3.5 and 3.6 after. Tails that solved the switch inside an
    # interval fell by 2.3 and 2.8 at 800 and 1600 intervals with the two-piece waveforms.
    context, _ = prepared
    inputs, structure = context.inputs, context.inputs.structure
    port = reduction.victim_model(context.G, context.C, context.v, context.a, context.v)
    wave, ramp = context.victim_wave, structure.victim_ramp_ps * 1e-12
    width = wave.end - wave.start
    outputs = []
    for refine in (4, 8, 16):
        times = estimator._axis(wave.start - 2 * width, wave.end + 20 * width, 200, refine,
                                estimator.switch_time(wave, ramp))
        tail = estimator.Tail(port, times, wave, context.resistance, inputs.victim, context.victim_input, ramp,
                              context.r_aggressor)
        outputs.append(estimator._with_tails(context, [tail])[0][::refine])
    coarse, fine = (np.max(np.abs(outputs[index + 1] - outputs[index])) for index in (0, 1))
    assert coarse / fine > 3.2


@pytest.mark.parametrize("transition, fall, expected", [(150e-12, 900e-12, 900e-12), (900e-12, 150e-12, 900e-12)])
def test_bracket_widens_by_the_longer_of_transition_and_pulse_fall(transition, fall, expected):
    node = types.SimpleNamespace(transition=transition, noise_peak=100e-12, pulse_end=100e-12 + fall)
    assert estimator.widening(node) == pytest.approx(expected)


# SHAPED DRIVING POINT

def measures(low, high):
    return ["meas tran direct_in when v(in)=0.9 cross=1", f"meas tran direct_low when v(out)={low} cross=last",
            "meas tran direct_middle when v(out)=0.9 cross=last", f"meas tran direct_high when v(out)={high} cross=last",
            "let direct_20 = direct_low - direct_in", "let direct_50 = direct_middle - direct_in",
            "let direct_80 = direct_high - direct_in", "print direct_20 direct_50 direct_80"]


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_shaped_driving_point_into_a_lumped_load_matches_a_direct_run(built, tmp_path, extracted_netlists, edge):
    inputs = _inputs(FAST, built, tmp_path)
    full = 150e-12

    # A lumped load takes all its charge at once, so both effective capacitances are the load itself
    wave = steps.shaped(inputs, inputs.victim, edge, full, (30e-15, 0.0, 0.0))
    assert (wave.ceff1, wave.ceff2) == (pytest.approx(30e-15, rel=1e-4), pytest.approx(30e-15, rel=1e-4))

    times, volts = wave.breakpoints()
    rising = edge == "rise"
    deck = direct_deck(kit.header(kit.corner("tt"), 1.8, 25), extracted_netlists / f"{CELL}.spice", CELL, 1.8,
                       not rising, full, "30f", measures(0.36 if rising else 1.44, 1.44 if rising else 0.36), step="0.1p")
    found = spice.values(spice.run(deck, tmp_path / "direct", "direct"))
    for share in (0.2, 0.5, 0.8):
        shaped = float(np.interp(share, (volts - volts[0]) / (volts[-1] - volts[0]), times))
        direct = spice.value(found, f"direct_{share * 100:.0f}")
        assert shaped == pytest.approx(direct, rel=0.03, abs=2e-12), (
            f"{share:.0%} point {shaped * 1e12:.2f} ps shaped against {direct * 1e12:.2f} ps direct")


def test_a_cell_without_output_waveform_tables_fails_with_its_name(built, tmp_path):
    inputs = _inputs(FAST, built, tmp_path)
    with pytest.raises(steps.EstimateError, match=f"no output waveform tables are given for {CELL}"):
        steps.shaped(dataclasses.replace(inputs, waveforms={}), inputs.victim, "rise", 150e-12, (30e-15, 0.0, 0.0))

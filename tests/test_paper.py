import numpy as np
import pytest

from zelign import kit, spef, structures
from zelign.estimate import alignment, ceff, methods, paper, reduction, response, steps
from zelign.kit import interconnect
from tests.test_structures import ENTRY

LINE = kit.Line(layer="met2", width_um=0.14, spacing_um=0.14, r_ohm_per_um=1.2, cg_f_per_um=5e-17,
                cc_f_per_um=8e-17)
VICTIM_PORT, VICTIM_NODE, AGGRESSOR_NODE, AGGRESSOR_PORT = 0, 1, 2, 3


def read_pair(tmp_path, length_um=1200, **names):
    pair = interconnect.build_pair(length_um, LINE)
    path = tmp_path / "pair.spef"
    path.write_text(interconnect.spef_text(pair, "pair", **names))
    return pair, spef.read(path)


def one_section_pair():
    """Victim port 0 -R- node 1, aggressor port 3 -R- node 2, nodes 1 and 2 coupled."""
    G = np.zeros((4, 4))
    for first, second, ohms in ((VICTIM_PORT, VICTIM_NODE, 900.0), (AGGRESSOR_PORT, AGGRESSOR_NODE, 600.0)):
        G[np.ix_([first, second], [first, second])] += np.array([[1, -1], [-1, 1]]) / ohms
    C = np.diag([0.0, 40e-15, 30e-15, 0.0])
    C[np.ix_([VICTIM_NODE, AGGRESSOR_NODE], [VICTIM_NODE, AGGRESSOR_NODE])] += np.array([[1, -1], [-1, 1]]) * 60e-15
    return G, C


# STEP 2

def test_switch_factor_one_load_is_the_line_with_its_coupling_grounded(tmp_path):
    pair, network = read_pair(tmp_path)

    # Hand-built line: each node's ground and coupling capacitance to ground
    size = pair.segments + 1
    G = np.zeros((size, size))
    for k in range(1, size):
        G[np.ix_([k - 1, k], [k - 1, k])] += np.array([[1, -1], [-1, 1]]) / pair.r_segment_ohm
    ground, coupling = pair.node_capacitances()
    C = np.diag(np.array(ground) + np.array(coupling))
    wanted = reduction.pi_model(*reduction.driving_point_moments(G, C, 0, 3))

    for net in ("victim", "aggressor"):
        found = paper._load(network.conductance, network.capacitance, network.nets[net], network.drivers[net])
        assert found == pytest.approx(wanted, rel=1e-9, abs=0)
        assert found[0] + found[2] == pytest.approx(pair.ground_capacitance_f + pair.coupling_capacitance_f,
                                                 rel=1e-9, abs=0)


# STEP 5

@pytest.mark.parametrize("node", [VICTIM_PORT, VICTIM_NODE])
@pytest.mark.parametrize("shift", [-150e-12, 100e-12])
def test_superposed_wave_is_the_linear_network_with_a_constant_r_d(node, shift):
    G, C = one_section_pair()
    victim_wave = ceff.TwoPiece(0.0, 80e-12, 200e-12, 0.0, 1.8, 0.0, 0.0, False)
    aggressor_wave = ceff.TwoPiece(-50e-12, 20e-12, 120e-12, 1.8, 0.0, 0.0, 0.0, False)
    r_victim = 4000.0
    times = np.linspace(-400e-12, 3e-9, 3000)

    victim_model = reduction.victim_model(G, C, VICTIM_PORT, AGGRESSOR_PORT, node)
    aggressor_model = reduction.aggressor_model(G, C, VICTIM_PORT, AGGRESSOR_PORT, node)
    victim_part = response.model_response(victim_model, steps.TINY_OHM, [victim_wave.breakpoints()], times)
    found = paper._superposed(victim_part, aggressor_model, aggressor_wave, shift, r_victim, times)

    # Second computation: the whole network, once with both ports ideal, once with the victim port on R_D.
    # The terminated port gets 1e-21 F, since a state node needs a capacitance and that moves nothing here.
    aggressor_times, aggressor_values = aggressor_wave.breakpoints()
    held = ([times[0]], [aggressor_values[0]])
    both = response.network_system(G, C, [(VICTIM_PORT, 0.0), (AGGRESSOR_PORT, 0.0)], {})
    C_port = C.copy()
    C_port[VICTIM_PORT, VICTIM_PORT] += 1e-21
    noise = response.network_system(G, C_port, [(AGGRESSOR_PORT, 0.0)], {VICTIM_PORT: r_victim})
    wanted = (response.response(both, [victim_wave.breakpoints(), held], times)[node]
              + response.response(noise, [(aggressor_times + shift, aggressor_values)], times)[node])

    assert np.max(np.abs(found - wanted)) < 1e-4
    assert np.max(victim_part - found) > 0.1


# STEP 6

def settle(delays):
    calls = []

    def search(resistance):
        calls.append(resistance)
        return alignment.Extreme(0.0, delays[len(calls) - 1], 1, 0)

    return calls, lambda: paper._settle(1000.0, search, lambda resistance, found: resistance + 1.0)


def test_settles_when_two_worst_delays_agree():
    calls, run = settle([300e-12, 200e-12, 250e-12, 250.05e-12])
    found, resistance, count = run()
    assert (found.delay, resistance, count) == (250.05e-12, 1003.0, 4)
    assert calls == [1000.0, 1001.0, 1002.0, 1003.0]


def test_delays_that_cycle_fail():
    calls, run = settle([300e-12, 200e-12] * steps.ITERATIONS)
    with pytest.raises(steps.EstimateError, match="did not settle"):
        run()
    assert len(calls) == steps.ITERATIONS


# GARBLED INPUT

def test_spef_without_the_aggressor_net_fails(tmp_path):
    _, network = read_pair(tmp_path, aggressor_net="neighbour")
    inputs = steps.Inputs(structures.structure(ENTRY), network, library=None, victim=None, aggressor=None,
                          models={}, vdd=1.8, thresholds={}, internal={})
    with pytest.raises(steps.EstimateError, match="aggressor"):
        paper.structure(inputs)
    found = methods.estimate(inputs, "paper")
    assert (found["status"], found["method"]) == ("failed", "paper")

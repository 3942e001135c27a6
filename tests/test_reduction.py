import numpy as np
import pytest

from zelign.estimate import reduction
from zelign.estimate.reduction import (DC_LEAK, ReducedModel, ReductionError, admittance_moments, aggressor_model,
                              driving_point_moments, matched_moments, one_stage, pi_model, transfer_moments,
                              victim_model)

SEGMENTS = 10
VICTIM, VICTIM_FAR, AGGRESSOR = 0, SEGMENTS, SEGMENTS + 1


def coupled_pair(length_um, ohm_per_um=0.9, ground_per_um=0.04e-15, coupling_per_um=0.08e-15, pin=4.5e-15):
    """Victim nodes 0 to 10, aggressor nodes 11 to 21, node 0 of each line its driver pin."""
    size = 2 * (SEGMENTS + 1)
    G = np.zeros((size, size))
    C = np.zeros((size, size))
    step = length_um / SEGMENTS

    def stamp(matrix, first, second, value):
        matrix[first, first] += value
        matrix[second, second] += value
        matrix[first, second] -= value
        matrix[second, first] -= value

    for start in (0, SEGMENTS + 1):
        for k in range(1, SEGMENTS + 1):
            stamp(G, start + k - 1, start + k, 1 / (ohm_per_um * step))
            for node in (start + k - 1, start + k):
                C[node, node] += ground_per_um * step / 2
        C[start + SEGMENTS, start + SEGMENTS] += pin

    for k in range(1, SEGMENTS + 1):
        for node in (k - 1, k):
            stamp(C, node, node + SEGMENTS + 1, coupling_per_um * step / 2)
    return G, C


def rc_section(resistance, capacitance):
    G = np.array([[1, -1], [-1, 1]]) / resistance
    C = np.diag([0.0, capacitance])
    return G, C


# MOMENTS

def test_moments_of_one_rc_section():
    G, C = rc_section(1e3, 1e-13)
    Y = admittance_moments(G, C, [0], 3)
    assert [y[0, 0] for y in Y] == pytest.approx([1e-13, -1e3 * 1e-26, 1e6 * 1e-39], rel=1e-12)
    assert driving_point_moments(G, C, 0, 3) == pytest.approx([1e-13, -1e-23, 1e-33], rel=1e-12)
    assert transfer_moments(G, C, [0], 0, 1, 2) == pytest.approx([1, -1e-10, 1e-20], rel=1e-12)


def test_moments_of_the_pair_are_symmetric_and_passive():
    G, C = coupled_pair(1200)
    Y1, Y2 = admittance_moments(G, C, [VICTIM, AGGRESSOR], 2)
    line = 1200 * (0.04e-15 + 0.08e-15) + 4.5e-15
    assert Y1 == pytest.approx(np.array([[line, -96e-15], [-96e-15, line]]), rel=1e-12)
    assert Y2[0, 1] == pytest.approx(Y2[1, 0], rel=1e-12)
    assert Y2[0, 0] < 0 < Y2[0, 1]


def test_transfer_moments_at_ports():
    G, C = coupled_pair(400)
    assert list(transfer_moments(G, C, [VICTIM, AGGRESSOR], VICTIM, VICTIM, 2)) == [1, 0, 0]
    assert list(transfer_moments(G, C, [VICTIM, AGGRESSOR], AGGRESSOR, VICTIM, 2)) == [0, 0, 0]


@pytest.mark.parametrize("change", ["not square", "asymmetric", "not finite", "floating"])
def test_garbled_network_raises(change):
    G, C = coupled_pair(400)
    if change == "not square":
        G = G[:, :-1]
    elif change == "asymmetric":
        C[3, 4] += 1e-15
    elif change == "not finite":
        G[2, 2] = np.nan
    else:
        G[5, :] = G[:, 5] = 0
    with pytest.raises(ValueError):
        admittance_moments(G, C, [VICTIM, AGGRESSOR], 2)


@pytest.mark.parametrize("ports, order", [([0, 0], 2), ([0, 22], 2), ([0, 1.5], 2), ([], 2), ([0, 11], 0)])
def test_bad_ports_or_order_raise(ports, order):
    G, C = coupled_pair(400)
    with pytest.raises(ValueError):
        admittance_moments(G, C, ports, order)


def test_transfer_from_a_node_that_is_not_a_port_raises():
    G, C = coupled_pair(400)
    with pytest.raises(ValueError):
        transfer_moments(G, C, [VICTIM, AGGRESSOR], 3, VICTIM_FAR, 1)


# ONE-STAGE AND PI MODELS

def one_stage_network(r1, r2, c1, c2, cc):
    model = ReducedModel(role="victim", output="driven_node", r_driven=r1, c_driven=c1, c_coupling=cc,
                         c_held=c2, r_held=r2, matched=())
    network = model.network()
    return network.G, network.C, [network.victim, network.aggressor]


def test_one_stage_returns_its_own_network():
    G, C, ports = one_stage_network(300.0, 700.0, 20e-15, 50e-15, 30e-15)
    assert one_stage(*admittance_moments(G, C, ports, 2)) == pytest.approx((300.0, 700.0, 20e-15, 50e-15, 30e-15),
                                                                           rel=1e-9)


@pytest.mark.parametrize("margin, realisable", [(1e-6, True), (-1e-6, False)])
def test_one_stage_just_past_a_zero_resistance(margin, realisable):
    # R2 = 0 where spread2 total1^2 = spread1 cc^2
    total1, total2, cc, spread1 = 100e-15, 80e-15, 30e-15, 1e-23
    spread2 = spread1 * cc**2 / total1**2 * (1 + margin)
    Y1 = [[total1, -cc], [-cc, total2]]
    Y2 = [[-spread1, 0.0], [0.0, -spread2]]
    if realisable:
        assert one_stage(Y1, Y2).r2 > 0
    else:
        with pytest.raises(ReductionError):
            one_stage(Y1, Y2)


def test_one_stage_with_garbled_moments_raises():
    with pytest.raises(ValueError):
        one_stage([[1e-13, -3e-14]], [[-1e-23, 0], [0, -1e-23]])
    with pytest.raises(ValueError):
        one_stage([[1e-13, np.nan], [np.nan, 1e-13]], [[-1e-23, 0], [0, -1e-23]])


def test_pi_model_returns_its_own_network():
    G = np.array([[1, -1], [-1, 1]]) / 500.0
    C = np.diag([20e-15, 60e-15])
    assert pi_model(*driving_point_moments(G, C, 0, 3)) == pytest.approx((20e-15, 500.0, 60e-15), rel=1e-9)


@pytest.mark.parametrize("margin, realisable", [(1e-6, True), (-1e-6, False)])
def test_pi_model_just_past_a_zero_near_capacitance(margin, realisable):
    y2, y3 = -1e-23, 1e-33
    y1 = y2**2 / y3 * (1 + margin)
    if realisable:
        assert pi_model(y1, y2, y3)[0] > 0
    else:
        with pytest.raises(ReductionError):
            pi_model(y1, y2, y3)


def test_pi_model_with_a_garbled_moment_raises():
    with pytest.raises(ReductionError):
        pi_model(1e-13, 1e-23, 1e-33)
    with pytest.raises(ValueError):
        pi_model(1e-13, np.inf, 1e-33)


# NODE-SPECIFIC MODELS

@pytest.mark.parametrize("length_um", [400, 1200, 2000])
@pytest.mark.parametrize("build", [aggressor_model, victim_model])
@pytest.mark.parametrize("node", [VICTIM_FAR, VICTIM])
def test_reduced_models_match_the_network_moments(length_um, build, node):
    G, C = coupled_pair(length_um)
    model = build(G, C, VICTIM, AGGRESSOR, node)
    small = model.network()
    assert len(model.matched) == 5
    assert min(model.r_driven, model.r_held, model.c_driven, model.c_held, model.c_coupling) > 0

    wanted = matched_moments(G, C, VICTIM, AGGRESSOR, node)
    Y1, Y2 = admittance_moments(small.G, small.C, [small.victim, small.aggressor], 2)
    found = {"y_vv1": Y1[0, 0], "y_va1": Y1[0, 1], "y_aa1": Y1[1, 1], "y_vv2": Y2[0, 0], "y_aa2": Y2[1, 1],
             "m1_x_v": transfer_moments(small.G, small.C, [small.victim, small.aggressor], small.victim,
                                        small.x, 1)[1],
             "m1_x_a": transfer_moments(small.G, small.C, [small.victim, small.aggressor], small.aggressor,
                                        small.x, 1)[1]}
    for name in model.matched:
        assert found[name] == pytest.approx(wanted[name], rel=1e-9), name


def test_far_end_victim_model_with_y_vv2_would_need_a_negative_resistance():
    G, C = coupled_pair(1200)
    moments = matched_moments(G, C, VICTIM, AGGRESSOR, VICTIM_FAR)
    cc = -moments["y_va1"]
    r_1 = -moments["m1_x_v"] / moments["y_vv1"]
    assert -moments["y_vv2"] - r_1 * moments["y_vv1"] ** 2 < 0 < -moments["y_aa2"] - r_1 * cc**2


@pytest.mark.parametrize("build, margin, realisable",
                         [(aggressor_model, 1e-6, True), (aggressor_model, -1e-6, False),
                          (victim_model, 1e-6, True), (victim_model, -1e-6, False)])
def test_far_end_models_just_past_a_zero_resistance(build, margin, realisable):
    # The resistance fixed by y_aa2 of the model's own circuit, taken to either side of zero
    role = "aggressor" if build is aggressor_model else "victim"
    output = "held_node" if role == "aggressor" else "driven_node"
    r_aggressor_side = margin * 500.0
    r_driven, r_held = (r_aggressor_side, 500.0) if role == "aggressor" else (500.0, r_aggressor_side)
    model = ReducedModel(role=role, output=output, r_driven=r_driven, c_driven=40e-15, c_coupling=30e-15,
                         c_held=50e-15, r_held=r_held, matched=())
    small = model.network()
    if realisable:
        found = build(small.G, small.C, small.victim, small.aggressor, small.x)
        assert (found.r_driven, found.r_held) == pytest.approx((r_driven, r_held), rel=1e-6)
    else:
        with pytest.raises(ReductionError):
            build(small.G, small.C, small.victim, small.aggressor, small.x)


@pytest.mark.parametrize("build", [aggressor_model, victim_model])
def test_node_on_the_aggressor_line_raises(build):
    G, C = coupled_pair(1200)
    with pytest.raises(ReductionError):
        build(G, C, VICTIM, AGGRESSOR, AGGRESSOR + 5)


@pytest.mark.parametrize("leak, realisable", [(0.5, True), (2.0, False)])
def test_port_with_a_path_to_ground_raises(leak, realisable):
    # A leak at the far end reaches Y0 of the victim port almost whole
    G, C = coupled_pair(1200)
    G[VICTIM_FAR, VICTIM_FAR] += leak * DC_LEAK * np.abs(G).max()
    if realisable:
        aggressor_model(G, C, VICTIM, AGGRESSOR, VICTIM_FAR)
    else:
        with pytest.raises(ReductionError):
            aggressor_model(G, C, VICTIM, AGGRESSOR, VICTIM_FAR)


def test_paper_aggressor_equations_on_our_topology():
    # Section 4.4 names: C2A coupling, C3A aggressor ground, C1A victim ground, R2A aggressor side, R1A victim side
    model = aggressor_model(*coupled_pair(1200), VICTIM, AGGRESSOR, VICTIM_FAR)
    small = model.network()
    c1a, c2a, c3a, r1a, r2a = model.c_held, model.c_coupling, model.c_driven, model.r_held, model.r_driven
    Y1, Y2 = admittance_moments(small.G, small.C, [small.aggressor, small.victim], 2)
    assert Y2[1, 0] == pytest.approx(r1a * c1a * c2a + r1a * c2a**2 + r2a * c2a * (c2a + c3a), rel=1e-12)
    at_driven_node = transfer_moments(small.G, small.C, [small.aggressor, small.victim], small.aggressor, 1, 1)
    at_x = transfer_moments(small.G, small.C, [small.aggressor, small.victim], small.aggressor, small.x, 1)
    assert at_driven_node[1] == pytest.approx(-r2a * (c2a + c3a), rel=1e-12)
    assert at_x[1] == pytest.approx(r1a * c2a, rel=1e-12)


@pytest.mark.parametrize("r_term, r_source", [(0.0, 0.0), (-1.0, 0.0), (np.inf, 0.0), (1e3, -1.0), (np.nan, 0.0)])
def test_unusable_terminations_raise(r_term, r_source):
    G, C = coupled_pair(400)
    with pytest.raises(ValueError):
        aggressor_model(G, C, VICTIM, AGGRESSOR, VICTIM_FAR).system(r_term, r_source)


def test_floating_internal_node_leaves_the_structure_without_a_figure():
    G = np.array([[1e-3, -1e-3, 0.0], [-1e-3, 1e-3, 0.0], [0.0, 0.0, 0.0]])
    C = np.diag([1e-15, 1e-15, 1e-15])
    with pytest.raises(ReductionError):
        admittance_moments(G, C, [0], 2)


# KEPT MOMENTS

def small_pair():
    """Victim port 0 through nodes 1 and 2, aggressor port 3 through node 4, coupled at nodes 2 and 4."""
    G, C = np.zeros((5, 5)), np.zeros((5, 5))
    for first, second, resistance in ((0, 1, 200.0), (1, 2, 300.0), (3, 4, 250.0)):
        G[np.ix_([first, second], [first, second])] += np.array([[1, -1], [-1, 1]]) / resistance
    C[np.diag_indices(5)] = [0.0, 10e-15, 20e-15, 0.0, 15e-15]
    C[np.ix_([2, 4], [2, 4])] += np.array([[1, -1], [-1, 1]]) * 8e-15
    return G, C


def test_equal_matrices_take_the_kept_moments(monkeypatch):
    monkeypatch.setattr(reduction, "_kept", {})
    G, C = small_pair()
    first = reduction._moments(G, C, [0, 3], 2)
    assert reduction._moments(G.copy(), C.copy(), [0, 3], 2) is first
    Y, X, _ = first
    for matrix in Y + X:
        with pytest.raises(ValueError, match="read-only"):
            matrix[0, 0] = 1.0


@pytest.mark.parametrize("change", ["G", "C", "ports", "order"])
def test_another_network_is_solved_again(monkeypatch, change):
    monkeypatch.setattr(reduction, "_kept", {})
    G, C = small_pair()
    first = reduction._moments(G, C, [0, 3], 2)
    ports, order = ([3, 0], 2) if change == "ports" else ([0, 3], 3 if change == "order" else 2)

    # One unit in the last place of one diagonal entry
    changed = {"G": G.copy(), "C": C.copy()}
    if change in changed:
        changed[change][2, 2] = np.nextafter(changed[change][2, 2], np.inf)
    again = reduction._moments(changed["G"], changed["C"], ports, order)
    assert again is not first
    assert len(again[0]) == order + 1
    swapped = [1, 0] if change == "ports" else [0, 1]
    assert again[0][1] == pytest.approx(first[0][1][np.ix_(swapped, swapped)], rel=1e-12)


@pytest.mark.parametrize("kept, same", [(3, True), (2, False)])
def test_kept_moments_are_dropped_past_their_count(monkeypatch, kept, same):
    monkeypatch.setattr(reduction, "_kept", {})
    monkeypatch.setattr(reduction, "KEPT", kept)
    G, C = small_pair()
    found = [reduction._moments(G, C * scale, [0, 3], 2) for scale in (1.0, 2.0, 3.0)]
    assert (reduction._moments(G, C, [0, 3], 2) is found[0]) == same


@pytest.mark.parametrize("node", [0, 1, 2])
def test_matched_moments_agree_with_the_moments_of_the_network(node):
    G, C = small_pair()
    found = matched_moments(G, C, 0, 3, node)
    Y1, Y2 = admittance_moments(G, C, [0, 3], 2)
    assert [found[name] for name in ("y_vv1", "y_va1", "y_aa1", "y_vv2", "y_aa2")] == pytest.approx(
        [Y1[0, 0], Y1[0, 1], Y1[1, 1], Y2[0, 0], Y2[1, 1]], rel=1e-12)
    assert found["m1_x_v"] == pytest.approx(transfer_moments(G, C, [0, 3], 0, node, 1)[1], rel=1e-12)
    assert found["m1_x_a"] == pytest.approx(transfer_moments(G, C, [0, 3], 3, node, 1)[1], rel=1e-12)
    assert (found["m1_x_v"] < 0 < found["m1_x_a"]) == (node != 0)

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from tests.test_reduction import AGGRESSOR, VICTIM, VICTIM_FAR, coupled_pair
from zelign import kit
from zelign.estimate.reduction import aggressor_model, victim_model
from zelign.estimate.response import (LinearSystem, ResponseError, crossing, crossings, model_response,
                             network_system, response)

PS = 1e-12
AGGRESSOR_RAMP = (np.array([100, 300]) * PS, np.array([0.0, 1.8]))
VICTIM_TWO_PIECE = (np.array([150, 260, 520]) * PS, np.array([1.8, 0.9, 0.0]))


def integrated(system, sources, times):
    """Outputs by Radau with tight tolerances, restarted at every source breakpoint."""
    G, C, B = system.G, system.C, system.B
    D = np.zeros_like(B) if system.D is None else system.D
    inverse = np.linalg.inv(C)
    jacobian = -inverse @ G

    def inputs(t):
        return np.array([np.interp(t, *source) for source in sources])

    def rates(t):
        found = []
        for breakpoints, values in sources:
            slopes = np.concatenate(([0.0], np.diff(values) / np.diff(breakpoints), [0.0]))
            found.append(slopes[np.searchsorted(breakpoints, t, side="right")])
        return np.array(found)

    state = np.linalg.solve(G, B @ inputs(times[0]))
    inner = (t for source in sources for t in source[0] if times[0] < t < times[-1])
    edges = sorted({times[0], times[-1], *inner})
    found = np.zeros((len(G), len(times)))
    for start, end in zip(edges[:-1], edges[1:]):
        slope = rates(0.5 * (start + end))
        inside = (times >= start) & ((times < end) | (end == edges[-1]))
        wanted = times[inside]
        if not (wanted.size and wanted[-1] == end):
            wanted = np.append(wanted, end)
        done = solve_ivp(lambda t, v: jacobian @ v + inverse @ (B @ inputs(t) + D @ slope), (start, end), state,
                         method="Radau", jac=jacobian, rtol=1e-10, atol=1e-12, t_eval=wanted)
        assert done.success
        found[:, inside] = done.y[:, :inside.sum()]
        state = done.y[:, -1]
    return system.output @ found + system.feedthrough @ np.array([np.interp(times, *source) for source in sources])


# CLOSED FORM

@pytest.mark.parametrize("offset", [0.0, 3.7 * PS], ids=["points on samples", "points between samples"])
def test_ramp_into_one_rc_section(offset):
    resistance, capacitance, ramp = 1e3, 1e-13, 200 * PS
    G = np.array([[1, -1], [-1, 1]]) / resistance
    C = np.diag([0.0, capacitance])
    system = network_system(G, C, [(0, 0.0)], {})
    times = np.linspace(0, 600 * PS, 61) + offset
    found = response(system, [(np.array([0, ramp]), np.array([0.0, 1.0]))], times)[1]
    tau = resistance * capacitance
    rising = (times - tau * (1 - np.exp(-times / tau))) / ramp
    settled = 1 - tau * (np.exp(-(times - ramp) / tau) - np.exp(-times / tau)) / ramp
    assert found == pytest.approx(np.where(times <= ramp, rising, settled), abs=1e-12)


@pytest.mark.parametrize("victim_source", [2e3, 0.0])
def test_pair_against_numerical_integration(victim_source):
    # Driver resistances of 1 kOhm and 2 kOhm, or an ideal victim source, which brings in D
    G, C = coupled_pair(1200)
    system = network_system(G, C, [(AGGRESSOR, 1e3), (VICTIM, victim_source)], {})
    times = np.linspace(0, 3000 * PS, 301)
    sources = [AGGRESSOR_RAMP, VICTIM_TWO_PIECE]
    assert response(system, sources, times) == pytest.approx(integrated(system, sources, times), abs=1e-7)


@pytest.mark.parametrize("build, node", [(aggressor_model, VICTIM_FAR), (aggressor_model, VICTIM),
                                         (victim_model, VICTIM_FAR)])
def test_reduced_model_against_numerical_integration(build, node):
    model = build(*coupled_pair(2000), VICTIM, AGGRESSOR, node)
    system = model.system(2e3, 1e3)
    times = np.linspace(0, 4000 * PS, 201)
    source = AGGRESSOR_RAMP if model.role == "aggressor" else VICTIM_TWO_PIECE
    found = model_response(model, 2e3, [source], times, r_source=1e3)
    assert found == pytest.approx(integrated(system, [source], times)[0], abs=1e-7)


def test_times_in_any_order_give_the_same_samples():
    model = aggressor_model(*coupled_pair(1200), VICTIM, AGGRESSOR, VICTIM_FAR)
    times = np.linspace(0, 3000 * PS, 301)
    order = np.random.default_rng(5).permutation(times.size)
    ascending = model_response(model, 2e3, [AGGRESSOR_RAMP], times)
    assert np.array_equal(model_response(model, 2e3, [AGGRESSOR_RAMP], times[order]), ascending[order])


def test_source_before_and_after_its_breakpoints_is_flat():
    model = aggressor_model(*coupled_pair(1200), VICTIM, AGGRESSOR, VICTIM_FAR)
    early = model_response(model, 2e3, [AGGRESSOR_RAMP], np.array([0.0, 50 * PS]))
    late = model_response(model, 2e3, [AGGRESSOR_RAMP], np.array([1e-6]))
    assert early == pytest.approx([0.0, 0.0], abs=1e-15)
    assert late == pytest.approx([0.0], abs=1e-12)


@pytest.mark.parametrize("change", ["singular C", "singular G", "asymmetric", "sources", "not finite"])
def test_unsolvable_system_raises(change):
    G, C = coupled_pair(400)
    system = network_system(G, C, [(AGGRESSOR, 1e3)], {VICTIM: 2e3})
    sources = [AGGRESSOR_RAMP]
    if change == "singular C":
        C = system.C.copy()
        C[4, :] = C[:, 4] = 0
        system = LinearSystem(system.G, C, system.B, system.output, system.feedthrough)
    elif change == "singular G":
        system = network_system(G, C, [(AGGRESSOR, 1e3)], {})
    elif change == "asymmetric":
        C = system.C.copy()
        C[2, AGGRESSOR + 2] *= 1.01
        system = LinearSystem(system.G, C, system.B, system.output, system.feedthrough)
    elif change == "sources":
        sources = [AGGRESSOR_RAMP, AGGRESSOR_RAMP]
    else:
        sources = [(AGGRESSOR_RAMP[0], np.array([0.0, np.nan]))]
    with pytest.raises(ResponseError):
        response(system, sources, np.linspace(0, 1e-9, 11))


@pytest.mark.parametrize("source", [(np.array([2e-10, 1e-10]), np.array([0.0, 1.8])),
                                    (np.array([1e-10, 1e-10]), np.array([0.0, 1.8])),
                                    (np.array([1e-10]), np.array([0.0, 1.8])),
                                    (np.array([]), np.array([])),
                                    "ramp"])
def test_garbled_source_raises(source):
    model = aggressor_model(*coupled_pair(400), VICTIM, AGGRESSOR, VICTIM_FAR)
    with pytest.raises(ResponseError):
        model_response(model, 2e3, [source], np.linspace(0, 1e-9, 11))


def test_two_by_two_closed_form_with_equal_rates():
    # Proportional G and C leave the closed form without separable shapes; the general path takes over
    system = LinearSystem(G=np.eye(2) * 1e-3, C=np.eye(2) * 1e-13, B=np.array([[1e-3], [0.0]]),
                          output=np.eye(2), feedthrough=np.zeros((2, 1)))
    times = np.array([0.0, 1e-10, 1e-9])
    found = response(system, [(np.array([0.0, 1e-10]), np.array([0.0, 1.0]))], times)
    assert found == pytest.approx(integrated(system, [(np.array([0.0, 1e-10]), np.array([0.0, 1.0]))], times),
                                  abs=1e-9)


# CROSSINGS

TIMES = np.arange(6.0)


@pytest.mark.parametrize("values, first, last", [([0, 2, 2, 0, 0, 0], 0.5, 2.5),
                                                 ([2, 0, 0, 2, 2, 2], 0.5, 2.5),
                                                 ([0, 0.5, 2, 2, 0, 0], 4 / 3, 3.5),
                                                 ([2, 2, 0, 1.5, 2, 0], 1.5, 4.5)])
def test_first_and_last_crossing(values, first, last):
    assert crossing(TIMES, values, 1.0, "first") == pytest.approx(first)
    assert crossing(TIMES, values, 1.0, "last") == pytest.approx(last)


def test_crossing_on_a_sample_counts_once():
    assert crossing(TIMES, [0, 1, 1, 1, 2, 2], 1.0, "first") == 1.0
    assert crossing(TIMES, [0, 1, 1, 1, 2, 2], 1.0, "last") == 1.0


@pytest.mark.parametrize("values", [[0, 0.5, 0.9, 0.99, 0.5, 0], [1.01, 2, 2, 2, 2, 2]])
def test_no_crossing_raises(values):
    with pytest.raises(ResponseError):
        crossing(TIMES, values, 1.0)


@pytest.mark.parametrize("times, values, which", [(TIMES, [0, 2, 2, 2, 2], "first"),
                                                  (TIMES, [0, 2, np.nan, 2, 2, 2], "first"),
                                                  (TIMES[::-1], [0, 2, 2, 2, 2, 2], "first"),
                                                  (TIMES, [0, 2, 2, 2, 2, 2], "middle")])
def test_garbled_crossing_input_raises(times, values, which):
    with pytest.raises(ValueError):
        crossing(times, values, 1.0, which)



# CROSSINGS OF JOINED SEGMENTS

SEGMENTS = [[0, 2, 2, 0, 0, 0], [2, 0, 0, 2, 2, 2], [0, 0.5, 2, 2, 0, 0], [2, 2, 0, 1.5, 2, 0], [0.5, 3]]


def joined_segments(segments):
    times = np.concatenate([np.arange(len(values)) * (index + 1) + 100 * index
                            for index, values in enumerate(segments)])
    starts = np.cumsum([0] + [len(values) for values in segments[:-1]])
    return times, np.concatenate(segments).astype(float), starts


@pytest.mark.parametrize("which", ["first", "last"])
@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0]])
def test_crossings_match_each_segment(which, order):
    # The steps across segment starts cross the level too, and must count for neither segment
    times, values, starts = joined_segments([SEGMENTS[index] for index in order])
    ends = np.append(starts[1:], times.size)
    expected = [crossing(times[start:end], values[start:end], 1.0, which) for start, end in zip(starts, ends)]
    assert crossings(times, values, 1.0, starts, which) == pytest.approx(expected, rel=1e-15)


def test_crossings_on_a_sample_count_once():
    times, values, starts = joined_segments([[0, 1, 1, 1, 2, 2], [2, 1, 1, 0, 0]])
    expected = [times[1], times[7]]
    assert list(crossings(times, values, 1.0, starts, "first")) == expected
    assert list(crossings(times, values, 1.0, starts, "last")) == expected


@pytest.mark.parametrize("segments", [[SEGMENTS[0], [0, 0.5, 0.9, 0.99, 0.5, 0]],
                                      [[0, 0.5, 0.9, 0.99, 0.5, 0], SEGMENTS[0]],
                                      [[0, 0, 0], [2, 2, 2]]])
def test_segment_without_crossing_fails(segments):
    times, values, starts = joined_segments(segments)
    with pytest.raises(ResponseError):
        crossings(times, values, 1.0, starts)


@pytest.mark.parametrize("starts", [[0, 6, 7], [0, 6, 11], [1, 6], [], [0, 12, 6]])
def test_garbled_segment_starts_fail(starts):
    times, values, _ = joined_segments(SEGMENTS[:2])
    with pytest.raises(ResponseError):
        crossings(times, values, 1.0, starts)


@pytest.mark.parametrize("change", ["short values", "not finite", "which", "repeated time", "time going back"])
def test_garbled_crossings_input_fails(change):
    times, values, starts = joined_segments(SEGMENTS[:2])
    which = "middle" if change == "which" else "first"
    if change == "short values":
        values = values[:-1]
    elif change == "not finite":
        values[3] = np.nan
    elif change == "repeated time":
        times[1] = times[0]
    elif change == "time going back":
        times[1] = times[0] - 0.5
    with pytest.raises(ValueError):
        crossings(times, values, 1.0, starts, which)


# COST OF THE 2-MOMENT AGGRESSOR MODEL

def peak_noise_table():
    """Peak noise at X, aggressor ramp from an ideal source behind 1 kOhm, victim held by 2 kOhm."""
    vdd = kit.liberty_facts(kit.corner("tt"))["nom_voltage"]
    ramp = (np.array([100, 300]) * PS, np.array([0.0, vdd]))
    times = np.arange(0, 3001) * 2 * PS
    rows = []
    for length_um in (1200, 2000):
        G, C = coupled_pair(length_um)
        full = response(network_system(G, C, [(AGGRESSOR, 1e3)], {VICTIM: 2e3}), [ramp], times)
        driving_point = (times, full[AGGRESSOR])
        for end, node in (("far", VICTIM_FAR), ("near", VICTIM)):
            model = aggressor_model(G, C, VICTIM, AGGRESSOR, node)
            behind = model_response(model, 2e3, [ramp], times, r_source=1e3)
            driven = model_response(model, 2e3, [driving_point], times)
            for found in (full[node], behind, driven):
                assert 0 < np.argmax(found) < len(times) - 1
            peak = full[node].max()
            rows.append((length_um, end, peak, behind.max(), 100 * (behind.max() / peak - 1),
                         driven.max(), 100 * (driven.max() / peak - 1)))
    return rows


def test_peak_noise_table():
    rows = peak_noise_table()
    print("\nlength_um end full_mV behind_1k_mV error_pct driving_point_mV error_pct")
    for length_um, end, peak, behind, behind_error, driven, driven_error in rows:
        print(f"{length_um} {end} {1e3 * peak:.2f} {1e3 * behind:.2f} {behind_error:+.2f} "
              f"{1e3 * driven:.2f} {driven_error:+.2f}")
    assert len(rows) == 4

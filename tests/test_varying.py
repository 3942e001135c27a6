import dataclasses

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from zelign.estimate import reduction, response


def model():
    return reduction.ReducedModel(role="aggressor", output="held_node", r_driven=800.0, c_driven=40e-15,
                                  c_coupling=60e-15, c_held=50e-15, r_held=600.0, matched=())


def other_model():
    return dataclasses.replace(model(), r_driven=300.0, c_driven=20e-15, c_coupling=90e-15, r_held=1500.0)


def assert_close(found, expected, relative=1e-9):
    assert np.max(np.abs(found - expected)) <= relative * np.max(np.abs(expected))


# Per-sample loop that the compiled solver replaced, kept as the reference
def looped(model, source, r_sources, r_terms, times):
    times = response._times(times)
    r_sources, r_terms = (np.asarray(values, dtype=float) for values in (r_sources, r_terms))
    for name, values in (("source", r_sources), ("terminating", r_terms)):
        if values.shape != times.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise response.ResponseError(f"one positive finite {name} resistance is needed at each time")
    breakpoints, values, _ = response._pwl(source)
    drive = np.interp(times, breakpoints, values)

    # Systems of every interval at once, 2 x 2 in closed form, each port conductance the mean of its two
    # samples' values; the last entry only pads the arrays to one a sample
    driven_at = 1.0 / (model.r_driven + r_sources)
    held_at = 1.0 / (model.r_held + r_terms)
    driven, held = (np.append(0.5 * (values[:-1] + values[1:]), values[-1]) for values in (driven_at, held_at))
    capacitance = np.array([[model.c_driven + model.c_coupling, -model.c_coupling],
                            [-model.c_coupling, model.c_held + model.c_coupling]])
    inverse = np.linalg.inv(capacitance)
    a11, a12 = -inverse[0, 0] * driven, -inverse[0, 1] * held
    a21, a22 = -inverse[1, 0] * driven, -inverse[1, 1] * held
    b1, b2 = inverse[0, 0] * driven, inverse[1, 0] * driven
    trace, determinant = a11 + a22, a11 * a22 - a12 * a21
    root = np.sqrt(np.maximum(trace**2 / 4 - determinant, 0.0))
    if np.any(root <= 0) or np.any(determinant <= 0):
        raise response.ResponseError("a reduced model has no two distinct decaying modes")
    fast, slow = trace / 2 - root, trace / 2 + root

    steps = np.diff(times)
    h = steps
    first_exp, second_exp = np.exp(fast[:-1] * h), np.exp(slow[:-1] * h)
    gap = fast[:-1] - slow[:-1]

    # Sylvester's formula for exp(A h)
    def exponential(entry, identity):
        return (first_exp * (entry - identity * slow[:-1]) - second_exp * (entry - identity * fast[:-1])) / gap

    m11, m12 = exponential(a11[:-1], 1.0), exponential(a12[:-1], 0.0)
    m21, m22 = exponential(a21[:-1], 0.0), exponential(a22[:-1], 1.0)

    # Particular solution of x' = A x + b u for u linear in the interval
    det = determinant[:-1]
    slopes = np.diff(drive) / steps

    def solve(first, second):
        return ((a22[:-1] * first - a12[:-1] * second) / det, (-a21[:-1] * first + a11[:-1] * second) / det)

    ramp1, ramp2 = solve(-b1[:-1] * slopes, -b2[:-1] * slopes)
    offset1, offset2 = solve(ramp1 - b1[:-1] * drive[:-1], ramp2 - b2[:-1] * drive[:-1])

    states = np.empty((times.size, 2))
    x1, x2 = float(drive[0]), 0.0
    states[0] = x1, x2
    coefficients = zip(m11.tolist(), m12.tolist(), m21.tolist(), m22.tolist(), offset1.tolist(), offset2.tolist(),
                       (ramp1 * h).tolist(), (ramp2 * h).tolist())
    for index, (n11, n12, n21, n22, o1, o2, r1, r2) in enumerate(coefficients, 1):
        d1, d2 = x1 - o1, x2 - o2
        x1, x2 = n11 * d1 + n12 * d2 + o1 + r1, n21 * d1 + n22 * d2 + o2 + r2
        states[index] = x1, x2
    if not np.all(np.isfinite(states)):
        raise response.ResponseError("the time-varying response is not finite")
    first, second = states[:, 0], states[:, 1]
    return response.Trajectory(times, first, second, drive - (drive - first) * r_sources * driven_at,
                               second * r_terms * held_at)


# ONE MODEL

@pytest.mark.parametrize("output", reduction.OUTPUTS)
def test_constant_resistances_match_the_closed_form(output):
    # Breakpoints on samples make the linear source between samples exact
    times = np.arange(-50, 751) * 2e-12
    source = (times[[50, 150, 400]], [0.0, 1.8, 0.6])
    found = response.varying(model(), source, np.full(times.size, 1000.0), np.full(times.size, 3000.0), times)
    expected = response.model_response(dataclasses.replace(model(), output=output), 3000.0, [source], times,
                                       r_source=1000.0)
    assert_close(found.at(output), expected)


@pytest.mark.parametrize("output", reduction.OUTPUTS)
def test_compiled_solver_matches_the_loop(output):
    times = np.cumsum(np.linspace(1e-12, 4e-12, 600)) - 100e-12
    source = ([0.0, 150e-12, 320e-12], [1.8, 0.4, 0.0])
    r_sources, r_terms = np.geomspace(400.0, 4000.0, times.size), np.geomspace(30e3, 3e3, times.size)
    found = response.varying(model(), source, r_sources, r_terms, times)
    assert_close(found.at(output), looped(model(), source, r_sources, r_terms, times).at(output))


def test_time_varying_termination_against_numerical_integration():
    times = np.linspace(0.0, 1.5e-9, 1500)
    source = ([100e-12, 300e-12], [0.0, 1.8])
    r_source = 1000.0
    r_term = np.where(times < 500e-12, 2000.0, 12000.0)
    found = response.varying(model(), source, np.full(times.size, r_source), r_term, times)

    # Second simulation: the same two nodes integrated numerically
    one = model()
    C = np.array([[one.c_driven + one.c_coupling, -one.c_coupling], [-one.c_coupling, one.c_held + one.c_coupling]])

    def slope(t, x):
        held = 2000.0 if t < 500e-12 else 12000.0
        drive = np.interp(t, *source)
        currents = np.array([(drive - x[0]) / (one.r_driven + r_source), -x[1] / (one.r_held + held)])
        return np.linalg.solve(C, currents)

    solved = solve_ivp(slope, (0.0, 1.5e-9), [0.0, 0.0], t_eval=times, max_step=1e-12, rtol=1e-8, atol=1e-9)
    assert np.max(np.abs(found.held_node - solved.y[1])) < 5e-3
    assert np.max(np.abs(found.held_node)) > 0.3


def test_interval_solve_is_second_order():
    # The resistance ramp has its kinks at the ends of the edge, which are samples at both counts below
    one, edge, stop, r_term = model(), (100e-12, 300e-12), 1.2e-9, 2000.0
    source = (edge, (0.0, 1.8))

    def r_source(t):
        return np.interp(t, edge, (300.0, 3000.0))

    # Reference by Radau, restarted at the kinks
    C = np.array([[one.c_driven + one.c_coupling, -one.c_coupling], [-one.c_coupling, one.c_held + one.c_coupling]])
    inverse = np.linalg.inv(C)

    def conductances(t):
        return np.diag([1.0 / (one.r_driven + r_source(t)), 1.0 / (one.r_held + r_term)])

    def slope(t, x):
        return inverse @ conductances(t) @ (np.array([np.interp(t, *source), 0.0]) - x)

    def jacobian(t, x):
        return -inverse @ conductances(t)

    def integrated(times):
        state, found = np.zeros(2), np.empty(times.size)
        for start, end in zip((0.0, *edge), (*edge, stop)):
            inside = (times >= start) & (times <= end)
            done = solve_ivp(slope, (start, end), state, method="Radau", jac=jacobian, rtol=1e-10, atol=1e-15,
                             t_eval=times[inside])
            assert done.success
            found[inside], state = done.y[1], done.y[:, -1]
        return found

    # 120 intervals of 10 ps, 20 of them on the edge, since from there to 1920 the ratio stays within 1% of 4
    # and the error at 240, 60 uV, is seven decades above the reference's own
    errors = []
    for count in (120, 240):
        times = np.linspace(0.0, stop, count + 1)
        found = response.varying(one, source, r_source(times), np.full(times.size, r_term), times)
        errors.append(np.max(np.abs(found.held_node - integrated(times))))
    assert 3.0 < errors[0] / errors[1] < 5.5


def test_port_voltages_divide_through_their_resistances():
    times = np.linspace(0.0, 5e-9, 1000)
    found = response.varying(model(), ([0.0, 100e-12], [0.0, 1.8]), np.full(times.size, 500.0),
                             np.full(times.size, 1500.0), times)
    assert found.held_port == pytest.approx(found.held_node * 1500.0 / (600.0 + 1500.0))
    assert found.at("driven_port")[-1] == pytest.approx(1.8, abs=1e-3)


# GARBLED INPUTS

@pytest.mark.parametrize("which", ["source", "terminating"])
@pytest.mark.parametrize("bad", [0.0, -5.0, np.inf, np.nan])
def test_unusable_resistance_fails(bad, which):
    times = np.linspace(0.0, 1e-9, 10)
    resistances = {"source": np.full(times.size, 1000.0), "terminating": np.full(times.size, 1000.0)}
    resistances[which][3] = bad
    with pytest.raises(response.ResponseError):
        response.varying(model(), ([0.0, 1e-10], [0.0, 1.8]), resistances["source"], resistances["terminating"],
                         times)


@pytest.mark.parametrize("change", ["not a number", "infinite", "repeated"])
def test_unusable_time_axis_fails(change):
    times = np.linspace(0.0, 1e-9, 10)
    times[4] = {"not a number": np.nan, "infinite": np.inf, "repeated": times[3]}[change]
    with pytest.raises(response.ResponseError):
        response.varying(model(), ([0.0, 1e-10], [0.0, 1.8]), np.full(10, 1e3), np.full(10, 1e3), times)


def test_resistance_count_must_match_times():
    times = np.linspace(0.0, 1e-9, 10)
    with pytest.raises(response.ResponseError):
        response.varying(model(), ([0.0, 1e-10], [0.0, 1.8]), np.full(9, 1e3), np.full(10, 1e3), times)


@pytest.mark.parametrize("breakpoints", [[2e-10, 1e-10, 3e-10], [1e-10, 1e-10, 3e-10]])
def test_unsorted_source_fails(breakpoints):
    times = np.linspace(0.0, 1e-9, 10)
    with pytest.raises(response.ResponseError):
        response.varying(model(), (breakpoints, [0.0, 0.9, 1.8]), np.full(10, 1e3), np.full(10, 1e3), times)


def test_model_without_two_distinct_modes_fails():
    # Uncoupled nodes of one time constant share a single rate
    alike = dataclasses.replace(model(), c_coupling=0.0, c_driven=50e-15, r_held=800.0)
    times = np.linspace(0.0, 1e-9, 10)
    with pytest.raises(response.ResponseError):
        response.varying(alike, ([0.0, 1e-10], [0.0, 1.8]), np.full(10, 1e3), np.full(10, 1e3), times)


# JOINED SEGMENTS

def segment(count, step, rising):
    times = np.arange(count) * step
    drive = np.interp(times, [50e-12, 250e-12], [0.0, 1.8] if rising else [1.8, 0.0])
    return times, drive, np.geomspace(500.0, 2000.0, count), np.geomspace(8e3, 2e3, count)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_joined_segments_match_each_solved_alone(order):
    models = [model(), other_model()]
    parts = [segment(400, 2e-12, True), segment(250, 3e-12, False)]
    models, parts = [models[index] for index in order], [parts[index] for index in order]
    alone = [response.joined(response.constants([one], [part[0].size]), *part[1:], part[0], [0])
             for one, part in zip(models, parts)]

    # Each segment's times start again from 0, which is allowed across a start
    times, drive, r_sources, r_terms = (np.concatenate(arrays) for arrays in zip(*parts))
    counts = [part[0].size for part in parts]
    together = response.joined(response.constants(models, counts), drive, r_sources, r_terms, times, [0, counts[0]])
    for output in reduction.OUTPUTS:
        assert np.array_equal(together.at(output), np.concatenate([part.at(output) for part in alone]))


def test_segment_from_a_given_state_is_the_tail_of_the_full_solve():
    times, drive, r_sources, r_terms = segment(500, 2e-12, True)
    elements = response.constants([model()], [times.size])
    full = response.joined(elements, drive, r_sources, r_terms, times, [0])
    states = [[drive[0], 0.0], [full.driven_node[137], full.held_node[137]]]
    split = response.joined(elements, drive, r_sources, r_terms, times, [0, 137], states=states)
    for output in reduction.OUTPUTS:
        assert np.array_equal(split.at(output), full.at(output))


def joined_case(starts=(0, 5), change_times=None, states=None):
    times, drive, r_sources, r_terms = segment(10, 20e-12, True)
    if change_times:
        change_times(times)
    elements = response.constants([model()], [times.size])
    return response.joined(elements, drive, r_sources, r_terms, times, starts, states=states)


def repeat(index):
    def change(times):
        times[index] = times[index - 1]
    return change


def set_time(index, value):
    def change(times):
        times[index] = value
    return change


@pytest.mark.parametrize("arguments", [{"starts": [0, 9]}, {"change_times": repeat(5)},
                                       {"states": [[0.0, 0.0], [1.0, 0.2]]}])
def test_joined_limits_accepted(arguments):
    assert np.all(np.isfinite(joined_case(**arguments).held_node))


@pytest.mark.parametrize("name, index", [("r_held", 3), ("r_held", 9), ("r_driven", 4)])
def test_element_not_finite_fails(name, index):
    # The solver reads no element at a segment's last sample, but the port voltages do
    times, drive, r_sources, r_terms = segment(10, 20e-12, True)
    elements = response.constants([model()], [times.size])
    elements[name][index] = np.nan
    with pytest.raises(response.ResponseError):
        response.joined(elements, drive, r_sources, r_terms, times, [0, 5])


@pytest.mark.parametrize("which", ["source", "terminating"])
@pytest.mark.parametrize("bad", [0.0, -5.0, np.inf, np.nan])
def test_joined_unusable_resistance_fails(bad, which):
    times, drive, r_sources, r_terms = segment(10, 20e-12, True)
    {"source": r_sources, "terminating": r_terms}[which][7] = bad
    with pytest.raises(response.ResponseError):
        response.joined(response.constants([model()], [times.size]), drive, r_sources, r_terms, times, [0, 5])


@pytest.mark.parametrize("arguments", [{"starts": [1, 5]}, {"starts": [0, 0]}, {"starts": [0, 6, 5]},
                                       {"starts": []}, {"starts": [0, 10]}, {"starts": [[0, 5]]},
                                       {"change_times": repeat(4)}, {"change_times": repeat(6)},
                                       {"change_times": set_time(5, np.nan)}, {"change_times": set_time(9, np.inf)},
                                       {"states": [[0.0, 0.0]]}, {"states": [0.0, 0.0]},
                                       {"states": [[0.0, 0.0, 0.0], [1.0, 0.2, 0.0]]},
                                       {"states": [[0.0, 0.0], [np.nan, 0.2]]},
                                       {"states": [[0.0, np.inf], [1.0, 0.2]]}])
def test_garbled_joined_input_fails(arguments):
    with pytest.raises(response.ResponseError):
        joined_case(**arguments)

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from zelign import reduction, response


def model():
    return reduction.ReducedModel(role="aggressor", output="held_node", r_driven=800.0, c_driven=40e-15,
                                  c_coupling=60e-15, c_held=50e-15, r_held=600.0, matched=())


def test_constant_resistances_match_the_closed_form():
    times = np.linspace(-100e-12, 1.5e-9, 800)
    source = ([0.0, 200e-12], [0.0, 1.8])
    found = response.varying(model(), source, np.full(times.size, 1000.0), np.full(times.size, 3000.0), times)
    expected = response.model_response(model(), 3000.0, [source], times, r_source=1000.0)
    assert np.max(np.abs(found.held_node - expected)) < 2e-3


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


def test_port_voltages_divide_through_their_resistances():
    times = np.linspace(0.0, 5e-9, 1000)
    found = response.varying(model(), ([0.0, 100e-12], [0.0, 1.8]), np.full(times.size, 500.0),
                             np.full(times.size, 1500.0), times)
    assert found.held_port == pytest.approx(found.held_node * 1500.0 / (600.0 + 1500.0))
    assert found.at("driven_port")[-1] == pytest.approx(1.8, abs=1e-3)


@pytest.mark.parametrize("bad", [0.0, -5.0, np.nan])
def test_unusable_resistance_fails(bad):
    times = np.linspace(0.0, 1e-9, 10)
    resistances = np.full(times.size, 1000.0)
    resistances[3] = bad
    with pytest.raises(response.ResponseError):
        response.varying(model(), ([0.0, 1e-10], [0.0, 1.8]), resistances, np.full(times.size, 1e3), times)


def test_resistance_count_must_match_times():
    times = np.linspace(0.0, 1e-9, 10)
    with pytest.raises(response.ResponseError):
        response.varying(model(), ([0.0, 1e-10], [0.0, 1.8]), np.full(9, 1e3), np.full(10, 1e3), times)

import numpy as np
import pytest

from zelign import budget, reference, spice
from zelign.estimate import estimator, methods, reduction, response
from tests.test_estimator import FAST, _inputs

LINK_LOG_POINTS = reference.POINTS + 4 * reference.DEPTH


# SOURCES

def _source(times, volts, ohms):
    return budget.Source(np.asarray(times, float), np.asarray(volts, float), np.asarray(ohms, float))


def test_a_source_behind_its_resistance_in_ngspice_gives_its_resistance(tmp_path):
    times = np.linspace(-200e-12, 800e-12, 201)
    volts = np.interp(times, [-100e-12, 100e-12], [0.0, 1.8])
    ohms = np.interp(times, [-200e-12, 0.0, 300e-12, 800e-12], [1e3, 5e3, 2e3, 2e3])
    held = _source(times, np.full(times.size, 1.8), np.full(times.size, 800.0))
    half = 0.5e-9
    probes = (0.0, 150e-12, 400e-12)
    deck = "\n".join([
        "* source behind a time-varying resistance",
        budget.drivers_text([_source(times, volts, ohms), held], half),
        budget.driver_line("victim", "vd"), "Vsense vd vload 0", "Rload vload 0 3k", "Cload vload 0 50f",
        budget.driver_line("aggressor", "an"), "Raggressor_load an 0 1k",
        ".control", "tran 1p 2n",
        *[f"meas tran source_{k} find v(victim_source) at={half + at:.6e}\n"
          f"meas tran driven_{k} find v(vd) at={half + at:.6e}\n"
          f"meas tran current_{k} find i(vsense) at={half + at:.6e}" for k, at in enumerate(probes)],
        ".endc", ".end", ""])
    found = spice.values(spice.run(deck, tmp_path, "source"))
    for k, at in enumerate(probes):
        measured = (found[f"source_{k}"][0] - found[f"driven_{k}"][0]) / found[f"current_{k}"][0]
        assert measured == pytest.approx(np.interp(at, times, ohms), rel=5e-3)


def test_the_current_into_a_capacitor_is_its_capacitance_times_the_slope():
    G = np.zeros((2, 2))
    C = np.diag([100e-15, 50e-15])
    times = np.linspace(0.0, 300e-12, 601)
    wave = np.interp(times, [100e-12, 200e-12], [0.0, 1.8])
    current = budget.line_current(G, C, 0, 1, 1e3, times, wave)
    assert current[times.searchsorted(150e-12)] == pytest.approx(100e-15 * 1.8 / 100e-12, rel=1e-3)
    assert abs(current[times.searchsorted(50e-12)]) < 1e-9


def test_a_source_with_a_value_that_is_not_finite_fails():
    times = np.linspace(0.0, 1e-9, 5)
    with pytest.raises(budget.BudgetError, match="not finite"):
        budget.source(times, [0.0, 0.4, np.nan, 1.2, 1.8], np.zeros(5), np.full(5, 1e3))
    with pytest.raises(budget.BudgetError, match="not positive"):
        budget.source(times, np.zeros(5), np.zeros(5), [1e3, 1e3, 0.0, 1e3, 1e3])
    with pytest.raises(budget.BudgetError, match="equal lists"):
        budget.source(times[:4], np.zeros(5), np.zeros(5), np.full(5, 1e3))


def test_compaction_keeps_every_sample_within_its_tolerance():
    times = np.linspace(0.0, 1e-9, 2001)
    values = 1.8 / (1 + np.exp(-(times - 0.4e-9) / 30e-12)) + 0.01 * np.sin(times / 7e-12)
    kept_times, kept = budget.compact(times, values, 0.2e-3)
    assert kept_times.size < times.size / 2
    assert np.max(np.abs(np.interp(times, kept_times, kept) - values)) <= 0.2e-3
    assert (kept_times[0], kept_times[-1]) == (times[0], times[-1])
    with pytest.raises(budget.BudgetError):
        budget.compact(times[::-1], values, 0.2e-3)
    with pytest.raises(budget.BudgetError):
        budget.compact(times, values[:-1], 0.2e-3)


def test_a_pwl_list_ends_in_flat_segments():
    text = budget.pwl_text(np.array([1e-9, 2e-9, 3e-9]), np.array([0.0, 1.0, 1.5]))
    numbers = [float(value) for line in text.splitlines() for value in line.removeprefix("+ ").replace(",", " ").split()]
    assert numbers[:4] == pytest.approx([1e-9 - budget.FLAT_S, 0.0, 1e-9, 0.0])
    assert numbers[-4:] == pytest.approx([3e-9, 1.5, 3e-9 + budget.FLAT_S, 1.5])


# LINK 3

@pytest.fixture(scope="module")
def fast(built, tmp_path_factory):
    inputs = _inputs(FAST, built, tmp_path_factory.mktemp("budget"))
    context, _, far = estimator._setup(inputs, methods.REFINE)
    return inputs, context, estimator._prepare(context, (("near", context.v), ("far", far))), far


def _parsed(text, prefix):
    """G and C of one reduced circuit from its deck lines, nodes port, driven, held and term."""
    order = [f"{prefix}_{name}" for name in ("port", "driven", "held", "term")]
    G, C = np.zeros((4, 4)), np.zeros((4, 4))
    for line in text.splitlines():
        parts = line.split()
        if not parts or not parts[0][1:].startswith(prefix) or parts[0][0] not in "RC":
            continue
        first, second, value = parts[1], parts[2], float(parts[3])
        matrix, admittance = (G, 1 / value) if parts[0][0] == "R" else (C, value)
        ends = [order.index(node) for node in (first, second) if node != "0"]
        for node in ends:
            matrix[node, node] += admittance
        if len(ends) == 2:
            matrix[ends[0], ends[1]] -= admittance
            matrix[ends[1], ends[0]] -= admittance
    return G, C


@pytest.mark.parametrize("which", [0, 1], ids=["near", "far"])
@pytest.mark.parametrize("role", ["victim", "aggressor"])
def test_the_reduced_circuits_of_the_deck_hold_the_moments_of_the_lines(fast, which, role):
    _, context, nodes, far = fast
    node = nodes[which]
    model = getattr(node, f"{role}_model")
    G, C = _parsed(budget.reduced_network(nodes), f"{node.name}_{role}")
    output = ["port", "driven", "held", "term"].index(budget.OUTPUT_NODES[model.output])
    victim, aggressor = (0, 3) if role == "victim" else (3, 0)
    deck = reduction.matched_moments(G, C, victim, aggressor, output)
    lines = reduction.matched_moments(context.G, context.C, context.v, context.a, [context.v, far][which])
    for name in model.matched:
        assert deck[name] == pytest.approx(lines[name], rel=1e-3), name


def _estimator_delay(context, nodes, sources, which, shift):
    """Delay at X of one alignment from the estimator's own response of the reduced circuits, with both
    drivers' sources and resistances as link 3 takes them."""
    node = nodes[which]
    victim, aggressor = sources
    times = node.master
    source_v, r_v = np.interp(times, victim.times, victim.volts), np.interp(times, victim.times, victim.ohms)
    source_a = np.interp(times - shift, aggressor.times, aggressor.volts)
    r_a = np.interp(times - shift, aggressor.times, aggressor.ohms)
    own = response.varying(node.victim_model, (times, source_v), r_v, r_a, times)
    noise = response.varying(node.aggressor_model, (times, source_a), r_a, r_v, times)
    wave = own.at(node.victim_model.output) + noise.at(node.aggressor_model.output)
    which_crossing = "last" if context.inputs.structure.case == "slow" else "first"
    return response.crossing(times, wave, context.inputs.vdd / 2, which_crossing)


def test_link_three_agrees_with_the_estimators_own_response(fast, tmp_path):
    inputs, context, nodes, _ = fast
    one = inputs.structure
    sources = budget.sources(context, nodes, "reduced")
    shifts = [nodes[0].lower + nodes[0].transition, nodes[1].lower + nodes[1].transition]
    window = (min(shifts) - 300e-12, max(shifts) + 300e-12)
    base = {"STRUCTURE": one.name, "VDD": "1.8", "VICTIM_FROM": "1.8", "VICTIM_TO": "0", "SENSE": "-1",
            "VICTIM_RAMP": f"{one.victim_ramp_ps * 1e-12:.6e}", "CROSS": "1", "POINTS": str(reference.POINTS),
            "DEPTH": str(reference.DEPTH), "RESOLUTION": f"{reference.RESOLUTION:g}", "STEP": f"{reference.STEP:g}",
            "MAX_STEP": f"{reference.MAX_STEP:g}"}
    text = budget.link_deck(one, "reduced", base, sources, budget.reduced_network(nodes), window, stop=6e-9)
    found = budget.parse_link(spice.run(text, tmp_path, "link"), one.case)
    assert found["status"] == "ok"
    for which, name in enumerate(("near", "far")):
        shift = found["alignment"][name]
        assert found["worst"][name] == pytest.approx(_estimator_delay(context, nodes, sources, which, shift),
                                                     abs=0.5e-12)


# LOGS

def _log(points=LINK_LOG_POINTS, edge=0, drop=None, transients=None):
    lines = ["quiet_near = 1.000000e-10", "quiet_far = 1.200000e-10"]
    for k in range(points):
        alignment = -200e-12 + k * 10e-12
        lines += [f"sweep_alignment = {alignment:.6e}", f"sweep_near = {9e-11 + 1e-13 * abs(k - 12):.6e}",
                  f"sweep_far = {1.1e-10 + 1e-13 * abs(k - 14):.6e}"]
    lines += ["near_index = 12", "far_index = 14", f"near_edge = {edge}", "far_edge = 0",
              f"transients = {points + 1 if transients is None else transients}"]
    return "\n".join(line for line in lines if line != drop) + "\n"


def test_a_whole_link_log_gives_its_extremes():
    found = budget.parse_link(_log(), "fast")
    assert found["status"] == "ok"
    assert found["worst"] == pytest.approx({"near": 9e-11, "far": 1.1e-10})
    assert found["alignment"] == pytest.approx({"near": -80e-12, "far": -60e-12})


def test_a_garbled_or_missing_link_log_fails():
    whole = _log()
    with pytest.raises(budget.BudgetError, match="empty"):
        budget.parse_link("", "fast")
    with pytest.raises(budget.BudgetError):
        budget.parse_link(whole.replace("sweep_far = ", "sweep_far = x", 1), "fast")
    with pytest.raises(budget.BudgetError):
        budget.parse_link(whole.replace("quiet_far = 1.200000e-10\n", ""), "fast")
    with pytest.raises(budget.BudgetError):
        budget.parse_link(_log(transients=LINK_LOG_POINTS), "fast")
    with pytest.raises(budget.BudgetError):
        budget.parse_link(_log(points=LINK_LOG_POINTS - 2), "fast")


def test_a_link_whose_extreme_is_at_a_window_edge_is_not_measured():
    found = budget.parse_link(_log(points=reference.POINTS, edge=1), "fast")
    assert found["status"] == budget.NOT_MEASURED and "window edge" in found["reason"]


# TABLES

def _result(name, case, delays, victim="inv_2"):
    """A structure's chain with the same delays in ps at both nodes, None for a link not measured."""
    found = {"structure": name, "victim": victim, "case": case, "tuning": True}
    for chain_name, delay in zip((*budget.CHAIN, "paper"), delays):
        found[chain_name] = ({"status": budget.NOT_MEASURED, "reason": "the deck failed"} if delay is None
                             else {"status": "ok", "worst": {"near": delay * 1e-12, "far": delay * 1e-12}})
    return found


def test_each_step_takes_its_share_of_a_chain():
    shares, counted = budget.shares([_result("one", "fast", [100, 90, 70, 70, 60, 55])])
    assert counted == 2
    assert shares == pytest.approx({"sources": 0.25, "two_piece": 0.5, "reduced": 0.0, "zelign": 0.25})


def test_a_link_not_measured_takes_no_share():
    measured = _result("one", "fast", [100, 90, 70, 70, 60, 55])
    gap = _result("two", "fast", [100, None, 10, 10, 10, 10])
    assert budget.shares([measured, gap]) == budget.shares([measured])
    line = budget.class_lines([gap]).splitlines()[1]
    assert budget.NOT_MEASURED in line and "%" not in line


def test_the_class_line_picks_the_worst_structure_in_either_order():
    small = _result("small", "fast", [100, 100, 100, 100, 95, 100])
    large = _result("large", "fast", [100, 100, 100, 100, 70, 100])
    for order in ([small, large], [large, small]):
        assert budget.worst(order) == ("large", pytest.approx(3.0))
        assert "large 3.00" in budget.class_lines(order)


def test_the_worst_structure_is_judged_by_the_bound_of_its_case():
    fast = _result("fast", "fast", [-25, 0, 0, 0, -20, 0])
    slow = _result("slow", "slow", [200, 0, 0, 0, 230, 0])
    assert budget.worst([fast]) == ("fast", pytest.approx(5 / 2.5))
    assert budget.worst([slow]) == ("slow", pytest.approx(1.5))
    assert budget.worst([_result("gap", "fast", [100, 90, 70, 70, None, 55])]) is None


def test_a_budget_without_a_link_fails():
    result = _result("one", "fast", [100, 90, 70, 70, 60, 55])
    del result["reduced"]
    with pytest.raises(budget.BudgetError, match="link 3"):
        budget.report([result])


@pytest.mark.parametrize("status, reason", [("noise_failure", "noise failure"), ("failed", "failed")])
def test_a_reference_without_figures_leaves_every_link_unmeasured(status, reason):
    assert reason in budget.reference_gap({"status": status})
    assert budget.reference_gap({"status": "ok"}) is None
    with pytest.raises(budget.BudgetError):
        budget.reference_gap({})


def test_the_rst_table_holds_each_node_of_each_structure():
    results = [_result("one", "fast", [100, 90, 70, 70, 60, 55]), _result("two", "slow", [300, None, 10, 10, 10, 10])]
    text = budget.rst_table(results)
    assert text.count("     - near") == 2 and text.count("     - far") == 2
    assert text.count(budget.NOT_MEASURED) == 2 and "     - 55.0" in text


def _loop(path):
    """The sweep loop of a deck template without the lines that move the aggressor and run the transient."""
    text = path.read_text()
    body = text[text.index("while job < jobs"):text.index("  let job = job + 1\nend")]
    moving = ("let aggressor_start", "let aggressor_half", "alter @vaggressor", "tran ")
    return [line for line in body.splitlines() if not line.strip().startswith(moving)]


def test_each_link_sweeps_as_the_reference_session_does():
    assert _loop(budget.LINK) == _loop(reference.TEMPLATE)

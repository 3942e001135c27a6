import math

import pytest

from zelign.estimate import estimator, methods


def run(near_ps, far_ps, seconds=1.0, structure="s", method="zelign", refine=1):
    return {"structure": structure, "method": method, "status": "ok", "reason": None, "seconds": seconds,
            "axis": methods.axis(method, refine), "worst": {"near": near_ps * 1e-12, "far": far_ps * 1e-12}}


def failed(reason, seconds=1.0, refine=1):
    return {"structure": "s", "method": "zelign", "status": "failed", "reason": reason, "seconds": seconds,
            "axis": methods.axis("zelign", refine)}


def noisy(near_v, far_v, refine=1):
    reason = f"quiet-victim glitch reaches vdd/2 (near {near_v:.3f} V, far {far_v:.3f} V)"
    return failed(reason, refine=refine) | {"status": "noise_failure", "glitch": {"near": near_v, "far": far_v}}


# REFINEMENT

@pytest.mark.parametrize("change_ps, past", [(2.01, True), (1.99, False), (-2.01, True), (-1.99, False)])
def test_bound_is_half_a_percent_of_a_long_delay(change_ps, past):
    found = methods.refinement(run(400.0, 400.0 + change_ps), run(400.0, 400.0, refine=2))
    assert found["status"] == "ok" and found["node"] == "far"
    assert (found["ratio"] > 1) == past
    assert found["figure_s"] == pytest.approx(abs(change_ps) * 1e-12)
    assert found["figure_pct"] == pytest.approx(100 * abs(change_ps) / 400.0)


@pytest.mark.parametrize("change_ps, past", [(0.51, True), (0.49, False)])
def test_bound_is_half_a_picosecond_on_a_short_delay(change_ps, past):
    found = methods.refinement(run(50.0 + change_ps, 400.0), run(50.0, 400.0, refine=2))
    assert found["node"] == "near" and (found["ratio"] > 1) == past
    assert found["figure_pct"] > 100 * methods.REFINEMENT_SHARE


@pytest.mark.parametrize("refined, base, node", [((200.0, 400.0), (201.5, 400.4), "near"),
                                                 ((200.0, 400.0), (200.4, 401.5), "far"),
                                                 ((100.0, 400.0), (100.4, 401.2), "near"),
                                                 ((100.0, 400.0), (100.2, 401.6), "far")])
def test_figure_is_the_node_with_the_largest_change_over_its_bound(refined, base, node):
    found = methods.refinement(run(*base), run(*refined, refine=2))
    assert found["node"] == node
    assert found["ratio"] == max(found["ratios"].values())
    assert found["figure_s"] == found["changes_s"][node]


@pytest.mark.parametrize("base, refined, named", [(run(200.0, 400.0), failed("no crossing", refine=2), "refined"),
                                                  (failed("no crossing"), run(200.0, 400.0, refine=2), "base")])
def test_one_run_without_a_figure_leaves_none_and_names_it(base, refined, named):
    found = methods.refinement(base, refined)
    assert found == {"status": "failed", "reason": f"the {named} run gives no figure, no crossing"}


def test_both_runs_without_a_figure_leave_none_without_a_reason():
    assert methods.refinement(failed("a"), failed("b", refine=2)) == {"status": "no figure", "reason": None}


@pytest.mark.parametrize("base, refined", [(noisy(0.95, 1.02), noisy(0.94, 1.01, refine=2)),
                                           (noisy(0.95, 1.02), failed("b", refine=2)),
                                           (failed("a"), noisy(0.94, 1.01, refine=2))])
def test_noise_failures_in_both_runs_leave_none_without_a_reason(base, refined):
    assert methods.refinement(base, refined) == {"status": "no figure", "reason": None}


@pytest.mark.parametrize("base, refined, named, heights", [
    (run(200.0, 400.0), noisy(0.5, 0.9, refine=2), "refined", "near 0.500 V, far 0.900 V"),
    (noisy(0.9, 0.5), run(200.0, 400.0, refine=2), "base", "near 0.900 V, far 0.500 V")])
def test_one_noise_failure_leaves_no_figure_and_names_its_run(base, refined, named, heights):
    assert methods.refinement(base, refined) == {
        "status": "failed", "reason": f"the {named} run gives no figure, quiet-victim glitch reaches vdd/2 ({heights})"}


@pytest.mark.parametrize("status", ["noise failure", "noise_failures", None])
@pytest.mark.parametrize("which", ["base", "refined"])
def test_run_of_an_unknown_status_fails(status, which):
    runs = {"base": noisy(0.95, 1.02), "refined": noisy(0.94, 1.01, refine=2)}
    runs[which]["status"] = status
    with pytest.raises(ValueError, match=which):
        methods.refinement(runs["base"], runs["refined"])


@pytest.mark.parametrize("base, refined", [(run(200.0, 400.0) | {"status": "done"}, run(200.0, 400.0)),
                                           (run(200.0, 400.0), {"structure": "s", "method": "zelign"}),
                                           (run(200.0, math.nan), run(200.0, 400.0))])
def test_garbled_run_fails(base, refined):
    with pytest.raises(ValueError):
        methods.refinement(base, refined)


def test_run_without_its_delays_fails():
    with pytest.raises(KeyError):
        methods.refinement({"status": "ok"}, run(200.0, 400.0))


# COMBINED

def test_combined_keeps_the_refined_delays_and_adds_both_times():
    base, refined = run(201.0, 402.0, seconds=1.5), run(200.0, 400.0, seconds=2.5, refine=2)
    found = methods.combined(base, refined)
    assert found["worst"] == refined["worst"] and found["axis"] == {"samples": estimator.SAMPLES, "refine": 2}
    assert found["seconds"] == 4.0 and found["refined_seconds"] == 2.5
    assert found["base"] == base and found["refinement"] == methods.refinement(base, refined)


@pytest.mark.parametrize("other", [run(200.0, 400.0, structure="t", refine=2),
                                   run(200.0, 400.0, method="paper", refine=2)])
def test_runs_of_another_structure_or_method_are_refused(other):
    with pytest.raises(ValueError):
        methods.combined(run(200.0, 400.0), other)


@pytest.mark.parametrize("base_refine, refined_refine", [(2, 1), (1, 1), (2, 2)])
def test_runs_in_the_wrong_order_or_on_one_axis_are_refused(base_refine, refined_refine):
    with pytest.raises(ValueError, match="refined by 2"):
        methods.combined(run(200.0, 400.0, refine=base_refine), run(200.0, 400.0, refine=refined_refine))

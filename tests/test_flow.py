import types

import numpy as np
import pytest

from tests.test_structures import ENTRY
from zelign import flow, structures
from zelign.estimate import methods, steps
from zelign.report import misses

REFERENCE = {"status": "ok", "worst": {"near": 200e-12, "far": 400e-12}}


@pytest.mark.parametrize("near, far, expected", [(210e-12, 400e-12, {"near": 5.0, "far": 0.0}),
                                                 (200e-12, 360e-12, {"near": 0.0, "far": 10.0})])
def test_error_of_each_node_in_either_order(near, far, expected):
    found = misses.errors(REFERENCE, {"status": "ok", "worst": {"near": near, "far": far}})
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("reference, estimate", [({"status": "failed"}, {"status": "ok"}),
                                                 (REFERENCE, {"status": "failed"}),
                                                 ({"status": "noise_failure"}, {"status": "ok"})])
def test_no_error_without_both_figures(reference, estimate):
    assert misses.errors(reference, estimate) is None


def test_reference_without_a_positive_delay_fails():
    with pytest.raises(ValueError):
        misses.errors({"status": "ok", "worst": {"near": 0.0, "far": 1e-10}},
                    {"status": "ok", "worst": {"near": 1e-10, "far": 1e-10}})


def test_structure_whose_spef_lacks_the_aggressor_gets_no_figure():
    network = types.SimpleNamespace(conductance=np.zeros((2, 2)), capacitance=np.zeros((2, 2)),
                                    nets={"victim": [0, 1]}, drivers={"victim": 0}, loads={"victim": [1]})
    inputs = steps.Inputs(structures.structure(ENTRY), network, None, [], [], {}, 1.8, {}, {})
    found = methods.estimate(inputs)
    assert found["status"] == "failed" and "aggressor" in found["reason"]


# BOUNDS AND MISSES

def _result(near, far):
    return {"status": "ok", "worst": {"near": near, "far": far}}


@pytest.mark.parametrize("reference_ps, estimate_ps, over", [
    (25.0, 27.6, True), (25.0, 22.4, True), (25.0, 27.4, False), (25.0, 22.6, False),
    (20.0, 22.1, True), (20.0, 17.9, True), (20.0, 21.9, False), (20.0, 18.1, False),
    (15.0, 17.1, True), (15.0, 12.9, True), (15.0, 16.9, False), (15.0, 13.1, False)])
def test_fast_bound_is_10_percent_or_2_ps_whichever_is_larger(reference_ps, estimate_ps, over):
    reference = _result(reference_ps * 1e-12, 100e-12)
    ratios = misses.fast_ratios(reference, _result(estimate_ps * 1e-12, 100e-12))
    assert (ratios["near"] > 1) == over
    assert ratios["far"] == 0


@pytest.mark.parametrize("case, near, far, expected", [
    ("slow", 221e-12, 400e-12, True), ("slow", 200e-12, 441e-12, True), ("slow", 219e-12, 439e-12, False),
    ("fast", 223e-12, 400e-12, True), ("fast", 200e-12, 443e-12, True), ("fast", 219e-12, 439e-12, False)])
def test_a_structure_misses_at_either_node(case, near, far, expected):
    one = structures.structure(ENTRY | {"case": case})
    assert misses.is_miss(one, REFERENCE, _result(near, far)) is expected


def test_miss_reasons_take_the_row_format():
    slow, fast = structures.structure(ENTRY), structures.structure(ENTRY | {"case": "fast"})
    reasons = [misses.miss_reason(slow, REFERENCE, _result(323.6e-12, 418.4e-12)),
               misses.miss_reason(fast, REFERENCE, _result(237.4e-12, 406.4e-12)),
               misses.miss_reason(slow, REFERENCE, {"status": "failed", "reason": "did not\n settle"}),
               misses.miss_reason(slow, {"status": "noise_failure", "reason": "glitch"}, {"status": "ok"})]
    assert reasons == ["slow-case error 61.8 % near end, 4.6 % far end",
                       "fast-case error 18.7 % (37.4 ps) near end, 1.6 % (6.4 ps) far end",
                       "no figure: estimate failed, did not settle",
                       "no figure: reference noise failure, glitch"]
    assert all(misses.MISS_REASON.fullmatch(reason) for reason in reasons)
    assert misses.miss_reason(slow, REFERENCE, _result(219e-12, 400e-12)) is None


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_tally_takes_the_worst_structure_and_node_in_either_order(first, second):
    found = [structures.structure(ENTRY | {"length_um": length, "case": case})
             for length in (400, 800) for case in ("slow", "fast")]
    estimates = [{"slow": _result(210e-12, 400e-12), "fast": _result(206e-12, 400e-12)},
                 {"slow": _result(200e-12, 460e-12), "fast": _result(200e-12, 460e-12)}]
    order = (first, first, second, second)
    results = {one.name: estimates[index][one.case] for one, index in zip(found, order)}
    figures = misses.tally(found, {one.name: REFERENCE for one in found}, results)
    assert figures == pytest.approx({"judged": 2, "worst_error_pct": 15.0, "fast_judged": 2,
                                     "fast_error_ratio": 1.5})


def test_tally_without_a_figure_counts_none():
    one = structures.structure(ENTRY)
    assert misses.tally([one], {one.name: REFERENCE}, {one.name: {"status": "failed"}}) == {"judged": 0,
                                                                                        "fast_judged": 0}


# SPEED

TIMED = REFERENCE | {"seconds": 30.0}


def _timed(seconds, near_passes, far_passes):
    return _result(210e-12, 400e-12) | {"seconds": seconds, "passes": {"near": near_passes, "far": far_passes}}


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_speed_figures_in_either_order_leave_out_a_structure_without_a_figure(first, second):
    found = [structures.structure(ENTRY | {"length_um": length}) for length in (400, 800, 1600)]
    timed = [_timed(10.0, [2] * 9, [6]), _timed(20.0, [3] * 9, [10])]
    estimates = {found[0].name: timed[first], found[1].name: timed[second],
                 found[2].name: _timed(0.1, [50], [50])}
    references = {found[0].name: TIMED, found[1].name: TIMED, found[2].name: {"status": "failed"}}
    assert misses.speed_ratio(found, references, estimates) == pytest.approx(2.25)
    assert misses.iterations_p95(found, references, estimates) == 6


def test_speed_figures_without_a_judged_structure_are_none():
    one = structures.structure(ENTRY)
    estimates = {one.name: {"status": "failed", "reason": "did not settle"}}
    assert misses.speed_ratio([one], {one.name: REFERENCE}, estimates) is None
    assert misses.iterations_p95([one], {one.name: REFERENCE}, estimates) is None


@pytest.mark.parametrize("figure, reference, estimate", [
    (misses.speed_ratio, REFERENCE, _timed(10.0, [2], [3])),
    (misses.speed_ratio, TIMED, _result(210e-12, 400e-12) | {"passes": {"near": [2], "far": [3]}}),
    (misses.speed_ratio, TIMED, _timed(0.0, [2], [3])),
    (misses.iterations_p95, TIMED, _result(210e-12, 400e-12) | {"seconds": 10.0}),
    (misses.iterations_p95, TIMED, _timed(10.0, [2], []))])
def test_speed_figures_fail_on_a_missing_time_or_pass_count(figure, reference, estimate):
    one = structures.structure(ENTRY)
    with pytest.raises(ValueError, match=one.name):
        figure([one], {one.name: reference}, {one.name: estimate})


def test_summary_gives_the_speed_figures_by_case(tmp_path):
    found = [structures.structure(ENTRY | {"case": case}) for case in ("slow", "fast")]
    references = {one.name: TIMED | {"quiet": REFERENCE["worst"]} for one in found}
    estimates = {found[0].name: _timed(10.0, [2, 3], [4]), found[1].name: _timed(60.0, [5], [6])}
    flow.summary(found, references, {misses.OURS: estimates}, tmp_path / "summary.txt")
    rows = [line.split() for line in (tmp_path / "summary.txt").read_text().splitlines()[-3:]]
    assert rows == [["all", "1.75", "6"], ["slow", "3.00", "4"], ["fast", "0.50", "6"]]


# BENCH

def bench_structure(setup, one, build, header, netlists, spef_path):
    """Stands in for the reference and estimate of a bench structure: the 800 um ones miss and take longer."""
    near, seconds = (300e-12, 20.0) if one.length_um == 800 else (202e-12, 10.0)
    return TIMED, _result(near, 400e-12) | {"seconds": seconds, "passes": {"near": [2, 3], "far": [5]}}


@pytest.fixture
def bench_project(tmp_path, monkeypatch):
    from tests.test_pending import write_structures

    monkeypatch.setattr(flow, "kit_stage", lambda corner, build: types.SimpleNamespace(header=tmp_path / "h.sp"))
    monkeypatch.setattr(flow, "_bench_structure", bench_structure)
    found = [structures.structure(ENTRY | {"length_um": length, "case": case})
             for length in (400, 800) for case in ("slow", "fast")]
    write_structures(tmp_path / "ci.toml", found)
    return tmp_path, found


def test_bench_leaves_out_exactly_the_listed_structures(bench_project, capsys):
    root, found = bench_project
    slow_miss = next(one for one in found if one.length_um == 800 and one.case == "slow")
    (root / "pending").write_text(f"plan:xtalk:{slow_miss.name}  slow-case error 50.0 % near end, 0.0 % far end\n")
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"judged": "1", "worst_error_pct": "1.0000", "fast_judged": "2", "fast_error_ratio": "5.0000",
                       "left_out": "1", "fast_left_out": "0", "speed_ratio": "3.0000", "iterations_p95": "5"}


def test_bench_that_judged_none_fails(bench_project, capsys):
    root, found = bench_project
    (root / "pending").write_text("".join(f"plan:xtalk:{one.name}  missed\n" for one in found))
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    printed = capsys.readouterr().out
    assert "judged = 0" in printed and "fast_judged = 0" in printed
    assert not any(name in printed for name in ("worst_error_pct", "fast_error_ratio", "speed_ratio", "iterations"))


def test_bench_without_its_pending_list_fails(bench_project):
    root, _ = bench_project
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 1

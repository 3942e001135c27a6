import types

import numpy as np
import pytest

from tests.test_structures import ENTRY
from zelign import flow, spice, structures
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


@pytest.mark.parametrize("near", [0.0, float("nan")])
def test_reference_with_a_zero_or_garbled_delay_fails(near):
    with pytest.raises(ValueError):
        misses.errors({"status": "ok", "worst": {"near": near, "far": 1e-10}},
                      {"status": "ok", "worst": {"near": 1e-10, "far": 1e-10}})


def test_a_negative_fast_delay_is_judged_against_its_size():
    reference = {"status": "ok", "worst": {"near": -8.3e-12, "far": -24.9e-12}}
    found = misses.fast_ratios(reference, {"status": "ok", "worst": {"near": -4.3e-12, "far": -20.9e-12}})
    assert found == pytest.approx({"near": 4e-12 / 2e-12, "far": 4e-12 / 2.49e-12})
    assert misses.errors(reference, {"status": "ok", "worst": {"near": -8.3e-12, "far": -27.39e-12}}) == \
        pytest.approx({"near": 0.0, "far": 10.0})


def test_structure_whose_spef_lacks_the_aggressor_gets_no_figure():
    network = types.SimpleNamespace(conductance=np.zeros((2, 2)), capacitance=np.zeros((2, 2)),
                                    nets={"victim": [0, 1]}, drivers={"victim": 0}, loads={"victim": [1]})
    inputs = steps.Inputs(structures.structure(ENTRY), network, library=None, victim=None, aggressor=None,
                          models={}, vdd=1.8, thresholds={}, internal={})
    found = methods.estimate(inputs)
    assert found["status"] == "failed" and "aggressor" in found["reason"]


# BOUNDS AND MISSES

def _result(near, far):
    return {"status": "ok", "worst": {"near": near, "far": far}}


def _run(delays, seconds=1.0, refine=1):
    """A run of one axis that gives the (near, far) delays, or fails where delays is a reason."""
    found = {"structure": "s", "method": "zelign", "axis": methods.axis("zelign", refine), "seconds": seconds}
    if isinstance(delays, str):
        return found | {"status": "failed", "reason": delays}
    return found | _result(*delays) | {"reason": None}


def _estimate(refined, base=None, seconds=(1.0, 1.0), **extra):
    """Combined estimate of a refined and a base run; the base run gives the refined delays unless given."""
    return methods.combined(_run(base or refined, seconds[0]), _run(refined, seconds[1], methods.REFINE)) | extra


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
    reasons = [misses.miss_reason(slow, REFERENCE, _estimate((323.6e-12, 418.4e-12))),
               misses.miss_reason(fast, REFERENCE, _estimate((237.4e-12, 406.4e-12), (237.0e-12, 406.4e-12))),
               misses.miss_reason(slow, REFERENCE, _estimate("did not\n settle")),
               misses.miss_reason(slow, {"status": "noise_failure", "reason": "glitch"}, _estimate((2e-10, 4e-10)))]
    assert reasons == ["slow-case error 61.8 % near end, 4.6 % far end, refinement 0.0 % (0.0 ps) near end",
                       "fast-case error 18.7 % (37.4 ps) near end, 1.6 % (6.4 ps) far end, "
                       "refinement 0.2 % (0.4 ps) near end",
                       "no figure: estimate failed, did not settle",
                       "no figure: reference noise failure, glitch, estimator glitch none"]
    assert all(misses.MISS_REASON.fullmatch(reason) for reason in reasons)
    assert misses.miss_reason(slow, REFERENCE, _estimate((219e-12, 400e-12))) is None


@pytest.mark.parametrize("base_far, reason", [
    (402.01e-12, "slow-case error 1.0 % near end, 0.0 % far end, refinement 0.5 % (2.0 ps) far end"),
    (401.99e-12, None)])
def test_a_structure_within_its_delay_bound_misses_past_its_refinement_bound(base_far, reason):
    one = structures.structure(ENTRY)
    assert misses.miss_reason(one, REFERENCE, _estimate((202e-12, 400e-12), (202e-12, base_far))) == reason
    assert reason is None or misses.MISS_REASON.fullmatch(reason)


@pytest.mark.parametrize("refined, base, reason", [
    ((202e-12, 400e-12), "no crossing", "slow-case error 1.0 % near end, 0.0 % far end, "
                                        "refinement none, the base run gives no figure, no crossing"),
    ("no crossing", (202e-12, 400e-12), "no figure: refined run failed, no crossing")])
def test_a_run_without_a_figure_beside_one_with_a_figure_is_a_miss(refined, base, reason):
    one = structures.structure(ENTRY)
    assert misses.miss_reason(one, REFERENCE, _estimate(refined, base)) == reason
    assert misses.MISS_REASON.fullmatch(reason)


@pytest.mark.parametrize("damage", [lambda found: found.pop("refinement"),
                                    lambda found: found["refinement"].update(status="no figure"),
                                    lambda found: found["refinement"].update(figure_pct=None),
                                    lambda found: found["refinement"].update(node="middle")])
def test_estimate_without_a_sound_refinement_figure_fails(damage):
    found = _estimate((202e-12, 400e-12))
    damage(found)
    with pytest.raises(ValueError):
        misses.miss_reason(structures.structure(ENTRY), REFERENCE, found)


@pytest.mark.parametrize("reason", ["slow-case error 61.8 % near end, 4.6 % far end",
                                    "slow-case error 61.8 % near end, 4.6 % far end, refinement 0.0 % near end",
                                    "slow-case error 61.8 % near end, 4.6 % far end, refinement none",
                                    "no figure: base run failed, no crossing"])
def test_rows_of_the_single_run_or_a_garbled_form_do_not_match(reason):
    assert not misses.MISS_REASON.fullmatch(reason)


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_tally_takes_the_worst_structure_and_node_in_either_order(first, second):
    found = [structures.structure(ENTRY | {"length_um": length, "case": case})
             for length in (400, 800) for case in ("slow", "fast")]
    estimates = [{"slow": _estimate((210e-12, 400e-12)), "fast": _estimate((206e-12, 400e-12))},
                 {"slow": _estimate((200e-12, 460e-12)), "fast": _estimate((200e-12, 460e-12))}]
    order = (first, first, second, second)
    results = {one.name: estimates[index][one.case] for one, index in zip(found, order)}
    figures = misses.tally(found, {one.name: REFERENCE for one in found}, results)
    assert figures == pytest.approx({"judged": 2, "worst_error_pct": 15.0, "fast_judged": 2,
                                     "fast_error_ratio": 1.5})


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_fast_standing_counts_within_bound_at_the_bound_and_takes_the_worst_in_either_order(first, second):
    found = [structures.structure(ENTRY | {"length_um": length, "case": "fast"}) for length in (400, 800, 1200)]
    found.append(structures.structure(ENTRY | {"length_um": 1600}))

    # Ratios of 1.0 at the bound of 20 ps on the near end's 200 ps, 1.05 just past it
    changed = [_estimate((220e-12, 400e-12)), _estimate((221e-12, 400e-12))]
    results = {found[0].name: changed[first], found[1].name: changed[second],
               found[2].name: _estimate("did not settle", None), found[3].name: _estimate((300e-12, 400e-12))}
    standing = misses.fast_standing(found, {one.name: REFERENCE for one in found}, results)
    assert standing == pytest.approx({"structures": 3, "judged": 2, "within": 1, "worst": 1.05})


def test_fast_standing_without_a_judged_structure_has_no_worst():
    one = structures.structure(ENTRY | {"case": "fast"})
    assert misses.fast_standing([one], {one.name: REFERENCE}, {one.name: _estimate("no crossing", None)}) == {
        "structures": 1, "judged": 0, "within": 0, "worst": None}


@pytest.mark.parametrize("refined, base", [("did not settle", None), ((210e-12, 400e-12), "did not settle")])
def test_tally_without_a_delay_or_refinement_figure_counts_none(refined, base):
    one = structures.structure(ENTRY)
    found = misses.tally([one], {one.name: REFERENCE}, {one.name: _estimate(refined, base)})
    assert found == {"judged": 0, "fast_judged": 0}
    assert misses.refinement_pct([one], {one.name: REFERENCE}, {one.name: _estimate(refined, base)}) is None


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_refinement_pct_takes_the_largest_figure_in_either_order(first, second):
    found = [structures.structure(ENTRY | {"length_um": length}) for length in (400, 800)]
    changed = [_estimate((200e-12, 400e-12), (200e-12, 401e-12)), _estimate((200e-12, 400e-12), (201e-12, 400e-12))]
    estimates = {found[0].name: changed[first], found[1].name: changed[second]}
    assert misses.refinement_pct(found, {one.name: REFERENCE for one in found}, estimates) == pytest.approx(0.5)


# SPEED

TIMED = REFERENCE | {"seconds": 30.0}


def _timed(seconds, near_passes, far_passes):
    """An estimate whose two runs take seconds between them, the base run 40 % of it."""
    return _estimate((210e-12, 400e-12), seconds=(0.4 * seconds, 0.6 * seconds),
                     passes={"near": near_passes, "far": far_passes})


@pytest.mark.parametrize("first, second", [(0, 1), (1, 0)])
def test_speed_figures_in_either_order_leave_out_a_structure_without_a_figure(first, second):
    found = [structures.structure(ENTRY | {"length_um": length}) for length in (400, 800, 1600)]
    timed = [_timed(10.0, [2] * 9, [6]), _timed(20.0, [3] * 9, [10])]
    estimates = {found[0].name: timed[first], found[1].name: timed[second],
                 found[2].name: _timed(0.1, [50], [50])}
    references = {found[0].name: TIMED, found[1].name: TIMED, found[2].name: {"status": "failed"}}
    assert misses.speed_ratio(found, references, estimates) == pytest.approx(2.25)
    assert misses.iterations_p95(found, references, estimates) == 6


def test_speed_ratio_counts_the_time_of_both_runs():
    one = structures.structure(ENTRY)
    assert misses.speed_ratio([one], {one.name: TIMED}, {one.name: _timed(10.0, [2], [3])}) == pytest.approx(3.0)


def test_speed_figures_without_a_judged_structure_are_none():
    found = [structures.structure(ENTRY | {"length_um": length}) for length in (400, 800)]
    estimates = {found[0].name: _estimate("did not settle"),
                 found[1].name: _estimate((210e-12, 400e-12), "did not settle", passes={"near": [2], "far": [3]})}
    references = {one.name: TIMED for one in found}
    assert misses.speed_ratio(found, references, estimates) is None
    assert misses.iterations_p95(found, references, estimates) is None


def _without(result, key):
    return {name: value for name, value in result.items() if name != key}


@pytest.mark.parametrize("figure, reference, estimate", [
    (misses.speed_ratio, REFERENCE, _timed(10.0, [2], [3])),
    (misses.speed_ratio, TIMED, _without(_timed(10.0, [2], [3]), "seconds")),
    (misses.speed_ratio, TIMED, _timed(0.0, [2], [3])),
    (misses.iterations_p95, TIMED, _without(_timed(10.0, [2], [3]), "passes")),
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
    rows = [line.split() for line in (tmp_path / "summary.txt").read_text().splitlines()[-4:]]
    assert rows == [["all", "1.75", "6"], ["slow", "3.00", "4"], ["fast", "0.50", "6"], ["inv_2", "1.75", "6"]]


def test_summary_gives_the_refinement_figure_of_each_method_on_its_node(tmp_path):
    one = structures.structure(ENTRY)
    references = {one.name: TIMED | {"quiet": REFERENCE["worst"]}}
    passes = {"near": [2], "far": [3]}
    estimates = {misses.OURS: {one.name: _estimate((210e-12, 400e-12), (210e-12, 401.2e-12), passes=passes)},
                 "paper": {one.name: _estimate((210e-12, 400e-12), "no crossing")}}
    flow.summary([one], references, estimates, tmp_path / "summary.txt")
    lines = (tmp_path / "summary.txt").read_text().splitlines()
    assert lines[0].split()[-4:] == ["refine", "ps", "refine", "%"] and lines[0].count("refine ps") == 2
    near, far = (line.split() for line in lines[1:3])
    assert near[-4:] == ["210.0", "5.0", "-", "-"]
    assert far[-8:] == ["400.0", "0.0", "1.2", "0.30", "400.0", "0.0", "-", "-"]
    missing = lines[lines.index("structures without a figure") + 1].split(None, 2)
    assert missing == [one.name, "paper", "refinement none, the base run gives no figure, no crossing"]


# BENCH

def bench_structure(setup, one, build, header, netlists, spef_path):
    """Stands in for the reference and estimate of a bench structure: the 800 um ones miss and take longer, and
    refinement moves them further."""
    near, base_far, seconds = (300e-12, 401e-12, 20.0) if one.length_um == 800 else (202e-12, 400.4e-12, 10.0)
    if one.length_um == 800 and one.case == "slow":
        base_far = 404e-12
    return TIMED, _estimate((near, 400e-12), (near, base_far), seconds=(0.5 * seconds, 0.5 * seconds),
                            passes={"near": [2, 3], "far": [5]})


@pytest.fixture
def bench_project(tmp_path, monkeypatch):
    from tests.test_pending import write_structures

    monkeypatch.setattr(flow, "kit_stage", lambda corner, build: types.SimpleNamespace(header=tmp_path / "h.sp"))
    monkeypatch.setattr(flow, "_bench_structure", bench_structure)
    found = [structures.structure(ENTRY | {"length_um": length, "case": case})
             for length in (400, 800) for case in ("slow", "fast")]
    write_structures(tmp_path / "ci.toml", found)
    return tmp_path, found


def _printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_bench_leaves_out_exactly_the_listed_structures(bench_project, capsys):
    root, found = bench_project
    slow_miss = next(one for one in found if one.length_um == 800 and one.case == "slow")
    (root / "pending").write_text(f"plan:xtalk:{slow_miss.name}  slow-case error 50.0 % near end, 0.0 % far end\n")
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    assert _printed(capsys) == {"judged": "1", "worst_error_pct": "1.0000", "left_out": "1",
                                "refinement_pct": "0.1000", "speed_ratio": "3.0000", "iterations_p95": "5"}
    assert flow.bench("xtalk_inv_2_fast", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    assert _printed(capsys) == {"error_ratio": "5.0000", "judged": "2", "left_out": "0"}


def test_fast_bench_leaves_out_its_listed_structures(bench_project, capsys):
    root, found = bench_project
    fast_miss = next(one for one in found if one.length_um == 800 and one.case == "fast")
    (root / "pending").write_text(f"plan:xtalk:{fast_miss.name}  fast-case error\n")
    assert flow.bench("xtalk_inv_2_fast", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    assert _printed(capsys) == {"error_ratio": "0.1000", "judged": "1", "left_out": "1"}


@pytest.mark.parametrize("name", ["xtalk_nand9_1", "xtalk_inv_2_slow", "superposition_fast", "inv_2"])
def test_bench_of_no_class_or_case_fails(bench_project, name):
    root, _ = bench_project
    (root / "pending").write_text("")
    assert flow.bench(name, root / "ci.toml", "tt", root / "build", root / "pending") == 2


def test_bench_that_judged_none_fails(bench_project, capsys):
    root, found = bench_project
    (root / "pending").write_text("".join(f"plan:xtalk:{one.name}  missed\n" for one in found))
    for name in ("xtalk_inv_2", "xtalk_inv_2_fast"):
        assert flow.bench(name, root / "ci.toml", "tt", root / "build", root / "pending") == 0
        printed = capsys.readouterr()
        assert "judged = 0" in printed.out and f"{name} judged no structure" in printed.err
        assert not any(figure in printed.out for figure in ("worst_error_pct", "error_ratio", "refinement_pct",
                                                            "speed_ratio", "iterations"))


def bench_structure_without_a_base_figure(*given):
    return TIMED, _estimate((202e-12, 400e-12), "no crossing")


def test_bench_without_refinement_figures_prints_no_judged_count(bench_project, capsys, monkeypatch):
    root, found = bench_project
    monkeypatch.setattr(flow, "_bench_structure", bench_structure_without_a_base_figure)
    (root / "pending").write_text("")
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 0
    printed = capsys.readouterr()
    assert "judged" not in printed.out and "refinement_pct" not in printed.out
    for one in found:
        named = f"{one.name} is not listed and has no figure: refinement none, the base run gives no figure"
        assert (named in printed.err) == (one.case == "slow")


def bench_structure_one_failed(setup, one, build, header, netlists, spef_path):
    if one.length_um == 400:
        return TIMED, _estimate("extreme at a bracket end", "extreme at a bracket end")
    return bench_structure(setup, one, build, header, netlists, spef_path)


@pytest.mark.parametrize("name, case, figure", [("xtalk_inv_2", "slow", "worst_error_pct = 50.0000"),
                                                ("xtalk_inv_2_fast", "fast", "error_ratio = 5.0000")])
def test_bench_names_an_unlisted_structure_without_a_figure(bench_project, capsys, monkeypatch, name, case, figure):
    """Design review R26: the judged row fails, and the worst figure of the others stands, so that a fault that
    leaves one structure without a figure is still caught by the delays of the others."""
    root, found = bench_project
    monkeypatch.setattr(flow, "_bench_structure", bench_structure_one_failed)
    (root / "pending").write_text("")
    assert flow.bench(name, root / "ci.toml", "tt", root / "build", root / "pending") == 0
    printed = capsys.readouterr()
    failed = next(one for one in found if one.length_um == 400 and one.case == case)
    assert f"{failed.name} is not listed and has no figure: no figure: estimate failed" in printed.err
    assert "judged" not in printed.out and figure in printed.out

    # Listed, it is left out and the judged count stands
    (root / "pending").write_text(f"plan:xtalk:{failed.name}  no figure: estimate failed\n")
    assert flow.bench(name, root / "ci.toml", "tt", root / "build", root / "pending") == 0
    assert "judged = 1" in capsys.readouterr().out


def bench_structure_garbled(setup, one, build, header, netlists, spef_path):
    reference_result, estimate_result = bench_structure(setup, one, build, header, netlists, spef_path)
    return reference_result, {key: value for key, value in estimate_result.items() if key != "worst"}


def bench_structure_unreadable(*given):
    raise spice.SpiceError("cache entry build/cache/0.json cannot be read")


@pytest.mark.parametrize("stand_in", [bench_structure_garbled, bench_structure_unreadable])
def test_bench_fails_on_a_garbled_or_unreadable_result(bench_project, capsys, monkeypatch, stand_in):
    root, _ = bench_project
    monkeypatch.setattr(flow, "_bench_structure", stand_in)
    (root / "pending").write_text("")
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 1
    assert "garbled" in capsys.readouterr().err or stand_in is bench_structure_unreadable


def test_bench_without_its_pending_list_fails(bench_project):
    root, _ = bench_project
    assert flow.bench("xtalk_inv_2", root / "ci.toml", "tt", root / "build", root / "pending") == 1

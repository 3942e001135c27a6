import json

import pytest

from zelign.report import compare

NAMES = ("inv_2-A-rise_inv_2_slow_met2_400um_100ps_100ps", "inv_2-A-rise_inv_2_slow_met2_800um_100ps_100ps")


def run(worst_ps, status="ok"):
    if status != "ok":
        return {"status": status, "reason": "the delay did not settle"}
    return {"status": "ok", "quiet": {"near": 100e-12, "far": 200e-12},
            "worst": {"near": worst_ps * 1e-12, "far": 300e-12}}


def write(build, name, refined, base=None):
    folder = build / "zelign"
    folder.mkdir(parents=True, exist_ok=True)
    result = {"structure": name, **refined, "base": {"structure": name, **(base or refined)}}
    (folder / f"{name}.json").write_text(json.dumps(result))


@pytest.fixture
def builds(tmp_path):
    for name in NAMES:
        for build in ("old", "new"):
            write(tmp_path / build, name, run(150.0))
    return tmp_path / "old", tmp_path / "new"


@pytest.mark.parametrize("shift_ps, agree", [(0.049, True), (0.051, False)])
def test_a_delay_just_past_the_tolerance_differs(builds, shift_ps, agree):
    old, new = builds
    write(new, NAMES[0], run(150.0 + shift_ps))
    text, found = compare.report(old, new, ["zelign"])
    assert found == agree
    assert f"{shift_ps:.4f}" in text and NAMES[0] in text


@pytest.mark.parametrize("first, second", [(0.03, 0.02), (0.02, 0.03)])
def test_the_largest_difference_is_named_in_either_order(builds, first, second):
    old, new = builds
    write(new, NAMES[0], run(150.0 + first))
    write(new, NAMES[1], run(150.0 - second))
    text, agree = compare.report(old, new, ["zelign"])
    refined = next(line for line in text.splitlines() if line.startswith("zelign   refined"))
    assert agree and f"{max(first, second):.4f}" in refined
    assert NAMES[0 if first > second else 1] in refined


def test_base_and_refined_runs_are_compared_apart(builds):
    old, new = builds
    write(new, NAMES[0], run(150.0), base=run(151.0))
    text, agree = compare.report(old, new, ["zelign"])
    assert not agree and "past 0.05 ps" in text
    assert "1.0000" in next(line for line in text.splitlines() if line.startswith("zelign   base"))


def test_a_status_that_differs_disagrees(builds):
    old, new = builds
    write(new, NAMES[1], run(0.0, "failed"))
    text, agree = compare.report(old, new, ["zelign"])
    assert not agree and "status ok in the first build, failed in the second" in text


@pytest.mark.parametrize("damage", ["missing", "not JSON", "no base run", "no far delay"])
def test_a_missing_or_garbled_estimate_fails(builds, damage):
    old, new = builds
    path = new / "zelign" / f"{NAMES[0]}.json"
    if damage == "missing":
        path.unlink()
    elif damage == "not JSON":
        path.write_text('{"structure": ')
    elif damage == "no base run":
        path.write_text(json.dumps({"structure": NAMES[0], **run(150.0)}))
    else:
        broken = run(150.0)
        del broken["worst"]["far"]
        write(new, NAMES[0], broken)
    with pytest.raises(compare.CompareError):
        compare.report(old, new, ["zelign"])


def test_builds_without_estimates_fail(tmp_path):
    with pytest.raises(compare.CompareError):
        compare.report(tmp_path / "old", tmp_path / "new", ["zelign"])

import json
import math

import pytest

from tests.test_structures import ENTRY
from zelign import structures
from zelign.estimate import methods
from zelign.report import misses, pending

CONFIG = """include = "limits.toml"
[[bench]]
name = "xtalk_inv_2"
command = "python -m zelign bench xtalk_inv_2"
cell = "sky130_fd_sc_hd__inv_2"
[[bench]]
name = "xtalk_inv_2_fast"
command = "python -m zelign bench xtalk_inv_2_fast"
cell = "sky130_fd_sc_hd__inv_2"
"""
LIMITS = """kind = "models"
[[spec]]
name = "xtalk_inv_2"
figure = "xtalk_inv_2.worst_error_pct"
max = 10
[[spec]]
name = "xtalk_buf_8"
figure = "xtalk_buf_8.worst_error_pct"
max = 10
""" + "".join(f"""[[spec]]
name = "xtalk_{cell}_fast"
figure = "xtalk_{cell}_fast.error_ratio"
max = 1
[[spec]]
name = "xtalk_{cell}_fast_judged"
figure = "xtalk_{cell}_fast.judged"
min = 3
""" for cell in structures.DRIVERS)
NO_FAST = ("fast rows missed in the run: judged 0 (at least 3), error ratio none (at most 1), left out 0 as listed "
           "misses, worst ratio of those left out none")
# Rows of the five classes whose fast bench the project's configuration leaves out, none with a fast structure
FAST_ROWS = "".join(f"plan:benches:xtalk_{cell}_fast  {NO_FAST}\n" for cell in structures.DRIVERS if cell != "inv_2")


SLOW = structures.structure(ENTRY)
SLOW_SHORT = structures.structure(ENTRY | {"length_um": 400})
FAST = structures.structure(ENTRY | {"case": "fast"})
MISS = "slow-case error 61.8 % near end, 4.6 % far end, refinement 0.0 % (0.0 ps) near end"


def write_structures(path, found):
    lines = []
    for one in found:
        entry = {key: getattr(one, key) for key in structures.REQUIRED} | {"tuning": one.tuning}
        lines += ["[[structure]]", *(f"{key} = {json.dumps(value)}" for key, value in entry.items())]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def write_result(root, one, kind, **result):
    folder = root / "build" / "tt" / ("reference" if kind == "reference" else "estimate/zelign")
    folder.mkdir(parents=True, exist_ok=True)
    extra = {} if kind == "reference" else {"method": "zelign"}
    (folder / f"{one.name}.json").write_text(json.dumps({"structure": one.name, "reason": None} | extra | result))


def estimate_run(one, delays, refine):
    """A run of the zelign method that gives the (near, far) delays in ps, fails where delays is a reason, and
    is a noise failure where delays is a glitch dictionary."""
    found = {"structure": one.name, "method": "zelign", "axis": methods.axis("zelign", refine), "seconds": 1.0}
    if isinstance(delays, str):
        return found | {"status": "failed", "reason": delays}
    if isinstance(delays, dict):
        return found | {"status": "noise_failure", "reason": glitch_reason(delays), "glitch": delays}
    return found | {"status": "ok", "reason": None, "worst": {"near": delays[0] * 1e-12, "far": delays[1] * 1e-12}}


def glitch_reason(glitch):
    return f"quiet-victim glitch reaches vdd/2 (near {glitch['near']:.3f} V, far {glitch['far']:.3f} V)"


def combined(one, refined, base=None):
    """Combined estimate of a structure; the base run gives the refined delays unless given."""
    return methods.combined(estimate_run(one, base or refined, 1), estimate_run(one, refined, methods.REFINE))


def write_estimate(root, one, refined, base=None):
    write_result(root, one, "estimate", **combined(one, refined, base))


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "zelign.toml").write_text(CONFIG)
    (tmp_path / "out.txt").write_text("checks\nSIGNOFF OPEN zelign\n")
    write_structures(tmp_path / "configs" / "ci.toml", [SLOW, SLOW_SHORT, FAST])
    for one in (SLOW, SLOW_SHORT, FAST):
        write_result(tmp_path, one, "reference", status="ok", worst={"near": 200e-12, "far": 400e-12})
        write_estimate(tmp_path, one, (202, 404))
    return tmp_path


def check(project, rows, fast_rows=FAST_ROWS):
    (project / "pending").write_text(rows + fast_rows)
    return pending.problems(project / "pending", project / "zelign.toml", project / "out.txt")


def test_unbuilt_row_saying_not_built_yet_passes(project):
    assert check(project, "zelign:spec:xtalk_buf_8  not built yet\nplan:cells:buf_8  not built yet\n") == []


def test_row_of_a_built_bench_fails(project):
    assert check(project, "zelign:spec:xtalk_inv_2  still open\n")


def test_unbuilt_row_with_another_reason_fails(project):
    assert check(project, "zelign:spec:xtalk_buf_8  later\n")


@pytest.mark.parametrize("key", ["zelign:reference", "zelign:arcs:sky130_fd_sc_hd__inv_2/tt/delay"])
def test_accuracy_checks_cannot_stand_on_the_list(project, key):
    assert check(project, f"{key}  some reason\n")


def test_foreign_and_malformed_keys_fail(project):
    assert check(project, "other:spec:xtalk_buf_8  not built yet\n")
    assert check(project, "plan:cells  not built yet\n")
    with pytest.raises(pending.PendingError):
        check(project, "plan:cells:buf_8\n")


def test_fail_verdict_or_missing_verdict(project):
    (project / "out.txt").write_text("SIGNOFF FAIL zelign\n")
    assert check(project, "") == ["the sign-off verdict is FAIL"]
    (project / "out.txt").write_text("the run stopped\n")
    with pytest.raises(pending.PendingError):
        check(project, "")


# LISTED MISSES

def test_correct_list_of_misses_passes(project):
    write_estimate(project, SLOW, (323.6, 418.4))
    write_estimate(project, FAST, (237.4, 406.4), (237.0, 406.4))
    write_estimate(project, SLOW_SHORT, "the delay did not settle")
    assert check(project, f"plan:xtalk:{SLOW.name}  {MISS}\n"
                          f"plan:xtalk:{FAST.name}  fast-case error 18.7 % (37.4 ps) near end, 1.6 % (6.4 ps) far end, "
                          "refinement 0.2 % (0.4 ps) near end\n"
                          f"plan:xtalk:{SLOW_SHORT.name}  no figure: estimate failed, the delay did not settle\n") == []


def test_listed_structure_that_meets_its_bound_fails(project):
    found = check(project, f"plan:xtalk:{SLOW.name}  {MISS}\n")
    assert len(found) == 1 and "must go" in found[0]


@pytest.mark.parametrize("base_far, kept", [(406.1, True), (406.0, False)])
def test_listed_structure_past_its_refinement_bound_alone_is_kept(project, base_far, kept):
    write_estimate(project, SLOW, (202, 404), (202, base_far))
    change = f"{base_far - 404:.1f}"
    found = check(project, f"plan:xtalk:{SLOW.name}  slow-case error 1.0 % near end, 1.0 % far end, "
                           f"refinement 0.5 % ({change} ps) far end\n")
    if kept:
        assert found == []
    else:
        assert len(found) == 1 and "must go" in found[0]


@pytest.mark.parametrize("refined, base, reason", [
    ((202, 404), "no crossing", "slow-case error 1.0 % near end, 1.0 % far end, "
                                "refinement none, the base run gives no figure, no crossing"),
    ("no crossing", (202, 404), "no figure: refined run failed, no crossing")])
def test_listed_run_without_a_figure_beside_one_with_a_figure_passes(project, refined, base, reason):
    write_estimate(project, SLOW, refined, base)
    assert check(project, f"plan:xtalk:{SLOW.name}  {reason}\n") == []
    found = check(project, "")
    assert len(found) == 1 and "not listed" in found[0] and reason in found[0]


@pytest.mark.parametrize("reason", [MISS.replace("61.8", "61.9"), MISS.replace("4.6", "4.5"),
                                    MISS.replace("refinement 0.0 %", "refinement 0.1 %"),
                                    MISS.replace("(0.0 ps) near end", "(0.0 ps) far end"),
                                    "no figure: estimate failed, the delay did not settle"])
def test_row_whose_figures_disagree_with_the_run_fails(project, reason):
    write_estimate(project, SLOW, (323.6, 418.4))
    found = check(project, f"plan:xtalk:{SLOW.name}  {reason}\n")
    assert len(found) == 1 and "the run gives" in found[0]


@pytest.mark.parametrize("refined, base", [((323.6, 418.4), None), ("the delay did not settle", None),
                                           ((202, 404), (202, 406.1))])
def test_unlisted_miss_fails(project, refined, base):
    write_estimate(project, SLOW, refined, base)
    found = check(project, "")
    assert len(found) == 1 and "not listed" in found[0]


@pytest.mark.parametrize("reason", [MISS.replace("61.8 %", "61.8%"), MISS.replace("61.8", "61.80"),
                                    "slow-case error 61.8 % near end, 4.6 % far end",
                                    f"{MISS}; tuned later", "slow-case error 61.8 % near end", "missed"])
def test_garbled_row_fails(project, reason):
    write_estimate(project, SLOW, (323.6, 418.4))
    found = check(project, f"plan:xtalk:{SLOW.name}  {reason}\n")
    assert len(found) == 1 and "not in the form" in found[0]


def test_listed_structure_outside_the_set_fails(project):
    other = structures.structure(ENTRY | {"length_um": 900})
    found = check(project, f"plan:xtalk:{other.name}  {MISS}\n")
    assert len(found) == 1 and "is not in" in found[0]


# NOISE FAILURES

REFERENCE_GLITCH = {"near": 0.95, "far": 1.02}
ESTIMATE_GLITCH = {"near": 0.89, "far": 1.012}
NOISY_REFERENCE = {"status": "noise_failure", "reason": glitch_reason(REFERENCE_GLITCH), "glitch": REFERENCE_GLITCH}
OK_REFERENCE = {"status": "ok", "reason": None, "worst": {"near": 200e-12, "far": 400e-12}}
NOISY = f"no figure: reference noise failure, {glitch_reason(REFERENCE_GLITCH)}"
ESTIMATED = "estimator glitch near 0.890 V, far 1.012 V"


@pytest.mark.parametrize("reference, estimate, reason", [
    (NOISY_REFERENCE, combined(SLOW, (202, 404)) | {"glitch": ESTIMATE_GLITCH}, f"{NOISY}, {ESTIMATED}"),
    (NOISY_REFERENCE, combined(SLOW, ESTIMATE_GLITCH), f"{NOISY}, {ESTIMATED}"),
    (NOISY_REFERENCE, combined(SLOW, "the delay did not settle"), f"{NOISY}, estimator glitch none"),
    (OK_REFERENCE, combined(SLOW, ESTIMATE_GLITCH),
     f"no figure: estimate noise failure, {glitch_reason(ESTIMATE_GLITCH)}")],
    ids=["reference", "both", "reference without estimator glitch", "estimate"])
def test_noise_failure_takes_the_row_format(reference, estimate, reason):
    assert misses.no_figure(reference, estimate) == reason
    assert misses.miss_reason(SLOW, reference, estimate) == reason
    assert misses.MISS_REASON.fullmatch(reason)


@pytest.mark.parametrize("height", [-0.1, math.nan, "0.9"])
@pytest.mark.parametrize("node", ["near", "far"])
def test_garbled_estimator_glitch_fails(node, height):
    estimate = combined(SLOW, (202, 404)) | {"glitch": ESTIMATE_GLITCH | {node: height}}
    with pytest.raises(ValueError, match=node):
        misses.no_figure(NOISY_REFERENCE, estimate)


@pytest.mark.parametrize("node", ["near", "far"])
def test_estimator_glitch_without_one_node_fails(node):
    estimate = combined(SLOW, (202, 404)) | {"glitch": {other: 0.9 for other in ("near", "far") if other != node}}
    with pytest.raises(ValueError):
        misses.no_figure(NOISY_REFERENCE, estimate)


def test_listed_noise_failure_passes(project):
    write_result(project, SLOW, "reference", **NOISY_REFERENCE)
    write_estimate(project, SLOW, ESTIMATE_GLITCH)
    reason = f"{NOISY}, {ESTIMATED}"
    assert check(project, f"plan:xtalk:{SLOW.name}  {reason}\n") == []
    found = check(project, "")
    assert len(found) == 1 and "not listed" in found[0] and reason in found[0]


def _damage_estimate(project, change):
    path = project / "build" / "tt" / "estimate/zelign" / f"{SLOW.name}.json"
    found = json.loads(path.read_text())
    change(found)
    path.write_text(json.dumps(found))


ESTIMATE_DAMAGE = {
    "estimate without its base run": lambda found: found.pop("base"),
    "estimate without its refinement figure": lambda found: found.pop("refinement"),
    "base run of another structure": lambda found: found["base"].update(structure=SLOW_SHORT.name),
    "base run on the refined axis": lambda found: found["base"].update(axis=methods.axis("zelign", methods.REFINE)),
    "refined run on the base axis": lambda found: found.update(axis=methods.axis("zelign", 1)),
    "refinement figure that disagrees with its runs": lambda found: found["refinement"].update(ratio=0.5),
    "base run with an unknown status": lambda found: found["base"].update(status="done"),
}


@pytest.mark.parametrize("damage", ["reference missing", "estimate missing", "estimate not JSON",
                                    "estimate of another method", "reference without its delays",
                                    "reference with an unknown status", *ESTIMATE_DAMAGE])
def test_missing_or_garbled_result_fails(project, damage):
    folder = project / "build" / "tt"
    reference, estimate = folder / "reference" / f"{SLOW.name}.json", folder / "estimate/zelign" / f"{SLOW.name}.json"
    if damage == "reference missing":
        reference.unlink()
    elif damage == "estimate missing":
        estimate.unlink()
    elif damage == "estimate not JSON":
        estimate.write_text('{"structure": ')
    elif damage == "estimate of another method":
        write_result(project, SLOW, "estimate", status="ok", method="paper", worst={"near": 2e-10, "far": 4e-10})
    elif damage == "reference without its delays":
        write_result(project, SLOW, "reference", status="ok")
    elif damage == "reference with an unknown status":
        write_result(project, SLOW, "reference", status="done", worst={"near": 2e-10, "far": 4e-10})
    else:
        _damage_estimate(project, ESTIMATE_DAMAGE[damage])
    assert len(check(project, "")) == 1
    assert len(check(project, f"plan:xtalk:{SLOW.name}  {MISS}\n")) == 1


def test_missing_structure_set_cannot_be_checked(project):
    (project / "configs" / "ci.toml").unlink()
    with pytest.raises(pending.PendingError):
        check(project, "")


# FAST BENCHES

FAST_SHORT = structures.structure(ENTRY | {"case": "fast", "length_um": 600})
FAST_LONG = structures.structure(ENTRY | {"case": "fast", "length_um": 1600})
FAST_SET = [SLOW, SLOW_SHORT, FAST, FAST_SHORT, FAST_LONG]


def inv_2_fast_row(judged, error_ratio, left_out=0, left_out_ratio="none"):
    return (f"plan:benches:xtalk_inv_2_fast  fast rows missed in the run: judged {judged} (at least 3), error ratio "
            f"{error_ratio} (at most 1), left out {left_out} as listed misses, worst ratio of those left out "
            f"{left_out_ratio}\n")


@pytest.fixture
def fast_project(project):
    """The inv_2 fast bench left out of the configuration, with three fast structures within bound."""
    (project / "zelign.toml").write_text(CONFIG.split("[[bench]]\nname = \"xtalk_inv_2_fast\"")[0])
    write_structures(project / "configs" / "ci.toml", FAST_SET)
    for one in FAST_SET:
        write_result(project, one, "reference", status="ok", worst={"near": 200e-12, "far": 400e-12})
        write_estimate(project, one, (202, 404))
    return project


def test_fast_row_of_a_class_that_meets_both_fast_rows_fails(fast_project):
    found = check(fast_project, inv_2_fast_row(3, "0.10"))
    assert len(found) == 1 and "meets both fast rows" in found[0] and "judged 3, error ratio 0.10" in found[0]
    assert len(check(fast_project, "")) == 1


def test_fast_row_of_a_class_with_too_few_judged_stays(fast_project):
    write_estimate(fast_project, FAST_LONG, (260, 404))
    listed = f"plan:xtalk:{FAST_LONG.name}  fast-case error 30.0 % (60.0 ps) near end, 1.0 % (4.0 ps) far end, " \
             "refinement 0.0 % (0.0 ps) near end\n"
    assert check(fast_project, listed + inv_2_fast_row(2, "0.10", 1, "3.00")) == []


def test_fast_row_of_a_class_with_an_unlisted_miss_stays(fast_project):
    write_estimate(fast_project, FAST_LONG, (260, 404))
    found = check(fast_project, inv_2_fast_row(3, "3.00"))
    assert len(found) == 1 and "a miss that is not listed" in found[0]


def test_fast_row_missing_or_unlike_the_run_fails(fast_project):
    write_estimate(fast_project, FAST_LONG, "the delay did not settle")
    listed = f"plan:xtalk:{FAST_LONG.name}  no figure: estimate failed, the delay did not settle\n"
    assert check(fast_project, listed + inv_2_fast_row(2, "0.10", 1)) == []
    assert "no row for a fast bench" in check(fast_project, listed)[0]
    assert "the run gives" in check(fast_project, listed + inv_2_fast_row(2, "0.20", 1))[0]


def test_fast_row_of_a_configured_bench_fails(project):
    found = check(project, inv_2_fast_row(1, "0.10"))
    assert len(found) == 1 and "the bench is configured" in found[0]


def test_fast_row_of_no_class_fails(project):
    found = check(project, "plan:benches:xtalk_nand9_1_fast  fast rows missed\n")
    assert len(found) == 1 and "no fast bench" in found[0]


def test_fast_row_with_a_garbled_result_fails(fast_project):
    (fast_project / "build" / "tt" / "reference" / f"{FAST_SHORT.name}.json").write_text("{")
    found = [problem for problem in check(fast_project, inv_2_fast_row(2, "0.10")) if "plan:benches" in problem]
    assert len(found) == 1 and "is not JSON" in found[0]


def test_fast_limits_missing_from_the_specification_fail(fast_project):
    (fast_project / "limits.toml").write_text(LIMITS.split("[[spec]]\nname = \"xtalk_inv_2_fast\"")[0])
    with pytest.raises(pending.PendingError, match="xtalk_inv_2_fast"):
        check(fast_project, inv_2_fast_row(3, "0.10"))

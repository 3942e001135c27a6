import pytest

from zelign import cli
from zelign.report import profile


def _stats(skip=None):
    entries = {}
    for index, (_, functions) in enumerate(profile.PARTS):
        for module, function in functions:
            if (module, function) != skip:
                entries[(f"/somewhere/zelign/{module}.py", index, function)] = (2, 2, 0.0, 0.1 * (index + 1), {})
    entries[("/somewhere/numpy/core.py", 1, "estimate")] = (5, 5, 0.0, 9.0, {})
    return type("Stats", (), {"stats": entries})()


RESULT = {"status": "ok", "passes": {"near": [4, 2], "far": [6]}, "axis": {"samples": 300, "refine": 2}}


def test_parts_add_the_functions_of_a_part_and_ignore_other_packages():
    rows = dict((label, (calls, seconds)) for label, calls, seconds in profile.parts(_stats()))
    assert rows["whole estimate"] == (2, pytest.approx(0.1))
    index = [label for label, _ in profile.PARTS].index("step 4, node-specific models")
    assert rows["step 4, node-specific models"] == (4, pytest.approx(2 * 0.1 * (index + 1)))


def test_a_part_missing_from_the_profile_fails():
    with pytest.raises(profile.ProfileError, match="joined"):
        profile.parts(_stats(skip=("response", "joined")))


def test_one_alignment_and_one_pass_divide_the_search_time():
    rows = [(label, 1, 0.012 if label == profile.SEARCH else 1.0) for label, _ in profile.PARTS]
    text = profile.table("x", rows, RESULT, 0.5)
    assert text.splitlines()[0].startswith("profile of x with its time axis refined by 2,")
    assert text.splitlines()[-2].split()[-2:] == ["3", "4.00"]
    assert text.splitlines()[-1].split()[-2:] == ["12", "1.00"]


@pytest.mark.parametrize("result", [{"status": "failed", "reason": "no crossing"}, {"status": "ok"},
                                    {"status": "ok", "passes": RESULT["passes"]},
                                    RESULT | {"axis": {"samples": 300, "refine": 0}}])
def test_an_estimate_without_a_figure_its_passes_or_its_axis_fails(result):
    rows = [(label, 1, 1.0) for label, _ in profile.PARTS]
    with pytest.raises(profile.ProfileError):
        profile.table("x", rows, result, 0.5)


@pytest.mark.parametrize("given, refine", [([], 1), (["--refine", "2"], 2)])
def test_profile_takes_the_refinement(monkeypatch, given, refine):
    monkeypatch.setattr(cli, "profile", lambda args: args.refine)
    with pytest.raises(SystemExit) as stop:
        cli.main(["profile", "s", *given])
    assert stop.value.code == refine


@pytest.mark.parametrize("refine", ["0", "-1", "1.5", "two"])
def test_profile_refuses_a_refinement_that_is_not_a_whole_number_of_at_least_1(refine, capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["profile", "s", "--refine", refine])
    assert stop.value.code == 2 and "refinement" in capsys.readouterr().err

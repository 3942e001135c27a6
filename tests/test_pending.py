import pytest

from zelign import pending

CONFIG = """include = "limits.toml"
[[bench]]
name = "xtalk_inv_2"
command = "python -m zelign bench xtalk_inv_2"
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
"""


@pytest.fixture
def project(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "zelign.toml").write_text(CONFIG)
    (tmp_path / "out.txt").write_text("checks\nSIGNOFF OPEN zelign\n")
    return tmp_path


def check(project, rows):
    (project / "pending").write_text(rows)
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

import dataclasses
import types
from pathlib import Path

import pytest

from tests.test_structures import ENTRY
from zelign import devices, flow, kit, spice, structures
from zelign.kit import cells
from zelign.library import liberty
from zelign.estimate import estimator, methods, paper

CELL = "sky130_fd_sc_hd__inv_2"
NETLIST = f"""* {CELL}
.subckt {CELL} A VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.135 pd=1.27 as=0.26 ps=2.52 w=1 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.169 ps=1.82 w=0.65 l=0.15
.ends
"""


def _store_fits(build, changed=None):
    for device in devices.DEVICES:
        parameters = {name: start for name, (start, _, _) in devices.START.items()}
        if device == changed:
            parameters["vth0"] += 0.01
        devices.store(devices.Model(device, parameters, 25.0, 1.8), {}, build / "tt" / "devices" / f"{device}.json")


@pytest.fixture
def project(tmp_path, monkeypatch):
    """A build folder with every file that the key reads, and an estimator that counts its calls."""
    build = tmp_path / "build"
    one = structures.structure(ENTRY)
    setup = flow.Setup(kit.corner("tt"), {name: 50.0 for name in liberty.THRESHOLDS}, 1.8, 25.0, tmp_path / "h.sp")
    netlist = cells.netlist_path(build, CELL)
    netlist.parent.mkdir(parents=True)
    netlist.write_text(NETLIST)
    _store_fits(build)
    library = flow.library_path(setup, build)
    library.parent.mkdir(parents=True)
    library.write_text("library (zelign_hd_tt) { }\n")
    spef_path = build / "tt" / "spef" / f"{one.name}.spef"
    spef_path.parent.mkdir(parents=True)
    spef_path.write_text('*SPEF "IEEE 1481-1998"\n*C_UNIT 1 FF\n')
    shapes = flow.waveforms_path(setup, build, CELL)
    shapes.parent.mkdir(parents=True)
    shapes.write_text('{"cell": "first"}')

    calls = []

    def estimate(inputs, method, refine):
        calls.append((method, refine))
        return {"structure": inputs.name, "status": project.status, "reason": None, "method": method,
                "axis": methods.axis(method, refine), "seconds": 2.5 * refine, "worst": {"near": 2e-10, "far": 4e-10}}

    monkeypatch.setattr(flow, "inputs", lambda setup, one, build, spef_path, netlists: one)
    monkeypatch.setattr(methods, "estimate", estimate)
    project = types.SimpleNamespace(setup=setup, one=one, build=build, spef=spef_path, netlists={CELL: netlist},
                                    method="zelign", status="ok", calls=calls)
    return project


def _key(project, source="source", refine=1):
    return flow.estimate_key(project.setup, project.one, project.build, project.spef, project.netlists,
                             project.method, refine, source)


def _run(project):
    return flow._estimate(project.setup, project.one, project.build, project.method)


RUNS = [("zelign", 1), ("zelign", methods.REFINE)]


@pytest.mark.parametrize("status", ["ok", "failed"])
def test_unchanged_inputs_hit_the_cache_and_keep_their_seconds(project, status):
    project.status = status
    first = _run(project)
    assert _run(project) == first
    assert project.calls == RUNS
    assert first["seconds"] == 7.5 and first["base"]["seconds"] == 2.5 and first["refined_seconds"] == 5.0


def test_base_and_refined_runs_are_two_entries(project):
    written = _run(project)
    entries = sorted(path.stem for path in (project.build / "cache").glob("*.json"))
    assert entries == sorted(_key(project, source=None, refine=refine) for _, refine in RUNS)
    assert written["base"]["axis"]["refine"] == 1 and written["axis"]["refine"] == methods.REFINE
    assert written["refinement"]["status"] == "ok"


def test_bench_with_its_own_netlist_and_spef_finds_the_estimate_of_the_run(project, tmp_path):
    _run(project)
    shared = tmp_path / "signoff.spice"
    shared.write_text("* another extraction\n.subckt other a b\nr1 a b 1k\n.ends\n" + NETLIST.replace(" ad=", "  ad="))
    spef_path = tmp_path / "bench" / "copy.spef"
    spef_path.parent.mkdir()
    spef_path.write_text(project.spef.read_text())
    flow.combined_estimate(project.setup, project.one, project.build, spef_path, {CELL: shared}, "zelign")
    assert project.calls == RUNS


def _edit_spef(project):
    project.spef.write_text(project.spef.read_text() + "*D_NET victim 1\n")


def _edit_liberty(project):
    path = flow.library_path(project.setup, project.build)
    path.write_text(path.read_text() + "/* rebuilt */\n")


def _edit_waveforms(project):
    path = flow.waveforms_path(project.setup, project.build, CELL)
    path.write_text('{"cell": "second"}')


def _edit_devices(project):
    netlist = project.netlists[CELL]
    netlist.write_text(netlist.read_text().replace("w=0.65", "w=0.7"))


EDITS = {
    "spef": _edit_spef,
    "liberty": _edit_liberty,
    "waveforms": _edit_waveforms,
    "devices": _edit_devices,
    "model": lambda project: _store_fits(project.build, changed="nfet_01v8"),
    "structure": lambda project: setattr(project, "one", dataclasses.replace(project.one, tuning=True)),
    "vdd": lambda project: setattr(project, "setup", dataclasses.replace(project.setup, vdd=1.7)),
    "thresholds": lambda project: project.setup.facts.update(output_threshold_pct_fall=49.0),
    "method": lambda project: setattr(project, "method", "paper"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_a_changed_input_misses_the_cache(project, edit):
    before = _key(project)
    _run(project)
    EDITS[edit](project)
    assert _key(project) != before
    _run(project)
    assert len(project.calls) == 4


@pytest.mark.parametrize("method, module, setting, missed", [("zelign", estimator, "SAMPLES", True),
                                                             ("zelign", paper, "STEPS_PER_EDGE", False),
                                                             ("paper", paper, "STEPS_PER_EDGE", True),
                                                             ("paper", estimator, "SAMPLES", False)])
def test_a_changed_axis_setting_misses_the_cache_of_its_method_alone(project, monkeypatch, method, module, setting,
                                                                     missed):
    project.method = method
    before = _key(project)
    _run(project)
    monkeypatch.setattr(module, setting, getattr(module, setting) + 1)
    assert (_key(project) != before) == missed
    _run(project)
    assert len(project.calls) == (4 if missed else 2)


def test_a_changed_source_misses_the_cache(project, tmp_path, monkeypatch):
    for name, iterations in (("first", 10), ("second", 10), ("patched", 11)):
        (tmp_path / name / "sub").mkdir(parents=True)
        (tmp_path / name / "estimator.py").write_text(f"ITERATIONS = {iterations}\n")
        (tmp_path / name / "sub" / "part.py").write_text("")
    assert flow.source_digest(tmp_path / "first") == flow.source_digest(tmp_path / "second")
    assert flow.source_digest(tmp_path / "first") != flow.source_digest(tmp_path / "patched")
    assert _key(project, "patched") != _key(project)

    _run(project)
    monkeypatch.setattr(flow, "source_digest", lambda: "patched")
    _run(project)
    assert len(project.calls) == 4


def test_truncated_entry_fails(project):
    _run(project)
    entry = next((project.build / "cache").glob("*.json"))
    entry.write_text(entry.read_text()[:20])
    with pytest.raises(spice.SpiceError, match=entry.name):
        _run(project)


def test_internal_tables_of_a_two_stage_aggressor_enter_the_key(project):
    buffer = "sky130_fd_sc_hd__buf_8"
    path = cells.netlist_path(project.build, buffer)
    path.write_text(cells.netlist_path(Path(__file__).resolve().parents[1] / "build", buffer).read_text())
    project.one = dataclasses.replace(project.one, aggressor="buf_8")
    project.netlists[buffer] = path
    flow.waveforms_path(project.setup, project.build, buffer).write_text('{"cell": "buffer"}')
    tables = flow.internal_path(project.setup, project.build, buffer)
    tables.parent.mkdir(parents=True)
    tables.write_text('{"cell": "first"}')
    before = _key(project)
    tables.write_text('{"cell": "second"}')
    assert _key(project) != before

    # Without the tables of the node that moves there is no key
    tables.unlink()
    with pytest.raises(FileNotFoundError):
        _key(project)

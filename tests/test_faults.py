import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from tests.test_reference import _structure
from zelign import kit, reference, spice
from zelign.report import misses

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
LONG = "inv_2-A-rise_inv_2_slow_met2_2000um_100ps_100ps"

# The estimate of one structure by a copy of the package, printed as JSON. It starts in the copy, so that
# the copy's package comes first on the path, and reads the Liberty sample of the project
ESTIMATE = """
import json, os, sys
from pathlib import Path
from tests.test_estimator import _inputs
from zelign.estimate import methods
entry, build, folder, root = json.loads(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3]), sys.argv[4]
os.chdir(root)
print(json.dumps(methods.estimate(_inputs(entry, (build,), folder), "zelign", methods.REFINE)))
"""


def _estimate(package_root, entry, build, folder):
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [json.dumps(entry), str(build), str(folder), str(ROOT)]
    done = subprocess.run([sys.executable, "-c", ESTIMATE, *arguments], cwd=package_root, capture_output=True,
                          text=True, env=os.environ | {"PYTHONPATH": f"{package_root}:{ROOT}"})
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout.splitlines()[-1])


def _patched(tmp_path, name):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "zelign", copy / "zelign", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["git", "apply", str(FAULTS / f"{name}.patch")], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return copy


def test_aggressor_polarity_copy_misses_on_its_structure(tmp_path, built):
    """Design review R26: the copy gives a delay past the slow bound, not a structure without a figure."""
    structure = _structure(LONG)
    header = tmp_path / "header.sp"
    header.write_text(kit.header(kit.corner("tt"), 1.8, 25))
    netlists = sorted((ROOT / "build" / "extracted").glob("sky130_fd_sc_hd__*.spice"))
    measured = reference.run(structure, kit.corner("tt"), tmp_path, header, netlists, spice.Cache(tmp_path / "cache"))
    assert measured["status"] == "ok", measured.get("reason")

    entry = {key: getattr(structure, key) for key in ("victim", "victim_pin", "aggressor", "aggressor_pin",
                                                       "victim_edge", "case", "length_um", "layer", "victim_ramp_ps",
                                                       "aggressor_ramp_ps", "receiver")}
    worst = {}
    for label, package_root in (("product", ROOT), ("fault", _patched(tmp_path, "aggressor_polarity"))):
        estimated = _estimate(package_root, entry, built[0], tmp_path / label)
        assert estimated["status"] == "ok", estimated.get("reason")
        worst[label] = max(misses.errors(measured, estimated).values())
    assert worst["product"] < misses.SLOW_BOUND_PCT < worst["fault"]

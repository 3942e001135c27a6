import subprocess
from pathlib import Path

import pytest

from zelign import devices
from zelign.kit import cells

ROOT = Path(__file__).resolve().parent.parent


# Device fits of the used families, made once for every module that needs models
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    reports = devices.run("tt", build, names=devices.USED)
    return build, reports


# Models of the session's fits
@pytest.fixture(scope="session")
def fitted(built):
    return {name: devices.load("tt", name, built[0]) for name in devices.USED}


# Netlists of the six drivers in build/extracted, where zelign run puts them, extracted by the same
# command when one is missing, since pytest runs before zelign run on a clean clone
@pytest.fixture(scope="session", autouse=True)
def extracted_netlists():
    missing = [name for name in cells.DRIVERS if not cells.netlist_path(ROOT / "build", name).exists()]
    if missing:
        done = subprocess.run(["signoff", "extract", "signoff/zelign.toml", *missing, "--to",
                               str(ROOT / "build" / "extracted")], cwd=ROOT, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return ROOT / "build" / "extracted"

import pytest

from zelign import devices


# Device fits of the used families, made once for every module that needs models
@pytest.fixture(scope="session")
def built(tmp_path_factory):
    build = tmp_path_factory.mktemp("build")
    reports = devices.run("tt", build, names=devices.USED)
    return build, reports

# ==========================================================================
# conftest.py  fixtures shared by the tests
# ==========================================================================

import os

import pytest

from saaslewpadsizer import spec

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# the header fixtures and the bench cases were written with the kits under /opt/pdk
@pytest.fixture(autouse=True)
def pdk_root(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")


@pytest.fixture(scope="module")
def limits():
    return spec.load(os.path.join(ROOT, "signoff", "clkout_sky130.limits.toml"))

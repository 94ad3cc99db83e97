import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def build(tmp_path, monkeypatch):
    """A build folder of the test's own, so the project's build/ stays untouched."""
    folder = tmp_path / "build"
    monkeypatch.setenv("SWBUS_BUILD", str(folder))
    return folder


@pytest.fixture(scope="session")
def tools():
    missing = [tool for tool in ("ngspice",) if shutil.which(tool) is None]
    if missing or not os.environ.get("PDK_ROOT"):
        pytest.fail(f"tests need ngspice and PDK_ROOT; missing: {missing or 'PDK_ROOT'}")


def reference(name, kit_dir=None):
    """The target of the first release: the kit's typical corner in the plain view."""
    from swbus.kit import load_kit
    from swbus.target import target_of

    return target_of(load_kit(name, kit_dir))

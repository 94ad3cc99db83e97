import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# one thread a ngspice run, for the tests' own decks too: an OpenMP ngspice started without it takes
# a thread a core, and on two xdist workers those threads spin against each other
os.environ["OMP_NUM_THREADS"] = "1"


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


def run_patched(tmp_path, patch, test, module, parts=("swbus", "tests")):
    """Run one test in a copy of the project with a planted patch of tests/faults applied, from the
    copy's own package; returns pytest's output."""
    import subprocess
    import sys

    copy = tmp_path / "copy"
    for part in parts:
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / f"{patch}.patch")],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    environment = dict(os.environ, PYTHONPATH=str(copy))
    where = subprocess.run([sys.executable, "-c", f"import swbus.{module}; print(swbus.{module}.__file__)"],
                           cwd=copy, capture_output=True, text=True, env=environment)
    assert where.stdout.strip() == str(copy / "swbus" / f"{module}.py"), where.stdout + where.stderr
    run = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", test],
                         cwd=copy, capture_output=True, text=True, env=environment)
    return run.stdout + run.stderr

import re
import subprocess

import pytest

from conftest import CASES


def test_late_aggressor_pulls_the_victim_back(tools, tmp_path):
    """A path delay taken at the first crossing would report the quiet delay under crosstalk."""
    deck = CASES / "review" / "late_aggressor.sp"
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0
    found = dict(re.findall(r"^(first|last|dip)\s*=\s*(\S+)", run.stdout, re.M))
    assert set(found) == {"first", "last", "dip"}
    assert float(found["first"]) == pytest.approx(1.68e-9, rel=0.01, abs=0)
    assert float(found["dip"]) < 0.5
    assert float(found["last"]) > 2.5 * float(found["first"])

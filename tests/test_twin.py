"""Known answer for the element_cal measurement on transistors: an uncalibrated twin built 0.03% high."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


# The window may cost a tenth of the residual's limit, at tt and at ss, 1.71 V and 105 C, where the
# settling is slowest.
@pytest.mark.parametrize("name, corner", [("tt", ["--corner", "tt"]), ("slow_hot", ["--corner", "ss_cold", "--at", "temp=105"])])
def test_uncalibrated_twin_reads_its_build_error(name, corner):
    run = subprocess.run(["signoff", "sim", "tests/cases/twin.toml", "twin", *corner, "-j", "1", "--out", f"build/test_twin_{name}"],
                         cwd=ROOT, capture_output=True, text=True, timeout=3600)
    found = re.search(r"residual_signed_pct=([-+0-9.eE]+)", run.stdout)
    assert found, run.stdout + run.stderr
    assert float(found[1]) == pytest.approx(0.03, abs=0.003)

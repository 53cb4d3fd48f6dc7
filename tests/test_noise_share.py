"""Feedback resistor share of the output noise, benches/noise_share.py."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "noise_share.py"


def run_share(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "noise.raw")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=30)


def test_share_of_known_vectors(tmp_path):
    # (4 nV)^2 + (2 nV)^2 over (10 nV)^2; the thermal and 1/f parts, the
    # feedback shunt and the bias resistor must not count
    result = run_share(tmp_path, "noise_share_known.raw")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "rf_share_pct = 20"


@pytest.mark.parametrize("case", [None, "noise_share_no_feedback.raw",
                                  "noise_share_no_total.raw", "noise_share_cut.raw"])
def test_share_fails_on_bad_input(tmp_path, case):
    result = run_share(tmp_path, case)
    assert result.returncode != 0
    assert "rf_share_pct" not in result.stdout

"""Feedback resistor share of the output noise, benches/noise_share.py."""

import os
import shutil
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

SCRIPT = ROOT / "benches" / "noise_share.py"


def write_raw(path, case, kept=None):
    """The ngspice ASCII raw file of a case's .noise point, from its table of
    vector names and values; kept cuts the values short, as a run cut off would."""
    rows = [line.split() for line in (CASES / case).read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    values = [value for _, value in rows][:kept]
    lines = ["Title: noise share case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(rows)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'frequency' if index == 0 else 'voltage-density'}"
              for index, (name, _) in enumerate(rows)]
    lines += ["Values:", f" 0\t{values[0]}"] + [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")


def run_share(tmp_path, case, kept=None, cells="noise_share_cells.spice"):
    if case:
        write_raw(tmp_path / "noise.raw", case, kept)
    if cells:
        shutil.copy(CASES / cells, tmp_path / "cells.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT)], env=environment,
                          capture_output=True, text=True, timeout=30)


def test_share_of_known_vectors(tmp_path):
    # (4 nV)^2 + (2 nV)^2 over (10 nV)^2; the thermal and 1/f parts, the
    # feedback shunt, the bias and test mux resistors, a dummy and an
    # instance whose name only begins like a feedback resistor's must not count
    result = run_share(tmp_path, "noise_share_known.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "rf_share_pct = 20"


@pytest.mark.parametrize("case, kept", [(None, None), ("noise_share_no_feedback.txt", None),
                                        ("noise_share_no_total.txt", None),
                                        ("noise_share_known.txt", 6)])
def test_share_fails_on_bad_input(tmp_path, case, kept):
    result = run_share(tmp_path, case, kept)
    assert result.returncode != 0
    assert "rf_share_pct" not in result.stdout


@pytest.mark.parametrize("cells", [None, "noise_share_cells_none.spice"])
def test_share_fails_without_feedback_resistors_in_the_cells(tmp_path, cells):
    result = run_share(tmp_path, "noise_share_known.txt", cells=cells)
    assert result.returncode != 0
    assert "rf_share_pct" not in result.stdout

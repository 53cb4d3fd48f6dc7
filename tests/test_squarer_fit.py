"""Squarer offset and edge-delay fit of the squarer_offset bench and the model bench."""

import importlib.util
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("squarer_fit", ROOT / "benches" / "squarer_fit.py")
squarer_fit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(squarer_fit)

# The parameters that wrote squarer_known.log
KNOWN = {"offset": -0.012, "rise_delay": 0.3e-9, "fall_delay": 0.7e-9, "rise_area": 0.14e-9, "fall_area": 0.04e-9}


@pytest.mark.parametrize("case", ["squarer_known.log", "squarer_reversed.log"])
def test_fit_recovers_known_parameters(case):
    points = squarer_fit.squarer_points((CASES / case).read_text())
    assert len(points) == 3
    fitted = squarer_fit.fit(points)
    for name, value in KNOWN.items():
        assert fitted[name] == pytest.approx(value, rel=1e-5), name


@pytest.mark.parametrize("case", ["squarer_known.log", "squarer_reversed.log"])
def test_operating_point_is_the_largest_input(case):
    amplitude, rise, fall = squarer_fit.operating_point(squarer_fit.squarer_points((CASES / case).read_text()))
    assert amplitude == 1.5432
    assert rise == pytest.approx(0.9677505297e-9)
    assert fall == pytest.approx(1.088060787e-9)


def test_edge_delays_from_the_zero_crossing():
    # 2 mV offset at 1 V: 2e-3/(2 pi 61 MHz) = 5.22 ps later rising, earlier falling
    squarer = {"offset": 2e-3, "rise_delay": 1e-9, "fall_delay": 3e-9, "rise_area": 1e-30, "fall_area": 1e-30}
    rise, fall = squarer_fit.edge_delays(squarer, 1.0)
    assert rise == pytest.approx(1e-9 + 5.218e-12, abs=1e-14)
    assert fall == pytest.approx(3e-9 - 5.218e-12, abs=1e-14)
    # an area of S t^2/2 takes t to overdrive
    slope = 2 * 3.141592653589793 * 61e6
    squarer = {**squarer, "offset": 0.0, "rise_area": slope * (0.5e-9) ** 2 / 2}
    assert squarer_fit.edge_delays(squarer, 1.0)[0] == pytest.approx(1.5e-9, rel=1e-9)


@pytest.mark.parametrize("case", ["squarer_two_amplitudes.log", "squarer_garbled.log", "squarer_faster_when_small.log"])
def test_bad_points_fail(case):
    with pytest.raises(squarer_fit.FitError):
        squarer_fit.fit(squarer_fit.squarer_points((CASES / case).read_text()))


def test_no_points_fail():
    with pytest.raises(squarer_fit.FitError):
        squarer_fit.operating_point(squarer_fit.squarer_points("edge_end = 1e-7\n"))


def run_post(tmp_path, case):
    if case is not None:
        (tmp_path / "run.log").write_text((CASES / case).read_text())
    return subprocess.run([sys.executable, str(ROOT / "benches" / "squarer_fit.py")], capture_output=True,
                          text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})


def test_post_prints_the_offset(tmp_path):
    result = run_post(tmp_path, "squarer_known.log")
    assert result.returncode == 0, result.stderr
    assert "offset_mv = -12.0000" in result.stdout
    assert "fit_residual_ps = 0.000" in result.stdout


@pytest.mark.parametrize("case", [None, "squarer_garbled.log"])
def test_post_fails_without_good_points(tmp_path, case):
    result = run_post(tmp_path, case)
    assert result.returncode != 0
    assert "offset_mv" not in result.stdout

"""Disk fixture, pads, bias reference and the drift measurement."""

import math

import pytest

from conftest import ROOT, replace_once

LIB = ROOT / "benches" / "lib"
DISK = LIB / "disk.sp"
DRIFT = LIB / "drift.sp"

F0 = 61e6
Q = 130e3
RX_KOHM = 15.0
CYCLES = 300

# Free ring-down of the bare disk over the run
RING_DRIFT = 100 * (math.exp(-math.pi * CYCLES / Q) - 1)
RING_TOLERANCE = 0.03
SYNTHETIC_TOLERANCE = 0.02

LX_EXPRESSION = ".param lx={q*rx/w0}"
CX_EXPRESSION = ".param cx={1/(w0**2*lx)}"
FULL_RUN = "tran 81.96p 4.918033u 0 81.96p"


def resistive(run):
    rx_kohm = run.figure("rx_kohm")
    phase_deg = run.figure("phase_deg")
    return abs(rx_kohm / RX_KOHM - 1) <= 1e-3 and abs(phase_deg) < 0.5


def typed_disk(spice):
    """Copy of disk.sp with Lx and Cx typed to four digits."""
    omega = 2 * math.pi * F0
    lx = Q * RX_KOHM * 1e3 / omega
    cx = 1 / (omega**2 * lx)
    text = DISK.read_text()
    text = replace_once(text, LX_EXPRESSION, f".param lx={lx:.4g}")
    text = replace_once(text, CX_EXPRESSION, f".param cx={cx:.4g}")
    assert "lx=5.088" in text and "cx=1.338e-18" in text
    return spice.library("disk_typed.sp", text)


def drift_variant(spice, old, new):
    copy = spice.library("drift_variant.sp", replace_once(DRIFT.read_text(), old, new))
    return [("$ROOT/benches/lib/drift.sp", str(copy))]


def in_window(value, target, tolerance):
    return abs(value - target) <= tolerance


# Disk at resonance

def test_disk_is_resistive_at_f0(spice):
    assert resistive(spice.run("disk_ac.sp"))


def test_typed_values_fail_resistive_check(spice):
    copy = typed_disk(spice)
    run = spice.run("disk_ac.sp", [("$ROOT/benches/lib/disk.sp", str(copy))])
    assert not resistive(run)


def test_sense_current_polarity(spice):
    run = spice.run("disk_ac.sp")
    assert run.figure("sense_ratio") == pytest.approx(1, abs=1e-6)
    assert run.figure("return_ratio") == pytest.approx(-1, abs=1e-6)
    assert run.figure("back_kohm") == pytest.approx(-RX_KOHM, rel=1e-4)


def test_open_disk_has_no_sense_current(spice):
    run = spice.run("disk_ac.sp")
    assert run.figure("open_ratio") == pytest.approx(0, abs=1e-9)
    assert run.figure("open_kohm") == pytest.approx(RX_KOHM, rel=1e-4)


# Pads and bias reference

def test_pads(spice):
    run = spice.run("disk_pads.sp")
    for port in ("outp", "outn", "inp", "inn"):
        assert run.figure(f"{port}_pf") == pytest.approx(0.3, rel=1e-4)


def test_iref_source(spice):
    run = spice.run("disk_iref.sp")
    assert run.figure("iref_ua") == pytest.approx(10, rel=1e-4)
    assert run.figure("rout_mohm") == pytest.approx(1, rel=1e-4)
    assert run.figure("cout_pf") == pytest.approx(1, rel=1e-3)


# Ring-down of the bare disk

def test_ring_drift(spice):
    drift = spice.run("disk_ring.sp").figure("drift_pct")
    assert in_window(drift, RING_DRIFT, RING_TOLERANCE)


def test_ring_with_gear_fails(spice):
    run = spice.run("disk_ring.sp", [("method=trap", "method=gear")])
    assert not in_window(run.figure("drift_pct"), RING_DRIFT, RING_TOLERANCE)


def test_ring_with_swapped_ratio_fails(spice):
    edits = drift_variant(
        spice,
        "sqrt(drift_power[1]/drift_power[0])",
        "sqrt(drift_power[0]/drift_power[1])",
    )
    run = spice.run("disk_ring.sp", edits)
    assert not in_window(run.figure("drift_pct"), RING_DRIFT, RING_TOLERANCE)


# Drift measurement on a known envelope

def synthetic(spice, growth, edits=()):
    edits = [(".param growth = 1.01", f".param growth = {growth}"), *edits]
    return spice.run("disk_drift_synthetic.sp", edits)


@pytest.mark.parametrize("growth, expected", [(1.01, 1.0), (0.99, -1.0)])
def test_synthetic_drift(spice, growth, expected):
    drift = synthetic(spice, growth).figure("drift_pct")
    assert in_window(drift, expected, SYNTHETIC_TOLERANCE)


def test_synthetic_double_growth_fails(spice):
    drift = synthetic(spice, 1.02).figure("drift_pct")
    assert not in_window(drift, 1.0, SYNTHETIC_TOLERANCE)


def test_synthetic_needs_the_skip(spice):
    edits = drift_variant(spice, "let drift_skip = 2", "let drift_skip = 0")
    drift = synthetic(spice, 1.01, edits).figure("drift_pct")
    assert not in_window(drift, 1.0, SYNTHETIC_TOLERANCE)


def test_synthetic_needs_the_offset_removed(spice):
    edits = drift_variant(spice, "drift_square/drift_width - drift_mean^2", "drift_square/drift_width")
    drift = synthetic(spice, 1.01, edits).figure("drift_pct")
    assert not in_window(drift, 1.0, SYNTHETIC_TOLERANCE)


def test_missing_vector_is_an_error(spice):
    run = synthetic(spice, 1.01, [("let motional = v(signal)", "let other = v(signal)")])
    assert run.returncode != 0
    assert "drift_pct" not in run.figures


def test_short_run_is_an_error(spice):
    # Eight cycles, two short of the start skip and both windows
    run = synthetic(spice, 1.01, [(FULL_RUN, "tran 81.96p 131.1n 0 81.96p")])
    assert run.returncode != 0
    assert "drift_pct" not in run.figures


def test_drift_before_transient_is_an_error(spice):
    run = synthetic(spice, 1.01, [(FULL_RUN, "op")])
    assert run.returncode != 0
    assert "drift_pct" not in run.figures

"""Measurements of our own used by the benches: zero-phase gain, settling, duty, squarer edges, two injections."""

import pytest

from conftest import ROOT, replace_once

LIB = ROOT / "benches" / "lib"


# Bad input: a missing vector or a run too short must end the deck with no figure

@pytest.mark.parametrize("case, figure", [
    ("zero_phase_missing.sp", "gain_db"),
    ("settle_short.sp", "settle_us"),
    ("settle_missing.sp", "settle_us"),
    ("duty_short.sp", "duty_pct"),
    ("duty_missing.sp", "duty_pct"),
    ("spread_short.sp", "spread_ps"),
    ("spread_missing.sp", "spread_ps"),
    ("spread_glitch.sp", "spread_ps"),
    ("squarer_edges_missing.sp", "rise_ns"),
    ("squarer_edges_stuck.sp", "rise_ns"),
])
def test_measurement_fails_on_bad_input(spice, case, figure):
    run = spice.run(case)
    assert run.returncode != 0
    assert figure not in run.figures


# Zero-phase loop gain

def test_zero_phase_takes_the_higher_of_two_crossings(spice):
    run = spice.run("zero_phase_two.sp")
    assert run.figure("gain_db") == pytest.approx(-10.8, abs=1e-6)
    assert run.figure("zero_crossings") == 2


def test_zero_phase_takes_the_higher_crossing_in_either_order(spice):
    run = spice.run("zero_phase_two_reversed.sp")
    assert run.figure("gain_db") == pytest.approx(-12.0, abs=1e-6)
    assert run.figure("zero_crossings") == 2


def test_zero_phase_without_a_crossing_takes_the_closest_point(spice):
    run = spice.run("zero_phase_none.sp")
    assert run.figure("gain_db") == pytest.approx(-22.0, abs=1e-6)
    assert run.figure("zero_crossings") == 0


# Settling time

@pytest.mark.parametrize("case", ["settle_ab.sp", "settle_ba.sp"])
def test_settle_is_set_by_the_slower_signal(spice, case):
    # 10 us time constant: 1 % after 10 us * ln(100) = 46.05 us
    assert spice.run(case).figure("settle_us") == pytest.approx(46.05, abs=0.1)


# Duty cycle

@pytest.mark.parametrize("case, duty", [("duty_40.sp", 40.0), ("duty_60.sp", 60.0), ("duty_inverted.sp", 60.0)])
def test_duty_of_known_pulses(spice, case, duty):
    assert spice.run(case).figure("duty_pct") == pytest.approx(duty, abs=0.05)


# Squarer edges

def test_squarer_edges_of_a_known_clock(spice):
    run = spice.run("squarer_edges_known.sp")
    assert run.figure("rise_ns") == pytest.approx(1.0, abs=0.002)
    assert run.figure("fall_ns") == pytest.approx(2.0, abs=0.002)
    assert run.figure("amplitude_v") == pytest.approx(0.5, rel=1e-3)


def test_squarer_edge_ahead_of_its_crossing(spice):
    # an offset larger than the input's slope allows brings the falling edge early
    run = spice.run("squarer_edges_early.sp")
    assert run.figure("rise_ns") == pytest.approx(1.0, abs=0.002)
    assert run.figure("fall_ns") == pytest.approx(-0.5, abs=0.002)


# Period spread

@pytest.mark.parametrize("case", ["spread_alternating.sp", "spread_alternating_reversed.sp"])
def test_period_spread_of_known_edges(spice, case):
    # every other rising edge is 10 ps off its grid, the falling edges are not
    assert spice.run(case).figure("spread_ps") == pytest.approx(20.0, abs=0.05)


def test_period_spread_keeps_full_precision_after_a_microsecond(spice):
    # meas alone rounds these edges to 1 ps, which reads 0 or 1 ps, never 0.2
    assert spice.run("spread_late.sp").figure("spread_ps") == pytest.approx(0.2, abs=0.005)


# Two injections

def test_tian_matches_the_known_return_ratio(spice):
    run = spice.run("tian_known.sp")
    assert run.figure("loop_mag") == pytest.approx(8.651, rel=1e-3)
    assert abs(run.figure("magnitude_error")) < 1e-6
    assert abs(run.figure("phase_error_deg")) < 1e-4


def test_tian_with_a_swapped_sign_misses(spice):
    # The voltage return ratio taken without its minus sign must not pass
    copy = spice.library("tian_swapped.sp", replace_once(
        (LIB / "tian.sp").read_text(), "define tian(tv, ix) (tv*ix", "define tian(tv, ix) (-tv*ix"))
    swapped = replace_once(copy.read_text(), "(tv + ix/(1 - ix) + 2)", "(-tv + ix/(1 - ix) + 2)")
    copy.write_text(swapped)
    run = spice.run("tian_known.sp", [("$ROOT/benches/lib/tian.sp", str(copy))])
    assert abs(run.figure("magnitude_error")) > 0.01 or abs(run.figure("phase_error_deg")) > 1


# Phase margin

def two_pole_margin(gain):
    """Margin of gain/((1 + jf/1 MHz)(1 + jf/100 MHz)) at its unity crossing."""
    import math
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        size = gain / math.hypot(1, middle / 1e6) / math.hypot(1, middle / 100e6)
        low, high = (middle, high) if size > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / 1e6) + math.atan(low / 100e6))


def test_margin_of_a_two_pole_loop(spice):
    # 100 over poles at 1 and 100 MHz crosses near 78.6 MHz with about 52 deg left
    expected = two_pole_margin(100)
    assert 45 < expected < 60
    assert spice.run("margin_two_pole.sp").figure("pm_deg") == pytest.approx(expected, abs=0.2)


def test_margin_follows_the_gain(spice):
    # twice the gain moves the crossing up and takes about 13 deg of margin
    run = spice.run("margin_two_pole.sp", [(".param gain=100", ".param gain=200")])
    assert run.figure("pm_deg") == pytest.approx(two_pole_margin(200), abs=0.2)
    assert two_pole_margin(100) - two_pole_margin(200) > 10


def test_margin_of_an_inverted_loop_is_half_a_turn_away(spice):
    run = spice.run("margin_two_pole.sp", [("let loop = v(pole2)", "let loop = -v(pole2)")])
    assert abs(abs(run.figure("pm_deg") - two_pole_margin(100)) - 180) < 0.5


def test_margin_fails_without_a_unity_crossing(spice):
    run = spice.run("margin_two_pole.sp", [(".param gain=100", ".param gain=0.5")])
    assert run.returncode != 0
    assert "pm_deg" not in run.figures


# Peak current

def test_peak_current_of_known_sines(spice):
    run = spice.run("peak_current.sp")
    assert run.figure("inp_peak_ua_known") == pytest.approx(18.0, rel=2e-3)
    assert run.figure("inn_peak_ua_known") == pytest.approx(3.0, rel=2e-3)


def test_peak_current_fails_without_its_load(spice):
    run = spice.run("peak_current.sp", [("Vloadn loadn 0 0", "Rloadn loadn 0 1")])
    assert "inn_peak_ua_known" not in run.figures

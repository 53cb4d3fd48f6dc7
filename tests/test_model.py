"""Tests of the real-number model and of the model bench's own helpers."""

import cmath
import importlib.util
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_typical.par"
SHARP = CASES / "model_sharp_limit.par"

spec = importlib.util.spec_from_file_location("characterise", ROOT / "benches" / "model" / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)


def run_model(tmp_path, **parameters):
    binary = tmp_path / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb", "-o", str(binary)]
    for key, value in parameters.items():
        if isinstance(value, str):
            value = f'"{value}"'
        command += ["-P", f"model_tb.{key}={value}"]
    command += [str(ROOT / "benches" / "model" / "model_tb.sv"), str(ROOT / "model" / "devglass_model.sv"),
                str(ROOT / "rtl" / "devglass_count.sv")]
    subprocess.run(command, check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=tmp_path)


def value(log, name):
    return characterise.figure(log, name)


def parameter(name, path=TYPICAL):
    match = re.search(rf"^{name} (\S+)$", path.read_text(), re.M)
    return float(match.group(1))


# Model

def test_free_disk_period_and_loss(tmp_path):
    result = run_model(tmp_path, MODE="disk", PARAMETERS=str(TYPICAL), EN_RISE_NS=1e9,
                       START_AMPLITUDE=50e-6, CYCLES=10000)
    assert result.returncode == 0, result.stdout
    assert value(result.stdout, "period_ns") == pytest.approx(1e3 / 61.0, rel=10e-6)
    assert value(result.stdout, "amplitude_ratio") == pytest.approx(math.exp(-10000 * math.pi / 130e3), rel=0.005)


def test_transresistance_at_the_carrier(tmp_path):
    result = run_model(tmp_path, MODE="rt", PARAMETERS=str(TYPICAL), BONDED=0)
    assert result.returncode == 0, result.stdout
    model = complex(value(result.stdout, "rt_re"), value(result.stdout, "rt_im"))
    expected = complex(parameter("z21_re"), parameter("z21_im"))
    assert abs(model) == pytest.approx(abs(expected), rel=0.01)
    assert math.degrees(cmath.phase(model / expected)) == pytest.approx(0.0, abs=0.5)


def test_growth_from_the_seed(tmp_path):
    # Linear up to 0.73 of the operating amplitude, so the exponential holds
    quality = 2000
    result = run_model(tmp_path, MODE="growth", PARAMETERS=str(SHARP), START_AT_AMPLITUDE=0,
                       Q=quality, EN_RISE_NS=1000.0, CYCLES=20000)
    assert result.returncode == 0, result.stdout
    tau = value(result.stdout, "tau_s")
    lx = quality * 15e3 / (2 * math.pi * 61e6)
    loop_resistance = parameter("z21_re") - parameter("z11_re") - parameter("z22_re") + parameter("z12_re")
    assert tau == pytest.approx(2 * lx / (loop_resistance - 15e3), rel=1e-3)
    estimate = tau * math.log(value(result.stdout, "op_amplitude") / value(result.stdout, "seed_amplitude"))
    assert value(result.stdout, "growth_s") == pytest.approx(estimate, rel=0.05)


def test_loop_gain_is_the_broken_loop(tmp_path):
    # The loopgain bench's loop, not the negative resistance over Rx, which
    # reads about (z22 - z12)/Rx higher
    result = run_model(tmp_path, MODE="rt", PARAMETERS=str(TYPICAL), BONDED=0)
    assert result.returncode == 0, result.stdout
    summary = re.search(r"loop gain (\S+) phase (\S+) deg", result.stdout)
    z = {name: complex(parameter(f"{name}_re"), parameter(f"{name}_im")) for name in ["z11", "z12", "z21", "z22"]}
    loop = (z["z21"] - z["z11"]) / (15e3 + z["z22"] - z["z12"])
    assert float(summary.group(1)) == pytest.approx(loop.real, rel=1e-4)
    assert float(summary.group(2)) == pytest.approx(math.degrees(cmath.phase(loop)), abs=0.01)
    negative_resistance = (z["z21"] - z["z11"] - z["z22"] + z["z12"]).real / 15e3
    assert float(summary.group(1)) < negative_resistance / 1.01


def test_inverting_transresistance(tmp_path):
    # An entry in the left half-plane is fitted as its negative
    inverting = CASES / "model_inverting.par"
    result = run_model(tmp_path, MODE="rt", PARAMETERS=str(inverting), BONDED=0)
    assert result.returncode == 0, result.stdout
    model = complex(value(result.stdout, "rt_re"), value(result.stdout, "rt_im"))
    expected = complex(parameter("z21_re", inverting), parameter("z21_im", inverting))
    assert expected.real < 0
    assert abs(model) == pytest.approx(abs(expected), rel=0.01)
    assert math.degrees(cmath.phase(model / expected)) == pytest.approx(0.0, abs=0.5)


def test_inverting_amplifier_counts_zero(tmp_path):
    result = run_model(tmp_path, MODE="count", PARAMETERS=str(CASES / "model_inverting.par"), WIN_SHORT=1)
    assert result.returncode == 0, result.stdout
    assert value(result.stdout, "count") == 0


def test_growth_slowed_by_compression(tmp_path):
    # Compresses from a quarter of the operating amplitude, so the last part
    # of the growth is slower than the small-signal estimate, but not by half
    result = run_model(tmp_path, MODE="growth", PARAMETERS=str(TYPICAL), START_AT_AMPLITUDE=0,
                       Q=2000, EN_RISE_NS=1000.0, CYCLES=20000)
    assert result.returncode == 0, result.stdout
    tau = value(result.stdout, "tau_s")
    estimate = tau * math.log(0.9 * value(result.stdout, "op_amplitude") / value(result.stdout, "seed_amplitude"))
    assert 1.02 < value(result.stdout, "growth_s") / estimate < 1.2


@pytest.mark.parametrize("bonded, test, expected", [(0, 1, 50.3e6 * 1.6e-6), (1, 0, 61e6 * 1.6e-6)])
def test_short_window_count(tmp_path, bonded, test, expected):
    result = run_model(tmp_path, MODE="count", PARAMETERS=str(TYPICAL), BONDED=bonded, TEST=test, WIN_SHORT=1)
    assert result.returncode == 0, result.stdout
    assert abs(value(result.stdout, "count") - expected) <= 1


def test_active_input_test_path(tmp_path):
    # a TEST admittance with a negative conductance, as a broken loop gives,
    # is no series RC, and still drives the amplifier at the tone
    text, found = re.subn(r"^test_re (\S+)$", lambda match: f"test_re {-float(match.group(1))!r}",
                          TYPICAL.read_text(), flags=re.M)
    assert found == 1
    path = tmp_path / "active.par"
    path.write_text(text)
    result = run_model(tmp_path, MODE="count", PARAMETERS=str(path), BONDED=0, TEST=1, WIN_SHORT=1)
    assert result.returncode == 0, result.stdout
    assert "modelled at that frequency alone" in result.stdout
    assert abs(value(result.stdout, "count") - 50.3e6 * 1.6e-6) <= 1


def test_dead_amplifier_counts_zero(tmp_path):
    result = run_model(tmp_path, MODE="count", PARAMETERS=str(TYPICAL), BONDED=0, TEST=0, WIN_SHORT=1)
    assert result.returncode == 0, result.stdout
    assert value(result.stdout, "count") == 0


@pytest.mark.parametrize("text", [None, "z21_re 30000\nlimit 2e-6 1.0 0\n", "z21_re thirty\n", "gain 3\n",
                                  "z21_re 30000\nsquarer_fall_area 0\n"])
def test_bad_parameter_file_fails(tmp_path, text):
    path = tmp_path / "bad.par"
    if text is not None:
        base = TYPICAL.read_text().replace("z21_re 30000\n", "")
        path.write_text(base + text)
    result = run_model(tmp_path, MODE="rt", PARAMETERS=str(path), BONDED=0)
    assert result.returncode != 0
    assert "model_tb done" not in result.stdout


# Squarer

def squarer_case(tmp_path, name, **values):
    text = TYPICAL.read_text()
    for key, value in values.items():
        text, found = re.subn(rf"^squarer_{key} .*$", f"squarer_{key} {value!r}", text, flags=re.M)
        assert found == 1, key
    path = tmp_path / name
    path.write_text(text)
    return path


def operating_duty(tmp_path, path):
    result = run_model(tmp_path, MODE="envelope", PARAMETERS=str(path), Q=100.0, START_AMPLITUDE=60e-6, CYCLES=400)
    assert result.returncode == 0, result.stdout
    return value(result.stdout, "duty_pct"), value(result.stdout, "output_amplitude")


# Equal delays of at least half a step, and no overdrive
EVEN = {"offset": 0.0, "rise_delay": 0.2e-9, "fall_delay": 0.2e-9, "rise_area": 1e-30, "fall_area": 1e-30}


@pytest.mark.parametrize("rise, fall", [(1e-9, 3e-9), (3e-9, 1e-9)])
def test_squarer_delays_set_the_duty(tmp_path, rise, fall):
    path = squarer_case(tmp_path, "delays.par", **{**EVEN, "rise_delay": rise, "fall_delay": fall})
    duty, _ = operating_duty(tmp_path, path)
    assert duty == pytest.approx(50 + 100 * (fall - rise) * 61e6, abs=0.1)


@pytest.mark.parametrize("share", [0.3, -0.3])
def test_squarer_offset_sets_the_duty(tmp_path, share):
    duty, amplitude = operating_duty(tmp_path, squarer_case(tmp_path, "even.par", **EVEN))
    assert duty == pytest.approx(50.0, abs=0.05)
    path = squarer_case(tmp_path, "offset.par", **{**EVEN, "offset": share * amplitude})
    duty, _ = operating_duty(tmp_path, path)
    assert duty == pytest.approx(50 - 100 * math.asin(share) / math.pi, abs=0.1)


def test_squarer_overdrive_area(tmp_path):
    # An area of S t^2/2 at the output's slope S takes t = 1 ns on the rising edge
    _, amplitude = operating_duty(tmp_path, squarer_case(tmp_path, "even.par", **EVEN))
    slope = 2 * math.pi * 61e6 * amplitude
    path = squarer_case(tmp_path, "area.par", **{**EVEN, "rise_area": slope * 1e-9 ** 2 / 2})
    duty, _ = operating_duty(tmp_path, path)
    assert duty == pytest.approx(50 - 100 * 1e-9 * 61e6, abs=0.1)


def test_squarer_ignores_an_input_too_small_to_overdrive(tmp_path):
    # TEST puts about 0.3 V on the outputs, whose slope takes some 14 ns,
    # past a quarter period, to overdrive 1e-8 V s
    path = squarer_case(tmp_path, "slow.par", rise_area=1e-8, fall_area=1e-8)
    result = run_model(tmp_path, MODE="count", PARAMETERS=str(path), BONDED=0, TEST=1, WIN_SHORT=1)
    assert result.returncode == 0, result.stdout
    assert value(result.stdout, "count") == 0


@pytest.mark.parametrize("delay, late", [(0.2e-9, False), (0.0, True)])
def test_squarer_flags_an_edge_due_before_its_step(tmp_path, delay, late):
    # The step that sees a crossing comes up to 128 ps after it
    path = squarer_case(tmp_path, "fast.par", **{**EVEN, "rise_delay": delay, "fall_delay": delay})
    result = run_model(tmp_path, MODE="envelope", PARAMETERS=str(path), Q=100.0, START_AMPLITUDE=60e-6, CYCLES=40)
    assert result.returncode == 0, result.stdout
    assert ("comes late" in result.stdout) == late


# Model bench helpers

def test_figure_takes_the_last_value():
    assert characterise.figure("a = 1\nrt_re = 2.5e3\nrt_re = -4e3\n", "rt_re") == -4e3
    with pytest.raises(characterise.BenchError):
        characterise.figure("rt_im = 1\n", "rt_re")


def test_limit_points_phase_convention():
    # input 2 uA sin(wt), output 0.06 sin - 0.03 cos, input 0.006 sin + 0.002 cos
    points = characterise.limit_points("limit_point 2e-06 -0.03 0.06 0.002 0.006\n")
    amplitude, out, inp = points[0]
    assert amplitude == 2e-6
    assert out == pytest.approx(complex(30e3, -15e3))
    assert inp == pytest.approx(complex(3e3, 1e3))
    with pytest.raises(characterise.BenchError):
        characterise.limit_points("limit_point 2e-06 -0.03 0.06\n")


@pytest.mark.parametrize("order", [1, -1])
def test_limit_is_normalised_to_the_lowest_drive(order):
    points = [(2e-6, complex(30e3, -10e3), complex(3e3, 0)),
              (80e-6, complex(15e3, -15e3), complex(5e3, -4e3))][::order]
    limit = characterise.normalised_limit(points)
    assert limit[0] == (2e-6, 1, 1)
    assert limit[1][0] == 80e-6
    assert limit[1][1] == pytest.approx(complex(15e3, -15e3) / complex(30e3, -10e3))
    assert limit[1][2] == pytest.approx(complex(5e3, -4e3) / 3e3)


def test_limit_needs_two_points():
    with pytest.raises(characterise.BenchError):
        characterise.normalised_limit([(2e-6, complex(1, 0), complex(1, 0))])


def test_leeson_floor():
    assert characterise.leeson_floor_dbc(1e-12, 100e-6) == pytest.approx(-160.0)
    assert characterise.leeson_floor_dbc(2e-12, 100e-6) == pytest.approx(-160.0 + 20 * math.log10(2))
    with pytest.raises(characterise.BenchError):
        characterise.leeson_floor_dbc(1e-12, 0.0)

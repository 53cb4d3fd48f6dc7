"""Edge delays against supply and ground steps, benches/edge_delay.py."""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

SCRIPT = ROOT / "benches" / "edge_delay.py"
F0 = 61e6
STEP = 20e-12
STOP = 1.045e-6
VDD = 1.8
RISE_AT = 0.33e-6
FALL_AT = 0.68e-6
RAMP = 20e-9


def pulse(time, height):
    rise = np.clip((time - RISE_AT) / RAMP, 0, 1)
    fall = np.clip((time - FALL_AT) / RAMP, 0, 1)
    return height * (rise - fall)


def square(time, delay, low, high):
    """A fast square whose rising mid-level crossings sit delay after each rising zero of sin(w0 t)."""
    return low + (high - low) * (0.5 + 0.5 * np.tanh(np.sin(2 * np.pi * F0 * (time - delay)) / 0.05))


def waveforms(ground=False, clk_shift=-25e-12, dm_shift=15e-12, drift=0.0, jitter=(0, 0), height=0.05,
              stop=STOP):
    """The bench's six vectors, with vdd or vss stepped. clk and the DM output move by their shifts
    while the step is held, every delay drifts by drift a second, and jitter adds an alternating delay
    to the first and the last window."""
    time = np.arange(0, stop + STEP / 2, STEP)
    step = pulse(time, height)
    vss = step if ground else 0 * time
    vdd = vss + VDD - 0.025 + (0 if ground else step)
    held = (time > RISE_AT + 10e-9) & (time < FALL_AT + 10e-9)
    alternate = np.where(np.floor(time * F0) % 2, 0.5, -0.5)
    clk_delay = (2.9e-9 + drift * time + clk_shift * held
                 + alternate * (jitter[0] * (time < RISE_AT) + jitter[1] * (time > FALL_AT + RAMP)))
    dm_delay = 1.97e-9 + drift * time + dm_shift * held
    dm = square(time, dm_delay, -1.5, 1.5)
    return {
        "time": time,
        "i(motional)": 70e-6 * np.sin(2 * np.pi * F0 * time),
        "v(clk)": square(time, clk_delay, vss, vdd),
        "v(vdd)": vdd,
        "v(vss)": vss,
        "v(outp)": 0.9 + vss + dm / 2,
        "v(outn)": 0.9 + vss - dm / 2,
    }


def write_raw(path, vectors, cut=0):
    """An ngspice ASCII raw file of a transient, cut short by cut values as a run cut off would be."""
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: edge case", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    table = np.column_stack([vectors[name] for name in names])
    for index, row in enumerate(table):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    if cut:
        lines = lines[:-cut]
    path.write_text("\n".join(lines) + "\n")


def run_edges(tmp_path, vectors=None, cut=0):
    if vectors is not None:
        write_raw(tmp_path / "edge_step.raw", vectors, cut)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(SCRIPT)], env=environment, capture_output=True, text=True,
                            timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        figures[name] = float(number)
    return result, figures


@pytest.mark.parametrize("ground, clk_shift, dm_shift", [(False, -25e-12, 15e-12), (False, 15e-12, -25e-12),
                                                       (True, -25e-12, 15e-12), (True, 15e-12, -25e-12)])
def test_known_shifts(tmp_path, ground, clk_shift, dm_shift):
    result, figures = run_edges(tmp_path, waveforms(ground, clk_shift, dm_shift))
    assert result.returncode == 0, result.stderr
    rail = "vss" if ground else "vdd"
    assert figures[f"{rail}_step_mv"] == pytest.approx(50, abs=1e-6)
    assert figures["clk_delay_ns"] == pytest.approx(2.9, abs=1e-4)
    assert figures["dm_delay_ns"] == pytest.approx(1.97, abs=1e-4)
    assert figures["clk_ps_per_mv"] == pytest.approx(1e12 * clk_shift / 50, abs=0.005)
    assert figures["dm_ps_per_mv"] == pytest.approx(1e12 * dm_shift / 50, abs=0.005)
    assert figures["window_spread_ps"] < 0.1


def test_step_height_scales(tmp_path):
    # the same 25 ps shift over a 25 mV step is twice the sensitivity
    result, figures = run_edges(tmp_path, waveforms(height=0.025))
    assert result.returncode == 0, result.stderr
    assert figures["clk_ps_per_mv"] == pytest.approx(-1.0, abs=0.005)


def test_linear_drift_cancels(tmp_path):
    # 0.1 ps a period of drift, 2 ps between windows, must not read as a shift
    result, figures = run_edges(tmp_path, waveforms(drift=0.1e-12 * F0))
    assert result.returncode == 0, result.stderr
    assert figures["clk_ps_per_mv"] == pytest.approx(-0.5, abs=0.005)
    assert figures["dm_ps_per_mv"] == pytest.approx(0.3, abs=0.005)


@pytest.mark.parametrize("jitter", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_window_spread_is_the_worst_window(tmp_path, jitter):
    result, figures = run_edges(tmp_path, waveforms(jitter=jitter))
    assert result.returncode == 0, result.stderr
    assert figures["window_spread_ps"] == pytest.approx(4, abs=0.1)


def test_delay_across_a_period_boundary(tmp_path):
    # a delay that crosses a whole period must not read as a period of shift
    result, figures = run_edges(tmp_path, waveforms(clk_shift=-2.95e-9))
    assert result.returncode == 0, result.stderr
    assert figures["clk_ps_per_mv"] == pytest.approx(-59, abs=0.01)


def without(name):
    vectors = waveforms()
    del vectors[name]
    return vectors


def both_step():
    vectors = waveforms(ground=True)
    vectors["v(vdd)"] = vectors["v(vdd)"] + pulse(vectors["time"], 0.05)
    return vectors


@pytest.mark.parametrize("vectors, cut", [(None, 0), (without("v(clk)"), 0), (without("v(vss)"), 0),
                                          (waveforms(height=0), 0), (both_step(), 0),
                                          (waveforms(stop=0.9e-6), 0), (waveforms(), 3)],
                         ids=["no file", "no clk", "no vss", "no step", "both step", "short run", "cut"])
def test_bad_input_fails(tmp_path, vectors, cut):
    result, figures = run_edges(tmp_path, vectors, cut)
    assert result.returncode != 0
    assert not figures

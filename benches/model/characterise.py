#!/usr/bin/env python3
"""Model bench: characterise the amplifier and the squarer in ngspice at one
corner, write the model's parameters, run the model in Icarus and print its figures."""

import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "benches" / "model"
sys.path.insert(0, str(ROOT / "benches"))
import squarer_fit  # noqa: E402

F0 = 61.0e6
Q = 130.0e3
RX = 15.0e3
TONE_FREQUENCY = 50.3e6
LONG_WINDOW_S = 1024 * 100e-9
BOLTZMANN = 1.380649e-23

# Describing function points, from the linear region to past twice the
# highest operating current seen on the transistors (80 uA)
LIMIT_AMPLITUDES = [2e-6, 10e-6, 20e-6, 30e-6, 45e-6, 60e-6, 80e-6, 110e-6, 170e-6]

# The decks, and then the model runs, are independent of each other: four at
# a time, each ngspice or vvp on one thread, in files of their own. The
# describing function runs as three decks of three amplitudes, so that none
# takes longer than the operating-point run. The loop gain and the squarer are
# the decks of their own benches.
WORKERS = 4
LIMIT_PARTS = 3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    pass


def figure(text, name):
    """Last value printed as 'name = number' in an ngspice or Icarus log."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text, re.M)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    return float(found[-1])


def has_figure(text, name):
    return re.search(rf"^\s*{re.escape(name)}\s*=", text, re.M) is not None


def limit_points(text):
    """Amplitude and complex output and input fundamentals of each run."""
    points = []
    for line in text.splitlines():
        if line.startswith("limit_point"):
            fields = line.split()
            if len(fields) != 6:
                raise BenchError(f"garbled limit line: {line}")
            amplitude, out_cos, out_sin, in_cos, in_sin = (float(field) for field in fields[1:])
            # input A sin(wt), response a cos + b sin, so Z = (b + j a)/A
            points.append((amplitude, complex(out_sin, out_cos) / amplitude,
                           complex(in_sin, in_cos) / amplitude))
    return points


def normalised_limit(points):
    """Complex describing functions against their values at the lowest amplitude."""
    if len(points) < 2:
        raise BenchError("fewer than two describing-function points")
    points = sorted(points, key=lambda point: point[0])
    _, out_reference, in_reference = points[0]
    if abs(out_reference) <= 0 or abs(in_reference) <= 0:
        raise BenchError("no response at the lowest drive")
    return [(amplitude, out / out_reference, inp / in_reference) for amplitude, out, inp in points]


def leeson_floor_dbc(noise_current, amplitude):
    """Far-from-carrier floor: half the additive noise is phase, against the carrier."""
    if amplitude <= 0:
        raise BenchError("no operating amplitude for the phase-noise floor")
    return 10 * math.log10(noise_current ** 2 / amplitude ** 2)


def run_spice(source, work, substitutions, run_name=None):
    """Run a deck in work, as run_name if given, and return its log."""
    text = source.read_text()
    text = text.replace("$ROOT", str(ROOT))
    for key, value in substitutions.items():
        if key not in text:
            raise BenchError(f"{source.name} has no {key}")
        text = text.replace(key, value)
    title, body = text.split("\n", 1)
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    deck = work / (run_name or source.name)
    deck.write_text(f"{title}\n.include {header}\n.include {netlist}\n{body}")
    log = work / (deck.stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M | re.I):
        raise BenchError(f"ngspice failed on {source.name}; see {log}")
    return output


def run_model(work, label, parameters):
    """Compile model_tb with top-level parameters, run it, return its log."""
    binary = work / f"model_{label}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "model_tb", "-o", str(binary)]
    for key, value in parameters.items():
        command += ["-P", f"model_tb.{key}={value}"]
    command += [str(BENCH / "model_tb.sv"), str(ROOT / "model" / "devglass_model.sv"),
                str(ROOT / "rtl" / "devglass_count.sv")]
    compiled = subprocess.run(command, cwd=work, capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed for {label}: {compiled.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(binary)], cwd=work, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"model_{label}.log").write_text(output)
    if result.returncode != 0 or "model_tb done" not in output:
        raise BenchError(f"model run {label} failed; see model_{label}.log")
    return output


def write_parameters(path, values, limit, corner):
    lines = [f"# devglass model parameters at {corner}, generated by benches/model/characterise.py"]
    for name in ["z11_re", "z11_im", "z12_re", "z12_im", "z21_re", "z21_im", "z22_re", "z22_im",
                 "test_re", "test_im", "test_frequency", "out_cm", "in_cm", "bias_settle",
                 "squarer_offset", "squarer_rise_delay", "squarer_fall_delay", "squarer_rise_area",
                 "squarer_fall_area", "temperature"]:
        lines.append(f"{name} {values[name]:.9g}")
    for amplitude, out, inp in limit:
        lines.append(f"limit {amplitude:.6g} {out.real:.6g} {out.imag:.6g} {inp.real:.6g} {inp.imag:.6g}")
    path.write_text("\n".join(lines) + "\n")


def main():
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ["SIGNOFF_TEMP"])
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "model" / corner))
    work.mkdir(parents=True, exist_ok=True)

    # Transistors
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        op_run = pool.submit(run_spice, BENCH / "op.sp", work, {})
        limit_runs = []
        for part in range(LIMIT_PARTS):
            amplitudes = " ".join(f"{amplitude:g}" for amplitude in LIMIT_AMPLITUDES[part::LIMIT_PARTS])
            limit_runs.append(pool.submit(run_spice, BENCH / "limit.sp", work, {"$AMPLITUDES": amplitudes},
                                          f"limit_{part + 1}.sp"))
        ac_run = pool.submit(run_spice, BENCH / "ac.sp", work, {"$VDD": f"{vdd}"})
        bias_run = pool.submit(run_spice, BENCH / "bias.sp", work, {})
        loop_run = pool.submit(run_spice, ROOT / "benches" / "loopgain.sp", work, {})
        squarer_run = pool.submit(run_spice, ROOT / "benches" / "squarer_offset.sp", work, {})
        op, ac, bias = op_run.result(), ac_run.result(), bias_run.result()
        loop, squarer_log = loop_run.result(), squarer_run.result()
        limit_log = "".join(run.result() for run in limit_runs)
    values = {name: figure(ac, name) for name in
              ["z11_re", "z11_im", "z12_re", "z12_im", "z21_re", "z21_im", "z22_re", "z22_im",
               "tone_z21_re", "tone_z21_im", "tone_gain_re", "tone_gain_im",
               "out_cm", "in_cm", "in_noise"]}
    test_admittance = (complex(values["tone_gain_re"], values["tone_gain_im"]) /
                       complex(values["tone_z21_re"], values["tone_z21_im"]))
    values["test_re"] = test_admittance.real
    values["test_im"] = test_admittance.imag
    points = limit_points(limit_log)
    if len(points) != len(LIMIT_AMPLITUDES):
        raise BenchError(f"{len(points)} describing-function points of {len(LIMIT_AMPLITUDES)}")
    limit = normalised_limit(points)
    values["bias_settle"] = figure(bias, "settle_us") * 1e-6 - 1e-6
    squarer_points = squarer_fit.squarer_points(squarer_log)
    squarer = squarer_fit.fit(squarer_points)
    for name, value in squarer.items():
        values[f"squarer_{name}"] = value
    op_transistors = figure(op, "op_current")
    values["test_frequency"] = TONE_FREQUENCY
    values["temperature"] = temperature

    parameters = work / f"devglass_{corner}.par"
    write_parameters(parameters, values, limit, corner)

    # Model
    common = {"PARAMETERS": f'"{parameters}"'}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(run_model, work, "test_count", {**common, "MODE": '"count"', "BONDED": 0,
                                                            "TEST": 1}),
                pool.submit(run_model, work, "count", {**common, "MODE": '"count"'}),
                pool.submit(run_model, work, "rt", {**common, "MODE": '"rt"', "BONDED": 0}),
                pool.submit(run_model, work, "op", {**common, "MODE": '"envelope"', "Q": 100.0,
                                                    "START_AMPLITUDE": 60e-6, "CYCLES": 400}),
                pool.submit(run_model, work, "drift", {**common, "MODE": '"envelope"',
                                                       "START_AMPLITUDE": 20e-6, "CYCLES": 300})]
        test_log, count_log, rt_log, op_log, drift_log = (run.result() for run in runs)

    rt_model = complex(figure(rt_log, "rt_re"), figure(rt_log, "rt_im"))
    rt_transistors = complex(values["z21_re"], values["z21_im"])
    rt_error_pct = 100 * abs(abs(rt_model) - abs(rt_transistors)) / abs(rt_transistors)
    op_model = figure(op_log, "end_amplitude")
    drift_pct = 100 * (figure(drift_log, "end_amplitude_exact") / figure(drift_log, "start_amplitude") - 1)
    count = figure(count_log, "count")
    count_error = abs(count - F0 * LONG_WINDOW_S)
    test_count = figure(test_log, "count")
    test_count_error = abs(test_count - TONE_FREQUENCY * LONG_WINDOW_S)

    summary = re.search(r"loop gain (\S+) phase (\S+) deg op (\S+) A tau (\S+) s", rt_log)
    if not summary:
        raise BenchError("the model printed no operating point")
    loop_gain, loop_phase, op_closed_form, tau = (float(group) for group in summary.groups())
    loop_gain_transistors = figure(loop, "gain_eff")
    operating_input, operating_rise, operating_fall = squarer_fit.operating_point(squarer_points)
    lx = Q * RX / (2 * math.pi * F0)
    seed = math.sqrt(2 * BOLTZMANN * (temperature + 273.15) / lx)
    sustained = tau > 0 and op_closed_form > seed
    print(f"rt_kohm = {abs(rt_model) / 1e3:.4f}")
    print(f"rt_transistors_kohm = {abs(rt_transistors) / 1e3:.4f}")
    print(f"rt_error_pct = {rt_error_pct:.4f}")
    print(f"loop_gain = {loop_gain:.4f}")
    print(f"loop_gain_transistors = {loop_gain_transistors:.4f}")
    print(f"loop_gain_error_pct = {100 * abs(loop_gain - loop_gain_transistors) / abs(loop_gain_transistors):.4f}")
    print(f"loop_phase_deg = {loop_phase:.3f}")
    print(f"pulling_ppm = {1e6 * math.tan(math.radians(loop_phase)) / (2 * Q):.4f}")
    print(f"op_current_ua = {1e6 * op_model:.3f}")
    print(f"op_closed_form_ua = {1e6 * op_closed_form:.3f}")
    print(f"op_transistors_ua = {1e6 * op_transistors:.3f}")
    print(f"op_error_pct = {100 * abs(op_model - op_transistors) / op_transistors:.3f}")
    print(f"drift_pct = {drift_pct:.4f}")
    print(f"squarer_offset_mv = {1e3 * squarer['offset']:.4f}")
    print(f"squarer_rise_delay_ns = {1e9 * squarer['rise_delay']:.4f}")
    print(f"squarer_fall_delay_ns = {1e9 * squarer['fall_delay']:.4f}")
    print(f"squarer_rise_area_vns = {1e9 * squarer['rise_area']:.5f}")
    print(f"squarer_fall_area_vns = {1e9 * squarer['fall_area']:.5f}")
    print(f"squarer_input_v = {operating_input:.4f}")
    print(f"squarer_rise_ns = {1e9 * operating_rise:.4f}")
    print(f"squarer_fall_ns = {1e9 * operating_fall:.4f}")
    print(f"count = {count:.0f}")
    print(f"count_error = {count_error:.3f}")
    print(f"test_count = {test_count:.0f}")
    print(f"test_count_error = {test_count_error:.3f}")
    print(f"bias_settle_us = {1e6 * values['bias_settle']:.3f}")
    print(f"in_noise_pa = {1e12 * values['in_noise']:.4f}")

    # A dead oscillator has no clock, and its rows fail on the figures above
    if has_figure(op, "duty_pct") and has_figure(op_log, "duty_pct"):
        print(f"duty_model_pct = {figure(op_log, 'duty_pct'):.3f}")
        print(f"duty_transistors_pct = {figure(op, 'duty_pct'):.3f}")
    else:
        print("model bench: no clock in the operating-point runs, so no duty cycle", file=sys.stderr)

    # A loop that can't sustain the disk has no start-up time or carrier, and
    # its rows above fail on their own figures
    if sustained:
        startup_ms = 1e3 * (values["bias_settle"] + tau * math.log(0.9 * op_closed_form / seed))
        print(f"tau_ms = {1e3 * tau:.4f}")
        print(f"startup_ms = {startup_ms:.4f}")
        print(f"pn_floor_dbc = {leeson_floor_dbc(values['in_noise'], op_model):.2f}")
    else:
        print("model bench: the model's loop gain is below one, so it does not start", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, squarer_fit.FitError, KeyError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)

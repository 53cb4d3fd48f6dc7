#!/usr/bin/env python3
"""Datasheet plots in doc/, from a sign-off run and from the runs of make plots"""

import os
import re
import sys
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "build" / "plots"
DOC = ROOT / "doc"
sys.path.insert(0, str(ROOT / "benches"))
import edge_delay  # noqa: E402

# The sign-off run whose figures the datasheet quotes, and the names that
# each plot carries of its runs
SIGNOFF_RUN = Path(os.environ.get("SIGNOFF_RUN", ROOT / "build" / "signoff" / "devglass")) / "spec"
SIGNOFF_NAME = os.environ.get("SIGNOFF_NAME", "")
PLOTS_NAME = os.environ.get("PLOTS_NAME", "")
if not SIGNOFF_NAME or not PLOTS_NAME:
    sys.exit("plot_datasheet: SIGNOFF_NAME and PLOTS_NAME must name the runs")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log.read_text(), re.M)
    if not found:
        sys.exit(f"plot_datasheet: no {name} in {log}")
    return float(found[-1])


def run_log(bench, corner):
    log = SIGNOFF_RUN / bench / corner / "run.log"
    if not log.exists():
        sys.exit(f"plot_datasheet: {log} is missing from the sign-off run")
    return log


def save(fig, name, run):
    fig.text(0.99, 0.01, run, ha="right", va="bottom", fontsize=6, color="grey")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(DOC / name, dpi=110)
    plt.close(fig)


def loop_gain():
    gains = [figure(run_log("loopgain", corner), "gain_eff") for corner in CORNERS]
    phases = [figure(run_log("loopgain", corner), "phase_deg") for corner in CORNERS]
    fig, left = plt.subplots(figsize=(6, 3.2))
    left.bar(CORNERS, gains, color="tab:blue")
    left.axhline(1.3, color="tab:red", linestyle="--", label="limit 1.3")
    left.set_ylabel("loop gain, |T| cos φ")
    left.legend(loc="lower left")
    right = left.twinx()
    right.plot(CORNERS, phases, "o-", color="tab:orange")
    right.set_ylabel("loop phase (deg)", color="tab:orange")
    left.set_title("Loop gain at 61 MHz, extracted core")
    save(fig, "loop_gain.png", SIGNOFF_NAME)


def transresistance():
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        path = PLOTS / "corners" / "spec" / "rt_sweep" / corner / "rt_sweep.txt"
        if not path.exists():
            sys.exit(f"plot_datasheet: {path} is missing, run make plots")
        rows = [line.split() for line in path.read_text().splitlines()[1:] if line.strip()]
        frequency = [float(row[0]) / 1e6 for row in rows]
        magnitude.semilogx(frequency, [float(row[1]) for row in rows], label=corner)
        phase.semilogx(frequency, [float(row[2]) for row in rows], label=corner)
    for axis in (magnitude, phase):
        axis.axvline(61, color="grey", linewidth=0.8)
        axis.grid(True, which="both", linewidth=0.3)
    magnitude.set_ylabel("|Rt| (kΩ)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (MHz)")
    magnitude.legend(fontsize=7)
    magnitude.set_title("DM transresistance with pads and feedthrough, extracted core")
    save(fig, "transresistance.png", PLOTS_NAME)


def startup():
    log = PLOTS / "growth" / "growth.log"
    if not log.exists():
        sys.exit(f"plot_datasheet: {log} is missing, run make plots")
    points = [line.split()[1:] for line in log.read_text().splitlines() if line.startswith("envelope ")]
    if len(points) < 2:
        sys.exit(f"plot_datasheet: no envelope in {log}")
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogy([float(t) * 1e3 for t, _ in points], [float(a) * 1e6 for _, a in points])
    axis.set_xlabel("time after en rises (ms)")
    axis.set_ylabel("motional current (µA)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title("Model start-up from the thermal seed, tt")
    save(fig, "startup_envelope.png", PLOTS_NAME)


def duty():
    corners = [figure(run_log("osc", corner), "duty_pct") for corner in CORNERS]
    folder = PLOTS / "duty_seeds" / "spec" / "osc"
    seeds = sorted(folder.glob("tt_sample_*"), key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not seeds:
        sys.exit(f"plot_datasheet: no seeds under {folder}, run make plots")
    values = [figure(path / "run.log", "duty_pct") for path in seeds]
    fig, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot(CORNERS, corners, "o", label="corners")
    axis.plot(["tt"] * len(values), values, "x", color="tab:green", label=f"tt, {len(values)} seeds")
    axis.axhspan(45, 55, color="tab:green", alpha=0.08)
    axis.set_ylim(44, 56)
    axis.set_ylabel("clk duty (%)")
    axis.legend(fontsize=8)
    axis.set_title("Clock duty at the operating amplitude, whole circuit")
    save(fig, "duty.png", f"corners: {SIGNOFF_NAME}; seeds: {PLOTS_NAME}")


def edge_step():
    fig, axis = plt.subplots(figsize=(6, 3.4))
    for corner in ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"):
        found = sorted((SIGNOFF_RUN / "edge_step").glob(f"{corner}_ground_0*"))
        raw = found[0] / "edge_step.raw" if found else SIGNOFF_RUN / "edge_step" / corner
        if not raw.exists():
            sys.exit(f"plot_datasheet: {raw} is missing from the sign-off run")
        vectors = edge_delay.read_ascii_raw(raw)
        time = vectors["time"]
        reference = edge_delay.rising_crossings(time, vectors["motional"])[:-1]
        period = np.median(np.diff(reference))
        clk = edge_delay.rising_crossings(time, vectors["clk"] - 0.5 * (vectors["vdd"] + vectors["vss"]))
        # from the end of the preset's settling
        settled = reference[edge_delay.SETTLE:]
        delay = edge_delay.delays(settled, clk, period)
        axis.plot(1e6 * settled, 1e12 * (delay - delay[0]), label=corner)
    supply = vectors["vdd"] - vectors["vss"]
    step = axis.twinx()
    step.plot(1e6 * time, 1e3 * (supply - supply[0]), color="grey", linewidth=0.8)
    step.set_ylabel("vdd step (mV)", color="grey")
    step.set_ylim(-5, 200)
    axis.set_xlabel("time (µs)")
    axis.set_ylabel("clk edge shift (ps)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("clk edge against the disk current, 50 mV vdd step, whole circuit")
    save(fig, "edge_step.png", SIGNOFF_NAME)


if __name__ == "__main__":
    loop_gain()
    transresistance()
    startup()
    duty()
    edge_step()

#!/usr/bin/env python3
"""Datasheet plots in doc/, from the runs of make plots"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
PLOTS = ROOT / "build" / "plots"
CORNER_RUNS = PLOTS / "corners" / "spec"
DOC = ROOT / "doc"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(log, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", log.read_text(), re.M)
    if not found:
        sys.exit(f"plot_datasheet: no {name} in {log}")
    return float(found[-1])


def run_log(bench, corner):
    log = CORNER_RUNS / bench / corner / "run.log"
    if not log.exists():
        sys.exit(f"plot_datasheet: {log} is missing, run make plots")
    return log


def save(fig, name):
    fig.tight_layout()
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
    save(fig, "loop_gain.png")


def transresistance():
    fig, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        path = CORNER_RUNS / "rt_sweep" / corner / "rt_sweep.txt"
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
    save(fig, "transresistance.png")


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
    save(fig, "startup_envelope.png")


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
    save(fig, "duty.png")


if __name__ == "__main__":
    loop_gain()
    transresistance()
    startup()
    duty()

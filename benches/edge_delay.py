#!/usr/bin/env python3
"""clk and DM output edge delays from the disk current against a step of the supply or the ground, from edge_step.raw."""
import os
import re
import sys
from pathlib import Path

import numpy as np

VECTORS = ("time", "motional", "clk", "vdd", "vss", "outp", "outn")

# Periods of the disk in each window, and the settling a window needs after a step
WINDOW = 12
SETTLE = 8
SMALLEST_STEP = 5e-3


def read_ascii_raw(path):
    """Every vector of a transient ASCII raw file, by name."""
    text = Path(path).read_text()
    header, separator, body = text.partition("Values:")
    if not separator:
        raise ValueError(f"{path}: no Values section")
    names = []
    in_variables = False
    for line in header.splitlines():
        if line.startswith("Variables:"):
            in_variables = True
        elif in_variables and line.strip():
            # ngspice writes a vector made by let as v(name) or i(name)
            name = line.split()[1]
            names.append(re.sub(r"^[vi]\((.*)\)$", r"\1", name))
    if not names:
        raise ValueError(f"{path}: no variables")

    tokens = body.split()
    width = len(names) + 1
    if len(tokens) < 2 * width or len(tokens) % width:
        raise ValueError(f"{path}: {len(tokens)} values for {len(names)} vectors")
    table = np.array([float(token.split(",")[0]) for token in tokens]).reshape(-1, width)
    if not np.array_equal(table[:, 0], np.arange(len(table))):
        raise ValueError(f"{path}: points out of order")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def rising_crossings(time, signal):
    """Times at which signal rises through zero, each step taken as a straight line."""
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    x0, x1 = signal[index], signal[index + 1]
    return time[index] + (0 - x0) * (time[index + 1] - time[index]) / (x1 - x0)


def pulse_of(time, level):
    """Starts and ends of the rise and of the fall of a flat waveform stepped up and back, and its height."""
    height = np.max(level) - level[0]
    if height < SMALLEST_STEP or abs(level[-1] - level[0]) > 0.01 * height:
        raise ValueError(f"no step up and back of at least {1e3 * SMALLEST_STEP:g} mV")
    high = np.nonzero(np.abs(level - level[0] - height) < 0.01 * height)[0]
    moved = np.nonzero(np.abs(level - level[0]) > 0.01 * height)[0]
    if np.any(np.diff(high) != 1) or np.any(np.diff(moved) != 1):
        raise ValueError("the step does not hold one level")
    return time[moved[0]], time[high[0]], time[high[-1]], time[moved[-1]], height


def delays(reference, edges, period):
    """Delay of each edge after each reference crossing, unwrapped about the first."""
    following = np.searchsorted(edges, reference)
    if np.any(following >= len(edges)):
        raise ValueError("a reference crossing has no edge after it")
    delay = edges[following] - reference
    return delay - period * np.round((delay - delay[0]) / period)


def measure(vectors):
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise ValueError(f"missing vectors: {', '.join(missing)}")
    time = vectors["time"]
    supply = vectors["vdd"] - vectors["vss"]
    ground = vectors["vss"]
    supply_moves = np.ptp(supply) >= SMALLEST_STEP
    if supply_moves == (np.ptp(ground) >= SMALLEST_STEP):
        raise ValueError("exactly one of the supply and the ground must step")
    rail = "vdd" if supply_moves else "vss"
    rise_start, rise_end, fall_start, fall_end, height = pulse_of(time, supply if supply_moves else ground)

    reference = rising_crossings(time, vectors["motional"])
    if len(reference) < 3 * WINDOW:
        raise ValueError(f"{len(reference)} disk periods, under {3 * WINDOW}")
    period = np.median(np.diff(reference))

    # clk against the middle of its own rails, as the logic's threshold sits
    threshold = 0.5 * (vectors["vdd"] + vectors["vss"])
    edges = {"clk": rising_crossings(time, vectors["clk"] - threshold),
             "dm": rising_crossings(time, vectors["outp"] - vectors["outn"])}

    # The last WINDOW periods before the rise, before the fall and before the
    # end, each after its settling
    events = [(0.0, rise_start), (rise_end, fall_start), (fall_end, time[-1] - period)]
    means = {name: [] for name in edges}
    spread = 0.0
    for settled_from, until in events:
        chosen = reference[reference < until][-WINDOW:]
        if len(chosen) < WINDOW or chosen[0] < settled_from + SETTLE * period:
            raise ValueError(f"fewer than {WINDOW} periods after {SETTLE} of settling before {until:.4g} s")
        for name, found in edges.items():
            delay = delays(chosen, found, period)
            mean = np.mean(delay)
            if means[name]:
                mean -= period * np.round((mean - means[name][0]) / period)
            means[name].append(mean)
            if name == "clk":
                spread = max(spread, np.ptp(delay))

    # A linear drift of the disk cancels in the middle window against the
    # mean of the outer two
    figures = {}
    for name, (before, during, after) in means.items():
        figures[f"{name}_delay_ns"] = 1e9 * before
        figures[f"{name}_ps_per_mv"] = 1e12 * (during - 0.5 * (before + after)) / (1e3 * height)
    figures["window_spread_ps"] = 1e12 * spread
    figures[f"{rail}_step_mv"] = 1e3 * height
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_ascii_raw(folder / "edge_step.raw"))
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Squarer offset and edge delays, fitted to the edges that squarer_offset.sp prints."""

import math
import os
import re
import sys
from pathlib import Path

FREQUENCY = 61.0e6

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FitError(Exception):
    pass


def squarer_points(text):
    """Pin amplitude and mean rise and fall delays of each 'squarer_point' line."""
    points = []
    for line in text.splitlines():
        if not line.startswith("squarer_point"):
            continue
        fields = line.split()
        if len(fields) != 4 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
            raise FitError(f"garbled squarer line: {line}")
        amplitude, rise, fall = (float(field) for field in fields[1:])
        if amplitude <= 0:
            raise FitError(f"no input amplitude in: {line}")
        points.append((amplitude, rise, fall))
    return points


def least_squares(rows, values):
    """Coefficients that fit rows to values, from the normal equations."""
    size = len(rows[0])
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(size)] +
              [sum(row[i] * value for row, value in zip(rows, values))] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(matrix[k][column]))
        if abs(matrix[pivot][column]) < 1e-300:
            raise FitError("the amplitudes do not separate the terms of the fit")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for k in range(size):
            if k != column:
                share = matrix[k][column] / matrix[column][column]
                matrix[k] = [a - share * b for a, b in zip(matrix[k], matrix[column])]
    return [matrix[k][size] / matrix[k][k] for k in range(size)]


def fit(points):
    """Offset, fixed delays and overdrive areas of the squarer's two edges.

    Each edge comes a fixed delay plus sqrt(2 area/S) after the input crosses
    the offset, at slope S. The offset moves the rising edge by offset/S and
    the falling edge by -offset/S from the zero crossings.
    """
    amplitudes = sorted({point[0] for point in points})
    if len(amplitudes) < 3:
        raise FitError(f"{len(amplitudes)} input amplitudes, the fit needs three")
    rows, values = [], []
    for amplitude, rise, fall in points:
        slope = 2 * math.pi * FREQUENCY * amplitude
        rows.append([1 / slope, 1, 0, 1 / math.sqrt(slope), 0])
        values.append(rise)
        rows.append([-1 / slope, 0, 1, 0, 1 / math.sqrt(slope)])
        values.append(fall)
    offset, rise_delay, fall_delay, rise_lag, fall_lag = least_squares(rows, values)
    if rise_lag <= 0 or fall_lag <= 0:
        raise FitError("a squarer edge comes no later at the smaller inputs")
    return {"offset": offset, "rise_delay": rise_delay, "fall_delay": fall_delay,
            "rise_area": rise_lag ** 2 / 2, "fall_area": fall_lag ** 2 / 2}


def operating_point(points):
    """The point of the largest input, the operating-like one."""
    if not points:
        raise FitError("no squarer points")
    return max(points, key=lambda point: point[0])


def edge_delays(squarer, amplitude):
    """Rise and fall delays from the zero crossings that the fit gives at a pin amplitude."""
    slope = 2 * math.pi * FREQUENCY * amplitude
    rise = squarer["offset"] / slope + squarer["rise_delay"] + math.sqrt(2 * squarer["rise_area"] / slope)
    fall = -squarer["offset"] / slope + squarer["fall_delay"] + math.sqrt(2 * squarer["fall_area"] / slope)
    return rise, fall


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        points = squarer_points((folder / "run.log").read_text())
        squarer = fit(points)
    except (OSError, FitError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    residual = max(max(abs(a - b) for a, b in zip(edge_delays(squarer, amplitude), (rise, fall)))
                   for amplitude, rise, fall in points)
    print(f"offset_mv = {1e3 * squarer['offset']:.4f}")
    print(f"rise_delay_ns = {1e9 * squarer['rise_delay']:.4f}")
    print(f"fall_delay_ns = {1e9 * squarer['fall_delay']:.4f}")
    print(f"rise_area_vns = {1e9 * squarer['rise_area']:.5f}")
    print(f"fall_area_vns = {1e9 * squarer['fall_area']:.5f}")
    print(f"fit_residual_ps = {1e12 * residual:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

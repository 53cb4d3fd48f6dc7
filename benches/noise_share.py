#!/usr/bin/env python3
"""Share of the output noise power from the feedback resistors, read from noise.raw."""
import os
import sys
from pathlib import Path

from spice_netlist import read_subckts

# The macro is one flat extraction, so the Rf segments are found in the
# bench's cell netlist: feedback's poly resistors, each with an end on an
# amplifier input or output. Totals only: each resistor also lists its 1/f
# and thermal parts.
MODEL = "sky130_fd_pr__res_high_po_0p69"
ENDS = {"inp", "inn", "outp", "outn"}
PARTS = ("_1overf", "_thermal")


def rf_instances(path, top="devglass"):
    _, lines = read_subckts(path).get(top, ([], []))
    names = [fields[0] for fields in lines
             if fields[0].startswith("x") and MODEL in fields and ENDS & set(fields[1:3])]
    if not names:
        raise ValueError(f"{path}: no feedback resistors in {top}")
    return names


def read_ascii_raw(path):
    lines = Path(path).read_text().splitlines()
    names, values = [], []
    section = None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
            continue
        if line.startswith("Values:"):
            section = "values"
            continue
        if section == "variables" and line.strip():
            fields = line.split()
            names.append(fields[1])
        elif section == "values" and line.strip():
            fields = line.split()
            values.append(float(fields[-1]))
    if not names or len(values) != len(names):
        raise ValueError(f"{path}: {len(names)} variables but {len(values)} values")
    return dict(zip(names, values))


def rf_share_pct(vectors, instances):
    total = vectors.get("onoise_spectrum")
    if total is None or total <= 0:
        raise ValueError("no onoise_spectrum")
    prefixes = tuple(f"onoise_r.xdut.{name}." for name in instances)
    resistors = [value for name, value in vectors.items()
                 if name.startswith(prefixes) and not name.endswith(PARTS)]
    if not resistors or sum(resistors) <= 0:
        raise ValueError(f"no noise from the resistors {', '.join(instances)}")
    return 100 * sum(value**2 for value in resistors) / total**2


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        share = rf_share_pct(read_ascii_raw(folder / "noise.raw"), rf_instances(folder / "cells.spice"))
    except (OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"rf_share_pct = {share:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

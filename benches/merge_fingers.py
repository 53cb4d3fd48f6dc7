"""Merges the parallel fingers of each transistor in an extracted netlist.

Magic lists every finger of a multi-finger device as a transistor of its own,
so the macro's flat extraction holds hundreds of them, and every transient
pays for each one. Fingers of one model with the same gate, bulk, length and
width, between the same two nets, are one device as the schematic draws it:
they are written as one transistor of their summed width with nf fingers and
their summed junction areas and perimeters. Every other line, the parasitic
capacitors among them, is kept as it is.

    python3 benches/merge_fingers.py EXTRACTED.spice MERGED.spice
"""
import sys
from pathlib import Path

from spice_netlist import logical_lines

SUMMED = ("ad", "as", "pd", "ps")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}


def number(text):
    """A SPICE number, with its scale suffix."""
    lowered = text.lower()
    for suffix in sorted(SCALES, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * SCALES[suffix]
    return float(lowered)


def parameters(fields, line):
    values = {}
    for field in fields:
        name, sep, value = field.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {field!r} in: {line}")
        values[name.lower()] = value
    for name in ("w", "l", *SUMMED):
        if name not in values:
            raise ValueError(f"no {name} in: {line}")
        number(values[name])
    if "nf" in values or "m" in values:
        raise ValueError(f"already multiplied: {line}")
    return values


def merge(text):
    """The netlist with each group of parallel fingers as one transistor."""
    lines = logical_lines(text)
    out = []
    groups = {}
    fingers = 0
    for line in lines:
        fields = line.split()
        if not fields or not fields[0][0] in "Xx" or "fet" not in line:
            out.append(line)
            continue
        if len(fields) < 6:
            raise ValueError(f"unreadable transistor: {line}")
        name, drain, gate, source, bulk, model = fields[:6]
        values = parameters(fields[6:], line)
        key = (model, gate, bulk, frozenset((drain, source)), values["l"], values["w"])
        if key not in groups:
            groups[key] = {"name": name, "drain": drain, "source": source, "values": values,
                           "count": 0, "sums": dict.fromkeys(SUMMED, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += 1
        for field in SUMMED:
            group["sums"][field] += number(values[field])
        fingers += 1
    if not fingers:
        raise ValueError("no transistors to merge")
    result = []
    for item in out:
        if isinstance(item, str):
            result.append(item)
            continue
        group = groups[item]
        model, gate, bulk = item[0], item[1], item[2]
        count = group["count"]
        width = number(group["values"]["w"]) * count
        sums = " ".join(f"{field}={group['sums'][field]:.6g}" for field in SUMMED)
        result.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                      f"{sums} w={width:.6g} l={group['values']['l']} nf={count}")
    return "\n".join(result) + "\n", fingers, len(groups)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    source, target = Path(argv[1]), Path(argv[2])
    text, fingers, devices = merge(source.read_text())
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* Fingers merged by benches/merge_fingers.py from {source.name}\n" + text)
    print(f"{source.name}: {fingers} fingers as {devices} transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Reading SPICE netlists: continuation lines joined, subcircuits by name."""
from pathlib import Path


def logical_lines(text):
    """The netlist's lines, each '+' continuation joined to the line before it."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def read_subckts(path):
    """Subcircuit name -> (ports, instance lines as lower-case fields), from a SPICE file."""
    subckts = {}
    current = None
    for line in logical_lines(Path(path).read_text()):
        fields = line.lower().split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0] == ".subckt":
            current = fields[1]
            ports = [f for f in fields[2:] if "=" not in f]
            subckts[current] = (ports, [])
        elif fields[0].startswith(".ends"):
            current = None
        elif current is not None:
            subckts[current][1].append(fields)
    return subckts

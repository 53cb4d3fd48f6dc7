"""Route capacitance of the macro, for decks that wire the drawn leaves by hand.

The stability deck opens loops inside the amplifier, which a flat extraction
of the macro cannot, so it wires the leaves' own extractions and adds what the
macro's extraction holds beyond them: for each net between leaves, its total
capacitance in the macro less that of the leaf ports on it, and the couplings
between the amplifier's inputs and outputs less those inside the leaves.

    python3 benches/route_caps.py MACRO.spice EXTRACTED_DIR OUT.spice UPPER.spice...
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

# Nets of the subcircuit written, as the macro's flat netlist names them
ROUTES = {
    "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
    "vbn": "xamp_vbn", "vbp": "xamp_vbp", "vcmfb": "xamp_vcmfb",
    "vdd_amp": "xamp_vdd_amp", "vbn_sq": "vbn_sq",
}
PAIRS = [("outp", "inp"), ("outn", "inn"), ("outp", "inn"), ("outn", "inp")]
VALUE = re.compile(r"^[0-9.]+(e[-+]?[0-9]+)?$", re.IGNORECASE)


def read_subckts(path):
    """Subcircuit name -> (ports, instance lines), from a SPICE file."""
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subckts = {}
    current = None
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            current = fields[1].lower()
            ports = [f.lower() for f in fields[2:] if "=" not in f]
            subckts[current] = (ports, [])
        elif head.startswith(".ends"):
            current = None
        elif current is not None:
            subckts[current][1].append([f.lower() for f in fields])
    return subckts


def capacitances(path):
    """Ports, per-net total capacitance and pair couplings of one extraction."""
    subckts = read_subckts(path)
    if len(subckts) != 1:
        raise ValueError(f"{path}: expected one subcircuit, found {len(subckts)}")
    (ports, lines), = subckts.values()
    total = defaultdict(float)
    pair = defaultdict(float)
    for fields in lines:
        if not fields[0].startswith("c"):
            continue
        if len(fields) < 4 or not VALUE.match(fields[3]):
            raise ValueError(f"{path}: unreadable capacitor {' '.join(fields)}")
        a, b, value = fields[1], fields[2], float(fields[3])
        total[a] += value
        total[b] += value
        pair[frozenset((a, b))] += value
    return ports, total, pair


def leaf_ports(upper_files, top):
    """Each leaf instance under top with the flat names of the nets on its ports."""
    subckts = {}
    for path in upper_files:
        subckts.update(read_subckts(path))
    if top not in subckts:
        raise ValueError(f"{top} is in none of {', '.join(map(str, upper_files))}")
    found = []

    def walk(name, prefix, binding):
        ports, lines = subckts[name]
        for fields in lines:
            if not fields[0].startswith("x"):
                continue
            nets = [f for f in fields[1:] if "=" not in f]
            cell = nets[-1]
            flat = [binding.get(n, prefix + n) for n in nets[:-1]]
            if cell in subckts:
                inner = dict(zip(subckts[cell][0], flat))
                walk(cell, prefix + fields[0] + "_", inner)
            else:
                found.append((cell, flat))

    walk(top, "", {p: p for p in subckts[top][0]})
    return found


def route_caps(macro, extracted_dir, upper_files, top="devglass"):
    _, total, pair = capacitances(macro)
    leaf_total = defaultdict(float)
    leaf_pair = defaultdict(float)
    for cell, nets in leaf_ports(upper_files, top):
        path = Path(extracted_dir) / f"{cell}.spice"
        if not path.exists():
            raise FileNotFoundError(f"no extraction of {cell} in {extracted_dir}")
        ports, cell_total, cell_pair = capacitances(path)
        if len(ports) != len(nets):
            raise ValueError(f"{cell}: {len(ports)} ports extracted, {len(nets)} in the netlist")
        names = dict(zip(ports, nets))
        for port, net in names.items():
            leaf_total[net] += cell_total.get(port, 0.0)
        for key, value in cell_pair.items():
            mapped = [names.get(n) for n in key]
            if None not in mapped and len(set(mapped)) == 2:
                leaf_pair[frozenset(mapped)] += value
    coupling = {}
    for a, b in PAIRS:
        key = frozenset((ROUTES[a], ROUTES[b]))
        coupling[(a, b)] = max(0.0, pair.get(key, 0.0) - leaf_pair.get(key, 0.0))
    ground = {}
    for local, flat in ROUTES.items():
        if flat not in total:
            raise ValueError(f"net {flat} is not in {macro}")
        rest = total[flat] - leaf_total[flat]
        rest -= sum(v for (a, b), v in coupling.items() if local in (a, b))
        ground[local] = max(0.0, rest)
    return ground, coupling


def write(path, ground, coupling, source):
    ports = " ".join(["vss", *ROUTES])
    lines = [
        f"* Generated by benches/route_caps.py from {source}; do not edit",
        f".subckt devglass_routes {ports}",
    ]
    for net, value in ground.items():
        lines.append(f"Cg_{net} {net} vss {value:.4e}")
    for (a, b), value in coupling.items():
        lines.append(f"Cc_{a}_{b} {a} {b} {value:.4e}")
    lines.append(".ends devglass_routes")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv):
    if len(argv) < 5:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    macro, extracted_dir, out, *upper = argv[1:]
    ground, coupling = route_caps(macro, extracted_dir, upper)
    write(out, ground, coupling, Path(macro).name)
    for net, value in ground.items():
        print(f"{net}: {value * 1e15:.2f} fF to vss")
    for (a, b), value in coupling.items():
        print(f"{a}-{b}: {value * 1e15:.3f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

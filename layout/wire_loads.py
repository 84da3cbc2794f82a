import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INSTANCES = ("xsense_", "xref_", "xbias_")


def schematic_name(net):
    # the extraction flattens x1/n to x1_n; the schematic view reaches it as x1.n
    for prefix in INSTANCES:
        if net.startswith(prefix):
            return prefix[:-1] + "." + net[len(prefix):]
    return net


def main():
    # usage: python3 layout/wire_loads.py [EXTRACTED] [OUTPUT]
    extracted = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "extracted" / "tripsense_core.spice"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "spice" / "tripsense_core_wires.spice"
    totals = Counter()
    for line in extracted.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("C"):
            continue
        for net in fields[1:3]:
            totals[net] += float(fields[3])
    if not totals:
        raise SystemExit(f"no wiring capacitance in {extracted}")
    lines = [
        "* estimated wire loads of tripsense_core, for its schematic view only",
        "* made by layout/wire_loads.py from the extracted drawn core; each net's whole wiring",
        "* capacitance, coupling included, is put to vss",
    ]
    for net in sorted(totals):
        if net in ("vdd", "vss"):
            continue
        name = re.sub(r"\W", "_", net)
        lines.append(f"cwire_{name} {schematic_name(net)} vss {1e15 * totals[net]:.1f}f")
    output.write_text("\n".join(lines) + "\n")
    print(f"{len(lines) - 3} wire loads written to {output}")


if __name__ == "__main__":
    main()

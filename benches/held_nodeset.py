#!/usr/bin/env python3
"""Write benches/held_nodeset.inc from held operating points at two supplies"""

import os
import re
import sys

RUNS = "build/review/held-opdump/spec/held_opdump"
LOW, HIGH = ("slow", 1.08), ("fast", 1.32)
OUTPUT = "benches/held_nodeset.inc"


def nets(path):
    """The nets of the held loop and their voltages, from a 'print all' listing."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"(xdut\.[\w.]+) = (\S+)$", line.strip())
            if not match or re.search(r"\.x\w+\.\d+$", match.group(1)):
                continue
            values[match.group(1)] = float(match.group(2))
    if not values:
        raise SystemExit(f"{path}: no net of xdut")
    return values


def main():
    low = nets(os.path.join(RUNS, LOW[0], "opall.txt"))
    high = nets(os.path.join(RUNS, HIGH[0], "opall.txt"))
    lines = [
        "* Nodeset for the held testbenches",
        "* Written by benches/held_nodeset.py from the schematic operating points at",
        "* slow and fast, each net a straight line in the supply between them.",
    ]
    for net in sorted(set(low) & set(high)):
        slope = (high[net] - low[net]) / (HIGH[1] - LOW[1])
        lines.append(f".nodeset v({net})={{{low[net]:.5f}+({slope:.5f})*(vdd-{LOW[1]})}}")
    with open(OUTPUT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"wrote {OUTPUT}: {len(lines) - 3} nets", file=sys.stderr)


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Highest and lowest node voltage of a transient, from its wrdata file"""

import os
import sys

import numpy


def main():
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), sys.argv[1] if len(sys.argv) > 1 else "nodes.dat")
    print(f"reading {path}", file=sys.stderr)
    with open(path) as handle:
        names = handle.readline().split()
        data = numpy.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names) or names[0].lower() != "time":
        print(f"{path}: not a wrdata table with a time column", file=sys.stderr)
        return 1
    columns = list(range(1, len(names)))
    if not columns:
        print(f"{path}: no node", file=sys.stderr)
        return 1
    highest = max(columns, key=lambda k: data[:, k].max())
    lowest = min(columns, key=lambda k: data[:, k].min())
    print(f"nodes_checked = {len(columns)}")
    print(f"node_max_v = {data[:, highest].max():.4f}")
    print(f"node_min_v = {data[:, lowest].min():.4f}")
    print(f"node_max_is_{names[highest].lower().replace('v(', '').rstrip(')').replace('.', '_')} = 1")
    print(f"node_min_is_{names[lowest].lower().replace('v(', '').rstrip(')').replace('.', '_')} = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())

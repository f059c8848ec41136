#!/usr/bin/env python3
"""Coupling of the phase lines and OUT to the two halves of the core"""

import argparse
import os
import re
import sys

# each line against the two nets that it must reach alike
PAIRS = [
    ("PI", "fold_p", "fold_n"),
    ("PIB", "fold_p", "fold_n"),
    ("pi_n", "fold_p", "fold_n"),
    ("pib_n", "fold_p", "fold_n"),
    ("OUT", "VGP", "VGN"),
]
UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class CouplingError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fapnum]?)F?", text)
    if not match:
        raise CouplingError(f"not a capacitance: '{text}'")
    try:
        return float(match.group(1)) * UNITS.get(match.group(2), 1.0)
    except ValueError:
        raise CouplingError(f"not a capacitance: '{text}'")


def capacitors(path, cell):
    """Capacitance between each pair of nets inside one subcircuit, in farad."""
    if not os.path.exists(path):
        raise CouplingError(f"{path}: no netlist")
    with open(path) as handle:
        text = handle.read()
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise CouplingError(f"{path}: no subcircuit {cell}")
    body = match.group(1).replace("\n+", " ")
    nets = set(body.splitlines()[0].split())
    found = {}
    for line in body.splitlines()[1:]:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}: capacitor line '{line.strip()}' is short")
        nets.update(words[1:3])
        key = frozenset(words[1:3])
        found[key] = found.get(key, 0.0) + value(words[3])
    return found, nets


def mismatch(first, second):
    larger = max(first, second)
    return 0.0 if larger == 0 else abs(first - second) / larger * 100


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the coupling of each phase line and OUT to both halves")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST", "build/extracted/ia_ota.spice"))
    parser.add_argument("--cell", default="ia_ota")
    args = parser.parse_args(argv)

    try:
        print(f"reading {args.netlist}", file=sys.stderr)
        found, nets = capacitors(args.netlist, args.cell)
        worst = 0.0
        for line, first, second in PAIRS:
            missing = [net for net in (line, first, second) if net not in nets]
            if missing:
                raise CouplingError(f"no net {', '.join(missing)} in {args.cell}")
            one = found.get(frozenset((line, first)), 0.0)
            other = found.get(frozenset((line, second)), 0.0)
            share = mismatch(one, other)
            worst = max(worst, share)
            label = line.lower()
            print(f"{label}_{first.lower()}_ff = {one * 1e15:.4f}")
            print(f"{label}_{second.lower()}_ff = {other * 1e15:.4f}")
            print(f"{label}_mismatch_pct = {share:.2f}")
        print(f"worst_mismatch_pct = {worst:.2f}")
    except CouplingError as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

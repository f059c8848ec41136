#!/usr/bin/env python3
"""vg difference from the two held runs of each sample."""

import argparse
import collections
import pathlib
import re
import sys

LIMIT_MV = 0.5

# VCI sits between about 0.27 and 0.36 V at the four corners. A side with VCI
# far outside that range found a false operating point of the bias loop.
VCI_RANGE_V = (0.15, 0.5)


def read_value(log, name):
    match = re.search(r"^%s = (\S+)" % name, log, re.M)
    return float(match.group(1)) if match else None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", help="the spec folder of a vg_match run")
    args = parser.parse_args()

    # collect both sides of every corner and sample
    runs = collections.defaultdict(dict)
    folders = sorted(pathlib.Path(args.runs).glob("vg_match/*/run.log"))
    print("reading %d runs under %s" % (len(folders), args.runs))
    for path in folders:
        name = path.parent.name
        side = re.search(r"side_([01])", name)
        if not side:
            continue
        key = re.sub(r"_?side_[01](\.0)?", "", name)
        log = path.read_text(errors="replace")
        vci = read_value(log, "vci_v")
        if vci is not None and not VCI_RANGE_V[0] <= vci <= VCI_RANGE_V[1]:
            print("%s: false operating point, VCI at %.3f V" % (name, vci))
            runs[key][side.group(1)] = (None, None)
            continue
        runs[key][side.group(1)] = (read_value(log, "drop_mv"), read_value(log, "ota_offset_uv"))

    # pair the sides and keep the worst of each corner
    failed = False
    worst = {}
    for key in sorted(runs):
        sides = runs[key]
        if set(sides) != {"0", "1"} or None in sides["0"] + sides["1"]:
            print("%s: a side gave no value" % key)
            failed = True
            continue
        difference = sides["1"][0] - sides["0"][0]
        total = difference + sides["1"][1] * 1e-3
        corner = key.split("_")[0]
        print("%s: vg_diff_mv = %.4f, ota_offset_mv = %.4f, total_mv = %.4f" % (key, difference, sides["1"][1] * 1e-3, total))
        if corner not in worst or abs(total) > abs(worst[corner][1]):
            worst[corner] = (difference, total, key)
    if not worst:
        print("no complete sample")
        return 1

    for corner, (difference, total, key) in sorted(worst.items()):
        print("%s worst: total_mv = %.4f (vg_diff_mv = %.4f) in %s" % (corner, total, difference, key))
        failed |= abs(total) >= LIMIT_MV
    print("FAIL" if failed else "PASS", "limit %.1f mV" % LIMIT_MV)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

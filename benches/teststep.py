#!/usr/bin/env python3
"""Intcia test-step bench: the step gain against the normal-mode gain at one corner.

signoff runs this once for each corner, with SIGNOFF_HEADER, SIGNOFF_NETLIST
and SIGNOFF_DIR set. Two whole-circuit transients run side by side, each from
EN rising: benches/gain.sp in normal mode, in the folder normal/, and
benches/teststep.sp in test-step mode from the start, in the run folder. Run
one after the other they would take 41 ms of simulated time; side by side the
longer takes 22.5 ms, so the bench takes two cores while it runs.
"""

import argparse
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import extract  # noqa: E402
from model.extract import ROOT  # noqa: E402

# Both gains over 40 chopping periods from 8.75 ms, after ACQUIRE
MEASURE = ["teststep", "--file", "wave.dat", "--normal", os.path.join("normal", "wave.dat"),
           "--start", "8.75e-3", "--periods", "40"]


def run(bench, header, netlist, folder, minutes):
    deck = extract.whole_circuit_deck(os.path.join(ROOT, "benches", bench), header, netlist, folder)
    extract.run_ngspice(deck, os.path.splitext(bench)[0], folder, minutes)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Intcia test-step bench at one corner")
    parser.add_argument("--minutes", type=float, default=40, help="time-out of each transient")
    args = parser.parse_args(argv)
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    if missing := [name for name in names if not os.environ.get(name)]:
        print(f"teststep bench: not set: {', '.join(missing)}", file=sys.stderr)
        return 1
    header, netlist, folder = (os.environ[name] for name in names)
    normal = os.path.join(folder, "normal")
    os.makedirs(normal, exist_ok=True)

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        futures = [pool.submit(run, "gain.sp", header, netlist, normal, args.minutes),
                   pool.submit(run, "teststep.sp", header, netlist, folder, args.minutes)]
        failed = [future.exception() for future in futures if future.exception() is not None]
    for error in failed:
        print(f"teststep bench: {error}", file=sys.stderr)
    if failed:
        return 1

    printed, code = extract.run_measure(MEASURE, folder)
    sys.stdout.write(printed)
    return code


if __name__ == "__main__":
    sys.exit(main())

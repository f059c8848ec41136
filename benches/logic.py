#!/usr/bin/env python3
"""Control logic bench and reset test"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

RTL = "rtl/ia_ctrl.sv"

# top module, its sources after the RTL, the figure it prints
RUNS = [
    ("ia_ctrl_bench", ["rtl/bench/ia_ctrl_reference.sv", "rtl/bench/ia_ctrl_bench.sv"], "failures"),
    ("ia_ctrl_reset", ["rtl/bench/ia_ctrl_reset.sv"], "unknowns"),
]

RESULT = re.compile(r"(\w+) result: (\d+) (\w+) in (\d+) checks")


class LogicError(Exception):
    pass


def figure(log, quantity):
    """The count that a bench printed on its one result line, which must have made checks."""
    found = [match for match in map(RESULT.fullmatch, (line.strip() for line in log.splitlines())) if match]
    if len(found) != 1:
        raise LogicError(f"expected one result line, found {len(found)}")
    match = found[0]
    if match[3] != quantity:
        raise LogicError(f"the result line counts {match[3]}, not {quantity}")
    if int(match[4]) == 0:
        raise LogicError("the result line reports no checks")
    return int(match[2])


def simulate(root, folder, top, sources, quantity):
    """Compile one bench with the RTL, run it and return its count."""
    paths = [root / name for name in [RTL, *sources]]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"missing source {path}")

    # compile
    image = folder / f"{top}.vvp"
    print(f"logic: compiling {top}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(image), *map(str, paths)],
                              capture_output=True, text=True)
    sys.stdout.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog stopped with exit code {compiled.returncode} on {top}")

    # simulate, echoing the progress lines
    print(f"logic: running {top}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=folder) as process:
        for line in process.stdout:
            lines.append(line)
            sys.stdout.write("  " + line)
            sys.stdout.flush()
    if process.returncode != 0:
        raise LogicError(f"vvp stopped with exit code {process.returncode} on {top}")
    return figure("".join(lines), quantity)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--root", type=Path, default=Path(__file__).resolve().parent.parent,
                        help="source tree (default: the one holding this script)")
    options = parser.parse_args(arguments)

    # work in the run folder that signoff gives, or a scratch one
    given = os.environ.get("SIGNOFF_DIR")
    with tempfile.TemporaryDirectory(prefix="logic-") as scratch:
        folder = Path(given) if given else Path(scratch)
        folder.mkdir(parents=True, exist_ok=True)
        results = {}
        failed = []
        for top, sources, quantity in RUNS:
            try:
                results[quantity] = simulate(options.root.resolve(), folder.resolve(), top, sources, quantity)
            except (LogicError, OSError) as error:
                failed.append(f"{top}: {error}")

    # print the figures, then the reasons for any that are missing
    for quantity, count in results.items():
        print(f"{quantity} = {count}")
    for reason in failed:
        print(f"logic: no figure from {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

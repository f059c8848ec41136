#!/usr/bin/env python3
"""Steady-state replay of the worst offset samples"""

import argparse
import concurrent.futures
import contextlib
import io
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

TRAN = re.compile(r"^(tran\s+\S+\s+)(\S+)(\s+.*)$", re.MULTILINE)


class SteadyError(Exception):
    pass


def figure(text, name):
    found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise SteadyError(f"{len(found)} lines of {name} where one is needed")
    try:
        return float(found[0])
    except ValueError:
        raise SteadyError(f"{name} is not a number: '{found[0]}'")


def samples(folder, corner):
    """Offset of every sample of one corner, from its measurement log."""
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    found = {}
    for name in os.listdir(folder):
        match = pattern.match(name)
        if not match:
            continue
        log = os.path.join(folder, name, "post.log")
        if not os.path.exists(log):
            raise SteadyError(f"{log}: no measurement log")
        with open(log) as handle:
            found[int(match.group(1))] = figure(handle.read(), "offset_uv")
    if not found:
        raise SteadyError(f"{folder}: no sample of {corner}")
    return found


def worst(found, count):
    """The count samples of largest offset, largest first."""
    if count < 1 or count > len(found):
        raise SteadyError(f"cannot pick {count} of {len(found)} samples")
    return sorted(found, key=lambda sample: (-found[sample], sample))[:count]


def lengthen(deck, stop):
    if len(TRAN.findall(deck)) != 1:
        raise SteadyError("the deck needs exactly one tran line")
    return TRAN.sub(lambda match: f"{match.group(1)}{stop:g}{match.group(3)}", deck)


def replay(source, target, stop, init):
    """Copy one run folder and simulate it again to a later stop time."""
    shutil.rmtree(target, ignore_errors=True)
    shutil.copytree(source, target, symlinks=True)
    deck = os.path.join(target, "run.sp")
    with open(deck) as handle:
        text = lengthen(handle.read(), stop)
    with open(deck, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=init)
    with open(os.path.join(target, "replay.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=environment,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not os.path.exists(os.path.join(target, "wave.dat")):
        raise SteadyError(f"{target}: ngspice stopped (status {status}), see replay.log")


def offset(folder, start, periods):
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        status = measure.main(["offset", "--file", os.path.join(folder, "wave.dat"),
                               "--start", f"{start:g}", "--periods", str(periods)])
    if status != 0:
        raise SteadyError(f"{folder}: the offset measurement failed from {start:g} s")
    return figure(printed.getvalue(), "offset_uv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="replay the worst offset samples into the steady state")
    parser.add_argument("--runs", required=True, help="the run folder of a signoff sim of the offset bench")
    parser.add_argument("--corners", nargs="+", default=["tt", "slow"])
    parser.add_argument("--worst", type=int, default=3)
    parser.add_argument("--stop", type=float, default=45e-3)
    parser.add_argument("--window", type=float, required=True, help="start of the sign-off window, s")
    parser.add_argument("--late", type=float, default=42e-3, help="start of the late window, s")
    parser.add_argument("--periods", type=int, default=4)
    parser.add_argument("--out", required=True)
    parser.add_argument("-j", "--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)

    try:
        folder = os.path.join(args.runs, "spec", "offset")
        init = os.path.abspath(os.path.join(args.runs, "spice"))
        if not os.path.exists(os.path.join(init, ".spiceinit")):
            raise SteadyError(f"{init}: no .spiceinit")
        if args.late + args.periods / measure.CHOP_HZ > args.stop:
            raise SteadyError("the late window ends after the stop time")
        picked = []
        for corner in args.corners:
            found = samples(folder, corner)
            for sample in worst(found, args.worst):
                print(f"{corner} sample {sample}: {found[sample]:.3f} uV in the sign-off run", file=sys.stderr)
                picked.append((corner, sample))

        # replay the picked samples side by side
        os.makedirs(args.out, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = {pool.submit(replay, os.path.join(folder, f"{corner}_sample_{sample}"),
                                os.path.join(args.out, f"{corner}_sample_{sample}"), args.stop, init): (corner, sample)
                    for corner, sample in picked}
            for done in concurrent.futures.as_completed(jobs):
                corner, sample = jobs[done]
                done.result()
                print(f"{corner} sample {sample}: replayed to {args.stop * 1e3:g} ms", file=sys.stderr)

        # read both windows
        worst_window = worst_late = worst_change = 0.0
        for corner, sample in picked:
            target = os.path.join(args.out, f"{corner}_sample_{sample}")
            early = offset(target, args.window, args.periods)
            late = offset(target, args.late, args.periods)
            print(f"{corner}_sample{sample}_window_uv = {early:.3f}")
            print(f"{corner}_sample{sample}_late_uv = {late:.3f}")
            worst_window = max(worst_window, early)
            worst_late = max(worst_late, late)
            worst_change = max(worst_change, abs(late - early))
        print(f"worst_window_uv = {worst_window:.3f}")
        print(f"worst_late_uv = {worst_late:.3f}")
        print(f"worst_change_uv = {worst_change:.3f}")
    except (SteadyError, OSError) as error:
        print(f"steady: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

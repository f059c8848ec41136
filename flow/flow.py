#!/usr/bin/env python3
# ia_ctrl through the stock OpenROAD flow

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
PLATFORM = "ihp-sg13g2"
DESIGN = "ia_ctrl"

# Setup at the slow corner, hold at the fast one, one corner per session
CHECKS = {
    "setup": ("max", "lib/sg13g2_stdcell_slow_1p08V_125C.lib"),
    "hold": ("min", "lib/sg13g2_stdcell_fast_1p32V_m40C.lib"),
}

SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)[ \t]*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^antenna violations (\S+)[ \t]*$", re.MULTILINE)
DRC_SOURCE = re.compile(r"^\tsrcs:.*$")
DRC_BOX = re.compile(r"^\tbbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+$")


class FlowError(Exception):
    pass


def parse_slack(text, kind):
    matches = SLACK_LINE.findall(text)
    if len(matches) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(matches)}")
    found, value = matches[0]
    if found != kind:
        raise FlowError(f"expected worst slack {kind}, found worst slack {found}")
    try:
        slack = float(value)
    except ValueError:
        raise FlowError(f"worst slack {kind} is not a number: {value!r}") from None
    if not math.isfinite(slack):
        raise FlowError(f"worst slack {kind} is {value}, so no path was timed")
    return slack


def parse_antennas(text):
    matches = ANTENNA_LINE.findall(text)
    if len(matches) != 1:
        raise FlowError(f"expected one 'antenna violations' line, found {len(matches)}")
    if not matches[0].isdigit():
        raise FlowError(f"antenna violations is not a count: {matches[0]!r}")
    return int(matches[0])


def count_drc(text):
    """Count the markers of a check_drc report, which is empty when clean."""
    count = 0
    expected = "type"
    for number, line in enumerate(text.splitlines(), start=1):
        if expected == "type" and line.startswith("violation type: ") and line[16:].strip():
            expected = "srcs"
        elif expected == "srcs" and DRC_SOURCE.match(line):
            expected = "bbox"
        elif expected == "bbox" and DRC_BOX.match(line):
            expected = "type"
            count += 1
        else:
            raise FlowError(f"DRC report line {number} is not a marker's {expected}: {line!r}")
    if expected != "type":
        raise FlowError("DRC report ends inside a marker")
    return count


def flow_environment(work, cores):
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    environment = dict(os.environ)
    environment["NUM_CORES"] = str(cores)
    environment["WORK_HOME"] = str(work)
    # Yosys's abc hangs with a long TMPDIR when TERM is unset or dumb.
    environment["TMPDIR"] = "/tmp"
    return environment


def run_flow(work, cores):
    environment = flow_environment(work, cores)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log_path = work / "flow.log"
    command = [
        "make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}", f"NUM_CORES={cores}",
    ]

    # Run each stage into one log
    with open(log_path, "w") as log:
        for stage in STAGES:
            start = time.monotonic()
            print(f"flow: {stage}, NUM_CORES {cores}", flush=True)
            result = subprocess.run(command + [stage], cwd=work, env=environment,
                                    stdout=log, stderr=subprocess.STDOUT)
            if result.returncode != 0:
                raise FlowError(f"stage {stage} failed with exit code {result.returncode}, see {log_path}")
            print(f"flow: {stage} done in {time.monotonic() - start:.0f} s", flush=True)


def run_report(work, check):
    kind, library = CHECKS[check]
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    results = work / "results" / PLATFORM / DESIGN / "base"
    odb = results / "6_final.odb"
    if not odb.is_file():
        raise FlowError(f"no routed design at {odb}")
    environment = dict(os.environ)
    environment.update(
        IA_ODB=str(odb),
        IA_SDC=str(FLOW_DIR / f"{DESIGN}.sdc"),
        IA_LIB=str(platform / library),
        IA_RCX=str(platform / "rcx_patterns.rules"),
        IA_CHECK=check,
    )
    drc_path = work / "final_drc.rpt"
    if check == "setup":
        drc_path.unlink(missing_ok=True)
        environment["IA_DRC_REPORT"] = str(drc_path)

    # Time the routed design at one corner
    print(f"flow: {check} check on 6_final.odb with {library}", flush=True)
    log_path = work / f"report_{check}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(
            ["openroad", "-exit", "-no_init", "-no_splash", str(FLOW_DIR / "report.tcl")],
            cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text()
    if result.returncode != 0:
        raise FlowError(f"openroad failed with exit code {result.returncode}, see {log_path}")
    figures = {"slack": parse_slack(text, kind)}

    # Count routing and antenna violations
    if check == "setup":
        if not drc_path.is_file():
            raise FlowError(f"check_drc wrote no report at {drc_path}")
        figures["drc"] = count_drc(drc_path.read_text())
        figures["antennas"] = parse_antennas(text)
    return figures


def default_cores():
    value = os.environ.get("NUM_CORES", "").strip()
    if value:
        if not value.isdigit() or int(value) < 1:
            raise FlowError(f"NUM_CORES must be a positive count, not {value!r}")
        return int(value)
    return len(os.sched_getaffinity(0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run ia_ctrl through the stock OpenROAD flow.")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"),
                        help="flow folder (default build/flow)")
    parser.add_argument("--report-only", action="store_true",
                        help="time and check the last routed design without running the flow")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work).resolve()

    try:
        start = time.monotonic()
        if not arguments.report_only:
            run_flow(work, default_cores())
            print(f"flow: routed in {time.monotonic() - start:.0f} s", flush=True)
        setup = run_report(work, "setup")
        hold = run_report(work, "hold")
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"flow: {setup['drc']} DRC markers, {setup['antennas']} antenna violations")
    print(f"setup_slack_ns = {setup['slack']:.4f}")
    print(f"hold_slack_ns = {hold['slack']:.4f}")
    print(f"violations = {setup['drc'] + setup['antennas']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

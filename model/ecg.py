#!/usr/bin/env python3
"""Intcia ECG records on the model."""

import argparse
import json
import math
import os
import re
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import intcia  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
DURATION_S = 10.0
HEART_RATE = 72
SEED = 11
ECG_RATE_HZ = 1000
R_WAVE_V = 1e-3
MAINS_HZ = 50.0
MAINS_PEAK_V = 0.1
IDEAL_GAIN = 100.0
SWING_BUDGET_V = 0.4
PARAMETER_FILE = "parameters.json"

# Sixteen points a chopping period put a sample on every peak of the ripple triangle.
POINTS_PER_PERIOD = 16

WORST = re.compile(r"^(\w+) worst: total_mv = (\S+) \(vg_diff_mv = (\S+)\) in (\S+)\s*$")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class RecordError(Exception):
    pass


# Inputs

def read_parameters(folder, corner):
    """Parameters that the model_parameters bench wrote for one corner."""
    path = os.path.join(folder, "model_parameters", corner, PARAMETER_FILE)
    try:
        with open(path) as handle:
            values = json.load(handle)
    except FileNotFoundError:
        raise RecordError(f"{path}: not written")
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: not JSON ({error})")
    try:
        return intcia.Parameters.from_dict(values)
    except ValueError as error:
        raise RecordError(f"{path}: {error}")


def read_offsets(text, corners):
    """Worst total offset of each corner, in volts, from the lines of review/vg_difference.py."""
    worst = {}
    for line in text.splitlines():
        if "gave no value" in line or line.strip() == "no complete sample":
            raise RecordError(f"the mismatch run is incomplete: '{line.strip()}'")
        if " worst:" not in line:
            continue
        match = WORST.match(line)
        if not match or not (NUMBER.fullmatch(match.group(2)) and NUMBER.fullmatch(match.group(3))):
            raise RecordError(f"unparsed offset line: '{line.strip()}'")
        corner = match.group(1)
        if corner in worst:
            raise RecordError(f"two worst lines for {corner}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise RecordError(f"offset of {corner} is not finite")
        worst[corner] = (value * 1e-3, match.group(4))
    missing = [corner for corner in corners if corner not in worst]
    if missing:
        raise RecordError(f"no worst offset for {', '.join(missing)}")
    return {corner: worst[corner] for corner in corners}


def electrode_signal():
    """Ten seconds of synthetic ECG with 1 mV R waves, on the ECG generator's own grid."""
    import neurokit2

    ecg = neurokit2.ecg_simulate(duration=DURATION_S, sampling_rate=ECG_RATE_HZ, heart_rate=HEART_RATE,
                                 method="ecgsyn", random_state=SEED)
    ecg = numpy.asarray(ecg, dtype=float)
    ecg = ecg - numpy.median(ecg)
    return ecg * R_WAVE_V / ecg.max()


def mains_difference(time, params):
    """Differential input that the common-mode tone leaves through the electrode imbalance."""
    # one lead's whole electrode model against the other lead's none, into the Cin bottom plate
    omega = 2 * math.pi * MAINS_HZ
    electrode = complex(intcia.electrode_impedance(MAINS_HZ, params))
    plate = 1 / (1j * omega * params.cin_bottom)
    conversion = electrode / (electrode + plate)
    return MAINS_PEAK_V * numpy.abs(conversion) * numpy.sin(omega * time + numpy.angle(conversion))


# Measurements

def rms(values):
    return float(numpy.sqrt(numpy.mean(numpy.square(values))))


def measure(source, clean, output, gain, swing=SWING_BUDGET_V, ideal=IDEAL_GAIN):
    """Figures of one record, from its input, its ripple-free output and its output with ripple."""
    source, clean, output = (numpy.asarray(values, dtype=float) for values in (source, clean, output))
    if not (len(source) == len(clean) == len(output)) or len(source) == 0:
        raise RecordError("the input and output records differ in length")
    reference = ideal * source
    if rms(reference) == 0:
        raise RecordError("the input record is empty")
    peak = float(numpy.max(numpy.abs(output)))
    signal_peak = float(numpy.max(numpy.abs(clean)))
    ripple = float(numpy.max(numpy.abs(output - clean)))
    return {
        "output_peak_mv": peak * 1e3,
        "ripple_peak_mv": ripple * 1e3,
        "margin_mv": (swing - peak) * 1e3,
        "error_pct": 100 * rms(clean - reference) / rms(reference),
        "electrode_offset_mv": (swing - signal_peak - ripple) / gain * 1e3,
    }


def least_margin(records):
    """Corner whose record leaves the least margin to the swing."""
    if not records:
        raise RecordError("no record to choose from")
    return min(records, key=lambda corner: records[corner]["margin_mv"])


# Records

def model_grid(params):
    rate = POINTS_PER_PERIOD * params.chop_hz
    return numpy.arange(int(round(DURATION_S * rate))) / rate


def record(ecg, params, vos):
    """Input, ripple-free output, and outputs with the open-loop and the loop's ripple, of one corner."""
    time = model_grid(params)
    source = numpy.interp(time, numpy.arange(len(ecg)) / ECG_RATE_HZ, ecg)
    mains = mains_difference(time, params)
    clean = intcia.response(time, source + mains, params, 0.0)
    ripple = (1 - 4 * numpy.abs((time * params.chop_hz) % 1.0 - 0.5))
    open_loop = clean + intcia.ripple_peak(params, abs(vos), loop=False) * ripple
    output = clean + intcia.ripple_peak(params, abs(vos)) * ripple
    return time, source, clean, open_loop, output


def loop_figures(source, clean, open_loop, output, gain):
    """Figures of a record without the ripple-reduction loop, and the ripple and margin with it."""
    figures = measure(source, clean, open_loop, gain)
    loop = measure(source, clean, output, gain)
    figures.update(loop_output_peak_mv=loop["output_peak_mv"], loop_ripple_peak_mv=loop["ripple_peak_mv"],
                   loop_margin_mv=loop["margin_mv"], loop_electrode_offset_mv=loop["electrode_offset_mv"])
    return figures


def least_loop_margin(records):
    """Corner whose record leaves the least margin with the loop running."""
    if not records:
        raise RecordError("no record to choose from")
    return min(records, key=lambda corner: records[corner]["loop_margin_mv"])


def dc_gain(params):
    # the chopped input passes DC, so the lowest tabled frequency stands for it
    return float(abs(intcia.gain(params.ota_frequency[0], params)))


# Plot

def plot(path, corner, run, vos, sample, time, source, clean, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    figure, (whole, zoom) = pyplot.subplots(2, 1, figsize=(8, 6))
    whole.plot(time, output * 1e3, color="tab:blue", linewidth=0.4, label="OUT - VREF, ripple-reduction loop running")
    whole.plot(time, IDEAL_GAIN * source * 1e3, color="tab:orange", linewidth=0.6, label="100 x input")
    for level in (SWING_BUDGET_V, -SWING_BUDGET_V):
        whole.axhline(level * 1e3, color="tab:red", linestyle="--", linewidth=0.8)
    # leave room above the trace for the legend
    top = 1e3 * max(SWING_BUDGET_V, float(numpy.max(numpy.abs(output))))
    whole.set_ylim(-1.15 * top, 1.6 * top)
    whole.set_xlabel("time (s)")
    whole.set_ylabel("mV")
    whole.set_xlim(0, time[-1])
    whole.legend(loc="upper right", fontsize=7, framealpha=0.9)
    whole.set_title(f"Model, {corner} corner, run {run}: ten-second ECG record, ripple-reduction loop running\n"
                    f"parameters from block runs (extracted OTA core, other blocks schematic)\n"
                    f"ripple from {vos * 1e3:.3f} mV OTA offset ({sample}, schematic mismatch run); "
                    f"dashed lines: swing budget", fontsize=9)

    # centre the zoom on the R wave nearest the middle
    middle = len(time) // 2
    half = int(0.1 * len(time) / DURATION_S)
    beat = middle - half + int(numpy.argmax(source[middle - half:middle + half]))
    span = (time > time[beat] - 0.4) & (time < time[beat] + 0.4)
    zoom.plot(time[span], output[span] * 1e3, color="tab:blue", linewidth=0.4, alpha=0.5,
              label="OUT - VREF, loop running")
    zoom.plot(time[span], clean[span] * 1e3, color="tab:green", linewidth=1.0, label="OUT - VREF, ripple-free")
    zoom.plot(time[span], IDEAL_GAIN * source[span] * 1e3, color="tab:orange", linewidth=1.0, linestyle="--",
              label="100 x input")
    zoom.set_ylim(-1.15 * top, 1.6 * top)
    zoom.set_xlabel("time (s)")
    zoom.set_ylabel("mV")
    zoom.legend(loc="upper right", fontsize=7, framealpha=0.9)

    figure.tight_layout()
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    figure.savefig(path, dpi=80)
    pyplot.close(figure)


# Main

def main(argv=None):
    parser = argparse.ArgumentParser(description="Ten-second ECG records on the Intcia model at each corner")
    parser.add_argument("--parameters", required=True, help="spec folder of a model_parameters run")
    parser.add_argument("--offsets", required=True, help="output of review/vg_difference.py on a vg_match run")
    parser.add_argument("--plot", help="PNG of the record with the least margin")
    parser.add_argument("--run", default="build/ecg", help="run folder named in the plot")
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]

    # load every input before the first record
    try:
        with open(args.offsets) as handle:
            offsets = read_offsets(handle.read(), corners)
        params = {corner: read_parameters(args.parameters, corner) for corner in corners}
    except (RecordError, OSError, UnicodeDecodeError) as error:
        print(f"ecg records: {error}", file=sys.stderr)
        return 1

    print("generating the ECG", file=sys.stderr, flush=True)
    ecg = electrode_signal()
    print(f"note: swing taken as the budget, VREF +/- {SWING_BUDGET_V:g} V at 1.08 V, at every corner; "
          "it is not from a transistor run")
    print(f"note: the {MAINS_HZ:g} Hz common-mode tone of {MAINS_PEAK_V:g} V peak reaches the model only through "
          "one lead's electrode model against the Cin bottom plate; transistor rejection figures come from "
          "separate runs")

    records = {}
    traces = {}
    for corner in corners:
        print(f"running the {corner} record", file=sys.stderr, flush=True)
        vos, sample = offsets[corner]
        try:
            time, source, clean, open_loop, output = record(ecg, params[corner], vos)
            figures = loop_figures(source, clean, open_loop, output, dc_gain(params[corner]))
        except (RecordError, ValueError) as error:
            print(f"ecg records: {corner}: {error}", file=sys.stderr)
            return 1
        mains = abs(complex(intcia.gain(MAINS_HZ, params[corner]))) * float(numpy.max(
            numpy.abs(mains_difference(time, params[corner]))))
        figures = dict(offset_mv=vos * 1e3, **figures, mains_out_uv=mains * 1e6)
        for name, value in figures.items():
            if not math.isfinite(value):
                print(f"ecg records: {corner}_{name} is not finite", file=sys.stderr)
                return 1
            print(f"{corner}_{name} = {value:.4g}")
        print(f"note: {corner} offset from {sample}")
        records[corner] = figures
        traces[corner] = (time, source, clean, output)

    print(f"least margin without the loop at {least_margin(records)}")
    worst = least_loop_margin(records)
    print(f"least margin with the loop at {worst}")
    if args.plot:
        vos, sample = offsets[worst]
        plot(args.plot, worst, args.run, abs(vos), sample, *traces[worst])
        print(f"plotted {worst} to {args.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Datasheet plots of Intcia from the data files of a sign-off run."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import bench, intcia  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast", "cold")
CHOP_HZ = 4000.0
FIRST_EDGE_S = 20e-6
AVERAGE_S = 1e-6


def find(root, bench, corner, name):
    # Skip the planted faults' copies, which rerun some benches under faults/.
    matches = sorted(path for path in glob.glob(os.path.join(root, "**", bench, corner, name), recursive=True)
                     if f"{os.sep}faults{os.sep}" not in os.path.relpath(path, root).join([os.sep, os.sep]))
    if not matches:
        sys.exit(f"plots: no {bench}/{corner}/{name} under {root}")
    return matches[0]


def read(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = numpy.loadtxt(path, skiprows=1)
    return {name.lower(): data[:, index] for index, name in enumerate(header)}


def read_ripple(path):
    """Time, OUT - VREF of a ripple run's wave.dat, refusing a missing or garbled file."""
    if not os.path.exists(path):
        sys.exit(f"plots: {path} not written")
    with open(path) as handle:
        header = [word.lower() for word in handle.readline().split()]
        rows = [line.split() for line in handle if line.strip()]
    if not {"time", "v(out)", "v(vref)"} <= set(header):
        sys.exit(f"plots: {path}: no time, v(out) and v(vref) in the header {header}")
    if not rows or any(len(row) != len(header) for row in rows):
        sys.exit(f"plots: {path}: rows do not match the header")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        sys.exit(f"plots: {path}: a value is not a number")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, header.index("time")]) <= 0):
        sys.exit(f"plots: {path}: a value is not finite or the time does not rise")
    time = data[:, header.index("time")]
    return time, data[:, header.index("v(out)")] - data[:, header.index("v(vref)")]


def last_periods(time, value, count=2):
    """The last whole chopping periods of a record, counted from the first CLK edge."""
    period = 1 / CHOP_HZ
    whole = int(numpy.floor((time[-1] - FIRST_EDGE_S) / period + 1e-9))
    if whole < count + 1:
        sys.exit(f"plots: the record holds {whole} whole chopping periods, fewer than {count + 1}")
    end = FIRST_EDGE_S + whole * period
    span = (time >= end - count * period) & (time <= end)
    return time[span], value[span]


def sliding_average(time, value, width=AVERAGE_S):
    # trapezoid integral, differenced over the width
    integral = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (value[1:] + value[:-1]) / 2)))
    earlier = numpy.interp(time - width, time, integral)
    return (integral - earlier) / width


def figure_of(path, name):
    """A 'name = number' line of a run's log."""
    with open(path) as handle:
        for line in handle:
            words = line.split(" = ")
            if len(words) == 2 and words[0].strip() == name:
                return float(words[1])
    sys.exit(f"plots: no {name} in {path}")


def parameters(root, corner):
    return bench.load_parameters(find(root, "model", corner, bench.PARAMETER_FILE))


def save(figure, folder, name, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=6, color="grey")
    figure.tight_layout()
    path = os.path.join(folder, name)
    figure.savefig(path, dpi=80)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_output(args, bench, label, name, note):
    data = read(find(args.runs, bench, "tt", "wave.dat"))
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot(data["time"] * 1e3, (data["v(out)"] - data["v(vref)"]) * 1e3, linewidth=0.5)
    axis.set_xlabel(label)
    axis.set_ylabel("OUT - VREF (mV)")
    axis.grid(True, alpha=0.3)
    save(figure, args.out, name, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/intcia", help="folder of the sign-off run")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--ripple", help="wave.dat of a ripple run at cold, in place of the sign-off run's")
    parser.add_argument("--ripple-run", default="the sign-off run", help="run named on the ripple plot")
    parser.add_argument("--only-ripple", action="store_true", help="draw the ripple plot alone")
    parser.add_argument("--steady", help="wave.dat of an offset replay to 45 ms, drawn alone as offset_steady.png")
    parser.add_argument("--steady-run", default="a steady-state replay", help="run named on the steady-state plot")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    note = "generated by doc/plots.py from a sign-off run, extracted OTA core, tt"
    if args.steady:
        plot_steady(args.steady, args.out, args.steady_run)
        return 0
    if args.only_ripple:
        plot_ripple(args.ripple or find(args.runs, "ripple", "cold", "wave.dat"), args.out, args.ripple_run)
        return 0

    # closed-loop gain with the choppers held, at slow where its row is set
    data = read(find(args.runs, "bandwidth", "slow", "closed.dat"))
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.semilogx(data["frequency"], data["closed"])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(0, 45)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, args.out, "closed_loop_gain.png", note.replace("tt", "slow"))

    # loop gain and phase with the choppers held
    data = read(find(args.runs, "loop", "tt", "loop.dat"))
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4), sharex=True)
    top.semilogx(data["frequency"], data["mag"])
    top.set_ylabel("loop gain (dB)")
    top.grid(True, which="both", alpha=0.3)
    bottom.semilogx(data["frequency"], data["ph"])
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both", alpha=0.3)
    save(figure, args.out, "loop_gain.png", note)

    # closed-loop gain in the band, model lines and transistor points
    frequency = numpy.logspace(0, 3, 200)
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner in CORNERS:
        line, = axis.semilogx(frequency, intcia.gain_db(frequency, parameters(args.runs, corner)),
                              linewidth=0.8, label=f"model, {corner}")
        axis.plot([100], [figure_of(find(args.runs, "gain", corner, "post.log"), "gain_db")], "o",
                  color=line.get_color(), markersize=4)
    band = find(args.runs, "band", "tt", "post.log")
    axis.plot([10, 150], [figure_of(band, "gain_10hz_db"), figure_of(band, "gain_150hz_db")], "s",
              color="black", markersize=4, label="transistors, tt")
    axis.axhspan(39.6, 40.4, color="green", alpha=0.07)
    axis.set_ylim(39.5, 40.5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.legend(fontsize=6, loc="lower center", ncol=3)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, args.out, "gain_band.png",
         "generated by doc/plots.py: model lines, chopping transients as points (circles at 100 Hz)")

    # input noise density, model with and without the electrodes
    # The model folds the held densities around the chopping harmonics, so it
    # holds for baseband frequencies only.
    frequency = numpy.logspace(numpy.log10(0.5), 3, 200)
    figure, axis = plt.subplots(figsize=(5, 3))
    for corner in ("tt", "slow"):
        params = parameters(args.runs, corner)
        line, = axis.loglog(frequency, intcia.input_noise_density(frequency, params) * 1e9,
                            linewidth=0.8, label=f"model with electrodes, {corner}")
        axis.loglog(frequency, intcia.input_noise_density(frequency, params, electrode=False) * 1e9,
                    linewidth=0.8, linestyle="--", color=line.get_color(), label=f"model, amplifier alone, {corner}")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.legend(fontsize=6)
    axis.grid(True, which="both", alpha=0.3)
    save(figure, args.out, "noise_density.png",
         "generated by doc/plots.py: model, from held .noise runs folded by the chopper, an estimate")

    # start-up from EN with a 2.5 mV, 100 Hz input
    plot_output(args, "startup", "time from t = 0, EN at 0.05 ms (ms)", "startup.png", note)

    # the test step, in test-step mode from the start
    plot_output(args, "teststep", "time from t = 0, TM = 11, EN at 0.05 ms (ms)", "test_step.png", note)

    plot_ripple(args.ripple or find(args.runs, "ripple", "cold", "wave.dat"), args.out, args.ripple_run)
    return 0


def plot_ripple(path, folder, run):
    """OUT - VREF over the last two chopping periods of the cold ripple run, raw and averaged."""
    whole_time, whole_output = read_ripple(path)
    time, output = last_periods(whole_time, whole_output)
    _, averaged = last_periods(whole_time, sliding_average(whole_time, whole_output))
    start = time[0]
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot((time - start) * 1e6, output * 1e3, linewidth=0.5, color="lightgrey", label="raw")
    axis.plot((time - start) * 1e6, averaged * 1e3, linewidth=0.9, label="1 us average")
    axis.set_xlabel(f"time from {start * 1e3:.3f} ms (us)")
    axis.set_ylabel("OUT - VREF (mV)")
    axis.legend(fontsize=6)
    axis.grid(True, alpha=0.3)
    save(figure, folder, "ripple_cold.png",
         f"generated by doc/plots.py from {run}, ripple bench, cold, 0.82 mV offset, loop running")


def plot_steady(path, folder, run):
    """Input-referred offset, the mean of OUT - VREF over each chopping period divided by 100, from EN."""
    data = read(path)
    time, output = data["time"], data["v(out)"] - data["v(vref)"]
    period = 1 / CHOP_HZ
    count = int((time[-1] - FIRST_EDGE_S) / period)
    starts = FIRST_EDGE_S + period * numpy.arange(count)
    offset_uv = measure.period_means(time, output, period, FIRST_EDGE_S, count) * 1e6 / 100
    figure, axis = plt.subplots(figsize=(5, 3))
    axis.plot((starts + period / 2) * 1e3, offset_uv, linewidth=0.8)
    axis.axvspan(8.75, 9.75, color="green", alpha=0.15, label="sign-off window")
    axis.axvspan(42, 43, color="orange", alpha=0.2, label="late window")
    axis.axhline(25, color="red", linewidth=0.6, label="limit")
    axis.axhline(-25, color="red", linewidth=0.6)
    axis.set_ylim(-40, 40)
    axis.set_xlabel("time from t = 0, EN at 0.05 ms (ms)")
    axis.set_ylabel("(OUT - VREF) / 100, period mean (uV)")
    axis.legend(fontsize=6)
    axis.grid(True, alpha=0.3)
    save(figure, folder, "offset_steady.png",
         f"generated by doc/plots.py from {run}, offset bench, input-short, schematic blocks, extracted OTA")


if __name__ == "__main__":
    sys.exit(main())

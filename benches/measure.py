#!/usr/bin/env python3
"""Waveform measurements for the Intcia testbenches."""

import argparse
import math
import os
import sys

import numpy

CHOP_HZ = 4000.0
GAIN_NOMINAL = 100.0
# Ctest over Cin: a T network of 1, 4 and 1 units gives Cu/6 against 100 units
STEP_RATIO = 1.0 / 600.0
STARTUP_GAIN_TOLERANCE = 0.10


class MeasureError(Exception):
    pass


# Waveform files

def load(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise MeasureError(f"{path}: no waveform file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(header):
                raise MeasureError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number in '{line.strip()}'")
    if len(header) < 2 or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is not time")
    if len(rows) < 3:
        raise MeasureError(f"{path}: only {len(rows)} rows")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {word.lower(): data[:, index] for index, word in enumerate(header)}
    waves = {"time": time}
    for name in names:
        if name.lower() not in columns:
            raise MeasureError(f"{path}: no column {name}")
        waves[name] = columns[name.lower()]
    return waves


def window(time, value, start, stop):
    """The samples between start and stop, with both ends interpolated in."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    ends = numpy.interp([start, stop], time, value)
    return (numpy.concatenate(([start], time[inside], [stop])),
            numpy.concatenate(([ends[0]], value[inside], [ends[1]])))


# Whole-period measures

def mean(time, value, start, stop):
    t, v = window(time, value, start, stop)
    return numpy.trapezoid(v, t) / (stop - start)


def period_means(time, value, period, start, count):
    return numpy.array([mean(time, value, start + k * period, start + (k + 1) * period) for k in range(count)])


def tones(time, value, frequencies, start, count, drift=True):
    """Complex peak amplitudes of known tones, fitted to per-period means.

    The means over whole chopping periods remove the ripple. The window must
    hold whole periods of every tone, so that each tone is orthogonal to the
    offset and to the other tones, and the linear drift term then moves a tone
    only by what the output really drifts. Averaging scales every tone by the
    same factor in the source and in the output, so their ratio is exact."""
    if count < 2 * len(frequencies) + 3 or int(count) != count:
        raise MeasureError(f"{count} chopping periods are too few to fit {len(frequencies)} tones")
    period = 1 / CHOP_HZ
    for frequency in frequencies:
        cycles = frequency * period * count
        if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 1:
            raise MeasureError(f"{count} chopping periods hold {cycles:g} periods of {frequency:g} Hz, not a whole number")
    means = period_means(time, value, period, start, int(count))
    centres = start + period * (numpy.arange(int(count)) + 0.5)
    columns = [numpy.ones(int(count))]
    if drift:
        columns.append((centres - centres.mean()) / (centres[-1] - centres[0]))
    for frequency in frequencies:
        columns += [numpy.cos(2 * math.pi * frequency * centres), numpy.sin(2 * math.pi * frequency * centres)]
    basis = numpy.column_stack(columns)
    if numpy.linalg.cond(basis) > 1e4:
        raise MeasureError("the window is too short to tell the tones from the offset and drift")
    fit, *_ = numpy.linalg.lstsq(basis, means, rcond=None)
    first = len(columns) - 2 * len(frequencies)
    return [complex(fit[first + 2 * k], -fit[first + 2 * k + 1]) for k in range(len(frequencies))]


def closed_loop_gains(time, output, source, frequencies, start, count, drift=True):
    """Gain in dB and phase from source to output per tone, refused unless in phase."""
    results = []
    for frequency, response, stimulus in zip(frequencies, tones(time, output, frequencies, start, count, drift),
                                             tones(time, source, frequencies, start, count, drift)):
        if abs(stimulus) == 0:
            raise MeasureError(f"no stimulus at {frequency:g} Hz")
        ratio = response / stimulus
        phase = math.degrees(math.atan2(ratio.imag, ratio.real))
        if abs(phase) > 45:
            raise MeasureError(f"output is {phase:.1f} deg from the input at {frequency:g} Hz (swapped chopper or inverted loop)")
        results.append((20 * math.log10(abs(ratio)), phase))
    return results


def settle_time(times, values, final, tolerance):
    """First time after which every value stays within tolerance of final."""
    if len(times) != len(values) or len(times) == 0:
        raise MeasureError("settle_time needs equal, non-empty series")
    outside = numpy.nonzero(numpy.abs(numpy.asarray(values) - final) > tolerance)[0]
    if len(outside) == 0:
        return times[0]
    last = outside[-1]
    if last == len(times) - 1:
        raise MeasureError("the record ends before the value settles")
    return times[last + 1]


def worst(values):
    """Largest magnitude, with its index."""
    if len(values) == 0:
        raise MeasureError("nothing to pick a worst from")
    index = int(numpy.argmax(numpy.abs(values)))
    return values[index], index


# Bench figures

def bench_gain(waves, args):
    source = waves["v(inp_src)"] - waves["v(inn_src)"]
    output = waves["v(out)"] - waves["v(vref)"]
    count = round(args.periods)
    results = closed_loop_gains(waves["time"], output, source, args.freq, args.start, count)
    steady = closed_loop_gains(waves["time"], output, source, args.freq, args.start, count, drift=False)
    for frequency, (gain, phase), (gain_steady, _) in zip(args.freq, results, steady):
        label = f"gain_{frequency:g}hz" if len(args.freq) > 1 else "gain"
        print(f"{label}_db = {gain:.4f}")
        print(f"{label}_nodrift_db = {gain_steady:.4f}")
        print(f"{label}_phase_deg = {phase:.3f}")


def bench_offset(waves, args):
    output = waves["v(out)"] - waves["v(vref)"]
    count = round(args.periods)
    means = period_means(waves["time"], output, 1 / CHOP_HZ, args.start, count)
    offset = numpy.mean(means) / GAIN_NOMINAL
    print(f"output_mean_mv = {numpy.mean(means) * 1e3:.4f}")
    print(f"offset_uv = {abs(offset) * 1e6:.3f}")


def bench_supply(waves, args):
    count = round(args.periods)
    current = period_means(waves["time"], waves["i(vdd)"], 1 / CHOP_HZ, args.start, count)
    print(f"idd_ua = {abs(numpy.mean(current)) * 1e6:.4f}")


def bench_startup(waves, args):
    time = waves["time"]
    output = waves["v(out)"] - waves["v(vref)"]
    source = waves["v(inp_src)"] - waves["v(inn_src)"]
    period = 1 / CHOP_HZ
    count = int(math.floor((time[-1] - args.start) / period + 1e-9))
    means = period_means(time, output, period, args.start, count)
    inputs = period_means(time, source, period, args.start, count)

    # fit the last periods as offset plus gain times input
    tail = round(args.tail)
    if count < tail + 4:
        raise MeasureError(f"{count} periods leave too few ahead of the {tail}-period steady-state fit")
    basis = numpy.column_stack([numpy.ones(tail), inputs[-tail:]])
    (level, gain), *_ = numpy.linalg.lstsq(basis, means[-tail:], rcond=None)

    # refuse a dead, railed or inverted amplifier
    # A stuck output settles at once with no gain, which would otherwise pass.
    if abs(gain / GAIN_NOMINAL - 1) > STARTUP_GAIN_TOLERANCE:
        raise MeasureError(f"steady gain {gain:.3f} is not within {STARTUP_GAIN_TOLERANCE:.0%} of {GAIN_NOMINAL:g}"
                           " (dead, railed or inverted output)")
    residual = means - gain * inputs
    starts = args.start + period * numpy.arange(count)
    settled = settle_time(starts + period, residual, level, 0.010)
    print(f"settle_ms = {(settled - args.enable) * 1e3:.3f}")
    print(f"steady_gain = {gain:.3f}")
    print(f"steady_level_mv = {level * 1e3:.3f}")

    # ripple of each chopping period once the input is taken out
    ripples = []
    for k in range(count):
        t, v = window(time, output - gain * source, starts[k], starts[k] + period)
        ripples.append(v.max() - v.min())
    ripples = numpy.array(ripples)
    peak, index = worst(ripples)
    print(f"ripple_first_mv = {ripples[0] * 1e3:.2f}")
    print(f"ripple_last_mv = {ripples[-1] * 1e3:.2f}")
    print(f"ripple_max_mv = {peak * 1e3:.2f}")
    print(f"ripple_max_at_ms = {(starts[index] - args.enable) * 1e3:.2f}")
    for k in range(count):
        print(f"ripple_period{k:02d}_mv = {ripples[k] * 1e3:.2f}")


def bench_teststep(waves, args):
    """Step gain of the test-step record against the 100 Hz gain of the normal-mode record."""
    period = 1 / CHOP_HZ
    count = round(args.periods)
    if count < 2 or count % 2:
        raise MeasureError(f"{count} chopping periods do not split into two equal plateaus")
    if not args.normal:
        raise MeasureError("no normal-mode record (--normal)")
    normal_waves = load(os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.normal), BENCHES["gain"][1])
    [(gain_db, _)] = closed_loop_gains(normal_waves["time"], normal_waves["v(out)"] - normal_waves["v(vref)"],
                                       normal_waves["v(inp_src)"] - normal_waves["v(inn_src)"],
                                       [100.0], args.start, count)
    normal = 10 ** (gain_db / 20)
    time = waves["time"]
    output = waves["v(out)"] - waves["v(vref)"]

    # find the first falling edge of STEP after it rose
    step = waves["v(xdut.step)"]
    high = step >= args.vdd / 2
    rising = numpy.nonzero(~high[:-1] & high[1:])[0]
    if len(rising) == 0:
        raise MeasureError("STEP never rises")
    falling = numpy.nonzero(high[:-1] & ~high[1:])[0]
    falling = falling[falling > rising[0]]
    if len(falling) == 0:
        raise MeasureError("STEP never falls after it rose")
    edge = time[falling[0] + 1]
    print(f"step_fall_ms = {edge * 1e3:.3f}")

    # compare the plateaus before and after the edge
    # Both plateaus together span as many chopping periods as the normal-mode
    # fit, so that both gains see the same drift of the output.
    plateau = count // 2 * period
    if edge - plateau < time[rising[0] + 1]:
        raise MeasureError("the high plateau starts before STEP rises")
    level_high = mean(time, output, edge - plateau, edge)
    level_low = mean(time, output, edge + period, edge + period + plateau)
    expected = 2 * args.vdd * STEP_RATIO
    step_gain = (level_high - level_low) / expected
    if step_gain <= 0:
        raise MeasureError("the test step came out inverted")
    print(f"gain_normal = {normal:.4f}")
    print(f"gain_step = {step_gain:.4f}")
    print(f"error_pct = {abs(step_gain / normal - 1) * 100:.4f}")


def triangle_amplitude(time, value, start, period):
    """Signed peak of the triangle in one chopping period.

    The period is projected on a unit triangle that rises over the first half,
    so that edge spikes and the period's mean drop out."""
    t, v = window(time, value, start, start + period)
    phase = (t - start) / period
    shape = 1 - 4 * numpy.abs(phase - 0.5)
    centred = v - numpy.trapezoid(v, t) / period
    return numpy.trapezoid(centred * shape, t) / numpy.trapezoid(shape * shape, t)


def bench_ripple(waves, args):
    time = waves["time"]
    output = waves["v(out)"] - waves["v(vref)"]
    period = 1 / CHOP_HZ

    # split the record into chopping periods from the first after EN
    first = args.edge + period * math.ceil((args.enable - args.edge) / period - 1e-9)
    count = int(math.floor((time[-1] - first) / period + 1e-9))
    starts = first + period * numpy.arange(count)
    steady = starts >= args.start - 1e-9
    if steady.sum() < 2:
        raise MeasureError(f"only {steady.sum()} whole chopping periods after {args.start:g} s")

    # average OUT over a short sliding window
    # The chopper edges leave glitches of tens of nanoseconds at OUT, which
    # the loop cannot remove and which no sampling stage follows, so the peak
    # is read after this average. The raw peak is printed beside it.
    integral = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(time) * (output[1:] + output[:-1]) / 2)))
    steps = int(round(period / args.smooth * 20))

    # peak about the mean and the signed triangle of each period
    peaks = []
    raw = []
    signed = []
    means = []
    for begin in starts:
        t, v = window(time, output, begin, begin + period)
        level = numpy.trapezoid(v, t) / period
        grid = numpy.linspace(begin, begin + period, steps + 1)
        if grid[0] - args.smooth < time[0]:
            raise MeasureError("the record starts too late for the average over the first period")
        smooth = (numpy.interp(grid, time, integral) - numpy.interp(grid - args.smooth, time, integral)) / args.smooth
        means.append(level)
        peaks.append(numpy.max(numpy.abs(smooth - level)))
        raw.append(numpy.max(numpy.abs(v - level)))
        signed.append(triangle_amplitude(time, output, begin, period))
    peaks = numpy.array(peaks)
    raw = numpy.array(raw)
    signed = numpy.array(signed)
    means = numpy.array(means)

    # refuse a dead or railed output
    level = numpy.mean(means[steady])
    if abs(level) > args.swing:
        raise MeasureError(f"OUT sits {level * 1e3:.1f} mV from VREF in the steady window, outside the swing")
    largest = int(numpy.argmax(peaks))
    if peaks[largest] < args.least:
        raise MeasureError(f"the ripple never exceeds {peaks[largest] * 1e3:.3f} mV, so the record shows no offset to remove")
    if signed[largest] * args.polarity <= 0:
        raise MeasureError("the triangle at the largest ripple has the wrong sign (inverted output or swapped phases)")

    # settling of the ripple envelope
    ripple = numpy.max(peaks[steady])
    final = numpy.median(peaks[steady])
    band = max(args.band, 0.25 * final)
    settled = settle_time(starts + period, peaks, final, band)
    overshoot = max(0.0, numpy.max(-args.polarity * signed[largest:]))

    # closed-loop rate from the decay of the triangle, between 70 % and 10 % of its excess
    final_signed = numpy.median(signed[steady])
    excess = numpy.abs(signed[largest:] - final_signed)
    decaying = numpy.nonzero((excess < 0.7 * excess[0]) & (excess > 0.1 * excess[0]))[0]
    if len(decaying) >= 2:
        slope = numpy.polyfit(starts[largest:][decaying], numpy.log(excess[decaying]), 1)[0]
        print(f"loop_hz = {-slope / (2 * math.pi):.1f}")
    crossings = int(numpy.sum(numpy.diff(numpy.sign(signed[largest:])) != 0))
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"ripple_raw_mv = {numpy.max(raw[steady]) * 1e3:.3f}")
    print(f"ripple_final_mv = {final * 1e3:.3f}")
    print(f"settle_ms = {(settled - args.enable) * 1e3:.3f}")
    print(f"ripple_start_mv = {peaks[largest] * 1e3:.2f}")
    print(f"overshoot_mv = {overshoot * 1e3:.3f}")
    print(f"sign_changes = {crossings}")
    print(f"level_mv = {level * 1e3:.3f}")
    for k in range(count):
        print(f"triangle{k:02d}_mv = {signed[k] * 1e3:.3f}")


def rejection(waves, args, disturbance, leak_label, ratio_label):
    """Gain at the signal tone against the leak of a disturbance tone.

    Both tones are fitted together in every record, so that neither leaks
    into the other through the drift term."""
    if len(args.freq) != 2 or args.freq[0] == args.freq[1]:
        raise MeasureError("give the signal tone and the disturbance tone, two different frequencies")
    time = waves["time"]
    count = round(args.periods)
    output = tones(time, waves["v(out)"] - waves["v(vref)"], args.freq, args.start, count)
    source = tones(time, waves["v(inp_src)"] - waves["v(inn_src)"], args.freq, args.start, count)
    applied = tones(time, disturbance, args.freq, args.start, count)
    if abs(source[0]) == 0:
        raise MeasureError(f"no signal at {args.freq[0]:g} Hz")
    if abs(applied[1]) == 0:
        raise MeasureError(f"no disturbance at {args.freq[1]:g} Hz")
    ratio = output[0] / source[0]
    if abs(math.atan2(ratio.imag, ratio.real)) > math.pi / 4:
        raise MeasureError("the output is out of phase with the input (swapped chopper or inverted loop)")
    leak = output[1] / applied[1]
    if abs(leak) == 0:
        raise MeasureError(f"no output at {args.freq[1]:g} Hz")
    gain_db = 20 * math.log10(abs(ratio))
    leak_db = 20 * math.log10(abs(leak))
    print(f"gain_db = {gain_db:.4f}")
    print(f"{leak_label}_db = {leak_db:.3f}")
    print(f"{ratio_label}_db = {gain_db - leak_db:.2f}")


def bench_cmrr(waves, args):
    """Common-mode rejection, with the input impedance from the same tone."""
    rejection(waves, args, waves["v(inp_mid)"] - waves["v(cm)"], "cm_gain", "cmrr")

    # input impedance from the differential tone
    # The per-period means drop the charge pulses of the chopped Cin, so the
    # current is the mean that the electrodes carry.
    time = waves["time"]
    count = round(args.periods)
    voltage = tones(time, waves["v(inp)"] - waves["v(inn)"], args.freq, args.start, count)[0]
    flow = tones(time, -waves["i(vinp1)"], args.freq, args.start, count)[0]
    if abs(flow) == 0:
        raise MeasureError("no input current at the signal tone")
    impedance = voltage / flow
    if impedance.real <= 0:
        raise MeasureError("the input draws current against the signal (swapped current sign)")
    print(f"zin_mohm = {abs(impedance) / 1e6:.3f}")
    print(f"zin_phase_deg = {math.degrees(math.atan2(impedance.imag, impedance.real)):.2f}")


def bench_psrr(waves, args):
    """Supply rejection against the ripple on the VDD pin."""
    rejection(waves, args, waves["v(vdd)"], "supply_gain", "psrr")


BENCHES = {
    "gain": (bench_gain, ["v(out)", "v(vref)", "v(inp_src)", "v(inn_src)"]),
    "offset": (bench_offset, ["v(out)", "v(vref)"]),
    "supply": (bench_supply, ["i(vdd)"]),
    "startup": (bench_startup, ["v(out)", "v(vref)", "v(inp_src)", "v(inn_src)"]),
    "cmrr": (bench_cmrr, ["v(out)", "v(vref)", "v(inp_src)", "v(inn_src)", "v(inp_mid)", "v(cm)", "v(inp)", "v(inn)", "i(vinp1)"]),
    "psrr": (bench_psrr, ["v(out)", "v(vref)", "v(inp_src)", "v(inn_src)", "v(vdd)"]),
    "ripple": (bench_ripple, ["v(out)", "v(vref)"]),
    "teststep": (bench_teststep, ["v(out)", "v(vref)", "v(xdut.step)"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Intcia waveform measurements")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--file", default="wave.dat", help="wrdata file, in SIGNOFF_DIR when set")
    parser.add_argument("--normal", help="wrdata file of the normal-mode run that the test step is judged against")
    parser.add_argument("--start", type=float, default=5e-3, help="first sample of the measuring window, s")
    parser.add_argument("--periods", type=float, default=8, help="chopping periods measured")
    parser.add_argument("--tail", type=float, default=16, help="chopping periods in the steady-state fit")
    parser.add_argument("--freq", type=float, nargs="+", default=[100.0])
    parser.add_argument("--enable", type=float, default=0.0, help="time of EN rising, s")
    parser.add_argument("--edge", type=float, default=20e-6, help="first rising CLK edge, s")
    parser.add_argument("--smooth", type=float, default=1e-6, help="sliding average of OUT ahead of the ripple peak, s")
    parser.add_argument("--band", type=float, default=2e-3, help="least settling band of the ripple envelope, V")
    parser.add_argument("--least", type=float, default=10e-3, help="least ripple that the record must show before the loop settles, V")
    parser.add_argument("--swing", type=float, default=0.3, help="largest steady distance of OUT from VREF, V")
    parser.add_argument("--polarity", type=float, default=1.0, help="sign of the triangle that the offset leaves")
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "1.2")))
    args = parser.parse_args(argv)

    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    function, names = BENCHES[args.bench]
    try:
        print(f"measuring {args.bench} from {path}", file=sys.stderr)
        function(load(path, names), args)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Waveform measurement tests"""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def write(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def uneven_time(stop, points):
    # jitter the grid as a transient would
    base = numpy.linspace(0, stop, points)
    jitter = 0.3 * (stop / points) * numpy.sin(numpy.arange(points) * 1.7)
    jitter[0] = jitter[-1] = 0
    return numpy.sort(base + jitter)


# Tones

def test_tone_amplitude_and_phase():
    time = uneven_time(0.015, 60001)
    value = 0.25 * numpy.cos(2 * math.pi * 100 * time - 0.3) + 0.01
    [amplitude] = measure.tones(time, value, [100.0], 0.002, 40)
    assert abs(abs(amplitude) - 0.25 * numpy.sinc(100 / 4000)) < 1e-4
    assert abs(numpy.angle(amplitude) + 0.3) < 1e-3


def test_two_tones_over_a_whole_period():
    time = uneven_time(0.105, 400001)
    value = 0.1 * numpy.sin(2 * math.pi * 10 * time) + 0.05 * numpy.sin(2 * math.pi * 150 * time + 1.0) - 0.02
    low, high = measure.tones(time, value, [10.0, 150.0], 0.003, 400)
    assert abs(abs(low) - 0.1) < 1e-3
    assert abs(abs(high) / numpy.sinc(150 / 4000) - 0.05) < 1e-4


@pytest.mark.parametrize("frequency, stop, start, count, disturbance", [
    # chopper ripple and an offset at 100 Hz
    (100.0, 0.015, 0.0025, 40, lambda t: 0.02 * numpy.sign(numpy.sin(2 * math.pi * 4000 * t)) + 0.05),
    # a drifting output over a whole 10 Hz period
    (10.0, 0.105, 0.003, 400, lambda t: 0.02 + 1.5 * t),
])
def test_gain_of_100_reads_40_db(frequency, stop, start, count, disturbance):
    time = uneven_time(stop, 400001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * frequency * time)
    output = 100 * source + disturbance(time)
    [(gain, phase)] = measure.closed_loop_gains(time, output, source, [frequency], start, count)
    assert abs(gain - 40.0) < 0.01
    assert abs(phase) < 0.5


def test_gain_catches_factor_of_two():
    time = uneven_time(0.015, 60001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * 100 * time)
    [(gain, _)] = measure.closed_loop_gains(time, 200 * source, source, [100.0], 0.0025, 40)
    assert abs(gain - 46.02) < 0.01


def test_gain_refuses_inverted_output():
    time = uneven_time(0.015, 60001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * 100 * time)
    with pytest.raises(measure.MeasureError, match="deg from the input"):
        measure.closed_loop_gains(time, -100 * source, source, [100.0], 0.0025, 40)


def test_gain_refuses_quadrature_output():
    time = uneven_time(0.015, 60001)
    source = numpy.sin(2 * math.pi * 100 * time)
    output = 100 * numpy.cos(2 * math.pi * 100 * time)
    with pytest.raises(measure.MeasureError):
        measure.closed_loop_gains(time, output, source, [100.0], 0.0025, 40)


@pytest.mark.parametrize("frequencies, count", [([100.0], 20), ([10.0, 150.0], 80), ([150.0, 10.0], 80), ([10.0], 399)])
def test_tones_refuse_part_of_a_period(frequencies, count):
    time = uneven_time(0.11, 40001)
    with pytest.raises(measure.MeasureError, match="not a whole number"):
        measure.tones(time, numpy.sin(2 * math.pi * 10 * time), frequencies, 0.0, count)


def test_drift_term_against_a_known_ramp():
    # one 10 Hz period with a 2 mV ramp at the output
    time = uneven_time(0.105, 400001)
    source = 1e-3 * numpy.sin(2 * math.pi * 10 * time)
    output = 100 * source + 0.02 * (time - 0.003)
    [(with_drift, _)] = measure.closed_loop_gains(time, output, source, [10.0], 0.003, 400)
    [(without, _)] = measure.closed_loop_gains(time, output, source, [10.0], 0.003, 400, drift=False)
    assert abs(with_drift - 40.0) < 1e-3
    # Over one whole period a ramp of slope a projects 2a/w onto the tone at
    # the window centre, which lowers this gain by about 0.054 dB.
    omega = 2 * math.pi * 10
    centre = omega * 0.053
    tone = complex(0.1 + 2 * 0.02 / omega * math.cos(centre), -2 * 0.02 / omega * math.sin(centre))
    assert abs(without - 20 * math.log10(abs(tone) / 1e-3)) < 0.003
    assert without < 39.95


def test_drift_term_leaves_a_steady_tone():
    time = uneven_time(0.105, 400001)
    source = 1e-3 * numpy.sin(2 * math.pi * 10 * time)
    output = 100 * source + 0.03
    [(with_drift, _)] = measure.closed_loop_gains(time, output, source, [10.0], 0.003, 400)
    [(without, _)] = measure.closed_loop_gains(time, output, source, [10.0], 0.003, 400, drift=False)
    assert abs(with_drift - 40.0) < 1e-4
    assert abs(without - 40.0) < 1e-4


def test_tones_refuse_too_few_periods():
    time = uneven_time(0.01, 4001)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.tones(time, numpy.sin(time), [100.0], 0.0, 3)


def test_window_outside_record_fails():
    time = numpy.linspace(0, 0.01, 101)
    with pytest.raises(measure.MeasureError, match="outside the record"):
        measure.window(time, time, 0.005, 0.02)


# Means and settling

def test_period_means_of_a_ramp():
    time = uneven_time(0.002, 20001)
    means = measure.period_means(time, time, 2.5e-4, 0.0, 8)
    expected = 2.5e-4 * (numpy.arange(8) + 0.5)
    assert numpy.allclose(means, expected, rtol=1e-4)


def test_mean_removes_chopper_square_wave():
    time = uneven_time(0.01, 50001)
    value = 0.1 * numpy.sign(numpy.sin(2 * math.pi * 4000 * time)) + 1e-3
    assert abs(measure.mean(time, value, 0.0, 0.01) - 1e-3) < 2e-5


def test_settle_time_known_answer():
    times = numpy.arange(10) * 1.0
    values = numpy.array([5.0, 3.0, 2.0, 1.2, 1.05, 1.0, 1.0, 1.0, 1.0, 1.0])
    assert measure.settle_time(times, values, 1.0, 0.1) == 4.0
    assert measure.settle_time(times, values, 1.0, 1.5) == 2.0


def test_settle_time_catches_late_excursion():
    times = numpy.arange(6) * 1.0
    values = numpy.array([1.0, 1.0, 1.0, 2.0, 1.0, 1.0])
    assert measure.settle_time(times, values, 1.0, 0.1) == 4.0


def test_settle_time_refuses_unsettled_record():
    with pytest.raises(measure.MeasureError, match="before the value settles"):
        measure.settle_time([0.0, 1.0, 2.0], [0.0, 0.0, 5.0], 0.0, 0.1)


def test_worst_in_both_orders():
    assert measure.worst(numpy.array([0.1, -0.7, 0.3])) == (-0.7, 1)
    assert measure.worst(numpy.array([0.3, -0.7, 0.1])) == (-0.7, 1)
    assert measure.worst(numpy.array([0.2, 0.9]))[0] == 0.9
    assert measure.worst(numpy.array([0.9, 0.2]))[0] == 0.9


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst(numpy.array([]))


# Files

def test_load_reads_named_columns(tmp_path):
    path = tmp_path / "wave.dat"
    write(path, {"time": [0.0, 1.0, 2.0], "v(out)": [0.1, 0.2, 0.3]})
    waves = measure.load(str(path), ["v(out)"])
    assert list(waves["v(out)"]) == [0.1, 0.2, 0.3]


def test_load_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no waveform file"):
        measure.load(str(tmp_path / "none.dat"), ["v(out)"])


def test_load_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(out)\n0 0.1\n1 x\n2 0.3\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.load(str(path), ["v(out)"])


def test_load_short_line_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(out)\n0 0.1\n1\n2 0.3\n")
    with pytest.raises(measure.MeasureError, match="columns"):
        measure.load(str(path), ["v(out)"])


def test_load_missing_column_fails(tmp_path):
    path = tmp_path / "wave.dat"
    write(path, {"time": [0.0, 1.0, 2.0], "v(out)": [0.1, 0.2, 0.3]})
    with pytest.raises(measure.MeasureError, match="no column"):
        measure.load(str(path), ["v(vref)"])


def test_load_nan_fails(tmp_path):
    path = tmp_path / "wave.dat"
    path.write_text("time v(out)\n0 0.1\n1 nan\n2 0.3\n")
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.load(str(path), ["v(out)"])


# Whole benches on synthetic records

def test_offset_bench_reads_input_referred_mean(tmp_path, capsys):
    time = uneven_time(0.01, 40001)
    out = 0.6 + 2e-3 + 0.05 * numpy.sign(numpy.sin(2 * math.pi * 4000 * time))
    write(tmp_path / "wave.dat", {"time": time, "v(out)": out, "v(vref)": numpy.full_like(time, 0.6)})
    assert measure.main(["offset", "--file", str(tmp_path / "wave.dat"), "--start", "0.002", "--periods", "16"]) == 0
    printed = capsys.readouterr().out
    assert "offset_uv = 20.0" in printed


def test_supply_bench_reads_mean_current(tmp_path, capsys):
    time = uneven_time(0.004, 20001)
    current = -4e-6 - 1e-6 * numpy.sign(numpy.sin(2 * math.pi * 4000 * time))
    write(tmp_path / "wave.dat", {"time": time, "i(vdd)": current})
    assert measure.main(["supply", "--file", str(tmp_path / "wave.dat"), "--start", "0.001", "--periods", "8"]) == 0
    assert "idd_ua = 4.00" in capsys.readouterr().out


def startup_record(path, gain, settle=1e-3, stuck=None):
    time = uneven_time(0.008, 64001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * 100 * time)
    out = 0.6 + gain * source + 0.05 * numpy.exp(-time / (settle / 5))
    if stuck is not None:
        out = numpy.full_like(time, stuck)
    write(path, {"time": time, "v(out)": out, "v(vref)": numpy.full_like(time, 0.6),
                 "v(inp_src)": 0.6 + source / 2, "v(inn_src)": 0.6 - source / 2})
    return ["startup", "--file", str(path), "--enable", "0", "--start", "0.0", "--tail", "16"]


def test_startup_bench_known_settling(tmp_path, capsys):
    assert measure.main(startup_record(tmp_path / "wave.dat", 100.0)) == 0
    printed = capsys.readouterr().out
    assert "steady_gain = 100.000" in printed
    # 50 mV decaying with 0.2 ms averages 28.5 mV over the first period and
    # 8.2 mV over the second, and the figure is the end of the second
    assert "settle_ms = 0.500" in printed


def test_startup_bench_refuses_stuck_output(tmp_path):
    assert measure.main(startup_record(tmp_path / "wave.dat", 100.0, stuck=1.2)) == 1


def test_startup_bench_refuses_inverted_gain(tmp_path):
    assert measure.main(startup_record(tmp_path / "wave.dat", -100.0)) == 1


def test_startup_bench_refuses_half_gain(tmp_path):
    assert measure.main(startup_record(tmp_path / "wave.dat", 50.0)) == 1


def test_gain_bench_fails_on_missing_file(tmp_path):
    assert measure.main(["gain", "--file", str(tmp_path / "none.dat")]) == 1


def step_record(vdd, gain_step, gain_normal):
    # a step from 30 ms, after a 100 Hz tone at the normal gain
    time = uneven_time(0.06, 120001)
    source = numpy.where(time < 0.025, 1e-3 * numpy.sin(2 * math.pi * 100 * time), 0.0)
    out = 0.6 + gain_normal * source
    step_start = 0.03
    half = 32 / 4000
    level = vdd * measure.STEP_RATIO * gain_step
    in_step = time >= step_start
    phase = numpy.floor((time - step_start) / half).astype(int) % 2
    out = numpy.where(in_step, 0.6 + numpy.where(phase == 0, level, -level), out)
    step = numpy.where(in_step & (phase == 0), 1.2, 0.0)
    return time, source, out, step


def run_teststep(tmp_path, gain_step, periods=40, with_step=True, normal=True):
    # one record serves as both runs: its normal-mode part for the normal run,
    # its step for the test-step run
    time, source, out, step = step_record(1.2, gain_step, 100.0)
    write(tmp_path / "wave.dat", {"time": time, "v(out)": out, "v(vref)": numpy.full_like(time, 0.6),
                                  "v(xdut.step)": step if with_step else 0 * step})
    write(tmp_path / "normal.dat", {"time": time, "v(out)": out, "v(vref)": numpy.full_like(time, 0.6),
                                    "v(inp_src)": source / 2, "v(inn_src)": -source / 2})
    extra = ["--normal", str(tmp_path / "normal.dat")] if normal else []
    return measure.main(["teststep", "--file", str(tmp_path / "wave.dat"), "--start", "0.002",
                         "--periods", str(periods), "--vdd", "1.2"] + extra)


def test_teststep_bench_known_error(tmp_path, capsys):
    assert run_teststep(tmp_path, 98.0) == 0
    assert "error_pct = 2.0" in capsys.readouterr().out


def test_teststep_bench_refuses_inverted_step(tmp_path):
    assert run_teststep(tmp_path, -100.0) == 1


def test_teststep_bench_fails_without_step(tmp_path):
    assert run_teststep(tmp_path, 100.0, with_step=False) == 1


def test_teststep_bench_fails_without_normal_record(tmp_path):
    assert run_teststep(tmp_path, 100.0, normal=False) == 1


def test_teststep_bench_refuses_odd_window(tmp_path):
    assert run_teststep(tmp_path, 100.0, periods=39) == 1


def test_teststep_bench_refuses_plateau_before_the_step(tmp_path):
    # 80 periods leave a 40-period high plateau, longer than the 32-period half step
    assert run_teststep(tmp_path, 100.0, periods=80) == 1


def test_teststep_error_in_both_directions(tmp_path, capsys):
    # a step gain 2 % above and 2 % below the normal gain read the same error
    for gain_step in (102.0, 98.0):
        assert run_teststep(tmp_path, gain_step) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert abs(float(printed["error_pct"]) - 2.0) < 0.02


def test_gain_bench_prints_both_fits(tmp_path, capsys):
    time = uneven_time(0.015, 60001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * 100 * time)
    write(tmp_path / "wave.dat", {"time": time, "v(out)": 0.6 + 100 * source, "v(vref)": numpy.full_like(time, 0.6),
                                  "v(inp_src)": source / 2, "v(inn_src)": -source / 2})
    assert measure.main(["gain", "--file", str(tmp_path / "wave.dat"), "--start", "0.0025", "--periods", "40"]) == 0
    printed = capsys.readouterr().out
    assert "gain_db = 40.000" in printed
    assert "gain_nodrift_db = 40.000" in printed


def test_band_bench_names_each_tone(tmp_path, capsys):
    time = uneven_time(0.105, 400001)
    source = 1e-3 * numpy.sin(2 * math.pi * 10 * time) + 1e-3 * numpy.sin(2 * math.pi * 150 * time)
    output = 100 * 1e-3 * numpy.sin(2 * math.pi * 10 * time) + 50 * 1e-3 * numpy.sin(2 * math.pi * 150 * time)
    write(tmp_path / "wave.dat", {"time": time, "v(out)": 0.6 + output, "v(vref)": numpy.full_like(time, 0.6),
                                  "v(inp_src)": source / 2, "v(inn_src)": -source / 2})
    assert measure.main(["gain", "--file", str(tmp_path / "wave.dat"), "--start", "0.003", "--periods", "400",
                         "--freq", "10", "150"]) == 0
    printed = capsys.readouterr().out
    assert "gain_10hz_db = 40.000" in printed
    assert "gain_150hz_db = 33.97" in printed
    assert "gain_10hz_nodrift_db = 40.000" in printed


def test_band_bench_fails_on_short_record(tmp_path):
    time = uneven_time(0.05, 40001)
    source = 1e-3 * numpy.sin(2 * math.pi * 10 * time)
    write(tmp_path / "wave.dat", {"time": time, "v(out)": 0.6 + 100 * source, "v(vref)": numpy.full_like(time, 0.6),
                                  "v(inp_src)": source / 2, "v(inn_src)": -source / 2})
    assert measure.main(["gain", "--file", str(tmp_path / "wave.dat"), "--start", "0.003", "--periods", "400",
                         "--freq", "10", "150"]) == 1


# Rejection and input impedance

def rejection_record(cm_leak, supply_leak=0.0, impedance=5e6, sign=1.0):
    # 100 Hz differential tone, 50 Hz on both electrodes, 100 Hz on VDD
    time = uneven_time(0.0228, 180001)
    source = 2.5e-3 * numpy.sin(2 * math.pi * 100 * time)
    common = 0.1 * numpy.sin(2 * math.pi * 50 * time + 0.4)
    supply = 10e-3 * numpy.sin(2 * math.pi * 100 * time)
    output = 100 * source + cm_leak * common + 0.03 * numpy.sign(numpy.sin(2 * math.pi * 4000 * time))
    pins = 0.98 * source
    return {"time": time, "v(out)": 0.6 + output, "v(vref)": numpy.full_like(time, 0.6),
            "v(inp_src)": source / 2, "v(inn_src)": -source / 2,
            "v(inp_mid)": 0.6 + common, "v(cm)": numpy.full_like(time, 0.6),
            "v(inp)": 0.6 + pins / 2 + common, "v(inn)": 0.6 - pins / 2 + common,
            "i(vinp1)": -sign * pins / impedance, "v(vdd)": 1.2 + supply}


def run_cmrr(tmp_path, record):
    write(tmp_path / "wave.dat", record)
    return measure.main(["cmrr", "--file", str(tmp_path / "wave.dat"), "--start", "0.00275",
                         "--periods", "80", "--freq", "100", "50"])


def test_cmrr_known_answer(tmp_path, capsys):
    # a common-mode gain of 0.01 against 100 is 80 dB of rejection
    assert run_cmrr(tmp_path, rejection_record(0.01)) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["cmrr_db"]) - 80.0) < 0.05
    assert abs(float(printed["cm_gain_db"]) + 40.0) < 0.05
    assert abs(float(printed["zin_mohm"]) - 5.0) < 0.01
    assert abs(float(printed["zin_phase_deg"])) < 0.5


def test_cmrr_leak_in_either_phase(tmp_path, capsys):
    # an inverted common-mode leak reads the same rejection
    for leak in (0.01, -0.01):
        assert run_cmrr(tmp_path, rejection_record(leak)) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert abs(float(printed["cmrr_db"]) - 80.0) < 0.05


def test_cmrr_refuses_reversed_input_current(tmp_path):
    assert run_cmrr(tmp_path, rejection_record(0.01, sign=-1.0)) == 1


def test_cmrr_fails_without_common_mode_tone(tmp_path):
    record = rejection_record(0.01)
    record["v(inp_mid)"] = record["v(cm)"]
    assert run_cmrr(tmp_path, record) == 1


def test_cmrr_needs_two_tones(tmp_path):
    write(tmp_path / "wave.dat", rejection_record(0.01))
    assert measure.main(["cmrr", "--file", str(tmp_path / "wave.dat"), "--start", "0.00275",
                         "--periods", "80", "--freq", "100"]) == 1


def test_psrr_known_answer(tmp_path, capsys):
    # 0.5 V/V from the supply against 100 from the input is 46 dB
    record = rejection_record(0.0)
    time = record["time"]
    source = 2.5e-3 * numpy.sin(2 * math.pi * 50 * time)
    supply = record["v(vdd)"] - 1.2
    record["v(inp_src)"], record["v(inn_src)"] = source / 2, -source / 2
    record["v(out)"] = 0.6 + 100 * source + 0.5 * supply
    write(tmp_path / "wave.dat", record)
    assert measure.main(["psrr", "--file", str(tmp_path / "wave.dat"), "--start", "0.00275",
                         "--periods", "80", "--freq", "50", "100"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert abs(float(printed["psrr_db"]) - 20 * math.log10(200)) < 0.05


# Ripple with the ripple-reduction loop

def ripple_record(final=4e-3, start=0.2, tau=0.5e-3, polarity=-1.0, stop=12e-3, level=0.0):
    # A triangle that appears at the release and decays to its final peak
    time = uneven_time(stop, 48001)
    release = 2.3e-3
    phase = numpy.mod(time - 20e-6, 1 / 4000) * 4000
    shape = 1 - 4 * numpy.abs(phase - 0.5)
    peak = final + (start - final) * numpy.exp(-(time - release) / tau)
    triangle = numpy.where(time >= release, polarity * peak * shape, 0.0)
    vref = numpy.full_like(time, 0.6)
    return {"time": time, "v(out)": vref + level + triangle, "v(vref)": vref}


def run_ripple(tmp_path, record, *extra):
    write(tmp_path / "wave.dat", record)
    return measure.main(["ripple", "--file", str(tmp_path / "wave.dat"), "--enable", "50e-6",
                         "--start", "8e-3", "--polarity", "-1", *extra])


def figures(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_ripple_known_answer(tmp_path, capsys):
    assert run_ripple(tmp_path, ripple_record()) == 0
    result = figures(capsys.readouterr().out)
    assert abs(result["ripple_mv"] - 4.0) < 0.05
    # the envelope comes within 2 mV of its final peak 2.29 ms after the
    # release, and the first whole period after that ends at 5.02 ms
    entry = 2.3e-3 + 0.5e-3 * math.log(196 / 2)
    boundary = 20e-6 + math.ceil((entry - 20e-6) * 4000) / 4000
    assert abs(result["settle_ms"] - (boundary + 0.25e-3 - 50e-6) * 1e3) < 0.01
    assert result["overshoot_mv"] == 0
    assert 120 < result["ripple_start_mv"] < 200
    # a 0.5 ms time constant is a closed loop of 318 Hz
    assert abs(result["loop_hz"] - 318.3) < 5


def test_ripple_reads_through_edge_glitches(tmp_path, capsys):
    record = ripple_record()
    time = record["time"]
    # 15 mV glitches of 20 ns at every chopper edge
    edges = 20e-6 + numpy.arange(96) / 8000
    fine = numpy.unique(numpy.concatenate([time] + [edges + offset for offset in (-1e-9, 10e-9, 20e-9, 30e-9)]))
    since = numpy.mod(fine - 20e-6 + 2e-9, 1 / 8000) - 2e-9
    glitch = numpy.where((since > 5e-9) & (since < 25e-9), 0.015, 0.0)
    record = {name: numpy.interp(fine, time, value) for name, value in record.items()}
    record["v(out)"] = record["v(out)"] + glitch
    assert run_ripple(tmp_path, record) == 0
    result = figures(capsys.readouterr().out)
    assert abs(result["ripple_mv"] - 4.0) < 0.5
    assert result["ripple_raw_mv"] > 15


def test_ripple_catches_factor_of_two(tmp_path, capsys):
    assert run_ripple(tmp_path, ripple_record(final=8e-3)) == 0
    assert abs(figures(capsys.readouterr().out)["ripple_mv"] - 8.0) < 0.1


def test_ripple_reads_overshoot(tmp_path, capsys):
    record = ripple_record()
    time = record["time"]
    phase = numpy.mod(time - 20e-6, 1 / 4000) * 4000
    shape = 1 - 4 * numpy.abs(phase - 0.5)
    # a loop that rings through zero and back
    ring = 0.05 * numpy.exp(-(time - 4e-3) / 1e-3) * numpy.sin(2 * math.pi * 400 * (time - 4e-3))
    record["v(out)"] = record["v(out)"] + numpy.where(time > 4e-3, ring * shape, 0.0)
    assert run_ripple(tmp_path, record) == 0
    result = figures(capsys.readouterr().out)
    assert result["overshoot_mv"] > 10
    assert result["sign_changes"] >= 2


def test_ripple_refuses_inverted_triangle(tmp_path):
    assert run_ripple(tmp_path, ripple_record(polarity=1.0)) == 1


def test_ripple_refuses_output_at_rail(tmp_path):
    record = ripple_record()
    record["v(out)"] = numpy.full_like(record["time"], 1.2)
    assert run_ripple(tmp_path, record) == 1


def test_ripple_refuses_flat_output(tmp_path):
    record = ripple_record()
    record["v(out)"] = record["v(vref)"].copy()
    assert run_ripple(tmp_path, record) == 1


def test_ripple_refuses_output_off_vref(tmp_path):
    assert run_ripple(tmp_path, ripple_record(level=0.45)) == 1


def test_ripple_refuses_short_record(tmp_path):
    assert run_ripple(tmp_path, ripple_record(stop=8.3e-3)) == 1


def test_ripple_refuses_missing_output(tmp_path):
    record = ripple_record()
    del record["v(out)"]
    assert run_ripple(tmp_path, record) == 1


def test_ripple_refuses_garbled_file(tmp_path):
    write(tmp_path / "wave.dat", ripple_record())
    with open(tmp_path / "wave.dat", "a") as handle:
        handle.write("1.2e-2 0.6 garbage\n")
    assert measure.main(["ripple", "--file", str(tmp_path / "wave.dat"), "--enable", "50e-6",
                         "--start", "8e-3", "--polarity", "-1"]) == 1

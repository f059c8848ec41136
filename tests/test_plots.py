"""Datasheet plot tests"""

import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "doc"))
import plots  # noqa: E402

HEADER = " time              v(out)            v(vref)          \n"


def write_wave(tmp_path, time, out, vref=0.54):
    path = tmp_path / "wave.dat"
    lines = [HEADER] + [f" {t:.10e} {o:.10e} {vref:.10e}\n" for t, o in zip(time, out)]
    path.write_text("".join(lines))
    return str(path)


def test_ripple_is_read_about_vref(tmp_path):
    time = numpy.arange(0, 1e-3, 1e-7)
    path = write_wave(tmp_path, time, 0.54 + 2e-3 * numpy.sin(2 * numpy.pi * 4000 * time))
    read_time, output = plots.read_ripple(path)
    assert numpy.allclose(read_time, time)
    assert numpy.max(output) == pytest.approx(2e-3, rel=1e-3)


def test_last_two_periods_end_on_a_clock_edge():
    time = numpy.arange(0, 14e-3, 1e-7)
    window, _ = plots.last_periods(time, time)
    assert window[-1] == pytest.approx(20e-6 + 55 * 250e-6, abs=1e-9)
    assert window[-1] - window[0] == pytest.approx(500e-6, abs=2e-7)


def test_sliding_average_of_a_ramp_lags_by_half_its_width():
    time = numpy.arange(0, 100e-6, 1e-8)
    averaged = plots.sliding_average(time, 1e3 * time)
    assert averaged[-1] == pytest.approx(1e3 * (time[-1] - 0.5e-6), rel=1e-6)


def test_short_record_fails():
    time = numpy.arange(0, 0.6e-3, 1e-7)
    with pytest.raises(SystemExit):
        plots.last_periods(time, time)


@pytest.mark.parametrize("text", [
    "",
    " time v(out)\n 0 1\n 1e-6 1\n",
    HEADER + " 0 0.5 0.54\n 1e-6 x 0.54\n",
    HEADER + " 0 0.5 0.54\n 1e-6 0.5\n",
    HEADER + " 0 0.5 0.54\n 1e-6 nan 0.54\n",
    HEADER + " 1e-6 0.5 0.54\n 0 0.5 0.54\n",
    HEADER,
])
def test_garbled_wave_fails(tmp_path, text):
    path = tmp_path / "wave.dat"
    path.write_text(text)
    with pytest.raises(SystemExit):
        plots.read_ripple(str(path))


def test_missing_wave_fails(tmp_path):
    with pytest.raises(SystemExit):
        plots.read_ripple(str(tmp_path / "wave.dat"))
    with pytest.raises(SystemExit):
        plots.main(["--only-ripple", "--runs", str(tmp_path), "--out", str(tmp_path)])

"""ECG record tests"""

import json
import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import ecg, intcia  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def parameters():
    frequency = numpy.geomspace(0.1, 1e8, 50)
    gain = 30e-6 / (2j * math.pi * frequency * 8e-12)
    return intcia.Parameters(cin=10e-12, cfb=0.1e-12, cvg=11e-12, cin_bottom=0.1e-12, cc=8e-12, r_pseudo=1e9,
                             r_switch_in=3e3, r_switch_fb=1e3, fold_c=300e-15, cascode_step=50e-6,
                             ota_frequency=frequency, ota_gain=gain,
                             noise_frequency=numpy.geomspace(1, 1e6, 7), ota_noise=numpy.full(7, 40e-9),
                             gm3=3.2e-6, c_sense=28e-15, c_hold=2.05e-12, rrl_fold_c=0.0,
                             extra={"cin_p": 10e-12})


def write_corner(folder, corner, text):
    path = folder / "model_parameters" / corner
    path.mkdir(parents=True)
    (path / "parameters.json").write_text(text)


def sine():
    time = numpy.arange(64000) / 64000.0
    return time, 1e-3 * numpy.sin(2 * math.pi * 10 * time)


# Measurements

def test_ideal_gain_gives_no_error():
    _, source = sine()
    figures = ecg.measure(source, 100 * source, 100 * source, gain=100)
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ripple_peak_mv"] == pytest.approx(0, abs=1e-9)
    assert figures["output_peak_mv"] == pytest.approx(100, rel=1e-6)
    assert figures["margin_mv"] == pytest.approx(300, rel=1e-6)
    assert figures["electrode_offset_mv"] == pytest.approx(3, rel=1e-6)


def test_known_ripple_gives_its_peak():
    time, source = sine()
    triangle = 1 - 4 * numpy.abs((time * 4000) % 1.0 - 0.5)
    clean = 100 * source
    figures = ecg.measure(source, clean, clean + 0.05 * triangle, gain=100)
    assert figures["ripple_peak_mv"] == pytest.approx(50, rel=1e-6)
    assert figures["output_peak_mv"] == pytest.approx(150, rel=1e-3)
    assert figures["electrode_offset_mv"] == pytest.approx(2.5, rel=1e-6)


def test_factor_of_two_in_gain_is_caught():
    _, source = sine()
    figures = ecg.measure(source, 200 * source, 200 * source, gain=200)
    assert figures["error_pct"] == pytest.approx(100, rel=1e-6)
    assert figures["output_peak_mv"] == pytest.approx(200, rel=1e-6)


def test_model_record_of_a_sine_is_near_ideal():
    params = parameters()
    time = numpy.arange(32000) / 64000.0
    source = 1e-3 * numpy.sin(2 * math.pi * 20 * time)
    clean = intcia.response(time, source, params, 0.0)
    output = intcia.response(time, source, params, 1e-3)
    figures = ecg.measure(source, clean, output, ecg.dc_gain(params))
    assert figures["ripple_peak_mv"] == pytest.approx(intcia.ripple_peak(params, 1e-3) * 1e3, rel=1e-6)
    assert figures["error_pct"] < 2


def test_loop_figures_beside_the_open_loop():
    # gm3 = 3.2 uS against 4 kHz x 8 pF divides the 234 mV triangle of 1 mV by 101
    params = parameters()
    time = numpy.arange(32000) / 64000.0
    source = 1e-3 * numpy.sin(2 * math.pi * 20 * time)
    clean = intcia.response(time, source, params, 0.0)
    triangle = 1 - 4 * numpy.abs((time * 4000) % 1.0 - 0.5)
    open_loop = clean + 0.234375 * triangle
    output = clean + 0.234375 / 101 * triangle
    figures = ecg.loop_figures(source, clean, open_loop, output, ecg.dc_gain(params))
    assert figures["ripple_peak_mv"] == pytest.approx(234.375, rel=1e-6)
    assert figures["loop_ripple_peak_mv"] == pytest.approx(234.375 / 101, rel=1e-6)
    assert figures["loop_margin_mv"] - figures["margin_mv"] > 200


def test_record_carries_the_loop(monkeypatch):
    params = parameters()
    monkeypatch.setattr(ecg, "DURATION_S", 0.05)
    ecg_input = numpy.zeros(100)
    time, source, clean, open_loop, output = ecg.record(ecg_input, params, -1e-3)
    assert numpy.max(numpy.abs(open_loop - clean)) == pytest.approx(0.234375, rel=1e-3)
    assert numpy.max(numpy.abs(output - clean)) == pytest.approx(0.234375 / 101, rel=1e-3)


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_least_loop_margin_in_both_orders(order):
    margins = {"tt": {"loop_margin_mv": 390.0}, "fast": {"loop_margin_mv": 380.0}}
    records = {corner: margins[corner] for corner in order}
    assert ecg.least_loop_margin(records) == "fast"


def test_parameters_without_the_loop_fail(tmp_path):
    values = parameters().to_dict()
    values.pop("gm3")
    write_corner(tmp_path, "tt", json.dumps(values))
    with pytest.raises(ecg.RecordError):
        ecg.read_parameters(str(tmp_path), "tt")


def test_unequal_records_are_refused():
    with pytest.raises(ecg.RecordError):
        ecg.measure(numpy.ones(4), numpy.ones(3), numpy.ones(4), gain=100)
    with pytest.raises(ecg.RecordError):
        ecg.measure(numpy.zeros(4), numpy.zeros(4), numpy.zeros(4), gain=100)


@pytest.mark.parametrize("order", [("tt", "fast"), ("fast", "tt")])
def test_least_margin_in_both_orders(order):
    margins = {"tt": {"margin_mv": 120.0}, "fast": {"margin_mv": -60.0}}
    records = {corner: margins[corner] for corner in order}
    assert ecg.least_margin(records) == "fast"


def test_mains_difference_follows_the_bottom_plate():
    params = parameters()
    time = numpy.arange(6400) / 64000.0
    peak = numpy.max(numpy.abs(ecg.mains_difference(time, params)))
    electrode = abs(complex(intcia.electrode_impedance(50.0, params)))
    assert peak == pytest.approx(0.1 * 2 * math.pi * 50 * 0.1e-12 * electrode, rel=1e-3)


# Inputs

def test_offsets_are_read_per_corner():
    with open(os.path.join(CASES, "ecg_offsets.txt")) as handle:
        offsets = ecg.read_offsets(handle.read(), ecg.CORNERS)
    assert offsets["cold"] == (pytest.approx(-0.7e-3), "cold_sample_2")
    assert offsets["slow"][0] == pytest.approx(0.6e-3)
    assert list(offsets) == list(ecg.CORNERS)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("tt worst", "tt best"),
    lambda text: text.replace("total_mv = 0.6000 (", "total_mv = 0.6x00 ("),
    lambda text: text.replace("total_mv = 0.4500", "total_mv = nan"),
    lambda text: text + "tt worst: total_mv = 0.2000 (vg_diff_mv = 0.1000) in tt_sample_1\n",
    lambda text: text + "slow_sample_7: a side gave no value\n",
    lambda text: "",
])
def test_missing_or_garbled_offsets_fail(change):
    with open(os.path.join(CASES, "ecg_offsets.txt")) as handle:
        text = change(handle.read())
    with pytest.raises(ecg.RecordError):
        ecg.read_offsets(text, ecg.CORNERS)


def test_parameters_round_trip(tmp_path):
    params = parameters()
    write_corner(tmp_path, "tt", json.dumps(params.to_dict()))
    loaded = ecg.read_parameters(str(tmp_path), "tt")
    assert loaded.cin == params.cin
    assert numpy.array_equal(loaded.ota_gain, params.ota_gain)
    assert loaded.pseudo_frequency is None
    assert float(intcia.gain_db(100.0, loaded)) == float(intcia.gain_db(100.0, params))


def garble_table(values):
    values["ota_noise"][2] = "n/a"


def garble_complex(values):
    values["ota_gain"] = values["ota_gain"]["real"]
    values["ota_frequency"] = values["ota_frequency"][:3]


@pytest.mark.parametrize("change", [
    lambda values: values.pop("cin"),
    lambda values: values.update(cfb="0.1p"),
    lambda values: values.update(cc=None),
    lambda values: values.update(unknown=1.0),
    lambda values: values.update(cascode_step=float("nan")),
    lambda values: values.update(cin=float("inf")),
    lambda values: values.update(gm3="3u"),
    lambda values: values.update(c_hold=-2e-12),
    garble_table,
    garble_complex,
])
def test_garbled_parameters_fail(tmp_path, change):
    values = parameters().to_dict()
    change(values)
    write_corner(tmp_path, "tt", json.dumps(values))
    with pytest.raises(ecg.RecordError):
        ecg.read_parameters(str(tmp_path), "tt")


def test_missing_or_broken_parameter_files_fail(tmp_path):
    with pytest.raises(ecg.RecordError):
        ecg.read_parameters(str(tmp_path), "tt")
    write_corner(tmp_path, "slow", '{"cin": 1e-11, ')
    with pytest.raises(ecg.RecordError):
        ecg.read_parameters(str(tmp_path), "slow")
    write_corner(tmp_path, "fast", '{"cin": NaN}')
    with pytest.raises(ecg.RecordError):
        ecg.read_parameters(str(tmp_path), "fast")


def test_main_exits_non_zero_without_an_offset(tmp_path):
    for corner in ecg.CORNERS:
        write_corner(tmp_path, corner, json.dumps(parameters().to_dict()))
    offsets = tmp_path / "offsets.txt"
    with open(os.path.join(CASES, "ecg_offsets.txt")) as handle:
        offsets.write_text(handle.read().replace("fast worst", "fast"))
    assert ecg.main(["--parameters", str(tmp_path), "--offsets", str(offsets)]) == 1
    assert ecg.main(["--parameters", str(tmp_path), "--offsets", str(tmp_path / "none.txt")]) == 1

"""Model and model bench tests"""

import math
import os
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import bench, extract, intcia  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
KT4_300K = 4 * 1.380649e-23 * 300.15


def integrator(gm1=30e-6, cc=8e-12, pole=None):
    frequency = numpy.geomspace(0.1, 1e8, 400)
    if pole is None:
        gain = gm1 / (2j * math.pi * frequency * cc)
    else:
        gain = gm1 / cc / (2 * math.pi) / (1j * frequency + pole)
    return frequency, gain


def parameters(**changes):
    frequency, gain = integrator()
    values = dict(cin=10e-12, cfb=0.1e-12, cvg=11e-12, cin_bottom=0.0, cc=8e-12, r_pseudo=1e9,
                  r_switch_in=0.0, r_switch_fb=0.0, fold_c=300e-15, cascode_step=50e-6,
                  ota_frequency=frequency, ota_gain=gain,
                  noise_frequency=numpy.geomspace(1, 1e6, 61), ota_noise=numpy.full(61, 40e-9),
                  gm3=0.0, c_sense=28e-15, c_hold=2.05e-12, rrl_fold_c=0.0, temp_c=27.0)
    values.update(changes)
    return intcia.Parameters(**values)


def ideal(**changes):
    # an OTA of 1e12 at every frequency and an electrode of 1 mohm
    frequency = numpy.geomspace(0.1, 1e8, 50)
    values = dict(ota_frequency=frequency, ota_gain=numpy.full(50, 1e12 + 0j), electrode_r=1e-3, r_pseudo=1e30)
    values.update(changes)
    return parameters(**values)


# Gain

def test_ideal_gain_is_the_capacitor_ratio():
    params = ideal()
    assert abs(intcia.gain_db(100.0, params) - 40.0) < 1e-6
    assert abs(numpy.angle(intcia.gain(100.0, params))) < 1e-6


def test_ideal_gain_follows_cfb():
    assert abs(intcia.gain_db(50.0, ideal(cfb=0.2e-12)) - 20 * math.log10(50)) < 1e-6


def test_finite_loop_gain():
    # a flat OTA of 1000 with beta 0.1/11 leaves 1000/110 of loop gain
    frequency = numpy.geomspace(0.1, 1e8, 50)
    params = ideal(ota_frequency=frequency, ota_gain=numpy.full(50, 1000 + 0j))
    loop = 1000 * 0.1 / 11
    assert abs(abs(intcia.gain(100.0, params)) / (100 * loop / (1 + loop)) - 1) < 1e-6


def test_integrator_error_is_in_quadrature():
    # |G| = 100 / sqrt(1 + 1 / (beta |A|)^2) when A is a pure integrator
    frequency, gain = integrator()
    params = ideal(ota_frequency=frequency, ota_gain=gain)
    loop = 30e-6 / (2 * math.pi * 100 * 8e-12) * 0.1 / 11
    expected = 100 / math.sqrt(1 + 1 / loop ** 2)
    assert abs(abs(intcia.gain(100.0, params)) / expected - 1) < 1e-6


def test_electrode_loading_hand_number():
    # 2 x 51 kohm against 1/(2 x 4 kHz x 10 pF) = 12.5 Mohm at DC
    params = ideal(electrode_r=51e3, electrode_c=1e-15)
    assert abs(abs(intcia.gain(1.0, params)) - 100 / 1.00816) < 1e-4


def test_electrode_capacitor_reduces_loading():
    params = ideal(electrode_r=51e3, electrode_c=47e-9)
    assert abs(intcia.gain(150.0, params)) > abs(intcia.gain(10.0, params))


def test_settling_loses_input_gain():
    # 10 kohm against 10 pF in series with 1 pF, 91 ns of 125 us, 4 f tau = 0.36 %
    params = ideal(r_switch_in=10e3)
    tau = 10e3 * 10e-12 * 1e-12 / 11e-12
    assert abs(intcia.edge_settling(params) - (1 - 4 * 4000 * tau)) < 1e-6
    assert intcia.edge_settling(ideal(r_switch_fb=10e3)) > 1


def test_band_picks_either_edge():
    # electrode loading lowers 10 Hz, a weak OTA lowers 150 Hz
    rising = parameters(electrode_r=51e3, electrode_c=47e-9)
    frequency, gain = integrator(gm1=0.3e-6)
    falling = ideal(ota_frequency=frequency, ota_gain=gain)
    for params, worst in ((rising, 10.0), (falling, 150.0)):
        low, high = intcia.band(params)
        assert abs(low - intcia.gain_db(worst, params)) < 1e-9
        assert high > low


# Ripple and residual offset

def test_ripple_hand_number():
    # 30 uS x 1 mV / (4 x 4 kHz x 8 pF) = 0.234 V
    params = parameters()
    assert abs(intcia.transconductance(params) - 30e-6) < 1e-9
    assert abs(intcia.ripple_peak(params, 1e-3) - 0.234375) < 1e-5
    assert abs(intcia.ripple_peak(params, -1e-3) + 0.234375) < 1e-5


def test_loop_ripple_hand_number():
    # gm3 = 3.2 uS against 4 kHz x 8 pF is a loop gain of 100
    params = parameters(gm3=3.2e-6)
    assert abs(intcia.loop_gain(params) - 100) < 1e-9
    assert abs(intcia.ripple_peak(params, 1e-3) - 0.234375 / 101) < 1e-9
    assert abs(intcia.ripple_peak(params, -1e-3) + 0.234375 / 101) < 1e-9
    assert abs(intcia.ripple_peak(params, 1e-3, loop=False) - 0.234375) < 1e-9


def test_dead_loop_leaves_the_open_loop_ripple():
    params = parameters(gm3=0.0)
    assert intcia.ripple_peak(params, 1e-3) == intcia.ripple_peak(params, 1e-3, loop=False)


def test_loop_frequency_hand_number():
    # 4 kHz x 28 / 2078 x 101 / 2 pi = 866 Hz
    params = parameters(gm3=3.2e-6)
    expected = 4000 * 28e-15 / (28e-15 + 2.05e-12) * 101 / (2 * math.pi)
    assert abs(intcia.loop_frequency(params) - expected) < 1e-9
    assert 860 < intcia.loop_frequency(params) < 870
    assert abs(intcia.loop_frequency(parameters(gm3=0.0)) - expected / 101) < 1e-9


def test_loop_adds_its_folding_capacitance_to_the_residual():
    plain = intcia.residual_offset(parameters())
    loaded = intcia.residual_offset(parameters(rrl_fold_c=300e-15))
    assert abs(loaded / plain - 2) < 1e-9


def test_residual_offset_hand_number_and_sign():
    # 4 x 4 kHz x 300 fF x 50 uV / 30 uS, times 11/10
    params = parameters()
    expected = 4 * 4000 * 300e-15 * 50e-6 / 30e-6 * 1.1
    assert abs(intcia.residual_offset(params) - expected) < 1e-12
    assert abs(intcia.residual_offset(parameters(cascode_step=-50e-6)) + expected) < 1e-12


# Noise

def test_electrode_noise_is_that_of_two_resistors():
    params = parameters(r_pseudo=1e30, ota_noise=numpy.full(61, 1e-15), electrode_c=1e-15)
    params.temp_c = 27.0
    density = intcia.input_noise_density(10.0, params)
    assert abs(density / math.sqrt(2 * KT4_300K * 51e3) - 1) < 1e-3


def test_switch_noise():
    params = parameters(r_pseudo=1e30, ota_noise=numpy.full(61, 1e-15), r_switch_in=10e3)
    density = intcia.input_noise_density(10.0, params, electrode=False)
    assert abs(density / math.sqrt(2 * KT4_300K * 10e3) - 1) < 1e-3


def test_pseudo_resistor_noise_from_its_table():
    # 12 fA/rtHz into 10 pF at 4 kHz is 47.7 nV/rtHz before folding
    grid = numpy.geomspace(10, 1e7, 7)
    params = parameters(ota_noise=numpy.full(61, 1e-15), pseudo_frequency=grid, pseudo_noise=numpy.full(7, 12e-15))
    density = intcia.input_noise_density(10.0, params, electrode=False)
    single = 12e-15 / (2 * math.pi * 4000 * 10e-12)
    weights = sum(4 / (math.pi * k) ** 2 * (1 / (k - 10 / 4000) ** 2 + 1 / (k + 10 / 4000) ** 2) for k in range(1, 1000, 2))
    assert abs(density / (single * math.sqrt(weights)) - 1) < 1e-3


def test_pseudo_resistor_table_needs_both_halves():
    with pytest.raises(ValueError):
        parameters(pseudo_frequency=numpy.geomspace(10, 1e7, 7))


def test_white_noise_survives_folding():
    density = intcia.folded(numpy.array([1.0, 100.0]), lambda f: numpy.full_like(f, 4.0), 4000.0)
    assert numpy.all(numpy.abs(density / 4.0 - 1) < 1e-3)


def test_ota_noise_through_the_noise_gain():
    # 40 nV/rtHz white at vg, referred to the input by 11 pF over 10 pF
    params = parameters(r_pseudo=1e30)
    density = intcia.input_noise_density(10.0, params, electrode=False)
    assert abs(density / (40e-9 * 1.1) - 1) < 1e-3


def test_integrated_noise_of_a_flat_density():
    params = parameters(r_pseudo=1e30)
    expected = 40e-9 * 1.1 * math.sqrt(149.5)
    assert abs(intcia.integrated_noise(params, electrode=False) / expected - 1) < 1e-3


# Time domain

def test_response_of_a_tone():
    params = ideal()
    time = numpy.arange(4000) / 40000.0
    output = intcia.response(time, 1e-3 * numpy.sin(2 * math.pi * 100 * time), params)
    assert abs(numpy.max(numpy.abs(output[1000:3000])) - 0.1) < 1e-3


def test_response_ripple():
    params = parameters()
    time = numpy.arange(4000) / 400000.0
    output = intcia.response(time, numpy.zeros(4000), params, vos=1e-3)
    assert abs(output.max() - 0.234375) < 1e-3


def test_response_ripple_with_the_loop():
    params = parameters(gm3=3.2e-6)
    time = numpy.arange(4000) / 400000.0
    output = intcia.response(time, numpy.zeros(4000), params, vos=1e-3)
    assert abs(output.max() - 0.234375 / 101) < 1e-5
    output = intcia.response(time, numpy.zeros(4000), params, vos=1e-3, loop=False)
    assert abs(output.max() - 0.234375) < 1e-3


def test_response_refuses_an_uneven_grid():
    time = numpy.array([0.0, 1.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        intcia.response(time, numpy.zeros(4), parameters())


# Parameters

@pytest.mark.parametrize("name, value", [("cin", -1e-12), ("cfb", 0.0), ("cc", float("nan")), ("r_pseudo", "1e9")])
def test_bad_parameter_fails(name, value):
    with pytest.raises(ValueError):
        parameters(**{name: value})


@pytest.mark.parametrize("name, value", [("gm3", -1e-6), ("gm3", float("nan")), ("gm3", "1u"),
                                         ("c_sense", 0.0), ("c_hold", float("inf")), ("rrl_fold_c", -1e-15)])
def test_bad_loop_parameter_fails(name, value):
    with pytest.raises(ValueError):
        parameters(**{name: value})


@pytest.mark.parametrize("name", ["gm3", "c_sense", "c_hold", "rrl_fold_c"])
def test_missing_loop_parameter_fails(name):
    values = parameters(gm3=3.2e-6).to_dict()
    values.pop(name)
    with pytest.raises(ValueError):
        intcia.Parameters.from_dict(values)


def test_loop_parameters_round_trip():
    params = parameters(gm3=3.2e-6, rrl_fold_c=20e-15)
    loaded = intcia.Parameters.from_dict(params.to_dict())
    assert (loaded.gm3, loaded.c_sense, loaded.c_hold, loaded.rrl_fold_c) == (3.2e-6, 28e-15, 2.05e-12, 20e-15)


def test_missing_parameter_fails():
    with pytest.raises(TypeError):
        intcia.Parameters(cin=10e-12)


# Bench parsing

def test_echoed_reads_one_value():
    assert extract.echoed("x\ncin_p_f = 1.00078E-11\n", "cin_p_f") == 1.00078e-11
    assert extract.echoed("fold_p_y = 4.7e-06 -2.1e-06\n", "fold_p_y", 2) == [4.7e-06, -2.1e-06]


@pytest.mark.parametrize("log", ["", "cin_p_f = \n", "cin_p_f = abc\n", "cin_p_f = nan\n",
                                 "cin_p_f = 1e-11\ncin_p_f = 2e-11\n", "cin_p_f = 1e-11 2e-11\n"])
def test_echoed_refuses_missing_or_garbled(log):
    with pytest.raises(extract.ExtractError):
        extract.echoed(log, "cin_p_f")


def test_table_reads_columns(tmp_path):
    path = tmp_path / "ota_ac.dat"
    path.write_text(" frequency gain_re \n 1.0e+00 3.0e+05 \n 1.0e+01 2.0e+04 \n")
    frequency, gain = extract.table(str(path), ["frequency", "gain_re"])
    assert list(frequency) == [1.0, 10.0] and list(gain) == [3e5, 2e4]


@pytest.mark.parametrize("text", [" frequency gain_re \n 1.0 x \n", " frequency gain_re \n 1.0 \n",
                                  " frequency gain_re \n", " frequency other \n 1.0 2.0 \n"])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "ota_ac.dat"
    path.write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.table(str(path), ["frequency", "gain_re"])


def test_table_refuses_missing_file(tmp_path):
    with pytest.raises(extract.ExtractError):
        extract.table(str(tmp_path / "none.dat"), ["frequency"])


def test_miller_size_picks_the_largest_in_ia_ota(tmp_path):
    path = os.path.join(CASES, "model_ota_netlist.spice")
    assert extract.miller_size(path) == (72.99999, 72.99999)

    # the same pieces in the other order
    text = open(path).read().splitlines()
    text[6], text[7] = text[7], text[6]
    swapped = tmp_path / "swapped.spice"
    swapped.write_text("\n".join(text) + "\n")
    assert extract.miller_size(str(swapped)) == (72.99999, 72.99999)


def test_miller_size_refuses_a_netlist_without_it(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt ia_ota A B\nX0 A B sg13_lv_nmos w=1u l=1u\n.ends ia_ota\n")
    with pytest.raises(extract.ExtractError):
        extract.miller_size(str(path))


RRL_NETLIST = """.subckt ia_rrl OUT VREF VDD VSS
xc_sense_p sense_p OUT cap_cmim w=4.3u l=4.3u
xc_hold_p store_p VSS cap_cmim w=37u l=37u
xc_hold_n store_n VSS cap_cmim w=37u l=37u
.ends ia_rrl
"""


def test_capacitor_size_by_instance(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(RRL_NETLIST)
    assert extract.capacitor_size(str(path), "ia_rrl", "xc_sense_p") == (4.3, 4.3)
    assert extract.capacitor_size(str(path), "ia_rrl", "xc_hold_p") == (37.0, 37.0)


@pytest.mark.parametrize("text", [
    RRL_NETLIST.replace("xc_hold_p", "xc_hold_q"),
    RRL_NETLIST.replace("w=37u l=37u", "w=37 l=37", 1),
    RRL_NETLIST + RRL_NETLIST,
    RRL_NETLIST.replace("ia_rrl", "ia_other"),
])
def test_capacitor_size_refuses_missing_or_garbled(tmp_path, text):
    path = tmp_path / "cells.spice"
    path.write_text(text)
    with pytest.raises(extract.ExtractError):
        extract.capacitor_size(str(path), "ia_rrl", "xc_hold_p")


RRL_LOG = """rrl_copy_level_v = 7.6e-08
rrl_copy_difference_v = -1.9e-10
rrl_gm3_s = -2.96e-06 1.38e-09
rrl_fold_p_f = 1.84e-14
rrl_fold_n_f = 1.82e-14
rrl_sense_f = 2.84e-14
rrl_hold_f = 2.06e-12
"""


def rrl_values(monkeypatch, tmp_path, log):
    path = tmp_path / "cells.spice"
    path.write_text(RRL_NETLIST)
    monkeypatch.setattr(extract, "run_ngspice", lambda deck, name, folder: log)
    return extract.rrl_parameters("header.spice", str(path), str(tmp_path), 0.3)


def test_rrl_parameters_from_the_log(monkeypatch, tmp_path):
    values = rrl_values(monkeypatch, tmp_path, RRL_LOG)
    assert values["gm3"] == pytest.approx(2.96e-6, rel=1e-6)
    assert values["rrl_fold_c"] == pytest.approx(1.83e-14, rel=1e-9)
    assert (values["c_sense"], values["c_hold"]) == (2.84e-14, 2.06e-12)


@pytest.mark.parametrize("log", [
    RRL_LOG.replace("rrl_gm3_s = -2.96e-06 1.38e-09", "rrl_gm3_s = -2.96e-06"),
    RRL_LOG.replace("rrl_hold_f = 2.06e-12", "rrl_hold_f = "),
    RRL_LOG.replace("rrl_copy_difference_v = -1.9e-10", "rrl_copy_difference_v = 0.005"),
    RRL_LOG.replace("rrl_sense_f", "rrl_sense"),
])
def test_rrl_parameters_refuse_a_garbled_log_or_a_loop_off_zero(monkeypatch, tmp_path, log):
    with pytest.raises(extract.ExtractError):
        rrl_values(monkeypatch, tmp_path, log)


def test_agreement_is_a_magnitude_in_both_orders():
    params = parameters_with_extra(parameters())
    model_db = float(intcia.gain_db(100.0, params))
    for transistor in (model_db - 0.1, model_db + 0.1):
        figures = dict(bench.report(params, transistor))
        assert abs(figures["agreement_db"] - 0.1) < 1e-6


def parameters_with_extra(params):
    params.extra = {"cin_p": params.cin, "cin_n": params.cin, "cfb_p": params.cfb, "cfb_n": params.cfb,
                    "ota_input_c": 0.9e-12}
    return params


def test_bench_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1

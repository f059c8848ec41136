#!/usr/bin/env python3
"""Intcia model bench."""

import argparse
import json
import math
import os
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from model import extract, intcia  # noqa: E402
from model.extract import ROOT, ExtractError  # noqa: E402

TONE_HZ = 100.0
PARAMETER_FILE = "parameters.json"
MEASURE = ["gain", "--start", "8.75e-3", "--periods", "40", "--freq", "100"]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ExtractError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def parameters(header, netlist, folder, temp_c):
    """Model parameters from the block runs at this corner."""
    values = extract.network_parameters(header, netlist, folder)
    values.update(extract.ota_parameters(header, netlist, folder))
    values.update(extract.pseudo_parameters(header, netlist, folder))
    values.update(extract.rrl_parameters(header, netlist, folder, values["fold_v"]))

    # sum the capacitance at vg over both networks and the OTA input
    return intcia.Parameters(
        cin=values["cin"], cfb=values["cfb"], cvg=values["cvg_network"] + values["ota_input_c"],
        cin_bottom=values["cin_bottom"], cc=values["cc"], r_pseudo=values["r_pseudo"],
        r_switch_in=values["r_switch_in"], r_switch_fb=values["r_switch_fb"],
        fold_c=values["fold_c"], cascode_step=values["cascode_step"],
        ota_frequency=values["ota_frequency"], ota_gain=values["ota_gain"],
        noise_frequency=values["noise_frequency"], ota_noise=values["ota_noise"],
        ctest=values["ctest"], temp_c=temp_c,
        pseudo_frequency=values["pseudo_frequency"], pseudo_noise=values["pseudo_noise"],
        gm3=values["gm3"], c_sense=values["c_sense"], c_hold=values["c_hold"], rrl_fold_c=values["rrl_fold_c"],
        extra={name: values[name] for name in ("cin_p", "cin_n", "cfb_p", "cfb_n", "ota_input_c")})


def gain_deck(header, netlist, folder):
    """benches/gain.sp with the corner's models and cells."""
    return extract.whole_circuit_deck(os.path.join(ROOT, "benches", "gain.sp"), header, netlist, folder)


def transistor_gain(header, netlist, folder, minutes):
    extract.run_ngspice(gain_deck(header, netlist, folder), "gain", folder, minutes)
    print("measuring the transistor gain", file=sys.stderr, flush=True)
    printed, code = extract.run_measure(MEASURE, folder)
    if code != 0:
        raise ExtractError(f"benches/measure.py gain exited with {code}")
    return extract.echoed(printed, "gain_db")


def report(params, transistor_db):
    """Figures of the model against the transistors, as 'name = number' lines."""
    model_db = float(intcia.gain_db(TONE_HZ, params))
    low, high = intcia.band(params)
    figures = [
        ("cin_ff", params.cin * 1e15),
        ("cin_p_ff", params.extra["cin_p"] * 1e15),
        ("cin_n_ff", params.extra["cin_n"] * 1e15),
        ("cfb_ff", params.cfb * 1e15),
        ("ctest_ff", params.ctest * 1e15),
        ("cvg_ff", params.cvg * 1e15),
        ("ota_input_ff", params.extra["ota_input_c"] * 1e15),
        ("cc_pf", params.cc * 1e12),
        ("r_pseudo_gohm", params.r_pseudo * 1e-9),
        ("r_switch_in_kohm", params.r_switch_in * 1e-3),
        ("r_switch_fb_kohm", params.r_switch_fb * 1e-3),
        ("gm1_us", intcia.transconductance(params) * 1e6),
        ("ota_ugf_mhz", intcia.unity_frequency(params) * 1e-6),
        ("open_loop_100hz_db", 20 * math.log10(abs(complex(intcia.ota_gain(TONE_HZ, params))))),
        ("fold_ff", params.fold_c * 1e15),
        ("cascode_step_uv", params.cascode_step * 1e6),
        ("loading_100hz_db", 20 * math.log10(abs(complex(intcia.electrode_loading(TONE_HZ, params))))),
        ("settling_db", 20 * math.log10(intcia.edge_settling(params))),
        ("model_gain_db", model_db),
        ("transistor_gain_db", transistor_db),
        ("agreement_db", abs(model_db - transistor_db)),
        ("band_min_db", low),
        ("band_max_db", high),
        ("pseudo_noise_4khz_fa", float(numpy.sqrt(intcia.pseudo_current_squared(4000.0, params))) * 1e15),
        ("pseudo_thermal_4khz_fa", math.sqrt(2 * params.thermal / params.r_pseudo) * 1e15),
        ("noise_100hz_nv", float(intcia.input_noise_density(TONE_HZ, params)) * 1e9),
        ("noise_uvrms", intcia.integrated_noise(params) * 1e6),
        ("gm3_us", params.gm3 * 1e6),
        ("sense_ff", params.c_sense * 1e15),
        ("hold_pf", params.c_hold * 1e12),
        ("rrl_fold_ff", params.rrl_fold_c * 1e15),
        ("rrl_loop_gain", intcia.loop_gain(params)),
        ("rrl_loop_hz", intcia.loop_frequency(params)),
        ("ripple_per_mv_mv", intcia.ripple_peak(params, 1e-3, loop=False) * 1e3),
        ("ripple_loop_per_mv_mv", intcia.ripple_peak(params, 1e-3) * 1e3),
        ("residual_offset_uv", abs(intcia.residual_offset(params)) * 1e6),
    ]
    return figures


def parameter_figures(params):
    """A few figures of the filled parameters, as 'name = number' pairs."""
    return [
        ("cin_ff", params.cin * 1e15),
        ("cfb_ff", params.cfb * 1e15),
        ("cin_bottom_ff", params.cin_bottom * 1e15),
        ("cc_pf", params.cc * 1e12),
        ("gm1_us", intcia.transconductance(params) * 1e6),
        ("model_gain_db", float(intcia.gain_db(TONE_HZ, params))),
        ("gm3_us", params.gm3 * 1e6),
        ("rrl_loop_hz", intcia.loop_frequency(params)),
        ("ripple_per_mv_mv", intcia.ripple_peak(params, 1e-3, loop=False) * 1e3),
        ("ripple_loop_per_mv_mv", intcia.ripple_peak(params, 1e-3) * 1e3),
        ("noise_100hz_nv", float(intcia.input_noise_density(TONE_HZ, params)) * 1e9),
    ]


def print_figures(figures):
    """Print 'name = number' lines, refusing any that is not finite."""
    for name, value in figures:
        if not math.isfinite(value):
            print(f"model bench: {name} is not finite", file=sys.stderr)
            return False
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return True


def write_parameters(params, folder):
    with open(os.path.join(folder, PARAMETER_FILE), "w") as handle:
        json.dump(params.to_dict(), handle, allow_nan=False)


def load_parameters(path):
    with open(path) as handle:
        return intcia.Parameters.from_dict(json.load(handle))


def parameters_only():
    """Block runs alone, with the filled parameters written to parameters.json."""
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        params = parameters(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], folder, float(env["SIGNOFF_TEMP"]))
        figures = parameter_figures(params)
        write_parameters(params, folder)
    except (ExtractError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    if not print_figures(figures):
        return 1
    print(f"note: model parameters from block runs at this corner, written to {PARAMETER_FILE}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Intcia model against the transistors at one corner")
    parser.add_argument("--minutes", type=float, default=40, help="time-out of the chopping transient")
    parser.add_argument("--parameters-only", action="store_true",
                        help="run the block runs alone and write the parameters, without the chopping transient")
    args = parser.parse_args(argv)
    if args.parameters_only:
        return parameters_only()
    try:
        env = environment()
        folder = env["SIGNOFF_DIR"]
        header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
        params = parameters(header, netlist, folder, float(env["SIGNOFF_TEMP"]))
        write_parameters(params, folder)
        print("running the chopping transient at 100 Hz", file=sys.stderr, flush=True)
        transistor_db = transistor_gain(header, netlist, folder, args.minutes)
        figures = report(params, transistor_db)
    except (ExtractError, ValueError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    if not print_figures(figures):
        return 1
    print("note: the model's noise is an estimate from .noise of the held OTA, folded by the chopper; "
          "ngspice has no periodic noise analysis")
    print("note: model figures from block runs at this corner, transistor gain from the whole circuit "
          "with the extracted OTA")
    return 0


if __name__ == "__main__":
    sys.exit(main())

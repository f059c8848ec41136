"""Block runs behind the Intcia model parameters."""

import math
import os
import re
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
RRL_ZERO_V = 1e-3
ERRORS = ("error", "singular matrix", "timestep too small", "no convergence", "doanalyses")


class ExtractError(Exception):
    pass


# Deck assembly

def compose(title_deck, header, netlist, params=None, extra=()):
    """A run deck: the title line, the corner header, the cells, then the deck body."""
    with open(title_deck) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise ExtractError(f"{title_deck}: empty deck")
    head = [lines[0], f".include {header}", f".include {netlist}"]
    head += list(extra)
    if params:
        head.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    return "\n".join(head + lines[1:]) + "\n"


def run_ngspice(deck_text, name, folder, minutes=10):
    """Run one deck in batch mode and return its log, refusing any failure."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck_text)
    print(f"running {name} deck", file=sys.stderr, flush=True)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=60 * minutes)
    except FileNotFoundError:
        raise ExtractError("ngspice is not on the PATH")
    except subprocess.TimeoutExpired:
        raise ExtractError(f"{name}: ngspice ran past {minutes} min")
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise ExtractError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in ERRORS) and "warning" not in lowered:
            raise ExtractError(f"{name}: '{line.strip()}'")
    return log


def whole_circuit_deck(bench, header, netlist, folder):
    """A whole-circuit bench deck with the corner's models and cells, run in folder.

    d_cosim reads the logic's path relative to the run folder, so the top
    level is written there with the logic linked beside it."""
    link = os.path.join(folder, "ia_ctrl.vvp")
    target = os.path.join(ROOT, "build", "ia_ctrl.vvp")
    if not os.path.exists(target):
        raise ExtractError(f"{target}: the logic is not built (make build)")
    if os.path.lexists(link):
        os.remove(link)
    os.symlink(target, link)

    with open(os.path.join(ROOT, "cells", "intcia.sp")) as handle:
        top = handle.read().replace("$ROOT/build/ia_ctrl.vvp", "./ia_ctrl.vvp").replace("$ROOT", ROOT)
    with open(os.path.join(folder, "intcia.sp"), "w") as handle:
        handle.write(top)

    with open(bench) as handle:
        lines = handle.read().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.include\s+\$ROOT/cells/intcia\.sp\s*$", line, re.IGNORECASE):
            line = ".include intcia.sp"
        body.append(line.replace("$ROOT", ROOT))
    if ".include intcia.sp" not in body:
        raise ExtractError(f"{bench} no longer includes the top level")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def run_measure(arguments, folder):
    """benches/measure.py on the records of a run folder; its printed figures and its exit code."""
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py")] + arguments,
                            cwd=ROOT, capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=folder))
    sys.stderr.write(result.stderr)
    return result.stdout, result.returncode


# Parsing

def echoed(log, name, count=1):
    """Values of the line 'name = v1 [v2]' that a deck echoed, exactly once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(.*)$", re.MULTILINE)
    found = pattern.findall(log)
    if len(found) != 1:
        raise ExtractError(f"'{name} = ...' printed {len(found)} times, expected once")
    words = found[0].replace(",", " ").split()
    if len(words) != count or not all(re.fullmatch(NUMBER, word) for word in words):
        raise ExtractError(f"'{name} = {found[0].strip()}' is not {count} number(s)")
    values = [float(word) for word in words]
    if not all(math.isfinite(value) for value in values):
        raise ExtractError(f"'{name}' is not finite")
    return values[0] if count == 1 else values


def table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.exists(path):
        raise ExtractError(f"{path}: not written")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not rows:
        raise ExtractError(f"{path}: no rows")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError:
        raise ExtractError(f"{path}: a value is not a number")
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ExtractError(f"{path}: rows do not match the header {header}")
    if not numpy.all(numpy.isfinite(data)):
        raise ExtractError(f"{path}: a value is not finite")
    columns = {word.lower(): data[:, index] for index, word in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ExtractError(f"{path}: no column {', '.join(missing)}")
    return [columns[name.lower()] for name in names]


def miller_size(netlist):
    """Width and length of the largest cap_cmim inside ia_ota."""
    with open(netlist) as handle:
        text = handle.read()
    match = re.search(r"^\.subckt\s+ia_ota\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise ExtractError(f"{netlist}: no subcircuit ia_ota")
    best = None
    for line in match.group(1).splitlines():
        if not re.search(r"\bcap_cmim\b", line, re.IGNORECASE):
            continue
        width = re.search(rf"\bw\s*=\s*({NUMBER})u\b", line, re.IGNORECASE)
        length = re.search(rf"\bl\s*=\s*({NUMBER})u\b", line, re.IGNORECASE)
        if not (width and length):
            raise ExtractError(f"{netlist}: cap_cmim without w and l in um: {line.strip()}")
        size = (float(width.group(1)), float(length.group(1)))
        if best is None or size[0] * size[1] > best[0] * best[1]:
            best = size
    if best is None:
        raise ExtractError(f"{netlist}: no cap_cmim in ia_ota")
    return best


def capacitor_size(netlist, cell, instance):
    """Width and length in um of one cap_cmim instance inside a subcircuit."""
    with open(netlist) as handle:
        text = handle.read()
    bodies = re.findall(rf"^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if len(bodies) != 1:
        raise ExtractError(f"{netlist}: {len(bodies)} subcircuits {cell}, expected one")
    found = [line for line in bodies[0].splitlines()
             if re.match(rf"\s*{re.escape(instance)}\s", line, re.IGNORECASE) and re.search(r"\bcap_cmim\b", line, re.IGNORECASE)]
    if len(found) != 1:
        raise ExtractError(f"{netlist}: {len(found)} cap_cmim named {instance} in {cell}, expected one")
    width = re.search(rf"\bw\s*=\s*({NUMBER})u\b", found[0], re.IGNORECASE)
    length = re.search(rf"\bl\s*=\s*({NUMBER})u\b", found[0], re.IGNORECASE)
    if not (width and length):
        raise ExtractError(f"{netlist}: cap_cmim without w and l in um: {found[0].strip()}")
    return float(width.group(1)), float(length.group(1))


# Parameter runs

def ota_parameters(header, netlist, folder):
    log = run_ngspice(compose(os.path.join(DECKS, "ota.sp"), header, netlist), "ota", folder)
    frequency, gain_re, gain_im, yin_re, yin_im = table(
        os.path.join(folder, "ota_ac.dat"), ["frequency", "gain_re", "gain_im", "yin_re", "yin_im"])
    noise_frequency, noise = table(os.path.join(folder, "ota_noise.dat"), ["frequency", "noise_vd"])
    fold_p = echoed(log, "fold_p_y", 2)
    fold_n = echoed(log, "fold_n_y", 2)
    omega = 2 * math.pi * 1e6
    return {
        "ota_frequency": frequency,
        "ota_gain": gain_re + 1j * gain_im,
        "ota_input_c": float(numpy.interp(1e3, frequency, yin_im / (2 * math.pi * frequency))),
        "noise_frequency": noise_frequency,
        "ota_noise": noise,
        "fold_c": (fold_p[1] + fold_n[1]) / (2 * omega),
        "cascode_step": echoed(log, "ota_cascode_step_v"),
        "ota_out": echoed(log, "ota_out_v"),
        "fold_v": echoed(log, "ota_fold_v"),
    }


def pseudo_parameters(header, netlist, folder):
    run_ngspice(compose(os.path.join(DECKS, "pseudo.sp"), header, netlist), "pseudo", folder)
    frequency, current = table(os.path.join(folder, "pseudo_noise.dat"), ["frequency", "pseudo_current"])
    return {"pseudo_frequency": frequency, "pseudo_noise": current}


def network_parameters(header, netlist, folder):
    width, length = miller_size(netlist)
    deck = compose(os.path.join(DECKS, "network.sp"), header, netlist,
                   params={"comp_w": f"{width}u", "comp_l": f"{length}u"})
    log = run_ngspice(deck, "network", folder)
    values = {name: echoed(log, name) for name in (
        "cin_p_f", "cin_n_f", "cin_p_load_f", "cin_n_load_f", "rsw_in_p_ohm", "rsw_in_n_ohm",
        "cfb_p_f", "cfb_n_f", "rsw_fb_ohm", "ctest_f", "rpseudo_ohm", "cvg_net_f", "cc_f")}
    return {
        "cin": (values["cin_p_f"] + values["cin_n_f"]) / 2,
        "cin_p": values["cin_p_f"],
        "cin_n": values["cin_n_f"],
        "cin_bottom": (values["cin_p_load_f"] + values["cin_n_load_f"]) / 2
        - (values["cin_p_f"] + values["cin_n_f"]) / 2,
        "cfb": (values["cfb_p_f"] + values["cfb_n_f"]) / 2,
        "cfb_p": values["cfb_p_f"],
        "cfb_n": values["cfb_n_f"],
        "ctest": values["ctest_f"],
        "cvg_network": values["cvg_net_f"],
        "r_switch_in": (values["rsw_in_p_ohm"] + values["rsw_in_n_ohm"]) / 2,
        "r_switch_fb": values["rsw_fb_ohm"],
        "r_pseudo": values["rpseudo_ohm"],
        "cc": values["cc_f"],
    }


def rrl_parameters(header, netlist, folder, fold_v):
    sense_w, sense_l = capacitor_size(netlist, "ia_rrl", "xc_sense_p")
    hold_w, hold_l = capacitor_size(netlist, "ia_rrl", "xc_hold_p")
    deck = compose(os.path.join(DECKS, "rrl.sp"), header, netlist, params={
        "sense_w": f"{sense_w}u", "sense_l": f"{sense_l}u", "hold_w": f"{hold_w}u", "hold_l": f"{hold_l}u",
        "fold_v": f"{fold_v:.6g}"})
    log = run_ngspice(deck, "rrl", folder)

    # refuse a loop that is not at zero correction
    difference = echoed(log, "rrl_copy_difference_v")
    if abs(difference) > RRL_ZERO_V:
        raise ExtractError(f"rrl: the copies differ by {difference * 1e3:.3g} mV, not at zero correction")

    gm3 = echoed(log, "rrl_gm3_s", 2)
    return {
        "gm3": abs(complex(gm3[0], gm3[1])),
        "rrl_fold_c": (echoed(log, "rrl_fold_p_f") + echoed(log, "rrl_fold_n_f")) / 2,
        "c_sense": echoed(log, "rrl_sense_f"),
        "c_hold": echoed(log, "rrl_hold_f"),
    }

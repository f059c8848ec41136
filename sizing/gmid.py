#!/usr/bin/env python3
"""gm/ID tables for the sg13_lv devices"""

import argparse
import os
import subprocess
import sys
import tempfile
import time

import numpy as np

PDK_ROOT = os.environ.get("PDK_ROOT", "")
MODELS = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")

CORNERS = {
    "tt": {"mos": "mos_tt", "vdd": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "vdd": 1.08, "temp": 70},
    "cold": {"mos": "mos_ss", "vdd": 1.08, "temp": 0},
}

LENGTHS_UM = [0.13, 0.5, 1.0, 2.0, 3.0, 4.0, 8.0, 40.0]
WIDTH_UM = 10.0
SWITCH_WIDTH_UM = 1.0
SWITCH_LENGTH_UM = 0.13
SWITCH_VDS = 0.01
STEP = 0.01

DEVICE_COLUMNS = ["ids", "gm", "gds", "cgg", "vth", "vdss"]
TABLE_HEADER = ["vgs", "id_w", "gm_id", "gm_gds", "gds_id", "ft", "vstar", "vdsat", "vth"]


def spiceinit():
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    for name in ("psp103.osdi", "r3_cmc.osdi"):
        lines.append(f"osdi '{os.path.join(MODELS, 'osdi', name)}'")
    return "\n".join(lines) + "\n"


def device_name(kind, length):
    return f"x{kind}{int(round(length * 1000))}"


def sweep_deck(corner, vds, data_file):
    setup = CORNERS[corner]
    vdd = setup["vdd"]
    lines = [
        f"* gm/ID sweep, {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib {setup['mos']}",
        f".temp {setup['temp']}",
        "vgs g 0 0",
        "egp gp 0 g 0 -1",
        f"vdn dn 0 {vds}",
        f"vdp dp 0 {-vds}",
    ]
    saves = []
    for length in LENGTHS_UM:
        for kind, gate, drain, model in (("n", "g", "dn", "sg13_lv_nmos"), ("p", "gp", "dp", "sg13_lv_pmos")):
            name = device_name(kind, length)
            lines.append(f"{name} {drain} {gate} 0 0 {model} w={WIDTH_UM}u l={length}u ng=1")
            internal = f"n.{name}.n{model}"
            saves += [f"@{internal}[{column}]" for column in DEVICE_COLUMNS]
    lines += [
        ".control",
        "save " + " ".join(saves),
        f"dc vgs 0 {vdd} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} " + " ".join(saves),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def switch_deck(corner, data_file):
    setup = CORNERS[corner]
    vdd = setup["vdd"]
    size = f"w={SWITCH_WIDTH_UM}u l={SWITCH_LENGTH_UM}u ng=1"

    # NMOS gate at VDD, PMOS gate at VSS, bulk at the rail or tied to the source
    lines = [
        f"* switch on-resistance, {corner}",
        f".lib {MODELS}/models/cornerMOSlv.lib {setup['mos']}",
        f".temp {setup['temp']}",
        f"vdd vdd 0 {vdd}",
        "vs s 0 0",
        f"ed d 0 s 0 1",
        f"vds dx d {SWITCH_VDS}",
        "vmnr dnr dx 0",
        "vmns dns dx 0",
        "vmpr dpr dx 0",
        "vmps dps dx 0",
        f"xnr dnr vdd s 0 sg13_lv_nmos {size}",
        f"xns dns vdd s s sg13_lv_nmos {size}",
        f"xpr dpr 0 s vdd sg13_lv_pmos {size}",
        f"xps dps 0 s s sg13_lv_pmos {size}",
        ".control",
        f"dc vs 0 {vdd} {STEP}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {data_file} i(vmnr) i(vmns) i(vmpr) i(vmps)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_ngspice(deck_text, deck_path, workdir):
    with open(deck_path, "w") as handle:
        handle.write(deck_text)
    result = subprocess.run(["ngspice", "-b", deck_path], cwd=workdir,
                            capture_output=True, text=True)
    if result.returncode != 0 or "Error" in result.stdout + result.stderr:
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise RuntimeError(f"ngspice failed on {os.path.basename(deck_path)}")


def read_wrdata(path):
    with open(path) as handle:
        header = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] == 0:
        raise RuntimeError(f"no data in {path}")
    return header, data


def write_csv(path, header, rows):
    with open(path, "w") as handle:
        handle.write(",".join(header) + "\n")
        for row in rows:
            handle.write(",".join(f"{value:.6g}" for value in row) + "\n")


def gmid_tables(corner, vds, workdir, out_dir):
    data_file = os.path.join(workdir, f"sweep_{corner}.txt")
    run_ngspice(sweep_deck(corner, vds, data_file), os.path.join(workdir, f"sweep_{corner}.sp"), workdir)
    header, data = read_wrdata(data_file)
    vgs = data[:, 0]
    written = []
    for length in LENGTHS_UM:
        for kind, model in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
            internal = f"n.{device_name(kind, length)}.n{model}"
            columns = {}
            for column in DEVICE_COLUMNS:
                columns[column] = data[:, header.index(f"@{internal}[{column}]")]
            ids = np.abs(columns["ids"])
            valid = ids > 1e-15
            gm = np.abs(columns["gm"])
            gds = np.abs(columns["gds"])
            cgg = np.abs(columns["cgg"])
            rows = []
            for index in np.nonzero(valid)[0]:
                gm_id = gm[index] / ids[index]
                rows.append([
                    vgs[index],
                    ids[index] / WIDTH_UM,
                    gm_id,
                    gm[index] / gds[index] if gds[index] > 0 else float("inf"),
                    gds[index] / ids[index],
                    gm[index] / (2 * np.pi * cgg[index]) if cgg[index] > 0 else 0.0,
                    2 / gm_id,
                    abs(columns["vdss"][index]),
                    abs(columns["vth"][index]),
                ])
            name = f"{model}_{corner}_l{length:g}.csv"
            write_csv(os.path.join(out_dir, name), TABLE_HEADER, rows)
            written.append(name)
    return written


def switch_table(corner, workdir, out_dir):
    data_file = os.path.join(workdir, f"switch_{corner}.txt")
    run_ngspice(switch_deck(corner, data_file), os.path.join(workdir, f"switch_{corner}.sp"), workdir)
    _, data = read_wrdata(data_file)
    squares = SWITCH_WIDTH_UM / SWITCH_LENGTH_UM
    rows = []
    for row in data:
        resistances = [SWITCH_VDS / abs(current) * squares if abs(current) > 1e-18 else float("inf")
                       for current in row[1:5]]
        rows.append([row[0]] + resistances)
    name = f"switch_ron_{corner}.csv"
    write_csv(os.path.join(out_dir, name),
              ["vs", "nmos_bulk_vss", "nmos_bulk_source", "pmos_bulk_vdd", "pmos_bulk_source"], rows)
    return name


def main():
    parser = argparse.ArgumentParser(description="sweep gm/ID tables of sg13_lv_nmos and sg13_lv_pmos")
    parser.add_argument("--vds", type=float, default=0.4, help="fixed |Vds| of the sweep in volts")
    parser.add_argument("--out", default=os.path.join("build", "gmid"))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    args = parser.parse_args()

    # refuse to run without the kit
    if not PDK_ROOT or not os.path.isdir(MODELS):
        sys.exit(f"gmid: no kit models at '{MODELS}' (set PDK_ROOT)")

    os.makedirs(args.out, exist_ok=True)
    start = time.time()
    with tempfile.TemporaryDirectory(prefix="gmid_") as workdir:
        with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
            handle.write(spiceinit())
        for corner in args.corners:
            print(f"gmid: sweeping {corner} at |Vds| = {args.vds} V", flush=True)
            try:
                written = gmid_tables(corner, args.vds, workdir, args.out)
                written.append(switch_table(corner, workdir, args.out))
            except (RuntimeError, ValueError) as error:
                print(f"gmid: {corner} failed: {error}", file=sys.stderr)
                return 1
            print(f"gmid: {corner} wrote {len(written)} tables", flush=True)
    print(f"gmid: done in {time.time() - start:.1f} s, tables in {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# Intcia OTA core layout

import os
import sys

import gdstk

from rows import Kit, Plan, draw_bus, draw_capacitor, draw_ring, draw_rows, draw_shields

# size each unit: kit device, w and l in um, fingers
# The tail is drawn as two units and each sink as seven, so that netgen's
# parallel merge gives the schematic's 24u/4u ng=24 and 6.02u/40u ng=14.
SIZES = {
    "tail": ("pmos", 12, 4, 12),
    "pair": ("pmos", 30, 3, 3),
    "dummy": ("pmos", 10, 3, 1),
    "sink": ("nmos", 0.86, 40, 2),
    "chop_n": ("nmos", 1, 0.13, 1),
    "casc_n": ("nmos", 16, 12, 2),
    "inv_n": ("nmos", 0.3, 0.13, 1),
    "casc_p": ("pmos", 12, 6, 2),
    "mirror": ("pmos", 1.9, 16, 2),
    "chop_p": ("pmos", 1, 0.13, 1),
    "inv_p": ("pmos", 0.6, 0.13, 1),
    "out": ("pmos", 0.32, 4, 1),
    "null": ("pmos", 0.32, 5.33, 1),
    "load": ("nmos", 8, 8, 1),
    "off_n": ("nmos", 0.3, 0.5, 1),
    "off_p": ("pmos", 0.3, 0.5, 1),
    "en_p": ("pmos", 0.6, 0.5, 1),
}
CC_SIDE = 73

# order the rows, top to bottom: (name, [(well or tap net, [(unit, name, source, drain, gate)])])
# Source and drain alternate along the fingers, starting with the source.
PAIR_TOP = [("dummy", "dummy_1", "tail", "tail", "tail"),
            ("pair", "in_p1", "tail", "fold_p", "VGP"),
            ("pair", "in_n1", "tail", "fold_n", "VGN"),
            ("pair", "in_n2", "tail", "fold_n", "VGN"),
            ("pair", "in_p2", "tail", "fold_p", "VGP"),
            ("dummy", "dummy_2", "tail", "tail", "tail")]
PAIR_BOTTOM = [("dummy", "dummy_3", "tail", "tail", "tail"),
               ("pair", "in_n3", "tail", "fold_n", "VGN"),
               ("pair", "in_p3", "tail", "fold_p", "VGP"),
               ("pair", "in_p4", "tail", "fold_p", "VGP"),
               ("pair", "in_n4", "tail", "fold_n", "VGN"),
               ("dummy", "dummy_4", "tail", "tail", "tail")]
SINK_ORDER = "pnnppnnppnnppn"

ROWS = [
    ("tail", [("VDD", [("en_p", "inv_p_en", "VDD", "en_n", "EN"),
                       ("off_p", "off_diode", "VDD", "diode", "EN"),
                       ("off_p", "off_stage1", "VDD", "stage1", "EN"),
                       ("tail", "tail_a", "VDD", "tail", "VBP"),
                       ("tail", "tail_b", "VDD", "tail", "VBP")])]),
    ("mirror", [("VDD", [("inv_p", "inv_p_pi", "VDD", "pi_n", "PI"),
                         ("inv_p", "inv_p_pib", "VDD", "pib_n", "PIB"),
                         ("mirror", "mirror_a", "VDD", "mirror_a", "diode"),
                         ("chop_p", "chop_ad", "mirror_a", "top_d", "pi_n"),
                         ("chop_p", "chop_ao", "mirror_a", "top_o", "pib_n"),
                         ("casc_p", "casc_pd", "top_d", "diode", "VCP"),
                         ("casc_p", "casc_po", "top_o", "stage1", "VCP"),
                         ("chop_p", "chop_bo", "mirror_b", "top_o", "pi_n"),
                         ("chop_p", "chop_bd", "mirror_b", "top_d", "pib_n"),
                         ("mirror", "mirror_b", "VDD", "mirror_b", "diode")])]),
    ("output", [("VDD", [("out", f"out{k}", "VDD", "OUT", "stage1") for k in range(1, 5)]
                 + [("out", "rep_out", "VDD", "replica", "replica")]),
                ("stage1", [("null", f"null{k}", "stage1", "comp", "IREP") for k in range(1, 4)]),
                ("replica", [("null", "rep_null", "replica", "IREP", "IREP")])]),
    ("pair_top", [("tail", PAIR_TOP)]),
    ("pair_bottom", [("tail", PAIR_BOTTOM)]),
    ("nchop", [("VSS", [("chop_n", "chop_po", "fold_p", "casc_o", "PI"),
                        ("chop_n", "chop_pd", "fold_p", "casc_d", "PIB"),
                        ("casc_n", "casc_nd", "casc_d", "diode", "VCN"),
                        ("casc_n", "casc_no", "casc_o", "stage1", "VCN"),
                        ("chop_n", "chop_no", "fold_n", "casc_o", "PIB"),
                        ("chop_n", "chop_nd", "fold_n", "casc_d", "PI")])]),
    ("load", [("VSS", [("inv_n", "inv_n_pi", "VSS", "pi_n", "PI"),
                       ("inv_n", "inv_n_pib", "VSS", "pib_n", "PIB"),
                       ("off_n", "inv_n_en", "VSS", "en_n", "EN"),
                       ("off_n", "off_tail", "VSS", "tail", "en_n")]
               + [("load", f"load{k}", "VSS", "OUT", "VB2") for k in range(1, 5)])]),
] + [(f"sink{k}", [("VSS", [("sink", f"sink_{side}{k}", "VSS", "fold_" + side, "VBN")])])
     for k, side in enumerate(SINK_ORDER)]
RING_ROWS = ("pair_top", "pair_bottom")
BESIDE_CC = ("output",)

PORTS = "VGP VGN OUT PI PIB VBP VBN VCP VCN VB2 IREP EN fold_p fold_n VDD VSS".split()
INNER = "tail casc_d casc_o diode stage1 mirror_a mirror_b top_d top_o pi_n pib_n en_n replica comp".split()

# order the bus columns, nearest the devices first
# VGP and VGN each sit between quiet columns, and the phase lines and OUT lie
# farthest out, so that they pass both halves alike. The columns beside
# fold_p and fold_n run the whole height of the bus, because a crossing line
# couples less into a column that has a neighbour at that height.
FULL_HEIGHT = ("VSS", "tail")
COLUMNS = ("VDD VGP VBN VGN VCN VCP VB2 VBP IREP VSS fold_p fold_n tail casc_d casc_o diode stage1 "
           "top_d top_o mirror_a mirror_b replica comp EN en_n PI PIB pi_n pib_n OUT").split()

# sort the channel tracks
# Lines that swing (phases, enable, OUT) are kept apart from the high-impedance
# nets of the signal path by a quiet track, a VSS shield where the channel has
# no supply or bias line of its own.
# Matched nets go in pairs, the folding nodes farthest from the swinging lines.
NOISY = set("PI PIB pi_n pib_n EN en_n OUT comp".split())
SENSITIVE = "fold_p fold_n VGP VGN casc_o casc_d top_o top_d mirror_a mirror_b diode stage1".split()

PLAN = Plan(SIZES, ROWS, PORTS, INNER, COLUMNS, SENSITIVE, NOISY, ring_rows=RING_ROWS, beside=BESIDE_CC,
            full_height=FULL_HEIGHT)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ia_ota.gds"
    folder = os.path.join(os.path.dirname(out), "pcells")
    os.makedirs(folder, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library, folder)
    top = library.new_cell("ia_ota")

    rows, channels, points = draw_rows(PLAN, top, kit)
    draw_ring(PLAN, top, rows, points)
    draw_shields(PLAN, channels, points)

    print("drawing Cc")
    right = max(g["x1"] for row in rows for g in row["groups"])
    draw_capacitor(top, kit, CC_SIDE, right + 8, -2 - CC_SIDE, points, "comp", "OUT")

    print("drawing bus")
    draw_bus(PLAN, top, points)

    library.write_gds(out)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(top.references)} devices")


if __name__ == "__main__":
    main()

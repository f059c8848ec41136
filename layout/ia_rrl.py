# Intcia ripple-reduction loop layout

import os
import sys

import gdstk

from rows import Kit, Plan, draw_bus, draw_capacitor, draw_rows, draw_shields

# size each unit: kit device, w and l in um, fingers
SIZES = {
    "inv_n": ("nmos", 0.15, 0.13, 1),
    "inv_p": ("pmos", 0.3, 0.13, 1),
    "nor_p": ("pmos", 0.6, 0.13, 1),
    "switch_n": ("nmos", 0.15, 0.13, 1),
    "switch_p": ("pmos", 0.15, 0.13, 1),
    "copy_n": ("nmos", 0.5, 0.13, 1),
    "copy_p": ("pmos", 0.5, 0.13, 1),
    "reset": ("nmos", 1, 0.13, 1),
    "tail": ("pmos", 1, 4, 1),
    "pair": ("pmos", 20, 5, 2),
    "return": ("nmos", 0.43, 40, 1),
    "steer": ("nmos", 0.3, 0.13, 1),
}

# capacitors, top to bottom: (side in um, top plate, bottom plate)
# The small pairs lie farthest from the rows' quiet end, and each matched
# pair sits one above the other.
CAPACITORS = [(4.3, "sense_p", "OUT"), (4.3, "sense_n", "OUT"),
              (4.3, "fast_p", "OUT"), (4.3, "fast_n", "OUT"),
              (18, "copy_p", "VSS"), (18, "copy_n", "VSS"),
              (37, "store_p", "VSS"), (37, "store_n", "VSS")]
CAPACITOR_GAP = 6.0

# order the rows, top to bottom: (name, [(well or tap net, [(unit, name, source, drain, gate)])])
ROWS = [
    ("logic_p", [("VDD", [("inv_p", "inv_en_p", "VDD", "en_n", "EN"),
                          ("inv_p", "inv_hold_p", "VDD", "hold_n", "HOLD"),
                          ("inv_p", "inv_acq_p", "VDD", "acq_n", "ACQUIRE"),
                          ("nor_p", "nor_s1_p", "VDD", "nor_s1", "PIB"),
                          ("nor_p", "nor_s2_p", "nor_s1", "nor_s2", "PARK"),
                          ("nor_p", "nor_s3_p", "nor_s2", "straight", "HOLD"),
                          ("inv_p", "inv_s_p", "VDD", "straight_n", "straight"),
                          ("nor_p", "nor_c1_p", "VDD", "nor_c1", "PI"),
                          ("nor_p", "nor_c2_p", "nor_c1", "nor_c2", "PARK"),
                          ("nor_p", "nor_c3_p", "nor_c2", "crossed", "HOLD"),
                          ("inv_p", "inv_c_p", "VDD", "crossed_n", "crossed"),
                          ("nor_p", "lat_s1_p", "VDD", "lat_s", "crossed"),
                          ("nor_p", "lat_s2_p", "lat_s", "last_s", "last_c"),
                          ("nor_p", "lat_c1_p", "VDD", "lat_c", "straight"),
                          ("nor_p", "lat_c2_p", "lat_c", "last_c", "last_s"),
                          ("nor_p", "nor_t4_p", "VDD", "nor_t4", "last_s"),
                          ("nor_p", "nor_t1_p", "nor_t4", "nor_t", "straight"),
                          ("nor_p", "nor_t2_p", "nor_t", "transfer", "crossed"),
                          ("inv_p", "nor_t3_p", "VDD", "transfer", "EN"),
                          ("inv_p", "inv_t_p", "VDD", "transfer_n", "transfer")])]),
    ("logic_n", [("VSS", [("inv_n", "inv_en_n", "VSS", "en_n", "EN"),
                          ("inv_n", "inv_hold_n", "VSS", "hold_n", "HOLD"),
                          ("inv_n", "inv_acq_n", "VSS", "acq_n", "ACQUIRE"),
                          ("inv_n", "nor_s1_n", "VSS", "straight", "PIB"),
                          ("inv_n", "nor_s2_n", "VSS", "straight", "PARK"),
                          ("inv_n", "nor_s3_n", "VSS", "straight", "HOLD"),
                          ("inv_n", "inv_s_n", "VSS", "straight_n", "straight"),
                          ("inv_n", "nor_c1_n", "VSS", "crossed", "PI"),
                          ("inv_n", "nor_c2_n", "VSS", "crossed", "PARK"),
                          ("inv_n", "nor_c3_n", "VSS", "crossed", "HOLD"),
                          ("inv_n", "inv_c_n", "VSS", "crossed_n", "crossed"),
                          ("inv_n", "lat_s1_n", "VSS", "last_s", "crossed"),
                          ("inv_n", "lat_s2_n", "VSS", "last_s", "last_c"),
                          ("inv_n", "lat_c1_n", "VSS", "last_c", "straight"),
                          ("inv_n", "lat_c2_n", "VSS", "last_c", "last_s"),
                          ("inv_n", "nor_t3_n", "VSS", "nor_t_foot", "EN"),
                          ("inv_n", "nor_t1_n", "nor_t_foot", "transfer", "straight"),
                          ("inv_n", "nor_t2_n", "nor_t_foot", "transfer", "crossed"),
                          ("inv_n", "nor_t4_n", "nor_t_foot", "transfer", "last_s"),
                          ("inv_n", "inv_t_n", "VSS", "transfer_n", "transfer")])]),
    ("switch_p", [("sense_p", [("switch_p", "sw_pp_p", "sense_p", "store_p", "straight_n"),
                               ("switch_p", "sw_pr_p", "sense_p", "VREF", "crossed_n")]),
                  ("fast_p", [("switch_p", "acq_p_p", "fast_p", "sense_p", "acq_n"),
                              ("switch_p", "rest_p_p", "fast_p", "VREF", "ACQUIRE")]),
                  ("fast_n", [("switch_p", "rest_n_p", "fast_n", "VREF", "ACQUIRE"),
                              ("switch_p", "acq_n_p", "fast_n", "sense_n", "acq_n")]),
                  ("sense_n", [("switch_p", "sw_nr_p", "sense_n", "VREF", "straight_n"),
                               ("switch_p", "sw_nn_p", "sense_n", "store_n", "crossed_n")])]),
    ("switch_n", [("sense_p", [("switch_n", "sw_pp_n", "sense_p", "store_p", "straight"),
                               ("switch_n", "sw_pr_n", "sense_p", "VREF", "crossed")]),
                  ("fast_p", [("switch_n", "acq_p_n", "fast_p", "sense_p", "ACQUIRE"),
                              ("switch_n", "rest_p_n", "fast_p", "VREF", "acq_n")]),
                  ("fast_n", [("switch_n", "rest_n_n", "fast_n", "VREF", "acq_n"),
                              ("switch_n", "acq_n_n", "fast_n", "sense_n", "ACQUIRE")]),
                  ("sense_n", [("switch_n", "sw_nr_n", "sense_n", "VREF", "straight"),
                               ("switch_n", "sw_nn_n", "sense_n", "store_n", "crossed")])]),
    ("copy_p", [("VDD", [("copy_p", "tr_p_p", "store_p", "copy_p", "transfer_n"),
                         ("copy_p", "tr_n_p", "store_n", "copy_n", "transfer_n")])]),
    ("copy_n", [("VSS", [("copy_n", "tr_p_n", "store_p", "copy_p", "transfer"),
                         ("copy_n", "tr_n_n", "store_n", "copy_n", "transfer")]),
                ("VREF", [("reset", "reset_sp", "VREF", "sense_p", "en_n"),
                          ("reset", "reset_p", "VREF", "store_p", "en_n"),
                          ("reset", "reset_n", "VREF", "store_n", "en_n"),
                          ("reset", "reset_sn", "VREF", "sense_n", "en_n")])]),
    ("pair", [("VDD", [("tail", "tail_1", "VDD", "g3_tail", "VBP"),
                       ("tail", "tail_2", "VDD", "g3_tail", "VBP")]),
              ("g3_tail", [("pair", "g3_p", "g3_tail", "drain_p", "copy_n"),
                           ("pair", "g3_n", "g3_tail", "drain_n", "copy_p")])]),
    ("steer", [("VSS", [("steer", "st_p", "drain_p", "FOLDP", "hold_n"),
                        ("steer", "dump_p", "drain_p", "VSS", "HOLD"),
                        ("steer", "rs_p", "return_p", "FOLDP", "hold_n"),
                        ("steer", "rs_n", "return_n", "FOLDN", "hold_n"),
                        ("steer", "dump_n", "drain_n", "VSS", "HOLD"),
                        ("steer", "st_n", "drain_n", "FOLDN", "hold_n")])]),
    ("return", [("VSS", [("return", "ret_p", "VSS", "return_p", "VBN"),
                         ("return", "ret_n", "VSS", "return_n", "VBN")])]),
]
ISOLATED = ("sense_p", "sense_n", "fast_p", "fast_n", "VREF")
GROUP_GAPS = {"switch_n": 9.0, "switch_p": 4.0, "copy_n": 9.0}

PORTS = "OUT VREF PI PIB PARK HOLD ACQUIRE EN VBP VBN FOLDP FOLDN VDD VSS".split()
INNER = ("en_n hold_n acq_n straight straight_n crossed crossed_n nor_s1 nor_s2 nor_c1 nor_c2 nor_t nor_t_foot "
         "last_s last_c lat_s lat_c nor_t4 transfer transfer_n sense_p sense_n fast_p fast_n store_p store_n copy_p copy_n "
         "g3_tail drain_p drain_n return_p return_n").split()

# order the bus columns, nearest the devices first
# Each hold, copy and drain column lies between two quiet columns that run the
# whole height of the bus, so that both sides of every pair see the same
# neighbours. The phase lines and OUT lie farthest out.
FULL_HEIGHT = ("VSS", "VREF", "VDD", "VBP", "VBN", "g3_tail")
COLUMNS = ("VSS store_p VREF store_n VDD copy_p VBP copy_n VBN drain_p g3_tail drain_n return_p "
           "return_n FOLDP FOLDN sense_p sense_n fast_p fast_n nor_s1 nor_s2 nor_c1 nor_c2 nor_t nor_t_foot "
           "lat_s lat_c nor_t4 last_s last_c "
           "en_n hold_n acq_n EN HOLD ACQUIRE PARK transfer transfer_n straight straight_n "
           "crossed crossed_n PI PIB OUT").split()

# sort the channel tracks
# Every hold, copy, sense and folding track runs between VSS guards. A sense
# node beside a phase line takes a charge at every edge into its hold node,
# which the loop must then cancel as offset.
NOISY = set(("PI PIB PARK HOLD ACQUIRE EN OUT straight straight_n crossed crossed_n transfer transfer_n "
             "en_n hold_n acq_n nor_s1 nor_s2 nor_c1 nor_c2 nor_t nor_t_foot lat_s lat_c nor_t4 last_s last_c").split())
SENSITIVE = ("store_p store_n copy_p copy_n sense_p sense_n fast_p fast_n FOLDP FOLDN drain_p drain_n "
             "return_p return_n g3_tail").split()
PAIRS = [("store_p", "store_n"), ("copy_p", "copy_n"), ("sense_p", "sense_n"), ("fast_p", "fast_n"),
         ("drain_p", "drain_n"), ("return_p", "return_n"), ("FOLDP", "FOLDN")]

PLAN = Plan(SIZES, ROWS, PORTS, INNER, COLUMNS, SENSITIVE, NOISY, full_height=FULL_HEIGHT,
            isolated=ISOLATED, group_gap=GROUP_GAPS, guard=True, pairs=PAIRS)


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds/ia_rrl.gds"
    folder = os.path.join(os.path.dirname(out), "pcells")
    os.makedirs(folder, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    kit = Kit(library, folder)
    top = library.new_cell("ia_rrl")

    rows, channels, points = draw_rows(PLAN, top, kit)
    draw_shields(PLAN, channels, points)

    print("drawing capacitors")
    right = max(g["x1"] for row in rows for g in row["groups"])
    y = -2.0
    for side, upper, lower in CAPACITORS:
        y -= side
        draw_capacitor(top, kit, side, right + 10, y, points, upper, lower)
        y -= CAPACITOR_GAP

    print("drawing bus")
    draw_bus(PLAN, top, points)

    library.write_gds(out)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"wrote {out}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {len(top.references)} devices")


if __name__ == "__main__":
    main()

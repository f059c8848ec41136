# Latch-up reach and wide-line spacing

import sys

import klayout.db as db

UM = 1000

# layers
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# wide-line rules: layer, width above, space, run above (um)
SPACING = [("Metal1", 0.3, 0.22, 1.0), ("Metal1", 10.0, 0.6, 10.0)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    SPACING += [(name, 0.39, 0.24, 1.0), (name, 10.0, 0.6, 10.0)]
SPACING += [("TopMetal2", 5.0, 5.0, 50.0)]
TIE_REACH = 20.0


def region(top, layer):
    index = top.layout().find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def check_latchup(top):
    activ, psd, nwell = (region(top, layer) for layer in (ACTIV, PSD, NWELL))
    ndiff = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if ndiff.is_empty():
        print("LU.b: no N+ area outside a well")
        return 0

    # Octagonal sizing keeps the reach within 8 % of a true radius, on the short side.
    reach = ties.sized(int(TIE_REACH * UM * 0.924), int(TIE_REACH * UM * 0.924), 2)
    far = ndiff - reach
    print(f"LU.b: {ndiff.count()} N+ areas, {ties.count()} substrate ties, "
          f"{far.count()} parts over {TIE_REACH:g} um from a tie")
    for polygon in list(far.each())[:10]:
        print(f"  far from a tie: {polygon.bbox().to_dtype(1 / UM)}")
    return far.count()


def check_spacing(top):
    failures = 0
    for name, width, space, run in SPACING:
        metal = region(top, METALS[name])
        half = int(width * UM / 2) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            print(f"{name}: nothing wider than {width:g} um")
            continue
        pairs = metal.space_check(int(space * UM), False, db.Metrics.Projection, None,
                                  int(run * UM), None)
        markers = pairs.polygons(1).interacting(wide)
        print(f"{name}: {wide.count()} lines wider than {width:g} um, "
              f"{markers.count()} spaces under {space:g} um over a run above {run:g} um")
        for polygon in list(markers.each())[:10]:
            print(f"  too close: {polygon.bbox().to_dtype(1 / UM)}")
        failures += markers.count()
    return failures


def main():
    path = sys.argv[1]
    cell_name = sys.argv[2] if len(sys.argv) > 2 else None
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell_name) if cell_name else layout.top_cell()
    if top is None:
        sys.exit(f"no cell {cell_name} in {path}")
    print(f"checking {top.name} in {path}")

    failures = check_latchup(top) + check_spacing(top)
    print(f"{failures} violations" if failures else "no violations")
    sys.exit(1 if failures else 0)


if __name__ == "__main__":
    main()

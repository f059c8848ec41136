# Rows, channels and bus of the drawn blocks

import os
import subprocess

import gdstk

# name the layers
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
NBULAY = (32, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

# set the pitches in um
GAP = 0.6
TRACK = 0.6
PAD = 0.29
GROUP_GAP = 4.0
RING_MARGIN = 1.4
X_ROWS = 5.0


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, side):
    box(cell, layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def via(cell, x, y, lower, upper):
    stack = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5]
    for layer in stack[stack.index(lower):stack.index(upper) + 1]:
        square(cell, layer, x, y, 0.19 if layer in (VIA1, VIA2, VIA3, VIA4) else PAD)


def number(value):
    return f"{value:g}".replace(".", "p")


class Kit:
    def __init__(self, library, folder):
        self.library = library
        self.folder = folder
        self.cells = {}
        self.python = os.environ.get("PYTHON_EXE", "python3")

    def cell(self, kind, **params):
        name = kind + "_" + "_".join(f"{key}{number(value)}" for key, value in params.items())
        if name in self.cells:
            return self.cells[name]
        path = os.path.join(self.folder, name + ".gds")
        if not os.path.exists(path):
            arguments = [f"{key}={value:g}u" if key != "ng" else f"ng={value}"
                         for key, value in params.items()]
            subprocess.run([self.python, "layout/pcell.py", path, name, kind] + arguments, check=True)
        loaded = gdstk.read_gds(path)
        cell = next(c for c in loaded.cells if c.name == name)
        self.library.add(cell)
        self.cells[name] = cell
        return cell


class Plan:
    def __init__(self, sizes, rows, ports, inner, columns, sensitive, noisy, ring_rows=(), beside=(),
                 full_height=(), isolated=(), group_gap=None, guard=False, pairs=()):
        self.sizes, self.rows = sizes, rows
        self.ports, self.inner, self.columns = ports, inner, columns
        self.sensitive, self.noisy = sensitive, noisy
        self.ring_rows, self.beside, self.full_height = ring_rows, beside, full_height
        self.isolated, self.group_gap = isolated, group_gap or {}
        self.guard, self.pairs = guard, pairs


class Device:
    def __init__(self, sizes, unit, name, source, drain, gate):
        self.kind, self.w, self.l, self.ng = sizes[unit]
        self.name, self.gate = name, gate
        self.nets = [source if k % 2 == 0 else drain for k in range(self.ng + 1)]
        self.finger = self.w / self.ng
        self.pitch = self.l + 0.38
        self.offset = 0.34
        self.height = self.finger
        self.poly = self.finger + 0.18

        # A finger under 0.3 um gets square contact pads on a narrow channel,
        # which moves its gates out. Its poly ends at 0.405 um, and the gate
        # contact sits higher to clear the pads' Metal1.
        if self.finger < 0.3:
            self.pitch = self.l + 0.44
            self.offset = 0.37
            self.height = 0.3
            self.poly = 0.465
        self.width = self.ng * self.pitch + 0.3

    def strips(self, x):
        return [x + 0.15 + k * self.pitch for k in range(self.ng + 1)]

    def gates(self, x):
        return [x + self.offset + self.l / 2 + k * self.pitch for k in range(self.ng)]


def build_rows(plan):
    rows = []
    for name, groups in plan.rows:
        row = {"name": name, "groups": [], "stubs": {"gate": [], "sd": []}}
        x = X_ROWS
        for net, members in groups:
            devices = []
            for member in members:
                device = Device(plan.sizes, *member)
                device.x = x
                devices.append(device)
                x += device.width + GAP
            row["groups"].append({"net": net, "devices": devices,
                                  "x0": devices[0].x, "x1": devices[-1].x + devices[-1].width})
            x += plan.group_gap.get(name, GROUP_GAP) - GAP
        devices = [d for group in row["groups"] for d in group["devices"]]
        row["kind"] = devices[0].kind
        row["top"] = max(d.poly for d in devices) + 0.52
        row["bottom"] = 1.5
        if plan.ring_rows and name == plan.ring_rows[0]:
            row["top"] += RING_MARGIN
        if plan.ring_rows and name == plan.ring_rows[-1]:
            row["bottom"] += RING_MARGIN
        row["gate_nets"] = list(dict.fromkeys(d.gate for d in devices))
        sd = [net for d in devices for net in d.nets] + [g["net"] for g in row["groups"]]
        if row["kind"] == "nmos" and any(g["net"] in plan.isolated for g in row["groups"]):
            sd.append("VDD")
        row["sd_nets"] = list(dict.fromkeys(sd))
        rows.append(row)

    # shift the output row over to Cc
    right = max(g["x1"] for row in rows for g in row["groups"])
    for row in rows:
        if row["name"] in plan.beside:
            shift = right - row["groups"][-1]["x1"]
            for group in row["groups"]:
                group["x0"] += shift
                group["x1"] += shift
                for device in group["devices"]:
                    device.x += shift
    return rows


def order_tracks(plan, entries):
    sensitive = sorted((entry for entry in entries if entry[0] in plan.sensitive),
                       key=lambda entry: plan.sensitive.index(entry[0]))
    noisy = [entry for entry in entries if entry[0] in plan.noisy]
    quiet = [entry for entry in entries if entry not in sensitive and entry not in noisy]
    if plan.guard and sensitive:
        guarded = [("VSS", "shield0")]
        for k, entry in enumerate(sensitive):
            guarded += [entry, ("VSS", f"shield{k + 1}")]
        return guarded + quiet + noisy
    if sensitive and noisy and not quiet:
        quiet = [("VSS", "shield")]
    return sensitive + quiet + noisy


def place_rows(plan, rows):
    channels = []
    cursor = 0.0
    for index in range(len(rows) + 1):
        above = rows[index - 1]["sd_nets"] if index > 0 else []
        below = rows[index]["gate_nets"] if index < len(rows) else []
        entries = order_tracks(plan, [(net, "sd") for net in above] + [(net, "gate") for net in below])
        tracks = {}
        for k, entry in enumerate(entries):
            tracks[entry] = cursor - 0.5 - TRACK * k
        channels.append(tracks)
        cursor -= TRACK * len(entries) + 0.6
        if index < len(rows):
            row = rows[index]
            row["y"] = cursor - row["top"]
            cursor = row["y"] - row["bottom"]
    return channels


def tie_points(x0, x1, stubs):
    found = []
    x = x0
    while x <= x1:
        if all(abs(x - centre) >= 0.34 + half for centre, half in stubs):
            found.append(x)
            x += 4.0
        else:
            x += 0.05
    return found


def tie_strip(top, x0, x1, y, stubs):
    xs = tie_points(x0, x1, stubs)
    for x in xs:
        box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        square(top, METAL1, x, y, 0.32)
        via(top, x, y, METAL1, METAL2)
    box(top, METAL2, x0 - PAD / 2, y - PAD / 2, x1 + PAD / 2, y + PAD / 2)
    return xs


def draw_device(top, kit, device, y, channel_above, channel_below, points, stubs):
    cell = kit.cell(device.kind, w=device.w, l=device.l, ng=device.ng)
    top.add(gdstk.Reference(cell, (snap(device.x), snap(y))))
    finger = device.height
    poly = y + device.poly

    # join the gates above the active
    centres = device.gates(device.x)
    left = min(centres[0] - device.l / 2, centres[0] - 0.15)
    right = max(centres[-1] + device.l / 2, centres[-1] + 0.15)
    box(top, GATPOLY, left, poly, right, poly + 0.3)
    if device.finger < 0.3:
        for centre in centres:
            box(top, GATPOLY, centre - device.l / 2, y + 0.3, centre + device.l / 2, poly)
    for centre in centres:
        box(top, CONT, centre - 0.08, poly + 0.07, centre + 0.08, poly + 0.23)
    box(top, METAL1, centres[0] - 0.13, poly + 0.02, centres[-1] + 0.13, poly + 0.28)

    # take the gate up to its track
    x_gate = (centres[0] + centres[-1]) / 2
    y_track = channel_above[(device.gate, "gate")]
    box(top, METAL1, x_gate - 0.1, poly + 0.12, x_gate + 0.1, y_track)
    via(top, x_gate, y_track, METAL1, METAL2)
    points.setdefault(("track", device.gate, y_track), []).append(x_gate)
    stubs["gate"].append((x_gate, 0.1))

    # take source and drain down to their tracks
    for x_strip, net in zip(device.strips(device.x), device.nets):
        y_track = channel_below[(net, "sd")]
        box(top, METAL1, x_strip - 0.08, y + finger / 2, x_strip + 0.08, y_track)
        via(top, x_strip, y_track, METAL1, METAL2)
        points.setdefault(("track", net, y_track), []).append(x_strip)
        stubs["sd"].append((x_strip, 0.08))


def draw_group(top, row, group, y, channel_below, points, stubs, isolated=False):
    x0, x1 = group["x0"], group["x1"]
    finger = max(d.height for d in group["devices"])
    x_tap = x0 - 0.92

    # draw the tap under the devices
    box(top, ACTIV, x0 - 1.2, y - 1.1, x1, y - 0.7)
    box(top, CONT, x0 - 1.0, y - 0.98, x0 - 0.84, y - 0.82)
    box(top, METAL1, x0 - 1.05, y - 1.03, x0 - 0.79, y - 0.77)
    if row["kind"] == "nmos":
        box(top, PSD, x0 - 1.38, y - 1.28, x1 + 0.18, y - 0.52)
    else:
        box(top, NWELL, x0 - 1.51, y - 1.41, x1 + 0.31, y + finger + 0.31)
        box(top, PSD, x0 - 0.18, y - 0.3, x1 + 0.18, y + finger + 0.6)

    # contact the tap within 6 um of every part (LU.d)
    via(top, x_tap, y - 0.9, METAL1, METAL2)
    own = [s for s in stubs["sd"] if x0 <= s[0] <= x1]
    tie_strip(top, x_tap + 0.6, x1 - 0.15, y - 0.9, own + [(x_tap, 0.13)])
    box(top, METAL2, x_tap - PAD / 2, y - 0.9 - PAD / 2, x_tap + 0.6, y - 0.9 + PAD / 2)

    # take the tap down to its track
    y_track = channel_below[(group["net"], "sd")]
    box(top, METAL1, x_tap - 0.13, y - 0.9, x_tap + 0.13, y_track)
    via(top, x_tap, y_track, METAL1, METAL2)
    points.setdefault(("track", group["net"], y_track), []).append(x_tap)
    stubs["sd"].append((x_tap, 0.13))
    if isolated:
        draw_isolation(top, x0, x1, y, finger, channel_below, points)


def draw_isolation(top, x0, x1, y, finger, channel_below, points):
    left, right = x0 - 3.2, x1 + 2.0
    lower, upper = y - 3.1, y + finger + 2.0

    # put the p-well on nBuLay inside an NWell ring
    box(top, NBULAY, left + 0.2, lower + 0.2, right - 0.2, upper - 0.2)
    for bx0, by0, bx1, by1 in ((left, lower, right, lower + 1.0), (left, upper - 1.0, right, upper),
                               (left, lower, left + 1.0, upper), (right - 1.0, lower, right, upper)):
        box(top, NWELL, bx0, by0, bx1, by1)

    # tie the ring to VDD from its lower left corner
    x_tie, y_tie = left + 0.5, lower + 0.5
    box(top, ACTIV, x_tie - 0.18, y_tie - 0.18, x_tie + 0.18, y_tie + 0.18)
    box(top, CONT, x_tie - 0.08, y_tie - 0.08, x_tie + 0.08, y_tie + 0.08)
    y_track = channel_below[("VDD", "sd")]
    box(top, METAL1, x_tie - 0.16, y_tie + 0.16, x_tie + 0.16, y_track)
    via(top, x_tie, y_track, METAL1, METAL2)
    points.setdefault(("track", "VDD", y_track), []).append(x_tie)


def draw_ring(plan, top, rows, points):
    ring = [row for row in rows if row["name"] in plan.ring_rows]
    first, last = ring[0], ring[-1]
    left = min(g["x0"] for row in ring for g in row["groups"]) - 1.51 - 0.7 - 0.4
    right = max(g["x1"] for row in ring for g in row["groups"]) + 0.31 + 0.7 + 0.4
    finger = first["top"] - 0.7 - RING_MARGIN
    upper = first["y"] + finger + 1.5
    lower = last["y"] - 2.5

    # draw the p+ ring, contacted on its sides
    for x0, y0, x1, y1 in ((left, lower, right, lower + 0.4), (left, upper - 0.4, right, upper),
                           (left, lower, left + 0.4, upper), (right - 0.4, lower, right, upper)):
        box(top, ACTIV, x0, y0, x1, y1)
        box(top, PSD, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    for x in (left + 0.2, right - 0.2):
        box(top, METAL1, x - 0.13, lower + 0.055, x + 0.13, upper - 0.055)
        y = lower + 0.5
        while y < upper - 0.5:
            box(top, CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
            y += 0.6

    # contact top and bottom between the crossing stubs
    for y, crossing in ((upper - 0.2, first["stubs"]["gate"]), (lower + 0.2, last["stubs"]["sd"])):
        tie_strip(top, left + 0.8, right - 0.8, y, crossing)
        for x in (left + 0.2, right - 0.2):
            via(top, x, y, METAL1, METAL2)
        box(top, METAL2, left + 0.2, y - PAD / 2, right - 0.2, y + PAD / 2)

    # strap the ring to VSS through the pair row, which holds no Metal2
    y_strap = first["y"] + finger / 2
    via(top, left + 0.2, y_strap, METAL1, METAL2)
    points.setdefault(("strap", "VSS", y_strap), []).append(left + 0.2)


def draw_capacitor(top, kit, side, x, y, points, upper_net, lower_net):
    cell = kit.cell("cmim", w=side, l=side)
    top.add(gdstk.Reference(cell, (snap(x), snap(y))))

    # bring the bottom plate out
    box(top, METAL5, x - 0.6, y - 3.6, x + 6, y - 0.6)
    box(top, METAL4, x - 0.6, y - 3.6, x + 6, y - 2.0)
    for vx in (x + 1.0, x + 1.6, x + 2.2):
        for vy in (y - 3.1, y - 2.5):
            square(top, VIA4, vx, vy, 0.19)
    points.setdefault(("metal4", lower_net, y - 2.8), []).append(x + 2.5)

    # bring the top plate down to Metal5
    yc = y + side / 2
    box(top, TOPMETAL1, x - 5.0, yc - 1.25, x + 0.5, yc + 1.25)
    box(top, METAL5, x - 5.0, yc - 1.25, x - 2.5, yc + 1.25)
    box(top, METAL4, x - 5.0, yc - 1.25, x - 2.5, yc + 1.25)
    square(top, TOPVIA1, x - 3.75, yc, 0.42)
    for vx in (x - 4.4, x - 3.1):
        for vy in (yc - 0.6, yc + 0.6):
            square(top, VIA4, vx, vy, 0.19)
    points.setdefault(("metal4", upper_net, yc), []).append(x - 3.75)


def columns(plan):
    if sorted(plan.columns) != sorted(plan.ports + plan.inner):
        raise SystemExit("the bus columns must name every port and inner net once")
    return {net: 1.5 - TRACK * k for k, net in enumerate(plan.columns)}


def draw_shields(plan, channels, points):
    column = columns(plan)
    for tracks in channels:
        if plan.guard:
            guard_channel(plan, column, tracks, points)
        nets = {net for net, kind in tracks}
        if not (nets & set(plan.sensitive) and nets & plan.noisy):
            continue
        if ("VSS", "shield") in tracks:
            points[("track", "VSS", tracks[("VSS", "shield")])] = []

        # stretch the quiet tracks over the whole channel
        # Every track starts at its own bus column, so a quiet track whose
        # column lies nearer the devices would leave the far ends of the
        # others side by side.
        ends = [x for (net, kind), y in tracks.items() for x in points.get(("track", net, y), [])]
        left = min(column[net] for net, kind in tracks)
        for net, kind in tracks:
            if net not in plan.sensitive and net not in plan.noisy:
                points[("track", net, tracks[(net, kind)])] += [left, max(ends)]


def guard_channel(plan, column, tracks, points):
    ends = [x for (net, kind), y in tracks.items() for x in points.get(("track", net, y), [])]
    if not ends:
        return
    left, right = min(column[net] for net, kind in tracks), max(ends)

    # run a VSS guard between every two sensitive tracks
    for (net, kind), y in tracks.items():
        if kind.startswith("shield"):
            points[("track", "VSS", y)] = [left, right]

    # give both tracks of a matched pair the same span
    for first, second in plan.pairs:
        for kind in ("sd", "gate"):
            keys = [("track", net, tracks[(net, kind)]) for net in (first, second) if (net, kind) in tracks]
            if len(keys) == 2:
                xs = points[keys[0]] + points[keys[1]]
                for key in keys:
                    points[key] += [min(xs), max(xs)]


def draw_bus(plan, top, points):
    nets = plan.columns
    column = columns(plan)
    spans = {}
    for (kind, net, y), xs in points.items():
        xc = column[net]
        spans.setdefault(net, []).append(y)
        if kind == "metal4":
            box(top, METAL4, xc - 0.3, y - 0.3, max(xs), y + 0.3)
            via(top, xc, y, METAL3, METAL4)
        else:
            box(top, METAL2, min(xs + [xc]) - PAD / 2, y - PAD / 2, max(xs) + PAD / 2, y + PAD / 2)
            via(top, xc, y, METAL2, METAL3)

    # draw the columns and label the ports
    every = [y for ys in spans.values() for y in ys]
    for net in nets:
        ys = spans[net] + ([max(every), min(every)] if net in plan.full_height else [])
        y_top, y_bottom = max(ys), min(min(ys), max(ys) - 1.2)
        box(top, METAL3, column[net] - PAD / 2, y_bottom - PAD / 2, column[net] + PAD / 2, y_top + PAD / 2)
        if net in plan.ports:
            square(top, METAL3_PIN, column[net], y_top, PAD)
            top.add(gdstk.Label(net, (snap(column[net]), snap(y_top)), layer=METAL3_TEXT[0],
                                texttype=METAL3_TEXT[1]))


def draw_rows(plan, top, kit):
    """Place and draw every row with its taps, and return the rows, channels and track points."""
    print("placing rows")
    rows = build_rows(plan)
    channels = place_rows(plan, rows)
    points = {}

    print("drawing devices")
    for index, row in enumerate(rows):
        for group in row["groups"]:
            for device in group["devices"]:
                draw_device(top, kit, device, row["y"], channels[index], channels[index + 1], points,
                            row["stubs"])
        for group in row["groups"]:
            isolated = row["kind"] == "nmos" and group["net"] in plan.isolated
            draw_group(top, row, group, row["y"], channels[index + 1], points, row["stubs"], isolated)
    return rows, channels, points

import argparse
from collections import defaultdict, namedtuple
from pathlib import Path

from drawing import Drawing, contact_rows, picture, snap

PORTS = "inp inn outp outn vcm ibias p1 p1b p2 p2b pd avdd vss".split()
PROBED = ["cmfb", "vbn"]  # labelled too, so that testbenches can reach them

# Dimensions in nm
SD = 290             # diffusion beyond the gate, one contact column
GAP = 300            # diffusion gap between fingers
BUS = 500            # met2 bus pitch
ROW_GAP = 400
CAP_COLUMN = 3580    # plates 1.3 um apart, so a MIM is 1.44 um from the next plate (Magic asks 1.34)
CAP_ROW = 2840
CAP_UNITS = 3        # units per column

Unit = namedtuple("Unit", "w l source gate drain")
Row = namedtuple("Row", "kind units")


# FLOORPLAN
SWAP = {"outp": "outn", "foldp": "foldn", "srcp": "srcn", "botp": "botn", "topp": "topn"}
SWAP |= {value: key for key, value in SWAP.items()}


def mirrored(left, centre):
    """The left half, the shared devices, and the left half mirrored with its nets swapped."""
    right = [Unit(unit.w, unit.l, *(SWAP.get(net, net) for net in unit[2:])) for unit in reversed(left)]
    return left + centre + right


def switch(one, gate, other):
    return Unit(420, 150, one, gate, other)


def floorplan():
    sink = {"P": Unit(500, 2000, "vss", "cmfb", "foldp"), "N": Unit(500, 2000, "vss", "cmfb", "foldn"),
            "d": Unit(500, 2000, "vss", "vbn", "vbn"), "x": Unit(500, 2000, "vss", "vss", "vss")}
    source = {"T": Unit(1000, 1000, "avdd", "ibias", "tail"), "P": Unit(1000, 1000, "avdd", "ibias", "srcp"),
              "N": Unit(1000, 1000, "avdd", "ibias", "srcn"), "r": Unit(1000, 1000, "avdd", "ibias", "ibias"),
              "b": Unit(1000, 1000, "avdd", "ibias", "vbn"), "c": Unit(1000, 1000, "avdd", "ibias", "vcasn"),
              "x": Unit(1000, 1000, "avdd", "avdd", "avdd")}
    pair = {"A": Unit(12000, 500, "tail", "inp", "foldn"), "B": Unit(12000, 500, "tail", "inn", "foldp"),
            "x": Unit(12000, 500, "avdd", "avdd", "avdd")}
    cascodes_n = mirrored(
        [switch("vss", "pd", "outp"), switch("botp", "p1", "vcm"), switch("botp", "p2", "outp"),
         switch("topp", "p1", "vbn"), switch("topp", "p2", "cmfb"), Unit(2000, 500, "foldp", "vcasn", "outp")],
        [Unit(500, 2000, "vss", "vbn", "vcasp"), switch("vss", "pd", "vbn"), switch("vss", "pd", "cmfb"),
         Unit(420, 16000, "vss", "vcasn", "lown"), switch("vss", "pd", "vcasn"),
         Unit(500, 500, "lown", "vcasn", "vcasn"), switch("vss", "pd", "pdb")])
    cascodes_p = mirrored(
        [switch("botp", "p1b", "vcm"), switch("botp", "p2b", "outp"), Unit(2000, 500, "srcp", "vcasp", "outp")],
        [switch("avdd", "pdb", "ibias"), switch("avdd", "pd", "pdb"), Unit(420, 4000, "avdd", "vcasp", "lowp"),
         Unit(500, 500, "lowp", "vcasp", "vcasp"), switch("avdd", "pdb", "vcasp")])

    # Bottom to top, with x for a dummy. Each sink P finger faces an N finger across the centre
    # and the pair row is ABBA four times, so both are common-centroid.
    return [
        Row("n", [sink[key] for key in "xNPNPNPdNPNPNPx"]),
        Row("n", [sink[key] for key in "xPNPNPNPdNPNPNPNx"]),
        Row("n", cascodes_n),
        Row("p", [source[key] for key in "xTPTTbTTrTTbTTNTx"]),
        Row("p", [source[key] for key in "xNTTTTTPrNTTTTTPcx"]),
        Row("lvt", [pair[key] for key in "xABBAABBAABBAABBAx"]),
        Row("p", cascodes_p),
    ]


# Sense and refresh columns of each side, mirrored about the centre
CAP_GROUPS = {"A": ("cmfb", "outp"), "B": ("topp", "botp"), "C": ("topn", "botn"), "D": ("cmfb", "outn")}
CAP_COLUMNS = "BABBABCDCCDC"


# DEVICES
def draw_unit(drawing, unit, x, mirrored):
    """One finger on a diffusion of its own. Returns (net, side, x, end y) for each terminal."""
    gate_x = x + SD
    drawing.box("diff", x, 0, gate_x + unit.l + SD, unit.w)
    drawing.box("poly", gate_x, -550, gate_x + unit.l, unit.w + 130)

    # gate contact
    center = snap(gate_x + unit.l / 2)
    drawing.box("poly", center - 165, -715, center + 165, -385)
    drawing.square("licon", center, -550, 170)
    drawing.box("npc", center - 185, -735, center + 185, -365)
    drawing.box("li", center - 85, -735, center + 85, -365)
    drawing.square("mcon", center, -550, 170)
    terminals = [(unit.gate, "bottom", center, -365)]

    # source and drain columns
    rows = contact_rows(unit.w)
    nets = (unit.drain, unit.source) if mirrored else (unit.source, unit.drain)
    for net, column in zip(nets, (x + 65, gate_x + unit.l + 55)):
        for y in rows:
            drawing.box("licon", column, y, column + 170, y + 170)
        drawing.box("li", column, rows[0] - 100, column + 170, rows[-1] + 270)
        for y in rows[::2]:
            drawing.box("mcon", column, y, column + 170, y + 170)
        terminals.append((net, "top", column + 85, rows[0] - 100))
    return terminals


def draw_row(drawing, row):
    """Fingers centred on x = 0 over a tap strip. Returns the terminals and the strip's ends."""
    widths = [2 * SD + unit.l for unit in row.units]
    x = first = snap(-(sum(widths) + GAP * (len(widths) - 1)) / 2)
    terminals = []
    for unit, width in zip(row.units, widths):
        terminals += draw_unit(drawing, unit, x, x + width / 2 > 0)
        x += width + GAP
    last = x - GAP
    top = max(unit.w for unit in row.units)

    device_implant, tap_implant = ("nsdm", "psdm") if row.kind == "n" else ("psdm", "nsdm")
    drawing.box(device_implant, first - 125, -125, last + 125, top + 125)
    if row.kind == "lvt":
        drawing.box("lvtn", first - 200, -200, last + 200, top + 200)

    # tap strip
    left, right = first - 800, last + 800
    drawing.box("tap", left, -1400, right, -990)
    drawing.box(tap_implant, left - 125, -1525, right + 125, -865)
    drawing.box("li", left, -1320, right, -1070)
    for position in range(left + 700, right - 700, 1000):
        drawing.box("licon", position, -1280, position + 170, -1110)
    for end in (left + 200, right - 200):
        drawing.square("licon", end, -1195, 170)
        drawing.square("mcon", end, -1195, 170)
        terminals.append(("vss" if row.kind == "n" else "avdd", "top", end, -1380))
    return terminals, (left, right)


# CAPACITOR ARRAY
def draw_capacitors(drawing, stub_top):
    """Columns of 2 x 2 um units, each column on its own bottom plate. Returns the met3 stubs."""
    plate_bottom = stub_top + 1400  # top-plate drops keep Magic's 1.34 um from the MIM
    stubs = []
    for column, group in enumerate(CAP_COLUMNS):
        top_net, bottom_net = CAP_GROUPS[group]
        cx = snap((column - (len(CAP_COLUMNS) - 1) / 2) * CAP_COLUMN)
        capm_bottom = plate_bottom + 140
        capm_top = capm_bottom + CAP_UNITS * 2000 + (CAP_UNITS - 1) * (CAP_ROW - 2000)
        drawing.box("met3", cx - 1140, plate_bottom, cx + 1140, capm_top + 140)
        for unit in range(CAP_UNITS):
            y = capm_bottom + unit * CAP_ROW
            drawing.box("capm", cx - 1000, y, cx + 1000, y + 2000)
            for dx in (-500, 0, 500):
                for dy in (500, 1000, 1500):
                    drawing.square("via3", cx + dx, y + dy, 200)
        drawing.box("met4", cx - 1000, capm_bottom, cx + 1000, capm_top)
        drawing.box("met4", cx + 240, stub_top - 600, cx + 1140, capm_bottom + 500)
        drawing.square("via3", cx + 690, stub_top - 300, 200)
        stubs.append((bottom_net, cx - 740, plate_bottom, 400))
        stubs.append((top_net, cx + 690, stub_top, 450))
    return stubs


# ROUTING
def choose_tracks(spans, preferred, blocked, limits):
    """One vertical met3 track a net, as near the mean of its terminals as the others allow."""
    taken = list(blocked)
    chosen = {}
    for net in sorted(spans, key=lambda net: spans[net][0] - spans[net][1]):
        low, high = spans[net]
        for step in range(8000):
            x = snap(preferred[net] / 50) * 50 + (step + 1) // 2 * 50 * (1 if step % 2 else -1)
            if not limits[0] <= x <= limits[1]:
                continue
            if all(x + 200 + 300 <= x0 or x1 + 300 <= x - 200 or high + 300 <= y0 or y1 + 300 <= low
                   for x0, y0, x1, y1 in taken):
                break
        else:
            raise RuntimeError(f"no room for the track of {net}")
        chosen[net] = x
        taken.append((x - 200, low, x + 200, high))
    return chosen


def build():
    drawing = Drawing("ota")
    rows = floorplan()
    channels = []  # (drop layer, {net: bus y}, [(net, x, drop end y, drop half width)])
    y = 0
    strips = []
    nwell = []
    for row in rows:
        bottom_nets = sorted({unit.gate for unit in row.units})
        top_nets = sorted({net for unit in row.units for net in (unit.source, unit.drain)} |
                          {"vss" if row.kind == "n" else "avdd"})
        y += 2000 + BUS * (len(bottom_nets) - 1)
        drawing.dy = y
        terminals, ends = draw_row(drawing, row)
        drawing.dy = 0
        top = max(unit.w for unit in row.units)
        bottom_buses = {net: y - 1850 - BUS * n for n, net in enumerate(bottom_nets)}
        top_buses = {net: y + top + 600 + BUS * n for n, net in enumerate(top_nets)}
        for side, buses in (("bottom", bottom_buses), ("top", top_buses)):
            channels.append(("met1", buses, [(net, x, end + y, 130) for net, where, x, end in terminals if where == side]))
        strips.append(ends)
        if row.kind != "n":
            nwell.append((ends[0] - 300, y - 1700, ends[1] + 300, y + top + 400))
        y += top + 750 + BUS * (len(top_nets) - 1) + ROW_GAP
    drawing.box("nwell", min(box[0] for box in nwell), min(box[1] for box in nwell),
                max(box[2] for box in nwell), max(box[3] for box in nwell))

    # capacitor channel
    cap_nets = sorted({net for group in CAP_COLUMNS for net in CAP_GROUPS[group]})
    cap_buses = {net: y + 150 + BUS * n for n, net in enumerate(cap_nets)}
    stubs = draw_capacitors(drawing, y + 150 + BUS * (len(cap_nets) - 1) + 700)
    channels.append(("met3", cap_buses, stubs))

    # tracks between channels
    present = defaultdict(list)
    for _, buses, terminals in channels:
        for net, bus in buses.items():
            present[net].append(bus)
    spans = {net: (min(found) - 200, max(found) + 200) for net, found in present.items() if len(found) > 1}
    positions = defaultdict(list)
    for _, _, terminals in channels:
        for net, x, _, _ in terminals:
            positions[net].append(x)
    preferred = {net: sum(positions[net]) / len(positions[net]) for net in spans}
    blocked = [(x - half, cap_buses[net] - 200, x + half, end) for net, x, end, half in stubs]
    reach = max(right for _, right in strips)
    tracks = choose_tracks(spans, preferred, blocked, (-reach + 400, reach - 400))
    for net, x in tracks.items():
        drawing.box("met3", x - 200, spans[net][0], x + 200, spans[net][1])

    # buses, drops and vias
    for layer, buses, terminals in channels:
        for net, bus in buses.items():
            xs = [x for name, x, _, _ in terminals if name == net] + ([tracks[net]] if net in tracks else [])
            drawing.box("met2", min(xs) - 250, bus - 150, max(xs) + 250, bus + 150)
            if net in tracks:
                drawing.square("via2", tracks[net], bus, 200)
        for net, x, end, half in terminals:
            bus = buses[net]
            if layer == "met1":
                drawing.box("met1", x - half, end, x + half, bus + 160 if end < bus else bus - 160)
                drawing.square("via1", x, bus, 150)
            else:
                drawing.box("met3", x - half, end, x + half, bus - 200)
                drawing.square("via2", x, bus, 200)

    # port labels
    for net in PORTS + PROBED:
        _, buses, terminals = max((channel for channel in channels if net in channel[1]),
                                      key=lambda channel: sum(name == net for name, *_ in channel[2]))
        xs = [x for name, x, *_ in terminals if name == net]
        drawing.label(net, snap(sum(xs) / len(xs)), buses[net])
    return drawing


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/ota.gds")
    parser.add_argument("--png")
    options = parser.parse_args()
    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    build().layout.write(options.gds)
    if options.png:
        picture(options.gds, options.png)

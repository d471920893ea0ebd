import argparse
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from drawing import Drawing, contact_rows, picture, snap

# Dimensions in nm
UNIT = 2000          # cap_mim_m3_1 of 2 x 2 um
LEAK_UNIT = (1675, 2480)   # leak unit, 3.8% more MIM than the unit of Cf with the same 1/w + 1/l
LEAK_PLATE = 1380    # half the leak unit's bottom plate along y, enclosing its MIM by 0.14 um
COLUMN = 2840        # units 0.84 um apart on one bottom plate
ROW = 3480           # bottom plates 1.2 um apart
ROW_UNITS = 69       # Cf is two rows a side, Cin twenty
UPPER_TRIM = 1       # units left out of every row of the upper field half, 0 for whole rows
CIN_ROWS = 20
SLICE = 3480         # leak unit and switch slice pitch
FINGER = 1000        # reset switch finger width
LEAK_FINGER = 420    # leak switch width
BUS = 600            # met2 bus pitch in the switch channels
TOP_BUS = 800        # pitch of the top-plate buses, wide to keep them off each other
LOGIC_BUS = 700      # met3 bus pitch in the logic channels
TRACK = 800          # met4 track pitch
DUMMY_X = (ROW_UNITS - 1) * COLUMN // 2 + COLUMN + 640   # dummy column of the field ring, 3.48 um beyond the last unit

# Bits of the leak array by slice position, symmetric about the centre so that every bit shares
# the x of the centroid of Cf. Each leak row ends in a dummy either side.
LEAK_BITS = {0: 0, -1: 1, 1: 1, -3: 2, -2: 2, 2: 2, 3: 2}
LEAK_BITS |= {position: 3 for position in (-7, -6, -5, -4, 4, 5, 6, 7)}
RESET_X = -8 * SLICE - 400   # reset switches, left of the slices
OUTER = 990          # sum and out contacts of a leak NMOS, 0.7 um further from the gates than needed
NARROW = 140         # top column between the diffusions
VSS_END = 8 * SLICE + 2600   # right end of the vss bus in the NMOS channel
LEAK_Y = 9190        # leak units over the PMOS gate channel, as near the top landings as the MIM allows
RING_Y = LEAK_Y - 3720   # 1.2 um between the bottom plates of the leak row and its ring row
NECK = 400           # met3 between the leak units' bottom plates
PLATE = 700          # met4 over a leak unit, just enough for its vias
OUT_X = -7 * SLICE - 1650   # leak row's bottom plate down to the out bus, 1.2 um clear of the nearest top landing
END_X = 8 * SLICE + 720     # end dummies of the leak row, moved out to make room for OUT_X

SIDES = {
    "p": {"sum": "sump", "out": "outn", "in": "inp"},
    "n": {"sum": "sumn", "out": "outp", "in": "inn"},
}
PORTS = "inp inn sump sumn outp outn rhp rhpb lk1 lkh p1e hp_sel0 hp_sel1 hp_sel2 hp_sel3 avdd vss".split()

# Side buses beyond the field ring: top plates on met5, Cin bottoms on met3, Cf bottoms on met2
SIDE_BUSES = {"sum": ("met5", DUMMY_X + 3280, 1600), "in": ("met3", DUMMY_X + 8780, 1000),
              "out": ("met2", DUMMY_X + 10280, 1000)}

# Pin spots (x, y) of the kit cells, on their li pin squares
PINS = {
    "nand2_1": {"A": (1145, 1190), "B": (225, 1190), "Y": (685, 850)},
    "nand2_2": {"A": (1615, 1190), "B": (695, 1190), "Y": (2075, 850)},
    "nand2_4": {"A": (2995, 1190), "B": (1155, 1190), "Y": (2075, 1530)},
    "nand2_8": {"A": (4835, 1190), "B": (2075, 1190), "Y": (3915, 1530)},
    "inv_1": {"A": (445, 1190), "Y": (905, 1530)},
    "inv_2": {"A": (230, 1190), "Y": (690, 850)},
    "inv_4": {"A": (690, 1190), "Y": (2070, 850)},
    "inv_8": {"A": (2070, 1190), "Y": (3910, 1190)},
    "nor2_1": {"A": (1150, 1190), "B": (230, 1190), "Y": (235, 2210)},
}
# The via of nor2 B moves onto the tap cell on its left, and that of nor2 Y down, off the rail.
VIA_OFFSETS = {("nor2_1", "B"): (-460, 0), ("nor2_1", "Y"): (0, -110)}
LOGIC_RIGHT = -33400
FIXED_TRACKS = {"vss": -31400, "avdd": -32200}


def bit_cells(bit):
    size = 2 ** bit
    return [
        (f"nand2_{size}", ["early", f"hp_sel{bit}"], f"connect{bit}b"),
        (f"inv_{size}", [f"connect{bit}b"], f"connect{bit}"),
        (f"nand2_{size}", ["hold_b", f"hp_sel{bit}"], f"clear{bit}"),
        (f"inv_{size}", [f"clear{bit}"], f"clear{bit}b"),
    ]


# Cell rows, left to right, with tap cells (None) between groups
LOGIC_ROWS = {
    "upper": [None, ("nand2_1", ["lk1", "p1e"], "early_b"), ("inv_1", ["early_b"], "early"), None,
              ("nor2_1", ["lkh", "rhp"], "hold_b"), None] + bit_cells(1) + [None] + bit_cells(2) + [None],
    "lower": [None] + bit_cells(0) + [None] + bit_cells(3)[:2] + [None] + bit_cells(3)[2:] + [None],
}
CELL_WIDTHS = {"nand2_1": 1380, "nand2_2": 2300, "nand2_4": 4140, "nand2_8": 7360, "inv_1": 1380,
               "inv_2": 1380, "inv_4": 2300, "inv_8": 4140, "nor2_1": 1380, None: 460}


class Channel:
    """Horizontal buses, one level a net, that drops, risers and tracks land on."""

    def __init__(self, layer, levels, width):
        self.layer = layer
        self.levels = levels    # net: global y
        self.width = width
        self.vias = []          # (net, x, via layer)
        self.reach = defaultdict(list)

    def land(self, net, x, via):
        self.vias.append((net, x, via))
        self.reach[net].append(x)

    def draw(self, drawing):
        for net, y in self.levels.items():
            if self.reach[net]:
                half = self.width // 2
                drawing.box(self.layer, min(self.reach[net]) - 350, y - half, max(self.reach[net]) + 350, y + half)
        for net, x, via in self.vias:
            drawing.square(via, x, self.levels[net], 150 if via == "via1" else 200)
            if self.width < 260:
                drawing.box(self.layer, x - 160, self.levels[net] - 130, x + 160, self.levels[net] + 130)


# MIM UNITS
def unit_cell(drawing, name="gain_network_mim_unit", width=UNIT, length=UNIT):
    cell = drawing.layout.create_cell(name)
    left, bottom = -(width // 10) * 5, -(length // 10) * 5
    cell.shapes(drawing.index["capm"]).insert(db.Box(left, bottom, left + width, bottom + length))
    for dx in (-500, 0, 500):
        for dy in (-500, 0, 500):
            cell.shapes(drawing.index["via3"]).insert(db.Box(dx - 100, dy - 100, dx + 100, dy + 100))
    return cell


def column_x(index, units=ROW_UNITS):
    return (2 * index - units + 1) * COLUMN // 2


def field_rows(field):
    """(y, side, capacitor, units) of every row. Counted from the band, the lower half holds
    N, P, N, P... and the upper half P, N, P, N..., so with whole rows each side's rows share a
    centroid half a row from the centre."""
    rows = []
    for half in (-1, 1):
        units = ROW_UNITS - (UPPER_TRIM if half > 0 else 0)
        for k in range(1, CIN_ROWS + 3):
            side = "p" if (k % 2 == 0) == (half < 0) else "n"
            rows.append((half * (field + 1140 + k * ROW), side, "f" if k <= 2 else "in", units))
    return rows


def draw_field(drawing, unit, field, side_buses):
    # A trimmed row stays centred on the leak bits' axis, half a column in from either end, so
    # Cin and Cf keep their x-centroid at 0 and the ring stays where it is.
    for y, side, capacitor, units in field_rows(field):
        nets = SIDES[side]
        first, last = column_x(0, units), column_x(units - 1, units)
        drawing.box("met3", first - 1140, y - 1140, last + 1140, y + 1140)
        drawing.box("met4", first - 1000, y - 1000, last + 1000, y + 1000)
        for index in range(units):
            drawing.place(unit, column_x(index, units), y)

        # P rows take their top plates left and their bottom plates right, and N rows the other
        # way. Tops pass over the ring on met5 and bottoms under it on met2.
        toward = -1 if side == "p" else 1
        top_x = first + 1420 if toward < 0 else last - 1420
        drawing.square("via4", top_x, y, 800)
        drawing.box("met5", toward * SIDE_BUSES["sum"][1], y - 800, top_x - toward * 710, y + 800)
        key = "in" if capacitor == "in" else "out"
        bus_x = -toward * SIDE_BUSES[key][1]
        gaps = [last - 1420, last - COLUMN - 1420] if toward < 0 else [first + 1420, first + COLUMN + 1420]
        for x in gaps:
            drawing.square("via2", x, y, 200)
        inner = min(gaps) - 200 if toward < 0 else max(gaps) + 200
        drawing.box("met2", bus_x - toward * 300, y - 300, inner, y + 300)
        if key == "in":
            drawing.square("via2", bus_x, y, 200)
        side_buses[nets["sum"]].append(y)
        side_buses[nets[key]].append(y)

    # ring of dummies around each half, both plates on vss
    for half in (-1, 1):
        rows = [half * (field + 1140 + k * ROW) for k in range(CIN_ROWS + 4)]
        inner, outer = rows[0], rows[-1]
        for y in (inner, outer):
            drawing.box("met3", -DUMMY_X - 1140, y - 1140, DUMMY_X + 1140, y + 1140)
            drawing.box("met4", -DUMMY_X - 1000, y - 1000, DUMMY_X + 1000, y + 1000)
            for x in [column_x(index) for index in range(ROW_UNITS)] + [-DUMMY_X, DUMMY_X]:
                drawing.place(unit, x, y)
            for x in [column_x(index) + 1420 for index in range(ROW_UNITS - 1)]:
                drawing.square("via3", x, y, 200)
        for x in (-DUMMY_X, DUMMY_X):
            drawing.box("met3", x - 1140, min(inner, outer), x + 1140, max(inner, outer))
            drawing.box("met4", x - 1000, min(inner, outer), x + 1000, max(inner, outer))
            for y in rows[1:-1]:
                drawing.place(unit, x, y)
            for y in rows[:-1]:
                drawing.square("via3", x, y + half * ROW // 2, 200)


# SWITCH STRIPS
def draw_strip(drawing, x_center, sd_nets, gate_nets, kind, inner=360, outer=290, finger=FINGER, bridge=True):
    """Gates in a row on one diffusion, contacts below it in local y, straps and drops by the caller.
    Gates of one net side by side share a poly bridge and one contact. Returns the source and drain
    columns as (net, x) and the gate contacts as (net, x, y)."""
    width = outer * 2 + 150 * len(gate_nets) + inner * (len(gate_nets) - 1)
    left = snap(x_center - width / 2)
    drawing.box("diff", left, 0, left + width, finger)
    drawing.box("nsdm" if kind == "n" else "psdm", left - 125, -125, left + width + 125, finger + 125)

    gates = [left + outer + n * (150 + inner) for n in range(len(gate_nets))]
    columns = [left + 150] + [gate + 150 + inner // 2 for gate in gates[:-1]] + [left + width - 150]
    rows = contact_rows(finger)
    for net, x in zip(sd_nets, columns):
        for y in rows:
            drawing.square("licon", x, y + 85, 170)
        drawing.box("li", x - 85, rows[0] - 100, x + 85, rows[-1] + 270)
        for y in rows[::2]:
            drawing.square("mcon", x, y + 85, 170)

    contacts = []
    n = 0
    while n < len(gate_nets):
        bridged = bridge and n + 1 < len(gate_nets) and gate_nets[n + 1] == gate_nets[n]
        if bridged:
            x0, x1 = gates[n], gates[n + 1] + 150
            center, y = snap((x0 + x1) / 2), -435
            for gate in (gates[n], gates[n + 1]):
                drawing.box("poly", gate, -270, gate + 150, finger + 130)
            drawing.box("poly", x0, -600, x1, -270)
        else:
            # Two single gates side by side would bring their pads closer than the poly spacing, so
            # each pad leans away from a single neighbour.
            alone = [k for k in (n - 1, n + 1) if 0 <= k < len(gate_nets) and gate_nets[k] != gate_nets[n]
                     and (k + 1 >= len(gate_nets) or gate_nets[k + 1] != gate_nets[k])
                     and (k == 0 or gate_nets[k - 1] != gate_nets[k])]
            lean = 90 * ((n - 1 in alone) - (n + 1 in alone))
            center, y = gates[n] + 75 + lean, -935
            drawing.box("poly", gates[n], -1100, gates[n] + 150, finger + 130)
            drawing.box("poly", center - 165, y - 165, center + 165, y + 165)
        drawing.square("licon", center, y, 170)
        drawing.box("li", center - 85, y - 185, center + 85, y + 185)
        drawing.square("mcon", center, y, 170)
        contacts.append((gate_nets[n], center, y))
        n += 2 if bridged else 1
    drawing.box("npc", left, -1120, left + width, -250)
    return list(zip(sd_nets, columns)), contacts


# BAND
PMOS_LEVELS = [f"clear{bit}" for bit in range(4)] + ["reset"]
NMOS_LEVELS = [f"{kind}{bit}" for kind in ("connect", "clear") for bit in range(4)] + ["reset", "out", "vss", "sum"]
TOP_LEVELS = [f"lt{bit}" for bit in (3, 0, 1, 2)]


class Band:
    """Distances from the centre line of the band, the same for either half. The PMOS row faces
    the NMOS row across the top-plate buses, and every other connection leaves outward."""

    def __init__(self, first_gate_bus):
        self.ntap = first_gate_bus - 900
        self.pmos_gates = first_gate_bus                   # level 0 of the PMOS gate channel
        self.pmos = self.pmos_gates + (len(PMOS_LEVELS) - 1) * BUS + 1250   # gate edge of the PMOS row
        self.landing = self.pmos + LEAK_FINGER + 250       # top strap down to met1
        self.tops = self.landing + 500
        self.nmos = self.tops + (len(TOP_LEVELS) - 1) * TOP_BUS + 400      # inner edge of the NMOS row
        self.nmos_gates = self.nmos + LEAK_FINGER + 1250
        self.ptap = self.nmos_gates + (len(NMOS_LEVELS) - 1) * BUS + 600
        self.field = snap(self.ptap + 1030)


def slice_order(position, bit):
    """Source and drain nets and gates of the leak NMOS and PMOS. Neighbouring slices are mirrored,
    so sum columns share one slice boundary and out columns the other."""
    nmos = (["sum", f"lt{bit}", "out"], [f"connect{bit}", f"clear{bit}"])
    pmos = ([f"lt{bit}", "out"], [f"clear{bit}"])
    if position % 2:
        return [(nets[::-1], gates[::-1]) for nets, gates in (nmos, pmos)]
    return [nmos, pmos]


def top_reach(bit):
    """Ends of a bit's top-plate bus about its slices' centre. Every bus is as long per unit as
    bit 3's, so that the stub of bit 0 and the longer buses of bits 1 and 2 add the same
    wiring per unit."""
    positions = [position for position, owner in LEAK_BITS.items() if owner == bit]
    span3 = max(LEAK_BITS) * SLICE * 2 + 700
    half = snap((2 ** bit * span3 / 8 - 700) / 2)
    return max(half, max(positions) * SLICE)


def draw_half(drawing, unit, leak_unit, band, half, side):
    """One half of the band: a leak row, its dummy ring row, and the switch slices outside them.
    Returns its channels."""
    nets = SIDES[side]
    drawing.dy, drawing.sign = 0, half

    def level_net(name, gate_kind=None):
        if name in ("sum", "out"):
            return nets[name]
        if name.startswith("lt"):
            return f"leaktop{side}{name[2:]}"
        if name == "reset":
            return "rhp" if gate_kind == "n" else "rhpb"
        if gate_kind == "p" and name != "vss":
            return name + "b"
        return name

    def channel(levels, base, pitch, gate_kind=None, width=300):
        return Channel("met2", {level_net(name, gate_kind): half * (base + n * pitch)
                                for n, name in enumerate(levels)}, width)

    pmos_gates = channel(PMOS_LEVELS, band.pmos_gates, BUS, "p")
    nmos_side = channel(NMOS_LEVELS, band.nmos_gates, BUS, "n")
    tops = channel(TOP_LEVELS, band.tops, TOP_BUS, width=140)

    def level(net):
        return abs({**pmos_gates.levels, **nmos_side.levels, **tops.levels}[net])

    # leak row and its ring row
    # Every leak unit sits right above its own slice and drops its top plate on a met4 strap
    # straight onto the slice's top column. Each unit has a bottom plate of its own, joined to the
    # next along the row's inner edge only, to keep the output away from the top plate's edges.
    drawing.box("met3", OUT_X - 200, LEAK_Y - LEAK_PLATE, 7 * SLICE, LEAK_Y - LEAK_PLATE + NECK)
    for position in range(-7, 8):
        x = position * SLICE
        drawing.place(leak_unit, x, LEAK_Y)
        drawing.box("met3", x - 1140, LEAK_Y - LEAK_PLATE, x + 1140, LEAK_Y + LEAK_PLATE)
        drawing.box("met4", x - PLATE, LEAK_Y - PLATE, x + PLATE, LEAK_Y + PLATE)
        drawing.box("met4", x - 170, LEAK_Y, x + 170, band.landing + 170)
    for x in (-END_X, END_X):
        drawing.place(unit, x, LEAK_Y)
        drawing.box("met4", x - 800, LEAK_Y - 1405, x + 800, LEAK_Y + 1000)
        drawing.square("via3", x, LEAK_Y - 1240, 200)
    for position in range(-8, 9):
        x = position * SLICE
        drawing.place(unit, x, RING_Y)
        drawing.box("met4", x - 800, RING_Y - 1405, x + 800, RING_Y + 1000)
        drawing.square("via3", x, RING_Y - 1240, 200)
    drawing.box("met3", -8 * SLICE - 1140, RING_Y - 1400, 8 * SLICE + 1140, RING_Y + 1140)

    # bottom plate down to the out bus over the out column left of the slices
    drawing.box("met3", OUT_X - 200, LEAK_Y - LEAK_PLATE, -7 * SLICE, LEAK_Y + LEAK_PLATE)
    drawing.box("met3", OUT_X - 200, LEAK_Y, OUT_X + 200, level(nets["out"]) + 250)
    nmos_side.land(nets["out"], OUT_X, "via2")

    def gate_drops(contacts, row, channel, outward):
        for net, gate_x, y in contacts:
            bus = level(net)
            if outward:
                drawing.box("met1", gate_x - 130, row - y - 145, gate_x + 130, bus + 160)
            else:
                drawing.box("met1", gate_x - 130, bus - 160, gate_x + 130, row + y + 145)
            channel.land(net, gate_x, "via1")

    # reset switches
    # Both rows carry out, sum, out on 1 um fingers, and each column runs straight from the PMOS
    # across to the NMOS and on to its bus. The long middle diffusion keeps the sum column away
    # from the out columns, whose coupling would add to Cf.
    x = RESET_X
    sd = [level_net(name) for name in ("out", "sum", "out")]
    drawing.dy, drawing.sign = half * band.pmos, half
    columns, contacts = draw_strip(drawing, x, sd, ["rhpb", "rhpb"], "p", 2000, 700, FINGER, False)
    drawing.dy, drawing.sign = half * (band.nmos + LEAK_FINGER), -half
    _, n_contacts = draw_strip(drawing, x, sd, ["rhp", "rhp"], "n", 2000, 700, FINGER, False)
    drawing.dy, drawing.sign = 0, half
    gate_drops(contacts, band.pmos, pmos_gates, False)
    gate_drops(n_contacts, band.nmos + LEAK_FINGER, nmos_side, True)
    for net, column in columns:
        drawing.box("met1", column - 130, band.pmos + 15, column + 130, level(net) + 160)
        nmos_side.land(net, column, "via1")

    # leak slices
    for position, bit in sorted(LEAK_BITS.items()):
        x = position * SLICE
        (n_sd, n_gates), (p_sd, p_gates) = slice_order(position, bit)
        lean = 215 if p_sd[0].startswith("lt") else -215

        drawing.dy, drawing.sign = half * band.pmos, half
        p_columns, contacts = draw_strip(drawing, x + lean, [level_net(name) for name in p_sd],
                                         [level_net(name, "p") for name in p_gates], "p", 360, 290, LEAK_FINGER)
        drawing.dy, drawing.sign = 0, half
        gate_drops(contacts, band.pmos, pmos_gates, False)

        drawing.dy, drawing.sign = half * (band.nmos + LEAK_FINGER), -half
        n_columns, contacts = draw_strip(drawing, x, [level_net(name) for name in n_sd],
                                         [level_net(name, "n") for name in n_gates], "n", 360, OUTER, LEAK_FINGER)
        drawing.dy, drawing.sign = 0, half
        gate_drops(contacts, band.nmos + LEAK_FINGER, nmos_side, True)

        # top column from the PMOS across the top buses to the NMOS, with the strap landing
        # just off the PMOS
        top = level_net(f"lt{bit}")
        drawing.box("met1", x - 130, band.pmos + 15, x + 130, band.landing)
        drawing.box("met1", x - 130, band.nmos + 15, x + 130, band.nmos + LEAK_FINGER - 15)
        drawing.box("met1", x - NARROW // 2, band.landing, x + NARROW // 2, band.nmos + 15)
        for y in (band.landing, level(top)):
            drawing.box("met1", x - 130, y - 160, x + 130, y + 160)
        stack(drawing, x, band.landing, 1, 4)
        tops.land(top, x, "via1")

        # Sum and out columns step to the slice boundary on the inner edge of their row, where
        # the neighbouring slice shares them, and run outward there to their buses.
        for row, columns in ((band.pmos, p_columns), (band.nmos, n_columns)):
            for net, column in columns:
                if net == top:
                    continue
                drawing.box("met1", column - 130, row + 15, column + 130, row + LEAK_FINGER - 15)
                if row == band.nmos:
                    edge = (row + 15, row + 275)
                else:
                    edge = (row + LEAK_FINGER - 275, row + LEAK_FINGER - 15)
                boundary = x + (SLICE // 2 if column > x else -SLICE // 2)
                drawing.box("met1", min(column, boundary) - 130, edge[0], max(column, boundary) + 130, edge[1])
                drawing.box("met1", boundary - 130, edge[0], boundary + 130, level(net) + 160)
                nmos_side.land(net, boundary, "via1")

    # stubs that even out the top buses
    for bit in range(4):
        net = level_net(f"lt{bit}")
        tops.reach[net] += [-top_reach(bit), top_reach(bit)]

    # wells and ties
    left, right = RESET_X - 2700, 7 * SLICE + 2100
    drawing.box("nwell", left - 400, band.ntap - 400, right + 400, band.pmos + LEAK_FINGER + 180)
    drawing.box("nwell", RESET_X - 2300, band.ntap - 400, RESET_X + 2300,
                band.pmos + FINGER + 180)
    for kind, depth in (("n", band.ntap), ("p", band.ptap)):
        drawing.box("tap", left, depth, right, depth + 330)
        drawing.box("nsdm" if kind == "n" else "psdm", left - 125, depth - 125, right + 125, depth + 455)
        drawing.box("li", left, depth + 80, right, depth + 250)
        for x in range(left + 300, right - 200, 500):
            drawing.square("licon", x, depth + 165, 170)
        drawing.square("mcon", left + 300, depth + 165, 170)
    drawing.box("met1", left + 170, level("vss") - 160, left + 430, band.ptap + 310)
    nmos_side.land("vss", left + 300, "via1")

    # ntap straight to the avdd track
    tap_y = band.ntap + 165
    drawing.box("met1", FIXED_TRACKS["avdd"] - 200, tap_y - 145, left + 460, tap_y + 145)
    stack(drawing, FIXED_TRACKS["avdd"], tap_y, 1, 4)

    # vss between the sum and out buses, whose coupling would add to Cf
    nmos_side.reach["vss"] += [RESET_X - 1500, VSS_END]

    # feeds to the side buses
    for name in ("sum", "out"):
        toward = (-1 if side == "p" else 1) * (1 if name == "sum" else -1)
        nmos_side.reach[nets[name]].append(toward * SIDE_BUSES[name][1])
    drawing.dy, drawing.sign = 0, 1
    return {"pmos_gates": pmos_gates, "nmos_side": nmos_side, "tops": tops}


# LOGIC
def draw_logic(drawing):
    """Two rows of kit cells on the VGND rail of the centre line, the upper row upright and the
    lower one flipped. Every pin rises on met2 over the rails. Returns the risers of each row as
    (net, x, y of the via) and the rows' extent."""
    risers = {}
    extent = []
    for row, cells in LOGIC_ROWS.items():
        flip = -1 if row == "lower" else 1
        width = sum(CELL_WIDTHS[cell[0] if cell else None] for cell in cells)
        x = LOGIC_RIGHT - width
        extent.append(x)
        risers[row] = []
        for cell in cells:
            kind = cell[0] if cell else None
            drawing.place(drawing.kit_cell(f"sky130_fd_sc_hd__{kind or 'tapvpwrvgnd_1'}"), x, 0, mirror=flip < 0)
            if cell:
                kind, inputs, output = cell
                for pin, net in list(zip("AB", inputs)) + [("Y", output)]:
                    px, py = PINS[kind][pin]
                    dx, dy = VIA_OFFSETS.get((kind, pin), (0, 0))
                    mx, my, vx, vy = x + px, flip * py, x + px + dx, flip * (py + dy)
                    drawing.square("mcon", mx, my, 170)
                    drawing.box("met1", min(mx - 145, vx - 130), min(my - 115, vy - 160),
                                max(mx + 145, vx + 130), max(my + 115, vy + 160))
                    drawing.square("via1", vx, vy, 150)
                    risers[row].append((net, vx, vy))
            x += CELL_WIDTHS[kind]
    return risers, (min(extent), LOGIC_RIGHT)


def pack_levels(spans):
    """Left-edge packing of bus intervals into levels. Returns {net: level}."""
    ends = []
    levels = {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1]):
        for level, end in enumerate(ends):
            if low - 350 >= end + 350 + 300:
                break
        else:
            level = len(ends)
            ends.append(None)
        ends[level] = high
        levels[net] = level
    return levels


def choose_tracks(nets, preferred, limits):
    """One met4 track a net, each on its own grid place, as near its preferred x as is free."""
    chosen = dict(FIXED_TRACKS)
    taken = set(chosen.values())
    for net in sorted(nets - set(chosen), key=lambda net: (preferred.get(net, limits[1]), net)):
        want = min(max(preferred.get(net, limits[1]), limits[0]), limits[1])
        places = range(limits[1], limits[0] - 1, -TRACK)
        chosen[net] = min((place for place in places if place not in taken), key=lambda place: abs(place - want))
        taken.add(chosen[net])
    return chosen


def stack(drawing, x, y, low, high):
    """Vias from metal `low` up to metal `high` at one point, with landing pads."""
    pads = {2: 200, 3: 250, 4: 590}
    for level in range(low, high):
        drawing.square(f"via{level}", x, y, 800 if level == 4 else 150 if level == 1 else 200)
        if level + 1 < high:
            size = pads[level + 1]
            drawing.box(f"met{level + 1}", x - size, y - size, x + size, y + size)


def build():
    drawing = Drawing("gain_network")
    unit = unit_cell(drawing)
    leak_unit = unit_cell(drawing, "gain_network_leak_unit", *LEAK_UNIT)

    # logic and the tracks that join it to the switch channels
    risers, (logic_left, _) = draw_logic(drawing)
    gate_nets = {f"{kind}{bit}{suffix}" for kind, suffix in (("connect", ""), ("clear", ""), ("clear", "b")) for bit in range(4)}
    rows_of = defaultdict(set)
    preferred = defaultdict(list)
    for row, pins in risers.items():
        for net, x, _ in pins:
            rows_of[net].add(row)
            preferred[net].append(x)
    shared = {net for net, rows in rows_of.items() if len(rows) > 1}
    tracked = gate_nets | shared | {"rhp", "rhpb", "avdd", "vss"}
    tracks = choose_tracks(tracked, {net: snap(sum(xs) / len(xs)) for net, xs in preferred.items()},
                           (logic_left + 200, min(FIXED_TRACKS.values()) - 2 * TRACK))

    channels = []
    top = 0
    for row, pins in risers.items():
        flip = -1 if row == "lower" else 1
        spans = {}
        for net, x, _ in pins:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        for net in spans:
            if net in tracks:
                spans[net] = (min(spans[net][0], tracks[net]), max(spans[net][1], tracks[net]))
        levels = {net: flip * (3500 + level * LOGIC_BUS) for net, level in pack_levels(spans).items()}
        top = max(top, max(abs(y) for y in levels.values()))
        channel = Channel("met3", levels, 400)
        for net, x, y in pins:
            bus = levels[net]
            low, high = (y - 160, bus + 185) if y < bus else (bus - 185, y + 160)
            drawing.box("met2", x - 150, low, x + 150, high)
            channel.land(net, x, "via2")
        channels.append(channel)

    # switch band, leak array and its ring
    band = Band(max(7700, top + 800))
    halves = {side: draw_half(drawing, unit, leak_unit, band, half, side) for half, side in ((-1, "p"), (1, "n"))}
    for x in (-END_X, END_X):
        drawing.box("met3", x - 1140, -LEAK_Y - 1140, x + 1140, LEAK_Y + 1140)
    for half in halves.values():
        channels += half.values()

    # tracks
    for net, x in tracks.items():
        ys = []
        for channel in channels:
            if net in channel.levels:
                y = channel.levels[net]
                ys.append(y)
                channel.reach[net].append(x)
                if channel.layer == "met2":
                    stack(drawing, x, y, 2, 4)
                else:
                    drawing.square("via3", x, y, 200)
        if net == "vss":
            ys += [-(band.field + 1140), band.field + 1140]
        if net == "avdd":
            ys += [-(band.ntap + 165), band.ntap + 165]
        drawing.box("met4", x - 200, min(ys) - 300, x + 200, max(ys) + 300)
    for channel in channels:
        channel.draw(drawing)

    # supplies of the logic rows and of the leak ring
    for y in (-2720, 2720):
        drawing.box("met1", LOGIC_RIGHT - 100, y - 240, tracks["avdd"] + 200, y + 240)
        stack(drawing, tracks["avdd"], y, 1, 4)
    drawing.box("met1", LOGIC_RIGHT - 100, -240, tracks["vss"] + 200, 240)
    stack(drawing, tracks["vss"], 0, 1, 4)
    drawing.box("met3", tracks["vss"] - 250, -300, -8 * SLICE - 1140, 300)

    # side buses
    side_buses = defaultdict(list)
    draw_field(drawing, unit, band.field, side_buses)
    for side, half in halves.items():
        straps = half["nmos_side"]
        for name in ("sum", "out"):
            net = SIDES[side][name]
            x = max(straps.reach[net], key=abs)
            side_buses[net].append(straps.levels[net])
            if name == "sum":
                stack(drawing, x, straps.levels[net], 2, 5)
    for side, nets in SIDES.items():
        toward = -1 if side == "p" else 1
        for name, net in nets.items():
            layer, x, width = SIDE_BUSES[name]
            x *= toward if name == "sum" else -toward
            ys = side_buses[net]
            drawing.box(layer, x - width // 2, min(ys) - 1000, x + width // 2, max(ys) + 1000)
            drawing.label(net, x, sum(ys) // len(ys), layer)

    # port and probe labels
    straps = halves["p"]["nmos_side"]
    drawing.label("avdd", tracks["avdd"], -(band.ntap + 165), "met4")
    drawing.label("vss", tracks["vss"], straps.levels["vss"])
    drawing.label("rhpb", tracks["rhpb"], halves["p"]["pmos_gates"].levels["rhpb"])
    for net in ("lk1", "lkh", "p1e", "rhp", "hp_sel0", "hp_sel1", "hp_sel2", "hp_sel3"):
        channel = next(channel for channel in channels if channel.layer == "met3" and net in channel.levels)
        drawing.label(net, min(channel.reach[net]), channel.levels[net], "met3")
    for side, half in halves.items():
        for bit in range(4):
            net = f"leaktop{side}{bit}"
            drawing.label(net, min(half["tops"].reach[net]), half["tops"].levels[net])

    labelled = [text.string for text in drawing.labels()]
    missing = [port for port in PORTS if port not in labelled]
    if missing:
        raise RuntimeError(f"ports without a label: {missing}")
    return drawing


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="?", default="build/layout/gain_network.gds")
    parser.add_argument("--png")
    options = parser.parse_args()
    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    build().layout.write(options.gds)
    if options.png:
        picture(options.gds, options.png, 800)

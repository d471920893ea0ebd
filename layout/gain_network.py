import argparse
from collections import defaultdict
from pathlib import Path

import klayout.db as db

from drawing import Drawing, contact_rows, picture, snap

# Dimensions in nm
UNIT = 2000          # cap_mim_m3_1 of 2 x 2 um
COLUMN = 2840        # units 0.84 um apart on one bottom plate
ROW = 3480           # bottom plates 1.2 um apart
ROW_UNITS = 55       # Cf is two rows a side, Cin twenty
CIN_ROWS = 20
SLICE = 3480         # leak unit and switch slice pitch
FINGER = 1000        # switch width
BUS = 600            # met2 bus pitch in the switch channels
LOGIC_BUS = 700      # met3 bus pitch in the logic channels
TRACK = 800          # met4 track pitch
DUMMY_X = (ROW_UNITS + 1) // 2 * COLUMN + 640   # dummy column of the field ring, 3.48 um beyond the last unit

# Bits of the leak array by slice position, symmetric about the centre so that every bit shares
# the centroid of Cf. Positions -8 and 8 of the leak rows hold ring dummies.
LEAK_BITS = {0: 0, -1: 1, 1: 1, -3: 2, -2: 2, 2: 2, 3: 2}
LEAK_BITS |= {position: 3 for position in (-7, -6, -5, -4, 4, 5, 6, 7)}
RESET_POSITION = -8

SIDES = {
    "p": {"sum": "sump", "out": "outn", "in": "inp"},
    "n": {"sum": "sumn", "out": "outp", "in": "inn"},
}
PORTS = ("inp inn sump sumn outp outn vcm rhp rhpb lk1 lk1b lk2 lk2b p1e hp_sel0 hp_sel1 hp_sel2 hp_sel3 "
         "avdd vss").split()

# Side buses beyond the field ring: top plates on met5, Cin bottoms on met3, Cf bottoms on met2
SIDE_BUSES = {"sum": ("met5", 83440, 1600), "in": ("met3", 88940, 1000), "out": ("met2", 90440, 1000)}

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
FIXED_TRACKS = {"vss": -31400, "avdd": -32200, "vcm": -33000}


def bit_cells(bit):
    size = 2 ** bit
    return [
        (f"nand2_{size}", ["early", f"hp_sel{bit}"], f"top{bit}b"),
        (f"inv_{size}", [f"top{bit}b"], f"top{bit}"),
        (f"nand2_{size}", ["lk1", f"hp_sel{bit}"], f"bot{bit}b"),
        (f"inv_{size}", [f"bot{bit}b"], f"bot{bit}"),
        (f"nand2_{size}", ["hold_b", f"hp_sel{bit}"], f"clear{bit}"),
        (f"inv_{size}", [f"clear{bit}"], f"clear{bit}b"),
    ]


# Cell rows, left to right, with tap cells (None) between groups
LOGIC_ROWS = {
    "upper": [None, ("nand2_1", ["lk1", "p1e"], "early_b"), ("inv_1", ["early_b"], "early"), None,
              ("nor2_1", ["lk2", "rhp"], "hold_b"), None] + bit_cells(1)[:4] + [None] + bit_cells(1)[4:]
             + [None] + bit_cells(2)[:4] + [None] + bit_cells(2)[4:] + [None],
    "lower": [None] + bit_cells(0) + [None] + bit_cells(3)[:2] + [None] + bit_cells(3)[2:4] + [None]
             + bit_cells(3)[4:] + [None],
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


# MIM UNITS
def unit_cell(drawing):
    cell = drawing.layout.create_cell("gain_network_mim_unit")
    cell.shapes(drawing.index["capm"]).insert(db.Box(-UNIT // 2, -UNIT // 2, UNIT // 2, UNIT // 2))
    for dx in (-500, 0, 500):
        for dy in (-500, 0, 500):
            cell.shapes(drawing.index["via3"]).insert(db.Box(dx - 100, dy - 100, dx + 100, dy + 100))
    return cell


def column_x(index):
    return (index - ROW_UNITS // 2) * COLUMN


def field_rows(field):
    """(y, side, capacitor) of every row. Counted from the band, the lower half holds N, P, N, P...
    and the upper half P, N, P, N..., so each side's rows share a centroid half a row from the
    centre, where its leak row lies."""
    rows = []
    for half in (-1, 1):
        for k in range(1, CIN_ROWS + 3):
            side = "p" if (k % 2 == 0) == (half < 0) else "n"
            rows.append((half * (field + 1140 + k * ROW), side, "f" if k <= 2 else "in"))
    return rows


def draw_field(drawing, unit, field, side_buses):
    first, last = column_x(0), column_x(ROW_UNITS - 1)
    for y, side, capacitor in field_rows(field):
        nets = SIDES[side]
        drawing.box("met3", first - 1140, y - 1140, last + 1140, y + 1140)
        drawing.box("met4", first - 1000, y - 1000, last + 1000, y + 1000)
        for index in range(ROW_UNITS):
            drawing.place(unit, column_x(index), y)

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
def draw_strip(drawing, x_center, sd_nets, gate_nets, kind, inner=360):
    """Gates in a row on one diffusion, contacts below it in local y, straps and drops by the caller.
    Gates of one net side by side share a poly bridge and one contact. Returns the source and drain
    columns as (net, x) and the gate contacts as (net, x, y)."""
    width = 290 * 2 + 150 * len(gate_nets) + inner * (len(gate_nets) - 1)
    left = snap(x_center - width / 2)
    drawing.box("diff", left, 0, left + width, FINGER)
    drawing.box("nsdm" if kind == "n" else "psdm", left - 125, -125, left + width + 125, FINGER + 125)

    gates = [left + 290 + n * (150 + inner) for n in range(len(gate_nets))]
    columns = [left + 150] + [gate + 150 + inner // 2 for gate in gates[:-1]] + [left + width - 150]
    rows = contact_rows(FINGER)
    for net, x in zip(sd_nets, columns):
        for y in rows:
            drawing.square("licon", x, y + 85, 170)
        drawing.box("li", x - 85, rows[0] - 100, x + 85, rows[-1] + 270)
        for y in rows[::2]:
            drawing.square("mcon", x, y + 85, 170)

    contacts = []
    n = 0
    while n < len(gate_nets):
        bridged = n + 1 < len(gate_nets) and gate_nets[n + 1] == gate_nets[n]
        if bridged:
            x0, x1 = gates[n], gates[n + 1] + 150
            center, y = snap((x0 + x1) / 2), -435
            for gate in (gates[n], gates[n + 1]):
                drawing.box("poly", gate, -270, gate + 150, FINGER + 130)
            drawing.box("poly", x0, -600, x1, -270)
        else:
            center, y = gates[n] + 75, -935
            drawing.box("poly", gates[n], -1100, gates[n] + 150, FINGER + 130)
            drawing.box("poly", center - 165, y - 165, center + 165, y + 165)
        drawing.square("licon", center, y, 170)
        drawing.box("li", center - 85, y - 185, center + 85, y + 185)
        drawing.square("mcon", center, y, 170)
        contacts.append((gate_nets[n], center, y))
        n += 2 if bridged else 1
    drawing.box("npc", left, -1120, left + width, -250)
    return list(zip(sd_nets, columns)), contacts
# BAND
class Band:
    """Distances from the centre line of the band, the same for either half."""

    def __init__(self, first_gate_bus):
        self.pmos_gates = first_gate_bus                   # level 0 of the PMOS gate channel
        self.pmos = self.pmos_gates + 12 * BUS + 1470      # inner edge of the PMOS diffusion
        self.ntap = self.pmos + 1700
        self.source_drain = self.pmos + 2900               # level 0 of the strap channel
        self.ptap = self.source_drain + 12 * BUS + 700
        self.nmos = self.ptap + 1000                       # inner edge of the NMOS diffusion
        self.nmos_gates = self.nmos + FINGER + 1470
        self.field = snap(self.nmos_gates + 12 * BUS + 1700)


GATE_LEVELS = [f"{kind}{bit}" for kind in ("top", "clear", "bot") for bit in range(4)] + ["reset"]
SOURCE_DRAIN_LEVELS = (["avdd"] + [f"lb{bit}" for bit in range(4)] + ["vcm"]
                       + [f"lt{bit}" for bit in range(4)] + ["sum", "vss", "out"])
LAND = 8700          # where the leak unit's plates turn into met3 risers


def riser_side(position):
    """1 where the unit's top riser is on its right, -1 where it is on its left. Neighbouring
    units alternate, so a top riser faces a top riser and a bottom one a bottom one."""
    return 1 if position % 2 == 0 else -1


def leak_net(name, side):
    return {"lt": "leaktop", "lb": "leakbottom"}[name[:2]] + side + name[2:]


def draw_half(drawing, unit, band, half, side):
    """One half of the band: a leak row, its dummy ring row, and the switch slices outside them.
    Returns its channels."""
    nets = SIDES[side]
    drawing.dy, drawing.sign = 0, half

    def level_net(name, gate_kind=None):
        if name in ("sum", "out"):
            return nets[name]
        if name[:2] in ("lt", "lb"):
            return leak_net(name, side)
        if name == "reset":
            return "rhp" if gate_kind == "n" else "rhpb"
        if gate_kind == "p":
            return name + "b"
        return name

    pmos_gates = Channel("met2", {level_net(name, "p"): half * (band.pmos_gates + n * BUS)
                                  for n, name in enumerate(GATE_LEVELS)}, 300)
    nmos_gates = Channel("met2", {level_net(name, "n"): half * (band.nmos_gates + n * BUS)
                                  for n, name in enumerate(GATE_LEVELS)}, 300)
    straps = Channel("met2", {level_net(name): half * (band.source_drain + n * BUS)
                              for n, name in enumerate(SOURCE_DRAIN_LEVELS)}, 300)

    # leak row half a row from the centre line, and its ring row
    for position in range(-8, 9):
        x = position * SLICE
        drawing.place(unit, x, 1740)
        if position in LEAK_BITS:
            drawing.box("met3", x - 1140, 600, x + 1140, 3400)
            drawing.box("met4", x - 1000, 740, x + 1000, 2740)

            # top plate out on met4 between the ring units, bottom plate under them on met2
            m = riser_side(position)
            drawing.box("met4", x + m * 1000, 2340, x + m * 1550, 2740)
            drawing.box("met4", x + m * 1150, 2340, x + m * 1550, LAND + 165)
            drawing.square("via3", x + m * 1350, LAND, 200)
            drawing.square("via2", x - m * 500, 3150, 200)
            drawing.box("met2", x - m * 1500, 2965, x - m * 315, 3335)
            drawing.box("met2", x - m * 1500, 2965, x - m * 1200, LAND + 185)
            drawing.square("via2", x - m * 1350, LAND, 200)
        drawing.place(unit, x, 5740)
        drawing.box("met4", x - 800, 4740, x + 800, 7145)
        drawing.square("via3", x, 6980, 200)
    drawing.box("met3", -8 * SLICE - 1140, 4600, 8 * SLICE + 1140, 7200)

    # switch slices
    for position in [RESET_POSITION] + sorted(LEAK_BITS):
        x = position * SLICE
        if position == RESET_POSITION:
            # The long middle diffusion keeps the sum strap away from the out straps, whose
            # coupling would add to Cf.
            sd, gates, inner = ["out", "sum", "out"], ["reset", "reset"], 2000
        else:
            bit = LEAK_BITS[position]
            sd = ["out", f"lb{bit}", "vcm", f"lt{bit}", "sum"]
            gates, inner = [f"bot{bit}", f"clear{bit}", f"clear{bit}", f"top{bit}"], 360
        sd = [level_net(name) for name in sd]

        drawing.dy, drawing.sign = half * band.pmos, half
        columns, contacts = draw_strip(drawing, x, sd, [level_net(name, "p") for name in gates], "p", inner)
        drawing.dy, drawing.sign = 0, half
        for net, gate_x, y in contacts:
            bus = abs(pmos_gates.levels[net])
            drawing.box("met1", gate_x - 130, bus - 160, gate_x + 130, band.pmos + y + 145)
            pmos_gates.land(net, gate_x, "via1")

        drawing.dy, drawing.sign = half * (band.nmos + FINGER), -half
        _, contacts = draw_strip(drawing, x, sd, [level_net(name, "n") for name in gates], "n", inner)
        drawing.dy, drawing.sign = 0, half
        for net, gate_x, y in contacts:
            bus = abs(nmos_gates.levels[net])
            drawing.box("met1", gate_x - 130, band.nmos + FINGER - y - 145, gate_x + 130, bus + 160)
            nmos_gates.land(net, gate_x, "via1")

        for net, column in columns:
            drawing.box("met1", column - 130, band.pmos + 15, column + 130, band.nmos + 985)
            straps.land(net, column, "via1")

        # A vss strap between slices takes the coupling from one slice's sum to the next one's out,
        # which would add to Cf.
        if position < max(LEAK_BITS):
            shield = x + SLICE // 2
            drawing.box("met1", shield - 130, band.pmos + 15, shield + 130, band.nmos + 985)
            straps.land("vss", shield, "via1")

        # risers from the leak unit to its own top and bottom buses
        if position != RESET_POSITION:
            m = riser_side(position)
            for name, dx in ((f"lt{bit}", m * 1350), (f"lb{bit}", -m * 1350)):
                net = leak_net(name, side)
                drawing.box("met3", x + dx - 200, LAND - 250, x + dx + 200, abs(straps.levels[net]) + 250)
                straps.land(net, x + dx, "via2")

            # A vss riser between the unit's own top and bottom risers takes their coupling,
            # which would add to the unit's leak capacitance.
            drawing.box("met3", x - 200, LAND - 250, x + 200, abs(straps.levels["vss"]) + 250)
            straps.land("vss", x, "via2")

    # wells and ties
    left, right = RESET_POSITION * SLICE - 2300, 7 * SLICE + 1600
    drawing.box("nwell", left - 400, band.pmos - 600, right + 400, band.ntap + 700)
    for kind, depth, net in (("n", band.ntap, "avdd"), ("p", band.ptap, "vss")):
        drawing.box("tap", left, depth, right, depth + 330)
        drawing.box("nsdm" if kind == "n" else "psdm", left - 125, depth - 125, right + 125, depth + 455)
        drawing.box("li", left, depth + 80, right, depth + 250)
        for x in range(left + 300, right - 200, 500):
            drawing.square("licon", x, depth + 165, 170)
        drawing.square("mcon", left + 300, depth + 165, 170)
        bus = abs(straps.levels[net])
        drawing.box("met1", left + 170, min(bus - 160, depth + 20), left + 430, max(bus + 160, depth + 310))
        straps.land(net, left + 300, "via1")

    # feeds to the side buses
    for name in ("sum", "out"):
        toward = (-1 if side == "p" else 1) * (1 if name == "sum" else -1)
        straps.reach[nets[name]].append(toward * SIDE_BUSES[name][1])
    drawing.dy, drawing.sign = 0, 1
    return {"pmos_gates": pmos_gates, "nmos_gates": nmos_gates, "straps": straps}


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

    # logic and the tracks that join it to the switch channels
    risers, (logic_left, _) = draw_logic(drawing)
    gate_nets = {f"{kind}{bit}{suffix}" for kind in ("top", "clear", "bot") for bit in range(4)
                 for suffix in ("", "b")}
    rows_of = defaultdict(set)
    preferred = defaultdict(list)
    for row, pins in risers.items():
        for net, x, _ in pins:
            rows_of[net].add(row)
            preferred[net].append(x)
    shared = {net for net, rows in rows_of.items() if len(rows) > 1}
    tracked = gate_nets | shared | {"rhp", "rhpb", "vcm", "avdd", "vss"}
    tracks = choose_tracks(tracked, {net: snap(sum(xs) / len(xs)) for net, xs in preferred.items()},
                           (logic_left + 200, FIXED_TRACKS["vcm"] - TRACK))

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
    band = Band(max(9500, top + 800))
    halves = {side: draw_half(drawing, unit, band, half, side) for half, side in ((-1, "p"), (1, "n"))}
    for position in (-8, 8):
        x = position * SLICE
        drawing.box("met3", x - 1140, -7200, x + 1140, 7200)
        drawing.box("met4", x - 800, -2740, x + 800, 2740)
        drawing.square("via3", x, 0, 200)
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
        straps = half["straps"]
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
    straps = halves["p"]["straps"]
    for net in ("vcm", "avdd", "vss"):
        drawing.label(net, tracks[net], straps.levels[net])
    drawing.label("rhpb", tracks["rhpb"], halves["p"]["pmos_gates"].levels["rhpb"])
    for net in ("lk1", "lk2", "p1e", "rhp", "hp_sel0", "hp_sel1", "hp_sel2", "hp_sel3"):
        channel = next(channel for channel in channels if channel.layer == "met3" and net in channel.levels)
        drawing.label(net, min(channel.reach[net]), channel.levels[net], "met3")
    for side, half in halves.items():
        for bit in range(4):
            net = f"leaktop{side}{bit}"
            drawing.label(net, min(half["straps"].reach[net]), half["straps"].levels[net])

    # lk1b and lk2b drive nothing in the network but stay ports of the subcircuit
    for n, net in enumerate(("lk1b", "lk2b")):
        drawing.box("met2", 40000, 2000 + 2000 * n, 41000, 2300 + 2000 * n)
        drawing.label(net, 40500, 2150 + 2000 * n)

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

# ----------------------------------------------------------------------
# cicar_slice.py          quantizer slice layout, drawn with klayout.db
# ----------------------------------------------------------------------
import sys

import klayout.db as db

# ---- layers (sky130 GDS numbers) -------------------------------------
LAYERS = {
    "nwell":  (64, 20),
    "diff":   (65, 20),
    "tap":    (65, 44),
    "poly":   (66, 20),
    "licon":  (66, 44),
    "polyres": (66, 13),
    "li":     (67, 20),
    "mcon":   (67, 44),
    "met1":   (68, 20),
    "via1":   (68, 44),
    "met2":   (69, 20),
    "via2":   (69, 44),
    "met3":   (70, 20),
    "met3lbl": (70, 5),
    "met3pin": (70, 16),
    "via3":   (70, 44),
    "met4":   (71, 20),
    "capm":   (89, 44),
    "nsdm":   (93, 44),
    "psdm":   (94, 20),
    "npc":    (95, 20),
    "rpm":    (86, 20),
    "lvtn":   (125, 44),
}

# ---- routing pitches --------------------------------------------------
COLUMN_HALF = 0.16      # met1 column, wide enough for via1 end enclosure
TRACK_PITCH = 0.6
TRACK_HALF  = 0.15
TRUNK_PITCH = 1.0
TRUNK_HALF  = 0.2
SLOT_PAD    = 0.6       # resistor and capacitor slot margin
WELL_GAP    = 0.45      # diffusion to a transistor slot's edge, clears a neighbour's n-well by 0.34 um

layout = db.Layout()
layout.dbu = 0.001
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(cell, layer, x0, y0, x1, y1):
    cell.shapes(index[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.005) * 0.005


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------
# Every device sits in a slot of its row with its diffusion or body at the
# row base. It returns its width, its pins as (x, y, net) and its top edge.
# A met1 column starts at each pin and rises to the net's track in the
# channel above.

def mosfet(cell, x, y, kind, w, l, drain, gate, source, lvt=False):
    # Contacts sit 0.14 um off the gate and the diffusion stops 0.06 um past
    # them, so each junction is 0.285 um long, as the schematic's ad and pd
    # assume. li carries each side out to a met1 column clear of the gate's.
    reach = max(0.6, snap(l / 2 + 0.14))
    half = max(reach + 0.25, snap(l / 2 + 0.285 + WELL_GAP))
    xg = x + half
    xs = xg - l / 2 - 0.14
    xd = xg + l / 2 + 0.14
    box(cell, "diff", xs - 0.145, y, xd + 0.145, y + w)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, xs - 0.27, y - 0.125, xd + 0.27, y + w + 0.125)
    if lvt:
        box(cell, "lvtn", xs - 0.325, y - 0.18, xd + 0.325, y + w + 0.18)

    # gate and its contact above the diffusion
    pad = max(l / 2, 0.165)
    # contact 0.245 um off the diffusion, clear of p+ (licon.9)
    yc = y + w + 0.33
    box(cell, "poly", xg - l / 2, y - 0.13, xg + l / 2, yc)
    box(cell, "poly", xg - pad, yc - 0.165, xg + pad, yc + 0.165)
    square(cell, "licon", xg, yc, 0.17)
    box(cell, "npc", xg - pad - 0.02, yc - 0.185, xg + pad + 0.02, yc + 0.185)
    box(cell, "li", xg - 0.165, yc - 0.085, xg + 0.165, yc + 0.085)
    square(cell, "mcon", xg, yc, 0.17)
    pins = [(xg, yc - 0.145, gate)]

    # source and drain contacts, one met1 column each
    count = max(1, int((w - 0.12 - 0.17) / 0.36 + 1e-9) + 1)
    span = (count - 1) * 0.36 + 0.17
    y0 = y + (w - span) / 2
    for xc, xm, net in ((xs, xg - reach, source), (xd, xg + reach, drain)):
        for k in range(count):
            yk = y0 + 0.085 + k * 0.36
            square(cell, "licon", xc, yk, 0.17)
            square(cell, "mcon", xm, yk, 0.17)
        box(cell, "li", min(xc, xm) - 0.085, y0 - 0.08, max(xc, xm) + 0.085, y0 + span + 0.08)
        pins.append((xm, y0 - 0.06, net))
    return 2 * half, pins, y + w + 0.5


def tap(cell, x, y, net, kind):
    xc = x + 0.8
    box(cell, "tap", xc - 0.21, y, xc + 0.21, y + 0.42)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, xc - 0.335, y - 0.125, xc + 0.335, y + 0.545)
    square(cell, "licon", xc, y + 0.21, 0.17)
    square(cell, "mcon", xc, y + 0.21, 0.17)
    box(cell, "li", xc - 0.085, y + 0.045, xc + 0.085, y + 0.375)
    return 1.6, [(xc, y + 0.065, net)], y + 0.42


def resistor(cell, x, y, length, first, second):
    # res_high_po 0.69 um wide: the poly.res marker is the drawn length and
    # each head is the kit's 2 um slotted contact
    xc = x + SLOT_PAD + 0.6
    top = y + length + 4.16
    box(cell, "poly", xc - 0.345, y, xc + 0.345, top)
    box(cell, "polyres", xc - 0.345, y + 2.08, xc + 0.345, y + 2.08 + length)
    box(cell, "psdm", xc - 0.455, y - 0.11, xc + 0.455, top + 0.11)
    box(cell, "rpm", xc - 0.635, y - 0.2, xc + 0.635, top + 0.2)
    box(cell, "npc", xc - 0.44, y - 0.095, xc + 0.44, top + 0.095)
    for base in (y, top - 2.16):
        box(cell, "licon", xc - 0.095, base + 0.08, xc + 0.095, base + 2.08)
        box(cell, "li", xc - 0.345, base, xc + 0.345, base + 2.16)
        for k in range(6):
            for dx in (-0.18, 0.18):
                square(cell, "mcon", xc + dx, base + 0.18 + k * 0.36, 0.17)
        box(cell, "met1", xc - 0.295, base + 0.025, xc + 0.295, base + 2.135)

    # the bottom head turns right onto its own column
    xb = xc + 1.0
    box(cell, "met1", xc - 0.295, y + 0.025, xb + COLUMN_HALF, y + 0.5)
    pins = [(xc, top - 2.135, first), (xb, y + 0.025, second)]
    return 1.6 + 2 * SLOT_PAD, pins, top


def via_stack(cell, x, y, low, high):
    # one via between each pair of layers from low up to high, at (x, y)
    order = ["met1", "met2", "met3", "met4"]
    for lower in order[order.index(low):order.index(high)]:
        if lower == "met1":
            square(cell, "via1", x, y, 0.15)
            box(cell, "met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
            box(cell, "met2", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        elif lower == "met2":
            square(cell, "via2", x, y, 0.2)
            box(cell, "met2", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
            box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        else:
            square(cell, "via3", x, y, 0.2)
            box(cell, "met3", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
            box(cell, "met4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def mim(cell, x0, y0, width, length):
    # capm with its top plate on met4 through a via3 grid
    box(cell, "capm", x0, y0, x0 + width, y0 + length)
    columns = max(1, int((width - 0.8 - 0.2) / 0.4) + 1)
    rows = max(1, int((length - 0.8 - 0.2) / 0.4) + 1)
    step = 0.4 if columns * rows <= 64 else 2.0
    columns = max(1, int((width - 1.0) / step) + 1)
    rows = max(1, int((length - 1.0) / step) + 1)
    xo = x0 + snap((width - (columns - 1) * step) / 2)
    yo = y0 + snap((length - (rows - 1) * step) / 2)
    for i in range(columns):
        for j in range(rows):
            square(cell, "via3", xo + i * step, yo + j * step, 0.2)

    box(cell, "met4", x0 + 0.195, y0 + 0.195, x0 + width - 0.195, y0 + length - 0.195)


def packet_cap(cell, x, y, top, bottom):
    # 3 x 3 um MIM on its own met3 plate, both plates brought up to met1
    cx = x + SLOT_PAD + 0.2
    box(cell, "met3", cx - 0.2, y - 0.2, cx + 3.2, y + 3.2)
    mim(cell, cx, y, 3.0, 3.0)
    # the top plate lands 1.4 um clear of the bottom plate (capm.2b, capm.11)
    xt = cx + 0.5
    xb = cx + 2.5
    box(cell, "met4", xt - 0.25, y + 1.5, xt + 0.25, y + 5.2)
    box(cell, "met3", xt - 0.25, y + 4.6, xt + 0.25, y + 6.2)
    via_stack(cell, xt, y + 4.9, "met3", "met4")
    via_stack(cell, xt, y + 5.9, "met2", "met3")
    box(cell, "met3", xb - 0.25, y + 3.0, xb + 0.25, y + 6.2)
    via_stack(cell, xb, y + 5.9, "met2", "met3")
    for xc in (xt, xb):
        box(cell, "met2", xc - 0.2, y + 5.65, xc + 0.2, y + 6.65)
        via_stack(cell, xc, y + 6.4, "met1", "met2")
    return 3.4 + 2 * SLOT_PAD, [(xt, y + 6.24, top), (xb, y + 6.24, bottom)], y + 6.65


# ----------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------
# A row is a cell: its devices side by side, a channel above them with one
# met2 track per net, and a met1 column from each pin to its track. Tracks
# of outside nets start at the cell's left edge, where the top cell joins
# them to the trunks.

def with_taps(items):
    # a tap every four devices keeps each diffusion within 15 um of one (LU.2, LU.3)
    result = []
    count = 0
    for item in items:
        if item[0] in ("ptap", "ntap"):
            count = 0
        elif item[0] in ("n", "p"):
            if count == 4:
                result.append(("ptap", "VSSA") if item[0] == "n" else ("ntap", "VDDA"))
                count = 0
            count += 1
        result.append(item)
    return result


def draw_row(name, items, outside, order=(), auto_taps=True):
    cell = layout.create_cell(name)
    x = 0.5
    pins = []
    spans = []
    tops = []
    for item in (with_taps(items) if auto_taps else items):
        kind = item[0]
        if kind in ("n", "p"):
            _, _, w, l, drain, gate, source, lvt = item
            width, found, top = mosfet(cell, x, 0, kind, w, l, drain, gate, source, lvt)
        elif kind in ("ptap", "ntap"):
            width, found, top = tap(cell, x, 0, item[1], kind[0])
            kind = "p" if kind == "ntap" else "n"
        elif kind == "r":
            width, found, top = resistor(cell, x, 0, item[2], item[3], item[4])
        else:
            width, found, top = packet_cap(cell, x, 0, item[2], item[3])
        spans.append((kind, x, x + width))
        pins += found
        tops.append(top)
        x += width

    # n-well over every p slot, one height for the row
    well = max(tops) + 0.6
    for kind, x0, x1 in spans:
        if kind == "p":
            box(cell, "nwell", x0, -0.6, x1, well)

    # Channel: the levels given first, then the other nets in order of first
    # appearance. Nets that share a level must not overlap, and a net met a
    # second time is a shield track across the whole row.
    levels = []
    placed = set()
    for level in order:
        group = (level,) if isinstance(level, str) else level
        if all(net in placed for net in group):
            levels.append(group)
            continue
        group = tuple(net for net in group if any(net == found for _, _, found in pins))
        if group:
            levels.append(group)
            placed.update(group)
    for _, _, net in pins:
        if net not in placed:
            levels.append((net,))
            placed.add(net)
    base = max(tops) + 1.2
    track = {}
    shields = []
    for k, group in enumerate(levels):
        for net in group:
            if net in track:
                shields.append((net, base + TRACK_PITCH * k))
            else:
                track[net] = base + TRACK_PITCH * k
    for xp, yp, net in pins:
        ty = track[net]
        box(cell, "met1", xp - COLUMN_HALF, yp, xp + COLUMN_HALF, ty + COLUMN_HALF)
        square(cell, "via1", xp, ty, 0.15)
    for net, ty in track.items():
        xs = [xp for xp, _, n in pins if n == net]
        left = 0.0 if net in outside else min(xs) - 0.2
        box(cell, "met2", left, ty - TRACK_HALF, max(xs) + 0.2, ty + TRACK_HALF)
    for net, ty in shields:
        box(cell, "met2", 0.0, ty - TRACK_HALF, x, ty + TRACK_HALF)
    top = base + TRACK_PITCH * (len(levels) - 1) + TRACK_HALF + 1.2
    return cell, x, top, list(track.items()) + shields


# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------
# Nets are the slice's own names. Main pair fingers are split in two and
# laid out A B A B A B over B A B A B A, the aux pair A B over B A, so both
# pairs share one centroid.

def pair_row(order):
    finger = {
        "M1": ("PREN", "INP", "PTAIL"),
        "M2": ("PREP", "INN", "PTAIL"),
        "A1": ("PREN", "INTP", "SA"),
        "A2": ("PREP", "INTN", "SB"),
    }
    items = [("ptap", "VSSA")]
    for name in order:
        drain, gate, source = finger[name]
        items.append(("n", name, 3, 0.25, drain, gate, source, True))
    items.append(("ptap", "VSSA"))
    return items


PAIR_LOW = pair_row(["M1", "M2", "M1", "M2", "M1", "M2", "A1", "A2"])
PAIR_HIGH = pair_row(["M2", "M1", "M2", "M1", "M2", "M1", "A2", "A1"])

TAILS = [
    ("ptap", "VSSA"),
    ("n", "TA", 2, 1, "SA", "VBN", "VSSA", True),
    ("n", "TA", 2, 1, "SA", "VBN", "VSSA", True),
    ("n", "MT", 6, 1, "PTAIL", "VBN", "VSSA", True),
    ("n", "MT", 6, 1, "PTAIL", "VBN", "VSSA", True),
    ("n", "MT", 6, 1, "PTAIL", "VBN", "VSSA", True),
    ("n", "MT", 6, 1, "PTAIL", "VBN", "VSSA", True),
    ("n", "TB", 2, 1, "SB", "VBN", "VSSA", True),
    ("n", "TB", 2, 1, "SB", "VBN", "VSSA", True),
    ("ptap", "VSSA"),
]

# Preamplifier outputs lowest in the pair channels, split by the tap rail
PAIR_TRACKS = ["PREN", "VSSA", "PREP"]

# loads either side of the degeneration resistor, dummies at both ends
RESISTORS = [
    ("r", "DL", 12.43, "VSSA", "VSSA"),
    ("r", "RP", 12.43, "PREP", "VDDA"),
    ("r", "RD", 13.28, "SA", "SB"),
    ("r", "RN", 12.43, "PREN", "VDDA"),
    ("r", "DR", 12.43, "VSSA", "VSSA"),
]

# Mirrored about its centre, with the clocked tail split in two and a
# shorted dummy across from XR5. Right-hand devices list source and drain
# swapped so that every junction faces its mirror image. The cross-coupled
# pairs sit in the middle to keep XP and XN short.
COMPARATOR = [
    ("ntap", "VDDA"),
    ("p", "R5", 0.42, 0.15, "TAIL", "LATCH", "VDDA", False),
    ("p", "OP", 1.8, 0.25, "CP", "XP", "VDDA", False),
    ("p", "R1", 0.42, 0.15, "XP", "LATCH", "VDDA", False),
    ("p", "R3", 0.42, 0.15, "DP", "LATCH", "VDDA", False),
    ("ntap", "VDDA"),
    ("ptap", "VSSA"),
    ("n", "ON", 0.64, 0.15, "CP", "XP", "VSSA", False),
    ("n", "MT", 1, 0.15, "TAIL", "LATCH", "VSSA", False),
    ("n", "I1", 2, 0.15, "DP", "PREP", "TAIL", False),
    ("n", "N1", 1, 0.15, "XP", "XN", "DP", False),
    ("p", "P1", 1, 0.15, "VDDA", "XN", "XP", False),
    ("ntap", "VDDA"),
    ("p", "P2", 1, 0.15, "XN", "XP", "VDDA", False),
    ("n", "N2", 1, 0.15, "DN", "XP", "XN", False),
    ("n", "I2", 2, 0.15, "TAIL", "PREN", "DN", False),
    ("n", "MT", 1, 0.15, "VSSA", "LATCH", "TAIL", False),
    ("n", "OR", 0.64, 0.15, "VSSA", "XN", "CN", False),
    ("ptap", "VSSA"),
    ("ntap", "VDDA"),
    ("p", "R4", 0.42, 0.15, "VDDA", "LATCH", "DN", False),
    ("p", "R2", 0.42, 0.15, "VDDA", "LATCH", "XN", False),
    ("p", "OQ", 1.8, 0.25, "VDDA", "XN", "CN", False),
    ("p", "DUM", 0.42, 0.15, "VDDA", "VDDA", "VDDA", False),
    ("ntap", "VDDA"),
]
COMPARATOR_TRACKS = [("DP", "DN"), "VDDA", "XP", "XN", "VSSA", "CP", "VDDA", "CN", "LATCH", "TAIL",
                     "VSSA", "PREP", "PREN", "VDDA"]

# The packet switches sit beside their capacitors, mirrored about them, so
# that CSP and CSN stay short: their wiring is charged and dumped with the
# packet.
INTEGRATOR = [
    ("ptap", "VSSA"),
    ("n", "G1N", 0.42, 0.15, "H1B", "PCHG", "G1S", False),
    ("n", "G1M", 0.42, 0.15, "G1S", "CD1", "VSSA", False),
    ("n", "I1N", 0.42, 1, "H1", "H1B", "VSSA", False),
    ("n", "G0N", 0.42, 0.15, "H0B", "PCHG", "G0S", False),
    ("n", "G0M", 0.42, 0.15, "G0S", "CD0", "VSSA", False),
    ("n", "I0N", 0.42, 1, "H0", "H0B", "VSSA", False),
    ("n", "IDN", 0.42, 0.15, "PDMPB", "PDMP", "VSSA", False),
    ("n", "IRN", 0.42, 0.15, "RSTB", "RSTI", "VSSA", False),
    ("n", "RPN", 4, 0.5, "INTP", "RSTI", "VCM", True),
    ("n", "RNN", 4, 0.5, "INTN", "RSTI", "VCM", True),
    ("ntap", "VDDA"),
    ("p", "RPP", 4, 0.5, "INTP", "RSTB", "VCM", True),
    ("p", "RNP", 4, 0.5, "INTN", "RSTB", "VCM", True),
    ("p", "G1P", 0.42, 1, "H1B", "PCHG", "VDDA", False),
    ("p", "G1Q", 0.42, 1, "H1B", "CD1", "VDDA", False),
    ("ntap", "VDDA"),
    ("p", "I1P", 0.42, 0.15, "H1", "H1B", "VDDA", False),
    ("p", "G0P", 0.42, 1, "H0B", "PCHG", "VDDA", False),
    ("p", "G0Q", 0.42, 1, "H0B", "CD0", "VDDA", False),
    ("p", "I0P", 0.42, 0.15, "H0", "H0B", "VDDA", False),
    ("ntap", "VDDA"),
    ("p", "IDP", 0.42, 0.15, "PDMPB", "PDMP", "VDDA", False),
    ("p", "IRP", 0.42, 0.15, "RSTB", "RSTI", "VDDA", False),
    ("ntap", "VDDA"),
    ("ptap", "VSSA"),
    ("n", "PLP", 0.42, 0.15, "CSP", "H1", "VREFN", False),
    ("n", "DPN", 0.6, 0.15, "INTP", "PDMP", "CSP", True),
    ("ntap", "VDDA"),
    ("p", "DPP", 0.6, 0.35, "INTP", "PDMPB", "CSP", True),
    ("p", "PHP", 0.64, 0.15, "VREFP", "H0B", "CSP", False),
    ("ntap", "VDDA"),
    ("c", "CSP", "CSP", "VSSA"),
    ("c", "CSN", "CSN", "VSSA"),
    ("ntap", "VDDA"),
    ("p", "PHN", 0.64, 0.15, "CSN", "H1B", "VREFP", False),
    ("p", "DNP", 0.6, 0.35, "CSN", "PDMPB", "INTN", True),
    ("ntap", "VDDA"),
    ("n", "DNN", 0.6, 0.15, "CSN", "PDMP", "INTN", True),
    ("n", "PLN", 0.42, 0.15, "VREFN", "H0", "CSN", False),
    ("ptap", "VSSA"),
]

# CP and CN gates come first, which keeps their tracks short
LATCH = [
    ("ntap", "VDDA"),
    ("p", "U1A", 0.42, 0.15, "U1", "CP", "VDDA", False),
    ("p", "U0A", 0.42, 0.15, "U0", "CN", "VDDA", False),
    ("p", "U1B", 0.42, 0.15, "U1", "ARM", "VDDA", False),
    ("p", "U0B", 0.42, 0.15, "U0", "ARM", "VDDA", False),
    ("ntap", "VDDA"),
    ("ptap", "VSSA"),
    ("n", "S1A", 0.84, 0.15, "S1A", "CP", "VSSA", False),
    ("n", "S0A", 0.84, 0.15, "S0A", "CN", "VSSA", False),
    ("n", "S1B", 0.84, 0.15, "M1", "ARM", "S1A", False),
    ("n", "S0B", 0.84, 0.15, "M0", "ARM", "S0A", False),
    ("ptap", "VSSA"),
    ("n", "L1", 0.84, 0.15, "Q1B", "Q0B", "M1", False),
    ("n", "L0", 0.84, 0.15, "Q0B", "Q1B", "M0", False),
    ("n", "H1B", 0.42, 0.15, "M1", "CLRB", "H1A", False),
    ("n", "H0B", 0.42, 0.15, "M0", "CLRB", "H0A", False),
    ("ptap", "VSSA"),
    ("n", "H1A", 0.42, 0.15, "H1A", "D1", "VSSA", False),
    ("n", "H0A", 0.42, 0.15, "H0A", "D0", "VSSA", False),
    ("n", "CN", 0.42, 0.15, "CLRB", "CLR", "VSSA", False),
    ("ptap", "VSSA"),
    ("n", "O1N", 0.64, 0.15, "D1", "Q1B", "VSSA", False),
    ("n", "O0N", 0.64, 0.15, "D0", "Q0B", "VSSA", False),
    ("ptap", "VSSA"),
    ("ntap", "VDDA"),
    ("p", "U1D", 0.84, 0.15, "Q1B", "D1", "U1", False),
    ("p", "U0D", 0.84, 0.15, "Q0B", "D0", "U0", False),
    ("p", "U1E", 0.84, 0.15, "Q1B", "CLRB", "U1", False),
    ("p", "U0E", 0.84, 0.15, "Q0B", "CLRB", "U0", False),
    ("ntap", "VDDA"),
    ("p", "U1C", 0.84, 0.15, "Q1B", "Q0B", "VDDA", False),
    ("p", "U0C", 0.84, 0.15, "Q0B", "Q1B", "VDDA", False),
    ("p", "O1P", 1.8, 0.25, "D1", "Q1B", "VDDA", False),
    ("p", "O0P", 1.8, 0.25, "D0", "Q0B", "VDDA", False),
    ("ntap", "VDDA"),
    ("p", "CP", 0.84, 0.25, "CLRB", "CLR", "VDDA", False),
    ("ntap", "VDDA"),
]
# packet nodes lowest, so that no other column crosses to reach them
INTEGRATOR_TRACKS = [("CSP", "CSN"), "VSSA"]

LATCH_OUTSIDE = ["CP", "CN", "ARM", "CLR", "D1", "D0", "VDDA", "VSSA"]
LATCH_TRACKS = ["CP", "VDDA", "CN"]

# the five step latches, bottom to top, as (ARM, CLR, D1, D0)
LATCHES = [
    ("ARM_CAL", "CLRC", "CD1", "CD0"),
    ("ARM_A", "CLR", "D1_A", "D0_A"),
    ("ARM_B", "CLR", "D1_B", "D0_B"),
    ("ARM_C", "CLR", "D1_C", "D0_C"),
    ("ARM_D", "CLR", "D1_D", "D0_D"),
]

PORTS = [
    "INP", "INN", "VBN", "LATCH", "ARM_A", "ARM_B", "ARM_C", "ARM_D", "ARM_CAL",
    "CLR", "CLRC", "PCHG", "PDMP", "RSTI", "VREFP", "VREFN", "VCM",
    "D1_A", "D0_A", "D1_B", "D0_B", "D1_C", "D0_C", "D1_D", "D0_D", "VDDA", "VSSA",
]

# Gutter order, left to right. Digital nets sit farthest from the rows and
# the analog ones nearest, to keep their taps short. The preamp outputs sit
# between VBN and VDDA.
TRUNKS = [
    "LATCH", "ARM_CAL", "ARM_A", "ARM_B", "ARM_C", "ARM_D", "CLRC", "CLR", "PCHG", "PDMP", "RSTI",
    "CD1", "CD0", "D1_A", "D0_A", "D1_B", "D0_B", "D1_C", "D0_C", "D1_D", "D0_D",
    "VREFP", "VREFN", "VCM", "INTP", "INTN", "VSSA",
    "INP", "INN", "PTAIL", "SA", "SB", "VBN", "PREP", "VDDA", "PREN", "CP", "CN",
]

# The loads row is turned over above the comparator, so that the output
# heads of the loads and the comparator gates share one short channel.
MIRRORED = ["cicar_slice_loads"]

# ----------------------------------------------------------------------
# Integrator capacitors
# ----------------------------------------------------------------------
# Six units a side, A B B A A B over B A A B B A (A is INTP), on one met3
# sheet at VSSA, ringed by a narrow dummy at each end of both rows and a
# dummy strip along each long side. INTP tops reach rails above and below
# the array on met4, joined at the right, and INTN tops reach one met4 rail
# between the rows.
UNIT_W = 21.0
UNIT_L = 28.915
DUMMY_W = 4.0
STRIP = 3.0
GAP = 2.0
PATTERN = ["ABBAAB", "BAABBA"]


def draw_array(cell, x0, y0):
    rows_y = [y0 + 9.0 + UNIT_L + 5.0, y0 + 9.0]
    columns = [x0 + 3.0]
    widths = [DUMMY_W] + [UNIT_W] * 6 + [DUMMY_W]
    for width in widths[:-1]:
        columns.append(columns[-1] + width + GAP)
    right = columns[-1] + DUMMY_W
    top = rows_y[0] + UNIT_L
    strips = [top + 2.0, rows_y[1] - 2.0 - STRIP]
    box(cell, "met3", x0, strips[1] - 0.5, right + 3.0, strips[0] + STRIP + 0.5)
    rail_top = (strips[0] + STRIP + 1.5, strips[0] + STRIP + 3.5)
    rail_mid = (rows_y[1] + UNIT_L + 1.5, rows_y[1] + UNIT_L + 3.5)
    rail_low = (y0 + 0.5, y0 + 2.5)
    connector = right + 4.0
    mid_right = 0.0
    for row, yr in enumerate(rows_y):
        for k, (xc, width) in enumerate(zip(columns, widths)):
            mim(cell, xc, yr, width, UNIT_L)
            if k in (0, len(widths) - 1):
                # dummy: top plate tied to the sheet beside it
                xv = x0 + 1.5 if k == 0 else right + 1.5
                box(cell, "met4", min(xv - 0.5, xc + 1.0), yr + 10.0, max(xv + 0.5, xc + width - 1.0), yr + 12.0)
                square(cell, "via3", xv, yr + 11.0, 0.2)
                continue
            unit = PATTERN[row][k - 1]
            if unit == "A":
                rail = rail_top if row == 0 else rail_low
            else:
                rail = rail_mid
                mid_right = max(mid_right, xc + width - 1.0)
            ya = yr + UNIT_L - 1.0 if rail[0] > yr else yr + 1.0
            box(cell, "met4", xc + 1.0, ya, xc + width - 1.0, rail[0] if rail[0] > yr else rail[1])

    # Dummy strips along both long sides. The INTP straps cross them on
    # met4, so their top plates are contacted only at the ends, over the
    # end dummies, and tied through those.
    for row, ys in enumerate(strips):
        box(cell, "capm", columns[0], ys, right, ys + STRIP)
        for xe in (columns[0], right - DUMMY_W):
            box(cell, "met4", xe + 0.3, ys + 0.3, xe + DUMMY_W - 0.3, ys + STRIP - 0.3)
            for i in range(8):
                for j in range(6):
                    square(cell, "via3", xe + 0.6 + i * 0.4, ys + 0.5 + j * 0.4, 0.2)
            if row == 0:
                box(cell, "met4", xe + 1.0, rows_y[0] + UNIT_L - 1.0, xe + DUMMY_W - 1.0, ys + 1.0)
            else:
                box(cell, "met4", xe + 1.0, ys + STRIP - 1.0, xe + DUMMY_W - 1.0, rows_y[1] + 1.0)
    box(cell, "met4", connector, rail_low[0], connector + 2.0, rail_top[1])
    box(cell, "met4", columns[1], rail_low[0], connector + 2.0, rail_low[1])
    box(cell, "met4", x0, rail_top[0], connector + 2.0, rail_top[1])
    box(cell, "met4", x0, rail_mid[0], mid_right, rail_mid[1])
    return rail_top, rail_mid, (strips[1] - 0.5, strips[0] + STRIP + 0.5), rail_top[1]


# ----------------------------------------------------------------------
# Top cell
# ----------------------------------------------------------------------

def build():
    top = layout.create_cell("cicar_slice")
    latch_cell, latch_width, latch_height, latch_track = draw_row("cicar_slice_latch", LATCH, LATCH_OUTSIDE,
                                                                  LATCH_TRACKS, auto_taps=False)

    # rows bottom to top, with their own track orders and taps
    rows = [
        ("cicar_slice_integrator", INTEGRATOR, INTEGRATOR_TRACKS, True),
        ("cicar_slice_tails", TAILS, (), True),
        ("cicar_slice_pair_low", PAIR_LOW, PAIR_TRACKS, True),
        ("cicar_slice_pair_high", PAIR_HIGH, PAIR_TRACKS, True),
        ("cicar_slice_comparator", COMPARATOR, COMPARATOR_TRACKS, False),
        ("cicar_slice_loads", RESISTORS, (), True),
    ]

    # nets seen by more than one row, and ports, get trunks
    seen = {}
    for name, items, _, _ in rows:
        for item in items:
            nets = item[1:2] if item[0] in ("ptap", "ntap") else item[3:5] if item[0] in ("r", "c") else item[4:7]
            for net in nets:
                seen.setdefault(net, set()).add(name)
    for index_latch, (arm, clear, d1, d0) in enumerate(LATCHES):
        for net in ("CP", "CN", arm, clear, d1, d0, "VDDA", "VSSA"):
            seen.setdefault(net, set()).add("latch%d" % index_latch)
    trunks = [net for net in TRUNKS if len(seen.get(net, ())) > 1 or net in PORTS]
    missing = [net for net in seen if (len(seen[net]) > 1 or net in PORTS) and net not in trunks]
    assert not missing, missing
    trunk_x = {net: 1.0 + TRUNK_PITCH * k for k, net in enumerate(trunks)}
    x_rows = 1.0 + TRUNK_PITCH * len(trunks) + 1.0
    reach = {net: [] for net in trunks}

    def join(instance_y, track, mapping):
        for net, ty in track:
            outer = mapping.get(net, net)
            if outer not in trunk_x:
                continue
            y = instance_y + ty
            box(top, "met2", trunk_x[outer] - 0.2, y - TRACK_HALF, x_rows + 0.1, y + TRACK_HALF)
            via_stack(top, trunk_x[outer], y, "met2", "met3")
            reach[outer].append(y)

    y = 0.0
    row_width = 0.0
    for name, items, order, auto_taps in rows:
        cell, width, height, track = draw_row(name, items, trunks, order, auto_taps)
        if name in MIRRORED:
            # channel at the bottom, facing the comparator's
            box_y = cell.dbbox()
            base = y - box_y.bottom + 0.6 + box_y.top
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.M0, db.DVector(x_rows, base))))
            join(base, [(net, -ty) for net, ty in track], {})
            y = base - box_y.bottom + 0.6
        else:
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x_rows, y)))
            join(y, track, {})
            y += height + 0.6
        row_width = max(row_width, width)
    for arm, clear, d1, d0 in LATCHES:
        top.insert(db.DCellInstArray(latch_cell.cell_index(), db.DTrans(x_rows, y)))
        join(y, latch_track, {"ARM": arm, "CLR": clear, "D1": d1, "D0": d0})
        y += latch_height + 0.6
    row_width = max(row_width, latch_width)

    # Capacitor array, turned a quarter to stand beside the rows. Its rails
    # and sheet leave at the bottom and run under the rows to the trunks.
    array = layout.create_cell("cicar_slice_integrator_caps")
    rail_top, rail_mid, sheet, array_depth = draw_array(array, 0.0, 0.0)
    dx = snap(x_rows + row_width + 3.0 + array_depth)
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(1, False, dx, 0.0)))
    for net, rail, level in (("INTP", rail_top, -2.0), ("INTN", rail_mid, -5.0)):
        box(top, "met4", dx - rail[1], level - 1.0, dx - rail[0], 0.5)
        box(top, "met4", trunk_x[net] - 0.3, level - 1.0, dx - rail[0], level + 1.0)
        via_stack(top, trunk_x[net], level, "met3", "met4")
        reach[net].append(level)
    box(top, "met3", dx - sheet[1] + 1.0, -9.0, dx - sheet[1] + 3.0, 0.5)
    box(top, "met3", trunk_x["VSSA"] - TRUNK_HALF, -9.0, dx - sheet[1] + 3.0, -7.5)
    reach["VSSA"].append(-8.25)

    # trunks and port labels
    for net in trunks:
        low = min(reach[net]) - 0.3
        high = max(reach[net]) + 0.3
        x = trunk_x[net]
        box(top, "met3", x - TRUNK_HALF, low, x + TRUNK_HALF, high)
        if net in PORTS:
            box(top, "met3pin", x - TRUNK_HALF, high - 0.4, x + TRUNK_HALF, high)
            top.shapes(index["met3lbl"]).insert(db.DText(net, db.DTrans(x, high - 0.2)))
    return top


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cicar_slice.gds"
    cell = build()
    layout.write(out)
    bbox = cell.dbbox()
    print("cicar_slice %.2f x %.2f um" % (bbox.width(), bbox.height()))

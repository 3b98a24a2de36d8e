import math
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "ilfd_core.gds"
SCHEMATIC = ROOT / "analog" / "ilfd_core.spice"
LVS_SCHEMATIC = ROOT / "build" / "gds" / "ilfd_core.spice"

# LAYERS
NWELL, DIFF, TAP = (64, 20), (65, 20), (65, 44)
POLY, LICON, POLY_RES, NPC = (66, 20), (66, 44), (66, 13), (95, 20)
NSDM, PSDM, RPM, URPM = (93, 44), (94, 20), (86, 20), (79, 20)
LI, MCON = (67, 20), (67, 44)
MET1, VIA1, MET2, VIA2, MET3, VIA3, MET4, VIA4, MET5 = (68, 20), (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM, BOUNDARY = (89, 44), (235, 4)
METALS = [LI, MET1, MET2, MET3, MET4, MET5]
# cut, its size and space, and its inset in the metal below and above
CUTS = {LI: (MCON, 0.17, 0.19, 0.0, 0.06), MET1: (VIA1, 0.15, 0.17, 0.09, 0.09), MET2: (VIA2, 0.2, 0.2, 0.09, 0.09),
        MET3: (VIA3, 0.2, 0.2, 0.09, 0.09), MET4: (VIA4, 0.8, 0.8, 0.31, 0.31)}

# DEVICE RULES
GATE_L = 0.15
PITCH = 0.48  # gate pitch of a multi-finger transistor
SD_METAL = 0.26  # met1 over each source or drain
HEAD = (0.11, 0.44)  # poly contact bar, from the diffusion's edge
TAP_W = 0.41

cell = gdstk.Cell("ilfd_core")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def label(layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=5))


def cuts(layer, x0, y0, x1, y1, size, space):
    """A centred array of square cuts that fits inside the box."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-6))
    rows = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-6))
    left = (x0 + x1 - columns * size - (columns - 1) * space) / 2
    bottom = (y0 + y1 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = grid(left + i * (size + space)), grid(bottom + j * (size + space))
            box(layer, x, y, x + size, y + size)


def stack(x0, y0, x1, y1, low, high, pitch=None):
    """Metal pads from low to high over one box, with cut arrays between them."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        box(metal, x0, y0, x1, y1)
    for metal in levels[:-1]:
        cut, size, space, inset, _ = CUTS[metal]
        inset = max(inset, CUTS[metal][4])
        cuts(cut, x0 + inset, y0 + inset, x1 - inset, y1 - inset, size, pitch - size if pitch else space)


def licons(x, y0, y1):
    """A column of diffusion contacts at x, with the li strip over them."""
    count = math.floor((y1 - y0 - 0.12 + 0.17) / 0.34 + 1e-6)
    first = (y0 + y1) / 2 - (count * 0.34 - 0.17) / 2
    for n in range(count):
        box(LICON, x - 0.085, first + n * 0.34, x + 0.085, first + n * 0.34 + 0.17)
    box(LI, x - 0.085, first - 0.08, x + 0.085, first + count * 0.34 - 0.17 + 0.08)
    return first - 0.08, first + count * 0.34 - 0.09


def strip(x, y0, y1, bottom=None, top=None):
    """Contacts, li and met1 over one source or drain from y0 to y1; the met1 may run on to bottom or top."""
    low, high = licons(x, y0, y1)
    count = math.floor((high - low - 0.12 + 0.19) / 0.36 + 1e-6)
    first = (low + high) / 2 - (count * 0.36 - 0.19) / 2
    for n in range(count):
        box(MCON, x - 0.085, first + n * 0.36, x + 0.085, first + n * 0.36 + 0.17)
    box(MET1, x - SD_METAL / 2, min(first - 0.06, bottom if bottom is not None else 1e9),
        x + SD_METAL / 2, max(first + count * 0.36 - 0.19 + 0.06, top if top is not None else -1e9))


def li_drain(x, y0, y1, outward, metal_to):
    """A drain with met1 only beyond its diffusion: li carries it out past the edge (outward -1 down, 1 up) to an
    mcon, and met1 runs on to metal_to. Metal over the fingers would couple the drain to the gates beside it."""
    licons(x, y0, y1)
    edge = y1 if outward > 0 else y0
    box(LI, x - 0.085, edge, x + 0.085, edge + outward * 0.45)
    contact = edge + outward * 0.315
    box(MCON, x - 0.085, contact - 0.085, x + 0.085, contact + 0.085)
    box(MET1, x - SD_METAL / 2, contact - outward * 0.145, x + SD_METAL / 2, metal_to)


def li_source(x, y0, y1, via_y):
    """A source on li, with one short met1 pad at via_y for the via up."""
    licons(x, y0, y1)
    box(MCON, x - 0.085, via_y - 0.085, x + 0.085, via_y + 0.085)
    box(MET1, x - SD_METAL / 2, via_y - 0.3, x + SD_METAL / 2, via_y + 0.3)
    cuts(VIA1, x - 0.075, via_y - 0.075, x + 0.075, via_y + 0.075, 0.15, 0.17)


def poly_contact(x, y, along=0.33):
    """A poly pad with one contact, centred at (x, y), its li and npc; returns nothing."""
    box(POLY, x - along / 2, y - 0.165, x + along / 2, y + 0.165)
    box(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)


def mcon_pad(x, y, x0, y0, x1, y1):
    """An mcon on li at (x, y), and met1 over the box given."""
    box(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    box(MET1, x0, y0, x1, y1)


def fingers(xs, y, width):
    """Diffusion from the first to the last source or drain, and the gates between them."""
    box(DIFF, xs[0] - 0.145, y, xs[-1] + 0.145, y + width)
    box(NSDM, xs[0] - 0.27, y - 0.125, xs[-1] + 0.27, y + width + 0.125)
    for a, b in zip(xs, xs[1:]):
        middle = (a + b) / 2
        box(POLY, middle - GATE_L / 2, y - 0.13, middle + GATE_L / 2, y + width + 0.13)


def ptap(x0, y0, x1, y1, metal=True, ends=0.0):
    """A p+ substrate tap strip with li, and met1 over it. The cuts keep ends clear at either end."""
    box(TAP, x0, y0, x1, y1)
    box(PSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    box(LI, x0, y0, x1, y1)
    if metal:
        box(MET1, x0, y0, x1, y1)
    if x1 - x0 > y1 - y0:
        row = ((x0 + ends + 0.12, (y0 + y1) / 2 - 0.085), (x1 - ends - 0.12, (y0 + y1) / 2 + 0.085))
    else:
        row = (((x0 + x1) / 2 - 0.085, y0 + ends + 0.12), ((x0 + x1) / 2 + 0.085, y1 - ends - 0.12))
    cuts(LICON, *row[0], *row[1], 0.17, 0.17)
    if metal:
        cuts(MCON, *row[0], *row[1], 0.17, 0.19)


def ring(x0, y0, x1, y1, metal=True):
    ptap(x0, y0, x1, y0 + TAP_W, metal)
    ptap(x0, y1 - TAP_W, x1, y1, metal)
    ptap(x0, y0, x0 + TAP_W, y1, metal, TAP_W + 0.1)
    ptap(x1 - TAP_W, y0, x1, y1, metal, TAP_W + 0.1)


def mim(x0, y0, side):
    """A cap_mim_m3_1 square: met3 bottom plate, capm, a via3 grid and the met4 over the top plate."""
    box(CAPM, x0, y0, x0 + side, y0 + side)
    box(MET3, x0 - 0.2, y0 - 0.2, x0 + side + 0.2, y0 + side + 0.2)
    cuts(VIA3, x0 + 0.3, y0 + 0.3, x0 + side - 0.3, y0 + side - 0.3, 0.2, 0.6)
    box(MET4, x0 + 0.15, y0 + 0.15, x0 + side - 0.15, y0 + side - 0.15)


def resistor(x0, y, length, width, implant):
    """A horizontal precision poly resistor from x0, centred on y: poly, marker, slot contacts, li and met1 at each end.
    Returns the x of its two ends' met1 centres."""
    head = 2.08
    x1 = x0 + 2 * head + length
    box(POLY, x0, y - width / 2, x1, y + width / 2)
    box(POLY_RES, x0 + head, y - width / 2, x1 - head, y + width / 2)
    box(NPC, x0 - 0.095, y - width / 2 - 0.095, x1 + 0.095, y + width / 2 + 0.095)
    across = 0.46 if implant == URPM else 0.2
    box(implant, x0 - 0.2, y - width / 2 - across, x1 + 0.2, y + width / 2 + across)
    box(PSDM, x0 - 0.2, y - width / 2 - across, x1 + 0.2, y + width / 2 + across)
    slots = [0.0] if width < 1 else [-(width / 2 - 0.35), width / 2 - 0.35]
    for left, right in ((x0 + 0.08, x0 + head), (x1 - head, x1 - 0.08)):
        for slot in slots:
            box(LICON, left, y + slot - 0.095, right, y + slot + 0.095)
        box(LI, left - 0.08, y - width / 2, right + 0.08, y + width / 2)
        cuts(MCON, left + 0.05, y - width / 2 + 0.05, right - 0.05, y + width / 2 - 0.05, 0.17, 0.19)
        box(MET1, left - 0.03, y - max(width / 2 - 0.05, 0.125), right + 0.03, y + max(width / 2 - 0.05, 0.125))
    return x0 + head / 2, x1 - head / 2


# CAPACITOR SIZES
# Every MIM is square, and its side is read from the schematic so that a retuned capacitor is drawn as it is.
SIDES = {name: float(w) for name, w, l in re.findall(r"(?m)^(x\w+) .*sky130_fd_pr__cap_mim_m3_1 w=(\S+) l=(\S+)", SCHEMATIC.read_text())
         if w == l}

# FLOORPLAN
HALF = 41.0  # half the cell's width, to the outside of the guard ring
CENTRE = 19.3  # half the centre column, to the outside of its guard ring
TRUNK = (20.0, 22.0)  # tank trunks on met4, either side of the centre
COLUMN = 24.1  # inner edge of the tank and trim capacitors

# DC BLOCK
# The bottom plate is lsh. Its tab below the capacitor carries lsh up to met5.
BLOCK = SIDES["xblock"]
block_bottom = 5.0
mim(-BLOCK / 2, block_bottom, BLOCK)
box(MET3, -10.0, 1.0, 10.0, block_bottom)
stack(-10.0, 1.0, 10.0, 4.0, MET3, MET4)
box(MET5, -10.0, 1.0, 10.0, 4.0)
cuts(VIA4, -9.69, 1.31, 9.69, 3.69, 0.8, 0.8)
label(MET5, "lsh", 0.0, 2.5)

# TAIL
# 48 fingers of 1.25 um. Sources go to a met2 strap to the guard ring, drains to a met3 strap that the spine joins.
tail_y, tail_w = 48.5, 1.25
tail_x = [(k - 24) * PITCH for k in range(49)]
fingers(tail_x, tail_y, tail_w)
for k, x in enumerate(tail_x):
    if k % 2 == 0:
        strip(x, tail_y, tail_y + tail_w)
        cuts(VIA1, x - 0.075, tail_y + 0.225, x + 0.075, tail_y + 0.375, 0.15, 0.17)
    else:
        strip(x, tail_y, tail_y + tail_w)
        cuts(VIA1, x - 0.075, tail_y + 0.85, x + 0.075, tail_y + 1.0, 0.15, 0.17)
        box(MET2, x - 0.16, tail_y + 0.75, x + 0.16, tail_y + 1.9)
        cuts(VIA2, x - 0.1, tail_y + 1.55, x + 0.1, tail_y + 1.75, 0.2, 0.2)
box(MET2, -HALF, tail_y + 0.15, HALF, tail_y + 0.45)  # vss strap
box(MET3, tail_x[1] - 0.3, tail_y + 1.4, tail_x[-2] + 0.3, tail_y + 2.1)  # tail strap
# gate bar along the bottom, contacted between every pair of gates
gate_y = tail_y - (HEAD[0] + HEAD[1]) / 2
box(POLY, tail_x[0] + 0.165, tail_y - HEAD[1], tail_x[-1] - 0.165, tail_y - HEAD[0])
box(NPC, tail_x[0] + 0.145, gate_y - 0.185, tail_x[-1] - 0.145, gate_y + 0.185)
for x in tail_x[1:-1:2]:
    box(LICON, x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)
    box(MCON, x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)
box(LI, tail_x[1] - 0.165, gate_y - 0.085, tail_x[-2] + 0.165, gate_y + 0.085)
box(MET1, tail_x[1] - 0.2, gate_y - 0.115, tail_x[-2] + 0.2, gate_y + 0.145)
# inj leaves on met2 at the left edge
box(MET1, tail_x[1] - 0.2, gate_y - 0.8, tail_x[1] + 0.3, gate_y + 0.145)
cuts(VIA1, tail_x[1] - 0.125, gate_y - 0.7, tail_x[1] + 0.225, gate_y - 0.45, 0.15, 0.17)
box(MET2, -HALF + 0.2, gate_y - 0.8, tail_x[1] + 0.3, gate_y - 0.35)
label(MET2, "inj", -HALF + 0.5, gate_y - 0.575)

# CROSS-COUPLED PAIR
# Four rows of 36 two-finger units, A (xpair_p, drain outp) and B (xpair_n, drain outn) alternating, rows 0 and 3
# starting with A and rows 1 and 2 with B, so both halves share one centroid. A's gates are joined above each
# row and B's below, and outn runs above every row and outp below. A shorted dummy finger ends each row.
ROW_PITCH, FINGER = 5.4, 2.0
pair_y = [52.4 + ROW_PITCH * r for r in range(4)]
pair_x = [(k - 36) * PITCH for k in range(-1, 74)]  # strip k sits at pair_x[k + 1]
for r, y in enumerate(pair_y):
    fingers(pair_x, y, FINGER)
    first_is_a = r in (0, 3)
    top, bottom = y + HEAD[0], y + HEAD[1]
    outn_bus = (y + FINGER + 0.6, y + FINGER + 1.5)
    outp_bus = (y - 1.5, y - 0.6)
    box(MET2, -TRUNK[1] - 1.2, *outn_bus[:1], TRUNK[0] + 1.2, outn_bus[1])
    box(MET2, -TRUNK[0] - 1.2, outp_bus[0], TRUNK[1] + 1.2, outp_bus[1])
    for k in range(-1, 74):
        x = pair_x[k + 1]
        if k in (-1, 73) or k % 2 == 0:  # sources and the dummies' outer ends, to the met3 strap
            li_source(x, y, y + FINGER, y + 0.8)
            box(MET2, x - 0.16, y + 0.2, x + 0.16, y + 1.8)
            cuts(VIA2, x - 0.1, y + 1.35, x + 0.1, y + 1.55, 0.2, 0.2)
            continue
        unit_a = ((k // 2) % 2 == 0) == first_is_a
        if unit_a:  # drain outp below, gates joined above to outn
            li_drain(x, y, y + FINGER, -1, outp_bus[0] + 0.1)
            cuts(VIA1, x - 0.075, outp_bus[0] + 0.3, x + 0.075, outp_bus[0] + 0.45, 0.15, 0.17)
            gate = y + FINGER + (HEAD[0] + HEAD[1]) / 2
            box(POLY, x - 0.315, y + FINGER + HEAD[0], x + 0.315, y + FINGER + HEAD[1])
            poly_contact(x, gate)
            mcon_pad(x, gate, x - 0.145, gate - 0.115, x + 0.145, outn_bus[1] - 0.1)
            cuts(VIA1, x - 0.075, outn_bus[1] - 0.45, x + 0.075, outn_bus[1] - 0.3, 0.15, 0.17)
        else:  # drain outn above, gates joined below to outp
            li_drain(x, y, y + FINGER, 1, outn_bus[1] - 0.1)
            cuts(VIA1, x - 0.075, outn_bus[1] - 0.45, x + 0.075, outn_bus[1] - 0.3, 0.15, 0.17)
            gate = y - (HEAD[0] + HEAD[1]) / 2
            box(POLY, x - 0.315, y - HEAD[1], x + 0.315, y - HEAD[0])
            poly_contact(x, gate)
            mcon_pad(x, gate, x - 0.145, outp_bus[0] + 0.1, x + 0.145, gate + 0.115)
            cuts(VIA1, x - 0.075, outp_bus[0] + 0.3, x + 0.075, outp_bus[0] + 0.45, 0.15, 0.17)
    # dummy gates tied by li to their outer ends, which are tail
    for outer, gate_x in ((pair_x[0], pair_x[0] + 0.24), (pair_x[-1], pair_x[-1] - 0.24)):
        gate = y + FINGER + (HEAD[0] + HEAD[1]) / 2
        poly_contact(gate_x, gate)
        reach = 0.16 if gate_x > outer else -0.16
        box(LI, outer - 0.085 * (1 if reach > 0 else -1), y + FINGER - 0.1, outer + reach, gate + 0.085)
    box(MET3, pair_x[0] - 0.2, y + 0.1, pair_x[-1] + 0.2, y + 1.9)  # tail strap over the row
    # outp up to its trunk on the left and outn on the right, far ends to the fixed capacitors
    stack(-TRUNK[1], outp_bus[0], -TRUNK[0] - 0.4, outp_bus[1], MET2, MET4)
    stack(TRUNK[0] + 0.4, outn_bus[0], TRUNK[1], outn_bus[1], MET2, MET4)
    stack(-TRUNK[1] - 1.2, outn_bus[0], -TRUNK[1] - 0.5, outn_bus[1], MET2, MET3)
    stack(TRUNK[1] + 0.5, outp_bus[0], TRUNK[1] + 1.2, outp_bus[1], MET2, MET3)

# tail spine down the axis, through the tail strap to the DC block's top plate
spine_top = pair_y[-1] + 1.9
box(MET3, -1.5, 46.4, 1.5, spine_top)
stack(-1.5, 46.4, 1.5, 47.4, MET3, MET4)
box(MET4, -1.5, block_bottom + BLOCK - 1.0, 1.5, 47.4)

# inner guard ring around the pair and the tail, strapped to the vss strap
inner = (-CENTRE, 46.0, CENTRE, pair_y[-1] + FINGER + 2.1)
ring(*inner)
for side in (-1, 1):
    cuts(VIA1, side * (HALF - 0.205) - 0.075, tail_y + 0.225, side * (HALF - 0.205) + 0.075, tail_y + 0.375, 0.15, 0.17)
    cuts(VIA1, side * (CENTRE - 0.205) - 0.075, tail_y + 0.225, side * (CENTRE - 0.205) + 0.075, tail_y + 0.375, 0.15, 0.17)

# FIXED TANK CAPACITORS
# xfixed_p (top plate outp) on the left, xfixed_n (top plate outn) on the right, each bottom plate on the far
# ends of the other side's buses.
FIXED = SIDES["xfixed_p"]
fixed_y = (pair_y[0] - 1.5 + pair_y[-1] + FINGER + 1.5) / 2 - FIXED / 2
for side in (-1, 1):
    x0 = side * COLUMN if side > 0 else -COLUMN - FIXED
    mim(x0, fixed_y, FIXED)
    box(MET4, side * TRUNK[0], fixed_y + 0.15, side * (COLUMN + 0.15), fixed_y + FIXED - 0.15)
    near = side * (TRUNK[1] + 0.5)
    far = side * (TRUNK[1] + 1.2)
    box(MET3, min(near, side * (COLUMN - 0.2)), pair_y[0] - 1.5, max(near, side * (COLUMN - 0.2)), pair_y[-1] + FINGER + 1.5)

# DAMPING RESISTOR
# On the axis above the pair, outp at its left end and outn at its right, on met4 bars to the trunks.
damp_y = inner[3] + 1.5
left, right = resistor(-3.63, damp_y, 3.1, 1.41, RPM)
for side, end in ((-1, left), (1, right)):
    stack(end - 0.9, damp_y - 0.6, end + 0.9, damp_y + 0.6, MET1, MET4)
    box(MET4, min(end, side * TRUNK[0]), damp_y - 0.6, max(end, side * TRUNK[0]), damp_y + 0.6)

# TRIM BANK
# Bit 3 sits nearest the pair. Each band holds a switch on the axis with trimp strips to a met3 comb above and
# trimn strips to one below, the level inverter under it and the two pull-up resistors either side. The trim
# capacitors sit level with their switches, trimp's on the outp side.
TRIM = {bit: (SIDES[f"xtrim{bit}_p"], 4 << bit) for bit in range(4)}  # capacitor side, switch fingers
RAILS = {"vlow": -2.0, "vmid": -1.0, "trim0": 1.0, "trim1": 2.0, "trim2": 3.0, "trim3": 4.0}
trim_bottom = damp_y + 2.4
band_y = trim_bottom
for bit in (3, 2, 1, 0):
    side_um, count = TRIM[bit]
    centre = max(6.4, side_um / 2 + 1.0)  # capacitor centre, midway between the combs
    height = max(centre + side_um / 2 + 1.0, centre + 3.1)  # above the tap strip
    # substrate tap across the centre column below the band, where the guard ring is not
    if band_y > trim_bottom:
        ptap(-CENTRE + TAP_W, band_y, CENTRE - TAP_W, band_y + TAP_W, ends=0.1)
    band_y += 0.8
    yc = band_y + centre - 4.4  # inverter centre
    ys = yc + 3.4  # switch diffusion
    level = f"level{bit}"

    # switch
    xs = [(k - count / 2) * PITCH for k in range(count + 1)]
    fingers(xs, ys, 2.0)
    box(POLY, xs[0] + 0.165, ys - HEAD[1], xs[-1] - 0.165, ys - HEAD[0])
    box(POLY, -0.15, yc + 1.6, 0.15, ys - HEAD[0])
    comb_p = (ys + 2.7, ys + 3.5)
    comb_n = (ys - 1.5, ys - 0.7)
    for k, x in enumerate(xs):
        if k % 2:
            strip(x, ys, ys + 2.0, top=comb_p[1] - 0.05)
            cuts(VIA1, x - 0.075, comb_p[0] + 0.1, x + 0.075, comb_p[0] + 0.25, 0.15, 0.17)
            box(MET2, x - 0.16, comb_p[0], x + 0.16, comb_p[1])
            cuts(VIA2, x - 0.1, comb_p[1] - 0.35, x + 0.1, comb_p[1] - 0.15, 0.2, 0.2)
        else:
            strip(x, ys, ys + 2.0, bottom=comb_n[0] + 0.05)
            cuts(VIA1, x - 0.075, comb_n[1] - 0.25, x + 0.075, comb_n[1] - 0.1, 0.15, 0.17)
            box(MET2, x - 0.16, comb_n[0], x + 0.16, comb_n[1])
            cuts(VIA2, x - 0.1, comb_n[0] + 0.15, x + 0.1, comb_n[0] + 0.35, 0.2, 0.2)
    box(MET3, -COLUMN + 0.1, comb_p[1] - 0.55, xs[-2] + 0.2, comb_p[1])
    box(MET3, xs[0] - 0.2, comb_n[0], COLUMN - 0.1, comb_n[0] + 0.55)

    # trim capacitors
    cap_y = band_y + centre - side_um / 2
    mim(-COLUMN - side_um, cap_y, side_um)
    mim(COLUMN, cap_y, side_um)
    box(MET4, -TRUNK[1], cap_y + 0.15, -COLUMN - 0.15, cap_y + side_um - 0.15)
    box(MET4, COLUMN + 0.15, cap_y + 0.15, TRUNK[1], cap_y + side_um - 0.15)

    # level inverter: nfet below from vlow, pfet above from vmid in its own well
    box(DIFF, -0.385, yc - 0.92, 0.385, yc - 0.5)
    box(NSDM, -0.51, yc - 1.045, 0.51, yc - 0.375)
    box(DIFF, -0.385, yc + 0.5, 0.385, yc + 1.34)
    box(PSDM, -0.51, yc + 0.375, 0.51, yc + 1.465)
    box(POLY, -0.075, yc - 1.2, 0.075, yc + 1.6)
    box(NWELL, -1.48, yc + 0.32, 0.565, yc + 1.52)
    box(TAP, -1.3, yc + 0.5, -0.89, yc + 1.34)
    box(NSDM, -1.425, yc + 0.375, -0.765, yc + 1.465)
    licons(-1.095, yc + 0.5, yc + 1.34)
    for x in (-0.24, 0.24):
        licons(x, yc - 0.92, yc - 0.5)
        licons(x, yc + 0.5, yc + 1.34)
    box(LI, -1.18, yc + 0.75, -0.155, yc + 1.09)  # pfet source to the well tap
    box(LI, 0.155, yc - 0.8, 0.325, yc + 1.25)  # both drains
    mcon_pad(0.24, yc, -2.55, yc - 0.15, 0.41, yc + 0.15)
    # poly contact for the trim input below the nfet
    poly_contact(0.0, yc - 1.365)
    rail = RAILS[f"trim{bit}"]
    mcon_pad(0.0, yc - 1.365, -0.15, yc - 1.51, rail + 0.3, yc - 1.22)
    stack(rail - 0.3, yc - 1.9, rail + 0.3, yc - 1.3, MET1, MET4)
    # nfet source to vlow, pfet source to vmid
    mcon_pad(-0.24, yc - 0.71, RAILS["vlow"] - 0.3, yc - 0.9, -0.1, yc - 0.5)
    stack(RAILS["vlow"] - 0.3, yc - 1.0, RAILS["vlow"] + 0.3, yc - 0.4, MET1, MET4)
    mcon_pad(-1.095, yc + 0.92, RAILS["vmid"] - 0.3, yc + 0.62, RAILS["vmid"] + 0.3, yc + 1.22)
    stack(RAILS["vmid"] - 0.3, yc + 0.62, RAILS["vmid"] + 0.3, yc + 1.22, MET1, MET4)

    # pull-up resistors, level at the inner ends
    left_outer, _ = resistor(-2.52 - 11.16, yc, 7.0, 0.35, URPM)
    _, right_outer = resistor(2.52, yc, 7.0, 0.35, URPM)
    box(MET1, -2.6, yc - 0.15, 2.6, yc + 0.15)
    stack(left_outer - 0.4, yc - 0.4, left_outer + 0.4, yc + 0.4, MET1, MET3)
    box(MET3, left_outer - 0.4, yc - 0.4, left_outer + 0.4, comb_p[1])
    stack(right_outer - 0.4, yc - 0.4, right_outer + 0.4, yc + 0.4, MET1, MET3)
    box(MET3, right_outer - 0.4, yc - 0.4, right_outer + 0.4, comb_n[0] + 0.55)

    label(MET3, f"trimp{bit}", -COLUMN + 0.5, comb_p[1] - 0.25)
    label(MET3, f"trimn{bit}", COLUMN - 0.5, comb_n[0] + 0.25)
    band_y += height

trim_top = band_y
# guard ring around the trim bank's centre, strapped to the pair's ring
ring(-CENTRE, trim_bottom - 0.5, CENTRE, trim_top + 0.5)
for side in (-1, 1):
    box(MET1, side * CENTRE - 0.41 * (side > 0), inner[3] - 0.41, side * CENTRE + 0.41 * (side < 0), trim_bottom)

# trunks
box(MET4, -TRUNK[1], pair_y[0] - 1.5, -TRUNK[0], trim_top)
box(MET4, TRUNK[0], pair_y[0] - 1.5, TRUNK[1], trim_top)

# LADDER AND DECOUPLING
# vdd to vmid on the upper row, vmid to vlow and vlow to vss on the lower one. vlow's decoupling capacitor is on
# the left, vmid's on the right, and both levels reach their rails on met3.
ladder_y = trim_top + 1.8
DECAP = SIDES["xmid_decap"]
low_row, high_row = ladder_y + 1.0, ladder_y + 4.0
bottom_vss, bottom_vlow = resistor(-28.0, low_row, 7.0, 0.35, URPM)
middle_vlow, middle_vmid = resistor(-15.5, low_row, 35.0, 0.35, URPM)
top_vdd, top_vmid = resistor(-23.08, high_row, 42.0, 0.35, URPM)
box(MET1, bottom_vlow, low_row - 0.15, middle_vlow, low_row + 0.15)
box(MET1, middle_vmid - 1.6, low_row, top_vmid + 0.4, high_row)
stack(bottom_vlow + 0.8, low_row - 0.3, bottom_vlow + 1.6, low_row + 0.3, MET1, MET3)
box(MET3, -27.5, low_row - 0.3, RAILS["vlow"] + 0.3, low_row + 0.3)
stack(middle_vmid - 1.6, low_row - 0.3, middle_vmid - 0.8, low_row + 0.3, MET1, MET3)
box(MET3, RAILS["vmid"] - 0.3, low_row + 0.6, 27.5, low_row + 1.2)
box(MET3, middle_vmid - 1.6, low_row - 0.3, middle_vmid - 0.8, low_row + 1.2)
for name in ("vlow", "vmid"):
    x = RAILS[name]
    y = low_row if name == "vlow" else low_row + 0.9
    stack(x - 0.3, y - 0.3, x + 0.3, y + 0.3, MET3, MET4)
    box(MET4, x - 0.25, trim_bottom, x + 0.25, y + 0.3)
decap_y = ladder_y
mim(-HALF + 1.8, decap_y, DECAP)
mim(HALF - 1.8 - DECAP, decap_y, DECAP)
stack(-27.5, low_row - 0.3, -26.9, low_row + 0.3, MET3, MET4)
box(MET4, -HALF + 1.8 + DECAP - 0.15, low_row - 0.3, -26.9, low_row + 0.3)
stack(26.9, low_row + 0.6, 27.5, low_row + 1.2, MET3, MET4)
box(MET4, 26.9, low_row + 0.6, HALF - 1.8 - DECAP + 0.15, low_row + 1.2)
# decoupling bottom plates and the ladder's foot to the outer ring
for side in (-1, 1):
    stack(side * (HALF - 0.2) - 0.0, decap_y + 2.0, side * (HALF - 1.6), decap_y + 8.0, MET1, MET3)
box(MET1, -HALF + 0.2, low_row - 0.15, bottom_vss, low_row + 0.15)
# vdd leaves on met2 at the top edge
top_edge = decap_y + DECAP + 1.6
stack(top_vdd - 0.4, high_row - 0.3, top_vdd + 0.4, high_row + 0.3, MET1, MET2)
box(MET2, top_vdd - 0.4, high_row - 0.3, top_vdd + 0.4, top_edge - 0.2)
label(MET2, "vdd", top_vdd, top_edge - 0.5)
for bit in range(4):
    x = RAILS[f"trim{bit}"]
    box(MET4, x - 0.25, trim_bottom, x + 0.25, top_edge - 0.2)
    label(MET4, f"trim{bit}", x, top_edge - 0.5)

# TANK TERMINALS
# outp and outn on met5 over their trunks, up to the top edge for the coil.
for side, name in ((-1, "outp"), (1, "outn")):
    x0, x1 = sorted((side * (TRUNK[0] - 0.6), side * (TRUNK[1] + 0.6)))
    box(MET5, x0, pair_y[0] - 1.5, x1, top_edge - 0.2)
    cuts(VIA4, side * TRUNK[0], pair_y[0] - 1.3, side * TRUNK[1], trim_top - 0.2, 0.8, 0.8)
    label(MET5, name, (x0 + x1) / 2, top_edge - 1.0)

# OUTER GUARD RING
ring(-HALF, 0.0, HALF, top_edge)
label(MET1, "vss", 0.0, top_edge - 0.2)
box(BOUNDARY, -HALF, 0.0, HALF, top_edge)


def lvs_schematic():
    """analog/ilfd_core.spice without its estimated wire loads, which the extraction replaces."""
    text = SCHEMATIC.read_text()
    text = re.sub(r"(?m)^\* WIRE LOADS\n|^cw_.*\n", "", text)
    return "* ilfd_core for LVS, written by layout/ilfd_core.py from analog/ilfd_core.spice\n" + text


def plot(path):
    """A small picture of the drawing: wells, diffusion, poly, resistors, the metals and capm, but no cuts."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [(NWELL, "#c8e6c9", 0.5), (DIFF, "#66bb6a", 0.8), (TAP, "#2e7d32", 0.8), (POLY, "#e53935", 0.8),
             (URPM, "#ffcc80", 0.6), (RPM, "#ffcc80", 0.6), (MET1, "#1e88e5", 0.35), (MET2, "#8e24aa", 0.35),
             (MET3, "#00acc1", 0.3), (CAPM, "#37474f", 0.45), (MET4, "#fdd835", 0.25), (MET5, "#6d4c41", 0.2)]
    figure, axes = plt.subplots(figsize=(3.6, 6.0), dpi=110)
    for layer, colour, alpha in shown:
        shapes = [polygon.points for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
        axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    # port names, moved apart where they crowd the top edge
    shift = {"outp": (0, -8), "outn": (0, -8), "vdd": (-6, -3), "vss": (-30, 1.5 - top_edge), "trim0": (5, -3)}
    for text in cell.labels:
        if text.text in PORTS and text.text[:4] != "trim" or text.text == "trim0":
            name = "trim0-3" if text.text == "trim0" else text.text
            x, y = text.origin[0] + shift.get(text.text, (0, 0))[0], text.origin[1] + shift.get(text.text, (0, 0))[1]
            axes.annotate(name, (x, y), fontsize=6, ha="center", va="center",
                          bbox={"boxstyle": "round,pad=0.15", "fc": "white", "ec": "none", "alpha": 0.8})
    (x0, y0), (x1, y1) = cell.bounding_box()
    axes.set_xlim(x0 - 1, x1 + 1)
    axes.set_ylim(y0 - 1, y1 + 1)
    axes.set_aspect("equal")
    axes.set_xlabel("um", fontsize=7)
    axes.tick_params(labelsize=6)
    axes.set_title("ilfd_core, layout/ilfd_core.py", fontsize=7)
    figure.tight_layout()
    figure.savefig(path)


PORTS = ("vdd", "vss", "inj", "trim0", "trim1", "trim2", "trim3", "outp", "outn", "lsh")

if __name__ == "__main__":
    import sys

    GDS.parent.mkdir(parents=True, exist_ok=True)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(GDS)
    LVS_SCHEMATIC.write_text(lvs_schematic())
    print(f"wrote {GDS.relative_to(ROOT)}, {cell.bounding_box()[1][0] - cell.bounding_box()[0][0]:.2f} by "
          f"{cell.bounding_box()[1][1] - cell.bounding_box()[0][1]:.2f} um")
    if len(sys.argv) > 2 and sys.argv[1] == "--png":
        plot(sys.argv[2])

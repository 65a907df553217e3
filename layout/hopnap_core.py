"""Layout of the hopnap core blocks, ref_current and ref_output, on SKY130.

Every MOS unit is one finger drawn from the kit's layers, with its gate contact
above the diffusion and met1 columns on source and drain. Units are placed in
rows and tied with straight li1, met1 and met2 straps. Each block is a flat
cell of its own, written to build/gds/CELL.gds. The trim banks of ref_output
take their units, switches and groups from tools/trim_banks.py, which also
types them into the schematic. A line of MIM capacitors over ref_output
decouples VREF to VSS.
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "tools"))
import trim_banks  # noqa: E402

# ref_current unit counts
K_UNITS = 8             # M2 units, with M1 on their centroid
MR_UNITS = 3
MB_UNITS = 6
MIRROR_UNITS = 2        # units in each of the three mirror legs

# ref_current unit sizes, (W, L) in um
K_UNIT = (2, 4)
MR_UNIT = (0.5, 20)
MB_UNIT = (0.6, 20)
MIRROR_UNIT = (10, 1)
CASCODE_UNIT = (10, 0.25)
CLAMP_UNIT = (0.42, 1)
XMC2_SIZE = (4, 1)
XNS_SIZE = (1, 4)
XPW_SIZE = (0.42, 8)

# ref_output threshold row, left to right, one unit a pocket
# D is an end dummy and TRIM the place of the two trim banks, between the halves.
# The pockets of D and MF are on VREF, those of MD and MS on VSS.
THRESHOLD_ROW = ["D", "MF", "MS", "MD", "MF", "MS", "MD", "TRIM", "MD", "MS", "MF", "MD", "MS", "MF", "D"]
VREF_POCKETS = {"D", "MF"}
MF_UNITS = THRESHOLD_ROW.count("MF")
PO_UNITS = 2
POC_FINGERS = 1
OUTPUT_CLAMPS = ["KH2", "KH1", "KR2", "KR1", "KG2", "KG1"]

# MF and MFK flavours
MF_FLAVOURS = ["nfet_lvt"] * MF_UNITS
MFK_FLAVOUR = "nfet_lvt"

# ref_output unit sizes, (W, L) in um, the end dummies as MF
PAIR_UNITS = {"MD": (4.5, 4), "MS": (2.8, 4), "MF": (8, 4), "D": (8, 4)}
MFK_W, MFK_L = 4, 1
PO_W, PO_L = 10, 1
POC_W, POC_L = 10 / POC_FINGERS, 0.25

# trim banks, rows of units counted outwards from the channel
FOLLOWER_ROWS = 8
SINK_ROWS = 16
MODEL_FLAVOURS = {trim_banks.LVT: "nfet_lvt", trim_banks.SVT: "nfet"}

# layers (GDS number, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
LABELS = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5)}

# rules, in nm
GRID = 5
SOURCE_LENGTH = 290
CUT = 170
LICON_SPACE = 170
MCON_SPACE = 190
VIA = 150
UNIT_GAP = 270
ENDCAP = 130
POLY_SPACE = 210
GATE_SPACE = 55
POLY_CONTACT_GAP = 235
CUT_ENCLOSURE = 80
DIFF_ENCLOSURE = 60
TAP_END = 120
NPC_ENCLOSURE = 100
IMPLANT_ENCLOSURE = 125
NWELL_ENCLOSURE = 180
LVTN_ENCLOSURE = 180
NWELL_WIDTH = 840
TAP_HEIGHT = 290
DNWELL_OUTSIDE = 400
DNWELL_INSIDE = 1030

# li1 and met1 pads are lengthened to their minimum areas, 0.0561 and 0.083 um2
LI_LENGTH = 350
MET1_LENGTH = 370

# ref_output channel, heights above its VSS track in um
# The fixed units hang their gate contacts into the channel, so VG, VREF and NF
# all run there, and the banks reach them from above and below.
CHANNEL_VG = 0.5
CHANNEL_ROW = CHANNEL_VG + 0.32
CHANNEL_VREF = CHANNEL_ROW + 0.3
CHANNEL_NF = CHANNEL_ROW + 0.76
CHANNEL_VDDA = CHANNEL_ROW + 2.0
FOLLOWER_EDGE = CHANNEL_NF + 0.3        # the bank pockets' edges on the channel side
SINK_EDGE = -0.3
POCKET_BELOW = 0.6
POCKET_ABOVE = 0.5
PO_TAP_DROP = 0.585

# PO leg, under the left arm of the deep n-well, heights above its diffusion in um
PO_VG = 0.5
PO_NPO = 5.0

# ref_output spacings, in um
GAP = UNIT_GAP / 1000
POCKET_MARGIN = 0.5
POCKET_STRIP = 0.9
DNWELL_CLEARANCE = 4.6
RISER_SPACE = 0.6
SUBSTRATE_TAP_DROP = 1.4
CLAMP_DROP = 2.5
CLAMP_TAP_DROP = 0.91
CLAMP_VG_DROP = 0.3

# trim bank spacings, in um
# A row's gate contacts, then poly spacing and the next row's end cap.
BANK_ROW_SPACE = (POLY_CONTACT_GAP + CUT + CUT_ENCLOSURE + POLY_SPACE + ENDCAP) / 1000
BANK_MARGIN = 1.0
BANK_TAP_Y = 0.45
BANK_OUTER_TAP = 1.045
BANK_TAP_GAP = 0.6
BANK_SWITCH_RISE = 1.6
BANK_BRIDGE_DROP = 0.5
BANK_POCKET_TOP = 1.2
BANK_TRACK = 0.3
BANK_TRACK_STEP = 0.6
LI_SPACE = 0.17
SOURCE_COLUMN = (SOURCE_LENGTH - GATE_SPACE - CUT / 2) / 1000

# VREF decoupling, MIM capacitors in a line over the banks and the row, in um
# The bottom plate (met3) is on VSS and runs on as one sheet under the whole line,
# so the routes below see VSS and never VREF's top plate.
MIM_UNITS = 4
MIM_SIDE = 35
MIM_GAP = 4.0
MIM_VIA_PITCH = 5.0
PLATE_MARGIN = 0.5

# MIM rules, in nm
# Magic wants 1.34 um from capm to any met3 but its own plate (capm.11), where the
# kit's deck asks 1.2 um from the plate. The hole around the VREF island clears the
# 0.4 um that large met3 needs.
PLATE_ENCLOSURE = 140
TOP_VIA_INSET = 140
MIM_CLEARANCE = 1340
HOLE_MARGIN = 500
UPPER_VIA = 200
VIA2_ENCLOSURE = (85, 60)
UPPER_ENCLOSURE = 90

# half a via pad, and the width of a met1 riser, in um
PAD = 0.16
STRIP = 0.23

FLAVOURS = {
    "nfet": ("nsdm", None),
    "nfet_lvt": ("nsdm", "lvtn"),
    "pfet": ("psdm", "nwell"),
}


def nm(value):
    return int(round(value * 1000))


def um(box):
    return (box.left / 1000, box.bottom / 1000, box.right / 1000, box.top / 1000)


def layer(cell, name, table=LAYERS):
    return cell.layout().layer(*table[name])


def rect(cell, name, box):
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cuts(start, stop, space):
    """Left edges of as many CUT-wide cuts as fit between start and stop, centred."""
    count = max(1, (stop - start + space) // (CUT + space))
    span = count * CUT + (count - 1) * space
    first = start + (stop - start - span) // 2
    first -= first % GRID
    return [first + index * (CUT + space) for index in range(count)]


def stretch(box, minimum, vertical, centred=False):
    """Lengthen a box to minimum along one axis, at its low end or on both."""
    length = box.height() if vertical else box.width()
    step = 2 * GRID if centred else GRID
    extra = -(-max(0, minimum - length) // step) * step
    before = extra // 2 if centred else extra
    after = extra - before
    if vertical:
        return db.Box(box.left, box.bottom - before, box.right, box.top + after)
    return db.Box(box.left - before, box.bottom, box.right + after, box.top)


def contact_column(shapes, across, start, stop, space, vertical=True):
    """Cuts in a line from start to stop, at across on the other axis; returns their bounding box."""
    bound = db.Box()
    for along in cuts(start, stop, space):
        box = db.Box(across, along, across + CUT, along + CUT)
        if not vertical:
            box = db.Box(along, across, along + CUT, across + CUT)
        shapes.append(box)
        bound += box
    return bound


# transistor unit

def mos(cell, x, y, w, l, flavour="nfet", flip=False, gate="bar"):
    """One finger at (x, y): diffusion lower left corner, width w up, length l right.

    Source on the left, drain on the right, gate contact above the diffusion
    (below it when flip). gate "bar" puts met1 along the whole gate contact,
    "stub" only a short piece in its middle, so that met1 columns can pass it.
    Returns the met1 boxes of g, s and d and the gate's li1 as pad, in um.
    """
    w, l = nm(w), nm(l)
    implant, marker = FLAVOURS[flavour]
    drawn = {name: [] for name in LAYERS}

    # diffusion, implant and markers
    # The implant reaches half of UNIT_GAP sideways, so that neighbours at that gap share it.
    # Any other gap must be 0.65 um or more, to keep 0.38 um between implants (nsdm.1, psdm.1).
    diffusion = db.Box(0, 0, 2 * SOURCE_LENGTH + l, w)
    drawn["diff"].append(diffusion)
    drawn[implant].append(diffusion.enlarged(UNIT_GAP // 2, IMPLANT_ENCLOSURE))
    if marker == "lvtn":
        drawn["lvtn"].append(diffusion.enlarged(LVTN_ENCLOSURE, LVTN_ENCLOSURE))

    # gate with its contact pad
    pad_width = max(l, CUT + 2 * CUT_ENCLOSURE)
    pad_left = SOURCE_LENGTH + (l - pad_width) // 2
    pad_left -= pad_left % GRID
    contact_bottom = w + POLY_CONTACT_GAP
    pad = db.Box(pad_left, contact_bottom - CUT_ENCLOSURE,
                 pad_left + pad_width, contact_bottom + CUT + CUT_ENCLOSURE)
    drawn["poly"] += [db.Box(SOURCE_LENGTH, -ENDCAP, SOURCE_LENGTH + l, pad.top), pad]
    licons = contact_column(drawn["licon"], contact_bottom, pad.left + CUT_ENCLOSURE,
                            pad.right - CUT_ENCLOSURE, LICON_SPACE, vertical=False)
    drawn["npc"].append(licons.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE))
    gate_li = licons.enlarged(CUT_ENCLOSURE, 0)
    drawn["li1"].append(gate_li)
    if gate == "bar":
        mcons = contact_column(drawn["mcon"], contact_bottom, gate_li.left, gate_li.right,
                               MCON_SPACE, vertical=False)
    else:
        middle = pad_left + pad_width // 2
        middle -= middle % GRID
        mcons = contact_column(drawn["mcon"], contact_bottom, middle - CUT // 2, middle + CUT // 2,
                               MCON_SPACE, vertical=False)
    terminals = {"g": stretch(mcons.enlarged(60, 30), MET1_LENGTH, False, centred=True)}

    # source and drain columns
    # Their met1 columns keep within the cut span, so that they stay 0.14 clear of the gate's
    # met1, and grow away from the gate to reach their area.
    for name, left in (("s", SOURCE_LENGTH - GATE_SPACE - CUT), ("d", SOURCE_LENGTH + l + GATE_SPACE)):
        licons = contact_column(drawn["licon"], left, DIFF_ENCLOSURE, w - DIFF_ENCLOSURE, LICON_SPACE)
        column = stretch(licons.enlarged(0, CUT_ENCLOSURE), LI_LENGTH, True, centred=True)
        drawn["li1"].append(column)
        mcons = contact_column(drawn["mcon"], left, licons.bottom, licons.top, MCON_SPACE)
        terminals[name] = stretch(mcons.enlarged(30, 60), MET1_LENGTH, True)
    drawn["met1"] += terminals.values()

    if marker == "nwell":
        outline = diffusion.enlarged(NWELL_ENCLOSURE, NWELL_ENCLOSURE)
        outline.top = max(outline.top, pad.top + NWELL_ENCLOSURE)
        drawn["nwell"].append(outline)

    place = db.Trans(nm(x), nm(y)) * (db.Trans.M0 if flip else db.Trans.R0)
    for name, boxes in drawn.items():
        for box in boxes:
            rect(cell, name, box.transformed(place))
    terminals["pad"] = gate_li
    return {name: um(box.transformed(place)) for name, box in terminals.items()}


def unit_pitch(l):
    """Step in um from a unit of length l to the next in a row, UNIT_GAP apart."""
    return (2 * SOURCE_LENGTH + nm(l) + UNIT_GAP) / 1000


def dummy(cell, x, y, w, l, flavour, rail_y, flip=False):
    """A unit with gate, source and drain tied on met1 to the rail at rail_y."""
    terminals = mos(cell, x, y, w, l, flavour, flip)
    gate, source, drain = terminals["g"], terminals["s"], terminals["d"]
    low, high = min(gate[1], source[1]), max(gate[3], source[3])
    strap(cell, "met1", source[0], gate[1], drain[2], gate[3])
    strap(cell, "met1", drain[0], low, drain[2], high)
    strap(cell, "met1", source[0], min(low, rail_y), source[2], max(high, rail_y))
    return terminals


# taps

def tap_strip(cell, x0, x1, y, kind="p"):
    """Tap strip from x0 to x1 centred on y, with li1 and a met1 rail on it.

    kind "p" is a substrate or p-well tap, "n" an n-well tap with its own
    n-well. Returns the met1 rail box in um.
    """
    middle = nm(y)
    return tap(cell, db.Box(nm(x0), middle - TAP_HEIGHT // 2, nm(x1), middle + TAP_HEIGHT // 2), kind)


def tap_column(cell, x, y0, y1, kind="p"):
    """Tap strip from y0 to y1 with its left edge at x; otherwise as tap_strip."""
    return tap(cell, db.Box(nm(x), nm(y0), nm(x) + TAP_HEIGHT, nm(y1)), kind)


def tap(cell, box, kind, rail=True):
    """Tap diffusion box (nm), TAP_HEIGHT across, with contacts along it.

    Without rail it stops at li1, for strips that met1 crosses; it then
    returns the li1 box.
    """
    vertical = box.height() > box.width()
    rect(cell, "tap", box)
    rect(cell, "psdm" if kind == "p" else "nsdm", box.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    if kind == "n":
        margin = max(NWELL_ENCLOSURE, (NWELL_WIDTH - TAP_HEIGHT + 1) // 2)
        margin += margin % GRID
        rect(cell, "nwell", box.enlarged(margin, NWELL_ENCLOSURE) if vertical
             else box.enlarged(NWELL_ENCLOSURE, margin))

    across = (box.left if vertical else box.bottom) + (TAP_HEIGHT - CUT) // 2
    start, stop = (box.bottom, box.top) if vertical else (box.left, box.right)
    shapes = []
    licons = contact_column(shapes, across, start + TAP_END, stop - TAP_END, LICON_SPACE, vertical)
    for cut in shapes:
        rect(cell, "licon", cut)
    li = rect(cell, "li1", licons.enlarged(0, CUT_ENCLOSURE) if vertical
              else licons.enlarged(CUT_ENCLOSURE, 0))
    if not rail:
        return um(li)
    shapes = []
    start, stop = (li.bottom, li.top) if vertical else (li.left, li.right)
    mcons = contact_column(shapes, across, start, stop, MCON_SPACE, vertical)
    for cut in shapes:
        rect(cell, "mcon", cut)
    return um(rect(cell, "met1", mcons.enlarged(60, 60)))


# deep n-well row

def threshold_well(cell, column, arm, pockets):
    """Deep n-well of a tall column and a long arm across it (um boxes).

    It is all n-well but for the p-well pockets (um boxes). Returns the met1
    rails of the n-tap columns in the arm's left and right ring bands.
    """
    boxes = [db.Box(*(nm(value) for value in box)) for box in (column, arm)]
    deep = db.Region()
    for box in boxes:
        deep.insert(box)
    deep.merge()
    cell.shapes(layer(cell, "dnwell")).insert(deep)
    holes = db.Region()
    for pocket in pockets:
        holes.insert(db.Box(*(nm(value) for value in pocket)))
    assert (holes - deep.sized(-DNWELL_INSIDE)).is_empty()
    cell.shapes(layer(cell, "nwell")).insert(deep.sized(DNWELL_OUTSIDE) - holes)

    arm = boxes[1]
    inner = arm.enlarged(-DNWELL_INSIDE, -DNWELL_INSIDE)
    offset = (DNWELL_INSIDE - DNWELL_OUTSIDE) // 2 - TAP_HEIGHT // 2
    offset -= offset % GRID
    return [tap(cell, db.Box(x, inner.bottom, x + TAP_HEIGHT, inner.top), "n")
            for x in (arm.left + offset, arm.right - offset - TAP_HEIGHT)]


# wiring

def strap(cell, metal, x0, y0, x1, y1):
    return um(rect(cell, metal, db.Box(nm(x0), nm(y0), nm(x1), nm(y1))))


def via(cell, x, y, cut="via"):
    """A cut centred on (x, y) with its pads: "mcon" from li1 to met1, "via" from met1 to met2."""
    centre = db.Point(nm(x), nm(y))
    if cut == "mcon":
        rect(cell, "mcon", db.Box(centre, centre).enlarged(CUT // 2, CUT // 2))
        rect(cell, "li1", db.Box(centre, centre).enlarged(125, 125))
        rect(cell, "met1", db.Box(centre, centre).enlarged(145, 145))
    else:
        rect(cell, "via", db.Box(centre, centre).enlarged(VIA // 2, VIA // 2))
        for metal in ("met1", "met2"):
            rect(cell, metal, db.Box(centre, centre).enlarged(160, 160))


def label(cell, metal, x, y, text):
    """Port name on the metal's label datatype; metal must be drawn under (x, y)."""
    cell.shapes(layer(cell, metal, LABELS)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# cells

def new_layout(name):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(name)
    return layout


def write(layout, folder):
    os.makedirs(folder, exist_ok=True)
    layout.write(os.path.join(folder, layout.top_cell().name + ".gds"))


# wiring helpers

def snap(value):
    return round(value * 1000 / GRID) * GRID / 1000


def centre_x(box):
    return snap((box[0] + box[2]) / 2)


def centre_y(box):
    return snap((box[1] + box[3]) / 2)


def reach(cell, column, y):
    """Lengthens a met1 column or strip to y; returns its x centre."""
    strap(cell, "met1", column[0], min(column[1], y), column[2], max(column[3], y))
    return centre_x(column)


def riser(cell, metal, x, y0, y1):
    """A vertical strap, 0.23 um wide on met1 and 0.32 um on met2."""
    half = STRIP / 2 if metal == "met1" else PAD
    return strap(cell, metal, x - half, min(y0, y1), x + half, max(y0, y1))


def column_via(cell, column, y):
    """Via to met2 at height y on a met1 column, lengthened to it if needed."""
    x = reach(cell, column, y)
    via(cell, x, y)
    return x


def climb(cell, x, y0, y1):
    """A met1 riser at x from the met2 track at y0 to the one at y1, with a via at each end."""
    via(cell, x, y0)
    riser(cell, "met1", x, y0, y1)
    via(cell, x, y1)


def track(cell, xs, y, name=None):
    """Horizontal met2 strap at y through via centres xs, labelled when named."""
    box = strap(cell, "met2", min(xs) - PAD, y - PAD, max(xs) + PAD, y + PAD)
    if name:
        label(cell, "met2", min(xs), y, name)
    return box


def spread(minority, majority):
    """Slots of the minority units in the row, evenly spaced and mirrored about its centre."""
    slots = minority + majority
    left = [int((index + 0.5) * slots / minority) for index in range(minority // 2)]
    centre = [(slots - 1) // 2] if minority % 2 else []
    return left + centre + [slots - 1 - slot for slot in reversed(left)]


def centre(box):
    return centre_x(box), centre_y(box)


def bar(cell, first, last):
    """Gate strips of neighbouring units joined on met1."""
    return strap(cell, "met1", first["g"][0], first["g"][1], last["g"][2], first["g"][3])


# blocks

def ref_current():
    layout = new_layout("ref_current")
    cell = layout.top_cell()
    gap = UNIT_GAP / 1000

    # rows, bottom to top
    rail_low_y = 0.5
    track_b_y = 1.25
    track_r_y = 1.8
    top_a = 2.65
    rail_mid_y = 3.9
    base = 4.8
    cascode_top = base + 20
    rail_high_y = cascode_top + 1.3

    # MR and MB row
    slots = MR_UNITS + MB_UNITS
    resistor_slots = spread(MR_UNITS, MB_UNITS)
    length = MB_UNIT[1]
    assert MR_UNIT[1] == length
    pitch_a = unit_pitch(length)
    x_a = 1.0
    right_a = x_a + (slots + 2) * pitch_a - gap
    rail_low = tap_strip(cell, 0, right_a + 0.5, rail_low_y, "p")

    row_a = []
    for slot in range(slots):
        kind = "R" if slot in resistor_slots else "B"
        w, l = MR_UNIT if kind == "R" else MB_UNIT
        row_a.append((kind, mos(cell, x_a + (slot + 1) * pitch_a, top_a - w, w, l)))
    for slot, position in ((0, 0), (slots - 1, slots + 1)):
        w, l = MR_UNIT if slot in resistor_slots else MB_UNIT
        dummy(cell, x_a + position * pitch_a, top_a - w, w, l, "nfet", rail_low[1])

    # series chains, right to left
    # Each unit's source meets the drain of the next unit to its left, so the
    # straps of one chain never overlap and each chain fits on one track.
    resistors = [unit for kind, unit in reversed(row_a) if kind == "R"]
    biases = [unit for kind, unit in reversed(row_a) if kind == "B"]
    for chain, y in ((resistors, track_r_y), (biases, track_b_y)):
        for upper, lower in zip(chain, chain[1:]):
            track(cell, [column_via(cell, upper["s"], y), column_via(cell, lower["d"], y)], y)
        reach(cell, chain[-1]["s"], rail_low_y)

    # NB bar over the row, MB1 as its diode
    first_gate = row_a[0][1]["g"]
    bar_nb = strap(cell, "met1", first_gate[0], first_gate[1], biases[0]["d"][2], first_gate[3])
    reach(cell, biases[0]["d"], centre_y(bar_nb))
    label(cell, "met1", centre_x(bar_nb), centre_y(bar_nb), "NB")

    # pfet block over the right end of the NB bar, for XPCC's drop to it
    x_pfet = round(bar_nb[2] - 4.2, 3)
    well_left = x_pfet - 0.78

    # small nfets, leftwards from the n-well
    x_mc2 = round(well_left - 1.0 - (unit_pitch(XMC2_SIZE[1]) - gap), 3)
    x_ns = round(x_mc2 - unit_pitch(XNS_SIZE[1]), 3)
    x_kg = round(x_ns - unit_pitch(CLAMP_UNIT[1]), 3)
    x_kb = round(x_kg - unit_pitch(CLAMP_UNIT[1]), 3)
    pitch_k = unit_pitch(K_UNIT[1])
    x_k = round(x_kb - (K_UNITS + 3) * pitch_k, 3)

    rail_mid = tap_strip(cell, 0, well_left - 1.0, rail_mid_y, "p")
    tie = max(rail_low[0], rail_mid[0])
    strap(cell, "met1", tie, centre_y(rail_low), tie + STRIP, centre_y(rail_mid))
    label(cell, "met1", tie + STRIP / 2, centre_y(rail_low), "VSS")

    # K pair row, M1 in the middle of the M2 units
    m2 = []
    for position in range(K_UNITS + 3):
        x = x_k + position * pitch_k
        if position in (0, K_UNITS + 2):
            dummy(cell, x, base, *K_UNIT, "nfet", rail_mid[1])
        elif position == K_UNITS // 2 + 1:
            m1 = mos(cell, x, base, *K_UNIT)
        else:
            m2.append(mos(cell, x, base, *K_UNIT))
    bar_ng = strap(cell, "met1", m2[0]["g"][0], m2[0]["g"][1], m2[-1]["g"][2], m2[0]["g"][3])
    ng_y = centre_y(bar_ng)
    reach(cell, m1["d"], ng_y)
    reach(cell, m1["s"], rail_mid_y)
    label(cell, "met1", centre_x(bar_ng), ng_y, "NG")

    # NR from the M2 sources down to MR1's drain
    nr_y = base + 0.5
    nr_x = column_via(cell, resistors[0]["d"], centre_y(resistors[0]["d"]))
    track(cell, [column_via(cell, unit["s"], nr_y) for unit in m2] + [nr_x], nr_y, "NR")
    riser(cell, "met2", nr_x, centre_y(resistors[0]["d"]), nr_y)

    # sleep clamps and XNS
    kb = mos(cell, x_kb, base, *CLAMP_UNIT)
    kg = mos(cell, x_kg, base, *CLAMP_UNIT)
    ns = mos(cell, x_ns, base, *XNS_SIZE)
    mc2 = mos(cell, x_mc2, base, *XMC2_SIZE)
    for unit in (kb, kg, ns):
        reach(cell, unit["s"], rail_mid_y)
    bar_sleep = strap(cell, "met1", kb["g"][0], kb["g"][1], kg["g"][2], kb["g"][3])
    label(cell, "met1", centre_x(bar_sleep), centre_y(bar_sleep), "SLEEP")
    kb_x = column_via(cell, kb["d"], centre_y(kb["d"]))
    riser(cell, "met2", kb_x, centre_y(kb["d"]), centre_y(bar_nb))
    via(cell, kb_x, centre_y(bar_nb))

    # ND2 from the M2 drains to XMC2's source
    nd2_y = base + 1.4
    drains = [column_via(cell, unit["d"], nd2_y) for unit in m2]
    track(cell, drains + [column_via(cell, mc2["s"], nd2_y)], nd2_y, "ND2")

    # pfet block: n-taps below and above, one n-well
    pitch_c = unit_pitch(CASCODE_UNIT[1])
    pitch_m = unit_pitch(MIRROR_UNIT[1])
    x_mirror = x_pfet + 2 * pitch_c
    mirror_right = x_mirror + (3 * MIRROR_UNITS + 2) * pitch_m - gap
    x_tie = mirror_right + 0.5
    block_right = x_tie + 0.7
    rail_n_low = tap_strip(cell, x_pfet - 0.6, block_right, rail_mid_y, "n")
    rail_n_high = tap_strip(cell, x_pfet - 0.6, block_right, rail_high_y, "n")
    strap(cell, "nwell", well_left, rail_mid_y - 0.42, block_right + 0.18, rail_high_y + 0.42)
    strap(cell, "met1", x_tie, centre_y(rail_n_low), x_tie + STRIP, centre_y(rail_n_high))
    label(cell, "met1", x_pfet, centre_y(rail_n_low), "VDDA")

    # cascodes, at the top of the block so that their gates clear the NP bar
    cascode_y = cascode_top - CASCODE_UNIT[0]
    pcc = mos(cell, x_pfet, cascode_y, *CASCODE_UNIT, "pfet")
    pbc = mos(cell, x_pfet + pitch_c, cascode_y, *CASCODE_UNIT, "pfet")

    # implant under the cascodes
    # Without it their implant meets the mirror dummy's in a 0.25 um neck (psdm.2).
    strap(cell, "psdm", x_pfet - gap / 2, base - IMPLANT_ENCLOSURE / 1000,
          x_pfet + 2 * pitch_c - gap / 2, cascode_y)

    # mirror, every leg on one centroid
    half = ["NPB", "NPC", "NP"] * (MIRROR_UNITS // 2)
    legs = {"NPB": [], "NPC": [], "NP": []}
    for position, leg in enumerate(half + half[::-1]):
        unit = mos(cell, x_mirror + (position + 1) * pitch_m, base, *MIRROR_UNIT, "pfet")
        reach(cell, unit["s"], rail_mid_y)
        legs[leg].append(unit)
    for position in (0, 3 * MIRROR_UNITS + 1):
        dummy(cell, x_mirror + position * pitch_m, base, *MIRROR_UNIT, "pfet", rail_n_low[1])
    gates = [unit["g"] for leg in legs.values() for unit in leg]
    np_y = centre_y(gates[0])

    # top row over the mirror: XPW, then the HOLD_N clamps XKC and XKP
    # XKC is drawn with its drain on the left, beside XPW's drain, so both meet the VPC bar.
    top_row_y = cascode_top - XPW_SIZE[0]
    x_kc = x_mirror + unit_pitch(XPW_SIZE[1])
    pw = mos(cell, x_mirror, top_row_y, *XPW_SIZE, "pfet")
    kc = mos(cell, x_kc, top_row_y, *CLAMP_UNIT, "pfet")
    kp = mos(cell, x_kc + unit_pitch(CLAMP_UNIT[1]), top_row_y, *CLAMP_UNIT, "pfet")
    kp_x = column_via(cell, kp["d"], centre_y(kp["d"]))
    riser(cell, "met2", kp_x, centre_y(kp["d"]), np_y)
    via(cell, kp_x, np_y)

    # NP bar on the mirror gates, PD units as its diode
    bar_np = strap(cell, "met1", min(box[0] for box in gates), gates[0][1],
                   max(max(box[2] for box in gates), kp_x + PAD), gates[0][3])
    for unit in legs["NP"]:
        reach(cell, unit["d"], np_y)
    label(cell, "met1", centre_x(bar_np), np_y, "NP")

    # VPC bar on the cascode gates and XPW, down to XNS's drain
    vpc_y = centre_y(pcc["g"])
    strap(cell, "met1", ns["d"][0], pcc["g"][1], kc["s"][2], pcc["g"][3])
    for column in (ns["d"], pw["d"], kc["s"]):
        reach(cell, column, vpc_y)
    label(cell, "met1", centre_x(pcc["g"]), vpc_y, "VPC")

    bar_hold = strap(cell, "met1", kc["g"][0], kc["g"][1], kp["g"][2], kc["g"][3])
    label(cell, "met1", centre_x(bar_hold), centre_y(bar_hold), "HOLD_N")

    # VDDA of the top row, up to the high n-tap rail
    strap(cell, "met1", kc["d"][0], kc["d"][1], kp["s"][2], kc["d"][3])
    for column in (pw["s"], kc["d"]):
        x = column_via(cell, column, centre_y(column))
        riser(cell, "met2", x, centre_y(column), centre_y(rail_n_high))
        via(cell, x, centre_y(rail_n_high))

    # mirror legs to the cascode sources
    for leg, cascode, y in (("NPB", pbc, base + 6.2), ("NPC", pcc, base + 7.7)):
        drains = [column_via(cell, unit["d"], y) for unit in legs[leg]]
        track(cell, drains + [column_via(cell, cascode["s"], y)], y, leg)

    # NP from XMC2's drain to the PD drains
    np_track_y = base + 1.1
    track(cell, [column_via(cell, unit["d"], np_track_y) for unit in legs["NP"]]
          + [column_via(cell, mc2["d"], np_track_y)], np_track_y)

    # NG from XPBC's drain to XKG, XNS and the K pair
    ns_x = centre_x(ns["g"])
    riser(cell, "met1", ns_x, centre_y(ns["g"]), ng_y)
    via(cell, ns_x, ng_y)
    k_x = centre_x(m2[-1]["g"])
    via(cell, k_x, ng_y)
    clamp_x = column_via(cell, kg["d"], ng_y)
    track(cell, [k_x, ns_x, clamp_x, column_via(cell, pbc["d"], ng_y)], ng_y)

    # NB from XPCC's drain to XMC2's gate and down to the NB bar
    nb_y = centre_y(mc2["g"])
    via(cell, centre_x(mc2["g"]), nb_y)
    track(cell, [centre_x(mc2["g"]), column_via(cell, pcc["d"], nb_y)], nb_y)
    drop_y = base + 0.5
    pcc_x = column_via(cell, pcc["d"], drop_y)
    riser(cell, "met2", pcc_x, drop_y, centre_y(bar_nb))
    via(cell, pcc_x, centre_y(bar_nb))
    return layout


# trim banks

def bank_plan(rows):
    """Slots of a bank row and the places of its binary units.

    A thermometer cell fills whole columns, rows units each. Cells go from the
    centre outwards, alternately left and right, with the binary columns beside
    the centre one. Returns the slots, each ("T", line) or ("B", column), and
    {(column, row): line} for the binary units, None for a spare place.
    """
    cells = [line for line, count in trim_banks.groups() if count == trim_banks.CELL_SIZE]
    binary = [(line, count) for line, count in trim_banks.groups() if count != trim_banks.CELL_SIZE]
    assert trim_banks.CELL_SIZE % rows == 0
    width = trim_banks.CELL_SIZE // rows
    units = sum(count for _, count in binary)
    columns = -(-units // rows)

    middle = [("T", cells[0])] * width if len(cells) % 2 else []
    split = -(-columns // 2)
    middle = [("B", column) for column in range(split)] + middle
    middle += [("B", column) for column in range(split, columns)]
    left, right = [], []
    for index, line in enumerate(cells[len(cells) % 2:]):
        side = left if index % 2 == 0 else right
        side.append([("T", line)] * width)
    slots = [slot for cell in reversed(left) for slot in cell] + middle
    slots += [slot for cell in right for slot in cell]

    # binary places, each group point-symmetric about the block's centre
    # An odd group pairs with the spare, which takes the outer row: there its
    # gate contact can be left off the row's VG strap.
    def partner(place):
        return (columns - 1 - place[0], rows - 1 - place[1])

    odd = [line for line, count in binary if count % 2]
    assert len(odd) == columns * rows - units <= 1
    places = {}
    if odd:
        spare = (columns - 1, rows - 1)
        places[spare] = None
        places[partner(spare)] = odd[0]
    pairs = sorted({tuple(sorted((place, partner(place))))
                    for place in ((column, row) for column in range(columns) for row in range(rows))
                    if place not in places},
                   key=lambda pair: (abs(pair[0][1] - (rows - 1) / 2), pair))
    queue = [line for line, count in sorted(binary, key=lambda group: group[1])
             for _ in range(count // 2)]
    assert len(queue) == len(pairs)
    for pair, line in zip(pairs, queue):
        for place in pair:
            places[place] = line
    return slots, places


def trim_bank(layout, name, unit, rows, on_vref, targets, suffix):
    """One trim bank in a cell of its own, drawn outwards from the channel.

    y = 0 is the pocket's edge on the channel side and x = 0 the centre of the
    row of units. Each unit faces the channel with its VREF side, the source
    in the follower bank (on_vref, whose pocket is VREF) and the drain in the
    sink bank. The group side runs outwards to the switches, whose gates leave
    the cell at its outer edge. targets are the local heights of the channel
    tracks "vref", "vg" and "body", and "far" for the follower's NF.
    Returns the cell, its pocket and its extent along x, in um, and the x
    where its rails meet each channel track.
    """
    cell = layout.create_cell(name)
    model, w, l = unit
    flavour = MODEL_FLAVOURS[model]
    vref_side, group_side = ("s", "d") if on_vref else ("d", "s")
    switch_model, switch_w, switch_l = trim_banks.SWITCH
    assert trim_banks.DIFFUSION * 1000 == SOURCE_LENGTH

    slots, places = bank_plan(rows)
    count = len(slots)
    pitch = unit_pitch(l)
    row_pitch = snap(w + BANK_ROW_SPACE)
    length = 2 * SOURCE_LENGTH / 1000 + l
    outer = rows - 1

    def x_of(slot):
        return snap((slot - count / 2) * pitch + GAP / 2)

    def y_of(row):
        return snap(BANK_MARGIN + row * row_pitch)

    line_of = {}
    for slot, (kind, value) in enumerate(slots):
        for row in range(rows):
            line_of[slot, row] = value if kind == "T" else places[value, row]
    spares = [place for place, line in line_of.items() if line is None]
    assert all(row == outer for _, row in spares)

    landings = {"vref": [], "vg": [], "body": [], "far": []}
    body = "vref" if on_vref else "body"

    def land(column, target):
        landings[target].append(reach(cell, column, targets[target]))

    # units, a dummy at each end of every row
    units = {}
    for row in range(rows):
        for slot in range(-1, count + 1):
            units[slot, row] = mos(cell, x_of(slot), y_of(row), w, l, flavour, gate="stub")
    if flavour == "nfet_lvt":
        margin = LVTN_ENCLOSURE / 1000
        strap(cell, "lvtn", x_of(-1) - margin, y_of(0) - margin,
              x_of(count) + length + margin, y_of(outer) + w + margin)

    # body taps: columns beside the end dummies, li1 strips along both long sides
    # The strips keep every unit and switch within the 15 um of LU.2.1. Rails cross
    # them, so they stop at li1 and reach the body through the columns.
    y_switch = snap(y_of(outer) + w + BANK_SWITCH_RISE)
    strips = [BANK_TAP_Y, snap(y_of(outer) + w + BANK_OUTER_TAP)]
    tap_left = snap(x_of(-1) - BANK_TAP_GAP - TAP_HEIGHT / 1000)
    tap_right = snap(x_of(count) + length + BANK_TAP_GAP)
    half_tap = TAP_HEIGHT / 2000
    taps = [tap_column(cell, x, strips[0] - half_tap, strips[1] + half_tap, "p")
            for x in (tap_left, tap_right)]
    for y in strips:
        strip = tap(cell, db.Box(nm(tap_left) + TAP_HEIGHT, nm(y) - TAP_HEIGHT // 2,
                                 nm(tap_right), nm(y) + TAP_HEIGHT // 2), "p", rail=False)
        strap(cell, "li1", tap_left, strip[1], tap_right + TAP_HEIGHT / 1000, strip[3])
    for rail in taps:
        land(rail, body)
    for row in range(rows):
        for slot, rail in ((-1, taps[0]), (count, taps[1])):
            dummy_unit = units[slot, row]
            gate = dummy_unit["g"]
            strap(cell, "met1", min(dummy_unit["s"][0], rail[0]), gate[1],
                  max(dummy_unit["d"][2], rail[2]), gate[3])
            for column in (dummy_unit["s"], dummy_unit["d"]):
                reach(cell, column, centre_y(gate))

    # VG strap along each row on li1
    # met1 can't be used, since the VREF and group columns cross the gate contacts.
    # It steps outwards around a spare's gate contact, which is tied to the body.
    li_width = CUT / 1000
    for row in range(rows):
        first, last = units[0, row]["pad"], units[count - 1, row]["pad"]
        gaps = sorted(slot for slot in range(count) if line_of[slot, row] is None)
        edges = [first[0]]
        for slot in gaps:
            pad = units[slot, row]["pad"]
            before, after = snap(pad[0] - LI_SPACE - li_width), snap(pad[2] + LI_SPACE + li_width)
            step = snap(pad[3] + LI_SPACE)
            strap(cell, "li1", before, first[1], before + li_width, step + li_width)
            strap(cell, "li1", after - li_width, first[1], after, step + li_width)
            strap(cell, "li1", before, step, after, step + li_width)
            edges += [before + li_width, after - li_width]
        edges.append(last[2])
        for left, right in zip(edges[::2], edges[1::2]):
            strap(cell, "li1", left, first[1], right, first[3])
    for slot, row in spares:
        spare = units[slot, row]
        gate = spare["g"]
        strap(cell, "met1", spare["s"][0], gate[1], spare["d"][2], gate[3])
        for column in (spare["s"], spare["d"]):
            reach(cell, column, centre_y(gate))

    # VG risers over the two cell slots nearest the centre
    half = max(slot for slot in range(count // 2)
               if slots[slot][0] == "T" and slots[count - 1 - slot][0] == "T")
    for slot in (half, count - 1 - half):
        x = centre_x(units[slot, outer]["g"])
        riser(cell, "met1", x, targets["vg"], centre_y(units[slot, outer]["g"]))
        landings["vg"].append(x)

    # VREF side, one rail a slot down to the channel
    for slot in range(count):
        rows_on_rail = [row for row in range(rows) if on_vref or line_of[slot, row] is not None]
        columns = [units[slot, row][vref_side] for row in rows_on_rail]
        strap(cell, "met1", columns[0][0], targets["vref"], columns[0][2], max(box[3] for box in columns))
        landings["vref"].append(centre_x(columns[0]))
        if on_vref:
            via(cell, landings["vref"][-1], strips[0], cut="mcon")

    # group side of the cells, one rail a slot up to a bridge under the switch
    y_bridge = snap(y_switch - BANK_BRIDGE_DROP)
    y_bus = snap(y_switch + switch_w / 2)
    switch_x = {}
    for line in dict.fromkeys(value for kind, value in slots if kind == "T"):
        columns = [units[slot, 0][group_side] for slot, (kind, value) in enumerate(slots)
                   if (kind, value) == ("T", line)]
        for column in columns:
            strap(cell, "met1", column[0], column[1], column[2], y_bridge + STRIP / 2)
        strap(cell, "met1", columns[0][0], y_bridge - STRIP / 2, columns[-1][2], y_bridge + STRIP / 2)
        switch_x[line] = snap(centre_x(columns[0]) - SOURCE_COLUMN)

    # binary units, each on a met2 track out to its group's riser beyond the end taps
    binary = [line for line, size in trim_banks.groups() if size != trim_banks.CELL_SIZE]
    switch_pitch = unit_pitch(switch_l)
    first_switch = snap(tap_right + TAP_HEIGHT / 1000 + BANK_TAP_GAP)
    risers = {}
    for index, line in enumerate(binary):
        switch_x[line] = snap(first_switch + index * switch_pitch)
        risers[line] = snap(switch_x[line] + SOURCE_COLUMN)
    lowest = {}
    for row in range(rows):
        members = [slot for slot, (kind, _) in enumerate(slots)
                   if kind == "B" and line_of[slot, row] is not None]
        assert BANK_TRACK + len(members) * BANK_TRACK_STEP <= row_pitch
        for index, slot in enumerate(members):
            y = snap(y_of(row) + BANK_TRACK + index * BANK_TRACK_STEP)
            line = line_of[slot, row]
            track(cell, [column_via(cell, units[slot, row][group_side], y), risers[line]], y)
            via(cell, risers[line], y)
            lowest[line] = min(lowest.get(line, y), y)
    for line in binary:
        riser(cell, "met1", risers[line], lowest[line], y_bridge)

    # switches, gates out to the edge on met2
    edge = snap(y_switch + BANK_POCKET_TOP + (DNWELL_INSIDE + DNWELL_OUTSIDE) / 1000)
    far = []
    for line, _ in trim_banks.groups():
        switch = mos(cell, switch_x[line], y_switch, switch_w, switch_l, MODEL_FLAVOURS[switch_model])
        reach(cell, switch["s"], y_bridge)
        far.append(column_via(cell, switch["d"], y_bus))
        x, y = centre(switch["g"])
        via(cell, x, y)
        riser(cell, "met2", x, y, edge)
        label(cell, "met2", x, edge - PAD, line + suffix)

    # far side of the switches
    # NF leaves the follower bank on its own riser beside the left tap, and the
    # sink bank's VSS joins its taps, which reach the channel.
    if on_vref:
        x = snap(tap_left - BANK_TAP_GAP)
        far.append(x)
        via(cell, x, y_bus)
        riser(cell, "met1", x, targets["far"], y_bus)
        landings["far"].append(x)
    else:
        far += [column_via(cell, rail, y_bus) for rail in taps]
        far += [column_via(cell, units[place][group_side], y_bus) for place in spares]
    track(cell, far, y_bus)

    pocket = (tap_left - POCKET_MARGIN, 0,
              snap(switch_x[binary[-1]] + 2 * SOURCE_LENGTH / 1000 + switch_l + POCKET_MARGIN),
              snap(y_switch + BANK_POCKET_TOP))
    extent = (min(pocket[0], min(far) - PAD - POCKET_MARGIN), pocket[2])
    return cell, pocket, extent, landings


# VREF decoupling

def decoupling(cell, x, y, vss_track, vref_track):
    """MIM capacitors in a line centred on (x, y), top plates on VREF and bottom plates on VSS.

    The bottom plate is one met3 sheet, tied down to the VSS track in the outer
    gaps. VREF comes up from its track through a met3 island, in a hole of the
    sheet in the middle gap, to a met4 sheet over the top plates. Tracks are um boxes.
    """
    side, gap = nm(MIM_SIDE), nm(MIM_GAP)
    left = nm(x) - (MIM_UNITS * side + (MIM_UNITS - 1) * gap) // 2
    left -= left % GRID
    bottom = nm(y) - side // 2
    bottom -= bottom % GRID
    plates = [db.Box(left + index * (side + gap), bottom, left + index * (side + gap) + side, bottom + side)
              for index in range(MIM_UNITS)]

    # top plates, via3 on a square grid, and the met4 sheet over them
    pitch = nm(MIM_VIA_PITCH)
    count = (side - 2 * TOP_VIA_INSET - UPPER_VIA) // pitch + 1
    offset = (side - (count - 1) * pitch - UPPER_VIA) // 2
    offset -= offset % GRID
    assert offset >= TOP_VIA_INSET
    for plate in plates:
        rect(cell, "capm", plate)
        for column in range(count):
            for row in range(count):
                corner = db.Point(plate.left + offset + column * pitch, plate.bottom + offset + row * pitch)
                rect(cell, "via3", db.Box(corner, corner + db.Vector(UPPER_VIA, UPPER_VIA)))
    line = db.Box(plates[0].left, bottom, plates[-1].right, bottom + side)
    rect(cell, "met4", line)

    def cut(name, centre):
        return rect(cell, name, db.Box(centre, centre).enlarged(UPPER_VIA // 2, UPPER_VIA // 2))

    def via2(centre):
        rect(cell, "met2", cut("via2", centre).enlarged(*VIA2_ENCLOSURE))

    # VREF island, via2 from the track beside via3 to the sheet
    gaps = [(before.right + after.left) // 2 for before, after in zip(plates, plates[1:])]
    island_x = gaps[len(gaps) // 2]
    island_x -= island_x % GRID
    vref_y = nm(centre_y(vref_track))
    assert nm(vref_track[0]) < island_x < nm(vref_track[2]) and bottom < vref_y < bottom + side
    via2(db.Point(island_x - UPPER_VIA, vref_y))
    cut("via3", db.Point(island_x + UPPER_VIA, vref_y))
    island = db.Box(island_x - 3 * UPPER_VIA // 2, vref_y - UPPER_VIA // 2,
                    island_x + 3 * UPPER_VIA // 2, vref_y + UPPER_VIA // 2).enlarged(UPPER_ENCLOSURE, UPPER_ENCLOSURE)
    rect(cell, "met3", island)
    hole = island.enlarged(HOLE_MARGIN, HOLE_MARGIN)
    assert all(island.left - plate.right >= MIM_CLEARANCE or plate.left - island.right >= MIM_CLEARANCE
               for plate in plates)
    assert all(hole.left - plate.right >= PLATE_ENCLOSURE or plate.left - hole.right >= PLATE_ENCLOSURE
               for plate in plates)

    # bottom plate sheet, tied to VSS in the other gaps
    sheet = db.Region(line.enlarged(nm(PLATE_MARGIN), nm(PLATE_MARGIN))) - db.Region(hole)
    cell.shapes(layer(cell, "met3")).insert(sheet)
    vss_y = nm(centre_y(vss_track))
    for tie in gaps:
        if tie != gaps[len(gaps) // 2]:
            tie -= tie % GRID
            assert nm(vss_track[0]) < tie < nm(vss_track[2])
            via2(db.Point(tie, vss_y))


def land(cell, xs, y, placed):
    """Vias at xs onto the track at y, each joined on met1 to a via too close to stand apart."""
    for x in sorted(xs):
        near = [other for other in placed if abs(other - x) < 2 * PAD + 0.14]
        if near:
            strap(cell, "met1", min(x, near[0]) - PAD, y - PAD, max(x, near[0]) + PAD, y + PAD)
        else:
            via(cell, x, y)
            placed.append(x)


def ref_output():
    layout = new_layout("ref_output")
    cell = layout.top_cell()
    inset = DNWELL_INSIDE / 1000
    outside = DNWELL_OUTSIDE / 1000

    # banks, each in its own frame, placed about the row's centre
    follower = trim_bank(layout, "follower", trim_banks.FOLLOWER_UNIT, FOLLOWER_ROWS, True,
                         {"vref": CHANNEL_VREF - FOLLOWER_EDGE, "vg": CHANNEL_VG - FOLLOWER_EDGE,
                          "far": CHANNEL_NF - FOLLOWER_EDGE}, "")
    sink = trim_bank(layout, "sink", trim_banks.SINK_UNIT, SINK_ROWS, False,
                     {"vref": SINK_EDGE - CHANNEL_VREF, "vg": SINK_EDGE - CHANNEL_VG,
                      "body": SINK_EDGE}, "N")

    # heights, from the deep n-well's bottom
    vss_y = snap(inset + sink[1][3] - SINK_EDGE)
    vg_y = vss_y + CHANNEL_VG
    row_y = vss_y + CHANNEL_ROW
    vref_y = vss_y + CHANNEL_VREF
    nf_y = vss_y + CHANNEL_NF
    vdda_y = vss_y + CHANNEL_VDDA
    follower_y = vss_y + FOLLOWER_EDGE
    sink_y = vss_y + SINK_EDGE
    well_top = snap(follower_y + follower[1][3] + inset)
    pocket_low = vss_y - POCKET_BELOW
    pocket_high = row_y + max(w for w, _ in PAIR_UNITS.values()) + POCKET_ABOVE
    arm_bottom = pocket_low - inset
    well_edge = NWELL_ENCLOSURE / 1000
    po_y = snap(arm_bottom - DNWELL_CLEARANCE - well_edge - 0.485 - PO_W)

    # x plan, with VDDA rising from the PO leg just left of the arm
    well_x0 = snap(RISER_SPACE + PAD + outside + 0.3)
    vdda_riser = well_x0 - outside - RISER_SPACE
    left_half = THRESHOLD_ROW[:THRESHOLD_ROW.index("TRIM")]
    right_half = THRESHOLD_ROW[THRESHOLD_ROW.index("TRIM") + 1:]
    pockets = []
    x = well_x0 + inset
    for span in [2 * SOURCE_LENGTH / 1000 + MFK_L] + [2 * SOURCE_LENGTH / 1000 + PAIR_UNITS[kind][1]
                                                      for kind in left_half]:
        width = span + 2 * POCKET_MARGIN
        pockets.append((snap(x), pocket_low, snap(x + width), pocket_high))
        x += width + POCKET_STRIP
    middle = snap(x - min(follower[2][0], sink[2][0]))
    bank_pockets = []
    for (left, low, right, high), base, sign in ((follower[1], follower_y, 1), (sink[1], sink_y, -1)):
        low, high = sorted((snap(base + sign * low), snap(base + sign * high)))
        bank_pockets.append((snap(middle + left), low, snap(middle + right), high))
    x = middle + max(follower[2][1], sink[2][1]) + POCKET_STRIP
    for kind in right_half:
        width = 2 * SOURCE_LENGTH / 1000 + PAIR_UNITS[kind][1] + 2 * POCKET_MARGIN
        pockets.append((snap(x), pocket_low, snap(x + width), pocket_high))
        x += width + POCKET_STRIP
    well_x1 = snap(pockets[-1][2] + inset)

    # PO leg left of the n-well strip after the first dummy, where VG rises to the channel
    # VG then stays clear of the PO leg's n-well and VDDA columns.
    vg_riser = snap((pockets[1][2] + pockets[2][0]) / 2)
    po_units = [("dummy", PO_L)] + [("po", PO_L)] * PO_UNITS + [("dummy", PO_L)]
    po_units += [("poc", POC_L)] * POC_FINGERS
    po_width = sum(unit_pitch(length) for _, length in po_units) - GAP
    po_x = snap(vg_riser - RISER_SPACE - po_width)
    po_end = po_x + po_width
    assert po_x - 0.3 - well_edge > vdda_riser + PAD
    assert po_end + well_edge + DNWELL_CLEARANCE <= min(pocket[0] for pocket in bank_pockets) - inset

    # banks into the cell, the sink bank mirrored below the channel
    cell.insert(db.CellInstArray(follower[0].cell_index(), db.Trans(nm(middle), nm(follower_y))))
    cell.insert(db.CellInstArray(sink[0].cell_index(), db.Trans(db.Trans.M0, nm(middle), nm(sink_y))))
    cell.flatten(True)

    # deep n-well on VREF, its ring tapped down both sides
    # Every pocket couples to the deep n-well through its junction, so the n-well
    # goes to VREF and never to VDDA, to keep the supply off VREF.
    # The deep n-well is as tall as the banks only where they are, since its
    # junction to the substrate loads VREF with 0.12 fF/um2.
    column = (min(pocket[0] for pocket in bank_pockets) - inset, 0,
              max(pocket[2] for pocket in bank_pockets) + inset, well_top)
    arm = (well_x0, pocket_low - inset, well_x1, pocket_high + inset)
    rings = threshold_well(cell, column, arm, pockets + bank_pockets)
    vref_x = [column_via(cell, rail, vref_y) for rail in rings]
    vg_x, nf_x, vss_x = [], [], []
    for xs, y, kinds in ((vref_x, vref_y, ["vref"]), (vg_x, vg_y, ["vg"]), (nf_x, nf_y, ["far"]),
                         (vss_x, vss_y, ["body"])):
        land(cell, [middle + x for bank in (follower, sink) for kind in kinds for x in bank[3][kind]],
             y, xs)

    # pocket taps
    taps = [tap_strip(cell, left + 0.2, right - 0.2, vss_y, "p") for left, _, right, _ in pockets]

    # MFK in the first pocket, on VSS
    # Its drain junction sits at VDDA, so on a VREF pocket it coupled every supply edge into VREF.
    cascode = mos(cell, pockets[0][0] + POCKET_MARGIN, row_y, MFK_W, MFK_L, MFK_FLAVOUR)
    vss_x.append(centre_x(taps[0]))
    via(cell, vss_x[-1], vss_y)
    nf_x.append(column_via(cell, cascode["s"], nf_y))
    vdda_x = [column_via(cell, cascode["d"], vdda_y)]

    # threshold row, gate contacts down in the channel
    flavours = iter(MF_FLAVOURS)
    for kind, pocket in zip(left_half + right_half, pockets[1:]):
        w, l = PAIR_UNITS[kind]
        x = pocket[0] + POCKET_MARGIN
        on_vref = kind in VREF_POCKETS
        if kind == "D":
            unit = dummy(cell, x, row_y + w, w, l, "nfet_lvt", vss_y, flip=True)
        else:
            flavour = next(flavours) if kind == "MF" else "nfet"
            unit = mos(cell, x, row_y + w, w, l, flavour, flip=True, gate="stub")
            reach(cell, unit["s"], vss_y)
            vg_x.append(centre_x(unit["g"]))
            via(cell, vg_x[-1], vg_y)
        if on_vref:
            vref_x.append(column_via(cell, unit["s"], vref_y))
        else:
            vss_x.append(centre_x(unit["s"]))
            via(cell, vss_x[-1], vss_y)
        if kind == "MD":
            gate, drain = unit["g"], unit["d"]
            reach(cell, drain, centre_y(gate))
            strap(cell, "met1", gate[0], gate[1], drain[2], gate[3])
        elif kind == "MS":
            vref_x.append(column_via(cell, unit["d"], vref_y))
        elif kind == "MF":
            nf_x.append(column_via(cell, unit["d"], nf_y))

    # clamps under the right arm, each pair in series from its net to VSS
    # Their tap hangs from the last VSS pocket's tap, and VREF and VG rise just right of the arm.
    drop = centre_x(taps[max(index for index, kind in enumerate(["MFK"] + left_half + right_half)
                             if kind in ("MD", "MS"))])
    clamp_x = snap(drop + 1.0)
    clamp_end = clamp_x + len(OUTPUT_CLAMPS) * unit_pitch(CLAMP_UNIT[1]) - GAP
    assert clamp_end < well_x1
    clamp_y = snap(arm_bottom - outside - CLAMP_DROP)
    clamp_tap_y = snap(clamp_y - CLAMP_TAP_DROP)
    tap_strip(cell, drop - 0.3, clamp_end, clamp_tap_y, "p")
    riser(cell, "met1", drop, clamp_tap_y, vss_y)
    clamp = {}
    for index, name in enumerate(OUTPUT_CLAMPS):
        clamp[name] = mos(cell, clamp_x + index * unit_pitch(CLAMP_UNIT[1]), clamp_y, *CLAMP_UNIT)
    for pair in ("KH", "KR", "KG"):
        low, high = clamp[pair + "2"], clamp[pair + "1"]
        reach(cell, low["s"], clamp_tap_y)
        strap(cell, "met1", low["d"][0], low["d"][1], high["s"][2], low["d"][3])
    hold_bar = bar(cell, clamp["KH2"], clamp["KH1"])
    sleep_bar = bar(cell, clamp["KR2"], clamp["KG1"])
    vref_x.append(well_x1 + outside + RISER_SPACE)
    drain_y = clamp_y + CLAMP_UNIT[0] / 2
    track(cell, [column_via(cell, clamp[name]["d"], drain_y) for name in ("KH1", "KR1")] + [vref_x[-1]],
          drain_y)
    climb(cell, vref_x[-1], drain_y, vref_y)
    vg_x.append(well_x1 + outside + 2 * RISER_SPACE)
    drop_y = clamp_y - CLAMP_VG_DROP
    track(cell, [column_via(cell, clamp["KG1"]["d"], drop_y), vg_x[-1]], drop_y)
    climb(cell, vg_x[-1], drop_y, vg_y)

    # PO mirror leg and its cascode, in the corner under the left arm
    # The strip starts 0.3 before the first dummy, so that its met1 reaches the dummy's source column.
    po_start = po_x - 0.3
    po_rail = tap_strip(cell, po_start, po_end, po_y - PO_TAP_DROP, "n")
    po, poc, po_dummies = [], [], []
    x = po_x
    for kind, length in po_units:
        if kind == "dummy":
            po_dummies.append(dummy(cell, x, po_y, PO_W, length, "pfet", centre_y(po_rail)))
        elif kind == "po":
            po.append(mos(cell, x, po_y, PO_W, length, "pfet"))
            reach(cell, po[-1]["s"], centre_y(po_rail))
        else:
            poc.append(mos(cell, x, po_y, POC_W, length, "pfet"))
        x += unit_pitch(length)
    strap(cell, "nwell", po_start - well_edge, po_rail[1] - 0.26, po_end + well_edge,
          po_y + PO_W + 0.485 + well_edge)
    np_bar = bar(cell, po[0], po[-1])
    vpc_bar = bar(cell, poc[0], poc[-1])
    npo_y = po_y + PO_NPO
    npo_x = [column_via(cell, box, npo_y) for box in [unit["d"] for unit in po] + [unit["s"] for unit in poc]]

    # VG and VDDA up to the channel
    jog_y = po_y + PO_VG
    track(cell, [column_via(cell, unit["d"], jog_y) for unit in poc] + [vg_riser], jog_y)
    climb(cell, vg_riser, jog_y, vg_y)
    vg_x.append(vg_riser)
    strap(cell, "met1", vdda_riser - STRIP / 2, po_rail[1], po_rail[0], po_rail[3])
    riser(cell, "met1", vdda_riser, centre_y(po_rail), vdda_y)
    via(cell, vdda_riser, vdda_y)
    vdda_x.append(vdda_riser)

    # substrate tap under the arm, tied down from MFK's pocket tap
    substrate_y = arm_bottom - outside - SUBSTRATE_TAP_DROP
    substrate = tap_strip(cell, pockets[0][0], pockets[1][2] - RISER_SPACE, substrate_y, "p")
    riser(cell, "met1", centre_x(taps[0]), substrate_y, vss_y)

    # channel tracks
    vss = track(cell, vss_x, vss_y)
    vref = track(cell, vref_x, vref_y)
    nf = track(cell, nf_x, nf_y)
    vg = track(cell, vg_x, vg_y)
    track(cell, vdda_x, vdda_y)
    npo = track(cell, npo_x, npo_y)

    # VREF decoupling over the banks and the row
    decoupling(cell, middle, well_top / 2, vss, vref)

    # ports and probed nets
    label(cell, "met1", po_rail[0] + 0.3, centre_y(po_rail), "VDDA")
    label(cell, "met1", centre_x(substrate), substrate_y, "VSS")
    label(cell, "met1", *centre(sleep_bar), "SLEEP")
    label(cell, "met1", *centre(hold_bar), "VREF_HOLD")
    label(cell, "met1", *centre(np_bar), "NP")
    label(cell, "met1", *centre(vpc_bar), "VPC")
    label(cell, "met1", cascode["g"][0] + 0.1, centre_y(cascode["g"]), "NB")
    label(cell, "met2", vref[0] + 0.2, vref_y, "VREF")
    label(cell, "met2", npo[0] + 0.2, npo_y, "NPO")
    label(cell, "met2", vg[0] + 0.2, vg_y, "VG")
    label(cell, "met2", nf[0] + 0.2, nf_y, "NF")
    return layout


BLOCKS = {"ref_current": ref_current, "ref_output": ref_output}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name in sys.argv[2:] or BLOCKS:
        write(BLOCKS[name](), folder)

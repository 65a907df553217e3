"""Layout of the hopnap core blocks, ref_current and ref_output, on SKY130.

Every MOS unit is one finger drawn from the kit's layers, with its gate contact
above the diffusion and met1 columns on source and drain. Units are placed in
rows and tied with straight li1, met1 and met2 straps. Each block is a flat
cell of its own, written to build/gds/CELL.gds.
"""

import os
import sys

import klayout.db as db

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
# D is an end dummy. TF and TS are four slots kept for the trim cells, two beside
# MF on VREF and two beside MS on VSS, and hold dummies until then. The pockets
# of D, MF and TF are on VREF, the others on VSS.
THRESHOLD_ROW = ["D", "MF", "MD", "MS", "MF", "TF", "TS", "TS", "TF", "MF", "MS", "MD", "MF", "D"]
VREF_POCKETS = {"D", "MF", "TF"}
MF_UNITS = THRESHOLD_ROW.count("MF")
PO_UNITS = 2
POC_FINGERS = 1
OUTPUT_CLAMPS = ["KH2", "KH1", "KR2", "KR1", "KG2", "KG1"]

# MF and MFK flavours
MF_FLAVOURS = ["nfet_lvt"] * MF_UNITS
MFK_FLAVOUR = "nfet_lvt"

# ref_output unit sizes, in um
PAIR_W, PAIR_L = 1.4, 10
MFK_W, MFK_L = 4, 1
PO_W, PO_L = 10, 1
POC_W, POC_L = 10 / POC_FINGERS, 0.25

# layers (GDS number, datatype)
LAYERS = {
    "dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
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

# ref_output heights above the deep n-well bottom, in um
WELL_TAP_Y = DNWELL_INSIDE / 1000 + 0.6
ROW_Y = WELL_TAP_Y + 0.7
VREF_Y = ROW_Y + 0.35
NF_Y = ROW_Y + 1.05
GATE_Y = ROW_Y + PAIR_W + 0.32
VDDA_Y = ROW_Y + 3.3
NPO_Y = 7.0
WELL_TOP = ROW_Y + MFK_W + 0.9 + DNWELL_INSIDE / 1000
PO_Y = 0.9

# ref_output spacings, in um
GAP = UNIT_GAP / 1000
POCKET_MARGIN = 0.5
POCKET_STRIP = 0.9
DNWELL_CLEARANCE = 4.6
RING_CLEARANCE = 1.0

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

def mos(cell, x, y, w, l, flavour="nfet", flip=False):
    """One finger at (x, y): diffusion lower left corner, width w up, length l right.

    Source on the left, drain on the right, gate contact above the diffusion
    (below it when flip). Returns the met1 boxes of g, s and d, in um.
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
    mcons = contact_column(drawn["mcon"], contact_bottom, gate_li.left, gate_li.right,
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
    left, right, middle = nm(x0), nm(x1), nm(y)
    tap = db.Box(left, middle - TAP_HEIGHT // 2, right, middle + TAP_HEIGHT // 2)
    rect(cell, "tap", tap)
    rect(cell, "psdm" if kind == "p" else "nsdm", tap.enlarged(IMPLANT_ENCLOSURE, IMPLANT_ENCLOSURE))
    if kind == "n":
        margin = max(NWELL_ENCLOSURE, (NWELL_WIDTH - TAP_HEIGHT + 1) // 2)
        rect(cell, "nwell", tap.enlarged(NWELL_ENCLOSURE, margin + margin % GRID))

    cut_bottom = middle - CUT // 2
    shapes = []
    licons = contact_column(shapes, cut_bottom, left + TAP_END, right - TAP_END, LICON_SPACE,
                            vertical=False)
    for box in shapes:
        rect(cell, "licon", box)
    li = rect(cell, "li1", licons.enlarged(CUT_ENCLOSURE, 0))
    shapes = []
    mcons = contact_column(shapes, cut_bottom, li.left, li.right, MCON_SPACE, vertical=False)
    for box in shapes:
        rect(cell, "mcon", box)
    return um(rect(cell, "met1", mcons.enlarged(60, 60)))


# deep n-well row

def threshold_well(cell, x0, y0, x1, y1, pockets):
    """Deep n-well from (x0, y0) to (x1, y1), all n-well but for p-well pockets.

    pockets are (left, right) pairs in um, inside the ring, each as tall as the ring's
    hole. Returns the pocket boxes and the met1 rails of the n-tap strips, in um.
    """
    deep = db.Box(nm(x0), nm(y0), nm(x1), nm(y1))
    rect(cell, "dnwell", deep)
    outer = deep.enlarged(DNWELL_OUTSIDE, DNWELL_OUTSIDE)
    inner = deep.enlarged(-DNWELL_INSIDE, -DNWELL_INSIDE)
    assert nm(pockets[0][0]) >= inner.left and nm(pockets[-1][1]) <= inner.right

    # ring bands, then the strips between pockets
    rect(cell, "nwell", db.Box(outer.left, inner.top, outer.right, outer.top))
    rect(cell, "nwell", db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
    lefts = [outer.left] + [nm(right) for _, right in pockets]
    rights = [nm(left) for left, _ in pockets] + [outer.right]
    for left, right in zip(lefts, rights):
        rect(cell, "nwell", db.Box(left, outer.bottom, right, outer.top))

    offset = (DNWELL_INSIDE - DNWELL_OUTSIDE) / 2000
    rails = [tap_strip(cell, x0, x1, y1 - offset, "n"),
             tap_strip(cell, x0, x1, y0 + offset, "n")]
    holes = [(left, inner.bottom / 1000, right, inner.top / 1000) for left, right in pockets]
    return holes, rails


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


def ref_output():
    layout = new_layout("ref_output")
    cell = layout.top_cell()
    inset = DNWELL_INSIDE / 1000
    outside = DNWELL_OUTSIDE / 1000
    pair_span = 2 * SOURCE_LENGTH / 1000 + PAIR_L
    cascode_span = 2 * SOURCE_LENGTH / 1000 + MFK_L

    # x plan
    po_x = 0.8
    po_units = [("dummy", PO_L)] + [("po", PO_L)] * PO_UNITS + [("dummy", PO_L)]
    po_units += [("poc", POC_L)] * POC_FINGERS
    po_end = po_x + sum(unit_pitch(length) for _, length in po_units) - GAP
    well_x0 = snap(po_end + NWELL_ENCLOSURE / 1000 + DNWELL_CLEARANCE)
    pockets = []
    x = well_x0 + inset
    for span in [cascode_span] + [pair_span] * len(THRESHOLD_ROW):
        width = span + 2 * POCKET_MARGIN
        pockets.append((snap(x), snap(x + width)))
        x += width + POCKET_STRIP
    well_x1 = snap(pockets[-1][1] + inset)
    clamp_x = snap(well_x1 + outside + RING_CLEARANCE)
    clamp_end = clamp_x + len(OUTPUT_CLAMPS) * unit_pitch(CLAMP_UNIT[1]) - GAP

    # deep n-well on VREF, ring rails tied down both sides
    # Every pocket couples to the deep n-well through its junction, so the n-well
    # goes to VREF and never to VDDA, to keep the supply off VREF.
    pockets, rings = threshold_well(cell, well_x0, 0, well_x1, WELL_TOP, pockets)
    risers = [strap(cell, "met1", x, rings[1][1], x + 0.3, rings[0][3])
              for x in (well_x0 + 0.15, well_x1 - 0.45)]
    vref_x = [centre_x(box) for box in risers]
    for x in vref_x:
        via(cell, x, VREF_Y)

    # pocket taps
    taps = [tap_strip(cell, left + 0.2, right - 0.2, WELL_TAP_Y, "p") for left, _, right, _ in pockets]
    vss_x = []

    # MFK in the first pocket, on VSS
    # Its drain junction sits at VDDA, so on a VREF pocket it coupled every supply edge into VREF.
    cascode = mos(cell, pockets[0][0] + POCKET_MARGIN, ROW_Y, MFK_W, MFK_L, MFK_FLAVOUR)
    vss_x.append(centre_x(taps[0]))
    via(cell, vss_x[-1], WELL_TAP_Y)
    nf_x = [column_via(cell, cascode["s"], NF_Y)]
    vdda_x = [column_via(cell, cascode["d"], VDDA_Y)]

    # threshold row
    vg_x = []
    flavours = iter(MF_FLAVOURS)
    for kind, pocket in zip(THRESHOLD_ROW, pockets[1:]):
        x = pocket[0] + POCKET_MARGIN
        on_vref = kind in VREF_POCKETS
        if kind not in ("MF", "MD", "MS"):
            unit = dummy(cell, x, ROW_Y, PAIR_W, PAIR_L, "nfet_lvt" if on_vref else "nfet", WELL_TAP_Y)
        else:
            flavour = next(flavours) if kind == "MF" else "nfet"
            unit = mos(cell, x, ROW_Y, PAIR_W, PAIR_L, flavour)
            reach(cell, unit["s"], WELL_TAP_Y)
            vg_x.append(centre_x(unit["g"]))
            via(cell, vg_x[-1], GATE_Y)
        if on_vref:
            vref_x.append(column_via(cell, unit["s"], VREF_Y))
        else:
            vss_x.append(centre_x(unit["s"]))
            via(cell, vss_x[-1], WELL_TAP_Y)
        if kind == "MD":
            gate, drain = unit["g"], unit["d"]
            strap(cell, "met1", drain[0], drain[1], drain[2], gate[3])
            strap(cell, "met1", gate[0], gate[1], drain[2], gate[3])
        elif kind == "MS":
            vref_x.append(column_via(cell, unit["d"], VREF_Y))
        elif kind == "MF":
            nf_x.append(column_via(cell, unit["d"], NF_Y))

    # clamps, each pair in series from its net to VSS
    # The row sits so that the VREF track crosses the middle of the clamps' drains.
    clamp_y = VREF_Y - CLAMP_UNIT[0] / 2
    tap_strip(cell, clamp_x - 0.3, clamp_end, WELL_TAP_Y, "p")
    clamp = {}
    for index, name in enumerate(OUTPUT_CLAMPS):
        clamp[name] = mos(cell, clamp_x + index * unit_pitch(CLAMP_UNIT[1]), clamp_y, *CLAMP_UNIT)
    for pair in ("KH", "KR", "KG"):
        low, high = clamp[pair + "2"], clamp[pair + "1"]
        reach(cell, low["s"], WELL_TAP_Y)
        strap(cell, "met1", low["d"][0], low["d"][1], high["s"][2], low["d"][3])
    hold_bar = bar(cell, clamp["KH2"], clamp["KH1"])
    sleep_bar = bar(cell, clamp["KR2"], clamp["KG1"])
    for name in ("KH1", "KR1"):
        vref_x.append(column_via(cell, clamp[name]["d"], VREF_Y))
    vg_x.append(column_via(cell, clamp["KG1"]["d"], GATE_Y))
    vss_x.append(centre_x(clamp["KH2"]["s"]))
    via(cell, vss_x[-1], WELL_TAP_Y)

    # PO mirror leg and its cascode
    # The strip starts 0.3 before the first dummy, so that its met1 reaches the dummy's source column.
    po_start = po_x - 0.3
    po_rail = tap_strip(cell, po_start, po_end, centre_y(rings[1]), "n")
    po, poc, po_dummies = [], [], []
    x = po_x
    for kind, length in po_units:
        if kind == "dummy":
            po_dummies.append(dummy(cell, x, PO_Y, PO_W, length, "pfet", centre_y(po_rail)))
        elif kind == "po":
            po.append(mos(cell, x, PO_Y, PO_W, length, "pfet"))
            reach(cell, po[-1]["s"], centre_y(po_rail))
        else:
            poc.append(mos(cell, x, PO_Y, POC_W, length, "pfet"))
        x += unit_pitch(length)
    well_edge = NWELL_ENCLOSURE / 1000
    strap(cell, "nwell", po_start - well_edge, po_rail[1] - 0.26, po_end + well_edge,
          PO_Y + PO_W + 0.485 + well_edge)
    np_bar = bar(cell, po[0], po[-1])
    vpc_bar = bar(cell, poc[0], poc[-1])
    npo_x = [column_via(cell, box, NPO_Y) for box in [unit["d"] for unit in po] + [unit["s"] for unit in poc]]
    vg_x += [column_via(cell, unit["d"], GATE_Y) for unit in poc]
    vdda_x.append(column_via(cell, po_dummies[-1]["s"], VDDA_Y))

    # substrate tap between the PO n-well and the ring
    gap_rail = tap_strip(cell, po_end + well_edge + 0.5, well_x0 - outside - 0.5, WELL_TAP_Y, "p")
    vss_x.append(centre_x(gap_rail))
    via(cell, vss_x[-1], WELL_TAP_Y)

    # tracks
    track(cell, vss_x, WELL_TAP_Y)
    vref = track(cell, vref_x, VREF_Y)
    nf = track(cell, nf_x, NF_Y)
    vg = track(cell, vg_x, GATE_Y)
    track(cell, vdda_x, VDDA_Y)
    npo = track(cell, npo_x, NPO_Y)

    # ports and probed nets
    label(cell, "met1", po_rail[0] + 0.3, centre_y(po_rail), "VDDA")
    label(cell, "met1", centre_x(gap_rail), WELL_TAP_Y, "VSS")
    label(cell, "met1", *centre(sleep_bar), "SLEEP")
    label(cell, "met1", *centre(hold_bar), "VREF_HOLD")
    label(cell, "met1", *centre(np_bar), "NP")
    label(cell, "met1", *centre(vpc_bar), "VPC")
    label(cell, "met1", cascode["g"][0] + 0.1, centre_y(cascode["g"]), "NB")
    label(cell, "met2", vref[0] + 0.2, VREF_Y, "VREF")
    label(cell, "met2", npo[0] + 0.2, NPO_Y, "NPO")
    label(cell, "met2", vg[0] + 0.2, GATE_Y, "VG")
    label(cell, "met2", nf[0] + 0.2, NF_Y, "NF")
    return layout


BLOCKS = {"ref_current": ref_current, "ref_output": ref_output}

if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    for name in sys.argv[2:] or BLOCKS:
        write(BLOCKS[name](), folder)

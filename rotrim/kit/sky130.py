import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_pin": (68, 16),
    "met1_label": (68, 5),
    "via1": (68, 44),
    "met2": (69, 20),
    "met2_pin": (69, 16),
    "met2_label": (69, 5),
    "via2": (69, 44),
    "met3": (70, 20),
}

# RULES
# Lengths in nm on the 5 nm grid.
CONTACT = 170                 # licon and mcon
CONTACT_SPACE = 170           # licon.2
MCON_SPACE = 190              # ct.2
VIA1 = 150
VIA1_ENCLOSURE = 55           # via.4a, m2.4
VIA1_END_ENCLOSURE = 85       # via.5a, m2.5
VIA2 = 200
VIA2_ENCLOSURE = 40
VIA2_END_ENCLOSURE = 85
MET3_VIA2_ENCLOSURE = 65
DIFF_CONTACT_ENCLOSURE = 60   # licon.5c
TAP_CONTACT_ENCLOSURE = 120   # licon.7
POLY_CONTACT_ENCLOSURE = 50   # licon.8
POLY_CONTACT_END_ENCLOSURE = 80  # licon.8a
LI_END_ENCLOSURE = 90         # li.5, kept above 80 so a single-contact pad meets li.6
POLY_ENDCAP = 130             # poly.8
NPC_ENCLOSURE = 100           # licon.15
IMPLANT_ENCLOSURE = 125       # nsd.5a, psd.5a
NWELL_ENCLOSURE = 180         # diff/tap.8, diff/tap.10
DIFF_SPACE = 270              # diff/tap.3
MET1_LINE = 2 * VIA1_ENCLOSURE + VIA1
COLUMN_PITCH = 400            # contact column to gate column, so met1 lines keep 140
GATE_CONTACT_GAP = 300        # diffusion to gate licon, above licon.9 and licon.14
TAP_HEIGHT = 300
TAP_GAP = 270                 # device diffusion to tap strip


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(left, bottom, right, top))


def square(cell, name, x, y, size):
    half = size // 2
    box(cell, name, x - half, y - half, x + half, y + half)


def snap(value):
    return int(round(value / 5.0)) * 5


def contact_centres(start, stop, size, space):
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = snap(start + (stop - start - span) / 2) + size // 2
    return [first + i * (size + space) for i in range(count)]


# VIAS
def mcon(cell, x, y):
    square(cell, "mcon", x, y, CONTACT)


def via1(cell, x, y):
    square(cell, "via1", x, y, VIA1)


def via2(cell, x, y):
    square(cell, "via2", x, y, VIA2)
    half = VIA2 // 2
    box(cell, "met2", x - half - VIA2_END_ENCLOSURE, y - half - VIA2_ENCLOSURE,
        x + half + VIA2_END_ENCLOSURE, y + half + VIA2_ENCLOSURE)
    box(cell, "met3", x - half - MET3_VIA2_ENCLOSURE, y - half - MET3_VIA2_ENCLOSURE,
        x + half + MET3_VIA2_ENCLOSURE, y + half + MET3_VIA2_ENCLOSURE)


# PINS
def pin(cell, metal, name, left, bottom, right, top):
    box(cell, metal + "_pin", left, bottom, right, top)
    label = db.Text(name, db.Trans((left + right) // 2, (bottom + top) // 2))
    cell.shapes(layer(cell.layout(), metal + "_label")).insert(label)


# TRANSISTOR
class Mos:
    """A drawn transistor: its cell and, in cell coordinates, the met1 lines of each terminal."""

    def __init__(self, cell, columns, gate, width, top):
        self.cell = cell
        self.columns = columns  # x of each source/drain line, source first
        self.gate = gate        # x of the gate line
        self.width = width
        self.top = top          # top of the gate pad


def mos(layout, kind, width, length, fingers=1):
    """Fingers of `width` nm each along x, gates up from the diffusion, source in column 0."""
    name = f"{kind}fet_w{width}_l{length}_f{fingers}"
    existing = layout.cell(name)
    cell = existing or layout.create_cell(name)
    edge = CONTACT // 2 + DIFF_CONTACT_ENCLOSURE
    columns = [edge + 2 * COLUMN_PITCH * i for i in range(fingers + 1)]
    gates = [column + COLUMN_PITCH for column in columns[:-1]]
    right = columns[-1] + edge
    gate_licon = width + GATE_CONTACT_GAP
    pad_bottom = gate_licon - POLY_CONTACT_END_ENCLOSURE
    pad_top = gate_licon + CONTACT + POLY_CONTACT_END_ENCLOSURE
    li_pad_bottom = gate_licon - LI_END_ENCLOSURE
    li_pad_top = gate_licon + CONTACT + LI_END_ENCLOSURE
    device = Mos(cell, columns, gates[0], width, li_pad_top)
    if existing:
        return device

    # DIFFUSION AND CONTACTS
    box(cell, "diff", 0, 0, right, width)
    licons = contact_centres(DIFF_CONTACT_ENCLOSURE, width - DIFF_CONTACT_ENCLOSURE,
                             CONTACT, CONTACT_SPACE)
    mcons = contact_centres(licons[0] - CONTACT // 2, licons[-1] + CONTACT // 2,
                            CONTACT, MCON_SPACE)
    li_bottom = licons[0] - CONTACT // 2 - LI_END_ENCLOSURE
    li_top = licons[-1] + CONTACT // 2 + LI_END_ENCLOSURE
    for column in columns:
        for y in licons:
            square(cell, "licon", column, y, CONTACT)
        for y in mcons:
            mcon(cell, column, y)
        box(cell, "li1", column - CONTACT // 2, li_bottom, column + CONTACT // 2, li_top)
        box(cell, "met1", column - MET1_LINE // 2, li_bottom, column + MET1_LINE // 2, li_top)

    # GATES
    half = length // 2
    for gate in gates:
        box(cell, "poly", gate - half, -POLY_ENDCAP, gate + half, pad_bottom + 150)
    if fingers > 1:
        box(cell, "poly", gates[0] - half, pad_bottom, gates[-1] + half, pad_bottom + 150)
    pad_half = max(CONTACT // 2 + POLY_CONTACT_ENCLOSURE, half)
    gate = gates[0]
    box(cell, "poly", gate - pad_half, pad_bottom, gate + pad_half, pad_top)
    square(cell, "licon", gate, gate_licon + CONTACT // 2, CONTACT)
    mcon(cell, gate, gate_licon + CONTACT // 2)
    npc_half = CONTACT // 2 + NPC_ENCLOSURE
    box(cell, "npc", gate - npc_half, gate_licon - NPC_ENCLOSURE,
        gate + npc_half, gate_licon + CONTACT + NPC_ENCLOSURE)
    box(cell, "li1", gate - CONTACT // 2, li_pad_bottom, gate + CONTACT // 2, li_pad_top)
    box(cell, "met1", gate - MET1_LINE // 2, gate_licon - 60,
        gate + MET1_LINE // 2, li_pad_top)
    return device


# TAPS
def tap_strip(cell, left, right, bottom):
    """Tap diffusion with licon, li1 and mcon under a met1 rail; returns the rail box."""
    top = bottom + TAP_HEIGHT
    box(cell, "tap", left, bottom, right, top)
    y = bottom + TAP_HEIGHT // 2
    start = left + TAP_CONTACT_ENCLOSURE
    stop = right - TAP_CONTACT_ENCLOSURE
    for x in contact_centres(start, stop, CONTACT, CONTACT_SPACE):
        square(cell, "licon", x, y, CONTACT)
    for x in contact_centres(start, stop, CONTACT, MCON_SPACE):
        mcon(cell, x, y)
    box(cell, "li1", start - LI_END_ENCLOSURE, y - 100, stop + LI_END_ENCLOSURE, y + 100)
    rail = db.Box(left, bottom - 80, right, top + 50)
    cell.shapes(layer(cell.layout(), "met1")).insert(rail)
    return rail

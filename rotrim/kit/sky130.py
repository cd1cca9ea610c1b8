import klayout.db as db

DBU = 0.001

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
    "met3_pin": (70, 16),
    "met3_label": (70, 5),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_pin": (71, 16),
    "met4_label": (71, 5),
    "capm": (89, 44),
    "lvtn": (125, 44),
}

# RULES
# Lengths in nm on the 5 nm grid.
CONTACT = 170                 # licon and mcon
CONTACT_SPACE = 170           # licon.2
MCON_SPACE = 190              # ct.2
VIA1 = 150
VIA1_ENCLOSURE = 55           # via.4a, m2.4
VIA1_END_ENCLOSURE = 85       # via.5a, m2.5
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
COLUMN_PITCH = 400            # contact column to gate column
GATE_CONTACT_SPACE = 55       # licon.11, diffusion contact to gate
GATE_CONTACT_GAP = 300        # diffusion to gate licon, above licon.9 and licon.14
TAP_HEIGHT = 300
TAP_GAP = 270                 # device diffusion to tap strip
VIA2 = 200
VIA2_ENCLOSURE = 40           # via2.4, m2 across a track
VIA2_END_ENCLOSURE = 85       # via2.5, m2 along a track
VIA2_TOP_ENCLOSURE = 65       # m3.4
MET3_SPACE = 300              # m3.2
TRACK_WIDTH = 2 * VIA2_ENCLOSURE + VIA2  # a via2 may land anywhere on a track
TRACK_PITCH = 420             # met2 keeps 140
MET1_SPACE = 140              # m1.2
MET2_SPACE = 140              # m2.2
MIN_TRACK = 1000
STUB_END = VIA1 // 2 + VIA1_END_ENCLOSURE
LINE_WIDTH = CONTACT          # li1 lines from the devices to the tracks
LINE_SPACE = 170              # li.3
LINE_END = CONTACT // 2       # ct.4, li1 covers the mcon
PAD_HALF = VIA1 // 2 + VIA1_END_ENCLOSURE
RAIL_WIDTH = 480
LVTN_ENCLOSURE = 180          # lvtn.4b
LVTN_SPACE = 380              # lvtn.2
TAP_SPACE = 500               # between two tap strips in one n-well
RAIL_REACH = 1200             # a rail's via stack beyond the row's end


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


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


# VIAS AND WIRES
def mcon(cell, x, y):
    square(cell, "mcon", x, y, CONTACT)


def via1(cell, x, y):
    square(cell, "via1", x, y, VIA1)


def stub(cell, x, start, stop):
    """An li1 line at x from start to stop (either order)."""
    low, high = sorted((start, stop))
    box(cell, "li1", x - LINE_WIDTH // 2, low, x + LINE_WIDTH // 2, high)


def track_via2(cell, x, y):
    """From a met2 track up to met3: via2 and a met3 pad; returns the pad's half width."""
    square(cell, "via2", x, y, VIA2)
    box(cell, "met2", x - VIA2 // 2 - VIA2_END_ENCLOSURE, y - TRACK_WIDTH // 2,
        x + VIA2 // 2 + VIA2_END_ENCLOSURE, y + TRACK_WIDTH // 2)
    half = VIA2 // 2 + VIA2_TOP_ENCLOSURE
    box(cell, "met3", x - half, y - half, x + half, y + half)
    return half


def rail_stack(cell, x, y):
    """From a met1 rail up to met3: via1, a met2 pad, via2; returns the met3 pad's half width."""
    via1(cell, x, y)
    half = VIA2 // 2 + VIA2_END_ENCLOSURE
    box(cell, "met1", x - half, y - half, x + half, y + half)
    box(cell, "met2", x - half, y - half, x + half, y + half)
    return track_via2(cell, x, y)


def landing(cell, x, y):
    """From an li1 line up to a met2 track: mcon, a met1 pad and via1."""
    mcon(cell, x, y)
    box(cell, "met1", x - MET1_LINE // 2, y - PAD_HALF, x + MET1_LINE // 2, y + PAD_HALF)
    via1(cell, x, y)


# PINS
def pin(cell, metal, name, left, bottom, right, top):
    box(cell, metal + "_pin", left, bottom, right, top)
    label = db.Text(name, db.Trans((left + right) // 2, (bottom + top) // 2))
    cell.shapes(layer(cell.layout(), metal + "_label")).insert(label)


# DEVICE STRIP
class Strip:
    """A drawn diffusion strip: its cell and, in cell coordinates, where its li1 lines end.

    Every source or drain column carries li1 from column_bottom to column_top, and every gate
    an li1 pad from its contact up to pad_top, above the diffusion."""

    def __init__(self, cell, width, right, columns, gates, column_bottom, column_top, pad_top):
        self.cell = cell
        self.width = width
        self.right = right
        self.columns = columns  # (net, x) of each column
        self.gates = gates      # (net, x) of each gate that is not tied to a column
        self.column_bottom = column_bottom
        self.column_top = column_top
        self.pad_top = pad_top


def gate_stride(length):
    """Column pitches from a contact column to the gate, for a gate `length` nm long.

    A gate up to 520 nm fits between columns one pitch away from it; a longer one moves its
    columns out by whole pitches, so every line stays on the column grid."""
    needed = length // 2 + CONTACT // 2 + GATE_CONTACT_SPACE
    return -(-needed // COLUMN_PITCH)


def strip(layout, kind, width, length, columns, gates, ties=None):
    """A diffusion of `width` nm with len(gates) gates of `length` nm along x.

    `columns` names the net of each source or drain column, left to right, and `gates` the net
    of each gate. The diffusion sits on y = 0 and every gate has its own contact above it, so
    neighbouring gates may carry different nets (an interdigitated pair). `ties` maps a gate
    index to "left" or "right": that gate is strapped in li1 to the column on that side."""
    assert len(columns) == len(gates) + 1
    ties = ties or {}
    name = f"{kind}fet_w{width}_l{length}_f{len(gates)}"
    if ties:
        name += "_tie" + "".join(f"{index}{side[0]}" for index, side in sorted(ties.items()))
    edge = CONTACT // 2 + DIFF_CONTACT_ENCLOSURE
    stride = gate_stride(length) * COLUMN_PITCH
    xs = [edge + 2 * stride * i for i in range(len(columns))]
    gate_xs = [x + stride for x in xs[:-1]]
    right = xs[-1] + edge
    gate_licon = width + GATE_CONTACT_GAP
    pad_bottom = gate_licon - POLY_CONTACT_END_ENCLOSURE
    pad_top = gate_licon + CONTACT + POLY_CONTACT_END_ENCLOSURE
    li_pad_bottom = gate_licon - LI_END_ENCLOSURE
    li_pad_top = gate_licon + CONTACT + LI_END_ENCLOSURE
    licons = contact_centres(DIFF_CONTACT_ENCLOSURE, width - DIFF_CONTACT_ENCLOSURE, CONTACT, CONTACT_SPACE)
    li_bottom = licons[0] - CONTACT // 2 - LI_END_ENCLOSURE
    li_top = licons[-1] + CONTACT // 2 + LI_END_ENCLOSURE
    for index, side in ties.items():
        neighbour = index if side == "left" else index + 1
        assert gates[index] == columns[neighbour], "a tied gate must share its column's net"
    untied = [(net, x) for index, (net, x) in enumerate(zip(gates, gate_xs)) if index not in ties]
    drawn = Strip(layout.cell(name), width, right, list(zip(columns, xs)), untied,
                  li_bottom, li_top, li_pad_top)
    if drawn.cell is not None:
        return drawn
    cell = drawn.cell = layout.create_cell(name)

    # DIFFUSION AND CONTACTS
    box(cell, "diff", 0, 0, right, width)
    for x in xs:
        for y in licons:
            square(cell, "licon", x, y, CONTACT)
        box(cell, "li1", x - CONTACT // 2, li_bottom, x + CONTACT // 2, li_top)

    # GATES
    half = length // 2
    pad_half = max(CONTACT // 2 + POLY_CONTACT_ENCLOSURE, half)
    npc_half = CONTACT // 2 + NPC_ENCLOSURE
    for x in gate_xs:
        box(cell, "poly", x - half, -POLY_ENDCAP, x + half, pad_bottom)
        box(cell, "poly", x - pad_half, pad_bottom, x + pad_half, pad_top)
        square(cell, "licon", x, gate_licon + CONTACT // 2, CONTACT)
        box(cell, "npc", x - npc_half, gate_licon - NPC_ENCLOSURE, x + npc_half, gate_licon + CONTACT + NPC_ENCLOSURE)
        box(cell, "li1", x - CONTACT // 2, li_pad_bottom, x + CONTACT // 2, li_pad_top)

    # TIES
    # The column's li1 rises to the gate pad and an li1 strap joins them above the diffusion.
    for index, side in ties.items():
        column = xs[index] if side == "left" else xs[index + 1]
        gate = gate_xs[index]
        box(cell, "li1", column - CONTACT // 2, li_top - CONTACT, column + CONTACT // 2, li_pad_top)
        box(cell, "li1", min(column, gate) - CONTACT // 2, li_pad_bottom,
            max(column, gate) + CONTACT // 2, li_pad_top)
    return drawn


# TAPS
def tap_strip(cell, left, right, bottom, kind):
    """Tap diffusion with licon, li1 and mcon under a met1 rail; returns the rail box.

    kind "p" ties the substrate (psdm), "n" an n-well (nsdm); the caller draws the well."""
    top = bottom + TAP_HEIGHT
    box(cell, "tap", left, bottom, right, top)
    y = bottom + TAP_HEIGHT // 2
    start = left + TAP_CONTACT_ENCLOSURE
    stop = right - TAP_CONTACT_ENCLOSURE
    licons = contact_centres(start, stop, CONTACT, CONTACT_SPACE)
    for x in licons:
        square(cell, "licon", x, y, CONTACT)
    for x in contact_centres(licons[0] - CONTACT // 2, licons[-1] + CONTACT // 2, CONTACT, MCON_SPACE):
        mcon(cell, x, y)
    box(cell, "li1", left, y - CONTACT // 2 - 40, right, y + CONTACT // 2 + 40)
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, implant, left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
        right + IMPLANT_ENCLOSURE, top + IMPLANT_ENCLOSURE)
    rail = db.Box(left, y - RAIL_WIDTH // 2, right, y + RAIL_WIDTH // 2)
    cell.shapes(layer(cell.layout(), "met1")).insert(rail)
    return rail

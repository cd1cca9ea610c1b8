import klayout.db as db

from rotrim.kit.sky130 import LAYERS, contact_centres

# RULES
# Lengths in nm. Where the kit's KLayout decks and Magic differ, the larger value is taken.
VIA2 = 200
VIA2_MET2_ENCLOSURE = 85       # via2.4 and via2.5 on every side
VIA2_MET3_ENCLOSURE = 65       # m3.4
VIA3 = 200
VIA3_SPACE = 200               # via3.2
VIA3_MET3_ENCLOSURE = 90       # via3.4 and via3.5 on every side
VIA3_MET4_ENCLOSURE = 65       # m4.3
MIN_AREA_PAD = 490             # m3.6 and m4.4a, 0.24 um2
VIA2_MET2_PAD = VIA2 + 2 * VIA2_MET2_ENCLOSURE
VIA2_MET3_PAD = max(VIA2 + 2 * VIA2_MET3_ENCLOSURE, MIN_AREA_PAD)
VIA3_MET3_PAD = max(VIA3 + 2 * VIA3_MET3_ENCLOSURE, MIN_AREA_PAD)
VIA3_MET4_PAD = max(VIA3 + 2 * VIA3_MET4_ENCLOSURE, MIN_AREA_PAD)

CAPM_MIN = 1000                # capm.1
CAPM_MAX = 40000               # capm.6 as coded in sky130A.lydrc
CAPM_VIA3_ENCLOSURE = 140      # capm.4
CAPM_MET3_ENCLOSURE = 140      # capm.3, the bottom plate
CAPM_MET3_SPACE = 1340         # capm.11 in Magic, capm.2b_a in sky130A_mr.drc
CAPM_SPACE = 1480              # capm.2b, between capacitors on separate bottom plates

# sky130A.lydrc checks its capm rules against met2 and via2 and states 0.5 um for capm.11, so
# met2 and via2 are kept that far from a capm and never under it. Magic alone needs 0.14 um for via2.
CAPM_MET2_SPACE = 500


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def shape(cell, name, area):
    cell.shapes(layer(cell.layout(), name)).insert(area)


def square(cell, name, x, y, size):
    half = size // 2
    shape(cell, name, db.Box(x - half, y - half, x + half, y + half))


def pin(cell, metal, name, area):
    """A pin box with its label at the centre, on met1 to met4."""
    shape(cell, metal + "_pin", area)
    label = db.Text(name, db.Trans(area.center().x, area.center().y))
    cell.shapes(layer(cell.layout(), metal + "_label")).insert(label)


# VIA STACKS
def via2_landing(cell, x, y):
    """met2 pad, via2 and met3 pad centred on (x, y)."""
    square(cell, "met2", x, y, VIA2_MET2_PAD)
    square(cell, "via2", x, y, VIA2)
    square(cell, "met3", x, y, VIA2_MET3_PAD)


def via3_landing(cell, x, y):
    """met3 pad, via3 and met4 pad centred on (x, y)."""
    square(cell, "met3", x, y, VIA3_MET3_PAD)
    square(cell, "via3", x, y, VIA3)
    square(cell, "met4", x, y, VIA3_MET4_PAD)


# CAPACITOR
class Mim:
    """A drawn sky130_fd_pr__cap_mim_m3_1 and, in cell coordinates, its layers' boxes.

    The capm box runs from (0, 0) to (width, length). Met3 that is not joined to the bottom plate
    must stay out of met3_keepout whatever its net, and met2 and via2 out of met2_keepout.
    Note that sky130A.lydrc reports m3.3ab (m4.5ab) where a narrow wire joins a plate, because it
    takes the wire's cut end for a separate shape. The decks that signoff runs do not."""

    def __init__(self, cell, width, length):
        self.cell = cell
        self.width = width
        self.length = length
        self.capm = db.Box(0, 0, width, length)
        self.bottom = self.capm.enlarged(CAPM_MET3_ENCLOSURE, CAPM_MET3_ENCLOSURE)
        self.met3_keepout = self.capm.enlarged(CAPM_MET3_SPACE, CAPM_MET3_SPACE)
        self.met2_keepout = self.capm.enlarged(CAPM_MET2_SPACE, CAPM_MET2_SPACE)
        self.columns = via_centres(width)
        self.rows = via_centres(length)
        half = VIA3 // 2 + VIA3_MET4_ENCLOSURE
        self.top = db.Box(self.columns[0] - half, self.rows[0] - half,
                          self.columns[-1] + half, self.rows[-1] + half)


def to_nm(micrometres):
    value = round(micrometres * 1000)
    if abs(value - micrometres * 1000) > 1e-6 or value % 5:
        raise ValueError(f"{micrometres} um is off the 5 nm grid")
    if not CAPM_MIN <= value <= CAPM_MAX:
        raise ValueError(f"a capm side of {micrometres} um is outside {CAPM_MIN / 1000} to {CAPM_MAX / 1000} um")
    return value


def size_name(nanometres):
    whole, part = divmod(nanometres, 1000)
    return f"{whole}p{f'{part:03d}'.rstrip('0') or '0'}"


def via_centres(side):
    return contact_centres(CAPM_VIA3_ENCLOSURE, side - CAPM_VIA3_ENCLOSURE, VIA3, VIA3_SPACE)


def draw(layout, width_um, length_um):
    """A MiM capacitor whose capm is width_um along x and length_um along y, drawn once per size."""
    width, length = to_nm(width_um), to_nm(length_um)
    name = f"mim_w{size_name(width)}_l{size_name(length)}"
    drawn = Mim(layout.cell(name), width, length)
    if drawn.cell is not None:
        return drawn
    cell = drawn.cell = layout.create_cell(name)

    # PLATES
    shape(cell, "capm", drawn.capm)
    shape(cell, "met3", drawn.bottom)
    shape(cell, "met4", drawn.top)

    # TOP PLATE CONTACT
    for x in drawn.columns:
        for y in drawn.rows:
            square(cell, "via3", x, y, VIA3)
    return drawn

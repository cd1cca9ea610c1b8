from rotrim.kit.sky130 import (CONTACT, CONTACT_SPACE, DIFF_CONTACT_ENCLOSURE, DIFF_SPACE, GATE_CONTACT_GAP,
                               GATE_CONTACT_SPACE, IMPLANT_ENCLOSURE, LI_END_ENCLOSURE, MCON_SPACE, NPC_ENCLOSURE,
                               POLY_CONTACT_ENCLOSURE, RAIL_WIDTH, TAP_HEIGHT, VIA1, VIA2,
                               box, contact_centres, mcon, square, tap_strip)

# Lengths in nm.
MET1_MCON_ENCLOSURE = 30       # m1.4
MET1_MCON_END_ENCLOSURE = 60   # m1.5
VIA1_SPACE = 170               # via.2
VIA2_SPACE = 200               # via2.2
END_VIA_ENCLOSURE = 85         # via.5a, via2.5 along a gate's contact column
COLUMN_HALF = 160              # met1 and met2 over a gate's contact column
COLUMN_INSET = 250             # a gate's column stops short of its edges, clear of the band strips
BAND = DIFF_CONTACT_ENCLOSURE + CONTACT + GATE_CONTACT_SPACE  # source or drain beside a gate


class Decap:
    """A drawn NMOS capacitor array and, in cell coordinates, where it is joined.

    Each row is one gate of `width` along x and `length` along y, with a source or drain band
    above and below it, and the rows come in pairs around a substrate tap strip (LU.2). Each
    gate is contacted at both ends, beyond the diffusion, by a column that rises to a via2 array
    (gate_columns, the columns' x; gate_spans, each gate's via2 extent in y), so the caller's
    met3 joins the gates. Each band and each tap reaches a met1 strip across the array
    (ground_strips, as (bottom, top)), which the caller extends to its ground. Every strip runs
    from x = 0 to width."""

    def __init__(self, cell, width, height, gate_columns, gate_spans, ground_strips):
        self.cell = cell
        self.width = width
        self.height = height
        self.gate_columns = gate_columns
        self.gate_spans = gate_spans
        self.ground_strips = ground_strips


def draw(layout, rows, width, length):
    """`rows` NMOS gates, each `width` by `length` nm, drawn once per size."""
    if rows % 2:
        raise ValueError("the capacitor's rows come in pairs around a tap")
    name = f"decap_r{rows}_w{width}_l{length}"

    # FLOORPLAN
    # x: poly contact column, diffusion, poly contact column.
    column_offset = GATE_CONTACT_GAP + CONTACT // 2
    diff_left = column_offset + CONTACT // 2 + POLY_CONTACT_ENCLOSURE
    diff_right = diff_left + width
    right = diff_right + diff_left
    columns = [diff_left - column_offset, diff_right + column_offset]
    row_height = 2 * BAND + length
    row_bottoms = []
    tap_bottoms = []
    y = 0
    for _ in range(rows // 2):
        row_bottoms.append(y)
        tap_bottoms.append(y + row_height + DIFF_SPACE)
        row_bottoms.append(tap_bottoms[-1] + TAP_HEIGHT + DIFF_SPACE)
        y = row_bottoms[-1] + row_height + DIFF_SPACE
    height = row_bottoms[-1] + row_height
    gates = [(bottom + BAND, bottom + BAND + length) for bottom in row_bottoms]
    band_centres = [y for bottom in row_bottoms
                    for y in (bottom + BAND - GATE_CONTACT_SPACE - CONTACT // 2,
                              bottom + row_height - BAND + GATE_CONTACT_SPACE + CONTACT // 2)]
    strip_half = CONTACT // 2 + MET1_MCON_ENCLOSURE
    ground_strips = sorted([(y - strip_half, y + strip_half) for y in band_centres]
                           + [(y + TAP_HEIGHT // 2 - RAIL_WIDTH // 2, y + TAP_HEIGHT // 2 + RAIL_WIDTH // 2)
                              for y in tap_bottoms])
    spans = []
    for low, high in gates:
        vias = contact_centres(low + COLUMN_INSET, high - COLUMN_INSET, VIA2, VIA2_SPACE)
        spans.append((vias[0] - VIA2 // 2, vias[-1] + VIA2 // 2))
    drawn = Decap(layout.cell(name), right, height, columns, spans, ground_strips)
    if drawn.cell is not None:
        return drawn
    cell = drawn.cell = layout.create_cell(name)

    # ROWS
    licons = contact_centres(diff_left + DIFF_CONTACT_ENCLOSURE, diff_right - DIFF_CONTACT_ENCLOSURE, CONTACT, CONTACT_SPACE)
    band_mcons = contact_centres(licons[0] - CONTACT // 2, licons[-1] + CONTACT // 2, CONTACT, MCON_SPACE)
    for bottom, (low, high) in zip(row_bottoms, gates):
        box(cell, "diff", diff_left, bottom, diff_right, bottom + row_height)
        box(cell, "nsdm", diff_left - IMPLANT_ENCLOSURE, bottom - IMPLANT_ENCLOSURE,
            diff_right + IMPLANT_ENCLOSURE, bottom + row_height + IMPLANT_ENCLOSURE)
        box(cell, "poly", 0, low, right, high)
    # Rows of neighbouring pairs share one n implant across their gap (nsd.1).
    for upper in row_bottoms[2::2]:
        box(cell, "nsdm", diff_left - IMPLANT_ENCLOSURE, upper - DIFF_SPACE - IMPLANT_ENCLOSURE,
            diff_right + IMPLANT_ENCLOSURE, upper + IMPLANT_ENCLOSURE)
    for y in band_centres:
        for x in licons:
            square(cell, "licon", x, y, CONTACT)
        box(cell, "li1", licons[0] - CONTACT // 2 - LI_END_ENCLOSURE, y - CONTACT // 2,
            licons[-1] + CONTACT // 2 + LI_END_ENCLOSURE, y + CONTACT // 2)
        for x in band_mcons:
            mcon(cell, x, y)
        box(cell, "met1", 0, y - strip_half, right, y + strip_half)

    # TAPS
    # The p implant meets the rows' n implant halfway across the gap.
    for bottom in tap_bottoms:
        rail = tap_strip(cell, diff_left, diff_right, bottom, "p")
        box(cell, "met1", 0, rail.bottom, right, rail.top)
        reach = DIFF_SPACE - IMPLANT_ENCLOSURE
        box(cell, "psdm", diff_left - IMPLANT_ENCLOSURE, bottom - reach,
            diff_right + IMPLANT_ENCLOSURE, bottom + TAP_HEIGHT + reach)

    # GATE CONTACTS
    for (low, high), (via_low, via_high) in zip(gates, spans):
        gate_licons = contact_centres(low + COLUMN_INSET, high - COLUMN_INSET, CONTACT, CONTACT_SPACE)
        li_low = gate_licons[0] - CONTACT // 2 - LI_END_ENCLOSURE
        li_high = gate_licons[-1] + CONTACT // 2 + LI_END_ENCLOSURE
        metal_low = via_low - END_VIA_ENCLOSURE
        metal_high = via_high + END_VIA_ENCLOSURE
        for x in columns:
            for y in gate_licons:
                square(cell, "licon", x, y, CONTACT)
            box(cell, "npc", x - CONTACT // 2 - NPC_ENCLOSURE, gate_licons[0] - CONTACT // 2 - NPC_ENCLOSURE,
                x + CONTACT // 2 + NPC_ENCLOSURE, gate_licons[-1] + CONTACT // 2 + NPC_ENCLOSURE)
            box(cell, "li1", x - CONTACT // 2, li_low, x + CONTACT // 2, li_high)
            for y in contact_centres(li_low + MET1_MCON_END_ENCLOSURE, li_high - MET1_MCON_END_ENCLOSURE,
                                     CONTACT, MCON_SPACE):
                mcon(cell, x, y)
            box(cell, "met1", x - COLUMN_HALF, min(metal_low, li_low), x + COLUMN_HALF, max(metal_high, li_high))
            for y in contact_centres(metal_low + END_VIA_ENCLOSURE, metal_high - END_VIA_ENCLOSURE, VIA1, VIA1_SPACE):
                square(cell, "via1", x, y, VIA1)
            box(cell, "met2", x - COLUMN_HALF, metal_low, x + COLUMN_HALF, metal_high)
            for y in contact_centres(via_low, via_high, VIA2, VIA2_SPACE):
                square(cell, "via2", x, y, VIA2)
    return drawn

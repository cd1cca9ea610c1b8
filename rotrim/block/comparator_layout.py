import importlib
import sys
from pathlib import Path

import klayout.db as db

from rotrim.block.comparator import CAPS, DECAP, KITS, LOW_VT, PORTS, SIZES, KitError
from rotrim.prim import decap, mim

# CORE FLOORPLAN
# Bands from the VSS tap up: the tail, the input and trim pairs, the NMOS latch pair with the
# NMOS half of the logic, and the PMOS devices in the n-well under the VDD tap. NMOS gates
# face up and PMOS gates down, and between two bands runs a met2 routing channel. The core
# is stacked in series order, so the tail, integration and latch nodes stay inside their
# own column of the block, and the logic sits beside the core in the two upper bands.
BANDS = [("tail", "n"), ("input", "n"), ("latch", "n"), ("pmos", "p")]

# Each strip is its name, band, first column (in column pitches from the block's axis), size,
# how many fingers the schematic device is split into, the net of each source or drain column
# from left to right, the net of each gate, and where each column's line goes: "u" to
# the channel above, "d" to the channel below, "b" to both, or a channel number. A line
# that carries VSS or VDD always goes to its rail. Gates go to the channel on their pad side.
# Columns are on even and gates on odd column pitches, except in a strip whose gates are too
# long for that: its columns stand 2 * stride pitches apart (the kit's gate_stride).
HALF = [
    ("trim", "input", -12, "trim", 1, ["int_p", "trim_mid_p", "tail"], ["TP", "TP"], "uud", {}),
    ("latch_n", "latch", -4, "latch_n", 1, ["int_p", "lat_p"], ["lat_n"], "du", {}),
    ("reset", "pmos", -10, "reset", 1, ["int_p", "VDD", "lat_p"], ["clock", "clock"], "1dd", {}),
]

# Tail under the input pair, and the cross-coupled PMOS pair. The outer fingers of the input
# strip have their gates strapped to their outer columns, so they conduct nothing and give
# the edge fingers of the pair the same neighbours as the inner ones.
CENTRE = [
    ("tail", "tail", -2, "tail", 2, ["VSS", "tail", "VSS"], ["clock"] * 2, "uuu", {}),
    ("input", "input", -6, "input", 2, ["tail", "tail", "int_p", "tail", "int_n", "tail", "tail"],
     ["tail", "INP", "INP", "INN", "INN", "tail"], "ddududd", {0: "left", 5: "right"}),
    ("latch_p", "pmos", -2, "latch_p", 1, ["lat_p", "VDD", "lat_n"], ["lat_n", "lat_p"], "ddd", {}),
]

# Logic, NMOS and PMOS of a gate in one column each, so a shared gate or output is one line.
# The pump's clock gate sits by the clock buffer and its kick gates by the SR latch, so the
# nets that switch on every decision stay inside the core.
LOGIC = [
    ("pulse_n", "latch", -26, "logic_n", 1, ["VSS", "pulse", "VSS"], ["cal_b", "clock"], "uuu", {}),
    ("pulse_p", "pmos", -26, "logic_p", 1, ["VDD", "logic_pulse_mid", "pulse"], ["cal_b", "clock"], "ddd", {}),
    ("clock_n2", "latch", -20, "clock_n2", 1, ["VSS", "clock"], ["clock_bar"], "uw", {}),
    ("clock_p2", "pmos", -20, "clock_p2", 1, ["VDD", "clock"], ["clock_bar"], "dd", {}),
    ("clock_n1", "latch", -16, "clock_n1", 1, ["VSS", "clock_bar"], ["CLK"], "uw", {}),
    ("tailset", "tail", -13, "tail_set", 1, ["VTRIM", "tail"], ["clock_bar"], "uu", {}),
    ("clock_p1", "pmos", -16, "clock_p1", 1, ["VDD", "clock_bar"], ["CLK"], "dd", {}),
    ("buffer_n", "latch", 12, "buffer_n", 1, ["inv_p", "VSS", "inv_n"], ["lat_p", "lat_n"], "uuu", {}),
    ("buffer_p", "pmos", 12, "buffer_p", 1, ["inv_p", "VDD", "inv_n"], ["lat_p", "lat_n"], "ddd", {}),
    ("nor_n", "latch", 18, "nor_n", 1, ["VSS", "OUTN", "VSS", "OUTP", "VSS"],
     ["inv_p", "OUTP", "OUTN", "inv_n"], "uuuuu", {}),
    ("nor_p", "pmos", 18, "nor_p", 1, ["OUTN", "nor_p_mid", "VDD", "nor_n_mid", "OUTP"],
     ["inv_p", "OUTP", "OUTN", "inv_n"], "ddddd", {}),
    ("kick_n", "latch", 28, "logic_n", 1, ["kick_p_b", "logic_down_p_mid", "VSS", "logic_down_n_mid", "kick_n_b"],
     ["pulse_late", "OUTP", "OUTN", "pulse_late"], "uuuuu", {}),
    ("kick_p", "pmos", 28, "logic_p", 1, ["VDD", "kick_p_b", "VDD", "kick_n_b", "VDD"],
     ["pulse_late", "OUTP", "OUTN", "pulse_late"], "ddddd", {}),
]

# The clock and its inverse also reach the tail's gates in the lowest channel. The tail's
# switch to VTRIM sits under the clock buffer, so the inverse clock comes straight down to
# its gate, and only the tail, charged from VTRIM, runs the length of that channel.
WIDE = {"w": {0, 2}}

TWINS = [("int_p", "int_n"), ("lat_p", "lat_n"), ("inv_p", "inv_n"), ("trim_mid_p", "trim_mid_n"),
         ("OUTP", "OUTN"), ("TP", "TN"), ("INP", "INN"), ("nor_p_mid", "nor_n_mid"),
         ("pump_p", "pump_n"), ("pump_pc", "pump_nc"), ("up_p", "up_n"), ("down_p", "down_n"),
         ("kick_p", "kick_n"), ("kick_p_b", "kick_n_b")]

RAILS = {"VSS": "down", "VDD": "up"}

# Tracks kept off neighbouring levels. The latch nodes swing apart during regeneration, so
# their coupling counts twice, and a clock or input track beside only one node of a pair
# would load or kick that side alone. The tail and the inverse clock move against the clock
# at both edges, and the tail is charged from VTRIM, so their coupling to it costs energy.
# The two outputs, and each output and the inverter that pulls it down, move in opposite
# directions at every decision, so their coupling also counts twice.
APART = [("lat_p", "lat_n"), ("lat_p", "clock"), ("lat_n", "clock"),
         ("int_p", "INP"), ("int_p", "INN"), ("int_n", "INP"), ("int_n", "INN"),
         ("clock", "tail"), ("clock", "clock_bar"), ("clock", "VTRIM"),
         ("OUTP", "OUTN"), ("inv_p", "OUTN"), ("inv_n", "OUTP"),
]

# The clock's track runs between the two latch nodes' tracks, two levels from each, so the
# clock edge kicks both latch nodes alike. An offset of about 9 mV came from a clock track
# two levels from lat_p and four from lat_n.
ORDER = [("lat_p", "clock"), ("clock", "lat_n")]

# PUMP FLOORPLAN
# The pump row sits above the core: its NMOS band, one routing channel, and its PMOS band
# under a VDD tap. Each switch has its NMOS and PMOS in one column, so both reach the channel
# on one line. The P side is drawn left of the shared logic and mirrored for the N side.
PUMP_BANDS = [("pump_n", "n"), ("pump_p", "p")]

# Every control edge on a track beside a pump node would add its charge to that node's step,
# so the pump nodes keep a level away from the switching nets.
PUMP_APART = [(pump, net) for pump in ("pump_p", "pump_n", "pump_pc", "pump_nc")
              for net in ("store", "store_b", "store_coarse", "store_coarse_b", "charge", "charge_b",
                          "pulse", "pulse_b", "pulse_late", "kick_p", "kick_n", "kick_p_b", "kick_n_b",
                          "up_p", "up_n", "down_p", "down_n")]

PUMP_HALF = [
    ("treset_n", "pump_n", -112, "trim_reset_dummy_n", 1, ["TP", "TP", "VTRIM", "TP"], ["rst_b", "RST", "RST"], "uuuu", {}),
    ("treset_p", "pump_p", -126, "trim_reset_dummy_p", 1, ["TP", "TP", "VTRIM", "TP"], ["RST", "rst_b", "rst_b"], "dddd", {}),
    ("store_n", "pump_n", -90, "store_fine_n", 1, ["pump_p", "TP"], ["store"], "uu", {}),
    ("store_p", "pump_p", -104, "store_fine_dummy_p", 1, ["TP", "TP", "pump_p", "TP"], ["store", "store_b", "store_b"], "dddd", {}),
    ("store_dn", "pump_n", -86, "store_fine_dummy_n", 1, ["TP", "TP"], ["store_b"], "uu", {}),
    ("storec_n", "pump_n", -74, "store_coarse_dummy_n", 1, ["TP", "TP", "pump_pc", "TP"],
     ["store_coarse_b", "store_coarse", "store_coarse"], "uuuu", {}),
    ("storec_p", "pump_p", -66, "store_coarse_dummy_p", 1, ["TP", "TP", "pump_pc", "TP"],
     ["store_coarse", "store_coarse_b", "store_coarse_b"], "dddd", {}),
    ("charge_n", "pump_n", -82, "charge_fine_n", 1, ["VTRIM", "pump_p"], ["charge"], "uu", {}),
    ("charge_p", "pump_p", -78, "charge_fine_p", 1, ["VTRIM", "pump_p"], ["charge_b"], "dd", {}),
    ("chargec_n", "pump_n", -40, "charge_coarse_n", 1, ["pump_pc", "VTRIM"], ["charge"], "uu", {}),
    ("chargec_p", "pump_p", -36, "charge_coarse_p", 2, ["pump_pc", "VTRIM", "pump_pc"], ["charge_b"] * 2, "ddd", {}),
    ("kickbuf_n", "pump_n", -30, "logic_n", 1, ["kick_p", "VSS"], ["kick_p_b"], "uu", {}),
    ("kickbuf_p", "pump_p", -30, "quiet_logic_p", 1, ["kick_p", "VDD"], ["kick_p_b"], "dd", {}),
    ("kickdrv_n", "pump_n", -26, "kick_n", 1, ["down_p", "VSS", "up_p"], ["kick_p", "kick_n_b"], "uuu", {}),
    ("kickdrv_p", "pump_p", -26, "kick_p", 1, ["down_p", "VDD", "up_p"], ["kick_p", "kick_n_b"], "ddd", {}),
]

PUMP_CENTRE = [
    ("inv_cal_n", "pump_n", -20, "logic_n", 1, ["cal_b", "VSS", "rst_b"], ["CAL", "RST"], "uuu", {}),
    ("inv_cal_p", "pump_p", -20, "logic_p", 1, ["cal_b", "VDD", "rst_b"], ["CAL", "RST"], "ddd", {}),
    ("delay_n", "pump_n", -14, "coarse_logic_n", 1, ["pulse_b", "VSS", "pulse_late"], ["pulse", "pulse_b"], "uuu", {}),
    ("delay_p", "pump_p", -14, "quiet_logic_p", 1, ["pulse_b", "VDD", "pulse_late"], ["pulse", "pulse_b"], "ddd", {}),
    ("nstore_n", "pump_n", -8, "coarse_logic_n", 1, ["store_b", "logic_store_mid", "VSS"], ["pulse", "pulse_late"], "uuu", {}),
    ("nstore_p", "pump_p", -8, "coarse_logic_p", 1, ["VDD", "store_b", "VDD"], ["pulse", "pulse_late"], "ddd", {}),
    ("ncoarse_n", "pump_n", -2, "coarse_logic_n", 1, ["store_coarse_b", "logic_coarse_mid", "VSS"], ["store", "FAST"], "uuu", {}),
    ("ncoarse_p", "pump_p", -2, "coarse_logic_p", 1, ["VDD", "store_coarse_b", "VDD"], ["store", "FAST"], "ddd", {}),
    ("ncharge_n", "pump_n", 4, "logic_n", 1, ["VSS", "charge", "VSS"], ["pulse", "pulse_late"], "uuu", {}),
    ("ncharge_p", "pump_p", 4, "logic_p", 1, ["charge", "logic_charge_mid", "VDD"], ["pulse", "pulse_late"], "ddd", {}),
    ("inv_store_n", "pump_n", 10, "coarse_logic_n", 1, ["store", "VSS", "store_coarse"], ["store_b", "store_coarse_b"], "uuu", {}),
    ("inv_store_p", "pump_p", 10, "quiet_logic_p", 1, ["store", "VDD", "store_coarse"], ["store_b", "store_coarse_b"], "ddd", {}),
    ("inv_charge_n", "pump_n", 16, "coarse_logic_n", 1, ["charge_b", "VSS"], ["charge"], "uu", {}),
    ("inv_charge_p", "pump_p", 16, "quiet_logic_p", 1, ["charge_b", "VDD"], ["charge"], "dd", {}),
]

# Nets that leave a row: each links a track of the core to one of the pump row by a met3
# line at x (in column pitches from the axis), or rises on met3 from the pump row to a
# capacitor.
LINKS = [("cal_b", 2, -27), ("pulse", 2, -25), ("pulse_late", 2, 33), ("kick_p_b", 2, 29), ("kick_n_b", 2, 35),
         ("TP", 1, -38), ("TN", 1, 38), ("VTRIM", 0, -31)]


# CAPACITORS
# The pump capacitors sit in a row above the pump, the storage capacitors in a row above
# them, the P side left of the axis and the N side mirrored. Each is its size, top plate and
# bottom plate, outer end first. A bottom plate rises on met3 straight from its track or from
# the VSS rail; a top plate is reached by a via3 below the row and met4.
# The trim nodes reach the pump row beside the core, so no static met3 crosses its
# switching nodes, and rise from the pump row's track to the storage capacitors near the axis.
PUMP_CAPS = [("hold_coarse", "pump_pc", "VSS"),
             ("kick_coarse", "pump_pc", "up_p"), ("kick_coarse", "pump_pc", "down_p"),
             ("kick_fine", "pump_p", "up_p"), ("kick_fine", "pump_p", "down_p")]
PUMP_CAPS_INNER = 4200        # nm from the axis to the first capacitor
STORAGE_INNER = 1000
TRIM_RISER = 2400
CAP_ROW_LIFT = 2300           # pump row's top to the capacitors
CAP_ROW_GAP = 2000
RISER_PITCH = 700
TOP_LANDING = 750             # least distance from a top plate's via3 to its bottom plate's riser
SHIELD_VIA_PITCH = 2000


class Row:
    """A drawn row of bands: its cell, the y of each track, the rails and the outline."""

    def __init__(self, cell, track_y, spans, rails, left, right, top, terminals):
        self.cell = cell
        self.track_y = track_y
        self.spans = spans
        self.rails = rails
        self.left = left
        self.right = right
        self.top = top
        self.terminals = terminals


def twin(net):
    for left, right in TWINS:
        if net == left:
            return right
        if net == right:
            return left
    return net


def stride(kit, size):
    """Column pitches from a column to its gate in a strip of `size`."""
    return kit_module(kit).gate_stride(round(SIZES[kit][size][1] * 1000))


def mirrored(strip, kit):
    name, band, first, size, split, columns, gates, attach, ties = strip
    last = first + 2 * stride(kit, size) * (len(columns) - 1)
    flipped = {len(gates) - 1 - index: "right" if side == "left" else "left" for index, side in ties.items()}
    return (name + "_right", band, -last, size, split, [twin(net) for net in reversed(columns)],
            [twin(net) for net in reversed(gates)], attach[::-1], flipped)


def floorplan(kit):
    left = [(name + "_left", *rest) for name, *rest in HALF]
    return left + CENTRE + [mirrored(strip, kit) for strip in HALF] + LOGIC


def pump_floorplan(kit):
    left = [(name + "_left", *rest) for name, *rest in PUMP_HALF]
    return left + PUMP_CENTRE + [mirrored(strip, kit) for strip in PUMP_HALF]


def strips(kit):
    """Every strip of both rows as (name, kind, size, split, columns, gates)."""
    for bands, plan in ((BANDS, floorplan(kit)), (PUMP_BANDS, pump_floorplan(kit))):
        kinds = dict(bands)
        for name, band, first, size, split, columns, gates, attach, ties in plan:
            yield name, kinds[band], size, split, columns, gates


def kit_module(kit):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': Rotrim supports {', '.join(KITS)}")
    try:
        return importlib.import_module(f"rotrim.kit.{kit}")
    except ModuleNotFoundError as error:
        raise KitError(f"no layout drawing for kit '{kit}' yet") from error


def pack_tracks(spans, below, space, gap, apart=()):
    """A level for each net, bottom up, as in a left-edge channel router.

    `spans` gives each net's (left, right) extent, and every (low, high) pair of `below` must
    end at least `gap` levels apart with low under high. Nets on one level keep `space` apart,
    and a pair in `apart` is never on neighbouring levels where their spans overlap."""
    level = {}
    current = 0

    def overlap(first, second):
        return spans[first][0] < spans[second][1] + space and spans[second][0] < spans[first][1] + space

    def crowded(net):
        for pair in apart:
            if net in pair:
                other = pair[1] if pair[0] == net else pair[0]
                if level.get(other) == current - 1 and overlap(net, other):
                    return True
        return False

    while len(level) < len(spans):
        waiting = [net for net in spans if net not in level]
        if all(any(high == net and low not in level for low, high in below) for net in waiting):
            raise ValueError(f"track order has a cycle among {sorted(waiting)}")
        ready = [net for net in waiting if not crowded(net)
                 and all(low in level and level[low] <= current - gap for low, high in below if high == net)]
        edge = None
        for net in sorted(ready, key=lambda net: (spans[net][0], net)):
            if edge is None or spans[net][0] >= edge + space:
                level[net] = current
                edge = spans[net][1]
        current += 1
    return level


class Terminal:
    def __init__(self, net, x, band, start, channels, body):
        self.net = net
        self.x = x
        self.band = band
        self.start = start        # y where its line leaves the strip
        self.channels = channels  # channels it reaches, or a rail name
        self.body = body          # (low, high) of the li1 the strip itself draws


MIRRORED = [("TP", "TN"), ("pump_p", "pump_n"), ("pump_pc", "pump_nc"), ("up_p", "up_n"), ("down_p", "down_n"),
            ("kick_p", "kick_n")]


def mirror_pack(spans, below, space, gap, apart):
    """Levels as pack_tracks gives them, with each N-side net on its P-side twin's level.

    Nets without a twin get spans symmetric about the axis, so both halves of the row see
    the same neighbours, and only nets left of the axis and shared nets are packed."""
    spans = dict(spans)
    mirrored = {net for pair in MIRRORED for net in pair}
    for net, (low, high) in spans.items():
        if net not in mirrored:
            reach = max(-low, high)
            spans[net] = (-reach, reach)
    followers = {right for _, right in MIRRORED if right in spans}
    leaders = {net: span for net, span in spans.items() if net not in followers}
    kept = {(low, high) for low, high in below if low in leaders and high in leaders}
    level = pack_tracks(leaders, kept, space, gap, apart)
    for net in followers:
        level[net] = level[twin(net)]
        image = spans[twin(net)]
        if (-image[1], -image[0]) != spans[net]:
            raise ValueError(f"{net} does not mirror {twin(net)}")
    return level, spans


def draw_row(tech, sizes, layout, name, bands, plan, anchors, apart=(), order=(), low_vt=(), mirror=False):
    """One row of bands drawn into a new cell, with its taps, tracks and lines.

    `anchors` maps a channel to {net: [x, ...]}: spots (nm) that a net's track must reach
    besides its terminals, where a met3 line will land on it. Those nets always get a track."""
    top = layout.create_cell(name)
    scale = round(1 / tech.DBU / 1000)
    pitch = tech.COLUMN_PITCH
    edge = tech.CONTACT // 2 + tech.DIFF_CONTACT_ENCLOSURE
    band_index = {band: index for index, (band, _) in enumerate(bands)}
    kinds = [kind for _, kind in bands]

    # STRIPS
    placed = []
    lowered = []
    for strip_name, band, first, size, split, columns, gates, attach, ties in plan:
        if len(attach) != len(columns):
            raise ValueError(f"strip {strip_name} has {len(columns)} columns and {len(attach)} line ends")
        width, length = sizes[size]
        finger = round(width * 1000 * scale / split)
        drawn = tech.strip(layout, kinds[band_index[band]], finger, round(length * 1000 * scale), columns, gates, ties)
        placed.append((band_index[band], first * pitch - edge, drawn, attach))
        lowered.append(size in low_vt)

    for band in range(len(bands)):
        row = sorted((origin, drawn.right) for index, origin, drawn, _ in placed if index == band)
        for (origin, right), (following, _) in zip(row, row[1:]):
            if following - origin - right < tech.DIFF_SPACE:
                raise ValueError(f"strips in band {bands[band][0]} at {origin} and {following} nm are too close")

    # TERMINALS
    # Band-relative y for now; an NMOS band grows up from its diffusion and a PMOS band down.
    terminals = []
    for band, origin, drawn, attach in placed:
        up = kinds[band] == "n"
        pad_side = band if up else band - 1
        for (net, x), way in zip(drawn.columns, attach):
            if net in RAILS:
                reach = RAILS[net]
            elif way in WIDE:
                reach = set(WIDE[way])
            elif way.isdigit():
                reach = {int(way)}
            else:
                reach = {"u": {band}, "d": {band - 1}, "b": {band - 1, band}}[way]
            terminals.append(Terminal(net, origin + x, band, None, reach, (drawn.column_bottom, drawn.column_top)))
        for net, x in drawn.gates:
            terminals.append(Terminal(net, origin + x, band, drawn.pad_top, {pad_side}, (0, drawn.pad_top)))
    for terminal in terminals:
        if terminal.start is None:
            low, high = terminal.body
            reach = terminal.channels
            goes_up = reach == "up" or (reach != "down" and max(reach) >= terminal.band)
            terminal.start = high if goes_up == (kinds[terminal.band] == "n") else low

    # CHANNEL CONTENTS
    channels = len(bands) - 1
    entries = [dict() for _ in range(channels)]
    for terminal in terminals:
        if isinstance(terminal.channels, str):
            continue
        for channel in terminal.channels:
            side = "below" if channel >= terminal.band else "above"
            entries[channel].setdefault(terminal.net, []).append((terminal.x, side))

    levels = []
    for channel, nets in enumerate(entries):
        extra = anchors.get(channel, {})
        tracked = {net: spots for net, spots in nets.items()
                   if net in PORTS or net in extra or len({x for x, _ in spots}) > 1}
        below = set()
        by_x = {}
        for net, spots in tracked.items():
            for x, side in spots:
                by_x.setdefault(x, {}).setdefault(side, set()).add(net)
        for sides in by_x.values():
            for low in sides.get("below", ()):
                for high in sides.get("above", ()):
                    if low != high:
                        below.add((low, high))
        spans = {}
        for net, spots in tracked.items():
            xs = [x for x, _ in spots] + list(extra.get(net, []))
            left, right = min(xs), max(xs)
            if right - left < tech.MIN_TRACK:
                middle = (left + right) // 2
                left, right = middle - tech.MIN_TRACK // 2, middle + tech.MIN_TRACK // 2
            spans[net] = (left - tech.STUB_END, right + tech.STUB_END)
        below |= {(low, high) for low, high in order if low in spans and high in spans}
        missing = set(extra) - set(spans)
        if missing:
            raise ValueError(f"anchored nets {sorted(missing)} have no terminal in channel {channel} of {name}")
        gap = -(-(2 * tech.PAD_HALF + tech.MET1_SPACE) // tech.TRACK_PITCH)
        if mirror:
            level, spans = mirror_pack(spans, below, tech.MET2_SPACE, gap, apart)
        else:
            level = pack_tracks(spans, below, tech.MET2_SPACE, gap, apart) if spans else {}
        levels.append((level, spans))

    # BANDS
    # Diffusion edge of each band: the bottom of an NMOS band, the top of a PMOS band.
    def band_strips(band):
        return [drawn for index, _, drawn, _ in placed if index == band]

    base = []
    track_y = []
    y = tech.TAP_HEIGHT + tech.TAP_GAP
    for band in range(len(bands)):
        members = band_strips(band)
        if kinds[band] == "n":
            if band > 0:
                y += tech.POLY_ENDCAP + tech.TRACK_PITCH
            base.append(y)
            top_edge = y + max(drawn.pad_top for drawn in members)
        else:
            y += max(drawn.pad_top for drawn in members) + tech.TRACK_PITCH
            base.append(y)
            top_edge = y
        if band < channels:
            level, _ = levels[band]
            count = max(level.values()) + 1 if level else 0
            first = top_edge + tech.TRACK_PITCH
            track_y.append({net: first + index * tech.TRACK_PITCH for net, index in level.items()})
            y = first + (count - 1) * tech.TRACK_PITCH
    p_tap = base[-1] + tech.TAP_GAP

    def absolute(band, local):
        return base[band] + local if kinds[band] == "n" else base[band] - local

    for band, origin, drawn, _ in placed:
        if kinds[band] == "n":
            trans = db.Trans(origin, base[band])
        else:
            trans = db.Trans(db.Trans.M0, origin, base[band])
        top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    left = min(origin for _, origin, _, _ in placed)
    right = max(origin + drawn.right for _, origin, drawn, _ in placed)

    # TAPS, IMPLANTS AND WELL
    rails = {
        "VSS": tech.tap_strip(top, left, right, 0, "p"),
        "VDD": tech.tap_strip(top, left, right, p_tap, "n"),
    }
    margin = tech.IMPLANT_ENCLOSURE
    for band, kind in enumerate(kinds):
        widest = max(drawn.width for drawn in band_strips(band))
        if kind == "n":
            bottom = tech.TAP_HEIGHT + margin if band == 0 else base[band] - margin
            tech.box(top, "nsdm", left - margin, bottom, right + margin, base[band] + widest + margin)
        else:
            tech.box(top, "psdm", left - margin, base[band] - widest - margin, right + margin, p_tap - margin)
            tech.box(top, "nwell", left - tech.NWELL_ENCLOSURE, base[band] - widest - tech.NWELL_ENCLOSURE,
                     right + tech.NWELL_ENCLOSURE, p_tap + tech.TAP_HEIGHT + tech.NWELL_ENCLOSURE)
    cell_top = p_tap + tech.TAP_HEIGHT + tech.NWELL_ENCLOSURE

    # LOW THRESHOLD
    # One lvtn region over each run of neighbouring low-threshold strips in a band, because
    # two strips' own regions would come closer than the lvtn spacing.
    for band in range(len(bands)):
        row = sorted((origin, drawn, low) for (index, origin, drawn, _), low in zip(placed, lowered) if index == band)
        runs = []
        for origin, drawn, low in row:
            if not low:
                runs.append(None)
            elif runs and runs[-1] is not None:
                runs[-1].append((origin, drawn))
            else:
                runs.append([(origin, drawn)])
        for run in filter(None, runs):
            margin = tech.LVTN_ENCLOSURE
            widest = max(drawn.width for _, drawn in run)
            low_y, high_y = (base[band], base[band] + widest) if kinds[band] == "n" else (base[band] - widest, base[band])
            tech.box(top, "lvtn", run[0][0] - margin, low_y - margin, run[-1][0] + run[-1][1].right + margin, high_y + margin)

    # LINES
    # Each terminal's li1 line runs from the strip to the farthest track or rail it reaches,
    # with a via at every track of its net on the way.
    lines = []
    for terminal in terminals:
        start = absolute(terminal.band, terminal.start)
        body = sorted(absolute(terminal.band, value) for value in terminal.body)
        points = [start, *body]
        vias = []
        if isinstance(terminal.channels, str):
            rail = rails[terminal.net]
            points.append(rail.center().y)
        else:
            for channel in terminal.channels:
                y = track_y[channel].get(terminal.net)
                if y is not None:
                    vias.append(y)
                    points.append(y + tech.LINE_END if y > start else y - tech.LINE_END)
        extent = (min(points), max(points))
        if extent[1] - extent[0] > body[1] - body[0]:
            tech.stub(top, terminal.x, *extent)
        for y in vias:
            tech.landing(top, terminal.x, y)
        lines.append((terminal.x, terminal.net, extent))

    # Two nets may share a column pitch only where their lines keep met1 spacing.
    by_x = {}
    for x, net, extent in lines:
        by_x.setdefault(x, []).append((net, extent))
    for x, column in by_x.items():
        for index, (net, (low, high)) in enumerate(column):
            for other, (other_low, other_high) in column[index + 1:]:
                if net != other and low < other_high + tech.LINE_SPACE and other_low < high + tech.LINE_SPACE:
                    raise ValueError(f"lines of {net} and {other} collide at x = {x} nm in {name}")

    # TRACKS
    all_spans = []
    for channel, (level, spans) in enumerate(levels):
        for net, (low, high) in spans.items():
            y = track_y[channel][net]
            half = tech.TRACK_WIDTH // 2
            tech.box(top, "met2", low, y - half, high, y + half)
        all_spans.append(spans)
    placed_terminals = [(terminal.net, terminal.x, absolute(terminal.band, terminal.start)) for terminal in terminals]
    return Row(top, track_y, all_spans, rails, left, right, cell_top, placed_terminals)


def capacitors():
    """Every drawn capacitor as (size, top plate, bottom plate)."""
    drawn = [("storage", "TP", "VTRIM"), ("storage", "TN", "VTRIM")]
    for size, top_net, bottom_net in PUMP_CAPS:
        drawn += [(size, top_net, bottom_net), (size, twin(top_net), twin(bottom_net))]
    return drawn


def place_capacitors(kit, forbidden):
    """Each P-side capacitor as (size, top, bottom, capm left, bottom riser x, top riser x).

    Risers keep RISER_PITCH from each other and from every x in `forbidden`."""
    taken = list(forbidden)
    placed = []
    right = -PUMP_CAPS_INNER
    for size, top_net, bottom_net in PUMP_CAPS:
        width = round(CAPS[kit][size][0] * 1000)
        left = right - width

        def free(x):
            return all(abs(x - other) >= RISER_PITCH for other in taken)

        bottoms = [x for x in sorted(range(left + 200, right - 200, 50), key=lambda x: abs(2 * x - left - right)) if free(x)]
        tops = [x for x in range(left - 600, right + 650, 50) if free(x)]
        for bottom_x in bottoms:
            nearest = [x for x in tops if abs(x - bottom_x) >= TOP_LANDING]
            if nearest:
                top_x = min(nearest, key=lambda x: abs(x - bottom_x))
                break
        else:
            raise ValueError(f"no room for the risers of the {size} capacitor at {left} nm")
        taken += [bottom_x, top_x]
        placed.append((size, top_net, bottom_net, left, bottom_x, top_x))
        right = left - mim.CAPM_SPACE
    return placed


def draw(kit):
    """The comparator layout for `kit`, as (layout, top cell, terminals).

    The terminals are (net, x, y) of every li1 line that leaves a strip, in top-cell nm."""
    tech = kit_module(kit)
    sizes = SIZES[kit]
    layout = tech.new_layout()
    top = layout.create_cell("comparator")
    pitch = tech.COLUMN_PITCH

    # RISERS
    links = [(net, channel, x * pitch) for net, channel, x in LINKS]
    link_xs = [x for _, _, x in links] + [-x for _, _, x in links]
    capacitors = place_capacitors(kit, link_xs + [-TRIM_RISER, TRIM_RISER])
    core_anchors = {}
    pump_anchors = {0: {"TP": [-TRIM_RISER], "TN": [TRIM_RISER], "VTRIM": [0]}}
    for net, channel, x in links:
        core_anchors.setdefault(channel, {})[net] = [x]
        pump_anchors[0].setdefault(net, []).append(x)
    risers = []
    for size, top_net, bottom_net, left, bottom_x, top_x in capacitors:
        for net, x in ((top_net, top_x), (bottom_net, bottom_x)):
            for side_net, side_x in ((net, x), (twin(net), -x)):
                if side_net != "VSS":
                    pump_anchors[0].setdefault(side_net, []).append(side_x)

    core = draw_row(tech, sizes, layout, "comparator_core", BANDS, floorplan(kit), core_anchors, APART, ORDER,
                    low_vt=LOW_VT[kit])
    pump = draw_row(tech, sizes, layout, "comparator_pump", PUMP_BANDS, pump_floorplan(kit), pump_anchors,
                    PUMP_APART, low_vt=LOW_VT[kit], mirror=True)

    # The pump row is mirrored onto the core, so the two VDD taps face each other across one
    # n-well and a met1 plate joins their rails.
    core_vdd, pump_vdd = core.rails["VDD"], pump.rails["VDD"]
    lift = core_vdd.top + tech.TAP_SPACE + pump_vdd.top

    def lifted(y):
        return lift - y

    top.insert(db.CellInstArray(core.cell.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(pump.cell.cell_index(), db.Trans(db.Trans.M0, 0, lift)))
    tech.box(top, "met1", max(core_vdd.left, pump_vdd.left), core_vdd.bottom,
             min(core_vdd.right, pump_vdd.right), lifted(pump_vdd.bottom))
    tech.box(top, "nwell", max(core_vdd.left, pump_vdd.left) - tech.NWELL_ENCLOSURE, core_vdd.bottom,
             min(core_vdd.right, pump_vdd.right) + tech.NWELL_ENCLOSURE, lifted(pump_vdd.bottom))

    # SHIELD
    # No met2 lies between the core's top channel and the pump row's tracks, and the pump's
    # pulse track coupled 0.05 fF onto lat_n alone across that gap, which moved the trip point
    # by about 1 mV whenever CAL was high. A met2 plate on VDD over the joined rails takes it.
    shield_left = max(core_vdd.left, pump_vdd.left)
    shield_right = min(core_vdd.right, pump_vdd.right)
    tech.box(top, "met2", shield_left, core_vdd.bottom, shield_right, lifted(pump_vdd.bottom))
    for y in (core_vdd.center().y, lifted(pump_vdd.center().y)):
        for x in tech.contact_centres(shield_left + tech.VIA1_END_ENCLOSURE, shield_right - tech.VIA1_END_ENCLOSURE,
                                      tech.VIA1, SHIELD_VIA_PITCH - tech.VIA1):
            tech.via1(top, x, y)

    # LINKS
    for net, channel, x in links:
        low = core.track_y[channel][net]
        high = lifted(pump.track_y[0][net])
        half = tech.track_via2(top, x, low)
        tech.track_via2(top, x, high)
        tech.box(top, "met3", x - half, low - half, x + half, high + half)

    # CAPACITOR ROWS
    stack_top = lift - pump.cell.bbox().bottom
    pump_row = stack_top + CAP_ROW_LIFT
    heights = [round(CAPS[kit][size][1] * 1000) for size, *_ in capacitors]
    storage_row = pump_row + max(heights) + CAP_ROW_GAP
    landing_drop = mim.CAPM_MET3_SPACE + mim.VIA3_MET3_PAD // 2 + 50
    pump_vss_y = lifted(pump.rails["VSS"].center().y)
    riser_half = tech.VIA2 // 2 + tech.VIA2_TOP_ENCLOSURE

    def riser(net, x, low, high):
        tech.box(top, "met3", x - riser_half, low - riser_half, x + riser_half, high)

    def from_track(net, x, high):
        y = lifted(pump.track_y[0][net])
        tech.track_via2(top, x, y)
        riser(net, x, y, high)

    def top_plate(drawn, origin_x, origin_y, x, landing_y):
        mim.via3_landing(top, x, landing_y)
        plate = drawn.top.moved(origin_x, origin_y)
        half = 150
        tech.box(top, "met4", x - half, landing_y, x + half, plate.top)
        tech.box(top, "met4", min(x - half, plate.left), plate.bottom, max(x + half, plate.right), plate.top)

    for mirror in (1, -1):
        for size, top_net, bottom_net, left, bottom_x, top_x in capacitors:
            width_um, height_um = CAPS[kit][size]
            drawn = mim.draw(layout, width_um, height_um)
            width = round(width_um * 1000)
            origin_x = left if mirror == 1 else -left - width
            top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(origin_x, pump_row)))
            bottom_net_side = bottom_net if mirror == 1 else twin(bottom_net)
            top_net_side = top_net if mirror == 1 else twin(top_net)
            if bottom_net_side == "VSS":
                half = tech.rail_stack(top, mirror * bottom_x, pump_vss_y)
                riser("VSS", mirror * bottom_x, pump_vss_y, pump_row)
            else:
                from_track(bottom_net_side, mirror * bottom_x, pump_row)
            landing_y = pump_row - landing_drop
            from_track(top_net_side, mirror * top_x, landing_y)
            top_plate(drawn, origin_x, pump_row, mirror * top_x, landing_y)

    # STORAGE
    width_um, height_um = CAPS[kit]["storage"]
    drawn = mim.draw(layout, width_um, height_um)
    width = round(width_um * 1000)
    core_vss_y = core.rails["VSS"].center().y
    for mirror, net in ((1, "TP"), (-1, "TN")):
        origin_x = -STORAGE_INNER - width if mirror == 1 else STORAGE_INNER
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(origin_x, storage_row)))
        x = -mirror * TRIM_RISER
        low = lifted(pump.track_y[0][net])
        tech.track_via2(top, x, low)
        landing_y = storage_row - landing_drop
        riser(net, x, low, landing_y)
        top_plate(drawn, origin_x, storage_row, x, landing_y)
        tech.pin(top, "met3", net, x - riser_half, low, x + riser_half, low + 2 * riser_half)
    plate_reach = STORAGE_INNER + width + mim.CAPM_MET3_ENCLOSURE
    tech.box(top, "met3", -plate_reach, storage_row - mim.CAPM_MET3_ENCLOSURE, plate_reach,
             storage_row + 2 * riser_half)
    from_track("VTRIM", 0, storage_row)

    # VSS
    # The pump row's VSS rail rises to met3 at both ends and comes down to the core's rail,
    # outside the capacitors' risers.
    core_vss, pump_vss = core.rails["VSS"], pump.rails["VSS"]
    row_reach = max(-left for *_, left, _, _ in capacitors) + mim.CAPM_MET3_SPACE + riser_half + 100
    outer = max(-min(core_vss.left, pump_vss.left) + tech.RAIL_REACH, max(core_vss.right, pump_vss.right) + tech.RAIL_REACH,
                row_reach)
    for x in (-outer, outer):
        for rail, y in ((core_vss, core_vss_y), (pump_vss, pump_vss_y)):
            near = rail.left if x < rail.left else rail.right
            tech.box(top, "met1", min(x, near), y - tech.RAIL_WIDTH // 2, max(x, near), y + tech.RAIL_WIDTH // 2)
            tech.rail_stack(top, x, y)
        riser("VSS", x, core_vss_y, pump_vss_y)

    # VTRIM DECOUPLING
    # The capacitor lies under the storage plates, whose bottom plates are VTRIM, and stops
    # short of the VSS risers, so it adds no area. Below plates shorter than itself it stands
    # on the pump capacitors' row and rises above them. The gates' contact columns at both ends
    # rise to a met3 bar joined to the bottom plate, and each ground strip reaches a VSS riser.
    if kit in DECAP:
        gate_width, gate_length = (round(value * 1000) for value in sizes["decap"])
        drawn = decap.draw(layout, DECAP[kit], gate_width, gate_length)
        pump_caps_top = pump_row + max(heights) + mim.CAPM_MET3_ENCLOSURE
        decap_bottom = max(storage_row + round(height_um * 1000) - drawn.height, pump_caps_top + tech.DIFF_SPACE)
        decap_left = -drawn.width // 2
        via_half = tech.VIA2 // 2 + tech.VIA2_TOP_ENCLOSURE
        if drawn.width // 2 + via_half > outer - riser_half - tech.MET3_SPACE:
            raise ValueError("the VTRIM capacitor is wider than the block")
        top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(decap_left, decap_bottom)))
        inner = STORAGE_INNER + width
        low = decap_bottom + drawn.gate_spans[0][0] - via_half
        high = decap_bottom + drawn.gate_spans[-1][1] + via_half
        for column in drawn.gate_columns:
            x = decap_left + column
            side = 1 if x > 0 else -1
            left, right = sorted((side * inner, x + side * via_half))
            tech.box(top, "met3", left, low, right, high)
        ground_ys = []
        for bottom, strip_top in drawn.ground_strips:
            ground_ys.append(decap_bottom + (bottom + strip_top) // 2)
            for side in (-1, 1):
                left, right = sorted((side * outer, side * (decap_left + drawn.width)))
                tech.box(top, "met1", left, decap_bottom + bottom, right, decap_bottom + strip_top)
                tech.rail_stack(top, side * outer, ground_ys[-1])
        for x in (-outer, outer):
            riser("VSS", x, pump_vss_y, ground_ys[-1])

    # PINS
    pinned = set()
    for row, place in ((core, lambda y: y), (pump, lifted)):
        for channel, spans in enumerate(row.spans):
            for net, (low, high) in spans.items():
                if net in PORTS and net not in pinned:
                    y = place(row.track_y[channel][net])
                    half = tech.TRACK_WIDTH // 2
                    tech.pin(top, "met2", net, low, y - half, high, y + half)
                    pinned.add(net)
    for net, rail in core.rails.items():
        tech.pin(top, "met1", net, rail.left, rail.bottom, rail.right, rail.top)
    missing = set(PORTS) - pinned - set(core.rails)
    if missing:
        raise ValueError(f"ports without a pin: {sorted(missing)}")
    terminals = core.terminals + [(net, x, lifted(y)) for net, x, y in pump.terminals]
    return layout, top, terminals


def write(kit, root=Path(".")):
    layout, _, _ = draw(kit)
    path = root / "build" / "gds" / kit / "comparator.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for kit in argv or list(KITS):
        print(f"wrote {write(kit)}")


if __name__ == "__main__":
    main()

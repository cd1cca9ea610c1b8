import importlib
import sys
from pathlib import Path

import klayout.db as db

from rotrim.block.comparator import KITS, PORTS, SIZES, KitError

# FLOORPLAN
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
# Columns are on even and gates on odd column pitches.
HALF = [
    ("trim", "input", -10, "trim", 1, ["int_p", "tail"], ["TP"], "ud", {}),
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
LOGIC = [
    ("clock_n2", "latch", -20, "clock_n2", 1, ["VSS", "clock"], ["clock_bar"], "uw", {}),
    ("clock_p2", "pmos", -20, "clock_p2", 2, ["VDD", "clock", "VDD"], ["clock_bar"] * 2, "ddd", {}),
    ("clock_n1", "latch", -14, "clock_n1", 1, ["VSS", "clock_bar"], ["CLK"], "uu", {}),
    ("clock_p1", "pmos", -14, "clock_p1", 1, ["VDD", "clock_bar"], ["CLK"], "dd", {}),
    ("buffer_n1", "latch", 12, "buffer_n1", 1, ["inv_p", "VSS", "inv_n"], ["lat_p", "lat_n"], "uuu", {}),
    ("buffer_p1", "pmos", 12, "buffer_p1", 1, ["inv_p", "VDD", "inv_n"], ["lat_p", "lat_n"], "ddd", {}),
    ("buffer_n2", "latch", 18, "buffer_n2", 1, ["buf_p", "VSS", "buf_n"], ["inv_p", "inv_n"], "uuu", {}),
    ("buffer_p2", "pmos", 18, "buffer_p2", 1, ["buf_p", "VDD", "buf_n"], ["inv_p", "inv_n"], "ddd", {}),
    ("nand_n", "latch", 24, "nand_n", 1, ["OUTP", "nand_p_mid", "VSS", "nand_n_mid", "OUTN"],
     ["buf_p", "OUTN", "OUTP", "buf_n"], "uuuuu", {}),
    ("nand_p", "pmos", 24, "nand_p", 1, ["VDD", "OUTP", "VDD", "OUTN", "VDD"],
     ["buf_p", "OUTN", "OUTP", "buf_n"], "ddddd", {}),
]

# The clock output also reaches the tail gates in the lowest channel.
WIDE = {"w": {0, 2}}

TWINS = [("int_p", "int_n"), ("lat_p", "lat_n"), ("inv_p", "inv_n"), ("buf_p", "buf_n"),
         ("OUTP", "OUTN"), ("TP", "TN"), ("INP", "INN"), ("nand_p_mid", "nand_n_mid")]

RAILS = {"VSS": "down", "VDD": "up"}

# Tracks kept off neighbouring levels. The latch nodes swing apart during regeneration, so
# their coupling counts twice, and a clock or input track beside only one node of a pair
# would load or kick that side alone.
APART = [("lat_p", "lat_n"), ("lat_p", "clock"), ("lat_n", "clock"),
         ("int_p", "INP"), ("int_p", "INN"), ("int_n", "INP"), ("int_n", "INN")]


def twin(net):
    for left, right in TWINS:
        if net == left:
            return right
        if net == right:
            return left
    return net


def mirrored(strip):
    name, band, first, size, split, columns, gates, attach, ties = strip
    last = first + 2 * (len(columns) - 1)
    flipped = {len(gates) - 1 - index: "right" if side == "left" else "left" for index, side in ties.items()}
    return (name + "_right", band, -last, size, split, [twin(net) for net in reversed(columns)],
            [twin(net) for net in reversed(gates)], attach[::-1], flipped)


def floorplan():
    left = [(name + "_left", *rest) for name, *rest in HALF]
    return left + CENTRE + [mirrored(strip) for strip in HALF] + LOGIC


def strips():
    """Every strip as (name, kind, size, split, columns, gates)."""
    kinds = dict(BANDS)
    for name, band, first, size, split, columns, gates, attach, ties in floorplan():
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


def draw(kit):
    """The comparator layout for `kit`, as (layout, top cell, terminals).

    The terminals are (net, x, y) of every li1 line that leaves a strip, in top-cell nm."""
    tech = kit_module(kit)
    sizes = SIZES[kit]
    layout = tech.new_layout()
    top = layout.create_cell("comparator")
    scale = round(1 / tech.DBU / 1000)
    pitch = tech.COLUMN_PITCH
    edge = tech.CONTACT // 2 + tech.DIFF_CONTACT_ENCLOSURE
    band_index = {name: index for index, (name, _) in enumerate(BANDS)}
    kinds = [kind for _, kind in BANDS]

    # STRIPS
    placed = []
    for name, band, first, size, split, columns, gates, attach, ties in floorplan():
        if len(attach) != len(columns):
            raise ValueError(f"strip {name} has {len(columns)} columns and {len(attach)} line ends")
        width, length = sizes[size]
        finger = round(width * 1000 * scale / split)
        drawn = tech.strip(layout, kinds[band_index[band]], finger, round(length * 1000 * scale), columns, gates, ties)
        placed.append((band_index[band], first * pitch - edge, drawn, attach))

    for band in range(len(BANDS)):
        row = sorted((origin, drawn.right) for index, origin, drawn, _ in placed if index == band)
        for (origin, right), (following, _) in zip(row, row[1:]):
            if following - origin - right < tech.DIFF_SPACE:
                raise ValueError(f"strips in band {BANDS[band][0]} at {origin} and {following} nm are too close")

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
    channels = len(BANDS) - 1
    entries = [dict() for _ in range(channels)]
    for terminal in terminals:
        if isinstance(terminal.channels, str):
            continue
        for channel in terminal.channels:
            side = "below" if channel >= terminal.band else "above"
            entries[channel].setdefault(terminal.net, []).append((terminal.x, side))

    levels = []
    for channel, nets in enumerate(entries):
        tracked = {net: spots for net, spots in nets.items() if net in PORTS or len({x for x, _ in spots}) > 1}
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
            xs = [x for x, _ in spots]
            left, right = min(xs), max(xs)
            if right - left < tech.MIN_TRACK:
                middle = (left + right) // 2
                left, right = middle - tech.MIN_TRACK // 2, middle + tech.MIN_TRACK // 2
            spans[net] = (left - tech.STUB_END, right + tech.STUB_END)
        gap = -(-(2 * tech.PAD_HALF + tech.MET1_SPACE) // tech.TRACK_PITCH)
        level = pack_tracks(spans, below, tech.MET2_SPACE, gap, APART) if spans else {}
        levels.append((level, spans))

    # BANDS
    # Diffusion edge of each band: the bottom of an NMOS band, the top of a PMOS band.
    def band_strips(band):
        return [drawn for index, _, drawn, _ in placed if index == band]

    base = []
    track_y = []
    y = tech.TAP_HEIGHT + tech.TAP_GAP
    for band, kind in enumerate(BANDS):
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
                    raise ValueError(f"lines of {net} and {other} collide at x = {x} nm")

    # TRACKS AND PINS
    pinned = set()
    for channel, (level, spans) in enumerate(levels):
        for net, (low, high) in spans.items():
            y = track_y[channel][net]
            half = tech.TRACK_WIDTH // 2
            tech.box(top, "met2", low, y - half, high, y + half)
            if net in PORTS and net not in pinned:
                tech.pin(top, "met2", net, low, y - half, high, y + half)
                pinned.add(net)
    for net, rail in rails.items():
        tech.pin(top, "met1", net, rail.left, rail.bottom, rail.right, rail.top)
    missing = set(PORTS) - pinned - set(rails)
    if missing:
        raise ValueError(f"ports without a pin: {sorted(missing)}")
    return layout, top, [(terminal.net, terminal.x, absolute(terminal.band, terminal.start)) for terminal in terminals]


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

import io
import re
from collections import Counter, defaultdict

import klayout.db as db
import pytest

from rotrim.block import comparator, comparator_layout

LAYOUT_KITS = ["sky130"]


def schematic_devices(kit):
    stream = io.StringIO()
    comparator.netlist(kit, stream)
    text = stream.getvalue().replace("\n+", " ")
    devices = defaultdict(float)
    for line in text.splitlines():
        if not line.startswith("x") or "cap_mim" in line:
            continue
        words = line.split()
        drain, gate, source = words[1:4]
        kind = "n" if "nfet" in line or "nmos" in line else "p"
        width = float(re.search(r"\bw='?([0-9.]+)", line).group(1))
        length = float(re.search(r"\bl='?([0-9.]+)", line).group(1))
        devices[(kind, frozenset((drain, source)), gate, length)] += width
    return devices


def drawn_devices(kit):
    devices = defaultdict(float)
    for _, kind, size, split, columns, gates in comparator_layout.strips(kit):
        width, length = comparator.SIZES[kit][size]
        for index, gate in enumerate(gates):
            drain, source = columns[index], columns[index + 1]
            if drain == source == gate:
                continue
            devices[(kind, frozenset((drain, source)), gate, length)] += width / split
    for width, length in capacitor_gates(kit):
        devices[("n", frozenset(("VSS",)), "VTRIM", length)] += width
    return devices


def capacitor_gates(kit):
    """(width, length) in um of every poly-over-diffusion gate of the drawn VTRIM capacitor."""
    layout, top, _ = comparator_layout.draw(kit)
    tech = comparator_layout.kit_module(kit)
    gates = []
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        if not cell.name.startswith("decap_"):
            continue
        poly = db.Region(cell.begin_shapes_rec(tech.layer(layout, "poly")))
        diff = db.Region(cell.begin_shapes_rec(tech.layer(layout, "diff")))
        for gate in (poly & diff).merged().each():
            box = gate.bbox()
            gates.append((box.width() / 1000, box.height() / 1000))
    return gates


@pytest.mark.parametrize("kit", LAYOUT_KITS)
def test_floorplan_draws_every_schematic_device(kit):
    drawn = {key: round(value, 6) for key, value in drawn_devices(kit).items()}
    wanted = {key: round(value, 6) for key, value in schematic_devices(kit).items()}
    assert drawn == wanted


def schematic_capacitors(kit):
    stream = io.StringIO()
    comparator.netlist(kit, stream)
    text = stream.getvalue().replace("\n+", " ")
    sizes = {size: key for key, size in comparator.CAPS[kit].items()}
    found = Counter()
    for line in text.splitlines():
        if line.startswith("x") and "cap_mim" in line:
            words = line.split()
            width = float(re.search(r"\bw='?([0-9.]+)", line).group(1))
            length = float(re.search(r"\bl='?([0-9.]+)", line).group(1))
            found[(sizes[(width, length)], words[1], words[2])] += 1
    return found


@pytest.mark.parametrize("kit", LAYOUT_KITS)
def test_layout_draws_every_schematic_capacitor(kit):
    assert Counter(comparator_layout.capacitors()) == schematic_capacitors(kit)


def test_floorplan_check_sees_a_swapped_gate(monkeypatch):
    plan = list(comparator_layout.strips("sky130"))
    name, kind, size, split, columns, gates = plan[-1]
    plan[-1] = (name, kind, size, split, columns, list(reversed(gates)))
    monkeypatch.setattr(comparator_layout, "strips", lambda kit: plan)
    assert drawn_devices("sky130") != schematic_devices("sky130")


def test_floorplan_check_sees_a_short_capacitor(monkeypatch):
    monkeypatch.setattr(comparator_layout, "DECAP", {"sky130": 2})
    assert drawn_devices("sky130") != schematic_devices("sky130")


def core_nets():
    """Nets of the mirrored core strips; the logic beside the core is not mirrored."""
    nets = set()
    for _, _, _, _, _, columns, gates, *_ in comparator_layout.HALF + comparator_layout.CENTRE:
        nets |= set(columns) | set(gates)
    return nets | {comparator_layout.twin(net) for net in nets}


def mirror_pairs(terminals, axis, low, high):
    positions = defaultdict(Counter)
    nets = core_nets()
    for net, x, y in terminals:
        if low <= x <= high and net in nets:
            positions[net][(x, y)] += 1
    for left, right in comparator_layout.TWINS:
        mirrored = Counter({(2 * axis - x, y): count for (x, y), count in positions[left].items()})
        yield left, right, mirrored, positions[right]


def core_span():
    """The x range of the core strips' first columns, where the two halves mirror."""
    pitch = 400
    firsts = [first * pitch for _, _, first, *_ in comparator_layout.HALF + comparator_layout.CENTRE]
    reach = max(abs(x) for x in firsts)
    return -reach, reach


@pytest.mark.parametrize("kit", LAYOUT_KITS)
def test_core_halves_mirror(kit):
    _, _, terminals = comparator_layout.draw(kit)
    inputs = [x for net, x, _ in terminals if net in ("INP", "INN")]
    axis = (min(inputs) + max(inputs)) / 2
    low, high = core_span()
    checked = 0
    for left, right, mirrored, actual in mirror_pairs(terminals, axis, axis + low - 1, axis + high + 1):
        assert mirrored == actual, (left, right)
        checked += sum(actual.values())
    assert checked >= 12


def test_mirror_check_sees_a_moved_terminal():
    _, _, terminals = comparator_layout.draw("sky130")
    inputs = [x for net, x, _ in terminals if net in ("INP", "INN")]
    axis = (min(inputs) + max(inputs)) / 2
    first = next(i for i, (net, _, _) in enumerate(terminals) if net == "int_p")
    moved = list(terminals)
    net, x, y = moved[first]
    moved[first] = (net, x + 400, y)
    results = {left: mirrored == actual for left, _, mirrored, actual in mirror_pairs(moved, axis, -10**9, 10**9)}
    assert results["int_p"] is False


def test_unknown_kit_has_no_layout():
    with pytest.raises(comparator.KitError, match="unknown kit 'nokit'"):
        comparator_layout.draw("nokit")


# TRACK PACKING
def test_tracks_keep_their_order_and_gap():
    spans = {"low": (0, 1000), "high": (0, 1000), "free": (2000, 3000)}
    level = comparator_layout.pack_tracks(spans, {("low", "high")}, 140, 2)
    assert level["high"] - level["low"] == 2
    assert level["free"] == 0
    level = comparator_layout.pack_tracks(spans, {("high", "low")}, 140, 2)
    assert level["low"] - level["high"] == 2


def test_apart_tracks_skip_a_level_only_where_they_overlap():
    spans = {"a": (0, 1000), "b": (500, 1500), "c": (1200, 2000)}
    level = comparator_layout.pack_tracks(spans, set(), 140, 2, [("a", "b")])
    assert abs(level["a"] - level["b"]) >= 2
    apart = comparator_layout.pack_tracks({"a": (0, 1000), "b": (1200, 2000)}, set(), 140, 2, [("a", "b")])
    assert apart == {"a": 0, "b": 0}


def test_track_cycle_is_refused():
    spans = {"a": (0, 1000), "b": (0, 1000)}
    with pytest.raises(ValueError, match="cycle"):
        comparator_layout.pack_tracks(spans, {("a", "b"), ("b", "a")}, 140, 2)


def test_lines_that_collide_are_refused(monkeypatch):
    # The first clock inverter moved next to the core puts its VSS line through a trim device.
    moved = [(name, band, -8 if name == "clock_n1" else first, *rest)
             for name, band, first, *rest in comparator_layout.LOGIC]
    monkeypatch.setattr(comparator_layout, "LOGIC", moved)
    with pytest.raises(ValueError, match="collide"):
        comparator_layout.draw("sky130")


def test_strips_too_close_are_refused(monkeypatch):
    moved = [(name, band, -16 if name == "clock_n2" else first, *rest)
             for name, band, first, *rest in comparator_layout.LOGIC]
    monkeypatch.setattr(comparator_layout, "LOGIC", moved)
    with pytest.raises(ValueError, match="too close"):
        comparator_layout.draw("sky130")


@pytest.mark.parametrize("length, stride", [(150, 1), (520, 1), (530, 2), (800, 2), (1400, 3)])
def test_gate_stride_keeps_the_contact_space(length, stride):
    from rotrim.kit import sky130
    assert sky130.gate_stride(length) == stride
    reach = stride * sky130.COLUMN_PITCH - length // 2 - sky130.CONTACT // 2
    assert reach >= sky130.GATE_CONTACT_SPACE


def circuit_under_plates(layout, top, quiet=()):
    """Area in nm2 of every device or routing layer below met3 that a MiM plate covers.

    Shapes inside the cells named in `quiet` are left out."""
    tech = comparator_layout.kit_module("sky130")

    def region(name):
        shapes = top.begin_shapes_rec(tech.layer(layout, name))
        shapes.unselect_cells([cell.cell_index() for cell in layout.each_cell() if cell.name in quiet])
        return db.Region(shapes).merged()

    plates = region("capm")
    if plates.is_empty():
        raise ValueError("the layout has no MiM plate")
    covered = {}
    for name in ("diff", "tap", "poly", "li1", "met1", "met2"):
        overlap = plates & region(name)
        if not overlap.is_empty():
            covered[name] = overlap.area()
    return covered


def decap_cells(layout):
    return {cell.name for cell in layout.each_cell() if cell.name.startswith("decap_")}


@pytest.mark.parametrize("kit", LAYOUT_KITS)
def test_plates_stand_over_no_circuit_but_the_vtrim_capacitor(kit):
    # Design review D2: a switching track under a plate costs energy, so nothing below met3
    # lies under a plate but the VTRIM capacitor, whose two nets never switch (its gates are
    # read from the drawn cell by test_floorplan_draws_every_schematic_device, its nets by LVS).
    layout, top, _ = comparator_layout.draw(kit)
    quiet = decap_cells(layout)
    assert len(quiet) == 1
    assert circuit_under_plates(layout, top, quiet) == {}
    assert set(circuit_under_plates(layout, top)) == {"diff", "tap", "poly", "li1", "met1"}


def test_plate_check_sees_a_track_under_a_plate():
    layout, top, _ = comparator_layout.draw("sky130")
    tech = comparator_layout.kit_module("sky130")
    plate = next(iter(db.Region(top.begin_shapes_rec(tech.layer(layout, "capm"))).merged().each()))
    centre = plate.bbox().center()
    tech.box(top, "met2", centre.x - 100, centre.y - 100, centre.x + 100, centre.y + 100)
    assert circuit_under_plates(layout, top, decap_cells(layout)) == {"met2": 200 * 200}


def test_plate_check_refuses_a_layout_without_plates():
    layout, top, _ = comparator_layout.draw("sky130")
    tech = comparator_layout.kit_module("sky130")
    layout.clear_layer(tech.layer(layout, "capm"))
    for cell in layout.each_cell():
        cell.clear(tech.layer(layout, "capm"))
    with pytest.raises(ValueError, match="no MiM plate"):
        circuit_under_plates(layout, top)

import klayout.db as db
import pytest

from rotrim.block import comparator, comparator_layout
from rotrim.kit.sky130 import layer, new_layout
from rotrim.prim import decap


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), name))).merged()


def gate_area_um2(cell):
    return (region(cell, "poly") & region(cell, "diff")).area() / 1e6


@pytest.mark.parametrize("rows, width, length", [(2, 3000, 1000), (4, 97000, 8500), (6, 1000, 2000)])
def test_gate_area_is_rows_width_length(rows, width, length):
    layout = new_layout()
    drawn = decap.draw(layout, rows, width, length)
    assert gate_area_um2(drawn.cell) == pytest.approx(rows * width * length / 1e6)
    assert region(drawn.cell, "diff").count() == rows
    assert region(drawn.cell, "tap").count() == rows // 2
    assert len(drawn.gate_spans) == rows and len(drawn.ground_strips) == rows * 5 // 2


def test_strips_and_columns_stay_inside():
    layout = new_layout()
    drawn = decap.draw(layout, 4, 5000, 2000)
    bounds = (region(drawn.cell, "diff") + region(drawn.cell, "poly")).bbox()
    assert drawn.width == bounds.right and drawn.height == bounds.top and bounds.bottom == 0
    strips = sorted(drawn.ground_strips)
    assert all(top < next_bottom for (_, top), (next_bottom, _) in zip(strips, strips[1:]))
    assert all(0 < column < drawn.width for column in drawn.gate_columns)
    vias = region(drawn.cell, "via2")
    for low, high in drawn.gate_spans:
        for column in drawn.gate_columns:
            assert not (vias & db.Region(db.Box(column - 1, low, column + 1, high))).is_empty()


def test_one_cell_per_size():
    layout = new_layout()
    first = decap.draw(layout, 2, 4000, 1000)
    again = decap.draw(layout, 2, 4000, 1000)
    other = decap.draw(layout, 2, 4000, 2000)
    assert first.cell.cell_index() == again.cell.cell_index() != other.cell.cell_index()


def test_odd_rows_are_refused():
    with pytest.raises(ValueError, match="pairs"):
        decap.draw(new_layout(), 3, 4000, 1000)


def test_block_capacitor_matches_the_schematic():
    layout, top, _ = comparator_layout.draw("sky130")
    width, length = comparator.SIZES["sky130"]["decap"]
    cells = [cell for cell in layout.each_cell() if cell.name.startswith("decap_")]
    assert len(cells) == 1
    assert gate_area_um2(cells[0]) == pytest.approx(comparator.DECAP["sky130"] * width * length)


def test_block_capacitor_lies_under_the_storage_plates(monkeypatch):
    layout, top, _ = comparator_layout.draw("sky130")
    instance = next(inst for inst in top.each_inst() if inst.cell.name.startswith("decap_"))
    placed = region(instance.cell, "diff").transformed(instance.trans).bbox()
    storage = [plate.bbox() for plate in region(top, "capm").each() if plate.bbox().width() > 30000]
    assert len(storage) == 2
    assert min(box.bottom for box in storage) <= placed.bottom
    assert placed.top <= max(box.top for box in storage)
    monkeypatch.delitem(comparator.DECAP, "sky130")
    bare_layout, bare, _ = comparator_layout.draw("sky130")
    assert top.bbox() == bare.bbox()


def test_capacitor_wider_than_the_block_is_refused(monkeypatch):
    monkeypatch.setitem(comparator.SIZES["sky130"], "decap", (104.0, 8.5))
    with pytest.raises(ValueError, match="wider than the block"):
        comparator_layout.draw("sky130")

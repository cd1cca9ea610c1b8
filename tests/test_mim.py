import json
from pathlib import Path

import klayout.db as db
import launch
import pytest

from rotrim.kit.sky130 import new_layout, snap
from rotrim.prim import mim

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
GDS = ROOT / "build" / "gds" / "sky130"
SIDES = [37.0, 11.7, 6.6, 1.0]


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(mim.layer(cell.layout(), name))).merged()


def place(top, drawn, x, y):
    top.insert(db.CellInstArray(drawn.cell.cell_index(), db.Trans(x, y)))


def centred(x, y, size):
    half = size // 2
    return db.Box(x - half, y - half, x + half, y + half)


# GEOMETRY
@pytest.mark.parametrize("side", SIDES)
def test_capm_is_exactly_the_size_asked(side):
    layout = new_layout()
    drawn = mim.draw(layout, side, side)
    capm = region(drawn.cell, "capm")
    nanometres = round(side * 1000)
    assert capm.count() == 1 and capm.is_box()
    assert capm.bbox() == db.Box(0, 0, nanometres, nanometres) == drawn.capm


def test_rectangle_keeps_width_along_x():
    layout = new_layout()
    drawn = mim.draw(layout, 6.6, 2.0)
    assert drawn.cell.name == "mim_w6p6_l2p0"
    assert region(drawn.cell, "capm").bbox() == db.Box(0, 0, 6600, 2000)


@pytest.mark.parametrize("side", SIDES)
def test_plates_enclose_the_capm_by_the_rule(side):
    layout = new_layout()
    drawn = mim.draw(layout, side, side)
    capm, bottom, top = (region(drawn.cell, name) for name in ("capm", "met3", "met4"))
    assert (capm - bottom).is_empty()
    assert bottom.enclosing_check(capm, mim.CAPM_MET3_ENCLOSURE).is_empty()
    assert bottom.bbox() == drawn.bottom == drawn.capm.enlarged(mim.CAPM_MET3_ENCLOSURE, mim.CAPM_MET3_ENCLOSURE)
    assert top.bbox() == drawn.top
    assert (top - capm).is_empty()


@pytest.mark.parametrize("side", SIDES)
def test_top_plate_contacts_meet_the_rules(side):
    layout = new_layout()
    drawn = mim.draw(layout, side, side)
    capm, vias, top = (region(drawn.cell, name) for name in ("capm", "via3", "met4"))
    assert vias.count() == len(drawn.columns) * len(drawn.rows) >= 4
    assert all(via.bbox().width() == via.bbox().height() == mim.VIA3 for via in vias.each())
    assert (vias - capm).is_empty()
    assert capm.enclosing_check(vias, mim.CAPM_VIA3_ENCLOSURE).is_empty()
    assert vias.space_check(mim.VIA3_SPACE).is_empty()
    assert (vias - top).is_empty()
    assert top.enclosing_check(vias, mim.VIA3_MET4_ENCLOSURE).is_empty()


def test_cell_is_reused_for_the_same_size():
    layout = new_layout()
    first = mim.draw(layout, 37.0, 37.0)
    again = mim.draw(layout, 37, 37)
    other = mim.draw(layout, 11.7, 11.7)
    assert first.cell.name == "mim_w37p0_l37p0"
    assert again.cell.cell_index() == first.cell.cell_index()
    assert other.cell.cell_index() != first.cell.cell_index()
    assert (again.capm, again.bottom, again.top) == (first.capm, first.bottom, first.top)
    assert region(first.cell, "via3").count() == region(again.cell, "via3").count()
    assert layout.cells() == 2


@pytest.mark.parametrize("width, length", [(6.6025, 6.6), (0.995, 1.0), (40.005, 10.0)])
def test_unusable_sizes_are_refused(width, length):
    with pytest.raises(ValueError):
        mim.draw(new_layout(), width, length)


# VIA STACKS
def test_via2_landing_meets_the_rules():
    layout = new_layout()
    cell = layout.create_cell("landing")
    mim.via2_landing(cell, 1000, 1000)
    met2, via2, met3 = (region(cell, name) for name in ("met2", "via2", "met3"))
    assert via2.bbox() == centred(1000, 1000, mim.VIA2)
    assert met2.bbox() == centred(1000, 1000, mim.VIA2_MET2_PAD)
    assert met2.enclosing_check(via2, mim.VIA2_MET2_ENCLOSURE).is_empty()
    assert met3.enclosing_check(via2, mim.VIA2_MET3_ENCLOSURE).is_empty()
    assert met3.area() >= 240000


def test_via3_landing_meets_the_rules():
    layout = new_layout()
    cell = layout.create_cell("landing")
    mim.via3_landing(cell, 1000, 1000)
    met3, via3, met4 = (region(cell, name) for name in ("met3", "via3", "met4"))
    assert via3.bbox() == centred(1000, 1000, mim.VIA3)
    assert met3.enclosing_check(via3, mim.VIA3_MET3_ENCLOSURE).is_empty()
    assert met4.enclosing_check(via3, mim.VIA3_MET4_ENCLOSURE).is_empty()
    assert met3.area() >= 240000 and met4.area() >= 240000


# SIGN-OFF LAYOUTS
def draw_pair(path):
    """6.6 um (A to B) and 1.0 um (C to B) capacitors whose bottom plates share a met3 strap."""
    layout = new_layout()
    top = layout.create_cell("mim_test")
    big = mim.draw(layout, 6.6, 6.6)
    small = mim.draw(layout, 1.0, 1.0)
    shift = big.width + mim.CAPM_SPACE
    place(top, big, 0, 0)
    place(top, small, shift, 0)

    # B down to met2 between the capacitors
    strap = db.Box(big.bottom.right, 100, shift + small.bottom.left, 600)
    mim.shape(top, "met3", strap)
    x, y = snap(strap.center().x), strap.center().y
    mim.via2_landing(top, x, y)
    pad = centred(x, y, mim.VIA2_MET2_PAD)
    mim.pin(top, "met2", "B", pad)
    keepouts = db.Region(big.met2_keepout) + db.Region(small.met2_keepout.moved(shift, 0))
    assert (db.Region(pad) & keepouts).is_empty()

    # A on the large top plate
    mim.pin(top, "met4", "A", big.top)

    # C down to met3 above the small capacitor
    x = shift + small.width // 2
    y = small.length + mim.CAPM_MET3_SPACE + mim.VIA3_MET3_PAD // 2
    half = mim.VIA3_MET4_PAD // 2
    mim.shape(top, "met4", db.Box(x - half, small.top.center().y, x + half, y + half))
    mim.via3_landing(top, x, y)
    mim.pin(top, "met3", "C", centred(x, y, mim.VIA3_MET3_PAD))
    layout.write(str(path))


def draw_spacing(path, gap):
    """A 37 um capacitor with its top plate net A on a met3 line gap nm from the capm."""
    layout = new_layout()
    top = layout.create_cell("mim_spacing")
    cap = mim.draw(layout, 37.0, 37.0)
    place(top, cap, 0, 0)

    # A beside the capacitor
    line = db.Box(cap.capm.right + gap, 0, cap.capm.right + gap + mim.VIA3_MET3_PAD, cap.capm.top)
    mim.shape(top, "met3", line)
    x, y = line.center().x, cap.capm.center().y
    half = mim.VIA3_MET4_PAD // 2
    mim.via3_landing(top, x, y)
    mim.shape(top, "met4", db.Box(cap.top.right - 1000, y - half, x + half, y + half))
    mim.pin(top, "met4", "A", cap.top)

    # B down to met2 at the edge of the keepout
    x = cap.capm.left - mim.CAPM_MET2_SPACE - mim.VIA2_MET2_PAD // 2
    y = 500
    mim.shape(top, "met3", db.Box(x - mim.VIA2_MET3_PAD // 2, 0, cap.bottom.left, 1000))
    mim.via2_landing(top, x, y)
    mim.pin(top, "met2", "B", centred(x, y, mim.VIA2_MET2_PAD))
    layout.write(str(path))


@pytest.fixture(scope="module")
def layouts():
    GDS.mkdir(parents=True, exist_ok=True)
    paths = {
        "pair": GDS / "mim_test.gds",
        "spacing": GDS / "mim_spacing.gds",
        "close": GDS / "mim_spacing_close.gds",
    }
    draw_pair(paths["pair"])
    draw_spacing(paths["spacing"], mim.CAPM_MET3_SPACE)
    draw_spacing(paths["close"], mim.CAPM_MET3_SPACE - 5)
    return paths


def signoff(config, checks, out, *options):
    """Runs signoff on the checks; returns its last line and the checks of report.json."""
    report = out / "report.json"
    report.unlink(missing_ok=True)
    command = ["signoff", "run", str(config), "--only", checks, "--out", str(out), *options]
    result = launch.run(command, ROOT, 600)
    lines = result.stdout.strip().splitlines()
    assert lines and report.exists(), result.stdout + result.stderr
    return lines[-1], json.loads(report.read_text())


def assert_passed(last, report, checks):
    assert last.startswith("SIGNOFF PARTIAL"), last
    assert report["verdict"] == "PARTIAL"
    for check in checks:
        assert report["checks"][check]["status"] == "pass", report["checks"][check]
        assert report["checks"][check]["items"]
        assert all(item["status"] == "pass" for item in report["checks"][check]["items"])


# SIGN-OFF
def test_pair_passes_drc_and_lvs(layouts):
    out = ROOT / "build" / "signoff" / "mim_sky130"
    last, report = signoff(CASES / "mim_sky130.toml", "drc,lvs", out)
    assert_passed(last, report, ["drc", "lvs"])
    assert "build/gds/sky130/mim_test.gds" in report["inputs"]


def test_swapped_plates_fail_lvs(layouts, tmp_path):
    schematic = tmp_path / "swapped.spice"
    schematic.write_text((CASES / "mim_test.spice").read_text().replace("xbig A B", "xbig B A"))
    last, report = signoff(CASES / "mim_sky130.toml", "lvs", tmp_path / "run", "-D", f"schematic={schematic}")
    assert last.startswith("SIGNOFF FAIL"), last
    assert report["checks"]["lvs"]["status"] == "fail"
    assert "top plate" in report["checks"]["lvs"]["items"][0]["text"]


def test_met3_at_the_documented_spacing_passes(layouts):
    out = ROOT / "build" / "signoff" / "mim_spacing"
    last, report = signoff(CASES / "mim_spacing.toml", "drc,lvs", out)
    assert_passed(last, report, ["drc", "lvs"])
    assert "build/gds/sky130/mim_spacing.gds" in report["inputs"]


def test_met3_one_step_closer_fails_drc(layouts, tmp_path):
    last, report = signoff(CASES / "mim_spacing.toml", "drc", tmp_path / "run",
                           "-D", "layout=build/gds/sky130/mim_spacing_close.gds")
    assert last.startswith("SIGNOFF FAIL"), last
    failed = {item["name"].split("/")[-1] for item in report["checks"]["drc"]["items"] if item["status"] == "fail"}
    assert failed == {"capm.2b_a", "capm.11"}

import math
import tomllib

import pytest
from printed import read_values
from test_cal_bench import (BENCHES, ROOT, Job, Stage, budget, edited, every_stage, inlined, queued, simulate,
                            stage_ends, stages, trim_report)

DECK = BENCHES / "cases.sp"
CONFIG = ROOT / "tests" / "cases" / "cases_bench.toml"
EVERY_STAGE = every_stage(DECK.read_text())
NEAR = tuple(stage for stage in EVERY_STAGE if stage.startswith("near_"))
# No test here reads the protocol's figures, which print the defaults of a stage that did not run.
RUN_STAGES = tuple(stage for stage in EVERY_STAGE if stage != "protocol")
INSIDE_MV = 2
# The stage report prints six digits, 0.05 uV at an end.
LEVEL_TOLERANCE_MV = 1e-3


def misplaced(ends):
    """The near-end stages whose held input does not lie INSIDE_MV from the trip point of their end
    toward mid-trim's."""
    found = []
    mid = ends["mid_trim"].trip
    for stage in NEAR:
        end = ends["to_top" if stage.startswith("near_top") else "to_bottom"].trip
        level = ends[stage].level
        inside = 1e3 * abs(level - end)
        if not ((level - end) * (mid - end) > 0 and abs(inside - INSIDE_MV) <= LEVEL_TOLERANCE_MV):
            found.append(f"{stage} holds {1e3 * level:.4f} mV against an end at {1e3 * end:.4f} mV"
                         f" and mid-trim at {1e3 * mid:.4f} mV")
    return found


def largest_near(figures):
    """What residual_near_mv should read: the largest residual of the near-end stages."""
    residuals = [figures[f"residual_{stage}_mv"] for stage in NEAR]
    if not all(map(math.isfinite, residuals)):
        raise ValueError(f"a near-end residual is not a number: {residuals}")
    return max(residuals)


def bench_runs(folder):
    deck = edited(inlined(DECK.read_text()), stages(*RUN_STAGES), trim_report())
    return {"cases": Job(budget(deck), simulate, (deck, "tt", CONFIG, "cases"))}


@pytest.fixture(scope="module")
def runs(request):
    return queued(request)


# BENCH CASES AT TT
def test_every_figure_is_printed(runs):
    run = runs["cases"].result()
    rows = tomllib.loads(CONFIG.read_text())["spec"]
    assert set(run.values) == {row["figure"].split(".", 1)[1] for row in rows}
    assert set(stage_ends(run.text)) == set(RUN_STAGES)


def test_near_end_inputs_lie_inside_the_ends(runs):
    assert misplaced(stage_ends(runs["cases"].result().text)) == []


def test_near_residuals_are_read_from_their_held_inputs(runs):
    run = runs["cases"].result()
    ends = stage_ends(run.text)
    for stage in NEAR:
        expected = 1e3 * abs(ends[stage].trip - ends[stage].level)
        assert run.values[f"residual_{stage}_mv"] == pytest.approx(expected, abs=LEVEL_TOLERANCE_MV), stage


def test_residual_near_is_the_largest(runs):
    figures = runs["cases"].result().values
    assert figures["residual_near_mv"] == largest_near(figures)


# THE CHECKS
def report(**levels):
    """A stage report with ends at +-33.36 mV about mid-trim at 0.01 mV and every held input 2 mV inside."""
    read = {"mid_trim": Stage(1e-5, 0, 1, 1), "to_top": Stage(0.03336, 0.2, 0.73, 1.26),
            "to_bottom": Stage(-0.03336, -0.2, 1.26, 0.73)}
    for stage in NEAR:
        level = 0.03136 if stage.startswith("near_top") else -0.03136
        read[stage] = Stage(level + 1e-4, levels.get(stage, level), 1, 1)
    return read


def test_inputs_2_mv_inside_pass():
    assert misplaced(report()) == []


@pytest.mark.parametrize("stage, level", [
    ("near_top", 0.031358),
    ("near_top_refresh_down", 0.031362),
    ("near_bottom", -0.031358),
    ("near_bottom_up", -0.031362),
    ("near_top_down", 0.03536),
    ("near_bottom_refresh_up", -0.03536),
    ("near_top", float("nan")),
])
def test_an_input_2_uv_off_or_outside_the_end_fails(stage, level):
    found = misplaced(report(**{stage: level}))
    assert len(found) == 1 and found[0].startswith(stage)


def test_an_end_on_the_wrong_side_of_mid_trim_fails():
    moved = report()
    moved["mid_trim"] = Stage(0.04, 0, 1, 1)
    assert len(misplaced(moved)) == len(NEAR) // 2


def test_a_missing_stage_fails():
    cut = report()
    del cut["near_bottom_refresh_down"]
    with pytest.raises(KeyError):
        misplaced(cut)


def residuals(**changed):
    figures = {f"residual_{stage}_mv": 0.1 * (index + 1) for index, stage in enumerate(NEAR)}
    figures.update(changed)
    return figures


@pytest.mark.parametrize("stage", [NEAR[0], NEAR[-1]])
def test_the_largest_residual_is_found_first_or_last(stage):
    assert largest_near(residuals(**{f"residual_{stage}_mv": 2.5})) == 2.5


def test_the_largest_of_unequal_residuals_is_found_in_either_order():
    assert largest_near(residuals()) == pytest.approx(0.1 * len(NEAR))
    reversed_order = {f"residual_{stage}_mv": 0.1 * (len(NEAR) - index) for index, stage in enumerate(NEAR)}
    assert largest_near(reversed_order) == pytest.approx(0.1 * len(NEAR))


def test_a_missing_or_garbled_residual_fails():
    figures = residuals()
    del figures[f"residual_{NEAR[3]}_mv"]
    with pytest.raises(KeyError):
        largest_near(figures)
    with pytest.raises(ValueError):
        largest_near(residuals(**{f"residual_{NEAR[0]}_mv": float("nan")}))


# THE TABLE
def table(tmp_path, values):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},tt,{value},mV,schematic\n" for row, value in values.items()))
    return read_values(tmp_path / "values.csv", CONFIG)


def every_row():
    return {row["name"]: 1.0 for row in tomllib.loads(CONFIG.read_text())["spec"]}


def test_every_figure_of_the_table_is_read(tmp_path):
    assert len(table(tmp_path, every_row())) == len(every_row())


@pytest.mark.parametrize("row", ["native", "residual_near", "energy"])
@pytest.mark.parametrize("value", [None, "", "garbled", "nan"])
def test_a_missing_or_garbled_figure_fails(tmp_path, row, value):
    values = every_row()
    if value is None:
        del values[row]
    else:
        values[row] = value
    with pytest.raises(ValueError):
        table(tmp_path, values)

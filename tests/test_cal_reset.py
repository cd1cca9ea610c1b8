import pytest
from test_cal_bench import DECK, ROOT, Job, budget, edited, inlined, patched_deck, planted, queued, simulate, stages

SHORT_RESET = ROOT / "tests" / "cases" / "cal_short_reset.patch"
STAGES = ("power_up", "mid_trim", "fine_up", "fine_down", "coarse_up", "coarse_down")
# Either sign left a trim that the short reset did not clear, the native offset reading 1.2 mV
# short of the planted 15 mV, so the short deck runs one.
PLANTED_MV = {"mended": (0, 15, -15), "short": (0, 15)}
NATIVE_TOLERANCE_MV = 0.1
STEP_TOLERANCE_MV = 0.05
STEPS = ("fine_up_mv", "fine_down_mv", "coarse_up_mv", "coarse_down_mv")


def disagreements(readings):
    """What the runs with a planted input offset read apart from the run without one.

    `readings` maps the planted offset in mV (0 and at least one other) to the figures of a run.
    The native offset must move by the planted value, and every step must stay, because the trim
    that mid-trim starts from is the same whatever the input offset."""
    found = []
    base = readings[0]
    for planted_mv, figures in sorted(readings.items()):
        if planted_mv == 0:
            continue
        moved = figures["native_mv"] - base["native_mv"]
        if not abs(moved - planted_mv) <= NATIVE_TOLERANCE_MV:
            found.append(f"native offset moved {moved:.3f} mV for a planted {planted_mv} mV")
        for step in STEPS:
            apart = figures[step] - base[step]
            if not abs(apart) <= STEP_TOLERANCE_MV:
                found.append(f"{step} {figures[step]:.3f} mV with {planted_mv} mV planted, {base[step]:.3f} mV without")
    return found


def bench_runs(folder):
    decks = {"mended": inlined(DECK.read_text()), "short": patched_deck(folder / "patch", SHORT_RESET)}
    runs = {}
    for name, text in decks.items():
        for planted_mv in PLANTED_MV[name]:
            deck = edited(text, stages(*STAGES), planted(planted_mv))
            runs[f"{name}_{planted_mv}"] = Job(budget(deck), simulate, (deck, "ss_cold"))
    return runs


@pytest.fixture(scope="module")
def runs(request):
    return queued(request)


def deck_readings(runs, name):
    return {planted_mv: runs[f"{name}_{planted_mv}"].result().values for planted_mv in PLANTED_MV[name]}


# BENCH CAL AT SS_COLD
def test_mended_deck_reads_the_same_trim_with_any_input_offset(runs):
    assert disagreements(deck_readings(runs, "mended")) == []


def test_short_reset_is_caught(runs):
    assert disagreements(deck_readings(runs, "short")) != []


# THE CHECK ITSELF
def figures(native, fine_up=0.3, fine_down=0.3, coarse_up=6.0, coarse_down=6.0):
    return {"native_mv": native, "fine_up_mv": fine_up, "fine_down_mv": fine_down,
            "coarse_up_mv": coarse_up, "coarse_down_mv": coarse_down}


def test_agreement_within_the_tolerances_passes():
    found = disagreements({0: figures(-0.5), 15: figures(14.41, fine_down=0.34), -15: figures(-15.41, coarse_up=5.96)})
    assert found == []


@pytest.mark.parametrize("planted_mv, native", [(15, 14.61), (15, 14.39), (-15, -15.39), (-15, -15.61)])
def test_native_offset_just_past_the_tolerance_fails(planted_mv, native):
    found = disagreements({0: figures(-0.5), planted_mv: figures(native)})
    assert len(found) == 1 and "native offset" in found[0]


@pytest.mark.parametrize("step", STEPS)
@pytest.mark.parametrize("sign", (1, -1))
def test_step_just_past_the_tolerance_fails(step, sign):
    base = figures(0.0)
    moved = figures(15.0, **{step.removesuffix("_mv"): base[step] + sign * 0.051})
    found = disagreements({0: base, 15: moved})
    assert len(found) == 1 and found[0].startswith(step)


def test_the_step_without_offset_may_be_the_larger_or_the_smaller():
    larger = disagreements({0: figures(0.0, fine_down=2.5), 15: figures(15.0)})
    smaller = disagreements({0: figures(0.0), 15: figures(15.0, fine_down=2.5)})
    assert len(larger) == 1 and len(smaller) == 1


@pytest.mark.parametrize("broken", [
    {15: figures(15.0)},
    {0: figures(0.0), 15: {"native_mv": 15.0}},
    {0: figures(0.0), 15: figures(float("nan"))},
    {0: figures(0.0), 15: figures(15.0, coarse_down=float("nan"))},
])
def test_missing_or_garbled_figures_fail(broken):
    try:
        found = disagreements(broken)
    except KeyError:
        return
    assert found != []


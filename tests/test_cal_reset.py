import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import pytest
from test_cal_bench import DECK, DUT, DUT_LINE, ROOT, simulate

SHORT_RESET = ROOT / "tests" / "cases" / "cal_short_reset.patch"
STAGES = "set stages = ( power_up mid_trim fine_up fine_down coarse_up coarse_down )"
PLANTED_MV = (0, 15, -15)
NATIVE_TOLERANCE_MV = 0.1
STEP_TOLERANCE_MV = 0.05
STEPS = ("fine_up_mv", "fine_down_mv", "coarse_up_mv", "coarse_down_mv")
CORES = 3


def patched_deck(folder, patch):
    """The text of a copy of bench cal with `patch` applied; a patch that no longer applies fails."""
    copy = folder / "copy"
    (copy / "benches" / "comparator").mkdir(parents=True, exist_ok=True)
    shutil.copy(DECK, copy / "benches" / "comparator" / "cal.sp")
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (copy / "benches" / "comparator" / "cal.sp").read_text()


def disagreements(readings):
    """What the runs with a planted input offset read apart from the run without one.

    `readings` maps the planted offset in mV (0 and at least one other) to the figures of a run.
    The native offset must move by the planted value, and every step must stay, because the trim
    that mid-trim starts from is the same whatever the input offset."""
    found = []
    base = readings[0]
    for planted, figures in sorted(readings.items()):
        if planted == 0:
            continue
        moved = figures["native_mv"] - base["native_mv"]
        if not abs(moved - planted) <= NATIVE_TOLERANCE_MV:
            found.append(f"native offset moved {moved:.3f} mV for a planted {planted} mV")
        for step in STEPS:
            apart = figures[step] - base[step]
            if not abs(apart) <= STEP_TOLERANCE_MV:
                found.append(f"{step} {figures[step]:.3f} mV with {planted} mV planted, {base[step]:.3f} mV without")
    return found


def split_offset(millivolts):
    """An input offset of `millivolts`, half in series with each input.

    A source on INP alone puts the trip point half the offset away from the common mode, and at
    ss_cold that alone moved both coarse steps by 9 %."""
    half = millivolts / 2
    lines = f"voffset_p SHIFTED_P INP dc {half}m\nvoffset_n SHIFTED_N INN dc {-half}m\n"
    return (DUT_LINE, lines + DUT.replace("INP INN", "SHIFTED_P SHIFTED_N"))


def cut(planted):
    # Every stage keeps its figures, so the cut list is set after they are made.
    edits = [(r"^(\* STATE)$", STAGES + "\n\\1")]
    if planted:
        edits.append(split_offset(planted))
    return edits


@pytest.fixture(scope="module")
def readings(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reset")
    decks = {"mended": DECK.read_text(), "short": patched_deck(folder, SHORT_RESET)}
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        started = {
            (name, planted): pool.submit(simulate, folder / f"{name}_{planted}", *cut(planted),
                                         corner="ss_cold", text=text)
            for name, text in decks.items() for planted in PLANTED_MV
        }
        yield {key: future.result().values for key, future in started.items()}


def deck_readings(readings, name):
    return {planted: readings[(name, planted)] for planted in PLANTED_MV}


# BENCH CAL AT SS_COLD
def test_mended_deck_reads_the_same_trim_with_any_input_offset(readings):
    assert disagreements(deck_readings(readings, "mended")) == []


def test_short_reset_is_caught(readings):
    assert disagreements(deck_readings(readings, "short")) != []


# THE CHECK ITSELF
def figures(native, fine_up=0.3, fine_down=0.3, coarse_up=6.0, coarse_down=6.0):
    return {"native_mv": native, "fine_up_mv": fine_up, "fine_down_mv": fine_down,
            "coarse_up_mv": coarse_up, "coarse_down_mv": coarse_down}


def test_agreement_within_the_tolerances_passes():
    found = disagreements({0: figures(-0.5), 15: figures(14.41, fine_down=0.34), -15: figures(-15.41, coarse_up=5.96)})
    assert found == []


@pytest.mark.parametrize("planted, native", [(15, 14.61), (15, 14.39), (-15, -15.39), (-15, -15.61)])
def test_native_offset_just_past_the_tolerance_fails(planted, native):
    found = disagreements({0: figures(-0.5), planted: figures(native)})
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

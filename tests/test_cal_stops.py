import re
from concurrent.futures import ThreadPoolExecutor

import launch
from test_cal_bench import CONFIG, DECK, ROOT
from test_cal_reset import patched_deck

SHORT_STOP = ROOT / "tests" / "cases" / "cal_short_stop.patch"
# Two single pump steps, which start no transient of their own, so the closing decision-time and
# energy cycles follow soon after the stages in the power-up transient.
CUT = (r"^(let cycles = 1)$", "set stages = ( fine_up fine_down )\n\\1")
STOPPED = "transients ended before their stop time and no figure is printed"


def run_cut(folder, text):
    """The log of bench cal cut to two pump steps, on the schematic at tt."""
    text, count = re.subn(CUT[0], CUT[1], text, flags=re.MULTILINE)
    assert count == 1, "the deck no longer holds exactly one 'let cycles = 1'"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cal.sp"
    deck.write_text(text)
    command = [
        "signoff", "sim", str(CONFIG), "cal", "--schematic", "--corner", "tt", "--samples", "0",
        "--seed", "1", "-D", f"deck={deck}", "--out", str(folder / "run"),
    ]
    launch.run(command, ROOT, 1200)
    return (folder / "run" / "spec" / "cal" / "tt" / "run.log").read_text()


def test_a_transient_that_ends_short_prints_no_figure(tmp_path):
    """Bench cal prints its figures, and the same cut copy with a transient that ends before the
    closing cycles (the deliberate test bug of tests/cases/cal_short_stop.patch) prints none."""
    short = patched_deck(tmp_path / "short", SHORT_STOP)
    with ThreadPoolExecutor(2) as pool:
        whole, cut_short = pool.map(lambda job: run_cut(*job),
                                    ((tmp_path / "whole", DECK.read_text()), (tmp_path / "short", short)))
    assert STOPPED not in whole
    assert re.search(r"(?m)^energy_fj = \S+$", whole)
    assert STOPPED in cut_short
    assert not re.search(r"(?m)^\w+_mv = ", cut_short)
    assert not re.search(r"(?m)^energy_fj = ", cut_short)

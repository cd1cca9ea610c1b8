import re

import pytest
from test_cal_bench import (DECK, ROOT, Job, budget, edited, inlined, patched_deck, queued, run_log, stage_row, stages,
                            timed)

SHORT_STOP = ROOT / "tests" / "cases" / "cal_short_stop.patch"
# mid_trim alone, closing with decision time and energy: its bisection leaves fewer unused cycles
# of the transient's budget than the 20 of the toggling sequence.
CUT = (stage_row("mid_trim", timing="1"), *timed("mid_trim"), stages("mid_trim"))
STOPPED = "transients ended before their stop time and no figure is printed"


def logged(folder, text):
    return run_log(folder, text)[1]


def bench_runs(folder):
    decks = {"whole": inlined(DECK.read_text()), "short": patched_deck(folder / "patch", SHORT_STOP)}
    return {name: Job(budget(edited(text, *CUT)), logged, (edited(text, *CUT),)) for name, text in decks.items()}


@pytest.fixture(scope="module")
def runs(request):
    return queued(request)


def test_a_transient_that_ends_short_prints_no_figure(runs):
    """The cut copy of bench cal prints its figures, decision time and energy included, and the
    same copy with a transient that ends before the closing cycles (the deliberate test bug of
    tests/cases/cal_short_stop.patch) prints none."""
    whole, short = runs["whole"].result(), runs["short"].result()
    assert STOPPED not in whole
    assert float(re.search(r"(?m)^energy_fj = (\S+)$", whole)[1]) > 0
    assert float(re.search(r"(?m)^tdec_ns = (\S+)$", whole)[1]) > 0
    assert STOPPED in short
    assert not re.search(r"(?m)^\w+_mv = ", short)
    assert not re.search(r"(?m)^(energy_fj|tdec_ns) = ", short)

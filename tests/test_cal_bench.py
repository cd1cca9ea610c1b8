import re
import shutil
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import ModuleType, SimpleNamespace

import launch
import pytest
from printed import read_values

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "comparator"
DECK = BENCHES / "cal.sp"
CONFIG = ROOT / "tests" / "cases" / "cal_bench.toml"
INCLUDED = ("bench.inc", "sequence.inc")
COLUMNS = ("reset", "cal", "fast", "input", "common", "end", "keep", "restart", "before", "mid", "timing")
DUT = "xdut VDD VSS CLK INP INN"
DUT_LINE = "^" + DUT
VDD = 1.8
BRACKET_MV = 200
RESOLUTION_MV = 2 * BRACKET_MV / 2**14
WINDOW_MV = 4
RESIDUAL_LIMIT_MV = 1.5
MEMORY_LIMIT_MV = 0.1
# Planted memories, mV per 200 mV of the input before: one just past the limit and one well past
# it in each run, the larger after a positive input in one and after a negative in the other. A
# memory stage reads each trip point to 7.8 uV in its 8 mV window, so a memory to 16 uV, and the
# schematic's own memory adds up to 8 uV: the plant just past the limit stands 30 uV past it.
PLANT_NEAR_MV = 0.13
PLANT_FAR_MV = 0.3
MEMORY_READ_MV = 0.025
# A transient restarted at a 5 ps step took about six times as long as at the tight setting's
# 1 ns, so the fine run is queued as that many cycles.
FINE_COST = 6
CORES = 3

Run = namedtuple("Run", "text values")
Stage = namedtuple("Stage", "trip level tp tn")
Job = namedtuple("Job", "cycles function arguments")


# DECK TEXT
def inlined(text, folder=BENCHES):
    """`text` with each of its .include lines of bench.inc and sequence.inc replaced by that file in
    `folder`, so that an edit can reach their lines; a line that is not there once fails."""
    for name in INCLUDED:
        body = (folder / name).read_text()
        text, count = re.subn(rf"(?m)^\.include benches/comparator/{re.escape(name)}\n", lambda match: body, text)
        if count != 1:
            raise ValueError(f"the deck holds {count} .include lines of {name}, not one")
    return text


def edited(text, *edits):
    for pattern, new in edits:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        if count != 1:
            raise ValueError(f"the deck holds {count} matches of {pattern!r}, not one")
    return text


def patched_deck(folder, patch, deck=DECK):
    """The inlined text of a copy of `deck` and its includes with `patch` applied; a patch that no
    longer applies fails."""
    copy = folder / "copy"
    (copy / "benches" / "comparator").mkdir(parents=True, exist_ok=True)
    for name in (deck.name, *INCLUDED):
        shutil.copy(BENCHES / name, copy / "benches" / "comparator" / name)
    result = subprocess.run(["patch", "-p1", "--forward", "--batch", "-i", str(patch)], cwd=copy,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ValueError(f"{patch.name} does not apply: {result.stdout}{result.stderr}")
    return inlined((copy / "benches" / "comparator" / deck.name).read_text(), copy / "benches" / "comparator")


def every_stage(text):
    return re.search(r"(?m)^set every_stage = \(([^)]*)\)", text)[1].replace("\n+", " ").split()


def budget(text):
    """Roughly the clock cycles of a deck's stage list, as sequence.inc counts them for its
    transient's stop; it only orders the runs."""
    rows = {name: values.split() for name, values in re.findall(r"(?m)^compose (\w+) +values +(.*)$", text)}
    listed = re.search(r"(?m)^set stages = \((.*)\)$", text)[1].split()
    if listed == ["$every_stage"]:
        listed = every_stage(text)
    cycles = 1
    for stage in listed:
        reset, cal, before, timing = (float(rows[stage][COLUMNS.index(column)].strip("()"))
                                      for column in ("reset", "cal", "before", "timing"))
        cycles += reset + cal + 4 + 20 * (1 + (before != 0)) + 22 * timing
    return cycles


# DECK EDITS
def planted(constant=0, after_plus=0, after_minus=0):
    """A series input offset of `constant` mV, half in each input, and a memory of the input before.

    A source on INP alone puts the trip point half the offset away from the common mode, and at
    ss_cold that alone moved both coarse steps by 9 %.

    DIFF is sampled while CLK is high and passed on while it is low, so during an evaluation HELD
    holds the input of the cycle before. INP then sees after_plus mV per 200 mV of a positive held
    input and after_minus per 200 mV of a negative one: the trip point moves by -after_plus mV
    after a cycle at +200 mV and by +after_minus mV after one at -200 mV. Ideal switches and
    sources, in a test copy of the deck only."""
    half = constant / 2
    lines = f"vplant_n PLANT_N INN dc {-half}m\n"
    if after_plus or after_minus:
        lines += (
            "ehist_in HIST_IN 0 DIFF 0 1\n"
            "shist_a HIST_IN HIST_A CLK 0 histswitch\n"
            "chist_a HIST_A 0 1p\n"
            "ehist_b HIST_B_IN 0 HIST_A 0 1\n"
            "shist_b HIST_B_IN HELD CLOCKDRIVE CLK histswitch\n"
            "chist_b HELD 0 1p\n"
            ".model histswitch sw vt={vt} vh=0.1 ron=10 roff=1e12\n"
            "bplant_p PLANT_P INP v = {half}m + {plus} * max(v(HELD), 0) + {minus} * min(v(HELD), 0)\n"
        ).format(vt=VDD / 2, half=half, plus=after_plus / 200, minus=after_minus / 200)
    else:
        lines += f"vplant_p PLANT_P INP dc {half}m\n"
    return (DUT_LINE, lines + DUT.replace("INP INN", "PLANT_P PLANT_N"))


def stage_row(stage, **columns):
    def edit(match):
        values = match.group(2).split()
        if len(values) != len(COLUMNS):
            raise ValueError(f"stage {stage} has {len(values)} columns, not {len(COLUMNS)}")
        for column, value in columns.items():
            values[COLUMNS.index(column)] = value
        return match.group(1) + "  ".join(values)

    return (rf"^(compose {stage} +values +)(.*)$", edit)


def stages(*names):
    return (r"^set stages = \( \$every_stage \)$", f"set stages = ( {' '.join(names)} )")


def timed(stage):
    """Decision time and energy read from `stage` instead of the deck's stage."""
    return [(r"^let tdec_ns = \w+$", f"let tdec_ns = tdec_{stage}"),
            (r"^let energy_fj = \w+$", f"let energy_fj = energy_{stage}")]


def trim_report():
    return (r"^(  let settle_\$stage = settle\n)",
            r"\1  let tp_end = v(xdut.TP)[length(time) - 1]\n"
            r"  let tn_end = v(xdut.TN)[length(time) - 1]\n"
            r"  echo STAGE $stage $&trip $&level $&tp_end $&tn_end\n")


def stage_ends(text):
    """{stage: Stage} in volts, from the lines that the edit `trim_report` adds."""
    found = re.findall(r"(?m)^STAGE (\w+) (\S+) (\S+) (\S+) (\S+)\s*$", text)
    return {stage: Stage(*map(float, numbers)) for stage, *numbers in found}


def trim_gain(ends):
    """Trip point per volt of TP - TN, from the two restarts about the kept trim."""
    up, down = ends["refresh_up"], ends["refresh_down"]
    return (up.trip - down.trip) / ((up.tp - up.tn) - (down.tp - down.tn))


# SIMULATION
def run_log(folder, text, corner="tt", config=CONFIG, bench="cal"):
    """The finished `signoff sim` of `text` as the deck of `bench`, on the schematic, and its log."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(text)
    command = [
        "signoff", "sim", str(config), bench, "--schematic", "--corner", corner,
        "--samples", "0", "--seed", "1", "-D", f"deck={deck}", "--out", str(folder / "run"),
    ]
    result = launch.run(command, ROOT, 1800)
    return result, (folder / "run" / "spec" / bench / corner / "run.log").read_text()


def simulate(folder, text, corner="tt", config=CONFIG, bench="cal"):
    result, log = run_log(folder, text, corner, config, bench)
    assert result.returncode == 0, result.stdout + result.stderr
    return Run(log, read_values(folder / "run" / "spec" / "values.csv", config))


# RUN QUEUE
QUEUE = {}


def selected(items):
    """The modules with bench runs of the selected tests that use the fixture `runs`."""
    return {item.module for item in items
            if "runs" in getattr(item, "fixturenames", ()) and hasattr(item.module, "bench_runs")}


def ordered(jobs):
    """(module, run, job) longest first."""
    return sorted(jobs, key=lambda entry: entry[2].cycles, reverse=True)


def queued(request):
    """{run: future} of the asking module's bench runs.

    The first module to ask starts the runs of every module with a selected bench test, longest
    first and CORES at a time, so that the short runs of one module fill the cores beside the long
    ones of another. A module lists its runs in bench_runs(folder)."""
    if not QUEUE:
        folder = request.getfixturevalue("tmp_path_factory").mktemp("bench")
        modules = sorted(selected(request.session.items), key=lambda module: module.__name__)
        jobs = [(module.__name__, name, job) for module in modules
                for name, job in module.bench_runs(folder / module.__name__).items()]
        pool = ThreadPoolExecutor(max_workers=CORES)
        for owner, name, job in ordered(jobs):
            QUEUE[owner, name] = pool.submit(job.function, folder / owner / name, *job.arguments)
        pool.shutdown(wait=False)
    return {name: future for (owner, name), future in QUEUE.items() if owner == request.module.__name__}


# RUNS
def bench_runs(folder):
    text = inlined(DECK.read_text())
    memory = (
        # A bisection at mid-trim in place of the calibration: a planted memory does not
        # depend on the trim.
        stage_row("power_up", reset="0", cal="0", fast="0", mid="1"),
        stage_row("mid_trim", timing="1"),
        *timed("mid_trim"),
        stages("power_up", "memory_up", "memory_down", "mid_trim"),
    )
    # No trim reaches a 300 mV offset, so every stage decides alike whatever its pump cycles.
    unbracketed = (
        stage_row("to_top", cal="4", fast="4"),
        stage_row("from_top", cal="8", fast="2"),
        stage_row("to_bottom", cal="4", fast="4"),
        stage_row("from_bottom", cal="8", fast="2"),
        stages("mid_trim", "to_top", "from_top", "to_bottom", "from_bottom"),
    )
    decks = {
        "nominal": edited(text, trim_report()),
        # Each shifted run also carries a planted memory, and shifted_down a known 100 fF on CLK.
        "shifted_up": edited(text, planted(5, PLANT_FAR_MV, PLANT_NEAR_MV), *memory),
        "shifted_down": edited(text, planted(-5, -PLANT_NEAR_MV, -PLANT_FAR_MV),
                               (r"^(cinp INP CM 1p)$", "\\1\ncknown CLK 0 100f"), *memory),
        "unbracketed_high": edited(text, planted(300), *unbracketed),
        "unbracketed_low": edited(text, planted(-300), *unbracketed),
        # Calibrations with a programmed input of each sign, bisections with no pumping between
        # them, a restart without drift (refresh_down) and one with TP and TN moved apart by
        # 2 x dTCM (refresh_up), both from the trim that mid_trim keeps, for the trim gain.
        "programmed": edited(
            text,
            stage_row("mid_trim", keep="1"),
            stage_row("from_top", input="(-0.01)"),
            stage_row("from_bottom", input="0.01", keep="0"),
            stage_row("common_up", input="0.01", common="$&vcm"),
            stage_row("common_down", input="0.01", common="$&vcm"),
            stage_row("refresh_up", cal="0"),
            stage_row("refresh_down", cal="0", restart="1e-9"),
            (r"^(    let tn_start = tn_kept) \+ (row\[7\] \* dtcm)$", r"\1 - \2"),
            stages("mid_trim", "from_top", "from_bottom", "common_up", "common_down", "refresh_up", "refresh_down"),
            trim_report(),
        ),
        # mid_trim's restart is the only one, so the whole stage and its decision time and energy
        # run at a 5 ps step.
        "fine": edited(
            text,
            (r"^      tran 100p \$&tran_stop 0 \$&max_step$", "      tran 5p $&tran_stop 0 5p"),
            stage_row("mid_trim", timing="1"),
            *timed("mid_trim"),
            stages("mid_trim"),
        ),
    }
    return {name: Job(budget(deck) * (FINE_COST if name == "fine" else 1), simulate, (deck,))
            for name, deck in decks.items()}


@pytest.fixture(scope="module")
def runs(request):
    return queued(request)


def log(runs, name):
    return runs[name].result().text


def values(runs, name):
    return runs[name].result().values


# EVERY FIGURE
def test_every_figure_is_printed(runs):
    figures = values(runs, "nominal")
    assert 1 <= figures["settle_cycles"] <= 64
    assert figures["tdec_ns"] > 0
    assert figures["energy_fj"] > 0
    assert set(stage_ends(log(runs, "nominal"))) == set(every_stage(DECK.read_text()))


# TRIP POINT
@pytest.mark.parametrize("name, planted_mv", [("shifted_up", 5), ("shifted_down", -5)])
def test_series_offset_outside_the_window_is_found(runs, name, planted_mv):
    native = values(runs, name)["native_mv"]
    assert abs(native) > WINDOW_MV
    moved = native - values(runs, "nominal")["native_mv"]
    assert abs(moved - planted_mv) <= RESOLUTION_MV


@pytest.mark.parametrize("name, native", [("unbracketed_high", BRACKET_MV), ("unbracketed_low", -BRACKET_MV)])
def test_unbracketed_trip_prints_the_edge(runs, name, native):
    figures = values(runs, name)
    assert figures["native_mv"] == pytest.approx(native, abs=1e-6)
    assert figures["trip_top_mv"] == pytest.approx(-native, abs=1e-6)
    assert figures["trip_bottom_mv"] == pytest.approx(-native, abs=1e-6)


# MEMORY
def test_nominal_schematic_has_no_memory(runs):
    assert values(runs, "nominal")["memory_mv"] < 0.02


@pytest.mark.parametrize("name, up, down", [
    ("shifted_up", PLANT_FAR_MV, PLANT_NEAR_MV),
    ("shifted_down", PLANT_NEAR_MV, PLANT_FAR_MV),
])
def test_planted_memory_is_found(runs, name, up, down):
    figures = values(runs, name)
    assert figures["memory_up_mv"] == pytest.approx(up, abs=MEMORY_READ_MV)
    assert figures["memory_down_mv"] == pytest.approx(down, abs=MEMORY_READ_MV)
    assert figures["memory_mv"] == max(figures["memory_up_mv"], figures["memory_down_mv"])
    assert min(figures["memory_up_mv"], figures["memory_down_mv"]) > MEMORY_LIMIT_MV


# CALIBRATION
@pytest.mark.parametrize("name", ["unbracketed_high", "unbracketed_low"])
def test_no_reversal_prints_65(runs, name):
    figures = values(runs, name)
    assert figures["settle_from_top"] == 65
    assert figures["settle_from_bottom"] == 65
    assert figures["settle_cycles"] == 65


def test_programmed_offset_keeps_its_sign(runs):
    ends = stage_ends(log(runs, "programmed"))
    assert 1e3 * ends["from_top"].trip == pytest.approx(-10, abs=RESIDUAL_LIMIT_MV)
    assert 1e3 * ends["from_bottom"].trip == pytest.approx(10, abs=RESIDUAL_LIMIT_MV)


def test_trim_survives_bisection_and_restart(runs):
    ends = stage_ends(log(runs, "programmed"))
    for stage, kept in (("common_up", "from_bottom"), ("common_down", "from_bottom"), ("refresh_down", "mid_trim")):
        assert 1e3 * abs(ends[stage].trip - ends[kept].trip) < 0.05, stage


def difference(stage):
    return stage.tp - stage.tn


def test_fine_step_follows_trim_gain(runs):
    figures, ends = values(runs, "nominal"), stage_ends(log(runs, "nominal"))
    gain = trim_gain(stage_ends(log(runs, "programmed")))
    assert gain < 0
    expected = 1e3 * gain * (difference(ends["fine_up"]) - difference(ends["mid_trim"]))
    moved = 1e3 * (ends["fine_up"].trip - ends["mid_trim"].trip)
    assert expected > 0
    assert moved == pytest.approx(expected, rel=0.1)
    assert figures["fine_up_mv"] == pytest.approx(moved, abs=0.01)
    assert figures["step_mv"] >= figures["fine_up_mv"]


# A listed miss in signoff/pending: each end reads 33.4 mV from mid-trim against 37.4 mV from the
# trim gain at mid-trim, 10.8 % apart.
@pytest.mark.xfail(reason="listed miss in signoff/pending")
def test_span_follows_trim_gain(runs):
    figures, ends = values(runs, "nominal"), stage_ends(log(runs, "nominal"))
    gain = trim_gain(stage_ends(log(runs, "programmed")))
    top = 1e3 * (ends["to_top"].trip - ends["mid_trim"].trip)
    bottom = 1e3 * (ends["to_bottom"].trip - ends["mid_trim"].trip)
    assert top > 0 > bottom
    assert figures["trip_top_mv"] == pytest.approx(1e3 * ends["to_top"].trip, abs=0.01)
    assert figures["span_mv"] == pytest.approx(min(top, -bottom), abs=0.01)
    # The coarse pump stops at about VTRIM +- a seventh of the supply, so TP - TN spans about 0.53 V.
    for stage, trip in (("to_top", top), ("to_bottom", bottom)):
        expected = 1e3 * gain * (difference(ends[stage]) - difference(ends["mid_trim"]))
        assert trip == pytest.approx(expected, rel=0.1), stage


# ENERGY
def test_known_capacitor_adds_cv2(runs):
    # The bench's clock driver charges the added 100 fF from 0 to VDD once per decision and
    # draws C x VDD from its supply, so the figure grows by C x VDD^2 = 324 fJ. The two runs read
    # mid_trim with the same plants but for their signs, which draw nothing from the supplies.
    added = values(runs, "shifted_down")["energy_fj"] - values(runs, "shifted_up")["energy_fj"]
    assert added == pytest.approx(100 * VDD**2, rel=0.1)


# DECISION TIME
def test_decision_time_holds_at_fine_step(runs):
    nominal, fine = values(runs, "nominal"), values(runs, "fine")
    assert nominal["tdec_ns"] == pytest.approx(fine["tdec_ns"], rel=0.05)
    assert nominal["energy_fj"] == pytest.approx(fine["energy_fj"], rel=0.03)


# STAGE REPORT
def test_stage_report_is_read():
    text = "STAGE mid_trim 1.52588e-05 0 0.999969 0.999969\nSTAGE fine_up 0.000389 0.2 0.998283 1.00165\n"
    assert stage_ends(text)["fine_up"] == (0.000389, 0.2, 0.998283, 1.00165)


def test_garbled_stage_report_fails():
    with pytest.raises(ValueError):
        stage_ends("STAGE fine_up 0.000389 0.2 nothing 1.00165\n")


def test_trim_gain_is_read_from_the_two_restarts():
    ends = {"refresh_up": Stage(-1e-3, 0, 1.002, 0.998), "refresh_down": Stage(0.0, 0, 1.0, 1.0)}
    assert trim_gain(ends) == pytest.approx(-0.25)


def test_trim_gain_without_a_restart_fails():
    with pytest.raises(KeyError):
        trim_gain({"refresh_up": Stage(-1e-3, 0, 1.002, 0.998)})


# THE EDITS
def test_includes_are_inlined():
    text = inlined(DECK.read_text())
    assert ".include" not in text
    assert text.count("let tran_stop = first_edge + cycles * period\n") == 1
    assert text.count("\nxdut VDD VSS CLK INP INN ") == 1


@pytest.mark.parametrize("name", INCLUDED)
@pytest.mark.parametrize("times", [0, 2])
def test_an_include_that_is_not_there_once_fails(name, times):
    line = f".include benches/comparator/{name}\n"
    text = DECK.read_text().replace(line, line * times)
    with pytest.raises(ValueError):
        inlined(text)


@pytest.mark.parametrize("pattern", [r"^let cycles = 2$", r"^\.param (vdd|vcm)=\S+$"])
def test_an_edit_that_does_not_match_once_fails(pattern):
    with pytest.raises(ValueError):
        edited(inlined(DECK.read_text()), (pattern, ""))


def test_a_row_of_other_columns_fails():
    text = "compose mid_trim values 0 0 0 0 $&vcm 0 0 0 0 1\n"
    with pytest.raises(ValueError):
        edited(text, stage_row("mid_trim", timing="1"))


def test_a_row_edit_sets_its_column():
    text = "compose mid_trim     values  0 0 0 0 $&vcm 0 0 0 0 1 0\n"
    assert edited(text, stage_row("mid_trim", timing="1")).split()[-1] == "1"


def test_a_patch_that_does_not_apply_fails(tmp_path):
    patch = tmp_path / "stale.patch"
    patch.write_text("--- a/benches/comparator/cal.sp\n+++ b/benches/comparator/cal.sp\n"
                     "@@ -1,1 +1,1 @@\n-no such line\n+another line\n")
    with pytest.raises(ValueError):
        patched_deck(tmp_path, patch)


# THE QUEUE
def test_budget_counts_the_listed_stages():
    text = inlined(DECK.read_text())
    assert budget(edited(text, stages("mid_trim"))) == 1 + 4 + 20
    assert budget(edited(text, stages("memory_up"))) == 1 + 4 + 40
    assert budget(edited(text, stages("refresh_down"))) == 1 + 8 + 4 + 20 + 22
    assert budget(text) > budget(edited(text, stages("power_up", "mid_trim")))


def test_budget_of_an_unknown_stage_fails():
    with pytest.raises(KeyError):
        budget(edited(inlined(DECK.read_text()), stages("mid_trim", "near_top")))


def test_runs_are_queued_longest_first():
    short, long = Job(25, None, ()), Job(700, None, ())
    assert [run for _, run, _ in ordered([("a", "short", short), ("b", "long", long)])] == ["long", "short"]
    assert [run for _, run, _ in ordered([("b", "long", long), ("a", "short", short)])] == ["long", "short"]


def test_only_modules_with_a_selected_bench_test_are_queued():
    bench, plain, other = ModuleType("bench"), ModuleType("plain"), ModuleType("other")
    bench.bench_runs = plain.bench_runs = lambda folder: {}
    items = [
        SimpleNamespace(module=bench, fixturenames=["runs", "request"]),
        SimpleNamespace(module=plain, fixturenames=["tmp_path"]),
        SimpleNamespace(module=other, fixturenames=["runs"]),
        SimpleNamespace(name="no module"),
    ]
    assert selected(items) == {bench}

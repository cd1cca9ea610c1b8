import re
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import launch
import pytest
from printed import read_values

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator" / "cal.sp"
CONFIG = ROOT / "tests" / "cases" / "cal_bench.toml"
COLUMNS = ("reset", "cal", "fast", "input", "common", "end", "keep", "restart", "before", "mid")
DUT = "xdut VDD VSS CLK INP INN"
DUT_LINE = "^" + DUT
VDD = 1.8
RESIDUAL_LIMIT_MV = 1.5
MEMORY_LIMIT_MV = 0.1
# Planted memories: one just past the limit, one well past it, with the two signs swapped.
PLANT_UP_MV = 0.12
PLANT_DOWN_MV = 0.3
CORES = 3

Run = namedtuple("Run", "text values")


def stage_ends(text):
    """{stage: (trip, TP, TN)} in volts, from the lines that the edit `trim_report` adds."""
    found = re.findall(r"(?m)^TRIM (\w+) (\S+) (\S+) (\S+)\s*$", text)
    return {stage: tuple(map(float, numbers)) for stage, *numbers in found}


def sample_config(folder):
    """The test configuration without the rows that a mismatch sample does not print."""
    text = CONFIG.read_text()
    for row in ("residual_common_low", "residual_common_high"):
        text, count = re.subn(rf'\[\[spec\]\]\nname = "{row}"\n(?:[^\n\[]+\n)*\n?', "", text)
        assert count == 1, row
    config = folder / "cal_bench.toml"
    config.write_text(text)
    return config


def simulate(folder, *edits, sampled=False, corner="tt", text=None):
    text = DECK.read_text() if text is None else text
    for pattern, new in edits:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        assert count == 1, f"the deck no longer holds exactly one {pattern!r}"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "cal.sp"
    deck.write_text(text)
    config = sample_config(folder) if sampled else CONFIG
    command = [
        "signoff", "sim", str(config), "cal", "--schematic", "--corner", corner,
        "--samples", "0", "--seed", "1", "-D", f"deck={deck}", "--out", str(folder / "run"),
    ]
    result = launch.run(command, ROOT, 1200)
    assert result.returncode == 0, result.stdout + result.stderr
    text = (folder / "run" / "spec" / "cal" / corner / "run.log").read_text()
    return Run(text, read_values(folder / "run" / "spec" / "values.csv", config))


# DECK EDITS
def offset(millivolts):
    return (DUT_LINE, f"voffset SHIFTED INP dc {millivolts}m\n" + DUT.replace("INP", "SHIFTED"))


def history(after_plus, after_minus, constant=0):
    """An input offset that follows the input of the cycle before, as a memory would.

    DIFF is sampled while CLK is high and passed on while it is low, so during an evaluation
    HELD holds the input of the cycle before. The DUT's INP then sees after_plus (mV per
    200 mV) times a positive held input, and after_minus times a negative one, so the trip
    point moves by -after_plus mV after a cycle at +200 mV and by +after_minus mV after one at
    -200 mV. `constant` (mV) adds a fixed series offset as offset() does. Ideal switches and
    sources, in a test copy of the deck only."""
    plus, minus = after_plus / 200, after_minus / 200
    lines = (
        "ehist_in HIST_IN 0 DIFF 0 1\n"
        "shist_a HIST_IN HIST_A CLK 0 histswitch\n"
        "chist_a HIST_A 0 1p\n"
        "ehist_b HIST_B_IN 0 HIST_A 0 1\n"
        "shist_b HIST_B_IN HELD CLOCKDRIVE CLK histswitch\n"
        "chist_b HELD 0 1p\n"
        ".model histswitch sw vt={half} vh=0.1 ron=10 roff=1e12\n"
        "bhist SHIFTED INP v = {constant}m + {plus} * max(v(HELD), 0) + {minus} * min(v(HELD), 0)\n"
    ).format(half=VDD / 2, plus=plus, minus=minus, constant=constant)
    return (DUT_LINE, lines + DUT.replace("INP", "SHIFTED"))


def stage_row(stage, **columns):
    def edit(match):
        values = match.group(2).split()
        for column, value in columns.items():
            values[COLUMNS.index(column)] = value
        return match.group(1) + "  ".join(values)

    return (rf"^(compose {stage} +values +)(.*)$", edit)


def trim_report():
    return (r"^(  let settle_\$stage = settle\n)",
            r"\1  let tp_end = v(xdut.TP)[length(time) - 1]\n"
            r"  let tn_end = v(xdut.TN)[length(time) - 1]\n"
            r"  echo TRIM $stage $&trip $&tp_end $&tn_end\n")


def stages(*names):
    """A cut stage list, set after every stage's figures are made."""
    return (r"^(\* STATE)$", f"set stages = ( {' '.join(names)} )\n\\1")


RUNS = {
    "nominal": (),
    # The shifted and loaded runs also carry a planted memory, one sign each, which moves
    # neither the native trip point by more than 0.01 mV nor the energy.
    "shifted": (history(PLANT_UP_MV, 0, constant=5), stages("power_up", "memory_up", "memory_down", "mid_trim")),
    "loaded": (history(0, PLANT_DOWN_MV), (r"^(cinp INP CM 1p)$", "\\1\ncknown CLK 0 100f"),
               stages("power_up", "memory_up", "memory_down")),
    "unbracketed": (offset(300), stages("mid_trim", "to_top", "from_top", "to_bottom", "from_bottom")),
    # Calibrations with a programmed input of each sign, a protocol held beyond the top end,
    # bisections with no pumping between them, a restart without drift (refresh_down) and one
    # with TP and TN moved apart by 2 x dTCM (refresh_up) for the trim gain.
    "programmed": (
        stage_row("power_up", input="(-0.01)"),
        stage_row("from_top", input="0.3"),
        stage_row("common_high", input="0.01"),
        stage_row("common_up", common="$&vcm"),
        stage_row("common_down", common="$&vcm"),
        stage_row("refresh_up", cal="0"),
        stage_row("refresh_down", cal="0", restart="1e-9"),
        (r"^(    let tn_start = tn_kept) \+ (row\[7\] \* dtcm)$", r"\1 - \2"),
        (r"^\.param dtcm=10m$", ".param dtcm=2m"),
        trim_report(),
    ),
    # Cut to power_up and mid_trim, whose restart is the last transient and holds the decision
    # time and energy, at a 5 ps step.
    "fine": (
        (r"^      tran 100p \$&tran_stop 0 \$&max_step$",
         "      if row[9] ne 0\n        tran 5p $&tran_stop 0 5p\n      else\n"
         "        tran 100p $&tran_stop 0 $&max_step\n      end"),
        stages("power_up", "mid_trim"),
    ),
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cal")
    with ThreadPoolExecutor(max_workers=CORES) as pool:
        started = {name: pool.submit(simulate, folder / name, *edits) for name, edits in RUNS.items()}
        # A mismatch sample, which leaves out the ends of the common-mode range.
        started["sampled"] = pool.submit(simulate, folder / "sampled",
                                         (r"^\.csparam sampled=\{MC_MM_SWITCH\}$", ".csparam sampled=1"),
                                         sampled=True)
        yield started


def log(runs, name):
    return runs[name].result().text


def values(runs, name):
    return runs[name].result().values


# EVERY FIGURE
@pytest.mark.parametrize("name", ["nominal", "unbracketed", "programmed"])
def test_every_figure_is_printed(runs, name):
    figures = values(runs, name)
    assert 1 <= figures["settle_cycles"] <= 65
    assert figures["tdec_ns"] > 0


def test_sample_leaves_out_the_common_mode_ends(runs):
    text, figures = log(runs, "sampled"), values(runs, "sampled")
    assert figures["residual_mv"] >= figures["residual_common_up_mv"]
    assert "residual_common_low_mv" not in text
    assert "residual_common_high_mv" not in text


# TRIP POINT
def test_series_offset_is_found(runs):
    moved = values(runs, "shifted")["native_mv"] - values(runs, "nominal")["native_mv"]
    assert moved == pytest.approx(5, abs=0.05)


def test_unbracketed_trip_prints_the_edge(runs):
    figures = values(runs, "unbracketed")
    assert figures["native_mv"] == pytest.approx(200, abs=1e-6)
    assert figures["trip_top_mv"] == pytest.approx(-200, abs=1e-6)
    assert figures["trip_bottom_mv"] == pytest.approx(-200, abs=1e-6)
    assert figures["settle_cycles"] == 65


# MEMORY
def test_nominal_schematic_has_no_memory(runs):
    assert values(runs, "nominal")["memory_mv"] < 0.02


@pytest.mark.parametrize("name, up, down", [
    ("shifted", PLANT_UP_MV, 0),
    ("loaded", 0, PLANT_DOWN_MV),
])
def test_planted_memory_is_found(runs, name, up, down):
    figures = values(runs, name)
    assert figures["memory_up_mv"] == pytest.approx(up, abs=0.02)
    assert figures["memory_down_mv"] == pytest.approx(down, abs=0.02)
    assert figures["memory_mv"] == pytest.approx(max(up, down), abs=0.02)
    assert figures["memory_mv"] > MEMORY_LIMIT_MV


# CALIBRATION
def test_no_reversal_prints_65(runs):
    figures = values(runs, "programmed")
    assert figures["settle_from_top"] == 65
    assert figures["settle_cycles"] == 65


def test_programmed_offset_keeps_its_sign(runs):
    trips = stage_ends(log(runs, "programmed"))
    assert 1e3 * trips["power_up"][0] == pytest.approx(-10, abs=RESIDUAL_LIMIT_MV)
    assert 1e3 * trips["common_high"][0] == pytest.approx(10, abs=RESIDUAL_LIMIT_MV)


def test_trim_survives_bisection_and_restart(runs):
    trips = stage_ends(log(runs, "programmed"))
    kept = trips["from_bottom"][0]
    for stage in ("common_up", "common_down", "refresh_down"):
        assert 1e3 * abs(trips[stage][0] - kept) < 0.05, stage


def test_fine_step_follows_trim_gain(runs):
    figures, trips = values(runs, "programmed"), stage_ends(log(runs, "programmed"))

    def difference(stage):
        return trips[stage][1] - trips[stage][2]

    # Trip point per volt of TP - TN, from the two restarts about the calibrated trim.
    gain = (trips["refresh_up"][0] - trips["refresh_down"][0]) / (difference("refresh_up") - difference("refresh_down"))
    assert gain < 0
    expected = 1e3 * gain * (difference("fine_up") - difference("mid_trim"))
    moved = 1e3 * (trips["fine_up"][0] - trips["mid_trim"][0])
    assert expected > 0
    assert moved == pytest.approx(expected, rel=0.1)
    assert figures["fine_up_mv"] == pytest.approx(moved, abs=0.01)
    assert figures["step_mv"] >= figures["fine_up_mv"]


# A listed miss in signoff/pending: with the lower coarse clamp each end read 33.5 mV from
# mid-trim against 37.4 mV from the gain at mid-trim, 10.6 % apart.
@pytest.mark.xfail(reason="listed miss in signoff/pending")
def test_span_follows_trim_gain(runs):
    figures, trips = values(runs, "programmed"), stage_ends(log(runs, "programmed"))

    def difference(stage):
        return trips[stage][1] - trips[stage][2]

    gain = (trips["refresh_up"][0] - trips["refresh_down"][0]) / (difference("refresh_up") - difference("refresh_down"))
    top = 1e3 * (trips["to_top"][0] - trips["mid_trim"][0])
    bottom = 1e3 * (trips["to_bottom"][0] - trips["mid_trim"][0])
    assert top > 0 > bottom
    assert figures["trip_top_mv"] == pytest.approx(1e3 * trips["to_top"][0], abs=0.01)
    assert figures["span_mv"] == pytest.approx(min(top, -bottom), abs=0.01)
    # The coarse pump stops at about VTRIM +- a seventh of the supply, so TP - TN spans about 0.53 V.
    for stage, trip in (("to_top", top), ("to_bottom", bottom)):
        expected = 1e3 * gain * (difference(stage) - difference("mid_trim"))
        assert trip == pytest.approx(expected, rel=0.1), stage


# ENERGY
def test_known_capacitor_adds_cv2(runs):
    # The bench's clock driver charges the added 100 fF from 0 to VDD once per decision and
    # draws C x VDD from its supply, so the figure grows by C x VDD^2 = 324 fJ.
    added = values(runs, "loaded")["energy_fj"] - values(runs, "nominal")["energy_fj"]
    assert added == pytest.approx(100 * VDD**2, rel=0.1)


# DECISION TIME
def test_decision_time_holds_at_fine_step(runs):
    nominal, fine = values(runs, "nominal"), values(runs, "fine")
    assert nominal["tdec_ns"] == pytest.approx(fine["tdec_ns"], rel=0.05)
    assert nominal["energy_fj"] == pytest.approx(fine["energy_fj"], rel=0.03)


# STAGE REPORT
def test_stage_report_is_read():
    text = "TRIM mid_trim 1.52588e-05 0.999969 0.999969\nTRIM fine_up 0.000389 0.998283 1.00165\n"
    assert stage_ends(text)["fine_up"] == (0.000389, 0.998283, 1.00165)

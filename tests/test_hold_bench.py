import math
import re
import tomllib
from pathlib import Path

import launch
import pytest
from printed import read_values

from rotrim.block import comparator

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator" / "hold.sp"
CONFIG = ROOT / "tests" / "cases" / "hold_bench.toml"
NETLIST = ROOT / "cells" / "sky130" / "comparator.spice"
LIMITS = ROOT / "signoff" / "comparator_sky130.limits.toml"
CHANGES = ("tp_clk_low_mv", "tn_clk_low_mv", "tp_clk_high_mv", "tn_clk_high_mv")
FIGURES = ("tp_start_v", "tn_start_v") + CHANGES + ("droop_mv", "droop_gmin17_mv", "cm_drift_mv")
VDD = 1.8
HOLD = 100e-6
VCM = 1.05

# MiM at the nominal cap corner, 2 fF/um2 over the storage square grown by 0.15 um. The switch
# junctions and the trim gate add under 1 %.
SIDE = comparator.CAPS["sky130"]["storage"][0] + 0.15
STORAGE = 2e-15 * SIDE ** 2

# A resistor of this size between TP and the internal clock takes the droop a little past 1 mV
# in the CLK low hold. The TN leak is seven times stronger, so that its CLK high hold, which
# pulls TN up by VDD - TN, moves the common mode more than its CLK low hold does.
LEAK = round(51e9 * (37.15 / SIDE) ** 2, -8)
LEAK_TN = round(LEAK / 7, -8)


def simulate(folder, *edits, netlist_line=None):
    text = DECK.read_text()
    for pattern, new in edits:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        assert count == 1, f"the deck no longer holds exactly one {pattern!r}"
    deck = folder / "hold.sp"
    deck.write_text(text)

    config = CONFIG
    if netlist_line:
        cells = folder / "cells"
        cells.mkdir()
        netlist, count = re.subn(r"^\.ENDS", netlist_line + "\n.ENDS", NETLIST.read_text(),
                                 flags=re.MULTILINE | re.IGNORECASE)
        assert count == 1, "the netlist no longer holds exactly one .ENDS"
        (cells / "comparator.spice").write_text(netlist)
        settings, count = re.subn(r'^schematic = .*$', f'schematic = "{cells}/{{cell}}.spice"',
                                  CONFIG.read_text(), flags=re.MULTILINE)
        assert count == 1, "the configuration no longer holds exactly one schematic"
        config = folder / "hold_bench.toml"
        config.write_text(settings)

    command = [
        "signoff", "sim", str(config), "hold", "--schematic", "--corner", "tt", "-j", "1",
        "-D", f"deck={deck}", "--out", str(folder / "run"),
    ]
    result = launch.run(command, ROOT, 600)
    assert result.returncode == 0, result.stdout + result.stderr
    logs = list((folder / "run" / "spec" / "hold").glob("*/run.log"))
    assert len(logs) == 1, f"expected one run, found {logs}"
    values = read_values(folder / "run" / "spec" / "values.csv", config)
    assert set(values) == set(FIGURES), sorted(values)
    return values


def droop_limit():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == "droop")


def rc_change_mv(start, target, resistance=LEAK):
    return 1e3 * (target - start) * -math.expm1(-HOLD / (resistance * STORAGE))


def larger_cm(values):
    low = (values["tp_clk_low_mv"] + values["tn_clk_low_mv"]) / 2
    high = (values["tp_clk_high_mv"] + values["tn_clk_high_mv"]) / 2
    return low if abs(low) >= abs(high) else high


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"))


@pytest.fixture(scope="module")
def half_step(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("half_step"), (r"^let hold_step = 1u$", "let hold_step = 0.5u"))


@pytest.fixture(scope="module")
def leak_tp(tmp_path_factory):
    # The internal clock follows CLK, so the CLK low hold pulls TP down by its whole voltage and
    # the CLK high hold pulls it up by a third of that.
    return simulate(tmp_path_factory.mktemp("leak_tp"), netlist_line=f"rknown TP clock {LEAK:g}")


@pytest.fixture(scope="module")
def leak_tn(tmp_path_factory):
    # The CLK high hold pulls TN up by VDD - TN, more than the pull down of the CLK low hold.
    return simulate(tmp_path_factory.mktemp("leak_tn"), netlist_line=f"rknown TN clock {LEAK_TN:g}")


# STARTING POINT
def test_hold_starts_at_the_top_end(nominal):
    assert nominal["tp_start_v"] > VCM + 0.25
    assert nominal["tn_start_v"] < VCM - 0.25


# GMIN AND STEP
def test_droop_agrees_across_gmin(nominal):
    assert abs(nominal["droop_mv"] - nominal["droop_gmin17_mv"]) < 0.05
    # Equal figures would mean that neither option reached its hold.
    assert nominal["droop_mv"] != nominal["droop_gmin17_mv"]


def test_droop_holds_at_half_step(nominal, half_step):
    assert abs(half_step["droop_mv"] - nominal["droop_mv"]) < 0.01


# KNOWN LEAK
def test_known_leak_on_tp_matches_rc(nominal, leak_tp):
    low = rc_change_mv(leak_tp["tp_start_v"], 0)
    high = rc_change_mv(leak_tp["tp_start_v"], VDD)
    assert leak_tp["tp_clk_low_mv"] - nominal["tp_clk_low_mv"] == pytest.approx(low, rel=0.03)
    assert leak_tp["tp_clk_high_mv"] - nominal["tp_clk_high_mv"] == pytest.approx(high, rel=0.03)
    assert leak_tp["tn_clk_low_mv"] == pytest.approx(nominal["tn_clk_low_mv"], abs=0.005)


def test_known_leak_on_tn_matches_rc(nominal, leak_tn):
    low = rc_change_mv(leak_tn["tn_start_v"], 0, LEAK_TN)
    high = rc_change_mv(leak_tn["tn_start_v"], VDD, LEAK_TN)
    assert leak_tn["tn_clk_low_mv"] - nominal["tn_clk_low_mv"] == pytest.approx(low, rel=0.03)
    assert leak_tn["tn_clk_high_mv"] - nominal["tn_clk_high_mv"] == pytest.approx(high, rel=0.03)
    assert leak_tn["tp_clk_high_mv"] == pytest.approx(nominal["tp_clk_high_mv"], abs=0.005)


def test_leak_just_past_the_limit_exceeds_it(nominal, leak_tp, leak_tn):
    limit = droop_limit()
    assert nominal["droop_mv"] < limit
    assert limit < leak_tp["droop_mv"] < 1.3 * limit


# LARGER OF NODES AND HOLDS
def test_droop_is_the_largest_change(nominal, leak_tp, leak_tn):
    for values in (nominal, leak_tp, leak_tn):
        largest = max(abs(values[name]) for name in CHANGES)
        assert values["droop_mv"] == pytest.approx(largest, rel=1e-6)


def test_droop_picks_tp_with_clock_low(leak_tp):
    assert leak_tp["droop_mv"] == pytest.approx(-leak_tp["tp_clk_low_mv"], rel=1e-6)
    assert leak_tp["droop_gmin17_mv"] == pytest.approx(leak_tp["droop_mv"], abs=0.05)


def test_droop_picks_tn_with_clock_high(leak_tn):
    assert leak_tn["droop_mv"] == pytest.approx(leak_tn["tn_clk_high_mv"], rel=1e-6)
    assert leak_tn["droop_gmin17_mv"] == pytest.approx(leak_tn["droop_mv"], abs=0.05)


def test_cm_drift_keeps_the_sign_of_the_larger_hold(nominal, leak_tp, leak_tn):
    for values in (nominal, leak_tp, leak_tn):
        assert values["cm_drift_mv"] == pytest.approx(larger_cm(values), rel=1e-6)
    assert leak_tp["cm_drift_mv"] < -0.5
    assert leak_tn["cm_drift_mv"] > 0.4

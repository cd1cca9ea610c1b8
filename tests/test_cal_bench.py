import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator" / "cal.sp"
CONFIG = ROOT / "tests" / "cases" / "cal_bench.toml"
FIGURES = ("native_mv", "tdec_ns", "energy_fj")
DUT = "xdut VDD VSS CLK INP INN"
DUT_LINE = "^" + DUT
VDD = 1.8


def figures(text, names=FIGURES):
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=(.*)$", line)
        if not match or match.group(1) not in names:
            continue
        name, words = match.group(1), match.group(2).split()
        try:
            value = float(words[0])
        except (IndexError, ValueError):
            raise ValueError(f"{name} has no number: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {line.strip()!r}")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return values


def simulate(folder, *edits):
    text = DECK.read_text()
    for pattern, new in edits:
        text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
        assert count == 1, f"the deck no longer holds exactly one {pattern!r}"
    deck = folder / "cal.sp"
    deck.write_text(text)
    command = [
        "signoff", "sim", str(CONFIG), "cal", "--schematic", "--corner", "tt",
        "--samples", "0", "--seed", "1", "-D", f"deck={deck}", "--out", str(folder / "run"),
    ]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return figures((folder / "run" / "spec" / "cal" / "tt" / "run.log").read_text())


def offset(millivolts):
    return (DUT_LINE, f"voffset SHIFTED INP dc {millivolts}m\n" + DUT.replace("INP", "SHIFTED"))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("nominal"))


# TRIP POINT
@pytest.mark.parametrize("millivolts", [5, -5])
def test_series_offset_is_found(tmp_path, millivolts):
    assert simulate(tmp_path, offset(millivolts))["native_mv"] == pytest.approx(millivolts, abs=0.05)


@pytest.mark.parametrize("millivolts, edge", [(300, 200), (-300, -200)])
def test_unbracketed_trip_prints_the_edge(tmp_path, millivolts, edge):
    assert simulate(tmp_path, offset(millivolts))["native_mv"] == pytest.approx(edge, abs=1e-6)


# ENERGY
def test_known_capacitor_adds_cv2(tmp_path, nominal):
    # The bench's clock driver charges the added 100 fF from 0 to VDD once per decision and
    # draws C x VDD from its supply, so the figure grows by C x VDD^2 = 324 fJ.
    loaded = simulate(tmp_path, (DUT_LINE, "cknown CLK 0 100f\n" + DUT))
    added = loaded["energy_fj"] - nominal["energy_fj"]
    assert added == pytest.approx(100 * VDD**2, rel=0.1)


# DECISION TIME
def test_decision_time_holds_at_fine_step(tmp_path, nominal):
    fine = simulate(tmp_path, (r"^tran \S+", "tran 5p"))
    assert nominal["tdec_ns"] == pytest.approx(fine["tdec_ns"], rel=0.1)


# FIGURE PARSER
def test_parser_reads_printed_figures():
    text = "native_mv = -1.25e+00\ntdec_ns = 5.5e-01\nenergy_fj = 1.66e+02\n"
    assert figures(text) == {"native_mv": -1.25, "tdec_ns": 0.55, "energy_fj": 166.0}


@pytest.mark.parametrize("text", [
    "native_mv = 0\ntdec_ns = 0.5\n",
    "native_mv = 0\ntdec_ns = 0.5\nenergy_fj =\n",
    "native_mv = 0\ntdec_ns = garbage\nenergy_fj = 166\n",
    "native_mv = nan\ntdec_ns = 0.5\nenergy_fj = 166\n",
])
def test_parser_refuses_missing_or_garbled(text):
    with pytest.raises(ValueError):
        figures(text)

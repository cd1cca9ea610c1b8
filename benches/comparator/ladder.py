"""Tolerance ladder of benches cal and cases, and the fixture of its converged rung.

    python3 benches/comparator/ladder.py deck RUN_FOLDER OUT RELTOL TRTOL MAX_STEP [STAGE ...]
    python3 benches/comparator/ladder.py fixture OUT_CSV CASE=RUN_FOLDER [CASE=RUN_FOLDER ...]
    python3 benches/comparator/ladder.py table SETTING_FOLDER SETTING_FOLDER [...] -- CASE [CASE ...]

`deck` copies a run folder that `signoff sim` left (run.sp, cells.spice and the init of its
spice folder) with every tolerance of the bench set to one setting and its full stage list, or
the stages given, to be run there with `ngspice -b run.sp`. `fixture` writes the figures that
those runs printed, each case named BENCH/FOLDER as in signoff's spec folder:
tests/cases/comparator_reference.csv is its output for the R3 runs of doc/ci_time.rst
(Accuracy of the benches). `table` prints how far each case's figures moved between neighbouring settings,
each setting a folder of case folders.
"""
import csv
import math
import re
import sys
from pathlib import Path

FIGURES = (
    "native_mv", "trip_top_mv", "trip_bottom_mv", "fine_up_mv", "fine_down_mv", "coarse_up_mv",
    "coarse_down_mv", "residual_power_up_mv", "residual_from_top_mv", "residual_from_bottom_mv",
    "residual_common_up_mv", "residual_common_down_mv", "residual_refresh_up_mv", "residual_refresh_down_mv",
    "residual_near_top_mv", "residual_near_top_up_mv", "residual_near_top_down_mv",
    "residual_near_top_refresh_up_mv", "residual_near_top_refresh_down_mv", "residual_near_bottom_mv",
    "residual_near_bottom_up_mv", "residual_near_bottom_down_mv", "residual_near_bottom_refresh_up_mv",
    "residual_near_bottom_refresh_down_mv", "residual_mv", "residual_common_mv", "residual_refresh_mv",
    "residual_near_mv", "memory_up_mv", "memory_down_mv", "memory_mv", "span_mv", "step_mv", "step_ratio",
    "settle_power_up", "settle_from_top", "settle_from_bottom", "settle_protocol", "settle_near_top",
    "settle_near_bottom", "settle_cycles", "tdec_ns", "energy_fj",
)
ABORTED = ("Timestep too small", "transients ended before their stop time")
CASE = re.compile(r"[a-z]\w*/\w[\w.+-]*")


def substitute(text, pattern, new, least=1):
    text, count = re.subn(pattern, new, text, flags=re.MULTILINE)
    if count < least:
        raise SystemExit(f"the deck holds no {pattern!r}")
    return text


def deck(folder, out, reltol, trtol, step, stages):
    folder, out = Path(folder), Path(out)
    text = (folder / "run.sp").read_text()
    text = substitute(text, r"^\.option trtol=\S+ reltol=\S+$", f".option trtol={trtol} reltol={reltol}")
    text = substitute(text, r"^(tran 100p \$&tran_stop 0 )\S+( uic)$", rf"\g<1>{step}\2")
    for kind in ("loose", "tight"):
        text = substitute(text, rf"^(\s*let {kind}_reltol = )\S+$", rf"\g<1>{reltol}")
        text = substitute(text, rf"^(\s*let {kind}_trtol = )\S+$", rf"\g<1>{trtol}")
        text = substitute(text, rf"^(\s*let {kind}_step = )\S+$", rf"\g<1>{step}")
    # The cheap runs that left the sample folders had their deck's stage list cut.
    text = substitute(text, r"^set stages = \(.*\)$", f"set stages = ( {' '.join(stages or ['$every_stage'])} )")
    out.mkdir(parents=True, exist_ok=True)
    (out / "run.sp").write_text(text)
    (out / "cells.spice").write_text((folder / "cells.spice").read_text())
    init = folder.parent.parent.parent / "spice" / ".spiceinit"
    (out / ".spiceinit").write_text(init.read_text())


# Figures made from others (the worst residuals and memory, span, step, ratio) and the settle
# counts are left out of the moves between settings.
DERIVED = ("residual_mv", "residual_near_mv", "residual_common_mv", "residual_refresh_mv", "memory_mv", "span_mv",
           "step_mv", "step_ratio")


def derived(figure):
    return figure in DERIVED or figure.startswith("settle_")


def printed(folder):
    """{figure: text} of the FIGURES that a finished run printed in FOLDER/run.log. A run that
    aborted fails: a deck before the stop check went on and printed figures after it."""
    found = {}
    text = (Path(folder) / "run.log").read_text()
    for mark in ABORTED:
        if mark in text:
            raise SystemExit(f"{folder}: the run aborted ({mark})")
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in FIGURES:
            name, value = match.groups()
            if name in found:
                raise SystemExit(f"{folder}: {name} printed twice")
            try:
                if not math.isfinite(float(value)):
                    raise ValueError
            except ValueError:
                raise SystemExit(f"{folder}: {name} = {value} is no number") from None
            found[name] = value
    if "tdec_ns" not in found or "energy_fj" not in found:
        raise SystemExit(f"{folder}: the run did not finish")
    return found


def fixture(out, cases):
    rows = []
    for case in cases:
        name, folder = case.split("=", 1)
        if not CASE.fullmatch(name):
            raise SystemExit(f"{name}: a case is named BENCH/FOLDER, as in signoff's spec folder")
        found = printed(folder)
        rows += [(name, figure, found[figure]) for figure in FIGURES if figure in found]
    with open(out, "w", newline="") as stream:
        stream.write("# Generated by benches/comparator/ladder.py fixture from the runs " + " ".join(cases) + "\n")
        writer = csv.writer(stream)
        writer.writerow(("case", "figure", "value"))
        writer.writerows(rows)


def moves(before, after):
    """Between two settings' figures of one case: the trip-point figure that moved most and its
    move in mV, and the relative moves of decision time and energy. A figure of one only fails."""
    if set(before) != set(after):
        raise SystemExit(f"figures differ: {sorted(set(before) ^ set(after))}")
    trip = max((abs(after[name] - before[name]), name) for name in before if name.endswith("_mv"))
    relative = {name: abs(after[name] - before[name]) / abs(before[name]) for name in ("tdec_ns", "energy_fj")}
    return {"trip_mv": trip[0], "trip_figure": trip[1], **relative}


def table(folders, cases):
    """One line per case and pair of neighbouring settings: how far the figures moved."""
    lines = []
    for case in cases:
        for looser, tighter in zip(folders, folders[1:]):
            before, after = ({name: float(value) for name, value in printed(Path(folder) / case).items()
                              if not derived(name)} for folder in (looser, tighter))
            move = moves(before, after)
            lines.append(f"{case} {Path(looser).name}->{Path(tighter).name} trip {move['trip_mv']:.4f} mV"
                         f" ({move['trip_figure']}) tdec {100 * move['tdec_ns']:.3f} %"
                         f" energy {100 * move['energy_fj']:.3f} %")
    return lines


if __name__ == "__main__":
    if sys.argv[1:2] == ["deck"] and len(sys.argv) >= 7:
        deck(*sys.argv[2:7], sys.argv[7:])
    elif sys.argv[1:2] == ["fixture"] and len(sys.argv) >= 4:
        fixture(sys.argv[2], sys.argv[3:])
    elif sys.argv[1:2] == ["table"] and "--" in sys.argv[4:-1]:
        split = sys.argv.index("--")
        print("\n".join(table(sys.argv[2:split], sys.argv[split + 1:])))
    else:
        raise SystemExit(__doc__)

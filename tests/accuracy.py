import csv
import math
import re
from pathlib import Path

# Benches cal and cases against their converged reference: trip-point figures in mV, decision
# time and energy.
TRIP_MV = 0.05
DECISION_TIME = 0.03
ENERGY = 0.01

# A case is BENCH/FOLDER, the run folder under signoff's spec folder (cal/tt_sample_23,
# cases/ff_hot_vcm_1.05).
CASE = re.compile(r"[a-z]\w*/\w[\w.+-]*")
ABORTED = ("Timestep too small", "transients ended before their stop time")


def tolerance(figure):
    """(absolute mV, relative) for a compared figure, or None for one that is not compared."""
    if figure == "tdec_ns":
        return (0, DECISION_TIME)
    if figure == "energy_fj":
        return (0, ENERGY)
    if figure.endswith("_mv"):
        return (TRIP_MV, 0)
    return None


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ValueError(f"{where}: no number in {text!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: {text!r} is not finite")
    return value


def read_reference(path):
    """{case: {figure: value}} from the fixture, whose lines starting with # are notes; a garbled,
    repeated or missing entry, or a case not named BENCH/FOLDER, fails."""
    reference = {}
    with open(path, newline="") as stream:
        lines = [line for line in stream if not line.startswith("#")]
        for line, record in enumerate(csv.DictReader(lines), start=2):
            case, figure = record.get("case"), record.get("figure")
            if not case or not figure:
                raise ValueError(f"{path}:{line}: no case or figure")
            if not CASE.fullmatch(case):
                raise ValueError(f"{path}:{line}: case {case!r} is not BENCH/FOLDER")
            figures = reference.setdefault(case, {})
            if figure in figures:
                raise ValueError(f"{path}:{line}: {case} {figure} twice")
            figures[figure] = number(record.get("value"), f"{path}:{line}")
    if not reference:
        raise ValueError(f"{path}: no figures")
    return reference


def read_log(path, figures):
    """The printed value of each of `figures` in an ngspice log; a missing or repeated one fails,
    and so does a run that aborted, whatever it printed after."""
    found = {}
    text = Path(path).read_text()
    for mark in ABORTED:
        if mark in text:
            raise ValueError(f"{path}: the run aborted ({mark})")
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in figures:
            if match.group(1) in found:
                raise ValueError(f"{path}: {match.group(1)} printed twice")
            found[match.group(1)] = number(match.group(2), f"{path}: {match.group(1)}")
    missing = sorted(set(figures) - set(found))
    if missing:
        raise ValueError(f"{path}: no value for {', '.join(missing)}")
    return found


def misses(reference, readings):
    """Every compared figure of `readings` ({case: {figure: value}}) that lies outside its
    tolerance about the reference, or is missing."""
    found = []
    for case, figures in sorted(reference.items()):
        if case not in readings:
            found.append(f"{case}: not read")
            continue
        for figure, expected in sorted(figures.items()):
            limits = tolerance(figure)
            if limits is None:
                continue
            if figure not in readings[case]:
                found.append(f"{case} {figure}: not read")
                continue
            apart = readings[case][figure] - expected
            allowed = limits[0] + limits[1] * abs(expected)
            if not abs(apart) <= allowed:
                found.append(f"{case} {figure}: {readings[case][figure]:.6g} against {expected:.6g}")
    return found


def compare(reference_path, spec):
    """Reads SPEC/BENCH/FOLDER/run.log for every case of the reference and returns (lines, misses)."""
    reference = read_reference(reference_path)
    readings, lines = {}, []
    for case, figures in sorted(reference.items()):
        log = Path(spec) / case / "run.log"
        try:
            readings[case] = read_log(log, figures)
        except (OSError, ValueError) as error:
            lines.append(f"{case}: {error}")
            continue
        for figure, expected in sorted(figures.items()):
            if tolerance(figure) is not None:
                lines.append(f"{case} {figure} {readings[case][figure]:.6g} reference {expected:.6g}"
                             f" apart {readings[case][figure] - expected:+.4g}")
    return lines, misses(reference, readings)


def listed_cases(pending):
    """The cases that signoff/pending lists as tests:accuracy.py:CASE."""
    cases = set()
    for line in Path(pending).read_text().splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if key.startswith("tests:accuracy.py:"):
            cases.add(key.split(":", 2)[2])
    return cases


def verdict(found, listed):
    """(failing, excused, stale): misses of unlisted cases and every figure not read, misses of
    listed cases, and listed cases without a miss, whose rows must go."""
    failing, excused = [], []
    for miss in found:
        case = miss.split()[0].rstrip(":")
        (excused if case in listed and not miss.endswith("not read") else failing).append(miss)
    missed = {miss.split()[0].rstrip(":") for miss in found}
    return failing, excused, sorted(listed - missed)


if __name__ == "__main__":
    import sys

    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 tests/accuracy.py REFERENCE_CSV SPEC_FOLDER PENDING")
    try:
        cases = set(read_reference(sys.argv[1]))
        lines, found = compare(sys.argv[1], sys.argv[2])
        failing, excused, stale = verdict(found, listed_cases(sys.argv[3]))
    except (OSError, ValueError) as error:
        raise SystemExit(f"accuracy against the reference: FAIL, cannot run: {error}") from None
    print("\n".join(lines))
    print("\n".join([f"outside: {miss}" for miss in failing] + [f"outside, listed in pending: {miss}" for miss in excused]
                    + [f"listed in pending but within its tolerance: {case}" for case in stale if case in cases]
                    + [f"listed in pending but no case of the reference: {case}" for case in stale if case not in cases]))
    print("accuracy against the reference:", "FAIL" if failing or stale else "met or listed")
    sys.exit(1 if failing or stale else 0)

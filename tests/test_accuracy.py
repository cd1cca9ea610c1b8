import math
import subprocess
import sys
from pathlib import Path

import pytest
from accuracy import compare, listed_cases, misses, read_log, read_reference, verdict

REFERENCE = {"cal/tt": {"residual_mv": 0.8, "tdec_ns": 1.5, "energy_fj": 240.0, "settle_cycles": 6}}
CHECK = Path(__file__).resolve().parent / "accuracy.py"


def reading(**changes):
    figures = dict(REFERENCE["cal/tt"])
    figures.update(changes)
    return {"cal/tt": figures}


@pytest.mark.parametrize("changes", [
    {"residual_mv": 0.8 + 0.049}, {"residual_mv": 0.8 - 0.049},
    {"tdec_ns": 1.5 * 1.029}, {"tdec_ns": 1.5 * 0.971},
    {"energy_fj": 240 * 1.009}, {"energy_fj": 240 * 0.991},
    {"settle_cycles": 9},
])
def test_inside_passes(changes):
    assert misses(REFERENCE, reading(**changes)) == []


@pytest.mark.parametrize("changes", [
    {"residual_mv": 0.8 + 0.051}, {"residual_mv": 0.8 - 0.051},
    {"tdec_ns": 1.5 * 1.031}, {"tdec_ns": 1.5 * 0.969},
    {"energy_fj": 240 * 1.011}, {"energy_fj": 240 * 0.989},
    {"residual_mv": math.nan},
])
def test_just_outside_fails(changes):
    assert len(misses(REFERENCE, reading(**changes))) == 1


def test_missing_figure_or_case_fails():
    figures = dict(REFERENCE["cal/tt"])
    del figures["energy_fj"]
    assert misses(REFERENCE, {"cal/tt": figures}) == ["cal/tt energy_fj: not read"]
    assert misses(REFERENCE, {"cases/tt_vcm_0.95": figures}) == ["cal/tt: not read"]


def test_reference_is_read(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# a note\ncase,figure,value\ncal/tt,residual_mv,0.8\ncal/tt,tdec_ns,1.5\n"
                    "cases/ff_hot_vcm_1.05,energy_fj,290\ncases/ff_hot_temp_-40,residual_near_mv,0.4\n")
    assert read_reference(path) == {"cal/tt": {"residual_mv": 0.8, "tdec_ns": 1.5},
                                    "cases/ff_hot_vcm_1.05": {"energy_fj": 290.0},
                                    "cases/ff_hot_temp_-40": {"residual_near_mv": 0.4}}


@pytest.mark.parametrize("text", [
    "case,figure,value\ncal/tt,residual_mv,abc\n",
    "case,figure,value\ncal/tt,residual_mv,nan\n",
    "case,figure,value\ncal/tt,residual_mv,0.8\ncal/tt,residual_mv,0.8\n",
    "case,figure,value\n,residual_mv,0.8\n",
    "case,figure,value\ncal/tt,,0.8\n",
    "case,figure,value\ncal/tt,residual_mv\n",
    "case,figure,value\ntt,residual_mv,0.8\n",
    "case,figure,value\ncal/tt/run.log,residual_mv,0.8\n",
    "case,figure,value\ncal/..,residual_mv,0.8\n",
    "case,figure,value\n",
    "",
])
def test_garbled_reference_fails(tmp_path, text):
    path = tmp_path / "reference.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_reference(path)


def test_log_is_read(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("residual_mv = 8.0e-01\ncharge_vdd          =  -5.4e-13 from=  1e-06 to=  2e-06\ntdec_ns = 1.5\n")
    assert read_log(path, ["residual_mv", "tdec_ns"]) == {"residual_mv": 0.8, "tdec_ns": 1.5}
    with pytest.raises(ValueError):
        read_log(path, ["residual_mv", "energy_fj"])
    path.write_text("residual_mv = 8.0e-01\nresidual_mv = 8.0e-01\n")
    with pytest.raises(ValueError):
        read_log(path, ["residual_mv"])
    path.write_text("residual_mv = garbled\n")
    with pytest.raises(ValueError):
        read_log(path, ["residual_mv"])


@pytest.mark.parametrize("abort", [
    "doAnalyses: TRAN:  Timestep too small; time = 3.091e-06, timestep = 1.25e-20: trouble with node \"vclockin#branch\"\n",
    "bench: 2 transients ended before their stop time and no figure is printed\n",
])
def test_aborted_run_fails(tmp_path, abort):
    path = tmp_path / "run.log"
    path.write_text(abort + "residual_mv = 8.0e-01\ntdec_ns = 1.5\n")
    with pytest.raises(ValueError, match="aborted"):
        read_log(path, ["residual_mv", "tdec_ns"])


def spec_folder(root, logs):
    for case, text in logs.items():
        (root / "spec" / case).mkdir(parents=True)
        (root / "spec" / case / "run.log").write_text(text)
    return root / "spec"


def test_compare_reads_each_bench_and_folder(tmp_path):
    reference = tmp_path / "reference.csv"
    reference.write_text("case,figure,value\ncal/tt,residual_mv,0.8\ncal/tt_sample_23,residual_mv,1.0\n"
                         "cases/ss_cold_vcm_0.95,residual_near_mv,0.5\n")
    spec = spec_folder(tmp_path, {"cal/tt": "residual_mv = 0.82\n", "cal/tt_sample_23": "residual_mv = 1.2\n",
                                  "cases/ss_cold_vcm_0.95": "residual_near_mv = 0.53\n"})
    lines, found = compare(reference, spec)
    assert found == ["cal/tt_sample_23 residual_mv: 1.2 against 1"]
    assert "cases/ss_cold_vcm_0.95 residual_near_mv 0.53 reference 0.5 apart +0.03" in lines
    (spec / "cases" / "ss_cold_vcm_0.95" / "run.log").unlink()
    lines, found = compare(reference, spec)
    assert "cases/ss_cold_vcm_0.95: not read" in found


def test_listed_cases_are_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("tests:accuracy.py:cal/ff_hot   reason\n\ncomparator_sky130:spec:memory_mc  reason\n"
                       "tests:other.py:tt x\ntests:accuracy.py:cases/tt_vcm_1.05 reason\n")
    assert listed_cases(pending) == {"cal/ff_hot", "cases/tt_vcm_1.05"}


def test_verdict_excuses_only_listed_cases_and_finds_stale_rows():
    found = ["cal/ff_hot trip_top_mv: 1.2 against 1", "cal/tt residual_mv: 0.9 against 0.8", "cases/ss_cold_vcm_0.95: not read"]
    failing, excused, stale = verdict(found, {"cal/ff_hot", "cases/ss_cold_vcm_0.95", "cal/tt_sample_3"})
    assert failing == ["cal/tt residual_mv: 0.9 against 0.8", "cases/ss_cold_vcm_0.95: not read"]
    assert excused == ["cal/ff_hot trip_top_mv: 1.2 against 1"]
    assert stale == ["cal/tt_sample_3"]
    assert verdict([], set()) == ([], [], [])


def check(reference, spec, pending):
    return subprocess.run([sys.executable, CHECK, reference, spec, pending], capture_output=True, text=True)


def test_check_passes_with_an_excused_miss(tmp_path):
    reference = tmp_path / "reference.csv"
    reference.write_text("case,figure,value\ncal/tt,residual_mv,0.8\ncases/tt_vcm_0.95,tdec_ns,1.5\n")
    spec = spec_folder(tmp_path, {"cal/tt": "residual_mv = 0.9\n", "cases/tt_vcm_0.95": "tdec_ns = 1.51\n"})
    (tmp_path / "pending").write_text("tests:accuracy.py:cal/tt  a residual read after a calibration\n")
    done = check(reference, spec, tmp_path / "pending")
    assert done.returncode == 0, done.stdout + done.stderr
    assert "outside, listed in pending: cal/tt residual_mv" in done.stdout


@pytest.mark.parametrize("pending, says", [
    ("", "outside: cal/tt residual_mv"),
    ("tests:accuracy.py:cal/tt  a residual read after a calibration\n"
     "tests:accuracy.py:cases/tt_vcm_0.95  decision time short\n", "within its tolerance: cases/tt_vcm_0.95"),
    ("tests:accuracy.py:cal/tt  a residual read after a calibration\n"
     "tests:accuracy.py:tt_sample_23  a residual read after a calibration\n", "no case of the reference: tt_sample_23"),
])
def test_check_fails_on_a_miss_or_a_stale_row(tmp_path, pending, says):
    reference = tmp_path / "reference.csv"
    reference.write_text("case,figure,value\ncal/tt,residual_mv,0.8\ncases/tt_vcm_0.95,tdec_ns,1.5\n")
    spec = spec_folder(tmp_path, {"cal/tt": "residual_mv = 0.9\n", "cases/tt_vcm_0.95": "tdec_ns = 1.51\n"})
    (tmp_path / "pending").write_text(pending)
    done = check(reference, spec, tmp_path / "pending")
    assert done.returncode == 1
    assert says in done.stdout


@pytest.mark.parametrize("broken", ["reference", "spec", "pending"])
def test_check_without_its_inputs_fails(tmp_path, broken):
    reference = tmp_path / "reference.csv"
    reference.write_text("case,figure,value\ncal/tt,residual_mv,0.8\n")
    spec = spec_folder(tmp_path, {"cal/tt": "residual_mv = 0.8\n"})
    pending = tmp_path / "pending"
    pending.write_text("")
    paths = {"reference": reference, "spec": spec, "pending": pending}
    paths[broken] = tmp_path / "missing"
    done = check(paths["reference"], paths["spec"], paths["pending"])
    assert done.returncode != 0
    assert "FAIL" in done.stdout + done.stderr

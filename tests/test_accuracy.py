import math

import pytest
from accuracy import compare, listed_cases, misses, read_log, read_reference, verdict

REFERENCE = {"tt": {"residual_mv": 0.8, "tdec_ns": 1.5, "energy_fj": 240.0, "settle_cycles": 6}}


def reading(**changes):
    figures = dict(REFERENCE["tt"])
    figures.update(changes)
    return {"tt": figures}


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
    figures = dict(REFERENCE["tt"])
    del figures["energy_fj"]
    assert misses(REFERENCE, {"tt": figures}) == ["tt energy_fj: not read"]
    assert misses(REFERENCE, {"ss_cold": figures}) == ["tt: not read"]


def test_reference_is_read(tmp_path):
    path = tmp_path / "reference.csv"
    path.write_text("# a note\ncase,figure,value\ntt,residual_mv,0.8\ntt,tdec_ns,1.5\nff_hot,energy_fj,290\n")
    assert read_reference(path) == {"tt": {"residual_mv": 0.8, "tdec_ns": 1.5}, "ff_hot": {"energy_fj": 290.0}}


@pytest.mark.parametrize("text", [
    "case,figure,value\ntt,residual_mv,abc\n",
    "case,figure,value\ntt,residual_mv,nan\n",
    "case,figure,value\ntt,residual_mv,0.8\ntt,residual_mv,0.8\n",
    "case,figure,value\n,residual_mv,0.8\n",
    "case,figure,value\n",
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


def test_compare_reads_each_case_folder(tmp_path):
    reference = tmp_path / "reference.csv"
    reference.write_text("case,figure,value\ntt,residual_mv,0.8\nss_cold,residual_mv,1.0\n")
    for case, value in (("tt", "0.82"), ("ss_cold", "1.2")):
        (tmp_path / case).mkdir()
        (tmp_path / case / "run.log").write_text(f"residual_mv = {value}\n")
    lines, found = compare(reference, tmp_path)
    assert found == ["ss_cold residual_mv: 1.2 against 1"]
    (tmp_path / "tt" / "run.log").unlink()
    lines, found = compare(reference, tmp_path)
    assert "tt: not read" in found


def test_listed_cases_are_read_from_pending(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("tests:accuracy.py:ff_hot   reason\n\ncomparator_sky130:spec:memory_mc  reason\ntests:other.py:tt x\n")
    assert listed_cases(pending) == {"ff_hot"}


def test_verdict_excuses_only_listed_cases_and_finds_stale_rows():
    found = ["ff_hot trip_top_mv: 1.2 against 1", "tt residual_mv: 0.9 against 0.8", "ss_cold: not read"]
    failing, excused, stale = verdict(found, {"ff_hot", "ss_cold", "tt_sample_3"})
    assert failing == ["tt residual_mv: 0.9 against 0.8", "ss_cold: not read"]
    assert excused == ["ff_hot trip_top_mv: 1.2 against 1"]
    assert stale == ["tt_sample_3"]
    assert verdict([], set()) == ([], [], [])

# ---------------------------------------------------------------------------
# test_logic_bench.py   Summary line of the trim search testbench
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT / "benches"), str(ROOT / "benches" / "post")]
import logic_bench  # noqa: E402
import waves  # noqa: E402


def log(*summaries, extra=""):
    lines = ["tt: metric at 60 degrees, codes 0 to 15: 140 206 266, best code 11", extra, *summaries,
             "tb/trim_search_tb.sv:68: $finish called at 917562500 (1ps)"]
    return "\n".join(line for line in lines if line) + "\n"


# ===========================================================================
# Summary line
# ===========================================================================

@pytest.mark.parametrize("summary, count", [
    ("failures = 0", 0),
    ("failures = 3", 3),
    ("failures = 1250", 1250),
])
def test_summary_gives_its_count(summary, count):
    assert logic_bench.failures(log(summary, extra="FAIL flat: trim 15, expected 0")) == count


def test_missing_summary_fails():
    with pytest.raises(waves.DataError, match="no 'failures ='"):
        logic_bench.failures(log())


@pytest.mark.parametrize("summaries", [
    ("failures = 0", "failures = 0"),
    ("failures = 0", "failures = 2"),
])
def test_repeated_summary_fails(summaries):
    with pytest.raises(waves.DataError, match="not one"):
        logic_bench.failures(log(*summaries))


@pytest.mark.parametrize("summary", [
    "failures =",
    "failures = x",
    "failures = -1",
    "failures = 1.0",
    "failures = 07",
    "failures=0",
    "failures = 0 of 40",
    "failures: 0",
])
def test_garbled_summary_fails(summary):
    with pytest.raises(waves.DataError, match="unreadable"):
        logic_bench.failures(log(summary))


@pytest.mark.parametrize("error", [
    "FATAL: model/demphi_model.sv:73: model parameters: cannot open model/params/tt.txt",
    "ERROR: tb/trim_search_tb.sv:200: assertion",
    "VVP ERROR: %cmp/u operand width mismatch",
])
def test_simulator_error_fails_with_a_clean_summary(error):
    with pytest.raises(waves.DataError, match="simulator error"):
        logic_bench.failures(log("failures = 0", extra=error))


# ===========================================================================
# Inputs
# ===========================================================================

def test_every_corner_needs_its_parameter_file(tmp_path):
    for corner in logic_bench.CORNERS:
        (tmp_path / f"{corner}.txt").write_text("f0 433.92e6\n")
    assert len(logic_bench.parameter_files(tmp_path)) == 4

    (tmp_path / "ss_hot.txt").unlink()
    with pytest.raises(waves.DataError, match="ss_hot.txt"):
        logic_bench.parameter_files(tmp_path)


def test_folder_for_a_parameter_file_fails(tmp_path):
    for corner in logic_bench.CORNERS:
        (tmp_path / f"{corner}.txt").mkdir()
    with pytest.raises(waves.DataError):
        logic_bench.parameter_files(tmp_path)


def test_work_folder_follows_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.work_folder() == tmp_path / "run"
    assert (tmp_path / "run").is_dir()

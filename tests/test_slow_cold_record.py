import math
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import make_slow_cold_case  # noqa: E402
import slow_cold_record  # noqa: E402

CASE = ROOT / "tests" / "cases" / "slow_cold_record"


def decibels(value):
    return 20 * math.log10(value)


def test_case_is_current(tmp_path):
    make_slow_cold_case.main([str(tmp_path)])
    for name in make_slow_cold_case.RUNS:
        written = (tmp_path / "spec" / "main" / name / "wave.txt").read_text()
        assert written == (CASE / "spec" / "main" / name / "wave.txt").read_text()


def test_known_figures():
    rows = slow_cold_record.collect(str(CASE))
    assert [label for label, _, _ in rows] == ["nominal", "sample 1", "sample 2"]
    for (label, figures, error), (low, high, mean, step, iterations) in zip(rows, make_slow_cold_case.RUNS.values()):
        assert error is None, label
        assert figures["gain_25k_db"] == pytest.approx(decibels(low), abs=0.01)
        assert figures["gain_150k_db"] == pytest.approx(decibels(high), abs=0.02)
        assert figures["rejection_db"] == pytest.approx(decibels(low / high), abs=0.02)
        assert figures["output_mean_ua"] == pytest.approx(mean * 1e6, abs=0.001)
        assert figures["phase_step_ua"] == pytest.approx(step * 1e6, abs=0.001)
        assert figures["iterations"] == iterations


def test_verdicts():
    rows = slow_cold_record.collect(str(CASE))
    assert slow_cold_record.verdicts(rows, 26.0) == {"sample 2": "gain and rejection"}
    assert slow_cold_record.verdicts(rows, 29.2) == {"sample 1": "rejection", "sample 2": "gain and rejection"}


def test_limit_is_the_locked_row():
    assert slow_cold_record.rejection_limit() == 26.0


def test_record_names_generator_and_run(tmp_path):
    out = tmp_path / "record.md"
    assert slow_cold_record.main([str(CASE), "--command", "`signoff sim x`", "--out", str(out)]) == 0
    lines = out.read_text().splitlines()
    assert "tools/slow_cold_record.py" in lines[0] and str(CASE) in lines[0]
    assert "`signoff sim x`" in lines[0]
    assert sum(line.startswith("| sample") for line in lines) == 2


def test_run_without_result_fails(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE, run)
    (run / "spec" / "main" / "slow_cold_sample_2" / "wave.txt").unlink()
    out = tmp_path / "record.md"
    assert slow_cold_record.main([str(run), "--command", "test", "--out", str(out)]) == 1
    row = next(line for line in out.read_text().splitlines() if line.startswith("| sample 2"))
    assert "fails: no result" in row


def test_samples_in_number_order(tmp_path):
    base = tmp_path / "spec" / "main"
    for name in ("slow_cold", "slow_cold_sample_10", "slow_cold_sample_2", "tt_sample_1"):
        (base / name).mkdir(parents=True)
    labels = [label for label, _ in slow_cold_record.run_folders(str(tmp_path))]
    assert labels == ["nominal", "sample 2", "sample 10"]

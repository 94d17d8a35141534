import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "plot_response.py"
CASE = "tests/cases/response/{bench}/{corner}/wave.txt"

sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
import make_response_case  # noqa: E402
import plot_response  # noqa: E402


def plot(tmp_path, runs, corner="tt"):
    out = tmp_path / "response.png"
    command = [sys.executable, str(TOOL), "--corner", corner, "--runs", runs, "--source", "ideal equations", "--out", str(out)]
    return subprocess.run(command, capture_output=True, text=True, cwd=ROOT), out


def test_committed_case_is_plotted(tmp_path):
    result, out = plot(tmp_path, CASE)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert out.stat().st_size > 10000


def test_case_follows_the_committed_stimuli(tmp_path):
    make_response_case.main([str(tmp_path)])
    for bench in ("passband", "stopband"):
        made = (tmp_path / bench / "tt" / "wave.txt").read_bytes()
        assert made == (ROOT / CASE.format(bench=bench, corner="tt")).read_bytes()


def test_case_reads_the_ideal_response():
    passband = dict(plot_response.measured("passband", "tt", str(ROOT / CASE)))
    stopband = dict(plot_response.measured("stopband", "tt", str(ROOT / CASE)))
    assert passband[0.0] == 0.0
    assert max(passband.values()) - min(passband.values()) == pytest.approx(0.985, abs=0.01)
    assert stopband[160e3] == pytest.approx(-30.1, abs=0.3)


def test_missing_corner_fails(tmp_path):
    result, out = plot(tmp_path, CASE, corner="slow_cold")
    assert result.returncode != 0
    assert "passband" in result.stderr
    assert not out.exists()


def test_garbled_wave_fails(tmp_path):
    for bench in ("passband", "stopband"):
        folder = tmp_path / bench / "tt"
        folder.mkdir(parents=True)
        shutil.copy(ROOT / "tests" / "cases" / "wave_garbled.txt", folder / "wave.txt")
    result, _ = plot(tmp_path, str(tmp_path / "{bench}" / "{corner}" / "wave.txt"))
    assert result.returncode != 0
    assert "not a line of numbers" in result.stderr

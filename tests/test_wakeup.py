import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import wakeup  # noqa: E402

VDD = 1.8


def write_wave(path, time, iout, ready):
    with open(path, "w") as handle:
        for t, i, r in zip(time, iout, ready):
            handle.write(f"{t:.9e} {i:.9e} {t:.9e} {r:.9e}\n")


def settling_wave(tau_s, step_a, ready_s, end_s=100e-6, enable_s=1e-6):
    # uneven steps, as a simulator writes them
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(5e-9, 40e-9, size=int(end_s / 20e-9)))
    time = time[time < end_s]
    after = np.clip(time - enable_s, 0, None)
    iout = 2e-6 + step_a * np.exp(-after / tau_s)
    ready = np.where(time > ready_s, VDD, 0.0)
    return time, iout, ready


def run(tmp_path, time, iout, ready, enable_us=1.0):
    write_wave(tmp_path / "wave.txt", time, iout, ready)
    return wakeup.main(["--dir", str(tmp_path), "--enable-us", str(enable_us), "--vdd", str(VDD)])


def test_known_exponential():
    time, iout, ready = settling_wave(5e-6, 150e-9, 20e-6)
    figures = wakeup.wake_figures(time, iout, ready, 1e-6, VDD)
    # average of period k exceeds 10 nA while k < tau ln(15) - about half a period
    expected = 5e-6 * np.log(15)
    assert abs(figures["output_us"] * 1e-6 - np.ceil(expected / 1e-6 - 0.5) * 1e-6) <= 1e-6
    assert figures["ready_us"] == pytest.approx(19.0, abs=0.05)
    assert figures["wake_us"] == pytest.approx(max(figures["output_us"], figures["ready_us"]))
    assert figures["settled_ua"] == pytest.approx(2.0, abs=1e-4)


def test_ready_late_sets_the_figure_and_early_ready_shows_its_error():
    late = wakeup.wake_figures(*settling_wave(2e-6, 150e-9, 40e-6), 1e-6, VDD)
    assert late["wake_us"] == pytest.approx(39.0, abs=0.05)
    assert late["ready_error_na"] < 1

    early = wakeup.wake_figures(*settling_wave(10e-6, 150e-9, 5e-6), 1e-6, VDD)
    assert early["wake_us"] == pytest.approx(early["output_us"])
    assert early["ready_error_na"] > 10


def test_twice_the_step_takes_longer():
    small = wakeup.wake_figures(*settling_wave(5e-6, 100e-9, 2e-6), 1e-6, VDD)
    large = wakeup.wake_figures(*settling_wave(5e-6, 200e-9, 2e-6), 1e-6, VDD)
    assert large["output_us"] - small["output_us"] == pytest.approx(5 * np.log(2), abs=1.01)


def test_a_step_of_either_sign_counts():
    rising = wakeup.wake_figures(*settling_wave(5e-6, 150e-9, 2e-6), 1e-6, VDD)
    falling = wakeup.wake_figures(*settling_wave(5e-6, -150e-9, 2e-6), 1e-6, VDD)
    assert rising["output_us"] == pytest.approx(falling["output_us"])


def test_command_prints_figures(tmp_path, capsys):
    assert run(tmp_path, *settling_wave(5e-6, 150e-9, 20e-6)) == 0
    out = capsys.readouterr().out
    assert "wake_us = " in out and "ready_error_na = " in out


def test_missing_file_fails(tmp_path):
    assert wakeup.main(["--dir", str(tmp_path), "--enable-us", "1", "--vdd", "1.8"]) == 1


def test_garbled_line_fails(tmp_path):
    time, iout, ready = settling_wave(5e-6, 150e-9, 20e-6)
    write_wave(tmp_path / "wave.txt", time, iout, ready)
    with open(tmp_path / "wave.txt", "a") as handle:
        handle.write("1e-4 garbage 1e-4 0\n")
    assert wakeup.main(["--dir", str(tmp_path), "--enable-us", "1", "--vdd", "1.8"]) == 1


def test_ready_never_rising_fails(tmp_path):
    time, iout, _ = settling_wave(5e-6, 150e-9, 20e-6)
    assert run(tmp_path, time, iout, np.zeros_like(time)) == 1


def test_output_still_moving_fails(tmp_path):
    assert run(tmp_path, *settling_wave(40e-6, 500e-9, 20e-6)) == 1


def test_missing_supply_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    time, iout, ready = settling_wave(5e-6, 150e-9, 20e-6)
    write_wave(tmp_path / "wave.txt", time, iout, ready)
    assert wakeup.main(["--dir", str(tmp_path), "--enable-us", "1"]) == 1

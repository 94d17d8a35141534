import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import zero_input  # noqa: E402
from spectrum import MeasurementError  # noqa: E402

PHASES = [(10.2e-9, 488.4e-9, 1e-6), (510.2e-9, 988.4e-9, 1e-6)]
TAU_S = 50e-9


def settled_wave(first_a=2.12e-6, second_a=2.10e-6, kick_a=50e-9, end_s=30e-6):
    """Two phase levels, each approached from kick_a above with TAU_S, a 1 ns dip at each
    phase start and a bump in the gap before ph2."""
    edges = []
    for k in range(int(end_s / 1e-6)):
        for start, stop, _ in PHASES:
            edges += [k * 1e-6 + start + offset for offset in (-0.1e-9, 0.2e-9, 0.5e-9, 0.8e-9, 1.5e-9)]
            edges += [k * 1e-6 + stop]
    time = np.unique(np.concatenate((np.arange(0, end_s, 10e-9), edges)))
    time = time[time <= end_s]
    offset = time % 1e-6
    iout = np.where((offset > PHASES[0][1]) & (offset < PHASES[1][0]), first_a, second_a)
    for (start, stop, _), level in zip(PHASES, (first_a, second_a)):
        inside = (offset >= start) & (offset <= stop)
        iout[inside] = level + kick_a * np.exp(-(offset[inside] - start) / TAU_S)
    gap = (offset > PHASES[0][1] + 5e-9) & (offset < PHASES[1][0] - 5e-9)
    iout[gap] = 2.3e-6
    for start, _, _ in PHASES:
        iout[np.isclose(offset, start + 0.5e-9, atol=1e-13)] = 1.5e-6
    return time, iout


def test_known_levels_edges_and_settling():
    figures = zero_input.zero_input_figures(*settled_wave(), PHASES)
    assert figures["phase1"] == pytest.approx(2.12e-6, abs=0.05e-9 + 50e-9 * np.exp(-378 / 50))
    assert figures["phase2"] == pytest.approx(2.10e-6, abs=0.05e-9 + 50e-9 * np.exp(-378 / 50))
    assert figures["step"] == pytest.approx(20e-9, abs=0.1e-9)
    # the kick stays above 1 nA until TAU ln 50 = 195.6 ns; the wave has a sample every 10 ns
    assert 195e-9 < figures["settle_phase1_s"] < 206e-9
    assert 195e-9 < figures["settle_phase2_s"] < 206e-9
    assert figures["minimum"] == pytest.approx(1.5e-6)
    assert figures["minimum_after_s"] == pytest.approx(0.5e-9, abs=1e-12)
    assert figures["maximum"] == pytest.approx(2.3e-6)
    assert figures["gap_maximum"] == pytest.approx(2.3e-6)
    assert figures["periods"] >= 19


def test_swapped_levels_swap_the_sign_of_the_step():
    figures = zero_input.zero_input_figures(*settled_wave(2.10e-6, 2.12e-6), PHASES)
    assert figures["step"] == pytest.approx(-20e-9, abs=0.1e-9)


def test_twice_the_kick_settles_later():
    small = zero_input.zero_input_figures(*settled_wave(kick_a=50e-9), PHASES)
    large = zero_input.zero_input_figures(*settled_wave(kick_a=100e-9), PHASES)
    assert large["settle_phase1_s"] - small["settle_phase1_s"] == pytest.approx(TAU_S * np.log(2), abs=10e-9)


def test_bench_phases_are_read():
    phases = zero_input.read_phases()
    assert phases[0][0] == pytest.approx(10.2e-9)
    assert phases[0][1] == pytest.approx(488.2e-9)
    assert phases[1][0] == pytest.approx(510.2e-9)
    assert phases[0][2] == pytest.approx(1e-6)


def test_missing_or_garbled_phases_fail(tmp_path):
    with pytest.raises(MeasurementError):
        zero_input.read_phases(str(tmp_path / "none.sp"))
    garbled = tmp_path / "phases.sp"
    garbled.write_text("vph1_source ph1_source 0 pulse(0 1.8 ten 0.2n 0.2n 477.8n 1u)\n")
    with pytest.raises(MeasurementError):
        zero_input.read_phases(str(garbled))


def test_short_or_unsettled_wave_fails():
    time, iout = settled_wave(end_s=3e-6)
    with pytest.raises(MeasurementError):
        zero_input.zero_input_figures(time, iout, PHASES)
    time, iout = settled_wave()
    offset = time % 1e-6
    slow = (offset >= PHASES[0][0]) & (offset <= PHASES[0][1])
    iout[slow] += 50e-9 * np.exp(-(offset[slow] - PHASES[0][0]) / 1e-6)
    with pytest.raises(MeasurementError):
        zero_input.zero_input_figures(time, iout, PHASES)


def test_a_slow_wander_between_periods_is_no_settling_error():
    time, iout = settled_wave()
    figures = zero_input.zero_input_figures(time, iout + 3e-9 * np.sin(2 * np.pi * time / 30e-6), PHASES)
    # the wander moves a phase by up to 0.3 nA from its late level, so the kick must fall to 0.7 nA
    assert 195e-9 < figures["settle_phase1_s"] < 216e-9


def test_garbled_wave_fails(tmp_path):
    wave = tmp_path / "wave.txt"
    wave.write_text("0 2e-6 0 0\n1e-9 two 1e-9 0\n")
    assert zero_input.main([str(wave)]) == 1

import math
import os
import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "spectrum.py"
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

LEVELS = (0.1e-6, 0.6e-6)
DC_WINDOWS = "20:98,120:198"
AMPLITUDE = 0.2e-6


# SYNTHETIC TESTBENCH
def schedule(groups):
    """DC levels for 0 to 200 us, then 90 us of settling and a 200 us record for each group."""
    records = [(300e-6 + 300e-6 * index, 500e-6 + 300e-6 * index) for index in range(len(groups))]
    return records, records[-1][1] + 20e-6


def time_grid(stop, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(1e-9, 25e-9, int(stop / 10e-9))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def waveforms(groups, gains, dc_gain=0.5, seed=7):
    """Input and output currents with a given complex gain per tone (Hz to gain)."""
    records, stop = schedule(groups)
    time = time_grid(stop, seed)
    iin = np.where(time < 100e-6, LEVELS[0], LEVELS[1])
    iout = dc_gain * iin
    iin = np.where(time < 200e-6, iin, 0.0)
    iout = np.where(time < 200e-6, iout, 0.0)
    for (start, _), group in zip(records, groups):
        active = (time >= start - 90e-6) & (time < start + 210e-6)  # on beyond both record edges
        phases = spectrum.tone_phases(group)
        for tone, phase in zip(group, phases):
            angle = 2 * np.pi * tone * (time - start) + phase
            gain = gains.get(tone, dc_gain)
            iin += np.where(active, AMPLITUDE * np.sin(angle), 0.0)
            iout += np.where(active, abs(gain) * AMPLITUDE * np.sin(angle + np.angle(gain)), 0.0)
    return time, iin, iout, records


def write_wave(folder, time, iin, iout, header=True, columns=4):
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if columns == 4:
        data = np.column_stack((time, iin, time, iout))
        names = " time            i(vsig)         time            i(vout)"
    else:
        data = np.column_stack((time, iin, iout))
        names = " time            i(vsig)         i(vout)"
    np.savetxt(folder / "wave.txt", data, fmt="%.8e", header=names if header else "", comments="")
    return folder / "wave.txt"


def run(folder, *arguments):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    environment["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, str(TOOL), *arguments], capture_output=True, text=True, env=environment, cwd=ROOT)
    figures = {}
    if result.returncode == 0:
        for line in result.stdout.splitlines():
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def record_arguments(records):
    arguments = []
    for start, stop in records:
        arguments += ["--record", f"{start * 1e6:g}:{stop * 1e6:g}"]
    return arguments


def passband_gains(dc_gain=0.5):
    tones = [tone for group in spectrum.tone_plan("passband") for tone in group]
    return {tone: dc_gain * 10 ** (-0.05 * index / 20) * np.exp(-1j * 0.3 * index) for index, tone in enumerate(tones)}


@pytest.fixture(scope="module")
def passband_case(tmp_path_factory):
    groups = spectrum.tone_plan("passband")
    gains = passband_gains()
    time, iin, iout, records = waveforms(groups, gains)
    folder = tmp_path_factory.mktemp("passband")
    write_wave(folder, time, iin, iout)
    return folder, gains, records, (time, iin, iout)


# TONE PLANS AND SOURCES
@pytest.mark.parametrize("measurement", sorted(set(spectrum.PLANS) - {"passband"}))
def test_tone_groups_are_clean(measurement):
    for group in spectrum.tone_plan(measurement):
        assert spectrum.intermodulation_hits(group) == []
        assert all(tone % 5e3 == 0 for tone in group)


def test_passband_is_one_record_with_products_on_its_tones():
    # a deliberate choice, so the test pins it: one record, not a clean set
    assert len(spectrum.tone_plan("passband")) == 1
    assert spectrum.intermodulation_hits(spectrum.tone_plan("passband")[0]) != []


def test_passband_groups_cover_every_step():
    tones = sorted(tone for group in spectrum.tone_plan("passband") for tone in group)
    assert tones == [5e3 * step for step in range(1, 11)]


def test_intermodulation_hits_are_found():
    assert spectrum.intermodulation_hits([25e3, 30e3, 35e3]) == [25e3, 35e3]
    assert spectrum.intermodulation_hits([10e3, 20e3]) == [10e3, 20e3]


def test_phases_lower_the_crest_factor():
    group = spectrum.tone_plan("stopband")[0]
    phases = spectrum.tone_phases(group)
    assert np.array_equal(phases, spectrum.tone_phases(group))
    assert spectrum.crest_factor(group, phases) < 0.8 * spectrum.crest_factor(group, np.zeros(len(group)))


def test_source_text_runs_in_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not installed"
    group = spectrum.tone_plan("main")[0]
    expression = spectrum.tone_expression(group, AMPLITUDE, 20e-6, offset=0.1e-6)
    source = spectrum.source_text("sig", "0", "iin", [(5e-6, 15e-6, 0.3e-6), (20e-6, 220e-6, expression)])
    deck = tmp_path / "source.sp"
    deck.write_text(
        "* source text check\n"
        + source
        + "rload iin 0 1k\n"
        ".control\nset num_threads=1\nsave @bsig[i]\ntran 20n 230u\n"
        "wrdata wave.txt @bsig[i] @bsig[i]\n.endc\n.end\n"
    )
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    time, current, _ = spectrum.read_wave(tmp_path / "wave.txt")
    assert spectrum.average(time, current, 6e-6, 14e-6) == pytest.approx(0.3e-6, rel=1e-6)
    assert spectrum.average(time, current, 15.5e-6, 19.5e-6) == pytest.approx(0.0, abs=1e-15)
    amplitudes = spectrum.fourier(time, current, 20e-6, 220e-6, group)
    assert np.abs(amplitudes) == pytest.approx([AMPLITUDE] * 2, rel=1e-3)


# TONE GAINS
def test_known_gains_are_recovered(passband_case):
    _, gains, records, (time, iin, iout) = passband_case
    for record, group in zip(records, spectrum.tone_plan("passband")):
        measured = spectrum.tone_gains(time, iin, iout, record, group)
        for tone, value in zip(group, measured):
            assert abs(spectrum.decibels(value) - spectrum.decibels(gains[tone])) < 0.01
            assert abs(np.angle(value / gains[tone])) < 1e-3


def test_fourier_is_exact_on_linear_segments():
    time = np.array([0.0, 30e-6, 31e-6, 120e-6, 200e-6])
    values = np.array([0.0, 1.0, -2.0, 0.5, 0.0])
    tone = 15e3
    dense = np.linspace(0, 200e-6, 400001)
    reference = 2 / 200e-6 * np.trapezoid(np.interp(dense, time, values) * np.exp(-2j * np.pi * tone * dense), dense)
    assert spectrum.fourier(time, values, 0.0, 200e-6, [tone])[0] == pytest.approx(reference, rel=1e-6)


def test_passband_command(passband_case):
    folder, gains, records, _ = passband_case
    result, figures = run(folder, "passband", "--dc", DC_WINDOWS, *record_arguments(records))
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    assert figures["dc_gain_db"] == pytest.approx(-6.0206, abs=0.001)
    for tone, gain in gains.items():
        assert figures[f"gain_{tone / 1e3:g}k_db"] == pytest.approx(spectrum.decibels(gain), abs=0.01)
    expected = max(spectrum.decibels(gain) for gain in [0.5, *gains.values()]) - min(spectrum.decibels(gain) for gain in [0.5, *gains.values()])
    assert figures["ripple_db"] == pytest.approx(expected, abs=0.01)


def test_double_output_reads_6db(tmp_path):
    groups = spectrum.tone_plan("passband")
    gains = passband_gains()
    time, iin, iout, records = waveforms(groups, gains)
    _, single = run(write_wave(tmp_path / "single", time, iin, iout).parent, "passband", "--dc", DC_WINDOWS, *record_arguments(records))
    _, double = run(write_wave(tmp_path / "double", time, iin, 2 * iout).parent, "passband", "--dc", DC_WINDOWS, *record_arguments(records))
    for name in single:
        if name != "ripple_db":
            assert double[name] - single[name] == pytest.approx(6.0206, abs=0.001)
    assert double["ripple_db"] == pytest.approx(single["ripple_db"], abs=1e-4)


def test_header_and_single_time_column_agree(tmp_path, passband_case):
    _, _, records, (time, iin, iout) = passband_case
    arguments = ("passband", "--dc", DC_WINDOWS, *record_arguments(records))
    results = [run(write_wave(tmp_path / f"{header}{columns}", time, iin, iout, header, columns).parent, *arguments)[1]
               for header in (True, False) for columns in (3, 4)]
    for figures in results[1:]:
        assert figures == results[0]


# DC GAIN
def test_inverted_output_is_refused(tmp_path):
    groups = spectrum.tone_plan("passband")
    time, iin, iout, records = waveforms(groups, passband_gains())
    with pytest.raises(spectrum.MeasurementError, match="not positive"):
        spectrum.dc_gain(time, iin, -iout, (20e-6, 98e-6), (120e-6, 198e-6))
    folder = write_wave(tmp_path, time, iin, -iout).parent
    result, _ = run(folder, "passband", "--dc", DC_WINDOWS, *record_arguments(records))
    assert result.returncode != 0
    assert "not positive" in result.stderr
    assert result.stdout == ""


def test_dc_gain_keeps_its_sign():
    time = np.linspace(0, 200e-6, 2001)
    iin = np.where(time < 100e-6, -0.2e-6, 0.4e-6)
    assert spectrum.dc_gain(time, iin, 0.45 * iin + 1e-8, (10e-6, 90e-6), (110e-6, 190e-6)) == pytest.approx(0.45)
    falling = iin[::-1]
    assert spectrum.dc_gain(time, falling, 0.45 * falling, (10e-6, 90e-6), (110e-6, 190e-6)) == pytest.approx(0.45)


def test_dc_window_may_carry_tones_of_its_own_period():
    time = np.linspace(0, 160e-6, 160001)
    tones = 80e-9 * np.sin(2 * np.pi * 10e3 * (time - 60e-6)) * (time >= 60e-6)
    iin = np.where(time < 50e-6, -0.3e-6, 0.3e-6) + tones
    windows = (10e-6, 40e-6), (60e-6, 160e-6)
    assert spectrum.dc_gain(time, iin, 0.5 * iin, *windows, tone_period=100e-6) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(spectrum.MeasurementError, match="not steady in the second"):
        spectrum.dc_gain(time, iin, 0.5 * iin, *windows)


def test_dc_average_uses_whole_clock_periods():
    time = np.linspace(0, 100e-6, 100001)
    ripple = 0.1e-6 * np.sin(2 * np.pi * 1e6 * time)
    step = np.where(time < 50e-6, 0.0, 1e-6)
    gain = spectrum.dc_gain(time, step, 0.5 * step + ripple, (5.3e-6, 45.8e-6), (55.1e-6, 95.6e-6))
    assert gain == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("windows, message", [
    ("120:198,20:98", "out of order"),
    ("98:20,120:198", "ends before it starts"),
    ("20:98,60:140", "overlap"),
    ("60:140,150:198", "not steady"),
    ("20:98,20.5:21", "shorter than one clock period"),
    ("20:98,120:2000", "needs data up to"),
])
def test_bad_dc_windows_are_caught(passband_case, windows, message):
    folder, _, records, _ = passband_case
    result, _ = run(folder, "passband", "--dc", windows, *record_arguments(records))
    assert result.returncode != 0
    assert message in result.stderr


def test_levels_too_close_are_caught():
    time = np.linspace(0, 200e-6, 2001)
    iin = np.where(time < 100e-6, 0.5e-6, 0.5e-6 + 1e-12)
    with pytest.raises(spectrum.MeasurementError, match="too little to divide"):
        spectrum.dc_gain(time, iin, 0.5 * iin, (10e-6, 90e-6), (110e-6, 190e-6))


# WORST PICKING
@pytest.mark.parametrize("highest, lowest", [(40e3, 50e3), (50e3, 5e3), (5e3, None), (None, 25e3)])
def test_ripple_takes_max_and_min(highest, lowest):
    groups = spectrum.tone_plan("passband")
    gains = {tone: 0.5 * 10 ** (-0.2 / 20) for group in groups for tone in group}
    if highest:
        gains[highest] = 0.5 * 10 ** (0.4 / 20)
    if lowest:
        gains[lowest] = 0.5 * 10 ** (-0.9 / 20)
    time, iin, iout, records = waveforms(groups, gains)
    figures = spectrum.passband(time, iin, iout, [(20e-6, 98e-6), (120e-6, 198e-6)], records, groups)
    top = 0.4 if highest else 0.0
    bottom = -0.9 if lowest else -0.2
    assert figures["ripple_db"] == pytest.approx(top - bottom, abs=0.01)


@pytest.mark.parametrize("worst", [160e3, 450e3, 100e3])
def test_attenuation_takes_the_worst_tone(tmp_path, worst):
    groups = spectrum.tone_plan("stopband")
    gains = {tone: 0.5 * 10 ** (-(40 + index) / 20) for index, tone in enumerate(groups[0])}
    gains[worst] = 0.5 * 10 ** (-31 / 20)
    time, iin, iout, records = waveforms(groups, gains)
    folder = write_wave(tmp_path, time, iin, iout).parent
    result, figures = run(folder, "stopband", "--dc", DC_WINDOWS, *record_arguments(records))
    assert result.returncode == 0, result.stderr
    assert figures["attenuation_db"] == pytest.approx(31, abs=0.01)
    assert figures["worst_tone_khz"] == worst / 1e3


# THD AND MAIN
def test_thd_of_known_harmonics(tmp_path):
    time = time_grid(450e-6)
    angle = 2 * np.pi * 10e3 * time
    iin = 1e-6 * np.sin(angle)
    iout = 0.5e-6 * np.sin(angle + 0.2) + 2e-9 * np.sin(2 * angle) + 1e-9 * np.cos(3 * angle) + 0.5e-9 * np.sin(9 * angle)
    iout += 3e-9 * np.sin(100 * angle) + 0.1e-6  # clock feedthrough and offset are not harmonics
    folder = write_wave(tmp_path, time, iin, iout).parent
    result, figures = run(folder, "thd", "--record", "50:450")
    assert result.returncode == 0, result.stderr
    expected = 20 * math.log10(math.sqrt(4 + 1 + 0.25) * 1e-9 / 0.5e-6)
    assert figures["thd_db"] == pytest.approx(expected, abs=0.01)


def test_main_function(tmp_path):
    groups = spectrum.tone_plan("main")
    gains = {25e3: 0.45 * np.exp(-1j), 150e3: 0.01 * np.exp(2j)}
    time, iin, iout, records = waveforms(groups, gains)
    folder = write_wave(tmp_path, time, iin, iout).parent
    result, figures = run(folder, "main", *record_arguments(records))
    assert result.returncode == 0, result.stderr
    assert figures["gain_25k_db"] == pytest.approx(20 * math.log10(0.45), abs=0.01)
    assert figures["rejection_db"] == pytest.approx(20 * math.log10(45), abs=0.01)


# BAD INPUT
def test_missing_file(tmp_path):
    result, _ = run(tmp_path, "thd", "--record", "0:200")
    assert result.returncode != 0
    assert "no wave file" in result.stderr


def test_garbled_line(tmp_path):
    shutil.copy(CASES / "wave_garbled.txt", tmp_path / "wave.txt")
    result, _ = run(tmp_path, "thd", "--record", "0:200")
    assert result.returncode != 0
    assert "wave.txt:5: not a line of numbers" in result.stderr


@pytest.mark.parametrize("text, message", [
    ("0 0 0 0\n1e-6 nan 1e-6 0\n", "NaN"),
    ("0 0 0 0\n1e-6 1 2e-6 0\n", "time columns differ"),
    ("0 0 0 0\n1e-6 1 1e-6\n", "columns where 4"),
    ("0 0 0 0\n2e-6 1 2e-6 0\n1e-6 1 1e-6 0\n", "backwards"),
    ("0 0\n1e-6 1\n", "2 columns"),
    ("time iin time iout\ntime iin time iout\n0 0 0 0\n", "not a line of numbers"),
])
def test_bad_lines(tmp_path, text, message):
    (tmp_path / "wave.txt").write_text(text)
    result, _ = run(tmp_path, "thd", "--record", "0:200")
    assert result.returncode != 0
    assert message in result.stderr


def test_header_only(tmp_path):
    (tmp_path / "wave.txt").write_text(" time i(vsig) time i(vout)\n")
    result, _ = run(tmp_path, "thd", "--record", "0:200")
    assert result.returncode != 0
    assert result.stderr == f"spectrum: {tmp_path / 'wave.txt'}: fewer than two samples\n"


def test_folder_from_argument(passband_case):
    folder, _, records, _ = passband_case
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    command = [sys.executable, str(TOOL), "main", "--dir", str(folder), "--tones", "25,150", *record_arguments(records[:1])]
    result = subprocess.run(command, capture_output=True, text=True, env=environment)
    assert "too small to measure" in result.stderr
    result = subprocess.run(command[:3] + command[5:], capture_output=True, text=True, env=environment)
    assert "no run folder" in result.stderr


def test_short_record(passband_case):
    folder, _, records, _ = passband_case
    start, _ = records[-1]
    arguments = record_arguments(records[:-1]) + ["--record", f"{start * 1e6:g}:{start * 1e6 + 400:g}"]
    result, _ = run(folder, "passband", "--dc", DC_WINDOWS, *arguments)
    assert result.returncode != 0
    assert "needs data up to" in result.stderr


@pytest.mark.parametrize("record, message", [
    (["--record", "300:450"], "whole number of 200 us"),
    (["--record=-100:100"], "outside the data"),
])
def test_bad_record(passband_case, record, message):
    folder, _, records, _ = passband_case
    result, _ = run(folder, "passband", "--dc", DC_WINDOWS, *record, *record_arguments(records[1:]))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_tone_is_caught(passband_case):
    folder, _, records, _ = passband_case
    result, _ = run(folder, "main", "--tones", "25,150", *record_arguments(records[:1]))
    assert result.returncode != 0
    assert "too small to measure" in result.stderr


def test_record_count_must_match_groups(passband_case):
    folder, _, records, _ = passband_case
    result, _ = run(folder, "passband", "--dc", DC_WINDOWS, *record_arguments(records * 2))
    assert result.returncode != 0
    assert f"needs {len(records)} --record" in result.stderr


# DC LEVEL UNDER A TONE RECORD
def level_then_tones(gain=0.5):
    time = np.linspace(0, 400e-6, 40001)
    tone = 80e-9 * np.sin(2 * np.pi * 25e3 * time)
    iin = np.where(time < 100e-6, -0.3e-6, 0.3e-6 + np.where(time >= 100e-6, tone, 0))
    iout = 2e-6 + gain * iin
    return time, iin, iout


def test_second_level_may_carry_tones_over_whole_periods():
    time, iin, iout = level_then_tones(0.5)
    gain = spectrum.dc_gain(time, iin, iout, (60e-6, 99e-6), (140e-6, 340e-6))
    assert gain == pytest.approx(0.5, rel=1e-6)


def test_a_tone_window_of_part_of_a_period_is_not_steady():
    time, iin, iout = level_then_tones(0.5)
    with pytest.raises(spectrum.MeasurementError, match="not steady"):
        spectrum.dc_gain(time, iin, iout, (60e-6, 99e-6), (140e-6, 290e-6))

import math
import os
import pathlib
import re
import shlex
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import equations  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

NOTCH_HZ = equations.notch_frequency(equations.coefficients())
PASSBAND_DB = 0.02  # a passband tone and the DC gain
STOPBAND_DB = 0.1  # a stopband tone away from the notch
NOTCH_SPAN_HZ = 10e3
IDEAL_THD_DB = -70


def benches():
    with open(ROOT / "signoff" / "truswap.toml", "rb") as handle:
        return {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}


def tran_stop(deck):
    match = re.search(r"^\s*tran\s+\S+\s+(\S+)u\b", deck.read_text(), re.MULTILINE)
    assert match, f"{deck.name} has no tran line in us"
    return float(match.group(1)) * 1e-6


def measure(folder, post, current, stop):
    """Run a bench's post command on the ideal filter's wave."""
    time, iin, iout = stimulus.ideal_wave(current, stop)
    folder.mkdir(parents=True, exist_ok=True)
    np.savetxt(folder / "wave.txt", np.column_stack((time, iin, time, iout)), fmt="%.12e")
    command = shlex.split(post)
    assert command[:2] == ["python3", "tools/spectrum.py"]
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, *command[1:]], capture_output=True, text=True, env=environment, cwd=ROOT)
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def errors(figures):
    """Each tone gain over the analytic gain with the output hold, in dB."""
    result = {}
    for name, value in figures.items():
        match = re.fullmatch(r"gain_([\d.]+)k_db", name)
        if match:
            frequency = float(match.group(1)) * 1e3
            result[frequency] = value - 20 * math.log10(stimulus.ideal_gain(frequency))
    return result


def allowed(frequency, measurement):
    if measurement == "passband" or frequency <= 50e3:
        return PASSBAND_DB
    if abs(frequency - NOTCH_HZ) < NOTCH_SPAN_HZ:
        return None
    return STOPBAND_DB


# KNOWN ANSWER OF EVERY RESPONSE BENCH
@pytest.mark.parametrize("name", ["passband", "stopband", "main"])
def test_ideal_filter_reads_its_analytic_response(tmp_path, name):
    bench = benches()[name]
    deck = ROOT / bench["deck"]
    current = stimulus.read_source(ROOT / "benches" / "include" / f"stimulus_{name}.sp")
    figures = measure(tmp_path, bench["post"], current, tran_stop(deck))

    if "dc_gain_db" in figures:
        dc = 20 * math.log10(abs(equations.response(0.0, equations.coefficients())))
        assert abs(figures["dc_gain_db"] - dc) < PASSBAND_DB
    tone_errors = errors(figures)
    assert len(tone_errors) == len(spectrum.tone_plan(name)[0])
    for frequency, error in tone_errors.items():
        bound = allowed(frequency, name)
        if bound is not None:
            assert abs(error) < bound, f"{frequency / 1e3:g} kHz reads {error:+.4f} dB off"


def test_ideal_filter_has_no_distortion(tmp_path):
    bench = benches()["thd"]
    current = stimulus.read_source(ROOT / "benches" / "include" / "stimulus_thd.sp")
    stop = tran_stop(ROOT / bench["deck"])
    figures = measure(tmp_path, bench["post"], current, stop)
    assert figures["thd_db"] < IDEAL_THD_DB

    time, iin, iout = stimulus.ideal_wave(current, stop)
    record = [edge * 1e-6 for edge in stimulus.SCHEDULES["thd"]["record"]]
    (gain,) = spectrum.tone_gains(time, iin, iout, record, [10e3])
    assert abs(spectrum.decibels(gain) - 20 * math.log10(stimulus.ideal_gain(10e3))) < PASSBAND_DB


def test_an_early_record_is_caught(tmp_path):
    # the first schedule: a 0.6 uA step with the tones at 100 us and the record 40 us later
    (tones,) = spectrum.tone_plan("passband")
    expression = spectrum.tone_expression(tones, 80e-9, 100e-6, offset=0.3e-6)
    current = spectrum.source_text("sig", "vss", "iin", [(0, 100e-6, -0.3e-6), (100e-6, 355e-6, expression)])
    current = stimulus.expression(current.replace("\n+", " ").split("=", 1)[1])
    figures = measure(tmp_path, "python3 tools/spectrum.py passband --dc 60:99,140:340 --record 140:340", current, 345e-6)
    assert max(abs(error) for error in errors(figures).values()) > 2 * PASSBAND_DB


# SCHEDULES, DECKS AND CONFIGURATION AGREE
@pytest.mark.parametrize("name", sorted(stimulus.SCHEDULES))
def test_committed_source_is_the_generated_one(name):
    text = (ROOT / "benches" / "include" / f"stimulus_{name}.sp").read_text()
    assert text == stimulus.header(name) + stimulus.source(name)


@pytest.mark.parametrize("name", sorted(stimulus.SCHEDULES))
def test_deck_and_post_follow_the_schedule(name):
    bench = benches()[name]
    deck = ROOT / bench["deck"]
    assert f"$ROOT/benches/include/stimulus_{name}.sp" in deck.read_text()
    assert tran_stop(deck) == pytest.approx(stimulus.SCHEDULES[name]["stop"] * 1e-6)
    assert bench["post"] == stimulus.post(name)
    assert stimulus.SCHEDULES[name]["record"][1] + 1 <= stimulus.SCHEDULES[name]["stop"]


def test_level_change_is_smooth_and_ends_on_the_tones():
    current = stimulus.read_source(ROOT / "benches" / "include" / "stimulus_passband.sp")
    start, end = (edge * 1e-6 for edge in stimulus.SCHEDULES["passband"]["level_change"])
    assert current(np.array([start - 1e-9]))[0] == pytest.approx(stimulus.DC_FIRST_A)
    assert current(np.array([start + 1e-9]))[0] == pytest.approx(stimulus.DC_FIRST_A, abs=1e-12)
    assert current(np.array([(start + end) / 2]))[0] == pytest.approx(0.0, abs=1e-12)
    edge = current(np.array([end - 1e-12, end]))
    assert edge[1] - edge[0] == pytest.approx(current(np.array([end]))[0] - stimulus.DC_SECOND_A, abs=1e-12)


# READING A SOURCE BACK
def test_expression_follows_ngspice_precedence():
    function = stimulus.expression("(time >= 1 && time < 3) ? 2*-time + 10/4 - 1 : (time < 5 || time > 8 ? -1 : sin(pi/2))")
    assert function(np.array([0.0, 2.0, 4.0, 6.0, 9.0])) == pytest.approx([-1.0, -2.5, -1.0, 1.0, -1.0])


def test_source_reads_back_its_segments():
    expression = spectrum.tone_expression([25e3], 1e-7, 2e-6, offset=5e-8)
    text = spectrum.source_text("sig", "vss", "iin", [(1e-6, 2e-6, 3e-7), (2e-6, 9e-6, expression)])
    function = stimulus.expression(text.replace("\n+", " ").split("=", 1)[1])
    time = np.array([0.5e-6, 1.5e-6, 2.5e-6, 9.5e-6])
    expected = [0.0, 3e-7, 5e-8 + 1e-7 * math.sin(2 * math.pi * 25e3 * 0.5e-6 + spectrum.tone_phases([25e3])[0]), 0.0]
    assert function(time) == pytest.approx(expected, abs=1e-15)


@pytest.mark.parametrize("text", ["time +", "(time", "exp(time)", "time $ 2", "time 2", "1 ? 2"])
def test_garbled_expression_fails(text):
    with pytest.raises(stimulus.SourceError):
        stimulus.expression(text)


def test_file_without_source_fails(tmp_path):
    path = tmp_path / "stimulus.sp"
    path.write_text("* SIGNAL SOURCE\nrsig iin vss 1k\n")
    with pytest.raises(stimulus.SourceError):
        stimulus.read_source(path)


# IDEAL FILTER
def test_ideal_wave_holds_each_sample_for_one_phase():
    time, iin, iout = stimulus.ideal_wave(lambda t: np.full(np.shape(t), 1e-6), 130e-6)
    assert np.all(np.diff(time) >= 0)
    assert np.all(iout[time < stimulus.RELEASE_US * 1e-6] == 0)
    late = (time > 120e-6) & (time < 129e-6)
    dc = abs(equations.response(0.0, equations.coefficients()))
    assert iout[late] == pytest.approx(dc * 1e-6, rel=1e-3)
    steps = np.flatnonzero(np.diff(time) == 0)
    assert len(steps) > 100
    assert np.diff(np.unique(time[steps])) == pytest.approx(stimulus.PHASE_US * 1e-6)

#!/usr/bin/env python3
"""Filter response from a transistor-level transient.

The testbench writes its waveforms with ngspice wrdata, by default to
wave.txt in the run folder ($SIGNOFF_DIR, else --dir). Each line holds
`t iin t iout` (wrdata repeats the time before every vector), or `t iin iout`
when the deck sets wr_singlescale. The first line may be the header that
wr_vecnames adds. Time is in seconds and need not be uniform, iin is the
signal source current into the iin pin and iout the output current, in A.

Every record is a whole number of periods of its group's bin, the greatest
common divisor of its tones (5 kHz for the passband, 10 kHz for the stopband
and THD and 25 kHz for the main function), so the Fourier integral is
coherent. The passband's and the stopband's records last 200 us, the
specification's 5 kHz bin. It is taken exactly over the piecewise-linear
waveform, with no resampling. The stopband, THD and main
groups were chosen so that no harmonic (2nd, 3rd) and no 2nd- or 3rd-order
product of two tones of a group (f1 +- f2, 2 f1 +- f2) falls on a tone of the
same group. A clean passband set needs three records, which costs 400 us of
transistor-level simulation per run, so the passband takes its ten tones in
one record instead. Its products land on tones, but at the 80 nA tone
amplitude they stay about 60 dB below each tone, which is under 0.01 dB of
gain error. The
images of the 1 MHz clock (1 MHz +- f) lie above every measured tone. The
phases are found by a short deterministic search for a low crest factor,
and the testbench writes its source with source_text so that both sides use
the same tones.

Windows are given on the command line in microseconds. --dc takes the two
DC windows as START:STOP,START:STOP and --record takes one record
START:STOP, repeated once for each tone group in the order of PLANS. The
window edges are interpolated, so every stimulus must run on for at least
a sample beyond its window.
"""

import argparse
import functools
import math
import os
import sys
import textwrap
import warnings

import numpy as np

BASE_HZ = 5e3
PERIOD_S = 1 / BASE_HZ
CLOCK_S = 1e-6
HARMONICS = range(2, 10)
MIN_TONE_A = 1e-9  # smallest input tone that is measured
MIN_TONE_FRACTION = 0.1  # of the largest input tone in the record
MIN_STEP_A = 1e-9  # smallest difference of the two DC levels
STEADY_FRACTION = 0.01  # input spread allowed in a DC window, of the step

# TONE GROUPS (kHz, one record each)
PLANS = {
    "passband": [[5, 10, 15, 20, 25, 30, 35, 40, 45, 50]],
    "stopband": [[100, 160, 210, 270, 340, 400, 450]],
    "thd": [[10]],
    "main": [[25, 150]],
}


class MeasurementError(Exception):
    pass


# TONES AND SOURCES
def tone_plan(measurement):
    """Tone groups of a measurement in Hz, one group for each record."""
    return [[1e3 * khz for khz in group] for group in PLANS[measurement]]


def bin_hz(tones):
    """The coarsest bin on which every tone of a group falls, in Hz."""
    return float(functools.reduce(math.gcd, (int(round(tone / BASE_HZ)) for tone in tones)) * BASE_HZ)


def intermodulation_hits(tones):
    """Tones of a group hit by a harmonic or a 2nd- or 3rd-order product of two tones."""
    bins = [int(round(tone / BASE_HZ)) for tone in tones]
    products = set()
    for first in bins:
        products |= {2 * first, 3 * first}
        for second in bins:
            if first != second:
                products |= {first + second, abs(first - second), 2 * first + second, abs(2 * first - second)}
    return sorted(BASE_HZ * hit for hit in products & set(bins))


def crest_factor(tones, phases, points=4096):
    """Peak over RMS of equal tones over one 200 us period."""
    time = np.arange(points) * PERIOD_S / points
    wave = np.sin(2 * np.pi * np.outer(time, tones) + phases).sum(axis=1)
    return np.abs(wave).max() / math.sqrt(len(tones) / 2)


def tone_phases(tones, steps=16, sweeps=4):
    """Phases in rad for a low crest factor.

    The search starts from Newman's phases and adjusts one tone at a time on
    a grid of `steps` values. It uses no random numbers, so it gives the same
    phases on every machine.
    """
    return np.array(_search_phases(tuple(tones), steps, sweeps))


@functools.lru_cache(maxsize=None)
def _search_phases(tones, steps, sweeps):
    count = len(tones)
    phases = np.array([math.pi * index**2 / count for index in range(count)])
    candidates = 2 * math.pi * np.arange(steps) / steps
    for _ in range(sweeps):
        for index in range(1, count):
            scores = []
            for candidate in candidates:
                phases[index] = candidate
                scores.append(crest_factor(tones, phases))
            phases[index] = candidates[int(np.argmin(scores))]
    return tuple(phases)


def tone_expression(tones, amplitude, start, phases=None, offset=0.0):
    """ngspice expression of offset plus equal sines of amplitude A, from start in s."""
    if phases is None:
        phases = tone_phases(tones)
    terms = [f"{offset:.9g}"]
    for tone, phase in zip(tones, phases):
        terms.append(f"{amplitude:.9g}*sin(2*pi*{tone:.9g}*(time-{start:.9g})+{phase:.9g})")
    return " + ".join(terms)


def source_text(name, plus, minus, segments, rest=0.0):
    """An ngspice B source that follows a schedule.

    segments holds (start, stop, value) in s, where value is a level in A or
    an expression from tone_expression. Outside every segment the current
    is rest. The current flows from plus to minus through the source, so
    plus at ground and minus at the iin pin drive the pin. After
    `save @bNAME[i]` the source current is read as @bNAME[i].
    """
    text = f"({rest:.9g})"
    for start, stop, value in reversed(segments):
        if not isinstance(value, str):
            value = f"{value:.9g}"
        text = f"((time >= {start:.9g} && time < {stop:.9g}) ? ({value}) : {text})"
    lines = textwrap.wrap(f"B{name} {plus} {minus} I = {text}", 78, break_long_words=False, break_on_hyphens=False)
    return "\n+ ".join(lines) + "\n"


# WAVE FILE
def read_wave(path):
    """Return (time, iin, iout) from a wrdata file, checking every line."""
    if not os.path.isfile(path):
        raise MeasurementError(f"no wave file at {path}")
    data = _read_fast(path)
    if data is None:
        data = _read_checked(path)
    if len(data) < 2:
        raise MeasurementError(f"{path}: fewer than two samples")

    time = data[:, 0]
    if data.shape[1] == 4:
        apart = np.abs(data[:, 2] - time) > 1e-15 + 1e-9 * np.abs(time)
        if apart.any():
            raise MeasurementError(f"{path}: the two time columns differ (sample {np.argmax(apart) + 1})")
        output = data[:, 3]
    else:
        output = data[:, 2]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise MeasurementError(f"{path}: time runs backwards after sample {backwards[0] + 1}")
    return time, data[:, 1], output


def _read_fast(path):
    """Parse a clean file in one call, or return None to have it checked line by line."""
    with open(path) as handle:
        first = ""
        while not first.strip():
            first = handle.readline()
            if not first:
                return None
    skip = 0 if any(_is_number(field) for field in first.split()) else 1
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore")
            data = np.loadtxt(path, ndmin=2, comments=None, skiprows=skip)
    except ValueError:
        return None
    if data.shape[1] not in (3, 4) or not np.isfinite(data).all():
        return None
    return data


def _read_checked(path):
    rows = []
    columns = None
    header_allowed = True
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if header_allowed and not any(_is_number(field) for field in fields):
                    header_allowed = False  # the wr_vecnames header
                    continue
                raise MeasurementError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]}") from None
            header_allowed = False
            if columns is None:
                columns = len(values)
                if columns not in (3, 4):
                    raise MeasurementError(f"{path}:{number}: {columns} columns, expected t iin t iout or t iin iout")
            if len(values) != columns:
                raise MeasurementError(f"{path}:{number}: {len(values)} columns where {columns} were expected")
            if not all(math.isfinite(value) for value in values):
                raise MeasurementError(f"{path}:{number}: NaN or infinite value")
            rows.append(values)
    return np.array(rows).reshape(-1, columns or 3)


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


# INTEGRALS
def _clip(time, values, start, stop):
    """The piecewise-linear waveform restricted to [start, stop]."""
    inside = (time > start) & (time < stop)
    edges = np.interp([start, stop], time, values)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([edges[0]], values[inside], [edges[1]]))


def _check_span(time, start, stop, what):
    if not start < stop:
        raise MeasurementError(f"{what} {start * 1e6:g}:{stop * 1e6:g} us ends before it starts")
    if start < time[0] or start >= time[-1]:
        raise MeasurementError(f"{what} starts at {start * 1e6:g} us, outside the data ({time[0] * 1e6:g} to {time[-1] * 1e6:g} us)")
    if stop > time[-1]:
        raise MeasurementError(f"{what} needs data up to {stop * 1e6:g} us but the record ends at {time[-1] * 1e6:g} us")


def average(time, values, start, stop):
    """Exact mean of the piecewise-linear waveform over [start, stop]."""
    clipped_time, clipped = _clip(time, values, start, stop)
    return np.sum(np.diff(clipped_time) * (clipped[1:] + clipped[:-1]) / 2) / (stop - start)


def fourier(time, values, start, stop, frequencies):
    """Complex amplitudes (2/T) integral of y exp(-j w t) over [start, stop].

    Each linear segment is integrated exactly about its midpoint, so a cosine
    a cos(w t + phi) over whole periods gives a exp(j phi).
    """
    clipped_time, clipped = _clip(time, values, start, stop)
    width = np.diff(clipped_time)
    middle = (clipped_time[1:] + clipped_time[:-1]) / 2
    mean = (clipped[1:] + clipped[:-1]) / 2
    rise = np.diff(clipped)
    result = []
    for frequency in frequencies:
        omega = 2 * math.pi * frequency
        half = omega * width / 2
        small = half < 1e-3
        safe = np.where(small, 1.0, half)
        odd = np.where(small, half / 3 - half**3 / 30, (np.sin(safe) - safe * np.cos(safe)) / safe**2)
        even = np.sinc(half / math.pi)
        segment = width * (mean * even - 0.5j * rise * odd)
        result.append(2 / (stop - start) * np.sum(np.exp(-1j * omega * middle) * segment))
    return np.array(result)


# MEASUREMENTS
def dc_gain(time, iin, iout, first, second, tone_period=PERIOD_S):
    """Gain between two DC levels, averaged over whole clock periods.

    Each window is (start, stop) in s and the mean is taken over the whole
    1 us periods that fit from its start. The windows must be in time order
    and the input must be steady inside each. A window that spans whole
    periods of its tones (tone_period, 200 us unless given) may carry them on
    its level, since they average to nothing there; its input is then held
    steady period by period. The gain keeps its sign, and a gain that is not
    positive is an error.
    """
    levels = []
    for label, (start, stop) in (("first DC window", first), ("second DC window", second)):
        _check_span(time, start, stop, label)
        periods = math.floor((stop - start) / CLOCK_S + 1e-6)
        if periods < 1:
            raise MeasurementError(f"{label} is shorter than one clock period")
        end = start + periods * CLOCK_S
        levels.append((average(time, iin, start, end), average(time, iout, start, end), start, end))
    if first[1] > second[0]:
        raise MeasurementError("the DC windows overlap or are out of order")

    step = levels[1][0] - levels[0][0]
    if abs(step) < MIN_STEP_A:
        raise MeasurementError(f"the DC input levels differ by {step:.3g} A, too little to divide by")
    for label, (level, _, start, end) in zip(("first", "second"), levels):
        tone_periods = (end - start) / tone_period
        if abs(tone_periods - round(tone_periods)) < 1e-6 and round(tone_periods) >= 1:
            means = [average(time, iin, start + k * tone_period, start + (k + 1) * tone_period)
                     for k in range(round(tone_periods))]
            spread = max(abs(mean - level) for mean in means)
        else:
            _, clipped = _clip(time, iin, start, end)
            spread = np.ptp(clipped)
        if spread > STEADY_FRACTION * abs(step):
            raise MeasurementError(f"the input is not steady in the {label} DC window")
    gain = (levels[1][1] - levels[0][1]) / step
    if not gain > 0:
        raise MeasurementError(f"the DC gain is {gain:.4g}, not positive: the filter inverts or does not pass DC")
    return gain


def tone_gains(time, iin, iout, record, tones):
    """Output over input as complex numbers, one for each tone of the record."""
    start, stop = record
    _check_span(time, start, stop, "record")
    for tone in tones:
        if abs(tone / BASE_HZ - round(tone / BASE_HZ)) > 1e-9:
            raise MeasurementError(f"{tone / 1e3:g} kHz is not a multiple of 5 kHz")
    period = record_period(tones)
    periods = (stop - start) / period
    if periods < 0.5 or abs(periods - round(periods)) > 1e-5:
        raise MeasurementError(f"the record lasts {(stop - start) * 1e6:g} us, not a whole number of {period * 1e6:g} us periods")

    inputs = fourier(time, iin, start, stop, tones)
    outputs = fourier(time, iout, start, stop, tones)
    floor = max(MIN_TONE_A, MIN_TONE_FRACTION * np.abs(inputs).max())
    for tone, amplitude in zip(tones, np.abs(inputs)):
        if amplitude < floor:
            raise MeasurementError(f"the input tone at {tone / 1e3:g} kHz is {amplitude:.3g} A, too small to measure")
    return outputs / inputs


def record_period(tones):
    """The shortest record on which every tone falls on a bin, in s."""
    return 1 / bin_hz(tones)


def decibels(gain):
    return 20 * math.log10(abs(gain))


def _tone_figures(gains):
    return {f"gain_{tone / 1e3:g}k_db": decibels(gain) for tone, gain in sorted(gains.items())}


def passband(time, iin, iout, dc_windows, records, groups):
    """DC and passband tone gains in dB, and their ripple (max minus min)."""
    dc = dc_gain(time, iin, iout, *dc_windows, tone_period=record_period(sum(groups, [])))
    figures = {"dc_gain_db": decibels(dc)}
    figures.update(_tone_figures(_all_gains(time, iin, iout, records, groups)))
    figures["ripple_db"] = max(figures.values()) - min(figures.values())
    return figures


def stopband(time, iin, iout, dc_windows, records, groups):
    """DC gain over the largest stopband tone gain in dB, and that tone."""
    dc = decibels(dc_gain(time, iin, iout, *dc_windows, tone_period=record_period(sum(groups, []))))
    gains = _all_gains(time, iin, iout, records, groups)
    worst = max(gains, key=lambda tone: abs(gains[tone]))
    figures = {"dc_gain_db": dc}
    figures.update(_tone_figures(gains))
    figures["attenuation_db"] = dc - decibels(gains[worst])
    figures["worst_tone_khz"] = worst / 1e3
    return figures


def thd(time, iin, iout, records, groups):
    """Output harmonics 2 to 9 of a single tone against its fundamental, in dB."""
    (record,), ((tone,),) = records, groups
    tone_gains(time, iin, iout, record, [tone])
    harmonics = fourier(time, iout, *record, [tone * order for order in (1, *HARMONICS)])
    if abs(harmonics[0]) == 0:
        raise MeasurementError(f"the output has no {tone / 1e3:g} kHz tone")
    distortion = math.sqrt(np.sum(np.abs(harmonics[1:]) ** 2)) / abs(harmonics[0])
    if distortion == 0:
        raise MeasurementError("the output harmonics are exactly zero, so THD has no value in dB")
    return {"thd_db": decibels(distortion)}


def main_function(time, iin, iout, records, groups):
    """Gain at 25 kHz and its rejection over the gain at 150 kHz, in dB."""
    gains = _all_gains(time, iin, iout, records, groups)
    passed, rejected = decibels(gains[25e3]), decibels(gains[150e3])
    return {"gain_25k_db": passed, "gain_150k_db": rejected, "rejection_db": passed - rejected}


def _all_gains(time, iin, iout, records, groups):
    gains = {}
    for record, group in zip(records, groups):
        gains.update(zip(group, tone_gains(time, iin, iout, record, group)))
    return gains


# COMMAND LINE
def _window(text):
    try:
        start, stop = (float(part) * 1e-6 for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected START:STOP in us, got {text!r}") from None
    return start, stop


def _windows(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"expected two windows START:STOP,START:STOP in us, got {text!r}")
    return [_window(part) for part in parts]


def _tones(text):
    try:
        return [float(part) * 1e3 for part in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"expected tones in kHz separated by commas, got {text!r}") from None


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Filter response from a transient wave file.")
    parser.add_argument("measurement", choices=sorted(PLANS))
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    parser.add_argument("--wave", default="wave.txt", help="wave file name in the run folder")
    parser.add_argument("--dc", type=_windows, help="the two DC windows, START:STOP,START:STOP in us")
    parser.add_argument("--record", type=_window, action="append", default=[], help="a record START:STOP in us, one for each tone group")
    parser.add_argument("--tones", type=_tones, action="append", help="tones of a record in kHz, in place of the standard groups")
    return parser.parse_args(argv)


def run(arguments):
    folder = os.environ.get("SIGNOFF_DIR") or arguments.dir
    if not folder:
        raise MeasurementError("no run folder: set SIGNOFF_DIR or give --dir")
    groups = arguments.tones or tone_plan(arguments.measurement)
    if len(arguments.record) != len(groups):
        raise MeasurementError(f"{arguments.measurement} needs {len(groups)} --record windows, one for each tone group, got {len(arguments.record)}")
    if arguments.measurement in ("passband", "stopband") and not arguments.dc:
        raise MeasurementError(f"{arguments.measurement} needs --dc")

    time, iin, iout = read_wave(os.path.join(folder, arguments.wave))
    if arguments.measurement == "passband":
        return passband(time, iin, iout, arguments.dc, arguments.record, groups)
    if arguments.measurement == "stopband":
        return stopband(time, iin, iout, arguments.dc, arguments.record, groups)
    if arguments.measurement == "thd":
        if len(groups) != 1 or len(groups[0]) != 1:
            raise MeasurementError("thd takes one record of one tone")
        return thd(time, iin, iout, arguments.record, groups)
    if not {25e3, 150e3} <= {tone for group in groups for tone in group}:
        raise MeasurementError("main needs the 25 kHz and 150 kHz tones")
    return main_function(time, iin, iout, arguments.record, groups)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        figures = run(arguments)
        if not all(math.isfinite(value) for value in figures.values()):
            raise MeasurementError("a figure is not finite")
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Wake-up time from a transistor-level transient.

The testbench writes `t iout t ready` with ngspice wrdata (wave.txt in the
run folder, $SIGNOFF_DIR or --dir). The output is averaged over each whole
clock period from the enable edge on, and the settled value is the average
of the last 20 us of the run. The output has woken at the end of the last
period whose average lies more than 10 nA from the settled value. Ready has
risen when it first crosses half the supply. The wake-up time is the later
of the two, from the enable edge.

The output error at the first period boundary after ready rises is printed
too, so a ready that comes before the output is valid shows as a figure of
its own.
"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, average  # noqa: E402

CLOCK_S = 1e-6
TAIL_S = 20e-6
TOLERANCE_A = 10e-9


def read_wave(path):
    """Time, iout and ready from a wrdata file of `t iout t ready` lines."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if number == 1:
                    continue
                raise MeasurementError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != 4:
                raise MeasurementError(f"{path}:{number}: expected 4 columns, found {len(values)}")
            if values[0] != values[2]:
                raise MeasurementError(f"{path}:{number}: the two time columns differ")
            rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 3]


def window_average(time, value, start, stop):
    """Exact average of a piecewise-linear waveform over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data")
    return average(time, value, start, stop)


def wake_figures(time, iout, ready, enable_s, vdd):
    """Wake-up figures in us and nA, from the enable edge."""
    end = time[-1]
    if end - enable_s < TAIL_S + 2 * CLOCK_S:
        raise MeasurementError("the run is too short for a settled tail")
    settled = window_average(time, iout, end - TAIL_S, end)

    periods = int((end - enable_s) // CLOCK_S)
    starts = enable_s + CLOCK_S * np.arange(periods)
    averages = np.array([window_average(time, iout, start, start + CLOCK_S) for start in starts])
    outside = np.nonzero(np.abs(averages - settled) > TOLERANCE_A)[0]
    output_s = starts[outside[-1]] + CLOCK_S if len(outside) else enable_s
    if output_s > end - TAIL_S:
        raise MeasurementError("the output had not settled before the tail")

    high = np.nonzero(ready > vdd / 2)[0]
    if len(high) == 0:
        raise MeasurementError("ready never rose")
    if np.any(ready[high[0]:] < vdd / 2):
        raise MeasurementError("ready fell again after rising")
    first = high[0]
    if first == 0:
        raise MeasurementError("ready was high from the start")
    ready_s = np.interp(vdd / 2, ready[first - 1:first + 1], time[first - 1:first + 1])
    if ready_s < enable_s:
        raise MeasurementError("ready rose before enable")

    boundary = enable_s + CLOCK_S * np.ceil((ready_s - enable_s) / CLOCK_S)
    at_ready = window_average(time, iout, boundary, min(boundary + CLOCK_S, end))
    return {
        "wake_us": (max(output_s, ready_s) - enable_s) * 1e6,
        "output_us": (output_s - enable_s) * 1e6,
        "ready_us": (ready_s - enable_s) * 1e6,
        "ready_error_na": abs(at_ready - settled) * 1e9,
        "settled_ua": settled * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="wave.txt")
    parser.add_argument("--enable-us", type=float, required=True)
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args(argv)
    try:
        if not np.isfinite(args.vdd) or args.vdd <= 0:
            raise MeasurementError("no supply voltage (SIGNOFF_VDD or --vdd)")
        time, iout, ready = read_wave(os.path.join(args.dir, args.wave))
        figures = wake_figures(time, iout, ready, args.enable_us * 1e-6, args.vdd)
    except MeasurementError as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

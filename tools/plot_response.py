#!/usr/bin/env python3
"""Plots the filter's measured tone gains over the ideal response.

Reads the wave files that `signoff sim` left for the passband and stopband
benches at one corner, measures them with spectrum.py, and draws them over
the z-domain response of the difference equations. Both are scaled to 0 dB
at DC.
"""

import argparse
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import equations  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

RUNS = "build/response/spec/{bench}/{corner}/wave.txt"  # signoff sim --out build/response


def measured(bench, corner, runs=RUNS):
    """Tone gains of one bench run over its DC gain, as (frequency in Hz, gain in dB) pairs."""
    time, iin, iout = spectrum.read_wave(runs.format(bench=bench, corner=corner))
    windows = spectrum.parse_arguments(stimulus.windows(bench))
    (record,), (tones,) = windows.record, spectrum.tone_plan(bench)
    dc = spectrum.dc_gain(time, iin, iout, *windows.dc, tone_period=spectrum.record_period(tones))
    gains = spectrum.tone_gains(time, iin, iout, record, tones)
    points = [(0.0, 0.0)]
    points += [(tone, spectrum.decibels(gain / dc)) for tone, gain in zip(tones, gains)]
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True)
    parser.add_argument("--runs", default=RUNS, help="wave file path with {bench} and {corner}")
    parser.add_argument("--source", default="transistors", help="what the waves come from, for the legend")
    arguments = parser.parse_args(argv)

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    coefficients = equations.coefficients()
    frequency = np.linspace(0, 500e3, 1001)
    ideal = np.array([equations.response_db(f, coefficients) for f in frequency])
    ideal -= equations.response_db(0.0, coefficients)

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.plot(frequency / 1e3, ideal, color="0.6", label="difference equations")
    for bench, marker in (("passband", "o"), ("stopband", "s")):
        try:
            points = measured(bench, arguments.corner, arguments.runs)
        except (spectrum.MeasurementError, OSError) as error:
            print(f"plot_response: {bench}: {error}", file=sys.stderr)
            return 1
        axis.plot([f / 1e3 for f, _ in points], [g for _, g in points], marker, label=f"{bench}, {arguments.source}")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("iout / iin over DC (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, color="0.9")
    axis.legend(loc="lower left", fontsize=8)
    axis.set_title(f"Truswap response, {arguments.source} at {arguments.corner}")
    figure.tight_layout()
    figure.savefig(arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())

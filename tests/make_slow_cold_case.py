#!/usr/bin/env python3
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
START_S, STOP_S = 78e-6, 122e-6
GRID_S = 50e-9
TONE_A = 0.4e-6
EDGES_S = (10.2e-9, 488.2e-9, 510.2e-9, 988.2e-9)  # phase starts and ends in the clock period

# run: (25 kHz gain, 150 kHz gain, output mean in A, phase step in A, Newton iterations)
RUNS = {
    "slow_cold": (0.90, 0.030, 2.0e-6, 0.0, 95000),
    "slow_cold_sample_1": (0.85, 0.030, 1.9e-6, 0.25e-6, 96000),
    "slow_cold_sample_2": (0.25, 0.050, 1.0e-6, 0.0, 97000),
}


def times():
    grid = np.arange(START_S, STOP_S + GRID_S / 2, GRID_S)
    periods = np.arange(np.floor(START_S * 1e6), np.ceil(STOP_S * 1e6)) * 1e-6
    edges = (periods[:, None] + np.array(EDGES_S)[None, :]).ravel()
    edges = np.concatenate((edges, edges + 1e-12))
    edges = edges[(edges > START_S) & (edges < STOP_S)]
    return np.unique(np.concatenate((grid, edges)))


def phase_sign(time):
    # whole picoseconds, so an edge and the point 1 ps after it fall on their own sides
    offset = np.rint(time * 1e12).astype(np.int64) % 1_000_000
    edges = [round(edge * 1e12) for edge in EDGES_S]
    first = (offset > edges[0]) & (offset <= edges[1])
    second = (offset > edges[2]) & (offset <= edges[3])
    return first.astype(float) - second.astype(float)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    base = pathlib.Path(argv[0]) if argv else ROOT / "tests" / "cases" / "slow_cold_record"
    time = times()
    tones = [(25e3, 0.0), (150e3, 1.0)]
    source = sum(TONE_A * np.sin(2 * np.pi * frequency * (time - 10e-6) + phase) for frequency, phase in tones)
    for name, (low, high, mean, step, iterations) in RUNS.items():
        folder = base / "spec" / "main" / name
        folder.mkdir(parents=True, exist_ok=True)
        output = mean + step / 2 * phase_sign(time)
        for (frequency, phase), gain in zip(tones, (low, high)):
            output = output - gain * TONE_A * np.sin(2 * np.pi * frequency * (time - 10e-6) + phase + 0.3)
        np.savetxt(folder / "wave.txt", np.column_stack((time, source, time, output)), fmt="%.12e")
        (folder / "run.log").write_text(f"Circuit: main function\nTotal iterations = {iterations}\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

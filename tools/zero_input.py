#!/usr/bin/env python3
import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import MeasurementError, average  # noqa: E402
from wakeup import TAIL_S, read_wave  # noqa: E402

PHASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "include", "phases.sp")
LATE_S = 100e-9  # the late window ends with its phase
SETTLE_A = 1e-9  # a phase has settled once it stays this close to its late level


# CLOCK
def read_phases(path=PHASES):
    """(start, end, period) in s of ph1 and ph2, from the bench's pulse sources.

    A phase starts when its source's rising ramp ends and ends when its
    falling ramp ends.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        text = handle.read()
    phases = []
    for name in ("ph1", "ph2"):
        found = re.search(rf"^v{name}_source\s+\S+\s+\S+\s+pulse\(\s*\S+\s+\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*\)", text, re.M | re.I)
        if not found:
            raise MeasurementError(f"{path}: no pulse source for {name}")
        delay, rise, fall, width, period = (_seconds(field) for field in found.groups())
        phases.append((delay + rise, delay + rise + width + fall, period))
    if phases[0][2] != phases[1][2]:
        raise MeasurementError(f"{path}: the two phases have different periods")
    return phases


def _seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    found = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)s?", text.strip())
    if not found:
        raise MeasurementError(f"cannot read {text!r} as a time")
    return float(found[1]) * scale.get(found[2], 1.0)


# MEASUREMENT
def zero_input_figures(time, iout, phases, tail_s=TAIL_S):
    """Figures of the settled output over the last tail_s of a zero-input run.

    Levels, step and edges in A, times in s from the start of the phase.
    The step is ph1's late level less ph2's.
    """
    period = phases[0][2]
    end = time[-1]
    if end - tail_s < time[0]:
        raise MeasurementError(f"the run lasts {(end - time[0]) * 1e6:g} us, less than its {tail_s * 1e6:g} us tail")
    first = int(np.ceil((end - tail_s) / period))
    last = int(np.floor((end - phases[1][1]) / period))
    if last - first < 1:
        raise MeasurementError(f"the run holds {max(last - first + 1, 0)} whole clock period in its last {tail_s * 1e6:g} us, too few")
    periods = range(first, last + 1)

    # Each phase settles against its own late level, since the levels still wander by a
    # nanoampere or two over the tail at slow_cold.
    levels = []
    settle = []
    for start, stop, _ in phases:
        late = [average(time, iout, k * period + stop - LATE_S, k * period + stop) for k in periods]
        levels.append(np.mean(late))
        worst = 0.0
        for k, level in zip(periods, late):
            inside = (time >= k * period + start) & (time <= k * period + stop)
            away = np.flatnonzero(np.abs(iout[inside] - level) > SETTLE_A)
            if len(away):
                if away[-1] == np.count_nonzero(inside) - 1:
                    raise MeasurementError(f"the output is still moving at the end of a phase (period {k})")
                worst = max(worst, time[inside][away[-1] + 1] - (k * period + start))
        settle.append(worst)

    tail = (time >= first * period) & (time <= (last + 1) * period)
    offsets = (time[tail] - phases[0][0]) % period
    starts = np.array([start - phases[0][0] for start, _, _ in phases])
    lowest, highest = np.argmin(iout[tail]), np.argmax(iout[tail])

    gaps = np.zeros(len(time), bool)
    for index, (start, _, _) in enumerate(phases):
        previous_end = phases[index - 1][1] - (period if index == 0 else 0)
        for k in periods:
            gaps |= (time >= k * period + previous_end) & (time <= k * period + start)
    if not gaps.any():
        raise MeasurementError("no sample falls in a non-overlap gap")

    return {
        "average": average(time, iout, first * period, (last + 1) * period),
        "phase1": levels[0],
        "phase2": levels[1],
        "step": levels[0] - levels[1],
        "settle_phase1_s": settle[0],
        "settle_phase2_s": settle[1],
        "minimum": iout[tail][lowest],
        "minimum_after_s": _after_start(offsets[lowest], starts, period),
        "maximum": iout[tail][highest],
        "maximum_after_s": _after_start(offsets[highest], starts, period),
        "gap_minimum": iout[gaps].min(),
        "gap_maximum": iout[gaps].max(),
        "periods": len(periods),
    }


def _after_start(offset, starts, period):
    """Time from the latest phase start at or before an offset within the period."""
    return min((offset - start) % period for start in starts)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Output of the settled filter at zero input, from the wake-up bench's wave.")
    parser.add_argument("wave", help="wrdata file of `t iout t ready`")
    parser.add_argument("--phases", default=PHASES, help="the deck's clock sources")
    arguments = parser.parse_args(argv)
    try:
        time, iout, _ = read_wave(arguments.wave)
        figures = zero_input_figures(time, iout, read_phases(arguments.phases))
    except MeasurementError as error:
        print(f"zero_input: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if name == "periods":
            print(f"periods = {value}")
        elif name.endswith("_s"):
            print(f"{name[:-2]}_ns = {value * 1e9:.4g}")
        else:
            print(f"{name}_ua = {value * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

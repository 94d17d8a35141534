#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import re
import sys
import tomllib

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import newton_count  # noqa: E402
import spectrum  # noqa: E402
import zero_input  # noqa: E402

BENCH = "main"
CORNER = "slow_cold"
RECORD_US = (80, 120)  # the main bench's record, as in its post-processing
GAIN_DROP_DB = 2.0  # a sample this far below the nominal 25 kHz gain is a failing sample
LIMITS = os.path.join(ROOT, "signoff", "truswap.limits.toml")
GENERATOR = "tools/slow_cold_record.py"


class RecordError(Exception):
    pass


def rejection_limit(path=LIMITS):
    with open(path, "rb") as handle:
        specs = tomllib.load(handle).get("spec", [])
    for spec in specs:
        if spec.get("name") == "function_rejection":
            return float(spec["min"])
    raise RecordError(f"{path}: no function_rejection row")


# RUN FOLDERS
def run_folders(run, corner=CORNER):
    """(label, folder) of the nominal run and of every sample, in sample order."""
    base = os.path.join(run, "spec", BENCH)
    if not os.path.isdir(base):
        raise RecordError(f"{base}: no such folder")
    samples = []
    for name in os.listdir(base):
        found = re.fullmatch(rf"{re.escape(corner)}_sample_(\d+)", name)
        if found:
            samples.append((int(found[1]), name))
    folders = [("nominal", os.path.join(base, corner))]
    folders += [(f"sample {number}", os.path.join(base, name)) for number, name in sorted(samples)]
    return folders


def phase_windows(start, stop, phases):
    """Settled windows of each phase inside [start, stop]: the second half of every phase."""
    windows = ([], [])
    period = phases[0][2]
    first = math.floor(start / period)
    last = math.ceil(stop / period)
    for index, (rise, fall, _) in enumerate(phases):
        middle = (rise + fall) / 2
        for count in range(first, last + 1):
            window = (count * period + middle, count * period + fall)
            if window[0] >= start and window[1] <= stop:
                windows[index].append(window)
    if not windows[0] or len(windows[0]) != len(windows[1]):
        raise RecordError("the record holds no whole pairs of phases")
    return windows


def phase_step(time, output, start, stop, phases):
    """Mean output in phase 1 less the mean in phase 2 over the record, in A.

    Every window sits at the same place in its clock period and the record spans
    whole periods of both tones, so the tones drop out of the difference.
    """
    means = []
    for windows in phase_windows(start, stop, phases):
        means.append(sum(spectrum.average(time, output, *window) for window in windows) / len(windows))
    return means[0] - means[1]


def measure(folder, phases):
    """Figures of one run folder; a run that gave none raises RecordError."""
    time, iin, iout = spectrum.read_wave(os.path.join(folder, "wave.txt"))
    start, stop = (value * 1e-6 for value in RECORD_US)
    try:
        figures = spectrum.main_function(time, iin, iout, [(start, stop)], spectrum.tone_plan(BENCH))
    except spectrum.MeasurementError as error:
        raise RecordError(f"{folder}: {error}") from None
    figures["output_mean_ua"] = 1e6 * spectrum.average(time, iout, start, stop)
    figures["phase_step_ua"] = 1e6 * phase_step(time, iout, start, stop, phases)
    log = os.path.join(folder, "run.log")
    figures["iterations"] = newton_count.log_count(log) if os.path.isfile(log) else None
    return figures


def collect(run, corner=CORNER, phases=None):
    """[(label, figures or None, error or None)] for the nominal run and every sample."""
    phases = phases or zero_input.read_phases()
    rows = []
    for label, folder in run_folders(run, corner):
        try:
            rows.append((label, measure(folder, phases), None))
        except (RecordError, spectrum.MeasurementError, newton_count.CountError) as error:
            rows.append((label, None, str(error)))
    return rows


def verdicts(rows, limit):
    """A reason for every failing sample, keyed by label; the nominal run is judged on its rejection only."""
    nominal = rows[0][1]
    failures = {}
    for label, figures, error in rows:
        if figures is None:
            failures[label] = "no result"
            continue
        reasons = []
        if nominal and label != "nominal" and figures["gain_25k_db"] < nominal["gain_25k_db"] - GAIN_DROP_DB:
            reasons.append("gain")
        if figures["rejection_db"] < limit:
            reasons.append("rejection")
        if reasons:
            failures[label] = " and ".join(reasons)
    if nominal is None:
        for label, _, _ in rows[1:]:
            failures.setdefault(label, "no nominal to compare")
    return failures


def finished(run, corner=CORNER):
    """When the run's last log was written, as a phrase in UTC."""
    logs = [os.path.join(folder, "run.log") for _, folder in run_folders(run, corner)]
    times = [os.path.getmtime(log) for log in logs if os.path.isfile(log)]
    if not times:
        return "no log"
    when = datetime.datetime.fromtimestamp(max(times), datetime.timezone.utc)
    return f"{when.day} {when:%B %Y} at {when:%H:%M} UTC"


# TABLE
def table(rows, limit, run, command):
    failures = verdicts(rows, limit)
    lines = [
        f"<!-- Generated by {GENERATOR} from the run {command} (folder {run}). Edit the generator, not this file. -->",
        "# Function at slow_cold with mismatch",
        "",
        f"Run: {command}, last log written {finished(run)}, schematics with node 2's core extracted.",
        "",
        f"The `main` bench at {CORNER}, without mismatch and with fixed-seed mismatch samples, read over the "
        f"record of {RECORD_US[0]} to {RECORD_US[1]} us. The output mean and the step between phases are taken "
        "from the second half of each phase (phase 1 less phase 2). A sample fails when its 25 kHz gain is more "
        f"than {GAIN_DROP_DB:g} dB below the nominal run's or its rejection is under {limit:g} dB "
        "(`function_rejection`).",
        "",
        "| Run | 25 kHz gain (dB) | 150 kHz gain (dB) | Rejection (dB) | Output mean (uA) | Phase step (uA) | Newton iterations | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for label, figures, error in rows:
        result = f"fails: {failures[label]}" if label in failures else "passes"
        if figures is None:
            lines.append(f"| {label} | | | | | | | {result} ({error}) |")
            continue
        iterations = "" if figures["iterations"] is None else str(figures["iterations"])
        lines.append(
            f"| {label} | {figures['gain_25k_db']:.2f} | {figures['gain_150k_db']:.2f} | {figures['rejection_db']:.2f} "
            f"| {figures['output_mean_ua']:.3f} | {figures['phase_step_ua']:+.3f} | {iterations} | {result} |")
    return "\n".join(lines) + "\n", failures


def parse_arguments(argv):
    parser = argparse.ArgumentParser(description="Record of the main bench at slow_cold with mismatch, from a signoff sim folder.")
    parser.add_argument("run", help="the --out folder of `signoff sim ... main --corner slow_cold --samples N`")
    parser.add_argument("--command", required=True, help="the command and date of the run, quoted in the record")
    parser.add_argument("--out", default="doc/slow_cold_record.md")
    return parser.parse_args(argv)


def main(argv=None):
    arguments = parse_arguments(argv)
    try:
        limit = rejection_limit()
        rows = collect(arguments.run)
    except (RecordError, spectrum.MeasurementError, OSError) as error:
        print(f"slow_cold_record: {error}", file=sys.stderr)
        return 1
    text, failures = table(rows, limit, arguments.run, arguments.command)
    with open(arguments.out, "w") as handle:
        handle.write(text)
    print(text, end="")
    missing = [label for label, figures, _ in rows if figures is None]
    if missing:
        print(f"slow_cold_record: no result from {', '.join(missing)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

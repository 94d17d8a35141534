#!/usr/bin/env python3
"""Solver-tolerance series of the node hold bench.

`write` puts the bench at each tolerance of the series into a folder, with a
configuration that includes the filter's. `run` writes them, simulates them
with `signoff sim` and prints every figure against the tolerance, with each
run's Newton iterations. `table` prints the same from the runs already made.
A missing run, figure or count is an error.
"""

import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECK = os.path.join("benches", "node_hold.sp")
CONFIGURATION = os.path.join("signoff", "truswap.toml")
CORNERS = ("tt", "slow_cold", "fast_hot")

# reltol with abstol and vntol scaled from ngspice's defaults by the same factor
TOLERANCES = (("r100u", 1e-4), ("r30u", 3e-5), ("r10u", 1e-5))
OPTION = re.compile(r"^\.option reltol=\S+ abstol=\S+ vntol=\S+$", re.MULTILINE)

# a fifth of each row's limit: the largest move of the last step that counts as converged
STEP_PCT = {"hold": 0.15 / 5, "residue": 0.3 / 5}
# a move below a hundredth of the limit is taken as no move when judging the direction
FLOOR_PCT = {"hold": 0.15 / 100, "residue": 0.3 / 100}
# a last step below a fiftieth of the limit counts as settled even where it is not
# smaller than the first: both are then at the size of the solver's own scatter
SETTLED_PCT = {"hold": 0.15 / 50, "residue": 0.3 / 50}
FIGURES = tuple(
    [(f"node{node}{memory}_signed_hold_error_pct", "hold") for node in (1, 2, 3) for memory in "ab"]
    + [(f"node{node}_residue_pct", "residue") for node in (1, 2, 3)]
)

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
TOTAL = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$")


class SeriesError(Exception):
    pass


def option_line(reltol):
    scale = reltol / 1e-3
    return f".option reltol={reltol:g} abstol={1e-12 * scale:g} vntol={1e-6 * scale:g}"


def bench_name(tag):
    return f"node_hold_{tag}"


# DECKS
def variant(text, reltol):
    if len(OPTION.findall(text)) != 1:
        raise SeriesError(f"{DECK}: expected one '.option reltol=... abstol=... vntol=...' line")
    return OPTION.sub(option_line(reltol), text)


def write(folder):
    with open(os.path.join(ROOT, DECK)) as handle:
        text = handle.read()
    os.makedirs(os.path.join(ROOT, folder), exist_ok=True)
    configuration = [f'include = "{CONFIGURATION}"', 'name = "hold_series"']
    for tag, reltol in TOLERANCES:
        deck = os.path.join(folder, f"{bench_name(tag)}.sp")
        with open(os.path.join(ROOT, deck), "w") as handle:
            handle.write(variant(text, reltol))
        configuration += ["", "[[bench]]", f'name = "{bench_name(tag)}"', f'deck = "{deck}"', "minutes = 240"]
    path = os.path.join(folder, "series.toml")
    with open(os.path.join(ROOT, path), "w") as handle:
        handle.write("\n".join(configuration) + "\n")
    return path


# RUN LOGS
def read_log(path):
    """The figures of one run log, as {name: value}, and its Newton iterations."""
    if not os.path.isfile(path):
        raise SeriesError(f"{path}: no such file")
    figures = {}
    total = None
    with open(path, errors="replace") as handle:
        for line in handle:
            count = TOTAL.match(line)
            if count:
                total = int(count.group(1))
                continue
            match = LINE.match(line)
            if not match or match.group(1) not in dict(FIGURES):
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise SeriesError(f"{path}: unreadable {match.group(1)}: {match.group(2)}") from None
            if value != value:
                raise SeriesError(f"{path}: {match.group(1)} is not a number")
            figures[match.group(1)] = value
    missing = [name for name, _ in FIGURES if name not in figures]
    if missing:
        raise SeriesError(f"{path}: missing {', '.join(missing)}")
    if total is None:
        raise SeriesError(f"{path}: no iteration count")
    return figures, total


def read_series(sim_folder, corners):
    """{corner: {tag: (figures, iterations)}} from signoff sim's folder."""
    series = {}
    for corner in corners:
        series[corner] = {}
        for tag, _ in TOLERANCES:
            log = os.path.join(sim_folder, "spec", bench_name(tag), corner, "run.log")
            series[corner][tag] = read_log(log)
    return series


# CONVERGENCE
def judge(values, kind):
    """Whether a figure's series, loosest tolerance first, converges monotonically.

    Every step must move the same way or by less than the floor, the last step
    must be no larger than the first unless it is below a fiftieth of the limit,
    and it must stay under a fifth of the limit.
    """
    steps = [later - earlier for earlier, later in zip(values, values[1:])]
    floor = FLOOR_PCT[kind]
    directions = {step > 0 for step in steps if abs(step) >= floor}
    monotone = len(directions) <= 1
    shrinking = abs(steps[-1]) <= max(abs(steps[0]), SETTLED_PCT[kind])
    settled = abs(steps[-1]) < STEP_PCT[kind]
    return monotone and shrinking and settled, steps[-1]


def table(series):
    lines = ["| Corner | Figure | " + " | ".join(f"reltol {reltol:g}" for _, reltol in TOLERANCES) + " | Last step | Converged |",
             "|---|---|" + "---|" * len(TOLERANCES) + "---|---|"]
    failures = []
    for corner, runs in series.items():
        for name, kind in FIGURES:
            values = [runs[tag][0][name] for tag, _ in TOLERANCES]
            converged, last = judge(values, kind)
            if not converged:
                failures.append(f"{corner} {name}")
            lines.append(f"| {corner} | `{name}` | " + " | ".join(f"{value:+.4f}" for value in values)
                         + f" | {last:+.4f} | {'yes' if converged else 'no'} |")
    lines += ["", "| Corner | " + " | ".join(f"Newton iterations at reltol {reltol:g}" for _, reltol in TOLERANCES) + " |",
              "|---|" + "---|" * len(TOLERANCES)]
    for corner, runs in series.items():
        lines.append(f"| {corner} | " + " | ".join(str(runs[tag][1]) for tag, _ in TOLERANCES) + " |")
    return "\n".join(lines), failures


def report(sim_folder, corners):
    text, failures = table(read_series(sim_folder, corners))
    print(text)
    if failures:
        print("hold_series: not converged: " + ", ".join(failures), file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("write", "run", "table"))
    parser.add_argument("--out", default=os.path.join("build", "hold_series"), help="folder under the project's root")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    sim_folder = os.path.join(ROOT, arguments.out, "sim")
    try:
        if arguments.action in ("write", "run"):
            configuration = write(arguments.out)
            print(f"hold_series: wrote {configuration}")
        if arguments.action == "run":
            command = [arguments.signoff, "sim", configuration] + [bench_name(tag) for tag, _ in TOLERANCES]
            command += ["--corner", ",".join(corners), "-j", str(arguments.jobs), "--out", os.path.join(arguments.out, "sim")]
            print("hold_series: " + " ".join(command), flush=True)
            subprocess.run(command, cwd=ROOT, check=False)
        if arguments.action in ("run", "table"):
            return report(sim_folder, corners)
    except SeriesError as error:
        print(f"hold_series: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

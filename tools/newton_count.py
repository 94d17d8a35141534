#!/usr/bin/env python3
"""Newton iterations summed over every ngspice run of a sign-off.

Every deck ends its control section with `rusage totiter`, which prints the
circuit's running total as "Total iterations = N". This script finds every
ngspice log under the folders it is given (an ngspice log is a `.log` file
with a "Circuit:" line), takes the last total of each, and prints the sum for
each folder and for all of them. A log with no total is an error, never a
zero, and so is a folder with no ngspice log.
"""

import argparse
import os
import re
import sys

CIRCUIT = re.compile(r"^Circuit: ")
TOTAL = re.compile(r"^\s*Total iterations\s*=\s*(\d+)\s*$")


class CountError(Exception):
    pass


def log_count(path):
    """The run's iteration count, or None where the log is not ngspice's."""
    circuit = False
    total = None
    with open(path, errors="replace") as handle:
        for line in handle:
            if CIRCUIT.match(line):
                circuit = True
            found = TOTAL.match(line)
            if found:
                total = int(found.group(1))
    if not circuit:
        return None
    if total is None:
        raise CountError(f"{path}: an ngspice run that printed no iteration count")
    return total


def folder_count(folder):
    """(runs, iterations) over every ngspice log under the folder."""
    if not os.path.isdir(folder):
        raise CountError(f"{folder}: no such folder")
    runs = 0
    iterations = 0
    for base, _, names in os.walk(folder):
        for name in sorted(names):
            if not name.endswith(".log"):
                continue
            count = log_count(os.path.join(base, name))
            if count is not None:
                runs += 1
                iterations += count
    if runs == 0:
        raise CountError(f"{folder}: no ngspice log")
    return runs, iterations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/truswap")
    arguments = parser.parse_args(argv)
    total_runs = 0
    total = 0
    try:
        for folder in arguments.folders:
            runs, iterations = folder_count(folder)
            print(f"newton: {folder}: {iterations} iterations in {runs} ngspice runs")
            total_runs += runs
            total += iterations
    except CountError as error:
        print(f"newton: {error}", file=sys.stderr)
        return 1
    print(f"newton: {total} iterations in {total_runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())

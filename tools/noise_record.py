#!/usr/bin/env python3
import argparse
import datetime
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import datasheet  # noqa: E402
import zero_input  # noqa: E402

QUANTITIES = ("output", "node1", "node2", "node3")
QUIESCENT_UA = (1.5, 2.5)  # iout of the frozen operating point; the running filter gives 2.1 uA
CONTRIBUTORS = 3
BAND_HZ = 50e3
COMPONENT = re.compile(r"[._](1overf|thermal|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class RecordError(Exception):
    pass


def read_figures(log):
    """Every `name = number` line of a run log, as {name: [values]}."""
    if not os.path.isfile(log):
        raise RecordError(f"{log}: no such file")
    figures = {}
    with open(log, errors="replace") as handle:
        for line in handle:
            found = FIGURE.match(line)
            if not found:
                continue
            try:
                value = float(found[2])
            except ValueError:
                raise RecordError(f"{log}: {found[1]} has no value ({found[2]!r})") from None
            figures.setdefault(found[1], []).append(value)
    return figures


def read_totals(path):
    """Integrated output noise of every device from the ascii raw file of a noise run, in A rms."""
    if not os.path.isfile(path):
        raise RecordError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [re.sub(r"^[vi]\((.*)\)$", r"\1", lines[start + index].split()[1]) for index in range(count)]
        tokens = " ".join(lines[lines.index("Values:") + 1:]).split()
        values = [float(token) for token in tokens[1:]]
    except (StopIteration, ValueError, IndexError):
        raise RecordError(f"{path}: not an ascii raw file of noise totals") from None
    if points != 1 or len(values) != count or not all(map(math.isfinite, values)):
        raise RecordError(f"{path}: expected one point of {count} values, found {len(values)}")
    return dict(zip(names, values))


def shares(totals):
    """Flicker share of the output's band power, and every device's share, largest first."""
    if "onoise_total" not in totals or not totals["onoise_total"] > 0:
        raise RecordError("the noise totals hold no onoise_total")
    power = totals["onoise_total"] ** 2
    parts = {name: value for name, value in totals.items() if name.startswith("onoise_total") and name != "onoise_total"}
    devices = {name: value for name, value in parts.items() if not COMPONENT.search(name)}
    flicker = sum(value ** 2 for name, value in parts.items() if re.search(r"[._]1overf$", name))
    if abs(sum(value ** 2 for value in devices.values()) - power) > 0.01 * power:
        raise RecordError("the devices' totals do not add up to onoise_total")
    ranked = sorted(devices.items(), key=lambda item: -item[1])
    return flicker / power, [(_device(name), value ** 2 / power) for name, value in ranked]


def _device(name):
    """xn3.xib for onoise_total.m.xn3.xib.msky130_fd_pr__nfet_01v8, rload_bias for onoise_total_rload_bias."""
    path = re.sub(r"^onoise_total[._]", "", name)
    path = re.sub(r"^m\.", "", path)
    return re.sub(r"\.m(sky130\w*)$", "", path)


def phase_s():
    """The time for which a sample is held, one phase of the bench's clock."""
    return zero_input.read_phases()[0][2] / 2


def corner_figures(run, corner):
    folder = os.path.join(run, "spec", "noise", corner)
    log = os.path.join(folder, "run.log")
    figures = read_figures(log)
    current = figures.get("iout_ua", [])
    if len(current) != 1 or not QUIESCENT_UA[0] <= current[0] <= QUIESCENT_UA[1]:
        raise RecordError(f"{log}: iout at the frozen operating point is {current or 'missing'} uA, "
                          f"outside {QUIESCENT_UA[0]} to {QUIESCENT_UA[1]} uA, so the frozen phase is not the running one")
    def one(name):
        values = figures.get(name, [])
        if len(values) != 1 or not math.isfinite(values[0]) or values[0] <= 0:
            raise RecordError(f"{log}: {name} is {values or 'missing'}, not one positive number")
        return values[0]

    records = []
    for quantity in QUANTITIES:
        for suffix, unit in (("_1k", "A/rtHz"), ("_10k", "A/rtHz"), ("_total", "A")):
            records.append((quantity + suffix, corner, one(quantity + suffix), unit))

    # A held sample keeps the writing memory's gate noise above the band. The samples
    # are independent from phase to phase, so 2 B T of their power falls in the band.
    band = 2 * BAND_HZ * phase_s()
    for node in QUANTITIES[1:]:
        held = one(node + "_gm") * one(node + "_gate_wide")
        records += [(node + "_held", corner, held, "A"), (node + "_sampled", corner, held * math.sqrt(band), "A")]
    gain = one("node1_1k") / one("node1_input_1k")
    if not 0 < gain < 1:
        raise RecordError(f"{log}: the input modulator's gain comes out as {gain:.3g}")
    records.append(("input_gain", corner, gain, "fraction"))
    flicker, devices = shares(read_totals(os.path.join(folder, "output_totals.raw")))
    records.append(("output_flicker_share", corner, flicker, "fraction"))
    records += [(f"output_share:{device}", corner, share, "fraction") for device, share in devices[:CONTRIBUTORS]]
    return records


NETLISTS = {
    "extracted core": "the blocks' schematics with node 2's core extracted",
    "schematic": "the blocks' schematics",
}


def describe(run, corners, command, commit, date):
    sources = {datasheet.source(run, "noise", corner) for corner in corners}
    netlists = " and ".join(NETLISTS.get(source, source) for source in sorted(sources))
    return [
        f"These figures are generated by `make noise` (`{command}`, then `tools/noise_record.py`) "
        f"from the tree at commit {commit} on {date}, simulated on {netlists}.",
        "Totals run from 0.5 Hz to 50 kHz.",
    ]


def commit_name(root=datasheet.ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"git: {error}") from None
    return head + " with uncommitted changes" * bool(dirty)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Record the noise bench's figures for the datasheet.")
    parser.add_argument("run", help="the --out folder of `signoff sim benches/noise/noise.toml noise`")
    parser.add_argument("--corners", required=True, help="corners, with commas between them")
    parser.add_argument("--command", required=True, help="the command that made the run, for the record")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    try:
        records = [record for corner in corners for record in corner_figures(arguments.run, corner)]
        date = datetime.datetime.now(datetime.timezone.utc).strftime("%d %B %Y")
        comments = describe(arguments.run, corners, arguments.command, commit_name(), date)
    except (RecordError, datasheet.DatasheetError) as error:
        print(f"noise_record: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.writelines(f"# {comment}\n" for comment in comments)
        handle.write("quantity,corner,value,unit\n")
        handle.writelines(f"{quantity},{corner},{value:.4g},{unit}\n" for quantity, corner, value, unit in records)
    return 0


if __name__ == "__main__":
    sys.exit(main())

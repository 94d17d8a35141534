#!/usr/bin/env python3
"""The unit trade: one unit NMOS's current spread against its inversion level and speed.

`write` puts a mirror deck and a scratch configuration under a folder: for every
candidate geometry and unit current, one diode-connected reference fed with J and
COPIES copies on its gate, their drains held at 0.5 V. With the mismatch models
loaded (signoff sim ... --samples N) every copy draws its own mismatch, so the
copies' sigma over their mean is one unit's current sigma; the reference's own
error is common to the copies and drops out. The reference's operating point gives
gm/ID, the saturation voltage, the gate capacitance and C/gm. Two more diodes of the
same geometry, fed with 0.3 and 1.7 of J, give C/gm at the trough, where an inverter's
diode settles slowest, and the saturation voltage at the peak, which sets the headroom.

`table` reads the runs' logs and writes the table, pooling the samples of a corner
(the root of the mean of the squared sigmas).

    python3 tools/unit_trade.py write build/unit_trade
    signoff sim build/unit_trade/unit_trade.toml unit_trade --corner tt,slow_cold,fast_hot --samples 2 --out build/unit_trade/run
    python3 tools/unit_trade.py table build/unit_trade/run --out doc/unit_trade.md --run "..."
"""

import argparse
import collections
import math
import os
import sys

COPIES = 32
DRAIN_VOLTAGE = 0.5
CORNERS = ("tt", "slow_cold", "fast_hot")
# (model, W, L) in um; the first-cut 1.5 by 3 um unit first, then longer and narrower
# ones at about the same area, larger ones, and last the node unit
GEOMETRIES = (
    ("nfet_01v8", 1.5, 3), ("nfet_01v8", 1, 4), ("nfet_01v8", 1, 6), ("nfet_01v8", 0.75, 6),
    ("nfet_01v8", 1, 8), ("nfet_01v8", 0.5, 9), ("nfet_01v8", 0.7, 9), ("nfet_01v8", 1.5, 6),
    ("nfet_01v8", 1, 12), ("nfet_01v8", 0.6, 12), ("nfet_01v8", 2, 8), ("nfet_01v8", 1.5, 8),
    ("nfet_01v8", 1.26, 8), ("nfet_01v8_lvt", 1, 8), ("nfet_01v8", 2, 12),
    ("nfet_01v8", 1.5, 12), ("nfet_01v8", 0.8, 16),
)
CURRENTS = (0.25e-6, 0.35e-6)  # today's J and the most the supply allows (architecture, revision)
DIFFUSION_END = 0.29  # um of source or drain beyond the gate
TROUGH, PEAK = 0.3, 1.7  # of J: a memory or inverter diode at the signal's extremes
POINTS = ("gm", "id", "vdsat", "cgg", "vgs", "trough_gm", "trough_cgg", "peak_vdsat")

CONFIG = """\
# scratch configuration for the unit trade, written by tools/unit_trade.py
include = "signoff/truswap.toml"
[[bench]]
name = "unit_trade"
deck = "{deck}"
"""


class TradeError(Exception):
    pass


def device(name, drain, gate, model, width, length):
    area = DIFFUSION_END * width
    perimeter = 2 * width + 2 * DIFFUSION_END
    return (f"{name} {drain} {gate} vss vss sky130_fd_pr__{model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def cases():
    return [(model, width, length, current) for model, width, length in GEOMETRIES for current in CURRENTS]


def deck_text():
    lines = ["* unit trade: copies mirrored from one reference at J, written by tools/unit_trade.py",
             "vdd vdd 0 {vdd}", "vss vss 0 0", f"vd d vss {DRAIN_VOLTAGE:g}"]
    report = []
    for index, (model, width, length, current) in enumerate(cases(), 1):
        lines.append(f"iref{index} vss g{index} {current:g}")
        lines.append(device(f"xr{index}", f"g{index}", f"g{index}", model, width, length))
        for copy in range(COPIES):
            lines.append(f"vs{index}_{copy} d d{index}_{copy} 0")
            lines.append(device(f"xc{index}_{copy}", f"d{index}_{copy}", f"g{index}", model, width, length))
        lines.append(f"itrough{index} vss t{index} {TROUGH * current:g}")
        lines.append(device(f"xt{index}", f"t{index}", f"t{index}", model, width, length))
        lines.append(f"ipeak{index} vss p{index} {PEAK * current:g}")
        lines.append(device(f"xp{index}", f"p{index}", f"p{index}", model, width, length))
        report.append(f'echo "case {index} {model} {width:g} {length:g} {current:g}"')
        parameter = f"@m.xr{index}.msky130_fd_pr__{model}"
        for name in ("gm", "id", "vdsat", "cgg"):
            report += [f"let x = {parameter}[{name}]", f'echo "point {index} {name} $&x"']
        for prefix, reference, names in (("trough", "xt", ("gm", "cgg")), ("peak", "xp", ("vdsat",))):
            for name in names:
                report += [f"let x = @m.{reference}{index}.msky130_fd_pr__{model}[{name}]",
                           f'echo "point {index} {prefix}_{name} $&x"']
        report += [f"let x = v(g{index})", f'echo "point {index} vgs $&x"']
        for copy in range(COPIES):
            report += [f"let x = i(vs{index}_{copy})", f'echo "copy {index} $&x"']
    report.append(f'echo "cases = {len(cases())}"')
    lines += [".control", "set num_threads=1", "op"] + report + ["rusage totiter", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def write(folder):
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "unit_trade.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text())
    with open(os.path.join(folder, "unit_trade.toml"), "w") as handle:
        handle.write(CONFIG.format(deck=deck))


def read_log(text):
    """(cases {index: (model, W, L, J)}, points {(index, name): value}, copies {index: [current]})"""
    found, points, copies = {}, {}, collections.defaultdict(list)
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in ("case", "point", "copy"):
            continue
        try:
            if words[0] == "case":
                found[int(words[1])] = (words[2], float(words[3]), float(words[4]), float(words[5]))
            elif words[0] == "point":
                points[(int(words[1]), words[2])] = float(words[3])
            else:
                copies[int(words[1])].append(-float(words[2]))
        except (IndexError, ValueError):
            raise TradeError(f"unparsed line: {line.strip()}") from None
    for index in found:
        if len(copies[index]) != COPIES:
            raise TradeError(f"case {index}: {len(copies[index])} copies, not {COPIES}")
        missing = [name for name in POINTS if (index, name) not in points]
        if missing:
            raise TradeError(f"case {index}: no {', '.join(missing)}")
    if not found:
        raise TradeError("no cases in the log")
    return found, points, copies


def spread_pct(currents):
    count = len(currents)
    mean = sum(currents) / count
    variance = sum((value - mean) ** 2 for value in currents) / (count - 1)
    return 100 * math.sqrt(variance) / mean


def corner_rows(logs):
    """Rows of one corner from its samples' logs, the sigmas pooled over the samples."""
    squares = collections.defaultdict(list)
    first = None
    for text in logs:
        found, points, copies = read_log(text)
        if first is None:
            first = (found, points)
        for index in found:
            squares[index].append(spread_pct(copies[index]) ** 2)
    found, points = first
    rows = []
    for index, (model, width, length, current) in sorted(found.items()):
        gm = points[(index, "gm")]
        ratio = gm / points[(index, "id")]
        cgg = points[(index, "cgg")]
        sigma = math.sqrt(sum(squares[index]) / len(squares[index]))
        rows.append((model, width, length, current, sigma, ratio, points[(index, "vdsat")],
                     points[(index, "vgs")], cgg, cgg / gm,
                     points[(index, "trough_cgg")] / points[(index, "trough_gm")],
                     points[(index, "peak_vdsat")]))
    return rows


def table(run, corners):
    out = []
    for corner in corners:
        folder = os.path.join(run, "spec", "unit_trade")
        logs = []
        for entry in sorted(os.listdir(folder)):
            if entry == corner or entry.startswith(f"{corner}_sample_"):
                with open(os.path.join(folder, entry, "run.log")) as handle:
                    logs.append(handle.read())
        if not logs:
            raise TradeError(f"no run of {corner} under {folder}")
        out.append((corner, len(logs), corner_rows(logs)))
    return out


def markdown(tables, run):
    lines = ["<!-- Generated by tools/unit_trade.py from the run named below; do not edit. -->", "",
             "# Unit trade", "",
             f"Run: {run}.", "",
             f"Each row is one candidate unit NMOS at its unit current J: {COPIES} copies on one reference's "
             f"gate, drains at {DRAIN_VOLTAGE:g} V, with the kit's mismatch models. Sigma is the copies' "
             "current sigma over their mean, pooled over the samples (each sample's copies draw afresh). "
             "gm/ID, the saturation voltage, Vgs, the gate capacitance and C/gm are the reference's, at "
             "its operating point in the first sample. That reference draws its own mismatch too, so these "
             "columns carry that one device's draw, not the nominal device's values. C/gm is one unit's part of the write loop's time constant at bias. "
             f"The last two columns come from two more diodes of the same geometry fed with {TROUGH:g} and {PEAK:g} of J (their own draws too): "
             "C/gm at the trough, the least that a diode of this unit can give the inverter output however many units it has, "
             "and the saturation voltage at the peak.", ""]
    for corner, samples, rows in tables:
        lines += [f"## {corner} ({samples} samples, {samples * COPIES} copies a row)", "",
                  "| device | W um | L um | J uA | sigma % | gm/ID 1/V | vdsat V | Vgs V | Cgg fF | C/gm ns "
                  f"| C/gm at {TROUGH:g} J ns | vdsat at {PEAK:g} J V |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for (model, width, length, current, sigma, ratio, vdsat, vgs, cgg, tau,
             trough_tau, peak_vdsat) in rows:
            lines.append(f"| {model} | {width:g} | {length:g} | {current * 1e6:.2f} | {sigma:.2f} | {ratio:.1f} | "
                         f"{vdsat:.3f} | {vgs:.3f} | {cgg * 1e15:.1f} | {tau * 1e9:.1f} | "
                         f"{trough_tau * 1e9:.1f} | {peak_vdsat:.3f} |")
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write")
    writer.add_argument("folder")
    reader = commands.add_parser("table")
    reader.add_argument("run", help="the --out folder of the signoff sim run")
    reader.add_argument("--out", required=True)
    reader.add_argument("--run", dest="name", required=True, help="the run's command, commit and date")
    reader.add_argument("--corners", default=",".join(CORNERS))
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            write(arguments.folder)
        else:
            text = markdown(table(arguments.run, arguments.corners.split(",")), arguments.name)
            with open(arguments.out, "w") as handle:
                handle.write(text)
    except (TradeError, OSError) as error:
        print(f"unit_trade: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

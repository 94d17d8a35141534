#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import zero_input  # noqa: E402
from spectrum import MeasurementError  # noqa: E402
from wakeup import read_wave  # noqa: E402

CONFIG = "signoff/truswap.toml"
PENDING = "signoff/pending"
TOP = "spice/truswap.sp"
NAME = "truswap"

# PINS
# checked against the ports of the top level, in this order
PINS = [
    ("vdd", "supply", "1.62 to 1.98 V"),
    ("vss", "supply", "ground"),
    ("iin", "current in", "signal, bipolar, up to 1 uA peak, positive into the pin, which is held at 0.3 V or less"),
    ("iout", "current out", "sourced into the load, nominally 2 uA quiescent plus the filtered signal (DC gain 0 dB)"),
    ("iref", "current in", "1 uA into the pin"),
    ("ph1", "in", "first phase of the non-overlapping 1 MHz clock"),
    ("ph2", "in", "second phase of the non-overlapping 1 MHz clock"),
    ("en", "in", "high to run, low to power down (low while the supply ramps)"),
    ("ready", "out", "high 38 clock periods after the synchronised enable; without mismatch the output is then within 10 nA of its settled value, and with mismatch it can still be settling"),
]

# SOURCES
# benches whose figure is not a transistor netlist's, whatever they simulate on the way
OWN_SOURCES = {
    "model": "model",
    "sequencer_bench": "RTL and model",
    "sequencer_reset": "RTL",
    "sequencer_flow": "routed layout",
}
COMPARED = {"agreement": "model and {netlist}"}  # the model against a transistor netlist


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    quantity: str
    origin: str
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    samples: int = 0
    corners: list = field(default_factory=list)
    reason: str = ""

    def limit(self):
        unit = f" {self.unit}" if self.unit else ""
        if self.min is not None and self.max is not None:
            return f"{self.min:g} to {self.max:g}{unit}"
        if self.max is not None:
            return f"at most {self.max:g}{unit}"
        if self.min is not None:
            return f"at least {self.min:g}{unit}"
        return "none"

    def margin(self, value):
        """Distance inside the limit, negative outside, in the row's unit."""
        margins = [bound - value for bound in [self.max] if bound is not None]
        margins += [value - bound for bound in [self.min] if bound is not None]
        return min(margins) if margins else None


# CONFIGURATION
def read_config(path, root=ROOT):
    """Corners as (name, settings) and rows, following the configuration's includes."""
    corners, rows, benches = [], [], {}
    for origin, data in _configurations(path, root):
        corners += [(corner["name"], corner) for corner in data.get("corner", [])]
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        for entry in data.get("spec", []):
            figure = entry.get("figure", "")
            if figure.count(".") != 1:
                raise DatasheetError(f"{origin}: row {entry.get('name')} has no figure BENCH.NAME")
            bench, quantity = figure.split(".")
            rows.append(Row(entry["name"], bench, quantity, origin, entry.get("min"), entry.get("max"), entry.get("unit", ""),
                            entry.get("about", ""), entry.get("stretch", False), entry.get("samples", 0),
                            entry.get("corners", []), entry.get("reason", "")))
    if not corners or not rows:
        raise DatasheetError(f"{path}: no corners or no rows")
    return corners, rows, benches


def _configurations(path, root):
    full = os.path.join(root, path)
    if not os.path.isfile(full):
        raise DatasheetError(f"{full}: no such file")
    with open(full, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{full}: {error}") from None
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        yield from _configurations(name, root)
    yield path, data


def row_corners(row, corners):
    if row.corners:
        return list(row.corners)
    if row.samples:
        return [name for name, settings in corners if settings.get("process") == "tt"][:1]
    return [name for name, _ in corners]


def read_pending(path, rows):
    """Names of the rows that stand in the pending list."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    keys = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields and fields[0].count(":") == 2:
                keys.append(fields[0].split(":"))
    return {row.name for row in rows for name, check, item in keys
            if check == "spec" and fnmatch.fnmatch(NAME, name) and fnmatch.fnmatch(row.name, item)}


def _instances(path):
    """Instance names of the top level against their cells."""
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    found = {}
    for line in text.splitlines():
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = words[-1]
    return found


def read_pins(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    with open(path) as handle:
        found = re.search(rf"^\.subckt\s+{NAME}\s+([^\n]*)", handle.read(), re.M | re.I)
    if not found:
        raise DatasheetError(f"{path}: no .subckt {NAME}")
    return found[1].split()


# RUN
def read_values(run, rows, corners):
    """The run's values as {row: {corner: [(value, where)]}}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    known = {row.name for row in rows}
    names = {name for name, _ in corners}
    values = {}
    with open(path, newline="") as handle:
        table = csv.DictReader(handle)
        if not table.fieldnames or not {"row", "where", "value", "unit"} <= set(table.fieldnames):
            raise DatasheetError(f"{path} is not a values table")
        for number, line in enumerate(table, 2):
            name, where = line["row"], (line["where"] or "").strip()
            if name not in known:
                raise DatasheetError(f"{path}:{number}: row {name!r} is not in the configuration")
            corner = corner_of(where)
            if corner not in names:
                raise DatasheetError(f"{path}:{number}: no corner {corner!r}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: {line['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: the value is not finite")
            values.setdefault(name, {}).setdefault(corner, []).append((value, where))
    if not values:
        raise DatasheetError(f"{path}: no values")
    return values


def verdict(run):
    """The run's own verdict sentence, from report.json, which only a whole `signoff run` writes."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return "The folder holds no verdict, so it is not a whole sign-off run."
    try:
        with open(path) as handle:
            word = json.load(handle)["verdict"]
    except (ValueError, KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict") from None
    return f"The run's verdict was SIGNOFF {word}."


def corner_of(where):
    """The corner that starts a place: "slow_cold sample 2" or "slow_cold, 3sigma of 4 samples"."""
    return re.split(r"[\s,]", where)[0] if where else ""


def run_folders(run, bench, where):
    """The folders that made a figure: its own, or each sample's for a statistic over samples."""
    statistic = re.search(r"\bof (\d+) samples$", where)
    places = [f"{corner_of(where)} sample {n}" for n in range(1, int(statistic[1]) + 1)] if statistic else [where]
    return [os.path.join(run, "spec", bench, re.sub(r"[^\w.+-]", "_", place)) for place in places]


def source(run, bench, where):
    """What a figure was simulated on: the model, the schematics or an extracted layout."""
    if bench in OWN_SOURCES:
        return OWN_SOURCES[bench]
    found = set()
    for folder in run_folders(run, bench, where):
        path = os.path.join(folder, "cells.spice")
        if not os.path.isfile(path):
            if bench in COMPARED:
                return COMPARED[bench].format(netlist="transistors")
            raise DatasheetError(f"{path}: no such file, so the netlist of {bench} at {where} is unknown")
        with open(path) as handle:
            extracted = re.findall(r"^\*\s*(\S+), extracted by", handle.read(), re.M)
        found.add("schematic" if not extracted else "extracted core" if extracted == ["node_mid_core"] else "extracted " + ", ".join(extracted))
    netlist = ", ".join(sorted(found))
    return COMPARED.get(bench, "{netlist}").format(netlist=netlist)


# TABLES
def number(value):
    return f"{value:.4g}"


def results(run, rows, corners, values, pending):
    """One line for every row at each of its corners."""
    lines = []
    for row in rows:
        held = row_corners(row, corners)
        measured = values.get(row.name, {})
        for corner in [name for name, _ in corners if name in held or name in measured]:
            found = measured.get(corner, [])
            line = {"row": row, "corner": corner, "count": len(found)}
            if not found:
                line["state"] = "not measured" + ", pending" * (row.name in pending)
                lines.append(line)
                continue
            margins = [row.margin(value) for value, _ in found]
            if None in margins:
                worst = found[0]
                line["margin"] = None
            else:
                index = min(range(len(found)), key=lambda position: margins[position])
                worst, line["margin"] = found[index], margins[index]
            line["value"], line["where"] = worst
            line["least"], line["greatest"] = min(v for v, _ in found), max(v for v, _ in found)
            inside = line["margin"] is None or line["margin"] >= 0
            if row.stretch:
                line["state"] = "stretch, " + ("met" if inside else "missed")
            elif inside:
                line["state"] = "met"
            else:
                line["state"] = "missed" + ", pending" * (row.name in pending)
            line["source"] = sorted({source(run, row.bench, where) for _, where in found})
            lines.append(line)
    return lines


def results_table(lines):
    text = ["| Row | Corner | Measured | Limit | Margin | State | Source |", "|---|---|---|---|---|---|---|"]
    previous = None
    for line in lines:
        row = line["row"]
        title = f"{row.about or row.name} (`{row.name}`)" if row is not previous else ""
        previous = row
        unit = f" {row.unit}" if row.unit else ""
        if "value" not in line:
            text.append(f"| {title} | {line['corner']} |  | {row.limit()} |  | {line['state']} |  |")
            continue
        measured = number(line["value"]) + unit
        if line["count"] > 1:
            what = "samples" if re.search(r"\bsample \d", line["where"]) else "values"
            measured += f" (worst of {line['count']} {what}, {number(line['least'])} to {number(line['greatest'])})"
        margin = "" if line["margin"] is None else f"{line['margin']:+.3g}{unit}"
        text.append(f"| {title} | {line['corner']} | {measured} | {row.limit()} | {margin} | {line['state']} | {', '.join(line['source'])} |")
    return "\n".join(text) + "\n"


def summary(lines, rows):
    states = {}
    for row in rows:
        own = [line["state"] for line in lines if line["row"] is row]
        if row.stretch:
            word = "stretch"
        elif any(state.startswith("missed") for state in own):
            word = "missed and pending" if any("pending" in state for state in own) else "missed"
        elif all(state.startswith("not measured") for state in own):
            word = "not measured"
        elif any(state.startswith("not measured") for state in own):
            word = "partly measured"
        else:
            word = "met"
        states[word] = states.get(word, 0) + 1
    order = ["met", "missed", "missed and pending", "partly measured", "not measured", "stretch"]
    parts = [f"{states[word]} {word}" for word in order if word in states]
    return ", ".join(parts[:-1]) + " and " + parts[-1] if len(parts) > 1 else parts[0]


def corners_table(corners):
    text = ["| Corner | Process | Supply | Temperature | Resistors and capacitors |", "|---|---|---|---|---|"]
    for name, settings in corners:
        passives = settings.get("res", "typical")
        if settings.get("cap", passives) != passives:
            passives += f" R, {settings['cap']} C"
        text.append(f"| {name} | {settings['process']} | {settings['vdd']:g} V | {settings['temp']:g} C | {passives} |")
    return "\n".join(text) + "\n"


def pins_table(ports):
    names = [name for name, _, _ in PINS]
    if ports != names:
        raise DatasheetError(f"the top level's ports are {' '.join(ports)}, the datasheet lists {' '.join(names)}")
    text = ["| Pin | Direction | Function |", "|---|---|---|"]
    text += [f"| `{name}` | {direction} | {function} |" for name, direction, function in PINS]
    return "\n".join(text) + "\n"


# DC GAIN SPREAD
SPREADS = ("input_gain_spread", "output_gain_spread")
# A modulator deck run without the mismatch models reads about 0.001 %, so a spread
# under this is no mismatch figure and would read a false zero.
LEAST_SPREAD_PCT = 0.1


def gain_spread(rows, corners, values):
    """Per corner, the worst sample of each modulator's gain sigma and their root sum of squares, in percent."""
    named = {row.name for row in rows}
    absent = [name for name in SPREADS if name not in named]
    if absent:
        raise DatasheetError(f"the configuration has no row {' or '.join(absent)}")
    spreads = {}
    for corner, _ in corners:
        found = [values.get(name, {}).get(corner, []) for name in SPREADS]
        if not any(found):
            continue
        if sorted(where for _, where in found[0]) != sorted(where for _, where in found[1]):
            raise DatasheetError(f"at {corner} the input and output gain spreads are not from the same samples")
        for name, measured in zip(SPREADS, found):
            for value, where in measured:
                if value < LEAST_SPREAD_PCT:
                    raise DatasheetError(f"{name} at {where}: {value:g} % is no spread with mismatch")
        worst = [max(value for value, _ in measured) for measured in found]
        spreads[corner] = (worst[0], worst[1], math.hypot(*worst))
    if not spreads:
        raise DatasheetError("the run holds no input or output gain spread")
    return spreads


def gain_range_db(sigma_pct):
    """The 3-sigma gain range in dB about the nominal, with None for a low end at or below zero gain."""
    spread = 3 * sigma_pct / 100
    low = 20 * math.log10(1 - spread) if spread < 1 else None
    return low, 20 * math.log10(1 + spread)


def gain_spread_section(run, rows, corners, values, run_name):
    spreads = gain_spread(rows, corners, values)
    sources = sorted({source(run, row.bench, where) for row in rows if row.name in SPREADS
                      for corner in spreads for _, where in values[row.name][corner]})
    text = [
        "## DC gain spread",
        "",
        "The DC gain scales with the input modulator's gain and with the output modulator's, and mismatch "
        "spreads both. The table gives the modulators' share of the DC gain's spread. At each corner their "
        "sigma is taken as the root of the sum of the squares of the two, each the worst of the corner's "
        f"mismatch samples in `{SPREADS[0]}` and `{SPREADS[1]}` of {run_name}, simulated on the "
        f"{' and '.join(sources)}. The range is one plus and minus three sigma, in dB about the nominal DC gain.",
        "",
        "The node elements add their own share, so the whole filter's quiescent output and DC gain spread "
        "further than the table, and a trim or a range must not be sized from it. In the record of the function "
        "at slow_cold with mismatch (five fixed-seed samples of the `main` bench on commit e7a9690, schematics "
        "with node 2's core extracted) the output mean ran from 1.769 to 2.278 uA against 2.081 uA without "
        "mismatch, and the 25 kHz gain from 1.54 dB below to 1.03 dB above the nominal run's.",
        "",
        "| Corner | Input gain sigma | Output gain sigma | Modulators' sigma | Modulators' 3-sigma low | Modulators' 3-sigma high |",
        "|---|---|---|---|---|---|",
    ]
    for corner, (input_pct, output_pct, total_pct) in spreads.items():
        low, high = gain_range_db(total_pct)
        low = "zero gain" if low is None else f"{low:+.2f} dB"
        text.append(f"| {corner} | {number(input_pct)} % | {number(output_pct)} % | {number(total_pct)} % | {low} | {high:+.2f} dB |")
    unmeasured = [name for name in dict.fromkeys(corner for row in rows if row.name in SPREADS for corner in row_corners(row, corners))
                  if name not in spreads]
    if unmeasured:
        text += ["", f"Not measured in this run at {_series(unmeasured)}."]
    return "\n".join(text + [""])


# ZERO INPUT
def zero_input_section(run, corners, rows, values, run_name, plot=""):
    """The settled output at zero input, from the wake-up bench's waves."""
    measured = {}
    names = [row.name for row in rows if row.bench == "wakeup"]
    for corner, _ in corners:
        if not any(where == corner for name in names for _, where in values.get(name, {}).get(corner, [])):
            continue
        path = os.path.join(run_folders(run, "wakeup", corner)[0], "wave.txt")
        try:
            time, iout, _ = read_wave(path)
            measured[corner] = zero_input.zero_input_figures(time, iout, zero_input.read_phases())
        except MeasurementError as error:
            raise DatasheetError(f"zero input at {corner}: {error}") from None
    text = ["## Output at zero input", ""]
    if not measured:
        return "\n".join(text + ["The wake-up bench was not run in this run, so the output at zero input was not measured.", ""])

    periods = min(figures["periods"] for figures in measured.values())
    text += [
        "With no input the output is not flat within a clock period. Every phase writes its node memories afresh, "
        "and the demodulator and the swap gates change over at the start of each phase. The figures below come "
        f"from the last 20 us of the wake-up bench ({periods} or more whole clock periods, well after `ready`) of {run_name}. "
        f"A phase's level is the mean of its last {zero_input.LATE_S * 1e9:g} ns, and a phase has settled once "
        f"`iout` stays within {zero_input.SETTLE_A * 1e9:g} nA of that level. The gaps are the non-overlap gaps "
        "between the phases, and times are from the start of a phase.",
        "",
        "| Corner | Period average | ph1 level | ph2 level | Step | Settled after | Lowest | Highest | In the gaps |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in measured.items():
        settle = max(figures["settle_phase1_s"], figures["settle_phase2_s"])
        text.append(
            f"| {corner} | {figures['average'] * 1e6:.4f} uA | {figures['phase1'] * 1e6:.4f} uA | {figures['phase2'] * 1e6:.4f} uA "
            f"| {figures['step'] * 1e9:+.1f} nA | {settle * 1e9:.0f} ns "
            f"| {figures['minimum'] * 1e6:.2f} uA at {figures['minimum_after_s'] * 1e9:.1f} ns "
            f"| {figures['maximum'] * 1e6:.2f} uA at {figures['maximum_after_s'] * 1e9:.1f} ns "
            f"| {figures['gap_minimum'] * 1e6:.2f} to {figures['gap_maximum'] * 1e6:.2f} uA |")

    step = max(abs(figures["step"]) for figures in measured.values())
    settle = max(max(figures["settle_phase1_s"], figures["settle_phase2_s"]) for figures in measured.values())
    offset = max(abs(figures[phase] - figures["average"]) for figures in measured.values() for phase in ("phase1", "phase2"))
    gap = max(max(figures["average"] - figures["gap_minimum"], figures["gap_maximum"] - figures["average"]) for figures in measured.values())
    edge = max(max(figures["minimum_after_s"], figures["maximum_after_s"]) for figures in measured.values())
    phase = zero_input.read_phases()[0]
    length = phase[1] - phase[0]
    text += [
        "",
        f"The two phases settle to levels that differ by up to {step * 1e9:.0f} nA. The largest excursions come "
        f"within {edge * 1e9:.1f} ns of a phase start, where the modulators and swap gates change over, and the "
        f"write transient that follows has settled within {settle * 1e9:.0f} ns at {_series(list(measured))}. "
        f"In the gaps the output moves by up to {gap * 1e6:.2f} uA from the period average. The edge figures are "
        "as fine as the deck's time steps resolve them, so the true peaks can be larger. "
        "A user who samples `iout` should do one of the following:",
        "",
        "- Average over whole clock periods. The period average carries the step and the edges at their true "
        "weight, and it is the value that the DC gain and the wake-up rows are measured on.",
        f"- Sample late in a phase, between {math.ceil(settle * 1e8) * 10:.0f} and {length * 1e9:.0f} ns after its start "
        "(its end), always in the same phase or with one sample from each phase averaged. "
        f"A single phase then reads up to {offset * 1e9:.0f} nA from the period average, an offset that moves "
        "with the corner, so a reading that must agree with the DC gain should use the period average.",
        "",
        "A sampler whose aperture covers a phase start or a gap sees the edge glitches at full size. A continuous "
        "reader should low-pass `iout` well below 1 MHz, where the steps and glitches sit as clock-rate images.",
        "",
    ]
    if plot:
        text += [plot]
    return "\n".join(text)


# NOISE
def read_noise(path):
    """The committed noise record: a comment naming its run, then quantity, corner, value and unit."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    comments, records = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                comments.append(line[1:].strip())
                continue
            if not line.strip():
                continue
            fields = [part.strip() for part in line.split(",")]
            if fields == ["quantity", "corner", "value", "unit"]:
                continue
            if len(fields) != 4:
                raise DatasheetError(f"{path}:{number}: expected quantity, corner, value, unit")
            try:
                value = float(fields[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: {fields[2]!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise DatasheetError(f"{path}:{number}: {fields[2]} is not a noise figure")
            records.append((fields[0], fields[1], value, fields[3]))
    if not records or not comments:
        raise DatasheetError(f"{path}: no figures, or no line naming the run")
    return comments, records


FULL_SCALE_RMS_A = 1e-6 / math.sqrt(2)
NOISE_QUANTITIES = [
    ("output", "`iout`"),
    ("node1", "node 1"),
    ("node2", "node 2"),
    ("node3", "node 3"),
]


def noise_section(path):
    comments, records = read_noise(path)
    figures = {(quantity, corner): (value, unit) for quantity, corner, value, unit in records}
    corners = list(dict.fromkeys(corner for _, corner, _, _ in records))
    text = [
        "## Noise estimate",
        "",
        "The noise figures are an estimate, not a measurement of the clocked circuit. ngspice has no periodic noise "
        "analysis and its devices are silent in a transient, so the filter is frozen in one phase (ph1 high, its "
        "switches, swap gates and modulators held still, the held memory gates at their written values) and `.noise` "
        "is run on that circuit. Each node's figure is the noise current at the node's net, referred to a current "
        "injected there, which is what its writing memory takes in. The frozen phase leaves out three things: the "
        "noise that each phase end samples and folds into the band (the switches' kT/C among it), the path from "
        "the nodes to the output through the filter, and the modulation, which moves the node cells' low-frequency "
        "noise to 1 MHz in the running filter. The first two make the figures low and the third makes them high, "
        "so they bound neither side. A first-order account of the node memories' sampled noise follows the table. "
        "Band totals run from the lowest analysis frequency named below to 50 kHz.",
        "",
        "| Quantity | Corner | At 1 kHz | At 10 kHz | Total in band |",
        "|---|---|---|---|---|",
    ]
    for quantity, label in NOISE_QUANTITIES:
        for corner in corners:
            if (quantity + "_total", corner) not in figures:
                continue
            cells = []
            for suffix, scale, unit in (("_1k", 1e12, "pA/rtHz"), ("_10k", 1e12, "pA/rtHz"), ("_total", 1e9, "nA")):
                value = figures.get((quantity + suffix, corner))
                cells.append("" if value is None else f"{value[0] * scale:.3g} {unit}")
            text.append(f"| {label} | {corner} | " + " | ".join(cells) + " |")

    cells = _instances(os.path.join(ROOT, TOP))
    flicker = {corner: figures[("output_flicker_share", corner)][0] for corner in corners if ("output_flicker_share", corner) in figures}
    devices = {corner: [(quantity.split(":", 1)[1], value) for quantity, where, value, _ in records
                        if quantity.startswith("output_share:") and where == corner] for corner in corners}
    if flicker:
        text += ["", "Flicker noise makes " + _series([f"{share * 100:.0f} % ({corner})" for corner, share in flicker.items()])
                 + " of the output's band power in the frozen phase."]
    named = {corner: [device for device, _ in found] for corner, found in devices.items() if found}
    if named:
        first = next(iter(named))
        if all(found == named[first] for found in named.values()):
            listed = [f"`{device}` ({cells.get(device.split('.')[0], 'top level')})" for device in named[first]]
            shares = [f"{share * 100:.0f}" for _, share in devices[first]]
            text[-1] += (f" The largest shares come from {_series(listed)} at every corner, with {_series(shares)} % "
                         f"of the band power at {first}.")
        else:
            for corner, found in devices.items():
                listed = [f"`{device}` ({cells.get(device.split('.')[0], 'top level')}, {share * 100:.0f} %)" for device, share in found]
                if listed:
                    text[-1] += f" At {corner} the largest shares come from {_series(listed)}."

    held = [(node, label, corner) for node, label in NOISE_QUANTITIES[1:] for corner in corners if (node + "_held", corner) in figures]
    if held:
        text += [
            "",
            "Each phase's end holds the writing memory's gate noise above the band as well, and a held sample carries it "
            "for one phase. The held figure below is that gate noise, integrated to 1 GHz, times the node's "
            "transconductance. Samples are independent from phase to phase, so 2 x 50 kHz x 0.5 us, or 5 %, of their "
            "power falls in the band. Node 1 takes the input through the input modulator's gain, which the same run "
            "gives, so its figures can be referred to `iin`. Nodes 2 and 3 reach the output through the filter's own "
            "transfer, which the frozen phase cannot show and this estimate does not compute.",
            "",
            "| Node | Corner | Held sample | In band at the node | In band, referred to `iin` |",
            "|---|---|---|---|---|",
        ]
        for node, label, corner in held:
            referred = ""
            gain = figures.get(("input_gain", corner))
            if node == "node1" and gain:
                referred = f"{figures[(node + '_sampled', corner)][0] / gain[0] * 1e9:.3g} nA"
            text.append(f"| {label} | {corner} | {figures[(node + '_held', corner)][0] * 1e9:.3g} nA "
                        f"| {figures[(node + '_sampled', corner)][0] * 1e9:.3g} nA | {referred} |")

    totals = {corner: figures[("output_total", corner)][0] for corner in corners if ("output_total", corner) in figures}
    if totals:
        ratios = _series([f"{20 * math.log10(FULL_SCALE_RMS_A / total):.0f} dB at {corner}" for corner, total in totals.items()])
        text += ["", f"Against a full-scale tone of 1 uA peak ({FULL_SCALE_RMS_A * 1e6:.2f} uA rms) the frozen phase's output "
                 f"total gives a signal-to-noise ratio of {ratios}."]
        thermal = [f"{20 * math.log10(FULL_SCALE_RMS_A / (total * math.sqrt(1 - flicker[corner]))):.0f}"
                   for corner, total in totals.items() if 0 <= flicker.get(corner, 1) < 1]
        if len(thermal) == len(totals):
            text[-1] += f" Its thermal part alone, which the modulation leaves in the band, gives {_series(thermal)} dB."
        sampled = {corner: figures[("node1_sampled", corner)][0] / figures[("input_gain", corner)][0] for corner in totals
                   if ("node1_sampled", corner) in figures and ("input_gain", corner) in figures}
        if sampled:
            text[-1] += (" Node 1's held samples alone, referred to `iin`, give "
                         + _series([f"{20 * math.log10(FULL_SCALE_RMS_A / value):.0f} dB at {corner}" for corner, value in sampled.items()])
                         + ". The parts add in power, and the held samples of nodes 2 and 3 and of the track-and-hold "
                         "nets come on top.")
            if all(sampled[corner] > totals[corner] for corner in sampled):
                text[-1] += " At every corner node 1's held samples are the largest part that this estimate finds."
    text += [""] + [f"{comment}" for comment in comments] + [""]
    return "\n".join(text)


def _series(items):
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


# DOCUMENT
INTRODUCTION = """Truswap is a third-order elliptic switched-current low-pass filter, a hard
macro for SKY130. It takes a bipolar signal current on `iin`, filters it with a
50 kHz passband and a 30 dB stopband, and sources the result on `iout`. It
runs from one supply, a 1 uA reference and two non-overlapping 1 MHz clock
phases, and powers down to leakage when `en` is low. Its swapped pairs and
voltage inverters trade roles every phase, which moves their first-order
mismatch to the 1 MHz image.
"""


def document(run, run_name, config=CONFIG, pending_path=PENDING, top=TOP, noise=None, plots=None, root=ROOT):
    corners, rows, benches = read_config(config, root)
    pending = read_pending(os.path.join(root, pending_path), rows)
    values = read_values(run, rows, corners)
    lines = results(run, rows, corners, values, pending)
    specification = [row for row in rows if row.origin != config]
    project = [row for row in rows if row.origin == config]

    text = [
        "# Truswap datasheet",
        "",
        INTRODUCTION,
        f"This file is generated by `tools/datasheet.py` (`make datasheet`) from {run_name}. Every figure below comes from it "
        "unless its section names another source.",
        "",
        "## Pins",
        "",
        pins_table(read_pins(os.path.join(root, top))),
        "## Operating conditions",
        "",
        "The filter is specified from 1.62 to 1.98 V and from -20 to 105 C. The sign-off corners are:",
        "",
        corners_table(corners),
        "## Results",
        "",
        "Each row is given at each corner where it is held, with its worst value there. The margin is the distance "
        "inside the limit, negative outside it. The source says what was simulated. \"extracted core\" means every "
        "block from its schematic except node 2's drawn core, which comes from its extracted layout, and \"model\" "
        "the z-domain model. A row marked pending stands in the project's pending list, and a stretch row gates "
        "nothing. A row marked not measured has no value in this run.",
        "",
        f"Of the specification's {len(specification)} rows, {summary(lines, specification)}. "
        f"Of the project's own {len(project)} rows, {summary(lines, project)}. {verdict(run)}",
        "",
        "### Rows of the specification",
        "",
        results_table([line for line in lines if line["row"] in specification]),
        "### Rows of the project",
        "",
        results_table([line for line in lines if line["row"] in project]),
    ]
    fewer = [row for row in rows if row.corners and row.reason or row.samples and not row.corners]
    if fewer:
        text += ["Rows held at fewer corners:", ""]
        for row in fewer:
            reason = row.reason or f"{row.samples} fixed-seed mismatch samples at the typical corner"
            text += [f"- `{row.name}` at {_series(row_corners(row, corners))}: {reason}."]
        text += [""]
    text += [gain_spread_section(run, rows, corners, values, run_name)]
    zero = ""
    if plots:
        import datasheet_plots

        try:
            drawn, zero = datasheet_plots.section(run, plots, run_name, corners, rows, values, benches, root)
        except datasheet_plots.PlotError as error:
            raise DatasheetError(str(error)) from None
        text += [drawn]
    text += [zero_input_section(run, corners, rows, values, run_name, zero)]
    if noise:
        text += [noise_section(noise)]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from one whole sign-off run of the filter.")
    parser.add_argument("run", help="the run's folder, which holds spec/values.csv (build/signoff/truswap)")
    parser.add_argument("--run", dest="run_name", required=True, help="words naming the run, with its commit and command")
    parser.add_argument("--out", required=True)
    parser.add_argument("--notes", help="hand-written Markdown appended at the end")
    parser.add_argument("--noise", help="the noise record that `make noise` writes")
    parser.add_argument("--plots", help="folder for the plots, which the datasheet links relative to itself")
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--pending", default=PENDING)
    arguments = parser.parse_args(argv)
    try:
        text = document(arguments.run, arguments.run_name, arguments.config, arguments.pending, noise=arguments.noise,
                        plots=arguments.plots and (arguments.plots, os.path.dirname(os.path.abspath(arguments.out))))
        if arguments.notes:
            if not os.path.isfile(arguments.notes):
                raise DatasheetError(f"{arguments.notes}: no such file")
            with open(arguments.notes) as handle:
                text += "\n" + handle.read()
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    with open(arguments.out, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import ratio_benches  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402
import swap_gates  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NODE_DECKS = ("ratio_node_end", "ratio_node_mid")
MODULATOR_DECKS = ("ratio_input_modulator", "ratio_output_modulator")

# MONTE CARLO
DRAWS = 4000
SEED = 20261223
# With the mismatch models loaded a unit spreads by a few percent; far less means that
# the decks ran without them, and the figure would read a false zero.
LEAST_UNIT_SIGMA_PCT = 0.2

# AGREEMENT DECK
# One 25 kHz tone from 10 us. The record starts 40 us later, after the source's DC draw,
# which steps in when reset is released, has decayed to a few tenths of a percent of the
# tone; the model runs the same tone from rest, so the tone's own start cancels.
TONE_HZ = 25e3
TONE_A = 0.8e-6
TONE_START_S = 10e-6
RECORD_S = (50e-6, 90e-6)
DECK_STOP_S = 91e-6
MEMORIES = ("1a", "1b", "2a", "2b", "3a", "3b")
SAMPLE_S = 0.48e-6  # a phase's sample, from the start of its period

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ITERATIONS = re.compile(r"^\s*Total iterations\s*=\s*(\d+)")
FAILURE = re.compile(r"^\s*(error|.*simulation\(s\) aborted|.*timestep too small|.*singular matrix)", re.IGNORECASE)


class BenchError(Exception):
    pass


# SIMULATION
class Runner:
    """Runs decks one at a time under the sign-off's header and netlist, and counts their cost."""

    def __init__(self, folder):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"no file at {path}")
        self.folder = folder
        self.iterations = 0
        self.cpu_s = 0.0

    def run(self, name, text, expected=(), header=None):
        """Figures that the deck prints, after checking that it ran cleanly."""
        lines = text.replace("$ROOT", ROOT).splitlines()
        end = max((index for index, line in enumerate(lines) if line.strip().lower() == ".endc"), default=None)
        if end is None:
            raise BenchError(f"{name}: no .control section")
        if not any(line.strip().lower().startswith("rusage") for line in lines):
            lines.insert(end, "rusage totiter")
        body = [lines[0], f".include {header or self.header}", f".include {self.netlist}"] + lines[1:]
        folder = os.path.join(self.folder, name)
        os.makedirs(folder, exist_ok=True)
        deck = os.path.join(folder, "run.sp")
        with open(deck, "w") as handle:
            handle.write("\n".join(body) + "\n")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(os.path.join(folder, "run.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env={**os.environ, "ROOT": ROOT})
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_s += after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime

        with open(os.path.join(folder, "run.log"), errors="replace") as log:
            output = log.read().splitlines()
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {folder}/run.log")
        figures = {}
        iterations = None
        for line in output:
            if FAILURE.match(line):
                raise BenchError(f"{name}: {line.strip()[:80]}")
            found = ITERATIONS.match(line)
            if found:
                # the count is the circuit's running total, so the last line holds the run's
                iterations = int(found.group(1))
                continue
            found = FIGURE.match(line)
            if found:
                figures[found.group(1)] = float(found.group(2))
        if iterations is None:
            raise BenchError(f"{name}: printed no Newton iteration count")
        self.iterations += iterations
        missing = [figure for figure in expected if figure not in figures]
        if missing:
            raise BenchError(f"{name}: printed no {', '.join(missing)}")
        if not all(math.isfinite(value) for value in figures.values()):
            raise BenchError(f"{name}: a figure is not finite")
        return figures


def committed_deck(name):
    with open(os.path.join(ROOT, "benches", f"{name}.sp")) as handle:
        return handle.read()


def check_operating_point(name, figures):
    if figures.get("operating_point_faults", 1) != 0:
        raise BenchError(f"{name}: {figures.get('operating_point_faults')} copies lost their operating point")


# SWAP GATES
# Nodes 1 and 3 are node_end cells and node 2 the drawn core; the model's gate group
# orders P in ph1, P in ph2, Q in ph1, Q in ph2.
GATE_KINDS = ("end", "mid", "end")
GATE_ORDER = (("p", "ph1"), ("p", "ph2"), ("q", "ph1"), ("q", "ph2"))


def gate_pool(runner):
    """Residues of every swap-gate copy as fractions, shape (nodes, 4, copies).

    A copy's residue is its mean over the deck's three levels, 0.3, 1.0 and 1.7
    of J, the range that the signal sweeps about the bias.
    """
    names = [swap_gates.figure(kind, device, phase, level, f"copy{copy}_residue_pct")
             for kind in ("end", "mid") for device, phase in GATE_ORDER for level in swap_gates.LEVELS
             for copy in range(1, ratio_benches.COPIES + 1)]
    figures = runner.run("swap_gates", committed_deck("swap_gates"), names + ["missing_measures"])
    if figures["missing_measures"] != 0:
        raise BenchError(f"swap_gates: {figures['missing_measures']:g} measures found nothing")
    pool = np.empty((len(GATE_KINDS), len(GATE_ORDER), ratio_benches.COPIES))
    for node, kind in enumerate(GATE_KINDS):
        for index, (device, phase) in enumerate(GATE_ORDER):
            for copy in range(ratio_benches.COPIES):
                values = [figures[swap_gates.figure(kind, device, phase, level, f"copy{copy + 1}_residue_pct")]
                          for level in swap_gates.LEVELS]
                pool[node, index, copy] = np.mean(values) / 100
    return pool


# HELD-SAMPLE GAINS
HOLD_KINDS = ("end", "mid", "end")


def hold_pool(runner):
    """Held-sample gain errors of every write-path copy as fractions, shape (nodes, 2, copies)."""
    names = [f"{kind}_{memory}_copy{copy}_hold_error_pct" for kind in ("end", "mid") for memory in ("a", "b")
             for copy in range(1, ratio_benches.COPIES + 1)]
    figures = runner.run("held_gain", committed_deck("held_gain"), names)
    pool = np.empty((len(HOLD_KINDS), 2, ratio_benches.COPIES))
    for node, kind in enumerate(HOLD_KINDS):
        for side, memory in enumerate(("a", "b")):
            for copy in range(ratio_benches.COPIES):
                pool[node, side, copy] = figures[f"{kind}_{memory}_copy{copy + 1}_hold_error_pct"] / 100
    return pool


# DEVIATION
def deviation(runner):
    """Untrimmed 3-sigma deviation, swapping on and off, from the ratio decks with mismatch."""
    figures, ratios = {}, {}
    for name in NODE_DECKS:
        text = committed_deck(name)
        ratios[name] = model.deck_ratios(text)
        expected = [f"{figure}_ratio_{kind}_pct" for figure in ratios[name] for kind in ("mean", "sigma")]
        figures[name] = runner.run(name, text, expected + ["operating_point_faults"])
        check_operating_point(name, figures[name])

    unit_sigma, pooled = model.pooled_unit_sigma(figures, ratios)
    if unit_sigma < LEAST_UNIT_SIGMA_PCT:
        raise BenchError(f"pooled unit sigma {unit_sigma:.3g} %: the decks ran without mismatch (run with samples)")
    cells = ratio_benches.read_cells(os.path.join(ROOT, "spice"))
    reference = model.errors_from_ratios(figures, coefficients=model.built_coefficients(cells))
    gates = gate_pool(runner)
    reference.gate = gates.mean(axis=-1)
    holds = hold_pool(runner)
    draws = model.draw(reference, unit_sigma / 100, model.unit_counts(cells), DRAWS, SEED,
                       pools={"gate": gates, "hold": holds})
    swapped = model.deviation_3sigma(draws, reference, True)
    fixed = model.deviation_3sigma(draws, reference, False)
    return {
        "unit_sigma_pct": unit_sigma,
        "pooled_ratios": pooled,
        "pooled_copies": pooled * ratio_benches.COPIES,
        "draws": DRAWS,
        "deviation_3sigma_db": swapped,
        "deviation_3sigma_unswapped_db": fixed,
        "swap_ratio": swapped / fixed,
        "gate_residue_mean_pct": 100 * float(gates.mean()),
        "gate_residue_worst_pct": 100 * float(np.abs(gates).max()),
        "hold_error_sigma_pct": 100 * float(holds.std(axis=-1, ddof=1).max()),
    }


# AGREEMENT
def systematic_decks(cells):
    """The ratio decks as written for the cells, with two copies: without mismatch every copy is the same."""
    saved = ratio_benches.COPIES
    ratio_benches.COPIES = 2
    try:
        return {name: ratio_benches.DECKS[f"{name}.sp"](cells) for name in NODE_DECKS + MODULATOR_DECKS}
    finally:
        ratio_benches.COPIES = saved


def spice_lines(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def subcircuit(folder, cell):
    """(ports, body lines) of a cell in spice/CELL.sp."""
    path = os.path.join(folder, f"{cell}.sp")
    if not os.path.isfile(path):
        raise BenchError(f"no netlist at {path}")
    with open(path) as handle:
        lines = spice_lines(handle.read())
    for start, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ends = [index for index in range(start, len(lines)) if lines[index].split()[0].lower() == ".ends"]
            if not ends:
                raise BenchError(f"{path}: {cell} has no .ends")
            ports = [word for word in words[2:] if "=" not in word]
            return ports, lines[start + 1:ends[0]]
    raise BenchError(f"{path}: no subcircuit {cell}")


def filter_netlist(folder):
    """The top level as truswap_sensed, with each node's memory sources brought out as ports.

    The cells bring every element's source out as a port, and the top level ties them
    to vss; here the memories' two ports go to ports of their own, which the deck
    senses with 0 V sources. The instances keep the top level's order, since the
    operating point of a reordered netlist needed source stepping and its transient
    ran four times slower.
    """
    ports, body = subcircuit(folder, "truswap")
    sense = [f"s{name[0]}m{name[1]}" for name in MEMORIES] + ["modulator_out", "node1_in"]
    lines = ["* the top level of spice/truswap.sp with its memory sources and the input modulator's",
             "* output as ports, written by tools/model_bench.py",
             f".subckt truswap_sensed {' '.join(ports + sense)}"]
    found = []
    node1 = None
    for line in body:
        words = line.split()
        if "input_modulator" in words[1:]:
            index = 1 + subcircuit(folder, "input_modulator")[0].index("out")
            words[index], node1 = "modulator_out", words[index]
            found += ["modulator_out", "node1_in"]
        cell = next((word for word in words[1:] if word in ("node_end", "node_mid")), None)
        if cell:
            node = words[0][-1]
            cell_ports = subcircuit(folder, cell)[0]
            for port, side in (("sma", "a"), ("smb", "b")):
                index = 1 + cell_ports.index(port)
                if words[index] != "vss":
                    raise BenchError(f"{words[0]}: memory source {port} is on {words[index]}, not vss")
                words[index] = f"s{node}m{side}"
                found.append(f"s{node}m{side}")
        lines.append(" ".join(words))
    if sorted(found) != sorted(sense):
        raise BenchError("spice/truswap.sp: expected nodes xn1, xn2 and xn3 and one input modulator")
    lines.append(f"vnode1_in node1_in {node1} 0")
    lines.append(".ends truswap_sensed")
    return "\n".join(lines) + "\n"


def write_stimulus(folder):
    tone = spectrum.tone_expression([TONE_HZ], TONE_A, TONE_START_S, phases=[0.0])
    path = os.path.join(folder, "stimulus_agreement.sp")
    with open(path, "w") as handle:
        handle.write("* SIGNAL SOURCE, written by tools/model_bench.py\n")
        handle.write(spectrum.source_text("sig", "vss", "iin", [(TONE_START_S, DECK_STOP_S + 10e-6, tone)]))
    return stimulus.read_source(path)


def read_columns(path, count):
    """Time and count signals from a wrdata file of count (t, value) pairs."""
    if not os.path.isfile(path):
        raise BenchError(f"no wave file at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != 2 * count or len(data) < 2 or not np.isfinite(data).all():
        raise BenchError(f"{path}: expected {2 * count} finite columns")
    return data[:, 0], data[:, 1::2]


def record_periods():
    """The start of every whole clock period inside the record."""
    return np.arange(math.ceil(RECORD_S[0] * 1e6), math.floor(RECORD_S[1] * 1e6)) * 1e-6


def record_phases():
    """The start of every phase of those periods, ph1 and ph2 in time order."""
    periods = record_periods()
    return np.sort(np.concatenate((periods, periods + 0.5e-6)))


def held_gains(time, currents):
    """Held over written current of every memory, from a fit over the record's periods.

    Memory A writes in ph1 and holds through ph2, B the other way round. Each
    period gives one written and one held sample of each; the slope of held on
    written is the held-sample gain, and the offset is left to the intercept.
    """
    periods = record_periods()
    gains = np.empty((3, 2))
    for column, name in enumerate(MEMORIES):
        side = 0 if name.endswith("a") else 1
        written = np.interp(periods + SAMPLE_S + side * 0.5e-6, time, currents[:, column])
        held = np.interp(periods + SAMPLE_S + (side + 1) * 0.5e-6, time, currents[:, column])
        if np.ptp(written) < 1e-9:
            raise BenchError(f"memory {name} carries no signal in the record")
        slope = np.polyfit(written, held, 1)[0]
        gains[int(name[0]) - 1, side] = slope - 1
    return gains


def input_gain(time, modulator, current):
    """The input modulator's gain in the running filter: its output into node 1 at each
    phase's sample, sign turned in ph2, fitted on the source current over the record."""
    samples = record_phases() + SAMPLE_S
    sign = np.where(np.round((samples - SAMPLE_S) / 0.5e-6) % 2 == 0, 1.0, -1.0)
    drive = sign * current(samples)
    if np.ptp(drive) < 1e-9:
        raise BenchError("no input signal in the record")
    return float(np.polyfit(drive, np.interp(samples, time, modulator), 1)[0])


def output_gain(time, iout, memory_time, currents, units):
    """The output modulator's gain in the running filter, in the output deck's terms.

    Over every phase of the record the output is the quiescent current plus the gain
    times half the difference of node 3's memories per unit device, (i3a - i3b) / 2 n:
    in ph1 memory A holds the present sample x3 and B the previous one p3, in ph2 the
    other way round, and both paths give -(x3 - p3). The memories are read at the
    phase's sample and the output is its mean over the whole phase, gaps included, as
    the model holds one output value a phase.
    """
    starts = record_phases()
    half = (currents[:, 0] - currents[:, 1]) / (2 * units)
    sample = np.interp(starts + SAMPLE_S, memory_time, half)
    if np.ptp(sample) < 1e-12:
        raise BenchError("node 3's memories carry no signal in the record")
    grid = (np.arange(1000) + 0.5) * 0.5e-9  # the midpoints of 1000 equal steps of the phase
    means = np.array([np.interp(start + grid, time, iout).mean() for start in starts])
    return float(np.polyfit(sample, means, 1)[0])


def model_wave(current, errors):
    """The model driven as the deck drives the filter: samples at each phase's end, held for a phase."""
    return stimulus.held_wave(current, DECK_STOP_S, lambda samples: model.simulate(samples, errors, True))


def agreement(runner):
    """Model against transistors at 25 kHz, the model fed from the same corner's block figures."""
    cells = ratio_benches.read_cells(os.path.join(ROOT, "spice"))
    figures = {}
    for name, text in systematic_decks(cells).items():
        figures[name] = runner.run(name, text, ["ratio_mean_error_pct"])
        if name in NODE_DECKS:
            check_operating_point(name, figures[name])
    block_input_gain = figures["ratio_input_modulator"].get("input_gain")
    block_output_gain = figures["ratio_output_modulator"].get("output_gain")
    if block_input_gain is None or block_output_gain is None:
        raise BenchError("the modulator decks printed no gain")

    folder = os.path.join(runner.folder, "agreement")
    os.makedirs(folder, exist_ok=True)
    current = write_stimulus(folder)
    with open(os.path.join(folder, "filter_agreement.sp"), "w") as handle:
        handle.write(filter_netlist(os.path.join(ROOT, "spice")))
    runner.run("agreement", committed_deck("agreement"))
    time, iin, iout = spectrum.read_wave(os.path.join(folder, "wave.txt"))
    memory_time, currents = read_columns(os.path.join(folder, "memories.txt"), len(MEMORIES) + 1)
    hold = held_gains(memory_time, currents[:, :len(MEMORIES)])
    in_filter = input_gain(memory_time, currents[:, len(MEMORIES)], current)
    node3 = [MEMORIES.index("3a"), MEMORIES.index("3b")]
    units = len(ratio_benches.group(cells, "node_end", "XMA"))
    out_filter = output_gain(time, iout, memory_time, currents[:, node3], units)
    transistor = spectrum.tone_gains(time, iin, iout, RECORD_S, [TONE_HZ])[0]

    errors = model.errors_from_ratios(figures, coefficients=model.built_coefficients(cells), hold=hold,
                                      input_gain=in_filter, output_gain=block_output_gain)
    errors.gate = gate_pool(runner).mean(axis=-1)
    predicted = spectrum.tone_gains(*model_wave(current, errors), RECORD_S, [TONE_HZ])[0]
    result = {
        "gain_model_db": spectrum.decibels(predicted),
        "gain_transistor_db": spectrum.decibels(transistor),
        "gain_error_db": abs(spectrum.decibels(predicted) - spectrum.decibels(transistor)),
        "input_gain": in_filter,
        "input_gain_block": block_input_gain,
        "output_gain": block_output_gain,
        "output_gain_filter": out_filter,
    }
    for column, name in enumerate(MEMORIES):
        result[f"hold_node{name}_pct"] = 100 * hold[int(name[0]) - 1, 0 if name.endswith("a") else 1]
    return result


# PASSBAND WITH MISMATCH
MISMATCH_SWITCH = re.compile(r"(?im)^(\.param\s+mc_mm_switch\s*=\s*)1\s*$")


def nominal_header(runner):
    """The sample's header with the kit's mismatch switched off, so the same models run without mismatch."""
    with open(runner.header) as handle:
        text, count = MISMATCH_SWITCH.subn(r"\g<1>0", handle.read())
    if count != 1:
        raise BenchError("the header loads no mismatch models: run this bench with samples")
    path = os.path.join(runner.folder, "nominal_header.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def passband_gains(runner, name, header):
    """DC and tone gains in dB of the passband deck, read with its own windows."""
    runner.run(name, committed_deck("passband"), header=header)
    time, iin, iout = spectrum.read_wave(os.path.join(runner.folder, name, "wave.txt"))
    schedule = stimulus.SCHEDULES["passband"]
    first, record = ((start * 1e-6, stop * 1e-6) for start, stop in (schedule["dc_first"], schedule["record"]))
    return spectrum.passband(time, iin, iout, [first, record], [record], spectrum.tone_plan("passband"))


def passband_deviation(runner):
    """DC-discounted passband deviation of the mismatch sample from the same deck without mismatch."""
    sample = passband_gains(runner, "sample", runner.header)
    nominal = passband_gains(runner, "nominal", nominal_header(runner))
    tones = [name for name in nominal if name.startswith("gain_")]
    shift = {name: (sample[name] - sample["dc_gain_db"]) - (nominal[name] - nominal["dc_gain_db"]) for name in tones}
    worst = max(tones, key=lambda name: abs(shift[name]))
    result = {
        "deviation_db": shift[worst],
        "deviation_tone_khz": float(worst[len("gain_"):-len("k_db")]),
        "dc_gain_shift_db": sample["dc_gain_db"] - nominal["dc_gain_db"],
        "ripple_db": sample["ripple_db"],
        "ripple_nominal_db": nominal["ripple_db"],
    }
    result.update({f"deviation_{name[len('gain_'):]}": shift[name] for name in tones})
    return result


# COMMAND LINE
BENCHES = {"deviation": deviation, "agreement": agreement, "passband": passband_deviation}


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model's command benches.")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or arguments.dir
    try:
        if not folder:
            raise BenchError("no run folder: set SIGNOFF_DIR or give --dir")
        runner = Runner(folder)
        figures = BENCHES[arguments.bench](runner)
        figures["ngspice_iterations"] = runner.iterations
        figures["ngspice_cpu_s"] = runner.cpu_s
        if not all(math.isfinite(value) for value in figures.values()):
            raise BenchError("a figure is not finite")
    except (BenchError, model.ModelError, spectrum.MeasurementError, stimulus.SourceError,
            ratio_benches.CellError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Swap-proof testbench: the filter with one device of each swapped pair and
of each voltage inverter 5 % wider, against the same filter drawn nominal.

`write` makes benches/include/swap_proof_cells.sp from the cell netlists, and
`--check` compares the committed file with a fresh one. `post` reads the two
filters' waves, measures their DC and 25 kHz gains with spectrum.py, and
prints the transistor shifts beside the model's with swapping on and off.

The model takes each widened device's gain 5 % high, its current being
proportional to its width at a length of 3 um. Without swapping each device
keeps the place that it holds in ph1, and the other device's places are tried
too, so the distance from the unswapped filter is the smaller of the two.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import generated  # noqa: E402
import model  # noqa: E402
import spectrum  # noqa: E402
import stimulus  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS_FILE = os.path.join("benches", "include", "swap_proof_cells.sp")
WIDER = 1.05

# The device of each swapped pair and inverter that is made wider: P of
# 1/R1-a (d-1/R3 at node 3, the same cell), P of b-c, and the first device
# of each inverter. node_end serves nodes 1 and 3, so both get theirs.
WIDENED = {
    "node_end": ("XRP", "XIA"),
    "node_mid": ("XIA",),
    "node_mid_core": ("XBP1", "XBP2"),
}

SCHEDULE = stimulus.SCHEDULES["swap_proof"]
(TONE_HZ,) = (1e3 * khz for khz in SCHEDULE["tones_khz"])


class ProofError(Exception):
    pass


# CELL COPIES
def subcircuit(text, cell, path):
    """The lines of one subcircuit, from .subckt to .ends."""
    match = re.search(rf"^\.subckt {cell}\b.*?^\.ends {cell}\b[^\n]*\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise ProofError(f"{path}: no subcircuit {cell}")
    return match.group(0)


def widen(line):
    """A MOSFET line with w, ad, as, pd and ps of a WIDER device."""
    words = line.split()
    values = {word.split("=")[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
    try:
        width = float(values["w"])
    except (KeyError, ValueError):
        raise ProofError(f"no plain width in: {line.strip()}") from None
    grown = width * WIDER

    def scaled(word):
        key, _, value = word.partition("=")
        if key.lower() == "w":
            return f"{key}={grown:.6g}"
        if key.lower() in ("ad", "as"):
            return f"{key}={float(value) * WIDER:.6g}"
        if key.lower() in ("pd", "ps"):
            return f"{key}={float(value) + 2 * (grown - width):.6g}"
        return word

    return " ".join(scaled(word) if "=" in word else word for word in words)


def renamed(block, cell, name, wider=(), children=()):
    """A subcircuit under a new name, its listed devices wider and its children renamed."""
    lines = block.splitlines()
    found = set()
    result = []
    for line in lines:
        words = line.split()
        if words and words[0] == ".subckt":
            line = line.replace(f".subckt {cell}", f".subckt {name}", 1)
        elif words and words[0] == ".ends":
            line = f".ends {name}"
        elif words and words[0].upper() in wider:
            found.add(words[0].upper())
            line = widen(line)
        elif words and (words[0].lower().startswith("x") or words[0].startswith("+")):
            for child, child_name in children:
                line = re.sub(rf"(\s){child}(\s|$)", rf"\g<1>{child_name}\2", line)
        result.append(line)
    missing = set(wider) - found
    if missing:
        raise ProofError(f"{cell}: no device {', '.join(sorted(missing))}")
    return "\n".join(result) + "\n"


def without_sequencer(block):
    """The top level with its sequencer taken out and the phase lines made ports.

    Both filters hang on one sequencer in the testbench, which halves the
    sequencer's share of every time step. Its comment lines go with it.
    """
    lines = block.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[-1:] == ["ctrl"] and line.lower().startswith("x")]
    if len(found) != 1:
        raise ProofError("the top level has no single sequencer instance")
    index = found[0]
    nets = lines[index].split()[1:-1]
    first = index
    while first > 0 and lines[first - 1].startswith("*"):
        first -= 1
    del lines[first:index + 1]
    header = lines[0].split()
    outputs = [net for net in nets if net not in header]
    lines[0] = " ".join([word for word in header if word not in ("ph1", "ph2", "en", "ready")] + outputs)
    return "\n".join(lines) + "\n"


def read(folder, cell):
    path = os.path.join(folder, f"{cell}.sp")
    if not os.path.exists(path):
        raise ProofError(f"{path}: missing")
    with open(path) as handle:
        return subcircuit(handle.read(), cell, path)


def wrapper(path, name, ports):
    """An include of the benches as a subcircuit, so that each filter gets its own."""
    if not os.path.exists(path):
        raise ProofError(f"{path}: missing")
    with open(path) as handle:
        body = handle.read().rstrip("\n")
    return f".subckt {name} {ports}\n{body}\n.ends {name}\n"


def cells_text(folder, include=os.path.join(ROOT, "benches", "include")):
    end, mid, core, top = (read(folder, cell) for cell in ("node_end", "node_mid", "node_mid_core", "truswap"))
    parts = [
        "* SWAP-PROOF FILTERS, generated by tools/swap_proof.py from spice/",
        "* Both copies take node 2's core from its schematic, so they differ only in the",
        f"* devices made {100 * (WIDER - 1):g} % wider.",
        "",
        "* NOMINAL",
        renamed(core, "node_mid_core", "node_mid_core_schematic"),
        renamed(mid, "node_mid", "node_mid_schematic", children=[("node_mid_core", "node_mid_core_schematic")]),
        renamed(without_sequencer(top), "truswap", "truswap_schematic", children=[("node_mid", "node_mid_schematic")]),
        "* WIDER DEVICES",
        renamed(end, "node_end", "node_end_wide", wider=WIDENED["node_end"]),
        renamed(core, "node_mid_core", "node_mid_core_wide", wider=WIDENED["node_mid_core"]),
        renamed(mid, "node_mid", "node_mid_wide", wider=WIDENED["node_mid"], children=[("node_mid_core", "node_mid_core_wide")]),
        renamed(without_sequencer(top), "truswap", "truswap_wide", children=[("node_end", "node_end_wide"), ("node_mid", "node_mid_wide")]),
        "* SOURCE AND LOAD OF EACH FILTER",
        wrapper(os.path.join(include, "source.sp"), "swap_proof_source", "iin vss"),
        wrapper(os.path.join(include, "load.sp"), "swap_proof_load", "iout_load"),
    ]
    return "\n".join(parts)


# MEASUREMENT
def gains(folder, wave):
    time, iin, iout = spectrum.read_wave(os.path.join(folder, wave))
    record = tuple(edge * 1e-6 for edge in SCHEDULE["record"])
    windows = [tuple(edge * 1e-6 for edge in SCHEDULE["dc_first"]), record]
    figures = spectrum.passband(time, iin, iout, windows, [record], [[TONE_HZ]])
    return figures["dc_gain_db"], figures[f"gain_{TONE_HZ / 1e3:g}k_db"]


def shifts_transistors(folder):
    nominal = gains(folder, "wave_schematic.txt")
    wide = gains(folder, "wave_wide.txt")
    return nominal, tuple(w - n for w, n in zip(wide, nominal))


def device_errors(device):
    """Model errors with device 0 (P and XIA, in their ph1 places) or device 1 wider."""
    pair = np.zeros((model.NODES, 2))
    inverter = np.zeros((model.NODES, 2))
    pair[:, device] = WIDER - 1
    inverter[:, device] = WIDER - 1
    return model.Errors(pair=pair, inverter=inverter)


def shifts_model(swap, device=0):
    frequencies = np.array([0.0, TONE_HZ])
    shift = model.response_db(frequencies, device_errors(device), swap) - model.response_db(frequencies, model.nominal(), swap)
    return tuple(float(value) for value in shift)


def figures(folder):
    (dc, tone), measured = shifts_transistors(folder)
    swapped = shifts_model(True)
    unswapped = [shifts_model(False, device) for device in (0, 1)]
    result = {
        "dc_gain_db": dc,
        "gain_25k_db": tone,
        "dc_shift_db": measured[0],
        "shift_25k_db": measured[1],
        "model_on_dc_shift_db": swapped[0],
        "model_on_shift_25k_db": swapped[1],
        "model_off_dc_shift_db": unswapped[0][0],
        "model_off_shift_25k_db": unswapped[0][1],
        "swap_on_error_db": max(abs(m - s) for m, s in zip(measured, swapped)),
        "swap_off_distance_db": min(abs(m - s) for shifts in unswapped for m, s in zip(measured, shifts)),
    }
    return result


# COMMAND LINE
def write(arguments):
    path = os.path.join(arguments.out, os.path.basename(CELLS_FILE))
    return generated.write_or_check(path, cells_text(arguments.spice), arguments.check, "swap_proof",
                                    "differs from the cells; run make swap")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="write the filter copies")
    writer.add_argument("--spice", default=os.path.join(ROOT, "spice"))
    writer.add_argument("--out", default=os.path.join(ROOT, "benches", "include"))
    writer.add_argument("--check", action="store_true", help="compare with the committed file, write nothing")
    post = commands.add_parser("post", help="measure a run")
    post.add_argument("--dir", help="run folder when SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "write":
            return write(arguments)
        folder = os.environ.get("SIGNOFF_DIR") or arguments.dir
        if not folder:
            raise ProofError("no run folder: set SIGNOFF_DIR or give --dir")
        result = figures(folder)
    except (ProofError, spectrum.MeasurementError, model.ModelError, OSError) as error:
        print(f"swap_proof: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"swap_proof: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

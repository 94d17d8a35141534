#!/usr/bin/env python3
"""Sizes of the filter's unit-device arrays, from the coefficients and gm/ID tables.

Every element is an array of one unit NMOS (W = 2 um, L = 12 um) at the
unit current J. All three nodes share the unit, because the swapped pairs
join them. The unit current is set by the largest modulation index of any
node at 1 uA peak plus the source's DC draw, and every element's width is its
coefficient times the unit width, one finger a unit. The script checks that
the netlists carry those widths, that the index and the supply budget hold,
and prints the operating point of the unit at each corner from the tables.
The write loops' and inverter outputs' time constants follow from the same
tables and the loads on each net. The headroom table comes from an
operating-point deck of each node at each corner.
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import equations  # noqa: E402
import gmid  # noqa: E402
import ratio_benches  # noqa: E402

ROOT = os.path.dirname(HERE)

# UNIT AND SIGNAL
UNIT_W = 2.0  # um; 2 by 12 um is the smallest trial unit under 1.5 % pooled sigma
UNIT_L = 12.0  # um (design notes, Matching, unit trade)
UNIT_CURRENT = 0.25e-6  # J
PMOS_UNIT_W = 1.5  # um, the sources' unit
PMOS_UNIT_L = 6.0
CASCODE_UNIT_L = 1.5
ATTENUATION = 0.2  # s, input copies 1:5
PEAK_INPUT = 1e-6
PIN_VOLTAGE = 0.3  # highest the input may hold the pin
SOURCE_RESISTANCE = 2e6
INDEX_LIMIT = 0.7
ROUNDED_RIPPLE_DB = 1.1  # 1.0 ideal and a fifth of the error budget

# SUPPLY BUDGET
SUPPLY_LIMIT_UA = 80.0
OVERHEAD_UA = 17.0  # input, output, bias and clock drive
INVERTER_END_UNITS = 8  # each inverter device at nodes 1 and 3
INVERTER_MID_UNITS = 4  # each inverter device at node 2
# source units, as many as the two devices hold, at nodes 1, 3 and 2
INVERTER_UNITS = 2 * (2 * INVERTER_END_UNITS + INVERTER_MID_UNITS)
SWAP_UNITS = 2 * 2 * 3  # continuous parts
SWITCHED_UNITS = 2 * 6  # switched parts


def unit_signals():
    """Peak unit-device signal of each node per unit input current."""
    _, unit = equations.signal_peaks(equations.coefficients())
    return unit


def modulation_index(unit_current=UNIT_CURRENT):
    """Largest signal over bias of a unit device, per node, at full input."""
    peak = PEAK_INPUT + PIN_VOLTAGE / SOURCE_RESISTANCE
    return ATTENUATION * peak * unit_signals() / unit_current


def element_sizes():
    """Coefficient and unit count of every element array, keyed by name.

    ngspice picks a BSIM4 bin by the whole W, not W/nf, so a multi-finger
    device does not scale like its unit. Every element is a number of
    one-finger units instead, and a coefficient is rounded to whole units.
    """
    c = equations.coefficients()
    return {name: (value, max(1, round(value)))
            for name, value in (("a1", c["a1"]), ("aL", c["aL"]), ("b", c["b13"]),
                                ("swap", 2.0), ("switched", 1.0),
                                ("inverter", float(INVERTER_END_UNITS)), ("inverter_mid", float(INVERTER_MID_UNITS)))}


def rounded_coefficients():
    """The difference-equation coefficients with every element in whole units."""
    c = dict(equations.coefficients())
    sizes = element_sizes()
    c["a1"] = c["a3"] = float(sizes["a1"][1])
    c["aL"] = float(sizes["aL"][1])
    c["b13"] = c["b31"] = float(sizes["b"][1])
    return c


def total_units():
    sizes = element_sizes()
    memories = 4 * sizes["a1"][1] + 2 * sizes["aL"][1]
    cross = 4 * sizes["b"][1]
    return memories + cross + SWAP_UNITS + SWITCHED_UNITS + INVERTER_UNITS


def supply_estimate_ua(unit_current=UNIT_CURRENT):
    # every unit's bias comes once from vdd through its node's source
    return total_units() * unit_current * 1e6 + OVERHEAD_UA


def netlist_units(cell, prefix):
    """Unit geometry of every device named by the prefix, once for each of its m copies."""
    path = os.path.join(ROOT, "spice", f"{cell}.sp")
    pattern = re.compile(rf"^{prefix}\d+$", re.IGNORECASE)
    try:
        with open(path) as handle:
            units = ratio_benches.parse_subcircuit(handle.read(), cell, path)
    except ratio_benches.CellError as error:
        raise SystemExit(f"size: {error}") from None
    devices = []
    for name, words in units.items():
        if pattern.match(name):
            line = " ".join(words)
            width = re.search(r"\bw=([0-9.]+)", line, re.IGNORECASE)
            length = re.search(r"\bl=([0-9.]+)", line, re.IGNORECASE)
            fingers = re.search(r"\bnf=([0-9]+)", line, re.IGNORECASE)
            devices.append((float(width.group(1)), float(length.group(1)),
                            int(fingers.group(1)) if fingers else 1))
    return devices


def check_netlists(sizes):
    """Element arrays in the netlists against the unit counts."""
    failures = []
    for cell, prefix, element in (("node_end", "XMA", "a1"), ("node_end", "XMB", "a1"),
                                  ("node_mid_core", "XMA", "aL"), ("node_mid_core", "XMB", "aL"),
                                  ("node_end", "XXA", "b"), ("node_end", "XXB", "b"),
                                  ("node_end", "XRP", "swap"), ("node_end", "XRQ", "swap"),
                                  ("node_mid_core", "XBP", "swap"), ("node_mid_core", "XBQ", "swap"),
                                  ("node_end", "XIA", "inverter"), ("node_end", "XIB", "inverter"),
                                  ("node_mid", "XIA", "inverter_mid"), ("node_mid", "XIB", "inverter_mid")):
        units = sizes[element][1]
        devices = netlist_units(cell, prefix)
        if len(devices) != units:
            failures.append(f"{cell} {prefix}: {len(devices)} devices, sized {units} units")
        for width, length, fingers in devices:
            if (width, length, fingers) != (UNIT_W, UNIT_L, 1):
                failures.append(f"{cell} {prefix}: w={width} l={length} nf={fingers} is not the unit")
    # each PMOS source is as many PMOS units as it feeds sink units, each behind a cascode unit
    node_end_sinks = 2 * sizes["a1"][1] + 2 * sizes["swap"][1] + 4 * sizes["switched"][1] + 2 * sizes["b"][1]
    node_mid_sinks = 2 * sizes["aL"][1] + 2 * sizes["swap"][1] + 4 * sizes["switched"][1]
    for cell, source, cascode, units in (("node_end", "XPB", "XPC", node_end_sinks),
                                         ("node_mid", "XPB", "XPC", node_mid_sinks),
                                         ("node_end", "XIP", "XIPC", 2 * sizes["inverter"][1]),
                                         ("node_mid", "XIP", "XIPC", 2 * sizes["inverter_mid"][1])):
        for prefix, geometry in ((source, (PMOS_UNIT_W, PMOS_UNIT_L, 1)), (cascode, (PMOS_UNIT_W, CASCODE_UNIT_L, 1))):
            devices = netlist_units(cell, prefix)
            if len(devices) != units:
                failures.append(f"{cell} {prefix}: {len(devices)} devices for {units} sink units")
            if any(device != geometry for device in devices):
                failures.append(f"{cell} {prefix}: not the unit {geometry[0]:g} by {geometry[1]:g} um")
    for cell, device in (("node_end", "XGTA"), ("node_mid", "XB1A")):
        path = os.path.join(ROOT, "spice", f"{cell}.sp")
        with open(path) as handle:
            line = next((line for line in handle if line.split() and line.split()[0] == device), "")
        if f"w={UNIT_W:g} l={UNIT_L:g} " not in line or "nf=" in line:
            failures.append(f"{cell} {device}: not one unit")
    return failures


# TIME CONSTANTS
# level over bias of the memory or of the inverter's diode, which is at 0.3 when the memory is at 1.7
TIMING_LEVELS = (1.0, 0.3)
Y_BUDGET_NS = 55.0  # y at 0.3 of bias at fast_hot
MIM_AREA_CAP = 2e-15  # F/um2, the kit's sw_cap_mim_ca at nominal
MIM_GROWTH = 0.15  # um on each side, its sw_cap_mim_dw
WIRE_N = 10e-15  # the cells' CWN
WIRE_Y = 8e-15 + 5e-15  # CWY and the tracked hold net's CWTA


def cell_device(cell, name):
    path = os.path.join(ROOT, "spice", f"{cell}.sp")
    with open(path) as handle:
        return ratio_benches.parse_subcircuit(handle.read(), cell, path)[name]


def hold_cap(cell):
    """The hold cap of a node cell from its drawn size, in F."""
    line = " ".join(cell_device(cell, "XCTA"))
    width = float(re.search(r"\bw=([0-9.]+)", line).group(1))
    length = float(re.search(r"\bl=([0-9.]+)", line).group(1))
    return MIM_AREA_CAP * (width + MIM_GROWTH) * (length + MIM_GROWTH)


def timing_nodes(sizes):
    """Per node: memory units, other unit gates on the node net, inverter units, unit gates
    on y and the tracked hold net, and the hold cap."""
    return (
        # n: own swapped part; y: own switched part on the hold net, node 2's b-c pair
        ("1,3", sizes["a1"][1], sizes["swap"][1], sizes["inverter"][1],
         sizes["switched"][1] + sizes["swap"][1], hold_cap("node_end")),
        # n: the swapped parts of nodes 1 and 3; y: their switched parts on the hold net
        ("2", sizes["aL"][1], 2 * sizes["swap"][1], sizes["inverter_mid"][1],
         2 * sizes["switched"][1], hold_cap("node_mid")),
    )


def time_constants(table, sizes):
    """Write loop C_n / gm of the memory and inverter output C_y / gm of its diode, in s,
    per node and level. Every unit gate on a net sits at the current of the device that
    sets the net's voltage. Switches and junctions are left out."""
    rows = []
    for node, memory, net_gates, inverter, y_gates, cap in timing_nodes(sizes):
        for level in TIMING_LEVELS:
            # the memory's level for the write loop, the diode's for y
            current = level * UNIT_CURRENT
            gm = gmid.lookup(table, id=current, column="gm_id") * current
            cgg = gmid.lookup(table, id=current, column="cgg")
            write = ((memory + net_gates + inverter) * cgg + WIRE_N) / (memory * gm)
            output = ((inverter + y_gates) * cgg + cap + WIRE_Y) / (inverter * gm)
            rows.append((node, level, write, output))
    return rows


# HEADROOM
# memory current over its bias; 0.3 and 1.7 are the trough bench's steps
LEVELS = (0.3, 1.0, 1.7)
HEADROOM_NODES = (("1,3", "node_end", "node_end"), ("2", "node_mid", "node_mid_core"))
HEADROOM_BUDGET = 0.1  # V on every saturated device at slow_cold
HEADROOM_NETS = ("pb", "pc", "nc", "pbs", "n", "s", "yps", "y", "sy")
HEADROOM_DEVICES = (  # label, cell of the device, group, polarity
    ("source", "node", "XPB", "pfet"), ("source_cascode", "node", "XPC", "pfet"),
    ("summing_cascode", "node", "XNC", "nfet"), ("memory", "memory", "XMA", "nfet"),
    ("inverter_source", "node", "XIP", "pfet"), ("inverter_source_cascode", "node", "XIPC", "pfet"),
    ("inverter_cascode", "node", "XIC", "nfet"), ("inverter_input", "node", "XIA", "nfet"),
    ("inverter_diode", "node", "XIB", "nfet"))

# the sign-off's corners: the kit's continuous models, its process, rescap set, temperature and supply
HEADROOM_CORNERS = {
    "tt": ("tt", "nom", "typical", 27, 1.8),
    "slow_cold": ("ss", "high", "high", -20, 1.62),
    "fast_hot": ("ff", "low", "low", 105, 1.98),
}
MODELS = "sky130A/libs.tech/combined"

HEADROOM_DECK = """\
* node headroom at {corner}, written by tools/size.py
{models}
.temp {temp}
.param vdd={vdd}
.include {root}/spice/bias_tree.sp
vdd vdd 0 {{vdd}}
vss vss 0 0
vw w 0 {{vdd}}
ven bias_en 0 {{vdd}}
venb bias_enb 0 0
iref vdd iref 1u
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree
{body}
.control
set num_threads=1
op
{report}
rusage totiter
.endc
.end
"""


def model_lines(corner):
    process, parameters, rescap, _, _ = HEADROOM_CORNERS[corner]
    folder = pathlib.Path(os.environ["PDK_ROOT"]) / MODELS
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{parameters}.spice",
             f"continuous/parameters_cap_{parameters}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    switches = ["MC_MM_SWITCH=0", "MC_PR_SWITCH=0", "corner_factor=1", "process_mc_factor=1", "mismatch_factor=1"]
    return "\n".join([f".param {switch}" for switch in switches] + [f".include {folder / name}" for name in files])


def instance(cells, cell, prefix):
    """The device line itself, or its first unit."""
    return ratio_benches.instances(cells, cell, prefix)[0]


def headroom_copy(deck, cells, node_cell, memory_cell, copy, level):
    """One node at a memory level: its source and cascodes, the writing memory diode-connected
    through its write switch, the other sinks as one current that scales with a source unit,
    and the inverter with its input device on the node net."""
    n, s, pbs = f"n_{copy}", f"s_{copy}", f"pbs_{copy}"
    y, sy, yps = f"y_{copy}", f"sy_{copy}", f"yps_{copy}"
    source = ratio_benches.group(cells, node_cell, "XPB")
    memory = ratio_benches.group(cells, memory_cell, "XMA")
    for name in source:
        deck.mosfet(node_cell, name, "h", copy, pbs, "pb", "vdd", "vdd")
    for name in ratio_benches.instances(cells, node_cell, "XPC"):
        deck.mosfet(node_cell, name, "h", copy, n, "pc", pbs, "vdd", ratioed=False)
    deck.mosfet(node_cell, "XNC", "h", copy, n, "nc", s, "vss", ratioed=False)
    deck.mosfet(memory_cell, "XSA", "h", copy, n, "w", f"ga_{copy}", "vss", ratioed=False)
    for name in memory:
        deck.mosfet(memory_cell, name, "h", copy, s, f"ga_{copy}", "vss", "vss")

    deck.mosfet(node_cell, instance(cells, node_cell, "XPB"), "unit", copy, f"unit_{copy}", "pb", "vdd", "vdd")
    deck.add(f"eunit_{copy} unit_hold_{copy} 0 {pbs} 0 1")
    deck.add(f"vunit_{copy} unit_{copy} unit_hold_{copy} 0")
    deck.add(f"frest_{copy} {s} 0 vunit_{copy} {len(source) - len(memory) * level:g}")

    for name in ratio_benches.group(cells, node_cell, "XIP"):
        deck.mosfet(node_cell, name, "h", copy, yps, "pb", "vdd", "vdd")
    for name in ratio_benches.instances(cells, node_cell, "XIPC"):
        deck.mosfet(node_cell, name, "h", copy, y, "pc", yps, "vdd", ratioed=False)
    deck.mosfet(node_cell, "XIC", "h", copy, y, "nc", sy, "vss", ratioed=False)
    for name in ratio_benches.group(cells, node_cell, "XIA"):
        deck.mosfet(node_cell, name, "h", copy, sy, n, "vss", "vss")
    for name in ratio_benches.group(cells, node_cell, "XIB"):
        deck.mosfet(node_cell, name, "h", copy, sy, y, "vss", "vss")


def headroom_report(cells, node_cell, memory_cell, copy):
    lines = []
    for net in HEADROOM_NETS:
        name = net if net in ("pb", "pc", "nc") else f"{net}_{copy}"
        lines.append(f"let value = v({name})")
        lines.append(f'echo "{copy} net {net} = $&value"')
    for label, where, prefix, polarity in HEADROOM_DEVICES:
        cell = node_cell if where == "node" else memory_cell
        device = f"@m.xh_{instance(cells, cell, prefix).lower()}_{copy}.msky130_fd_pr__{polarity}_01v8"
        lines.append(f"let value = abs({device}[vds])")
        lines.append(f'echo "{copy} vds {label} = $&value"')
        lines.append(f"let value = abs({device}[vdsat])")
        lines.append(f'echo "{copy} vdsat {label} = $&value"')
    return lines


def headroom(folder):
    """Node nets and each device's drain voltage over its saturation voltage, from an
    operating-point deck at every corner and memory level. Returns rows and failures."""
    cells = ratio_benches.read_cells(os.path.join(ROOT, "spice"))
    work = pathlib.Path(folder) / "headroom"
    work.mkdir(parents=True, exist_ok=True)
    # the kit's models read the 1e-6 scale only in this compatibility mode
    (work / ".spiceinit").write_text("set ngbehavior=hsa\n")
    rows, failures = [], []
    for corner, (_, _, _, temp, vdd) in HEADROOM_CORNERS.items():
        deck = ratio_benches.Deck(cells)
        report, copies = [], []
        for node, node_cell, memory_cell in HEADROOM_NODES:
            for level in LEVELS:
                copy = f"{node.replace(',', '')}_{round(level * 10)}"
                headroom_copy(deck, cells, node_cell, memory_cell, copy, level)
                report += headroom_report(cells, node_cell, memory_cell, copy)
                copies.append((node, level, copy))
        text = HEADROOM_DECK.format(corner=corner, models=model_lines(corner), temp=temp, vdd=vdd, root=ROOT,
                                    body=deck.text(), report="\n".join(report))
        (work / f"{corner}.sp").write_text(text)
        result = subprocess.run(["ngspice", "-b", f"{corner}.sp"], cwd=work, capture_output=True, text=True)
        (work / f"{corner}.log").write_text(result.stdout + result.stderr)
        values = {}
        for line in result.stdout.splitlines():
            match = re.match(r"^(\S+) (net|vds|vdsat) (\S+) = (\S+)$", line.strip())
            if match:
                values[match.group(1, 2, 3)] = float(match.group(4))
        if result.returncode != 0 or not values:
            failures.append(f"headroom deck failed at {corner}, see {work / corner}.log")
            continue
        for node, level, copy in copies:
            nets = {net: values.get((copy, "net", net), math.nan) for net in HEADROOM_NETS}
            devices = {label: (values.get((copy, "vds", label), math.nan), values.get((copy, "vdsat", label), math.nan))
                       for label, *_ in HEADROOM_DEVICES}
            rows.append((corner, node, level, nets, devices))
    return rows, failures


def print_headroom(rows):
    print("\nheadroom from an operating-point deck at each corner's supply (written under the tables' folder)")
    print("the node in its write phase, memory diode-connected at the level given, the inverter's")
    print("input device on the node net, nets in V")
    print("corner     node level " + " ".join(f"{net:>5s}" for net in HEADROOM_NETS))
    for corner, node, level, nets, _ in rows:
        print(f"{corner:10s} {node:4s} {level:5.1f} " + " ".join(f"{nets[net]:5.3f}" for net in HEADROOM_NETS))

    print("\n|vds| / vdsat in V at the trough, bias and peak, and the least margin |vds| - vdsat")
    print(f"({HEADROOM_BUDGET * 1e3:g} mV is the budget at slow_cold, marked where short)")
    print("corner     node device                        0.3          1.0          1.7   margin")
    failures = []
    table = {}
    for corner, node, level, _, devices in rows:
        for label, values in devices.items():
            table.setdefault((corner, node, label), {})[level] = values
    for (corner, node, label), levels in table.items():
        margin = min(vds - vdsat for vds, vdsat in levels.values())
        cells = "  ".join(f"{levels[level][0]:5.3f}/{levels[level][1]:5.3f}" for level in LEVELS)
        short = " short" if corner == "slow_cold" and margin < HEADROOM_BUDGET else ""
        print(f"{corner:10s} {node:4s} {label:24s} {cells}  {margin:6.3f}{short}")
        if not margin > 0:
            failures.append(f"{corner} node {node}: {label} out of saturation")
    return failures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("tables", help="folder of gm/ID tables from gmid.py")
    arguments = parser.parse_args(argv)
    failures = []

    index = modulation_index()
    print("node  unit_peak_per_input  modulation_index")
    for node, (peak, value) in enumerate(zip(unit_signals(), index), 1):
        print(f"{node:4d}  {peak:19.4f}  {value:16.3f}")
    if max(index) > INDEX_LIMIT:
        failures.append(f"modulation index {max(index):.3f} over {INDEX_LIMIT}")

    print("\nelement       coefficient  units  error_pct")
    sizes = element_sizes()
    for name, (value, units) in sizes.items():
        print(f"{name:13s} {value:11.3f} {units:6d} {100 * (units / value - 1):9.2f}")
    failures += check_netlists(sizes)

    # rounding to whole units spends part of the 0.5 dB error budget of the ripple
    rounded = rounded_coefficients()
    band = np.linspace(0.0, equations.EDGE_HZ, 501)
    gains = np.array([equations.response_db(frequency, rounded) for frequency in band])
    ripple = gains.max() - gains.min()
    _, attenuation = equations.stopband_worst(rounded)
    print(f"\nwhole units: ripple {ripple:.3f} dB, stopband {attenuation:.2f} dB")
    if ripple > ROUNDED_RIPPLE_DB:
        failures.append(f"ripple {ripple:.3f} dB in whole units, over {ROUNDED_RIPPLE_DB}")

    supply = supply_estimate_ua()
    print(f"\nunits {total_units():.1f}, supply estimate {supply:.1f} uA (limit {SUPPLY_LIMIT_UA})")
    if supply > SUPPLY_LIMIT_UA:
        failures.append(f"supply estimate {supply:.1f} uA over {SUPPLY_LIMIT_UA}")

    print("\ncorner     Vgs_at_J  gm/ID  gm_uS  Cgg_fF  C/gm_ns")
    timing = {}
    for corner in gmid.CORNERS:
        table = os.path.join(arguments.tables, f"nmos_unit_{corner}.csv")
        if not os.path.isfile(table):
            failures.append(f"no table {table}")
            continue
        vgs = gmid.lookup(table, id=UNIT_CURRENT, column="vgs")
        ratio = gmid.lookup(table, id=UNIT_CURRENT, column="gm_id")
        cgg = gmid.lookup(table, id=UNIT_CURRENT, column="cgg")
        gm = ratio * UNIT_CURRENT
        print(f"{corner:10s} {vgs:8.3f} {ratio:6.1f} {gm * 1e6:6.2f} {cgg * 1e15:7.1f} {cgg / gm * 1e9:8.2f}")
        if not math.isfinite(cgg) or cgg <= 0:
            failures.append(f"{corner}: no gate capacitance in the table")
        timing[corner] = time_constants(table, sizes)

    print("\ntime constants in ns: the write loop, C on the node net over the memory's gm, and the")
    print("inverter output, C on y over its diode's gm, at bias and at the trough, where the memory")
    print(f"or the diode is at 0.3 of bias (y's budget {Y_BUDGET_NS:g} ns at fast_hot, marked where over)")
    print("corner     node  write_1.0  write_0.3  y_1.0  y_0.3")
    for corner, rows in timing.items():
        for node in dict.fromkeys(row[0] for row in rows):
            values = {level: (write, output) for name, level, write, output in rows if name == node}
            over = " over" if corner == "fast_hot" and values[0.3][1] * 1e9 > Y_BUDGET_NS else ""
            print(f"{corner:10s} {node:4s} {values[1.0][0] * 1e9:10.1f} {values[0.3][0] * 1e9:10.1f} "
                  f"{values[1.0][1] * 1e9:6.1f} {values[0.3][1] * 1e9:6.1f}{over}")

    if "PDK_ROOT" not in os.environ:
        failures.append("PDK_ROOT is not set, no headroom table")
    else:
        rows, deck_failures = headroom(arguments.tables)
        failures += deck_failures + print_headroom(rows)

    for failure in failures:
        print(f"size: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Sizes of the filter's unit-device arrays, from the coefficients and gm/ID tables.

Every element is an array of one unit NMOS (W = 1.5 um, L = 3 um) at the
unit current J. All three nodes share the unit, because the swapped pairs
join them. The unit current is set by the largest modulation index of any
node at 1 uA peak plus the source's DC draw, and every element's width is its
coefficient times the unit width, one finger a unit. The script checks that
the netlists carry those widths, that the index and the supply budget hold,
and prints the operating point of the unit at each corner from the tables.
"""

import argparse
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import equations  # noqa: E402
import gmid  # noqa: E402
import ratio_benches  # noqa: E402

ROOT = os.path.dirname(HERE)

# UNIT AND SIGNAL
UNIT_W = 1.5  # um, inside the 1 to 3 um bin
UNIT_L = 3.0  # um, inside the 2 to 4 um bin
UNIT_CURRENT = 0.25e-6  # J
ATTENUATION = 0.2  # s, input copies 1:5
PEAK_INPUT = 1e-6
PIN_VOLTAGE = 0.3  # highest the input may hold the pin
SOURCE_RESISTANCE = 2e6
INDEX_LIMIT = 0.7
ROUNDED_RIPPLE_DB = 1.1  # 1.0 ideal and a fifth of the error budget

# SUPPLY BUDGET
SUPPLY_LIMIT_UA = 80.0
OVERHEAD_UA = 17.0  # input, output, bias and clock drive
INVERTER_UNITS = 3 * 6  # two 2-unit devices and 4 units of source a node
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
                                ("swap", 2.0), ("switched", 1.0), ("inverter", 2.0))}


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
                                  ("node_end", "XIA", "inverter"), ("node_mid", "XIB", "inverter")):
        units = sizes[element][1]
        devices = netlist_units(cell, prefix)
        if len(devices) != units:
            failures.append(f"{cell} {prefix}: {len(devices)} devices, sized {units} units")
        for width, length, fingers in devices:
            if (width, length, fingers) != (UNIT_W, UNIT_L, 1):
                failures.append(f"{cell} {prefix}: w={width} l={length} nf={fingers} is not the unit")
    for cell, device in (("node_end", "XGTA"), ("node_mid", "XB1A")):
        path = os.path.join(ROOT, "spice", f"{cell}.sp")
        with open(path) as handle:
            line = next((line for line in handle if line.split() and line.split()[0] == device), "")
        if f"w={UNIT_W:g} l={UNIT_L:g} " not in line or "nf=" in line:
            failures.append(f"{cell} {device}: not one unit")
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

    print("\nelement  coefficient  units  error_pct")
    sizes = element_sizes()
    for name, (value, units) in sizes.items():
        print(f"{name:8s} {value:11.3f} {units:6d} {100 * (units / value - 1):9.2f}")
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

    for failure in failures:
        print(f"size: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())

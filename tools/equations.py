#!/usr/bin/env python3
import sys

import numpy as np

# LADDER PROTOTYPE
ELEMENTS = {
    "R1": 1.0,
    "R3": 1.0,
    "C1": 1.7726,
    "C3": 1.7726,
    "L2": 0.8015,
    "C2": 0.3216,
}

CLOCK_HZ = 1e6
EDGE_HZ = 50e3
PHASE_S = 0.5 / CLOCK_HZ  # every phase is one sample
NODES = 3

# Terms of the node equations as (node, variable, kind, coefficient).
# A "sum" term is a capacitor, a(x + p), and a "difference" term is a
# transconductor, g(x - p), both in the modulated domain. Node 3 is held
# inverted, which is where the signs of the couplings come from.
TERMS = (
    (0, 0, "sum", "a1"),
    (0, 0, "difference", "g1"),
    (0, 1, "difference", "t12"),
    (0, 2, "sum", "b13"),
    (1, 1, "sum", "aL"),
    (1, 0, "difference", "t21"),
    (1, 2, "difference", "t23"),
    (2, 2, "sum", "a3"),
    (2, 2, "difference", "g3"),
    (2, 1, "difference", "t32"),
    (2, 0, "sum", "b31"),
)

CAPACITORS = ("a1", "aL", "a3")  # the memory element of each node


def clock_period():
    return 2 * np.pi * EDGE_HZ / CLOCK_HZ


def phase_interval():
    return 2 * np.pi * EDGE_HZ * PHASE_S


def coefficients(elements=ELEMENTS):
    interval = phase_interval()
    coupling = 2 * elements["C2"] / interval
    return {
        "a1": 2 * (elements["C1"] + elements["C2"]) / interval,
        "a3": 2 * (elements["C3"] + elements["C2"]) / interval,
        "aL": 2 * elements["L2"] / interval,
        "b13": coupling,
        "b31": coupling,
        "g1": 1 / elements["R1"],
        "g3": 1 / elements["R3"],
        "t12": 1.0,
        "t21": -1.0,
        "t23": -1.0,
        "t32": 1.0,
        "gin": 1.0,
        "gout": -1 / elements["R3"],
    }


def gains(coefficients, errors=None):
    errors = errors or {}
    unknown = set(errors) - set(coefficients)
    if unknown:
        raise KeyError(f"no element named {', '.join(sorted(unknown))}")
    return {name: value * (1 + errors.get(name, 0.0)) for name, value in coefficients.items()}


def matrices(gain):
    """Return (present, previous) so that present @ x + previous @ p = gin * u * e1."""
    present = np.zeros((NODES, NODES))
    previous = np.zeros((NODES, NODES))
    for node, variable, kind, name in TERMS:
        present[node, variable] += gain[name]
        previous[node, variable] += gain[name] if kind == "sum" else -gain[name]
    return present, previous


# FREQUENCY RESPONSE
def node_response(frequency, coefficients, errors=None):
    """Node samples per unit input current at a real frequency in Hz.

    The modulator moves a real tone at f to the modulated domain's -z, so the
    modulated equations are evaluated at z = -exp(j 2 pi f Ts) with Ts = 0.5 us.
    The magnitudes are those of the modulated node samples, which equal those
    of the demodulated ones.
    """
    gain = gains(coefficients, errors)
    present, previous = matrices(gain)
    delay = 1 / -np.exp(2j * np.pi * frequency * PHASE_S)
    source = np.zeros(NODES, complex)
    source[0] = gain["gin"]
    return np.linalg.solve(present + delay * previous, source), delay, gain


def response(frequency, coefficients, errors=None):
    """Demodulated output current over input current at a frequency in Hz."""
    nodes, delay, gain = node_response(frequency, coefficients, errors)
    return gain["gout"] * (1 - delay) * nodes[2]


def response_db(frequency, coefficients, errors=None):
    return 20 * np.log10(abs(response(frequency, coefficients, errors)))


def poles(coefficients, errors=None):
    """Poles of the real filter in z at the 2 MHz phase rate."""
    present, previous = matrices(gains(coefficients, errors))
    return -np.linalg.eigvals(-np.linalg.solve(present, previous))


def slowest_time_constant(coefficients):
    radius = np.abs(poles(coefficients)).max()
    return -PHASE_S / np.log(radius)


def _refine(function, low, high, points=201, rounds=6):
    for _ in range(rounds):
        grid = np.linspace(low, high, points)
        values = [function(f) for f in grid]
        index = int(np.argmin(values))
        low, high = grid[max(index - 1, 0)], grid[min(index + 1, points - 1)]
    return grid[index], values[index]


def notch_frequency(coefficients, low=60e3, high=140e3):
    frequency, _ = _refine(lambda f: abs(response(f, coefficients)), low, high)
    return frequency


def stopband_worst(coefficients, low=100e3, high=450e3):
    """Return (frequency, attenuation in dB relative to DC) of the largest stopband gain."""
    frequency, value = _refine(lambda f: -abs(response(f, coefficients)), low, high, points=701)
    return frequency, 20 * np.log10(abs(response(0.0, coefficients)) / -value)


def signal_peaks(coefficients, high=EDGE_HZ, points=1001):
    """Peak node signals per unit input current from DC to the passband edge.

    The memory peak of node k is max a_k |x_k / u|, the current that the
    node's capacitor memory holds. The unit peak is max |x_k / u|, the current
    in a device of unit gain that copies the node.
    """
    samples = np.array([np.abs(node_response(f, coefficients)[0]) for f in np.linspace(0, high, points)])
    unit = samples.max(axis=0)
    memory = unit * np.array([coefficients[name] for name in CAPACITORS])
    return memory, unit


# TIME DOMAIN
def simulate(u, coefficients, errors=None, swap=False):
    """Step the node equations one phase at a time.

    u holds the real input current, one sample a phase, and the return value
    is the demodulated output current a phase. The modulator and demodulator
    invert even phases alike. errors maps an element name (a key of
    coefficients) to its relative gain error. With swap the error of every
    element changes sign on alternate phases, as for an element whose two
    halves exchange places each phase.
    """
    u = np.asarray(u, float)
    errors = errors or {}
    parities = []
    for parity in (0, 1):
        sign = -1.0 if swap and parity else 1.0
        gain = gains(coefficients, {name: sign * value for name, value in errors.items()})
        present, previous = matrices(gain)
        parities.append((np.linalg.inv(present), previous, gain["gin"], gain["gout"]))

    nodes = np.zeros(NODES)
    output = np.empty(len(u))
    source = np.zeros(NODES)
    for index, value in enumerate(u):
        inverse, previous, gin, gout = parities[index % 2]
        modulation = -1.0 if index % 2 else 1.0
        source[0] = gin * modulation * value
        present = inverse @ (source - previous @ nodes)
        output[index] = modulation * gout * (present[2] - nodes[2])
        nodes = present
    return output


def tone_gain(output, frequency, periods):
    """Complex gain of a unit cosine input from the last whole periods of output."""
    count = int(round(periods / (frequency * PHASE_S)))
    time = np.arange(len(output))[-count:] * PHASE_S
    basis = np.exp(2j * np.pi * frequency * time)
    return 2 * np.mean(output[-count:] * basis.conj())


# REPORT
def figures(elements=ELEMENTS):
    values = coefficients(elements)
    dc = response(0.0, values)
    worst, attenuation = stopband_worst(values)
    memory, unit = signal_peaks(values)
    result = {
        "clock_period_normalised": clock_period(),
        "phase_interval_normalised": phase_interval(),
        "a1": values["a1"],
        "a3": values["a3"],
        "aL": values["aL"],
        "b": values["b13"],
        "g1": values["g1"],
        "g3": values["g3"],
        "dc_gain_db": 20 * np.log10(abs(dc)),
        "dc_gain_sign": np.sign(dc.real),
        "droop_25k_db": 20 * np.log10(abs(response(25e3, values) / dc)),
        "droop_50k_db": 20 * np.log10(abs(response(50e3, values) / dc)),
        "notch_khz": notch_frequency(values) / 1e3,
        "stopband_attenuation_db": attenuation,
        "stopband_worst_khz": worst / 1e3,
        "slowest_pole_us": slowest_time_constant(values) * 1e6,
    }
    for node in range(NODES):
        result[f"memory_peak_node{node + 1}"] = memory[node]
    for node in range(NODES):
        result[f"unit_peak_node{node + 1}"] = unit[node]
    return result


def main():
    for name, value in figures().items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

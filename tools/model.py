#!/usr/bin/env python3
import argparse
import dataclasses
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import equations  # noqa: E402
import ratio_benches  # noqa: E402

PHASE_S = equations.PHASE_S
NODES = 3
OUTPUT_GAIN = 2.0  # nominal output over -G3(x3 - p3), for a DC gain of 0 dB
QUIESCENT_A = 2e-6

# Systematic ratio errors sit a few 0.1 % from zero, so a figure beyond this is a
# bench that lost its operating point, never an element error.
LARGEST_MEAN_PCT = 20.0


class ModelError(Exception):
    pass


# COEFFICIENTS
def nominal_coefficients():
    values = equations.coefficients()
    return {
        "a1": values["a1"],
        "a3": values["a3"],
        "aL": values["aL"],
        "b": values["b13"],
        "G1": values["g1"],
        "G3": values["g3"],
    }


# ELEMENT ERRORS
@dataclasses.dataclass
class Errors:
    """Relative gain errors of the device groups, all zero for the nominal filter.

    Every array has the node (0 to 2) and the device as its last two axes, and
    may carry leading axes for a batch of draws.
    memory: memory A, memory B
    hold: held-sample gain error of memory A, memory B
    inverter: XIA, XIB
    pair: continuous parts P, Q (XRP, XRQ at nodes 1 and 3, XBP, XBQ at node 2)
    switched: XGTA, XGTB, XAMA, XAMB (nodes 1 and 3), XB1A, XB1B, XC3A, XC3B (node 2)
    cross: C2 pair XXA, XXB on the other end node's memory gates (node 2 unused)
    gate: residue of the swapped pair's gates at the sample, as a fraction of the
        step from the net each left to the net it joined: P in ph1, P in ph2,
        Q in ph1, Q in ph2 (swapping on only)
    """

    memory: np.ndarray = None
    hold: np.ndarray = None
    inverter: np.ndarray = None
    pair: np.ndarray = None
    switched: np.ndarray = None
    cross: np.ndarray = None
    gate: np.ndarray = None
    input: np.ndarray = 0.0
    output: np.ndarray = 0.0
    coefficients: dict = None

    SHAPES = {"memory": 2, "hold": 2, "inverter": 2, "pair": 2, "switched": 4, "cross": 2, "gate": 4}

    def __post_init__(self):
        for name, width in self.SHAPES.items():
            value = getattr(self, name)
            value = np.zeros((NODES, width)) if value is None else np.array(value, float)
            if value.shape[-2:] != (NODES, width):
                raise ModelError(f"{name} errors need shape (..., {NODES}, {width}), got {value.shape}")
            setattr(self, name, value)
        self.input = np.array(self.input, float)
        self.output = np.array(self.output, float)
        coefficients = nominal_coefficients()
        coefficients.update(self.coefficients or {})
        unknown = set(coefficients) - set(nominal_coefficients())
        if unknown:
            raise ModelError(f"no coefficient named {', '.join(sorted(unknown))}")
        self.coefficients = coefficients

    def copy(self):
        return dataclasses.replace(
            self, **{name: np.array(getattr(self, name)) for name in (*self.SHAPES, "input", "output")},
            coefficients=dict(self.coefficients))

    def batch_shape(self):
        shapes = [getattr(self, name).shape[:-2] for name in self.SHAPES]
        shapes += [self.input.shape, self.output.shape]
        return np.broadcast_shapes(*shapes)


def nominal():
    return Errors()


# DIFFERENCE EQUATIONS
def _nets(x, p, q, errors, swap):
    """Memory gates, track-and-hold nets and inverter output of every node in phase q.

    Phase 0 is ph1: memory A writes and track-and-hold net a follows the
    inverter. The inverter's roles and the continuous parts keep their phase-0
    places when swapping is off.
    """
    now = q if swap else 0
    before = 1 - q if swap else 0
    nets = []
    for node in range(NODES):
        inverter = 1 + errors.inverter[..., node, :]
        hold = 1 + errors.hold[..., node, :]
        ratio = [inverter[..., 0] / inverter[..., 1], inverter[..., 1] / inverter[..., 0]]
        y = -ratio[now] * x[node]
        held_y = -ratio[before] * p[node]
        if q == 0:
            gates = (x[node], hold[..., 1] * p[node])
            tracks = (y, held_y)
        else:
            gates = (hold[..., 0] * p[node], x[node])
            tracks = (held_y, y)
        nets.append((gates, tracks, y))
    return nets


def residuals(x, p, u, q, errors, swap):
    """The three node equations in sink form, each zero when x is the present sample."""
    c = errors.coefficients
    a1, a3, aL, b, G1, G3 = c["a1"], c["a3"], c["aL"], c["b"], c["G1"], c["G3"]
    nets = _nets(x, p, q, errors, swap)
    (g1a, g1b), (t1a, t1b), y1 = nets[0]
    (g2a, g2b), (t2a, t2b), _ = nets[1]
    (g3a, g3b), (t3a, t3b), y3 = nets[2]
    x1, x2, x3 = x
    p1, p2, p3 = p
    k = lambda group, node, device: 1 + getattr(errors, group)[..., node, device]  # noqa: E731
    own = q if swap else 0
    far = 1 - own
    m = 1 - 2 * q

    # each pair gate ends the phase short of its net by the residue of the step from the net it left
    def gate(node, device, now, left):
        residue = errors.gate[..., node, 2 * device + q] if swap else 0.0
        return now + residue * (left - now)

    # the held track-and-hold net is the inverter output of the phase before
    held_y1, held_y3 = (t1b, t3b) if q == 0 else (t1a, t3a)
    node1 = (a1 * (k("memory", 0, 0) * g1a + k("memory", 0, 1) * g1b)
             + G1 * (2 * k("pair", 0, own) * gate(0, own, x1, p2) + k("switched", 0, 0) * t1a + k("switched", 0, 1) * t1b)
             + (2 * k("pair", 0, far) * gate(0, far, x2, p1) + k("switched", 0, 2) * t2a + k("switched", 0, 3) * t2b)
             + b * (k("cross", 0, 0) * g3a + k("cross", 0, 1) * g3b)
             - (1 + errors.input) * m * u)
    node2 = (aL * (k("memory", 1, 0) * g2a + k("memory", 1, 1) * g2b)
             + (2 * k("pair", 1, own) * gate(1, own, y1, held_y3) + k("switched", 1, 0) * g1a + k("switched", 1, 1) * g1b)
             + (2 * k("pair", 1, far) * gate(1, far, y3, held_y1) + k("switched", 1, 2) * g3a + k("switched", 1, 3) * g3b))
    node3 = (a3 * (k("memory", 2, 0) * g3a + k("memory", 2, 1) * g3b)
             + G3 * (2 * k("pair", 2, own) * gate(2, own, x3, p2) + k("switched", 2, 0) * t3a + k("switched", 2, 1) * t3b)
             + (2 * k("pair", 2, far) * gate(2, far, x2, p3) + k("switched", 2, 2) * t2a + k("switched", 2, 3) * t2b)
             + b * (k("cross", 2, 0) * g1a + k("cross", 2, 1) * g1b))
    return node1, node2, node3


def output(x, p, q, errors, swap):
    """Demodulated output: path M, -(x3 - p3), on ph1 and path P, x3 - p3, on ph2."""
    (g3a, g3b), (t3a, t3b), y3 = _nets(x, p, q, errors, swap)[2]
    path = 2 * y3 + g3a + g3b if q == 0 else 2 * x[2] + t3a + t3b
    return OUTPUT_GAIN * (1 + errors.output) * errors.coefficients["G3"] * path


def _basis(shape):
    zero = np.zeros(shape)
    return [[zero + (row == column) for row in range(NODES)] for column in range(NODES)], [zero] * NODES


def phase_system(q, errors, swap):
    """Matrices of phase q: x = A p + B u and output = C x + D p, batched over draws."""
    shape = errors.batch_shape()
    units, zero = _basis(shape)
    stack = lambda columns: np.stack([np.stack(column, -1) for column in columns], -1)  # noqa: E731
    rest = residuals(zero, zero, 0.0, q, errors, swap)
    present = stack([[r - r0 for r, r0 in zip(residuals(unit, zero, 0.0, q, errors, swap), rest)] for unit in units])
    previous = stack([[r - r0 for r, r0 in zip(residuals(zero, unit, 0.0, q, errors, swap), rest)] for unit in units])
    source = np.stack([r - r0 for r, r0 in zip(residuals(zero, zero, 1.0, q, errors, swap), rest)], -1)
    inverse = np.linalg.inv(present)
    a = -inverse @ previous
    b = -(inverse @ source[..., None])[..., 0]
    c = np.stack([output(unit, zero, q, errors, swap) for unit in units], -1)
    d = np.stack([output(zero, unit, q, errors, swap) for unit in units], -1)
    return a, b, c + 0 * a[..., 0, :], d + 0 * a[..., 0, :]


# TIME DOMAIN
def simulate(u, params=None, swap=True):
    """Output current a phase for input current a phase, both in A, phase 0 on ph1.

    The node samples start at zero. The output is the signal part, without the
    2 uA quiescent current.
    """
    errors = params or nominal()
    if errors.batch_shape():
        raise ModelError("simulate takes one set of errors, not a batch")
    u = np.asarray(u, float)
    if u.ndim != 1 or not np.isfinite(u).all():
        raise ModelError("the input must be a finite sequence, one value a phase")
    systems = [phase_system(q, errors, swap) for q in (0, 1)]
    previous = np.zeros(NODES)
    result = np.empty(len(u))
    for index, value in enumerate(u):
        a, b, c, d = systems[index % 2]
        present = a @ previous + b * value
        result[index] = c @ present + d @ previous
        previous = present
    return result


# FREQUENCY RESPONSE
def response(frequency, params=None, swap=True):
    """Complex gain from an input tone to the output at the same frequency.

    With swapping the filter is periodic in two phases, so it is lifted to a
    system that steps a whole period: s, the samples before ph1, goes to
    s' = A1 (A0 s + B0 u0) + B1 u1. A tone exp(j w k) gives
    [u0, u1] = [1, exp(j w)] exp(j 2 w n), and the output's part at w is half
    of y0 + y1 exp(-j w); the rest falls at w + pi, the image at 1 MHz - f.
    frequency may be an array; the result has the batch shape of params and
    then the frequency's shape.
    """
    errors = params or nominal()
    frequency = np.asarray(frequency, float)
    (a0, b0, c0, d0), (a1, b1, c1, d1) = phase_system(0, errors, swap), phase_system(1, errors, swap)
    batch = a0.shape[:-2]
    period = a1 @ a0
    result = np.empty(batch + frequency.shape, complex)
    identity = np.eye(NODES)
    for index in np.ndindex(frequency.shape):
        w = 2 * np.pi * frequency[index] * PHASE_S
        z = np.exp(2j * w)
        u1 = np.exp(1j * w)
        drive = (a1 @ b0[..., None])[..., 0] + b1 * u1
        state = np.linalg.solve(z * identity - period, drive[..., None])[..., 0]
        first = (a0 @ state[..., None])[..., 0] + b0
        second = (a1 @ first[..., None])[..., 0] + b1 * u1
        y0 = np.sum(c0 * first, -1) + np.sum(d0 * state, -1)
        y1 = np.sum(c1 * second, -1) + np.sum(d1 * first, -1)
        result[(...,) + index] = (y0 + y1 * np.conj(u1)) / 2
    return result


def response_db(frequency, params=None, swap=True):
    return 20 * np.log10(np.abs(response(frequency, params, swap)))


# STATISTICS
DEVIATION_HZ = np.arange(0, 50e3 + 1, 1e3)


def deviation(draws, reference, swap, frequencies=DEVIATION_HZ):
    """DC-discounted gain deviation in dB of every draw from the reference, over frequency."""
    gains = response_db(frequencies, draws, swap)
    nominal_db = response_db(frequencies, reference, swap)
    shift = gains - nominal_db
    return shift - shift[..., :1]


def deviation_3sigma(draws, reference, swap, frequencies=DEVIATION_HZ):
    """Largest over frequency of |mean| + 3 sigma of the deviation, in dB."""
    shift = deviation(draws, reference, swap, frequencies)
    mean = shift.mean(axis=0)
    sigma = shift.std(axis=0, ddof=1)
    return float(np.max(np.abs(mean) + 3 * sigma))


def unit_counts(cells):
    """Units in every device group, from the cells' device lines (tools/ratio_benches.py)."""
    def count(cell, name):
        if name.upper() in cells[cell]:
            return 1
        return len(ratio_benches.group(cells, cell, name))

    end = {
        "memory": [count("node_end", "XMA"), count("node_end", "XMB")],
        "inverter": [count("node_end", "XIA"), count("node_end", "XIB")],
        "pair": [count("node_end", "XRP"), count("node_end", "XRQ")],
        "switched": [count("node_end", name) for name in ("XGTA", "XGTB", "XAMA", "XAMB")],
        "cross": [count("node_end", "XXA"), count("node_end", "XXB")],
    }
    middle = {
        "memory": [count("node_mid_core", "XMA"), count("node_mid_core", "XMB")],
        "inverter": [count("node_mid", "XIA"), count("node_mid", "XIB")],
        "pair": [count("node_mid_core", "XBP"), count("node_mid_core", "XBQ")],
        "switched": [count("node_mid", name) for name in ("XB1A", "XB1B", "XC3A", "XC3B")],
        "cross": [np.inf, np.inf],
    }
    return {group: np.array([end[group], middle[group], end[group]], float) for group in end}


def built_coefficients(cells):
    """The coefficients as drawn: whole units of memory and C2 pair."""
    units = unit_counts(cells)
    return {
        "a1": units["memory"][0, 0],
        "a3": units["memory"][2, 0],
        "aL": units["memory"][1, 0],
        "b": units["cross"][0, 0],
        "G1": 1.0,
        "G3": 1.0,
    }


def draw(reference, unit_sigma, units, count, seed, pools=None):
    """count draws of independent element errors about the reference.

    The ratio groups spread by sigma_unit / root(units). pools holds, for other
    groups, the values of a block deck's mismatched copies, shape (nodes, width,
    copies); each draw takes one copy at random for every node and device, less
    the copies' mean, about the reference.
    """
    generator = np.random.default_rng(seed)
    fields = {}
    for group, size in units.items():
        sigma = unit_sigma / np.sqrt(size)
        noise = generator.standard_normal((count,) + size.shape) * sigma
        fields[group] = (1 + getattr(reference, group)) * (1 + noise) - 1
    for group in ("hold", "gate"):
        base = np.broadcast_to(getattr(reference, group), (count, NODES, Errors.SHAPES[group])).copy()
        pool = (pools or {}).get(group)
        if pool is not None:
            pool = np.asarray(pool, float)
            if pool.ndim != 3 or pool.shape[:2] != (NODES, Errors.SHAPES[group]) or pool.shape[2] < 2:
                raise ModelError(f"a {group} pool needs shape ({NODES}, {Errors.SHAPES[group]}, copies)")
            picks = generator.integers(0, pool.shape[2], base.shape)
            spread = pool - pool.mean(axis=-1, keepdims=True)
            base += np.take_along_axis(np.broadcast_to(spread, (count,) + pool.shape), picks[..., None], -1)[..., 0]
        fields[group] = base
    return Errors(**fields, input=reference.input, output=reference.output, coefficients=reference.coefficients)


def group_shares(reference, unit_sigma, units, hold_sigma, count, seed, swap=True):
    """The 3-sigma deviation with one group of one node drawn and every other error held at the reference.

    The ratio groups spread by sigma_unit / root(units) as in draw; the held-sample
    group by hold_sigma, normally. Returns {(group, node): dB}, nodes from 1.
    """
    shares = {}
    for group in (*units, "hold"):
        for node in range(NODES):
            one = {name: np.full_like(size, np.inf) for name, size in units.items()}
            if group in units:
                one[group] = np.where(np.arange(NODES)[:, None] == node, units[group], np.inf)
                draws = draw(reference, unit_sigma, one, count, seed)
            else:
                draws = draw(reference, 0.0, one, count, seed)
                noise = np.random.default_rng(seed).standard_normal((count, Errors.SHAPES["hold"])) * hold_sigma
                draws.hold[:, node, :] += noise
            shares[group, node + 1] = deviation_3sigma(draws, reference, swap)
    return shares


# ERROR FILES
def read_errors(path):
    """An error set from a text file: GROUP NODE DEVICE VALUE a line (node from 1), or
    input VALUE and output VALUE; lines that start with # are comments."""
    if not os.path.isfile(path):
        raise ModelError(f"no error file at {path}")
    errors = nominal()
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                if words[0] in ("input", "output") and len(words) == 2 and np.isfinite(float(words[1])):
                    setattr(errors, words[0], np.array(float(words[1])))
                    continue
                group, node, device, value = words[0], int(words[1]), int(words[2]), float(words[3])
                valid = (len(words) == 4 and group in Errors.SHAPES and 1 <= node <= NODES
                         and 0 <= device < Errors.SHAPES[group] and np.isfinite(value))
            except (ValueError, IndexError):
                valid = False
            if not valid:
                raise ModelError(f"{path}:{number}: not an error line: {line.strip()[:60]}")
            getattr(errors, group)[node - 1, device] = value
    return errors


# RATIO-DECK FIGURES
RATIO_LINE = re.compile(r"let r\[0\] = 100\*\(i\(vs(\w+)_1\)/i\(vs(\w+)_1\)\*(\d+)/(\d+) - 1\)")
FIGURE_LINE = re.compile(r'echo "(\w+)_ratio_mean_pct = \$&m"')


def deck_ratios(text):
    """{figure: (element units, reference units)} from a committed element-ratio deck."""
    ratios = {}
    pending = None
    for line in text.splitlines():
        found = RATIO_LINE.match(line.strip())
        if found:
            pending = (int(found.group(4)), int(found.group(3)))
            continue
        found = FIGURE_LINE.match(line.strip())
        if found and pending:
            ratios[found.group(1)] = pending
            pending = None
    if not ratios:
        raise ModelError("no ratio figures in the deck")
    return ratios


def pooled_unit_sigma(figures, ratios):
    """One unit's sigma in percent, pooled over every ratio of the decks.

    figures: {deck: {name: value}} as the decks print them
    ratios: {deck: {figure: (element units, reference units)}}
    Each ratio's sigma is divided by the root of 1/n of the element plus 1/n
    of its reference, and the squares are averaged.
    """
    squares = []
    for deck, table in ratios.items():
        for figure, (element, reference) in table.items():
            key = f"{figure}_ratio_sigma_pct"
            if key not in figures.get(deck, {}):
                raise ModelError(f"{deck} printed no {key}")
            sigma = figures[deck][key]
            if not np.isfinite(sigma) or sigma < 0:
                raise ModelError(f"{deck}: {key} = {sigma}")
            squares.append(sigma**2 / (1 / element + 1 / reference))
    return float(np.sqrt(np.mean(squares))), len(squares)


def _mean(figures, deck, figure):
    key = f"{figure}_ratio_mean_pct"
    try:
        value = figures[deck][key]
    except KeyError:
        raise ModelError(f"{deck} printed no {key}") from None
    if not np.isfinite(value) or abs(value) > LARGEST_MEAN_PCT:
        raise ModelError(f"{deck}: {key} = {value}, not an element error")
    return value / 100


def errors_from_ratios(figures, coefficients=None, hold=None, input_gain=None, output_gain=None):
    """Systematic element errors from the ratio decks' means.

    figures: {"ratio_node_end": {...}, "ratio_node_mid": {...}} as printed.
    Every ratio is taken against the element that its reference copies, and
    memory A against one unit, so the errors chain from the memories.
    hold: held-sample gain errors, shape (3, 2), as fractions.
    input_gain, output_gain: the modulator decks' gains as printed (input
    over 0.2, the output per unit of node 3's sample over -2 x 11), turned
    into errors against the nominal 0 dB filter.
    """
    end = lambda figure: _mean(figures, "ratio_node_end", figure)  # noqa: E731
    middle = lambda figure: _mean(figures, "ratio_node_mid", figure)  # noqa: E731
    chain = lambda ratio, base: (1 + ratio) * (1 + base) - 1  # noqa: E731

    end_memory_a = end("memory_a_unit")
    mid_memory_a = middle("memory_a_unit")
    end_inverter = [chain(end("inverter_1"), end_memory_a), chain(end("inverter_2"), end_memory_a)]
    mid_inverter = [chain(middle("inverter_1"), mid_memory_a), chain(middle("inverter_2"), mid_memory_a)]
    end_row = {
        "memory": [end_memory_a, chain(end("memory_b"), end_memory_a)],
        "inverter": end_inverter,
        "pair": [chain(end("swapped_own"), end_memory_a), chain(end("swapped_far"), mid_memory_a)],
        "switched": [chain(end("switched_own_a"), end_inverter[0]), chain(end("switched_own_b"), end_inverter[0]),
                     chain(end("switched_far_a"), mid_inverter[0]), chain(end("switched_far_b"), mid_inverter[0])],
        "cross": [chain(end("cross_a"), end_memory_a), chain(end("cross_b"), end_memory_a)],
    }
    mid_row = {
        "memory": [mid_memory_a, chain(middle("memory_b"), mid_memory_a)],
        "inverter": mid_inverter,
        "pair": [chain(middle("swapped_b"), end_inverter[0]), chain(middle("swapped_c"), end_inverter[0])],
        "switched": [chain(middle("switched_b_a"), end_memory_a), chain(middle("switched_b_b"), end_memory_a),
                     chain(middle("switched_c_a"), end_memory_a), chain(middle("switched_c_b"), end_memory_a)],
        "cross": [0.0, 0.0],
    }
    fields = {group: np.array([end_row[group], mid_row[group], end_row[group]]) for group in end_row}
    if hold is not None:
        fields["hold"] = np.array(hold, float)
    if input_gain is not None:
        fields["input"] = input_gain / INPUT_NOMINAL - 1
    if output_gain is not None:
        fields["output"] = output_gain / OUTPUT_NOMINAL - 1
    return Errors(**fields, coefficients=coefficients)


INPUT_NOMINAL = 0.2  # one copy of five
OUTPUT_NOMINAL = -2 * OUTPUT_GAIN / INPUT_NOMINAL  # path M's pair on y3, times 2/s


# REPORT
def main(argv=None):
    parser = argparse.ArgumentParser(description="The nominal filter's gains, or each group's share of the 3-sigma deviation.")
    parser.add_argument("--shares", nargs=2, type=float, metavar=("UNIT_SIGMA_PCT", "HOLD_SIGMA_PCT"),
                        help="draw each group of each node alone at these sigmas, with the built coefficients")
    parser.add_argument("--draws", type=int, default=4000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    if not arguments.shares:
        errors = nominal()
        for frequency in (0.0, 25e3, 50e3):
            print(f"gain_{frequency / 1e3:g}k_db = {response_db(frequency, errors):.6g}")
        return 0
    cells = ratio_benches.read_cells(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
    reference = Errors(coefficients=built_coefficients(cells))
    unit_sigma, hold_sigma = (value / 100 for value in arguments.shares)
    for swap in (True, False):
        shares = group_shares(reference, unit_sigma, unit_counts(cells), hold_sigma, arguments.draws, arguments.seed, swap)
        for (group, node), value in shares.items():
            print(f"share_{'on' if swap else 'off'}_{group}_node{node}_db = {value:.4g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())

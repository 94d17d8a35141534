# Z-domain model

The model is the filter's difference equations, one sample a phase, with a
relative gain error on every device group that realises a term. It comes in
two forms that run the same equations: `model/truswap_model.sv`, a
real-number SystemVerilog module for the sequencer's testbench, and
`tools/model.py`, which also gives the frequency response for the statistics.
A test holds the two within 1e-9 of the output's peak on a committed case with
a few percent of error on every group, swapping on and off.

## Equations

Node 3 is taken inverted, and every term is a current sunk from its node. With
x the present samples, p the previous ones and u the modulated input:

| Node | Equation |
|---|---|
| 1 | u = a1(x1 + p1) + G1(x1 - p1) + (x2 - p2) + b(x3 + p3) |
| 2 | 0 = aL(x2 + p2) - (x1 - p1) - (x3 - p3) |
| 3 | 0 = a3(x3 + p3) + G3(x3 - p3) + (x2 - p2) + b(x1 + p1) |

The output is -G3(x3 - p3), demodulated. Each term is written as the devices
that build it, so each device's error lands where it acts:

- A memory pair is memory A on its gate `ga` and memory B on `gb`. The writing
  memory's gate is the present sample, and the held one returns its sample
  times one plus its held-sample error.
- A transconductor g(x - p) is its continuous part, 2g on the present sample,
  and two switched devices of g on the track-and-hold nets `ta` and `tb`. These
  carry the inverter output, -x in their own phase and the held -p in the
  other.
- A negative transconductor at node 2 is its continuous part on the
  neighbour's inverter output and its switched devices on the neighbour's
  memory gates.
- A C2 pair is two devices of b on the other end node's memory gates.
- The inverter output is the present sample times minus the input device's
  gain over the diode device's gain.

With swapping on, the continuous parts P and Q and the two inverter devices
trade roles every phase. With swapping off they keep their ph1 roles, where P
is on the own net (1/R1, 1/R3) or node 1's inverter output (b). The output's
path M (two units on `y3`, one on each memory gate of node 3) is steered out
in ph1 and path P (two units on `n3`, one on each track-and-hold net) in ph2.
The nominal output gain is 2, so the model's DC gain is 0 dB. a1, a3, aL and b
default to the architecture's values (26.66, 26.66, 10.20, 4.095). The built
filter has whole units (27, 27, 10, 4), which `model.built_coefficients` reads
from the cells and the benches use.

## Error terms

| Group | Devices | Index |
|---|---|---|
| `memory` | memory A, memory B (`XMA`, `XMB`) | node, side |
| `hold` | held-sample gain error of memory A, memory B | node, side |
| `inverter` | `XIA`, `XIB` | node, device |
| `pair` | continuous parts P, Q (`XRP`, `XRQ`; node 2 `XBP`, `XBQ`) | node, device |
| `switched` | `XGTA`, `XGTB`, `XAMA`, `XAMB`; node 2 `XB1A`, `XB1B`, `XC3A`, `XC3B` | node, device |
| `cross` | C2 pair `XXA`, `XXB` (nodes 1 and 3) | node, device |
| `gate` | residue of the swapped pairs' gates: P in ph1, P in ph2, Q in ph1, Q in ph2 | node, device and phase |
| `input`, `output` | the modulators' gains against 0.2 and 2/0.2 | |

Every error is a fraction (0.01 is a device 1 % strong). A held-sample error
is the held current's signal over the written one, minus one, as the hold
bench prints it. It scales the held gate, so every device on that gate sees
it.

A swapped pair's gate moves to a new net through its swap gate at every phase
and may not reach it by the sample. The `gate` residue is the fraction of the
step from the net it left that remains, so the pair reads
now + r (left - now). At nodes 1 and 3 the net left is the other net's
previous sample (p2 for the device now on the own net, the own p for the one
now on n2), and at node 2 the other inverter's held output. The residue
acts with swapping on only.

## SystemVerilog module

```
module truswap_model (input logic ph1, input logic ph2, input logic rst,
                      input logic bias_en, input real iin, output real iout);
```

| Port | Function |
|---|---|
| `ph1`, `ph2` | the node samples update at each falling edge, from `iin` at that edge |
| `rst` | high (or unknown) holds every sample at zero |
| `bias_en` | low (or unknown) sets `iout` to 0 and clears the samples |
| `iin` | input current in A, signal and the source's DC draw |
| `iout` | 2 uA plus the demodulated output while `bias_en` is high |

The coefficients are parameters (`a1`, `a3`, `aL`, `b`, `G1`, `G3`). The
errors are variables of the module that a testbench sets by hierarchy, for
example `dut.pair_error[2][0] = 0.05` for node 2's `XBP`, with nodes numbered
1 to 3 and devices from 0 in the order of the table. `dut.swap = 0` keeps the
ph1 roles. Every error defaults to zero.

## Python

```
import model
errors = model.nominal()                    # Errors, every group zero
errors.pair[1, 0] = 0.05                    # node 2's XBP, nodes from 0 here
model.response(25e3, errors, swap=True)     # complex gain, frequency may be an array
model.response_db(frequencies, errors, False)
model.simulate(u, errors, swap=True)        # one input value a phase from ph1, output signal a phase
model.errors_from_ratios(figures, coefficients, hold, input_gain, output_gain)
```

`group_shares(reference, unit_sigma, units, hold_sigma, count, seed, swap)`
draws one group of one node at a time, every other error held at the
reference, and returns each one's 3-sigma deviation. Variances add at each
frequency but each group peaks at its own, so the shares' sum in power bounds
the whole draw from above. From the command line, with the built coefficients
and unit counts, a unit sigma and a held-sample sigma in percent:

```
python3 tools/model.py --shares 1.313 0.019
```

`Errors` arrays may carry a leading axis of draws, and `response` then
returns one row a draw. `read_errors` reads the text format of
`tests/cases/model/errors.txt`. With swapping the filter is periodic in two
phases, so `response` lifts it to a system that steps a whole clock period and
returns the output's part at the input's frequency. The rest falls at the
image, 1 MHz less the tone.

## Benches

Both are command benches (`tools/model_bench.py`) that run their decks one at
a time, under the sign-off run's header and netlist, and exit non-zero when a
simulation fails or a figure is missing.

### model

The element-ratio decks of nodes 1 and 3 and of node 2 run with this run's
mismatch, so every copy draws its own. Their means are the corner's
systematic errors, chained from each reference to the memory that it copies.
Their spreads give one pooled unit sigma: each of the 24 ratios' sigma is
divided by the root of 1/n of the element plus 1/n of its reference, and the
squares are averaged over 384 copies. A device group of n units then has a
sigma of the unit's over the root of n. The bench refuses a unit sigma below
0.2 %, which only a run without the mismatch models gives.

The Monte Carlo draws 4000 filters about the systematic errors with a fixed
seed. For each draw and each frequency from 0 to 50 kHz in 1 kHz steps, the
deviation is its gain in dB less the systematic filter's, less the same
difference at DC. `deviation_3sigma_db` is the largest over frequency of the
deviation's |mean| plus 3 sigma over the draws, with swapping on.
`swap_ratio` is that figure over the same with swapping off, from the same
draws. The modulators' gains are flat and leave the DC-discounted deviation
alone, so this bench does not run the modulator decks. The held-sample gains
are not flat: in the model, +1 % on both of node 2's memories moves the
50 kHz gain by +1.18 dB against DC, and +1 % on node 1's or node 3's by
+0.33 dB (`model.response_db` at the nominal coefficients). Their spread
comes from `benches/held_gain.sp` (`tools/held_gain.py`), run under the same
header: 16 mismatched copies of each memory's write path, memory, write
switch, dummy and summing cascode, of the end nodes and node 2. Each draw
takes one copy at random for every memory, less the copies' mean, so the
draws carry the spread alone. The copies' means are not the nodes' held
samples, because a copy's node net carries almost no capacitance (design
notes, Benches).

The swap gates' residues come from `benches/swap_gates.sp`
(`tools/swap_gates.py`), run under the same header: 16 mismatched copies of
each swapped pair with its swap gates, for the end nodes and node 2, with the
two nets driven at 0.3, 1.0 and 1.7 of J a step of 0.2 J apart. A copy's
residue is its mean over the three levels, the range that the signal sweeps.
The reference takes the copies' mean, and each draw takes one copy at random
for every node, device and phase. The residue is far from normal (a few
copies with a weak NMOS half carry it), so the draws resample the copies in
place of a sigma.

### agreement

The bench writes the ratio decks again with two copies, since without
mismatch every copy is the same, and runs the four of them for the corner's
systematic element errors and the output gain; the input deck's gain is
only printed, as `input_gain_block`. The output deck drives the modulator
from node 3's own inverter and track-and-hold, copied from the cell and wired
by role, on a node net that steps between two still levels at each phase's
start, so its gain includes the demodulator's loss across the gaps with the
nets settling close to the filter's (design notes, Model). It then runs one
whole-filter deck, `benches/agreement.sp`, with the top level's memory sources on sense
sources and one 0.8 uA tone at 25 kHz from 10 us. From that run:

- each memory's held-sample gain is the slope of its held current (end of the
  next phase) on its written current (end of its own phase), fitted over the
  40 periods of the record;
- the input gain is the slope of the input modulator's output into node 1,
  sign turned in ph2, on the source current, at each phase's sample;
- the transistor gain is the 25 kHz bin over the record from 50 to 90 us;
- `output_gain_filter`, printed beside the deck's output gain and not used by
  the model, is the slope of each phase's mean output on half the difference
  of node 3's memory currents per unit device, read at the phase's sample.

The swap gates' residues are the copies' mean of `benches/swap_gates.sp` run
without mismatch.

### passband_mismatch

The whole filter's passband deck runs under the sample's header and again
under the same header with the kit's mismatch switch (`MC_MM_SWITCH`) set to
0, in the same folder, and both are read with the deck's own windows. The
deviation of each tone is the sample's gain over its DC gain less the same
for the run without mismatch, and `deviation_db` is the largest of the ten in
size, with its sign. The row `passband_deviation_mismatch` holds 3 sigma of
it about the mean of four fixed-seed samples at slow_cold within 0.3 dB. It
is the transistor-level check of the model's deviation row, which takes its
element errors from block decks.
  A fault in node 3's track-and-hold would enter this figure, so the model
  takes the deck's.

The model, with the built coefficients and these errors, is driven by the
same tone, samples at the end of each phase, holds its output for a phase and
is read over the same record. `gain_error_db` is the absolute difference of
the two gains in dB. Reading the ideal equations through this record gives
-1.013 dB against -0.985 dB in steady state, so the tone's start is still in
the record, and the model and the filter both carry it.

## Results

The figures come from the CI run (`.ci/run` on a fresh clone, 8 cores) of
commit f08e481 on 25 December 2026, with the low-threshold swap gates: the
model bench with two mismatch samples at each corner, its element errors from
the schematics and node 2's core extracted, and the agreement bench at each
corner. A cell gives the worse of the two samples. The model bench alone
(`signoff sim signoff/truswap.toml model --corner tt,slow_cold,fast_hot
--samples 2 -j 2`) gave the same deviation and swap-ratio figures on commit
84335ee.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Pooled unit sigma (`unit_sigma`) | at most 1.5 % | 1.182 % | 1.313 % | 1.014 % |
| 3-sigma deviation, swapping on (`gain_deviation_3sigma`) | at most 0.3 dB | 0.197 dB | 0.211 dB | 0.171 dB |
| Swap ratio (`swap_benefit`, stretch) | at most 0.6 | 0.742 | 0.724 | 0.747 |
| Largest held-sample sigma over the copies | | 0.033 % | 0.019 % | 0.032 % |
| Largest swap-gate residue of any copy | | 0 | 0 | 0 |
| Model against transistors (`model_agreement`) | at most 0.2 dB | 0.153 dB | 0.169 dB | 0.139 dB |

The deviation row is met at every corner and the stretch row is missed. The
held-sample spread adds about 0.01 dB to the deviation at tt and fast_hot.
With the minimum regular swap gates the same bench read 4.54 to 4.77 dB at
slow_cold, where the residue deck's copies reached 25.8 to 29.1 % (tree of
commit 2073c90). The whole filter with mismatch reads -0.317 dB, 3 sigma of
four samples at slow_cold in the same CI run (`passband_deviation_mismatch`,
missed and pending after three attempts, design notes, Model).

## Planted fault

`tests/faults/track_hold_phase.patch` puts the track-and-hold switch of net
`tb` in `node_end` on w1, the phase of the line above it. The ratio decks do
not contain that switch, so the model's gain stays where it was, while the
filter's rises by 3.0 to 3.5 dB. With the patch applied to a copy of the tree
(commit e5e9fbd at slow_cold and fast_hot, 6e908f1 at tt), the agreement read:

| Corner | Model | Transistors | `gain_error_db` |
|---|---|---|---|
| tt | -0.503 dB | +2.993 dB | 3.496 dB |
| slow_cold | -0.551 dB | +3.004 dB | 3.555 dB |
| fast_hot | -0.635 dB | +2.364 dB | 2.999 dB |

In the CI run of commit f08e481 the sign-off's planted-fault check caught the
same patch by this row, at 3.66 to 3.79 dB over the three corners.

## Cost

| Bench | Runs in the sign-off | Newton iterations a run | CPU a run |
|---|---|---|---|
| `model` | 3 corners, 2 samples | about 50 (two operating points) | 14 s |
| `agreement` | 3 corners | 75000 to 80000 | 140 to 170 s |
| fault `track_hold_phase` | 3 corners of `agreement` | about 80000 | about 180 s |

In all they add about 18 CPU-minutes to the sign-off, the CPU as measured on
a machine shared with other runs.

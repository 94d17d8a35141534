# Truswap

Truswap is a third-order elliptic switched-current low-pass filter, a hard
macro for SKY130. It conditions the current-mode input of a processor's
power-telemetry channel: a bipolar current of up to 1 uA peak on `iin` comes
out on `iout` with a 50 kHz passband and a 30 dB stopband, from a 1 MHz
two-phase clock and a 1 uA reference. The filter simulates a doubly
terminated LC ladder in component-simulation form, and its swapped pairs
(1/R1-a, b-c, d-1/R3) and voltage inverters trade roles every phase, so
their first-order mismatch moves to the 1 MHz image.

```
        ph1 ph2 en                                              ready
          |   |  |                                                ^
        +-------------------- ctrl (sequencer, phase drivers) ------+
        |          |w p              |w p             |w p         |ma mb
iin -> input_modulator -> node_end (1) <=> node_mid (2) <=> node_end (3) -> output_modulator -> iout
                                           [node_mid_core, drawn]
iref -> bias_tree (power-down clamps) -> pb pc nc to every block
```

Every analog block is a hand-written SPICE subcircuit under `spice/`, sized by
`tools/size.py` from gm/ID tables. Every ratioed NMOS of the nodes and of the
output modulator's paths is a number of one-finger unit devices (2 by 12 um,
chosen for a unit sigma under 1.5 %), given as one kit instance with `m` and
`mult` equal, because ngspice bins a multi-finger device by its whole width,
and every node and inverter source is the PMOS unit (1.5 by 6 um) and its
cascode repeated the same way. The input modulator's switch quad is the kit's
low-threshold NMOS, so that it passes its current at slow_cold with its
threshold 3 sigma high, and so are the NMOS halves of the swap gates, so that
every swapped pair's gate reaches its new net within the phase at slow_cold. Node 2's memory pair and its b-c pair form the
leaf `node_mid_core`, drawn in common centroid by `tools/layout_core.py`
(`make core`), and every whole-filter deck simulates its extracted netlist.
The sequencer is `rtl/ctrl.sv`, synthesised to sky130_fd_sc_hd cells and
simulated as the kit's transistors. It opens the write and track-and-hold
switches (`w`) at the end of a phase, and changes the swap gates, the inverter
role switches (`p`) and the modulators (`ma`, `mb`) over at the start of the
next one, 20 ns later, from a set-reset latch: the swap gates break before
they make and the modulators make before they break.

A real-number model of the difference equations (`model/truswap_model.sv`,
with its Python twin `tools/model.py`) carries a gain error on every device
group and swapping on or off. It takes its element errors from block runs at
each corner, gives the 3-sigma passband deviation, and predicts the
transistors' gain at 25 kHz. The sequencer has a self-checking testbench
around the model, a reset test in Icarus and a run through the stock
OpenROAD flow on sky130hd (`tools/sequencer_flow.py`).

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iin` | current in | signal, positive into the pin, held near 0.18 V |
| `iout` | current out | sourced into the load; at DC, nominally `iout` = 2 uA + `iin` |
| `iref` | current in | 1 uA into the pin |
| `ph1`, `ph2` | in | non-overlapping 1 MHz phases, 480 ns each with 20 ns gaps |
| `en` | in | high to run, low to power down (low while the supply ramps) |
| `ready` | out | high 38 clock periods after the synchronised enable; without mismatch the output is then within 10 nA of its settled value, and with mismatch it can still be settling |

## Results

Figures from the CI run (`.ci/run` on a fresh clone with only the shared
documents beside it, 8 cores) of commit f08e481 on 25 December 2026, worst
corner unless noted. The whole-filter decks take every block from its
schematic with estimated wire loads, except node 2's drawn core, which they
take from its extracted layout. `doc/datasheet.md` gives every corner with
its margin from the same run.

| Row | Limit | Measured | Source | State |
|---|---|---|---|---|
| Passband ripple, 0 to 50 kHz | at most 1.5 dB | 1.12 dB at slow_cold (1.12 tt, 1.02 fast_hot) | transistors, core extracted | met |
| Passband ripple, five mismatch samples at tt | at most 1.5 dB | 1.15 dB (1.10 to 1.15) | transistors, core extracted | met |
| Attenuation 100 to 450 kHz | at least 26 dB | 30.4 dB at tt (30.9 slow_cold, 30.6 fast_hot) | transistors, core extracted | met |
| THD, 10 kHz at 1 uA peak | at most -40 dB | -47.7 dB at slow_cold | transistors, core extracted | met |
| Supply current, tt | at most 80 uA | 65.7 uA | transistors, core extracted | met |
| Power-down current, fast_hot | at most 2 uA | 0.023 uA | transistors, core extracted | met |
| Wake-up | at most 50 us | 39.0 us at every corner, without mismatch | transistors, core extracted | met |
| Gain at 25 kHz, tt | -2 to 0 dB | -0.83 dB | transistors, core extracted | met |
| Gain at 25 kHz over 150 kHz | at least 26 dB | 29.6 dB at fast_hot | transistors, core extracted | met |
| Write-loop phase margin | at least 45 degrees | 68.3 degrees at slow_cold | transistors | met |
| Untrimmed 3-sigma passband deviation, swapping on | at most 0.3 dB | 0.211 dB at slow_cold (0.197 tt, 0.171 fast_hot) | model | met |
| Deviation with swapping over without (stretch) | at most 0.6 | 0.747 at fast_hot (0.72 to 0.75 over every corner and sample) | model | missed (stretch) |
| Passband deviation with mismatch, whole filter, 3 sigma of four samples at slow_cold (own row) | within 0.3 dB | -0.317 dB (samples -0.163, +0.033, +0.054, -0.021 dB) | transistors, core extracted | missed, pending |
| Model against transistors, gain at 25 kHz | at most 0.2 dB | 0.169 dB at slow_cold (0.153 tt, 0.139 fast_hot) | model and transistors, core extracted | met |
| Sequencer testbench failures | 0 | 0 (40 checks) | RTL and model | met |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | met |
| Routing violations | 0 | 0 | OpenROAD flow | met |
| Setup and hold slack, slow and fast, 5 % derate | at least 0 ns | setup 19.9 ns, hold 0.19 ns at fast (0.65 ns at slow) | OpenROAD flow | met |
| Swap proof, shifts against the swapped model (own row) | at most 0.05 dB | 0.0042 dB at tt | transistors, schematic core | met |
| Swap proof, distance from the unswapped model (own row) | at least 0.1 dB | 0.155 dB at tt | transistors, schematic core | met |
| Output error when `ready` rises (own row) | at most 10 nA | 5.0 nA at slow_cold | transistors, core extracted | met |
| Held-sample error, each node alone (own row) | at most 0.15 % | 0.121 % at fast_hot (0.119 % slow_cold) | transistors, core extracted | met |
| Settling residue at 400 ns, each node alone (own row) | at most 0.3 % | 0.019 % at fast_hot | transistors, core extracted | met |
| Held-sample error in the whole filter, cross-check (own row) | at most 1.5 % | 0.40 % at slow_cold | transistors, core extracted | met |
| Trough settling of the memories and inverter outputs, nodes 1 and 2 (own row) | at most 0.3 % | 3.65 % at fast_hot (memories within 0.21 %) | transistors, core extracted | missed, pending |
| Swap and modulator edges after the write edges (own row) | at least 1 ns | 22.1 ns | transistors | met |
| Swap gates break before make (own row) | at least 100 ps | 550 ps at fast_hot | transistors | met |
| Modulators make before break (own row) | at least 100 ps | 700 ps at fast_hot | transistors | met |
| Element ratios, systematic (own rows) | at most 0.5 % | 0.015 % | transistors | met |
| Element ratio spread with mismatch (own rows) | at most 10 % | 1.8 % at slow_cold | transistors | met |
| Input modulator gain spread with mismatch (own row) | at most 10 % | 2.1 % at slow_cold | transistors | met |
| Input modulator's worst copy of 16 with mismatch (own row) | at most 12 % | 5.3 % at slow_cold | transistors | met |
| Path A cascode margin, quad gates 3 sigma low (own row) | at least 100 mV | 510 mV at slow_cold | transistors | met |
| Input gain change, quad gates 3 sigma low (own row) | at most 0.5 % | 0.0067 % at slow_cold | transistors | met |
| Node sources against their units' sum (own rows) | at most 0.5 % | below 1e-8 % | transistors | met |
| Settling residue, every node switch 3 sigma weak, slow_cold (own row) | at most 0.3 % | 0.011 % | transistors, core extracted | met |
| Output modulator gain spread with mismatch (own row) | at most 10 % | 9.7 % at slow_cold (7.8 % tt, 5.6 % fast_hot) | transistors | met |
| Pooled sigma of one node unit (own row) | at most 1.5 % | 1.31 % at slow_cold | transistors | met |

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS, and its write loop keeps 68.5 to 73.0 degrees of phase margin on the
extracted netlist (at least 45, the core's sign-off in the same CI run). Two
of the project's own rows stand in `signoff/pending`, each as missed with its
best figure and reason. The whole filter's passband deviation with mismatch
misses by 0.017 dB after three attempts: the swap gates on the low-threshold
NMOS took it from -4.69 to -0.317 dB, and the model reads 0.21 dB, half of
its variance from node 2's two-unit b-c pair, which only more units at node 2
reach (design notes, Model). Trough
settling misses because the inverter outputs of nodes 1 and 2 settle too
slowly at the trough. After four attempts (more units, and a loop that drives
y, which winds up on the charge of each role swap), the fix needs a unit with
well under half of today's C/gm at the trough; the best of three trial units
reads 0.55 to 0.76 % at 1.4 times the unit current (trough runs on scratch
copies of commit 829fa33, schematics), and none fits the supply, the sigma
budget and the headroom at once (design notes, Matching). All five planted
faults were caught in the same runs: a C2 unit typed narrow, two sequencer
slips and a track-and-hold switch on the wrong phase in the filter's sign-off
(the last by the model's agreement with the transistors, 3.66 to 3.79 dB
off), and a dummy wired into the core's memory in the core's. The CI run took
8014967 Newton iterations, 115 minutes of wall time and 545 CPU-minutes.

The swap proof widens one device of each swapped pair and of each inverter by
5 % in a second copy of the filter. On transistors the DC and 25 kHz gains
move by 0.211 and 0.220 dB, where the model predicts 0.215 and 0.219 dB with
swapping and 0.000 and 0.066 dB without it (same CI run). The model, its benches and the
sources of its element errors are described in `doc/model.md`, and the
noise estimate (`make noise`, not in CI) in the datasheet.

![Measured tone gains over the ideal response at three corners](doc/response.png)

## Use

The project needs the sign-off command `signoff`, installed on the design
machines, with ngspice, Yosys and the SKY130 kit under `$PDK_ROOT`. Its last
line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on the pending list.

On a fresh machine, run the whole filter at typical and draw its response
into `build/response_tt.png`. The command installs the Python packages it
plots with, and runs its two decks side by side (18 minutes of wall time on a
fresh clone of commit f08e481):

    make response

Run every test, then sign off (what CI runs):

    bash .ci/run

The unit tests alone are `make test`. The element-ratio and modulator gain
decks with the input stress deck (`benches/ratio_*.sp`,
`benches/stress_input.sp`), the swap gates' residue deck and the held-sample
gain deck, which the model bench runs (`benches/swap_gates.sp`,
`benches/held_gain.sp`), the swap proof's two filter copies
(`benches/include/swap_proof_cells.sp`) and the node stress deck
(`benches/node_stress.sp`) are written from the cells' device lines by
`make ratio`, `make held`, `make swap` and `make stress`, and CI fails when
the committed files differ from freshly written ones. Outside CI, `make crossings` runs each
block's shortest bench at the crossings of the ranges (record in
`doc/crossings.md`), `make noise` runs the noise estimate into
`doc/noise_estimate.csv`, and `make unit-trade` mirrors candidate unit NMOS
devices with the kit's mismatch into `doc/unit_trade.md`. After a whole sign-off run, the datasheet and its
plots are made from the run's folder:

    make datasheet RUN_FOLDER=build/signoff/truswap RUN='the run named in the datasheet'

The whole sign-off run of commit 51fc39d made 5,537,693 Newton iterations in
120 ngspice runs (`tools/newton_count.py` over the run's folders, the drawn
core's configuration included), as `.ci/run` prints at its end.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top level `truswap.sp` |
| `rtl/` | the sequencer |
| `model/` | the z-domain model in SystemVerilog |
| `flow/` | the sequencer's configuration, constraints and timing script for the stock OpenROAD flow |
| `benches/` | ngspice decks; `benches/include/` holds the source, load, clock and generated stimuli, `benches/logic/` the sequencer's SystemVerilog testbenches, `benches/noise/` the noise estimate, `benches/crossings/` the configurations of `make crossings` |
| `tools/` | difference equations, the model's Python twin and benches, gm/ID tables, sizing, stimuli, measurements, plots and the core's layout |
| `tests/` | unit tests of the tools; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the filter and the drawn core, the locked limits and the pending list |
| `doc/` | datasheet and its plots, the model's notes, design review, design notes, the crossings' record, the noise record and the unit trade's table |

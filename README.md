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
`tools/size.py` from gm/ID tables. Every ratioed NMOS is a number of
one-finger unit devices (1.5 by 3 um), given as one kit instance with `m` and
`mult` equal, because ngspice bins a multi-finger device by its whole width. Node 2's memory pair and its b-c pair form the
leaf `node_mid_core`, drawn in common centroid by `tools/layout_core.py`
(`make core`), and every whole-filter deck simulates its extracted netlist.
The sequencer is `rtl/ctrl.sv`, synthesised to sky130_fd_sc_hd cells and
simulated as the kit's transistors. It opens the write and track-and-hold
switches (`w`) at the end of a phase, and changes the swap gates, the inverter
role switches (`p`) and the modulators (`ma`, `mb`) over at the start of the
next one, 20 ns later, from a set-reset latch: the swap gates break before
they make and the modulators make before they break.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 to 1.98 V |
| `iin` | current in | signal, positive into the pin, held near 0.18 V |
| `iout` | current out | sourced into the load; at DC, `iout` = 2 uA + `iin` |
| `iref` | current in | 1 uA into the pin |
| `ph1`, `ph2` | in | non-overlapping 1 MHz phases, 480 ns each with 20 ns gaps |
| `en` | in | high to run, low to power down (low while the supply ramps) |
| `ready` | out | high 38 clock periods after the synchronised enable, once the output is valid |

## Results

Figures of the whole filter on transistors, from the CI run (`.ci/run` on a
fresh clone, 8 cores) of commit a31dc7f on 23 December 2026, worst corner
unless noted. Every block is simulated from its schematic with estimated wire
loads, except node 2's drawn core, which every deck takes from its extracted
layout. `doc/datasheet.md` gives every corner.

| Row | Limit | Measured | Bench | State |
|---|---|---|---|---|
| Passband ripple, 0 to 50 kHz | at most 1.5 dB | 1.13 dB at tt (1.09 slow_cold, 0.95 fast_hot) | `passband` | met |
| Passband ripple, five mismatch samples at tt | at most 1.5 dB | 1.35 dB | `passband` | met |
| Attenuation 100 to 450 kHz | at least 26 dB | 30.5 dB at tt | `stopband` | met |
| THD, 10 kHz at 1 uA peak | at most -40 dB | -50.2 dB at slow_cold | `thd` | met |
| Supply current, tt | at most 80 uA | 58.2 uA | `supply` | met |
| Power-down current, fast_hot | at most 2 uA | 0.022 uA | `powerdown` | met |
| Wake-up | at most 50 us | 39.0 us, held by `ready` at every corner | `wakeup` | met |
| Gain at 25 kHz, tt | -2 to 0 dB | -0.47 dB | `main` | met |
| Gain at 25 kHz over 150 kHz | at least 26 dB | 29.5 dB at slow_cold | `main` | met |
| Write-loop phase margin | at least 45 degrees | 61.7 degrees at slow_cold | `memory` | met |
| Output error when `ready` rises (own row) | at most 10 nA | 3.3 nA at slow_cold | `wakeup` | met |
| Held-sample error (own row) | at most 0.15 % | 1.11 % at slow_cold (0.25 % at fast_hot, 0.14 % at tt) | `hold` | open |
| Settling residue at 400 ns (own row) | at most 0.3 % | 0.34 % at slow_cold, at the +1 uA level | `hold` | open |
| Trough settling, nodes 1 and 2 (own row) | at most 0.3 % | 0.019 % | `trough` | met |
| Swap and modulator edges after the write edges (own row) | at least 1 ns | 22.1 ns | `ctrl_edges` | met |
| Swap gates break before make (own row) | at least 100 ps | 550 ps at fast_hot | `ctrl_edges` | met |
| Modulators make before break (own row) | at least 100 ps | 700 ps at fast_hot | `ctrl_edges` | met |
| Element ratios, systematic (own rows) | at most 0.5 % | 0.073 % | `ratio_node_end`, `ratio_node_mid` | met |
| Element ratio spread with mismatch (own rows) | at most 10 % | 6.5 % | `ratio_node_end`, `ratio_node_mid` | met |
| Input modulator gain spread with mismatch (own row) | at most 10 % | 116.7 % at slow_cold, first sample | `ratio_input_modulator` | open |

The drawn core passes DRC (the kit's KLayout deck and Magic's full rules) and
LVS, and its write loop keeps 64.4 to 67.0 degrees of phase margin on the extracted
netlist (at least 45, `node_mid_core` configuration, same CI run). The logic
rows and the logic fault are not built yet. They stand, with every row not
met, in `signoff/pending`, which CI prints.

The z-domain model (`model/truswap_model.sv`, `tools/model.py`) takes its
element errors from block runs at each corner. Its rows, from `signoff sim`
runs of the `model` bench at commit f12c265 and of the `agreement` bench at
commit e5e9fbd, not yet from a CI run:

| Row | Limit | Measured | Bench | State |
|---|---|---|---|---|
| Untrimmed 3-sigma passband deviation, swapping on (model) | at most 0.3 dB | 0.77 dB at slow_cold (0.69 tt, 0.57 fast_hot) | `model` | open |
| Deviation with swapping over without (model, stretch) | at most 0.6 | 0.60 at slow_cold | `model` | met |
| Model against transistors, gain at 25 kHz | at most 0.2 dB | 0.037 dB at fast_hot (0.008 tt, 0.021 slow_cold) | `agreement` | met |

The model, its benches and their figures are described in `doc/model.md`.

![Measured tone gains over the ideal response at tt](doc/response_tt.png)

## Use

The project needs the sign-off command `signoff`, installed on the design
machines, with ngspice, Yosys and the SKY130 kit under `$PDK_ROOT`. Its last
line is the verdict: only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
that everything that failed is on the pending list.

On a fresh machine, run the whole filter at typical and draw its response
into `build/response_tt.png`. The command installs the Python packages it
plots with, and runs its two decks side by side (10 minutes and 18 CPU-minutes
on a fresh clone of commit d5edd3a):

    make response

Run every test, then sign off (what CI runs):

    bash .ci/run

The unit tests alone are `make test`. The element-ratio and modulator gain
decks (`benches/ratio_*.sp`) are written from the cells' device lines by
`make ratio`, and a test fails when the committed decks differ from freshly
written ones. `make crossings` runs each block's shortest bench at the
crossings of the ranges (record in `doc/crossings.md`).

The CI run of commit a31dc7f took 25 minutes on 8 cores and 145 CPU-minutes,
as `.ci/run` prints at its end, against a budget of 30 minutes and 160
CPU-minutes; the run of commit 1c27872, the same decks with the documents of
that run, took 28 minutes and 165 CPU-minutes, and that of commit 35b7ae0,
documents again, 24 minutes and 138 CPU-minutes, and that of commit 5c5e90a,
documents again, 28 minutes and 164 CPU-minutes, so the budget held in two of
the four. Its last lines were SIGNOFF PASS for the drawn core and SIGNOFF
OPEN for the filter, whose open rows are all in `signoff/pending`. The eight
passband runs are half of the CPU time. The response, wake-up and supply decks
run at `trtol=3` with a guard that keeps the sequencer's flops in fine time
steps, and `.ci/run` lets `signoff` run six simulations at once, which on this
machine do the work of eight for a quarter less CPU; the same decks at eight
at once took 188 CPU-minutes in the CI run of commit dea50b6 (design notes,
CPU time).

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and the top level `truswap.sp` |
| `rtl/` | the sequencer |
| `model/` | the z-domain model in SystemVerilog |
| `benches/` | ngspice decks; `benches/include/` holds the source, load, clock and generated stimuli, `benches/crossings/` the configurations of `make crossings` |
| `tools/` | difference equations, the model's Python twin and benches, gm/ID tables, sizing, stimuli, measurements, plots and the core's layout |
| `tests/` | unit tests of the tools; `tests/cases/` holds their inputs and `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the filter and the drawn core, the locked limits and the pending list |
| `doc/` | datasheet, design review, design notes, the crossings' record and the core's layout plot |

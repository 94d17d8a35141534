# Design notes

Failures met while building the transistor-level filter, each with its cause
and the fix or the state it is left in. Figures come from `signoff sim` runs
at the corner named, on the schematics unless a note says that node 2's core
was extracted.

Commits 1b2c1d1, 3190e03, a870a44, 4d7dda7, 645748e, dbf161d, e7a9690 and 888b426, named below
with the runs made on them, were working commits of 24 December whose history
was not kept: their changes stand in commits 4856cdb and cd8e122 of main,
and the CI run of cd8e122 (fresh clone, 24 December from 14:06 UTC) made
the same 5,059,698 Newton iterations and the same figures as that of 888b426.

## Filter response

- **Ringing at the time step in node waveforms.** The first core transients
  (trapezoidal, 5 ns steps) showed a 25 MHz zigzag on every node that looked
  like an unstable write loop. It disappeared at 1 ns steps, so it was the
  integrator ringing, not the circuit. Every deck now uses Gear integration.
- **Track-and-hold droop.** The track-and-hold nets carried only one or two
  unit gates, and the minimum switch left 6 to 13 mV on them at hold, a 12 to
  26 % current error on the switched parts. A 75 fF MIM capacitor and a
  dummy switch on each net brought the held error to about 0.1 %.
- **Held-sample error is a gain error in weak inversion.** The memories run
  at gm/ID near 20 /V, so a constant step of the held gate multiplies the
  held current: 0.7 mV of net injection is 2 % of the current, signal
  included. With the large memory coefficients this moved the DC gain by
  up to 2 dB either way as the dummy switches were resized. The dummy is now
  half the write switch, tuned in the `hold` bench with the sequencer's edge
  order (each complement one stage behind its phase). In the CI runs of commits
  c04f398 and c64ae49 the held-sample errors are 0.08 to 0.48 % over the memories and
  corners, and 1.08 % for node 1's memory B at tt, which memory A of the same
  node (0.34 %) does not share and which is not understood yet. The budget is
  0.15 %, so the item stays open. The next step is a larger memory gate capacitance or a
  memory in stronger inversion, traded against settling at the trough.
- **Flat gain loss at the output.** The first whole-filter runs gave -2.27 dB
  at 25 kHz at tt, 1.3 dB below the ideal, which misses the -2 dB bound of
  `function_gain`. The demodulator's gaps cost 0.35 dB, the input copies 0.18
  dB, and the rest was not traced yet. The output mirror now has eleven
  copies instead of ten (2/s), which gives -1.45 dB at tt (`main`, signoff sim
  of 23 December at 00:00), and its bias subtraction became 3.25 J so `iout`
  stays near 2 uA.
- **Passband edge at fast_hot.** At fast_hot the passband droops 1.87 dB at
  50 kHz against 1.33 dB at tt. The measured held-sample errors explain the
  shape at tt (the difference equations with those errors predict 1.03 dB)
  but not the extra droop at fast_hot, so another element errs there. The
  z-domain model with block-measured element errors is the tool to find it.
  Delaying the modulators' steering by 3 ns after the write switches open
  lowered node 1's held-sample error at fast_hot from 0.48 % to 0.29 % in
  a development copy of the `hold` bench with delayed steering sources. The
  sequencer now orders its edges (corners and mismatch, below).
- **Node ports.** `node_end` has no input port of its own: the input
  modulator drives node 1's net `n` directly, and node 3 leaves it to its
  memories. The write switches have their own phase lines (`w1`, `w2`), which
  the sequencer drives apart from `p1` and `p2`.
- **Node 1 carries the input's quiescent current.** The input modulator
  delivers 0.4 uA into node 1 in every phase, and `node_end` serves nodes 1
  and 3 with the same bias, so node 1 runs 1.6 units over its bias. This
  only moves the node's DC level (about 3 % of J), but it is an asymmetry
  between nodes 1 and 3 that a later revision should remove.

## Corners and mismatch

- **Multi-finger devices did not scale like their unit.** The first cut built
  each memory and pair as one device with `nf` fingers. In a DC check at the
  unit current, a 27-finger memory carried 15 % more per finger than a
  one-finger unit at tt and 10 % more at fast_hot, and a 10-finger one the
  same, because ngspice picks a sky130 device's BSIM4 bin by its whole width
  (a 40 um device takes the wide bin, a 6 um four-finger one a bin whose
  `pclm` is negative at some corners). With `.option wnflag=1`, which bins by
  W/nf, tt agrees within 0.01 % but fast_hot still reads 2.5 to 4.6 % low for
  2 to 27 fingers. Every ratioed NMOS is now a number of one-finger units
  (w = 1.5 um, l = 3 um), so a coefficient is rounded to whole units (a1 = 27,
  aL = 10, b = 4). The units were first repeated as instances; they are now
  one kit instance each with `m` and `mult = m`, since ngspice bins and scales
  an `m` copy exactly like the unit, and the kit divides each instance's
  threshold mismatch by the square root of `mult`, which gives the spread of
  that many independent units. A 20 us whole-filter deck read the same output
  within 0.3 nA rms with 176 fewer devices and took 17 % less CPU. The drawn
  core keeps its units as instances, for LVS, and the ratio benches expand
  each repeat back into units, so every unit still draws its own mismatch
  there. `make size` checks the netlists and
  prints the ideal response in whole units: 1.07 dB of ripple and 30.6 dB of
  stopband, against 1.00 and 30.0 dB. In the `hold` bench at tt every mirror
  term now reads within 0.06 % of its ratio (`signoff sim ... hold --corner
  tt`, 23 December at 05:34, schematic).
- **Edge order.** The sequencer drives the write and track-and-hold switches
  from the phases, so they open at a phase's end. The first ordered version
  drove the swap gates, the inverter role switches and both modulators from a
  copy whose fall came 1.1 to 1.4 ns later through four kit delay gates. Each
  gate's slow internal edges add time steps, and the late edges made a second
  cluster at every phase end: a 20 us whole-filter deck at tt took 8362 time
  steps and 110 s, against 4209 steps and 47 s with no delay at all (the
  first 20 us of the passband deck, run on 23 December from 11:50 in a scratch
  copy of the tree, the first alone, the second beside six other runs). At slow_cold_high the chain gave only 0.82 ns. The late phases now
  come from a set-reset latch of two NOR gates, set by one phase and reset by
  the other, so the swap gates and the modulators keep their state through the
  20 ns gap and change over at the start of the next phase, with that phase's
  own edges. The latch reads the driven swap gates back, so one swap phase
  rises only once the other has fallen at its pins. The `ctrl_edges` bench
  reads 21.8 ns or more from a write edge to the next late edge, swap gates
  that break 0.54 ns (fast_hot) to 1.16 ns (slow_cold) before they make, and
  modulators that make 0.70 to 1.57 ns before they break (rows `edge_order`,
  `swap_break_before_make` and `steering_make_before_break`; `signoff sim
  ... ctrl_edges`, 23 December at 11:59). During the gap the nodes keep the
  inflow that their memories absorbed, where with the delay chain they took
  the next phase's inflow with nothing writing. In the hold bench the
  settling residue at slow_cold fell from 2.0 % to 0.29 % (node 2).
- **Track-and-hold terms read 1.4 to 3.2 % strong.** The switched parts on
  the track-and-hold nets (`gta`, `ama` in the hold bench) carry the
  inverter's gain and the hold step of the 75 fF nets. Every mirror term on a
  memory gate is within 0.06 %, so the error sits in the track-and-hold.

- **Held-sample error on the sequencer's edges.** Each attempt below is a
  `hold` run on the schematics (`signoff sim signoff/truswap.toml hold`) at
  the corner named; the limit is 0.15 %.
  1. Unit geometry and ordered edges, the first cut's dummies (half the write
     switch, 3/4 of the track-and-hold switch). Node 1 read +0.29 and +0.18 %
     at tt and +0.05 and -0.08 % at fast_hot, nodes 2 and 3 -0.16 to -0.26 %
     at tt and -0.38 to -0.42 % at fast_hot (runs of 23 December at 05:08,
     131 us deck). The track-and-hold terms read 1.4 to 3.2 % strong, because
     a 0.42 um dummy over-cancels a 0.56 um switch.
  2. Track-and-hold switches widened to 0.84 um, twice their dummies. Node 2's
     dummies trimmed to 0.455 um. Nodes 1 and 3 share `node_end` but erred
     0.5 % apart, so the cell takes its dummy width as a parameter, 0.79 um at
     node 1 and 0.98 um at node 3. Worst 0.18 % at tt, 0.31 % at slow_cold and
     0.21 % at fast_hot, all at node 1; nodes 2 and 3 within 0.15 % at every
     corner, the track-and-hold terms within -0.1 to -1.0 % (runs of 05:52 on
     the 32 us deck). Node 1 moves 0.5 % between slow_cold and fast_hot where
     node 3 moves 0.1 %. Its node net takes the input modulator's switch quad,
     whose steering edge follows the write switch by 2 to 3 ns, and in a
     waveform at fast_hot node 1's net rises 34 mV as its write switch opens
     where node 3's falls 17 mV.
  3. Node 1's dummy at 0.77 um to centre its corners, with the sequencer's
     four delay gates, the input quad at minimum width and node 2's core
     extracted. The extraction couples the node net into node 2's held gates
     (drawn core, below), which moved node 2 by about -0.25 %, so its dummies
     were trimmed again, to 0.485 um and then to 0.49 um on the 10 nm grid.
     Worst 0.26 %: node 1 +0.26 % at slow_cold and -0.25 % at fast_hot,
     node 2's memory A -0.25 % at fast_hot, every other memory within 0.15 %
     at every corner (runs of 07:24 with 0.485 um). The row stays open with
     this figure, and node 1's dependence on the corner is the next thing to
     find.

- **Held-sample figures at slow_cold depend on the solver.** After the
  change to the latch, the hold bench at slow_cold read node 2's memory A at
  -1.11 % and node 3's at +0.64 % in a whole run, where the same netlist with
  the clock source's ramps at 2 ns instead of 0.2 ns read -0.12 and +0.09 %,
  and with `reltol=1e-4` read +0.03 and +0.04 % (0.2 ns) and -0.68 and
  +0.18 % (2 ns). Nodes 1 and 3's memory B and every memory at tt and
  fast_hot moved by less than 0.1 %. The figure at slow_cold therefore carries
  a numerical spread of about 1 %, larger than the limit, and no trim of the
  dummies can settle it until the bench reads those two memories robustly.
  Why only they are sensitive is not found yet. The whole bench at
  `reltol=1e-4` was tried as the fix and dropped: at fast_hot it stopped on a
  time step too small at 30 us, and at tt it read node 2's settling residue
  at 0.61 % where the default reads 0.08 %, so the residue's single sample is
  as sensitive as the held figures (runs of 23 December at 13:33). The runs were
  `signoff sim` of the hold bench at slow_cold, 23 December from 12:55 to
  13:20, core extracted; the row stays open with the whole run's figure.
- **Settling residue at the +1 uA level.** The hold bench's second level is
  now +1 uA, the THD tone's peak, and its residue is read 7.5 us after the
  step. In the CI run of commit ee7d317 node 2 read 2.0 % and node 3 1.19 %
  at slow_cold (0.27 % at tt, 0.013 % at fast_hot), against 0.3 %, where the
  first cut read 0.04 % at +0.3 uA after 60 us. The one-node trough bench reads
  0.018 % at slow_cold, so the filter's own ringing after the step is not yet
  separated from the write loop's settling. The row now reads the reduced deck
  below, where it is met.
- **Held-sample error on the reduced deck.** Since the whole filter's hold
  run could not decide the rows, both now read `node_hold`: each node cell
  alone on the synthesised sequencer's edges, its neighbours as stand-ins and
  loads, the input modulator at node 1 and the output modulator at node 3, at
  `reltol=1e-5` with abstol and vntol scaled alike. Each figure is a 30 ns
  window average over three periods at each of two levels, and the held gain
  is the held current's change between the levels over the written current's.
  Two faults of the first cut of this deck: it read the residue only from the
  memories' currents, where the row defines it on the node net, so the net's
  windows were added beside them; and the first series judge failed node 3's
  memory A at tt, whose steps grew from 0.0014 to 0.0017 %, the solver's own
  scatter, so a last step under a fiftieth of the limit now counts as
  settled. The attempts below trim the dummies of nodes 1 and 3, whose cell
  takes the width as a parameter; node 2's are drawn in its core and stay at
  0.49 um. Signed errors of memories A and B, limit 0.15 %.
  1. Both widths together at `reltol=1e-4` (runs of 24 December before
     06:00). At tt, 0.80 um read node 1 -0.20/-0.20 % and node 3
     -0.26/-0.24 %, 0.88 um -0.004/+0.011 and -0.067/-0.034 %, 0.96 um
     +0.19/+0.22 and +0.13/+0.17 %; at slow_cold 0.88 um read node 1
     +0.10/+0.13 %, node 2 -0.03/+0.13 %, node 3 -0.03/+0.02 %.
  2. Node 3 at 0.90 um and node 1 stepped, `reltol=1e-4` (runs of
     24 December from 06:00 to 06:10). At fast_hot node 1 read -0.34/-0.32 %
     at 0.84 um, -0.22/-0.20 % at 0.88 um and -0.10/-0.08 % at 0.92 um; at
     slow_cold 0.84 um read +0.03/+0.05 %. Node 1 moves about 0.33 %
     between slow_cold and fast_hot at every width, and its slope is 2.0 %
     per um at slow_cold, 2.5 at tt and 3.0 at fast_hot, so the uncancelled
     charge is amplified by a memory gm/ID that moves with the corner. That
     spread is wider than the 0.30 % between the limits, so the best width
     centres it: 0.90 um at node 1, and 0.92 um at node 3 from its own
     slope.
  3. The widths of attempt 2 in the tolerance series below (`make
     hold-series`, runs of 24 December from 06:12 to 06:19). Worst 0.172 %:
     node 1's memory A at fast_hot (-0.172 %) and memory B at slow_cold
     (+0.166 %), node 2's memory A -0.154 % at fast_hot, every other memory
     within 0.14 %. The row stays open with this figure. Node 1 takes the
     input modulator's steering edge 2 to 3 ns after its write switch opens
     and runs at the input's quiescent current; a write switch whose charge
     does not move with the corner, or a smaller swing of node 1's net at
     that edge, is the next thing to try. The settling residue is met:
     0.013 % at worst (node 2, fast_hot), against 0.3 %.

  The series, `signoff sim` of the node hold deck at three tolerances,
  schematics with node 2's core extracted, figures in %:

  | Corner | Figure | reltol 1e-4 | reltol 3e-5 | reltol 1e-5 | Last step | Converged |
  |---|---|---|---|---|---|---|
  | tt | node 1 A | +0.0451 | +0.0486 | +0.0506 | +0.0020 | yes |
  | tt | node 1 B | +0.0625 | +0.0672 | +0.0667 | -0.0006 | yes |
  | tt | node 2 A | +0.0176 | +0.0211 | +0.0235 | +0.0024 | yes |
  | tt | node 2 B | +0.1277 | +0.1302 | +0.1285 | -0.0017 | no |
  | tt | node 3 A | +0.0299 | +0.0324 | +0.0335 | +0.0012 | yes |
  | tt | node 3 B | +0.0675 | +0.0709 | +0.0711 | +0.0002 | yes |
  | tt | residue, node 1 | 0.0031 | 0.0030 | 0.0030 | 0.0000 | yes |
  | tt | residue, node 2 | 0.0020 | 0.0019 | 0.0021 | +0.0002 | yes |
  | tt | residue, node 3 | 0.0030 | 0.0029 | 0.0030 | 0.0000 | yes |
  | slow_cold | node 1 A | +0.1351 | +0.1377 | +0.1388 | +0.0011 | yes |
  | slow_cold | node 1 B | +0.1552 | +0.1648 | +0.1660 | +0.0012 | yes |
  | slow_cold | node 2 A | -0.0268 | -0.0237 | -0.0222 | +0.0015 | yes |
  | slow_cold | node 2 B | +0.1258 | +0.1341 | +0.1348 | +0.0007 | yes |
  | slow_cold | node 3 A | +0.0443 | +0.0458 | +0.0464 | +0.0006 | yes |
  | slow_cold | node 3 B | +0.0902 | +0.0957 | +0.0958 | +0.0001 | yes |
  | slow_cold | residue, node 1 | 0.0035 | 0.0035 | 0.0035 | 0.0000 | yes |
  | slow_cold | residue, node 2 | 0.0027 | 0.0027 | 0.0025 | -0.0001 | yes |
  | slow_cold | residue, node 3 | 0.0033 | 0.0034 | 0.0034 | -0.0001 | yes |
  | fast_hot | node 1 A | -0.1650 | -0.1687 | -0.1718 | -0.0031 | yes |
  | fast_hot | node 1 B | -0.1387 | -0.1538 | -0.1556 | -0.0018 | yes |
  | fast_hot | node 2 A | -0.1494 | -0.1527 | -0.1539 | -0.0012 | yes |
  | fast_hot | node 2 B | -0.0465 | -0.0602 | -0.0644 | -0.0042 | yes |
  | fast_hot | node 3 A | -0.1127 | -0.1145 | -0.1152 | -0.0007 | yes |
  | fast_hot | node 3 B | -0.0679 | -0.0758 | -0.0776 | -0.0018 | yes |
  | fast_hot | residue, node 1 | 0.0046 | 0.0050 | 0.0039 | -0.0011 | yes |
  | fast_hot | residue, node 2 | 0.0118 | 0.0128 | 0.0121 | -0.0006 | yes |
  | fast_hot | residue, node 3 | 0.0046 | 0.0053 | 0.0037 | -0.0016 | yes |

  Every last step is under 0.005 %, a thirtieth of the held-sample limit.
  One series is a listed miss of the judge, which is left as it is: node 2's
  memory B at tt moved +0.0025 and then -0.0017 %, both steps above its
  floor of a hundredth of the limit and of opposite sign, so it is not
  monotone; its whole range is 0.0025 %, which decides nothing about the
  row. The Newton iterations of one run were 29,820, 43,178 and 61,430 at
  tt, 31,954, 46,382 and 65,909 at slow_cold and 48,130, 90,983 and 167,561
  at fast_hot; the sign-off runs the last column.

  The whole filter's hold run, with the same widths, read node 1's memory A
  at +0.51 % at slow_cold and +0.35 % at tt, node 2's memory A -0.46 % at
  slow_cold, and 0.21 % at worst at fast_hot; its settling residue read
  0.46 % at slow_cold (`signoff sim` of the hold bench, 24 December 06:12 to
  06:15, schematics, core extracted). Those figures stand within the whole
  deck's solver spread of about 1 % (the entry above), so the whole run stays
  in the sign-off as the row `hold_cross_check`, held to 1.5 %, which it would
  leave if a node's memories or its swap network stopped holding at all.
- **Input switch quad in triode at slow_cold with mismatch.** The input
  modulator's gain bench, with mismatch at slow_cold, lost a quarter to a half
  of the gain in one to four of 16 copies, where path A's cascode left its
  source in triode behind the minimum switch (sigma 11.9 and 18.5 % over two
  samples). Switches three times as wide cured that corner but lost 19 % of
  the gain at tt and 30 % at fast_hot without mismatch, and twice as wide lost
  9 % in one fast_hot sample, so the quad is back at minimum width and the row
  `input_gain_spread` stays open (runs of `ratio_input_modulator`, 23 December
  06:30 to 06:35, schematic). Since the repeated units became one instance
  each, the samples draw differently: in the CI run of commit 862df2f the
  first slow_cold sample read a mean gain 4.6 times the nominal and 116.7 %
  of spread, with every copy wrong in the same direction, and the second
  13.6 %. A draw that moves all 16 copies at once points at a part they
  share (the bias tree or the bench's phase drivers), which is not found yet.
- **Function at slow_cold with mismatch.** The `main` bench at slow_cold,
  without mismatch and with five fixed-seed samples, is kept in
  `doc/slow_cold_record.md`, which `make slow-cold-run` writes (outside CI)
  so that the same record can be made again after a circuit change. The
  record before the quad's change stays in `doc/slow_cold_record_before.md`. On
  commit 3190e03 (`signoff sim signoff/truswap.toml main --corner slow_cold
  --samples 5 -j 2`, 24 December from 07:18 to 07:31, schematics, core
  extracted) the nominal run reads -0.44 dB at 25 kHz and 29.59 dB of
  rejection. The samples read -1.65, -1.49, -5.66, -1.58 and -11.32 dB, with
  27.08, 29.34, 29.64, 29.45 and 14.22 dB of rejection, within 0.12 dB of
  the figures of older commits. Samples 3 and 5 fail. Both lie more than 2 dB
  under the nominal gain, and sample 5 also misses the 26 dB of
  `function_rejection`. To find the block, we reran each sample from a
  scratch copy of its deck that saves node 1's net, the input quad's nets and
  currents, the node memories' currents and gates, node 3's nets and the
  output modulator's nodes, and prints every device's threshold shift. The
  copies wrote the sign-off runs' output waveform byte for byte and took the
  same Newton iterations, so their draws are the same. A draw below is the
  threshold shift against the nominal run, in sigma of the kit's mismatch
  for that geometry: 55 mV for the minimum NMOS switch, 10.7 mV for the
  output mirror's input device and 3.2 mV for its eleven output copies.
- **Sample 3 loses 5.2 dB flat at path B's switch into node 1.** Path B's
  switch to `out` (`Xswitch_b_out`) drew +106 mV (1.9 sigma) over the
  corner's own +62 mV. Its gate sits at 1.62 V and its source on node 1's
  net at 0.65 V, and with 0.97 V of gate drive it no longer passes path B's
  0.38 uA. In every phase 2 (mb high) `path_b` climbs to 1.52 V within about
  150 ns (0.68 V in the nominal run) and `b_mid` to 1.53 V, which leaves
  path B's cascode 10 mV and its source device 90 mV, both in triode. Path B
  then delivers 0.29 uA and 14 % of its signal into node 1 (a slope of
  -0.027 on the input current against -0.196), while phase 1 is untouched.
  The chopped current into node 1 reads -19.3 dB at 25 kHz against -14.5 dB
  nominal, and this loss carries through nodes 1 to 3 and the output at both
  tones. With only this switch's draw taken back (its gate raised by 106 mV
  in the scratch copy, every other draw unchanged), the sample reads -0.35 dB
  and 28.74 dB.
- **Sample 5 loses its shape at path A's switch into node 1.** Path A's
  switch to `out` (`Xswitch_a_out`) drew +133 mV (2.4 sigma). In every
  phase 1 (ma high) `path_a` settles at 1.53 V (0.68 V nominal) and `a_mid`
  at 1.54 V (1.31 V), so path A's cascode keeps 7 mV and its unit sources
  80 mV. Path A delivers 0.16 uA instead of 0.39 uA and none of its signal
  (slope 0.001 against 0.195). The chopped input into node 1 reads -20.4 dB
  at 25 kHz and -19.9 dB at 150 kHz. The shape is lost inside the nodes and
  not at the output, since node 3's memory difference already shows 13.8 dB
  of rejection against 29.8 dB nominal. Node 1 misses 0.23 uA in every phase 1,
  and this step at half the clock rate demodulates into an offset, so node
  1's memories sit at 6.1 and 7.4 uA (6.8 and 6.7 uA nominal) and node 3's at
  7.4 and 5.7 uA. The switch, now in saturation, passes a current set by its
  own gate-source voltage, that is by node 1's net, in place of the input's.
  Regressed over the record's 40 periods, its phase-1 current falls by about
  4 uS with node 1's net, against 133 uS for node 1's memory A, so the memory
  written in phase 1 keeps about 3 % less than its inflow. That is twenty
  times the held-sample budget of 0.15 %, and we take it as the reason for
  the lost shape, though no run isolates it yet. With only this
  switch's draw taken back, the sample reads -2.21 dB and 29.76 dB of
  rejection, so the switch alone costs the shape and 9.1 dB.
- **Sample 5's remaining 1.8 dB is the output mirror.** The mirror's input
  device drew +9.7 mV (0.9 sigma) and its eleven output copies -5.3 mV
  (1.6 sigma), so the ratio is 8.79 against 11.0 (-2.0 dB). The output mean
  is 1.0 uA low from both causes. The offset left by the lost switch brings
  the mirror input's mean to 0.135 uA (0.199 uA nominal), and the ratio takes
  20 % off the rest. With the switch's draw taken back the mean is 1.83 uA.
  Over the five samples the ratio is 10.78, 10.32, 11.6, 9.35 and
  8.79, a spread of about 10 % (sigma), as in the matching entries below.
- **The quad has little margin at slow_cold.** The loss starts well under
  3 sigma. Sample 1's `Xswitch_b_out` at +82 mV (1.5 sigma) keeps 86 % of
  path B's signal, with `path_b` at 1.22 V on average in phase 2 and 1.51 V
  at the signal's peak. Sample 2's `Xswitch_a_out` at +0.85 sigma already
  gives up 8.5 % of path A's signal. Two switches of 55 mV sigma each decide
  the input gain at this corner, which agrees with the quad's block bench
  above.
- **Output steps between phases.** Sample 1's output is 0.26 uA higher in
  phase 2 than in phase 1, with the same mirror ratio (10.78) in both. The
  mirror's input takes 0.199 uA from path M and 0.223 uA from path P, because
  path P's bias subtraction drew weak (its cascode -2.3 sigma and one stack
  unit -2.35 sigma). The subtraction takes 3.25 J out of a path current of
  about 1 uA and leaves 0.2 uA, so a 3 % error in it is 12 % at the mirror.
  Sample 4 (mean 1.50 uA, 0.40 uA higher in phase 2) combines a mirror ratio of 9.35
  with 0.139 and 0.182 uA at the mirror input. Neither sample fails a row.

  The scratch runs are `ngspice -b` of copies of each sample's `run.sp`
  under `build/`, with the sign-off's `.spiceinit` (24 December, 07:32 to
  07:55). Each took the same Newton iterations as its sign-off run (94,517
  for the nominal run and 99,549, 98,040, 99,712, 97,168 and 103,561 for the
  samples), and the two runs with a draw taken back took 100,471 (sample 5)
  and 100,433 (sample 3). The fix belongs to the quad, and the record is to
  be made again once the switches change.
- **Trapezoidal ringing on the shared phase lines.** The slow_cold sample
  that moved all 16 copies was the bench's integration, not the circuit. The
  gain bench ran the default trapezoidal rule, and the low one of the two
  phase lines, which every copy shares, rang by 30 to 50 mV from one time step
  to the next through the whole run. Each copy's out current rang with it,
  between about -2.6 and +3.6 uA, and the bench read it at single points, so
  every copy took the same wrong sign (`ngspice` on the sample's own deck
  with the phase lines and copy 1's nets written out, 24 December 07:20).
  The second sample rang as well and read 13.6 % of spread. With
  `method=gear`, as the filter's decks use, the ringing is gone and the same
  sample reads a mean gain 5 % under the nominal and 11 % of spread, the
  quad's own failure below. The bench now integrates with Gear and reads
  each phase as a window average over the last ma-alone and mb-alone phase
  of each level, 480 ns of the 499 ns phase from 4 ns after its start.
  The output modulator's gain deck shares its phase lines the same way but
  reads averages over whole periods. A scratch copy of it with Gear read 11.7
  to 13.4 % of spread at tt and slow_cold over two samples, against 11.7 to
  13.5 % with the trapezoidal rule in the CI run of commit 4d7dda7
  (`signoff sim` of the copy, 24 December near 08:15, schematic), so the
  output gain's pending figure is the circuit's own.
- **Input quad on low-threshold switches.** The stress bench
  (`stress_input`) drives one copy of the input modulator from phase lines
  on a rail 3 sigma of the switch's threshold below vdd, beside a copy on the
  normal phases, with the source stepped between +1 and -1 uA. The sigma
  comes from the kit's continuous models, whose threshold mismatch is
  `sw_mm_vth0` (3.356 mV for `nfet_01v8`, 5.456 mV for `nfet_01v8_lvt`) over
  the root of W L mult in um. For the low-threshold device that term is the
  whole draw. The regular NMOS's draw is further scaled by its model bin's
  threshold factor, which at the minimum size gives about 55 mV a sigma, as
  the record above finds, so the bench's 40 mV for the regular switch
  stressed it less than 1 sigma. Even so, at slow_cold the minimum regular
  switch 40 mV low left path A's cascode 47 mV inside saturation in the mb
  phase, where path A goes into the dump, against 458 mV on the normal phases
  (`signoff sim signoff/truswap.toml stress_input --corner
  slow_cold,tt,fast_hot`, 24 December 07:21, schematic). The quad is now the
  kit's low-threshold NMOS at its minimum size (0.42 by 0.15 um, whose
  3 sigma is 65 mV), which keeps its channel charge near the regular
  switch's. The results below are runs of 24 December from 07:34, schematic.

  | Corner | Cascode margin, gates 3 sigma low | Same, normal gates | Gain change under stress | Newton iterations |
  |---|---|---|---|---|
  | tt | 736 mV | 736 mV | 0.0001 % | 2913 |
  | slow_cold | 542 mV | 549 mV | 0.0015 % | 3019 |
  | fast_hot | 928 mV | 928 mV | 0.0001 % | 2980 |

  At `reltol` 1e-4 and 1e-5 the margins move by less than 0.1 mV and the
  gain change by less than 0.0003 %, so the deck runs at the default
  tolerance. With the mismatch models (`signoff sim ...
  ratio_input_modulator --samples 2`) the gain bench reads:

  | Corner | Sample | Spread | Worst copy | Mean gain error | Newton iterations |
  |---|---|---|---|---|---|
  | tt | 1 | 1.88 % | 4.58 % | -1.47 % | 3064 |
  | tt | 2 | 1.69 % | 5.03 % | -2.16 % | 3025 |
  | slow_cold | 1 | 2.08 % | 4.87 % | -1.44 % | 2622 |
  | slow_cold | 2 | 1.87 % | 5.37 % | -2.22 % | 3470 |
  | fast_hot | 1 | 1.64 % | 4.34 % | -1.60 % | 3312 |
  | fast_hot | 2 | 1.48 % | 4.73 % | -2.21 % | 3268 |

  The regular switches, on the same bench at slow_cold, read 11.5 % of
  spread in both samples and worst copies of -43.6 and -48.7 %. The rows
  `input_gain_worst_copy`, `input_cascode_margin` and `input_stress_gain`
  hold these figures, and `input_gain_spread` is met. The quad's charge
  moved node 1's held sample by 0.005 % at most (node hold deck below), so
  node 1's dummy stays at 0.90 um.

  | Corner | Node 1 A before | Node 1 A after | Node 1 B before | Node 1 B after |
  |---|---|---|---|---|
  | tt | +0.0506 % | +0.0517 % | +0.0667 % | +0.0675 % |
  | slow_cold | +0.1388 % | +0.1347 % | +0.1660 % | +0.1634 % |
  | fast_hot | -0.1718 % | -0.1679 % | -0.1556 % | -0.1564 % |

  Before is the `reltol=1e-5` column of the series above, after is `signoff
  sim signoff/truswap.toml node_hold --corner tt,slow_cold,fast_hot`
  (24 December 07:23 to 07:33, schematics, node 2's core extracted, 61438,
  65742 and 165092 Newton iterations). The function deck at tt reads
  -0.410 dB at 25 kHz and 29.67 dB of rejection (`signoff sim ... main
  --corner tt`, 07:27, 95263 Newton iterations). At slow_cold the five
  fixed-seed samples that read -1.74, -1.53, -5.71, -1.64 and -11.40 dB at
  25 kHz with the regular quad now read -1.63, -0.93, +0.58, -1.98 and
  -0.07 dB, with 28.9 to 29.8 dB of rejection, against -0.44 dB and 29.6 dB
  without mismatch (`signoff sim ... main --corner slow_cold --samples 5`,
  07:41 to 07:52, 95126 to 100438 Newton iterations a run). The spread left,
  1.06 dB sigma, is of the size of the output modulator's gain spread (13 %
  sigma, about 1.1 dB), which stands on the pending list.
- **The record after the low-threshold quad and the unit sources.** On
  commit e7a9690 (`signoff sim signoff/truswap.toml main --corner slow_cold
  --samples 5 -j 4`, 24 December, runs ending 08:07, schematics, core
  extracted) the nominal run reads -0.47 dB at 25 kHz and 29.47 dB of
  rejection, and the five samples read -1.68, -0.96, +0.56, -2.01 and
  -0.08 dB with 28.86 to 29.76 dB of rejection. No sample lies more than
  1.54 dB under the nominal gain, and every one passes. What is left is the
  output modulator's spread: sample 1 steps by 0.46 uA between phases and
  sample 3 reads 0.56 dB over unity, both from the output mirror and path
  P's subtraction (the entries above), which `output_gain_spread` holds open.
- **Node switches 3 sigma weak.** The node cells' write, track-and-hold
  and role switches are the kit's regular NMOS, whose threshold draw the
  model scales by a factor of length and width, so a minimum switch has
  55.5 mV of sigma and the 1.68 um write switch 12.9 mV. The swap gates'
  NMOS halves are the low-threshold device at 1 by 0.15 um, whose draw has
  no such factor (14.1 mV). The `node_stress` bench is the node hold deck at
  `reltol=1e-4` with the synthesised sequencer on a rail below vdd by three
  times the largest switch sigma, so every node switch closes at least
  3 sigma weak (`tools/node_stress.py` writes it from the cells). The runs
  below had the swap gates as minimum regular devices, which set the rail at
  167 mV. The 0.84 um track-and-hold and role switches now set it at 73 mV,
  where the bench read the worst residue at 0.0114 % at slow_cold (`signoff
  sim signoff/truswap.toml node_stress --corner slow_cold` on commit 31abf30,
  25 December, schematics with node 2's core extracted), against 0.286 % in
  the CI run of commit e771169 with the regular swap gates at 167 mV. A first run on the
  regular quad's tree read every node's residue within 0.075 % at slow_cold
  (scratch copy of the deck, 24 December near 08:00). On commit e7a9690 with
  the deck as committed (`signoff sim signoff/truswap.toml node_stress
  --corner slow_cold`, 24 December, 34,070 Newton iterations, schematics,
  core extracted) the residue reads 0.091 % at worst (node 1), against
  0.002 % on full gates, and the held samples move by up to 0.1 %, since the
  weaker gates carry less channel charge. The row `node_stress_residue`
  holds the residue to the settling row's 0.3 % at slow_cold. At today's
  node nets (0.60 to 0.67 V at slow_cold, `make size`) the regular switches
  therefore pass.
- **Swap gates on low-threshold NMOS.** A swap gate passes a driven
  inverter output to a swapped pair's gate, about 0.25 pF for the two units.
  At slow_cold a minimum transmission gate read 35 kOhm at 0.62 V, 159 kOhm
  at 0.70 V and 512 kOhm at 0.75 V, where both halves are near threshold.
  That gave the pair's gate time constants of 9 to 130 ns, and a threshold
  draw moves them exponentially. With a 1 by 0.15 um low-threshold NMOS half
  the same gate reads 2.9, 5.3 and 9.7 kOhm, a time constant near 1.4 ns at
  0.70 V. The PMOS halves stay at the minimum size. These are operating
  points of one gate at ss, -20 C and 1.62 V with the kit's continuous
  models, and the pair's capacitance is an AC run of its two units at 0.6
  to 0.7 V (scratch decks, 25 December).
- **Path A has no headroom at the revision's node net.** With out held at
  0.9 V instead of node 1's 0.65 V, the stress deck at slow_cold shows two
  limits (its slow_cold deck of 07:34 with node 1's level replaced by 0.9 V,
  run alone). The minimum low-threshold switch, with 0.72 V of gate drive,
  no longer passes path A even on normal gates: path A's drain rises to
  1.56 V and the gain falls to 2 % of the nominal. A 2 um switch passes it
  on normal gates (gain 0.191), but path A's drain then sits at 1.20 V, 0.11 V
  below the cascode's source, and the cascode's margin reads -310 mV. With the
  gates 3 sigma low that copy's gain falls to 0.015. The quad alone cannot
  meet the revision's node nets, so the input modulator's path A and its
  cascode bias must be redrawn with them.
- **The unit cascodes moved the held samples.** With the node and inverter
  sources and their cascodes built from units (Matching, below), the node hold
  deck's signed held-sample errors moved by +0.01 to +0.04 % at tt, -0.01 to
  -0.03 % at slow_cold and +0.05 to +0.11 % at fast_hot. Every memory's
  spread over the three corners narrowed from 0.16 to 0.32 % to 0.11 to
  0.18 %, and the worst figure fell from 0.172 % (node 1, memory A, fast_hot)
  to 0.164 % (node 2, memory B, tt), still over the 0.15 % row. The sources
  alone, in units behind the drawn cascodes, read within 0.004 % of the old
  figures at tt (+0.050/+0.067, +0.028/+0.127 and +0.033/+0.071 % for nodes 1
  to 3), so the cascodes make the move. They put 3.5 times the old width on
  each node net and twice on the inverter's output, in junction and overlap
  capacitance, and they change the sources' drops. Which of these moves the
  held charge is not separated yet. The dummies were not retrimmed. Nodes 1 and 3
  hold at every corner, and node 2's memory B sits about 0.1 % above its
  memory A at every corner (0.024 against 0.129 % at tt before the change),
  an offset of the drawn core whose dummies are drawn at 0.49 um. Centring
  node 2 in its core is the next step. Signed errors of memories A and B in %,
  `signoff sim signoff/truswap.toml node_hold --corner tt,slow_cold,fast_hot
  -j 2` at reltol 1e-5, schematics with node 2's core extracted, before from
  the tolerance series above and after from the runs of 24 December near
  07:30 UTC on the cells of commit dbf161d:

  | Corner | Node 1 before | Node 1 after | Node 2 before | Node 2 after | Node 3 before | Node 3 after |
  |---|---|---|---|---|---|---|
  | tt | +0.051/+0.067 | +0.086/+0.107 | +0.024/+0.129 | +0.055/+0.164 | +0.034/+0.071 | +0.042/+0.083 |
  | slow_cold | +0.139/+0.166 | +0.111/+0.137 | -0.022/+0.135 | -0.042/+0.108 | +0.046/+0.096 | +0.034/+0.083 |
  | fast_hot | -0.172/-0.156 | -0.069/-0.047 | -0.154/-0.064 | -0.076/+0.028 | -0.115/-0.078 | -0.068/-0.027 |

  The settling residue stays met (0.014 % at worst, node 2 at fast_hot). One
  run took 61,594, 64,496 and 165,073 Newton iterations at tt, slow_cold and
  fast_hot. On the same cells the trough bench's residue is 0.010, 0.014 and
  0.020 % at tt, slow_cold and fast_hot (10,443, 10,701 and 10,378
  iterations), the write loop's phase margin 62.3 degrees at worst, at
  slow_cold (1,185, 1,210 and 960 iterations), and the main deck at tt reads a
  function gain of -0.389 dB and a rejection of 29.62 dB (95,104 iterations),
  from `signoff sim signoff/truswap.toml trough memory --corner
  tt,slow_cold,fast_hot -j 2` and `signoff sim signoff/truswap.toml main
  --corner tt -j 1`, 24 December between 07:37 and 07:47 UTC. The whole
  filter's hold run reads 0.503 % at worst (node 1, memory A, slow_cold)
  against its 1.5 % band (42,125, 85,729 and 34,711 iterations), and the
  swap-proof deck at tt a match of 0.013 dB and a separation of 0.166 dB
  (136,644 iterations), from the same command with `hold` at the three
  corners and `swap_proof` at tt, commit 1b2c1d1, 07:53 to 08:00 UTC.

## Benches

- **A planted fault that the ratio bench could not see.** With the units
  given as `m`, the first rewrite of the C2 fault typed the cross pair's
  count as 3 instead of 4. The ratio bench divides each element's current by
  its own unit count, so it read the three-unit pair as exact and the fault
  would have passed. Only `make size`, which checks the counts against the
  sizing, sees a wrong count. The fault is now the unit line typed 1.15 um
  wide, which the ratio bench catches (the fault check passed in the CI run
  of commit 862df2f).
- **A bench's stand-in sequencer left behind.** After the latch replaced the
  delay chain, the trough bench still made its late phases with four delay
  gates, so it settled on edges the filter no longer has. It now uses the
  same two-NOR latch reading its swap gates back, and reads 0.019 % at worst
  (CI run of commit 862df2f, schematic), as before.

- **Loop gain with floating gates.** The first write-loop bench held both
  phases low, so the swapped transconductor gates floated, the operating
  point put node 2 at 40 mV and the loop gain read 0 dB. The write switches
  have their own phase lines (`w1`, `w2`), so the bench can open them alone
  and keep the swap network and inverter in phase 1.
- **Shared stand-ins coupled two probe copies.** A double-injection probe in
  two copies of node 2 shared its neighbour stand-ins, and the current
  injection leaked into the voltage copy. The bench now breaks the loop at
  memory A's gate with an inductor and loads the return side with a replica
  of the memory gate. It reads 63 to 72 degrees over the corners.
- **Counter skips in ngspice.** With the default truncation tolerance a
  whole clock edge can fall into one time step, and the synthesised counter
  then skipped states: reset was released late or ready never rose. The
  decks first set `trtol=1` throughout, which doubled the steps at each clock
  edge. The cause, and the guard that now lets the response decks run at
  `trtol=3`, are under Cost below.
- **Clock gaps.** The first phase sources left 40 ns between phases, twice
  the 20 ns of the plan, which doubles the demodulator's gap loss (about
  0.8 dB instead of 0.35 dB). The phases are now 480 ns with 20 ns gaps.
- **A DC window ending on the level step.** The first passband schedule ended
  its first DC window exactly at the step, where the interpolated input is
  between the levels, and the measurement refused the window as unsteady.
  Windows now end a microsecond before each change.
- **Ratio benches measure the schematic's units, not the layout.** The
  element-ratio decks put every element of a node on a copy of the net that
  it copies, with its drain on a copy of the node's summing net (0.24 to
  0.27 V over the corners). Without mismatch every unit on one gate and one
  drain carries the same current, so the systematic errors only show the
  drain difference between the summing net and the inverter's cascode source
  (0.07 % at most). They guard the unit geometry, and the deck writer refuses
  a multi-finger or multiplied element outright. The drawn core's extraction
  will add errors of its own.
- **Mismatch means over 16 copies are not limits.** A one-unit element against
  a two-unit reference spreads by 2 to 6 % (sigma), so its mean over 16 copies
  carries a standard error near 1.3 %, and two fixed-seed samples gave means
  of up to 3.2 %. The mean rows hold the systematic part without mismatch.
  The spread rows run two fixed-seed samples at every corner and hold the
  largest sigma to 10 %, twice what one unit of 4.5 um2 is expected to
  spread, so an element drawn small or wired to the wrong gate shows.
- **Stand-in references need a start.** A first stand-in reference, a
  high-gain voltage loop on the gate, settled with its gates near 1e9 V. The
  current loop that replaced it (the drain held by a follower, the drain
  current taken back out of the gate) failed its operating point in one
  sample, and the transient start that followed left the summing nets near
  vss. The decks now set a nodeset on every gate and summing net and count
  every copy whose memory current or summing net is off, which voids the
  summary figures.
- **Trough settling needs tight tolerances.** With the default tolerances the
  residue at 400 ns read 0.002 to 0.9 % and moved with every change, since it is
  tens of nA on a current of ten microamps. At `reltol=1e-5` it reads below
  0.02 % at every corner. The nodes also need the reset state first: from the
  operating point with both write switches open, memory B of node 1 started
  near zero and memory A near twice its bias, a mode of the lone node that
  decays over about 14 phases.
- **The reference pin far above the supply in power-down (open).** Every whole-filter deck
  feeds `iref` from an ideal 1 uA source with 1 pF beside it. While `en` is
  low the bias tree's clamps leave the pin with no path, so the initial
  transient solution puts it at 57.9 V at tt, 252 V at slow_cold and 71 V at
  fast_hot (wake-up run logs of the CI run of commit 94e73fa). When the bias is enabled, that charge goes into the
  bias tree, and in the same run the wake-up deck's first output periods reach
  17 uA at slow_cold before settling. A real reference saturates near its
  supply, so the bench should give the source a compliance. It is not mended
  here, because it moves every deck's wake-up and operating point.
- **Held-sample gain over mismatch.** The model holds each memory's
  held-sample gain at its nominal value in every draw, so `benches/held_gain.sp`
  (written by `tools/held_gain.py`, `make held`) measures its spread. It holds
  16 copies of the write path of each memory of `node_end` and of node 2's
  core. A copy is the memory's units, its write switch and dummy and the
  node's summing cascode, each copied from the cell's line, and `node_end` is
  copied with node 1's dummy width (4.61 um). An ideal current writes 0.3 and
  1.7 of the memory's bias in turn on one set of copies, since a second set
  for the other level would carry mismatch of its own. While the node's other
  memory would be written, an ideal switch clamps n to the level it had 5 ns
  before the write switch opened, so the cascode keeps the held memory's
  drain. The error is the held current's change between the levels over the
  written current's, each read 480 ns into its phase, less one. Two hazards
  were found on the way:
  - The 64 cascodes on the bias tree's own `nc` kicked it by up to 70 mV at
    each write and put memories A and B 0.9 % apart, so they take `nc` through
    an ideal follower.
  - A measure keeps seven digits, 5 pA on a written 11 uA, so each reading is
    taken as its offset from the feed.

  The model bench runs the deck under each sample's header and resamples
  each memory's copies about the reference, so it takes the spread alone
  (Z-domain model notes, Benches). We first ran it by hand with the header and cell netlist
  of a `signoff sim` run of `ratio_node_mid` at each corner, without mismatch
  and with sample 1, on commit 048da41 (25 December, 14:42 to 14:48). Figures
  in %, over the 16 copies of sample 1, A and B:

  | Corner | Node | Without mismatch | Mean | Sigma | Largest |
  |---|---|---|---|---|---|
  | tt | end | -0.271, -0.271 | -0.269, -0.265 | 0.015, 0.011 | 0.304, 0.291 |
  | tt | mid | -0.011, -0.012 | -0.013, -0.014 | 0.033, 0.032 | 0.066, 0.061 |
  | slow_cold | end | +0.130, +0.129 | +0.125, +0.128 | 0.010, 0.007 | 0.142, 0.139 |
  | slow_cold | mid | +0.236, +0.236 | +0.231, +0.230 | 0.015, 0.019 | 0.264, 0.260 |
  | fast_hot | end | -0.701, -0.699 | -0.687, -0.683 | 0.015, 0.011 | 0.721, 0.708 |
  | fast_hot | mid | -0.342, -0.340 | -0.335, -0.334 | 0.032, 0.031 | 0.371, 0.379 |

  The spread is small beside the limit of 0.15 %, and each copy's error kept
  its place from `reltol=1e-4` to `3e-6`, so it is the devices' and not the
  solver's. The means are not the nodes' held samples. The node hold bench
  read node 1 at +0.03 to +0.04, +0.11 to +0.12 and -0.13 to -0.14 % and node
  2 at +0.04 to +0.07, +0.06 to +0.09 and -0.06 to -0.08 % at tt, slow_cold
  and fast_hot (runs of 25 December, 14:12 to 14:27). Most of the difference
  is the node net's capacitance. In a copy n carries only the cascode's and
  the switch's junctions, falls 180 mV as the switch opens, and leaves most of
  the channel charge to the gate, which the dummy, trimmed on the whole node,
  does not cancel. With 50 and 100 fF added on n at tt the end copies read
  -0.09 and 0.00 % and the mid copies +0.21 and +0.25 %. Node 2's copies also
  lack the coupling of the extracted core, which moved node 2 by about -0.25 %
  (Corners and mismatch, held-sample error on the sequencer's edges). Linear 2
  ns edges instead of 0.6 ns moved the end copies by -0.17 %, and the node
  hold deck's levels (0.77 and 1.23 of bias) moved every copy by +0.02 to
  +0.04 %. The 100 fF load also lowered the mid copies' sigma from 0.033 to
  0.022 and 0.025 %, so the spread carries that uncertainty too.

  The tolerance is `reltol=3e-5`. From it to `1e-5` no figure moved by more
  than 0.0083 %, under a fifth of the largest error of its memory (0.011 % or
  more) at every corner. From `1e-4` to `3e-5` node 2's copies at tt moved by
  up to 0.019 %, more than a fifth of theirs.

## Matching

Spreads below are over the 16 copies of one fixed-seed sample, from `signoff
sim` runs of the ratio decks with two samples at each corner on 23 December.

- **Unit elements.** One unit against a 10- or 27-unit memory spreads by
  3.1 to 4.7 % (sigma), a one-unit switched part against the two-unit inverter pair
  by 2.3 to 6.5 %, the two-unit swapped parts by 1.7 to 4.6 %, and memory B
  against memory A by 0.9 to 1.3 % (node 1) and 1.4 to 1.9 % (node 2).
- **Input switch quad at slow_cold.** With mismatch at slow_cold, 4 of 16
  input modulator copies in one sample and 1 of 16 in the other lose a
  quarter to a half of their gain, two of them with most of the quiescent
  current at `out` gone (0.07 and 0.12 uA against 0.4 uA), so the gain
  spreads by 12 to 19 % against 1 to 2 % at the other corners. In the worst
  copy `path_a` sits at 1.57 V with its sources in triode, which points at
  the minimum NMOS switch to `out` (at 0.65 V, 1.62 V on its gate) no longer
  passing path A's current. A trial with the four quad switches three times
  as wide, in a copy of the cell, brought that sample's spread to 1.9 % and
  its mean error to -2.6 %.
- **Output mirror.** The output gain spreads by 8 to 12 % at every corner.
  Most of it is the minimum-length mirror: a trial with the twelve mirror
  devices four times as long and wide, in a copy of the cell, gave 3.4 %
  at tt, but lost 9 % of gain there, which points at headroom.
- **The output gain's row misses at tt and slow_cold.** `output_gain_spread`
  holds the output gain's sigma over the 16 copies to 10 %, the input row's
  bound. It reads 11.7 to 13.5 % at tt and slow_cold and 9.0 to 9.9 % at
  fast_hot (table below). The spread is the devices' own, not the bench's.
  We ran ngspice on copies of the deck that `signoff sim` wrote for the first
  sample at tt, with chosen devices' draws removed (their `mult` raised 1e8
  times, which divides a draw by 1e4). With every draw removed the copies agree within 0.0015 %, so the
  bias tree, phase drivers and summing net that they share add nothing. The
  mirror's two devices alone read 13.4 % and everything else 3.0 %: the path
  units with node 3's stand-ins 2.7 %, the mirror cascodes 0.55 % and the bias
  subtraction 0.015 %.
- **Why the mirror spreads so.** Its input device is one 2 by 0.15 um PMOS
  (0.3 um2) and its output eleven of them, so the kit's PMOS threshold
  mismatch (5.86 mV um) gives 10.7 and 3.2 mV, 11.2 mV between them. The
  mirror devices sit about 0.1 V of Vsd below their cascodes. In such copies
  at each corner, with every draw removed, a source of 2 mV in series with the
  output devices' gate moved the gain by 12.9 % per 10 mV at tt (12.7
  over plus and minus 10 mV), 14.9 at slow_cold and 9.9 at fast_hot, which
  makes 14.4, 16.7 and 11.0 % from the mirror. The path gives 0.84 of a unit's
  sigma: two units on y3 against the two-unit inverter pair, two on n3 against
  the 27-unit memory, and one unit on each held and track-and-hold net, whose
  signals cancel in the bench but whose errors do not. At the model's pooled
  unit sigma that is 2.4 to 3.5 %. The expected figures below add the three
  parts in power.
- **State.** The bench reads 0.75 to 0.88 of the expected figure.
  The seeds are fixed, so the six runs are two draws of 16 copies, and a
  16-copy sigma carries about 18 % of error. To bring the mirror's part near
  6 % at slow_cold its devices need about eight times the area at the same
  sensitivity, and the trial above shows what that costs in headroom. The
  row stays missed at tt and slow_cold until the mirror is redrawn with the
  path's headroom recovered, and fast_hot passes by less than the estimate's
  error.

The runs were made on 24 December with the deck of commit 645748e, on the
schematics, by `signoff sim signoff/truswap.toml ratio_output_modulator
--corner CORNER --samples 2`:

| Corner | Sample 1 | Sample 2 | Expected | Newton iterations a run |
|---|---|---|---|---|
| tt | 12.52 % | 11.70 % | 14.7 % | 3873, 4175 |
| slow_cold | 13.47 % | 12.73 % | 17.0 % | 3596, 3549 |
| fast_hot | 9.91 % | 9.01 % | 11.3 % | 3914, 3851 |

The six runs add 22958 Newton iterations to the sign-off, about a quarter of
one run of the function deck at tt (Cost, below).

- **The output mirror at twice the width.** With the output deck on node 3's
  own inverter (Model, below) the row read 10.11 % at slow_cold. The twelve
  mirror devices and the dump were widened at minimum length, which keeps
  the Vsg low for the path's headroom and halves the threshold spread's
  weight in the gain only through the root of the area. On copies of the
  tree (`signoff sim signoff/truswap.toml ratio_output_modulator --corner
  slow_cold` and `agreement --corner tt`, 24 December, schematics, node 2's
  core extracted in the agreement):

  | Mirror width | Spread at slow_cold, samples 1 and 2 | `model_agreement` at tt |
  |---|---|---|
  | 2 um | 9.15, 10.11 % | 0.126 dB |
  | 4 um | 6.90, 7.65 % | 0.163 dB |
  | 8 um | 4.82, 5.57 % | 0.183 dB |

  The agreement loses margin because the filter's gain at 25 kHz rises with
  the width (-0.915, -0.881 and -0.907 dB) while the output deck's gain
  barely moves (-20.03, -20.01 and -19.91; at slow_cold -19.991 for both 2
  and 4 um), and the output gain fitted in the filter's own run moves from
  -20.16 to -20.23 at 4 um. We did not trace which difference between the
  deck and the filter sets this. 4 um is kept: the spread reads 5.90 and
  5.87 % at tt, 6.90 and 7.65 % at slow_cold and 4.35 and 4.32 % at
  fast_hot, and the agreement 0.163, 0.177 and 0.152 dB, each under its
  limit (the agreement by 0.023 dB at slow_cold).
- **Eight samples of the output gain at slow_cold.** In the CI run of commit
  f08e481 `output_gain_spread` read 7.39 and 9.71 % at slow_cold, up from
  6.90 and 7.65 %. Node 3's swap gates in the deck moved to the low-threshold
  NMOS, which changes the deck's device list, so every copy draws anew. Eight
  fixed-seed samples of each deck at slow_cold (`signoff sim
  signoff/truswap.toml ratio_output_modulator --corner slow_cold --samples 8
  -j 2`, 25 December, schematics; the old deck taken from commit e771169 in a
  scratch copy of commit f08e481):

  | Deck | Samples 1 to 8 | Mean | Largest |
  |---|---|---|---|
  | regular swap gates | 6.90, 7.65, 8.72, 9.08, 8.22, 6.04, 9.49, 7.27 % | 7.92 % | 9.49 % |
  | low-threshold swap gates | 7.39, 9.71, 7.04, 9.05, 6.49, 8.89, 11.22, 7.41 % | 8.40 % | 11.22 % |

  The means differ by 0.5 %, within the 0.7 % error of their difference, so
  the gates did not widen the spread. Pooled over the 128 copies of each
  deck the sigma is 8.0 and 8.5 %, under the 10 % bound, but a single
  16-copy sigma carries about 18 % of error, so one sample in eight read
  11.2 %, and the row's two samples a corner can land over the bound with
  the design unchanged. The 8 um mirror trial above is the way to margin,
  and it costs agreement at tt; it is not yet done.
- **Node sources against their units.** Each node's PMOS bias source was one
  multi-finger device (70 fingers at nodes 1 and 3, 28 at node 2, widths
  trimmed at tt) and each inverter's source a 4-finger one, where every sink
  is a one-finger unit. On the kit's continuous models the 70-finger source
  gave 0.997, 1.012 and 0.985 of its units' sum at tt, slow_cold and fast_hot
  and the 28-finger one 1.006, 1.022 and 0.994 (design review, R15), so up to
  0.6 J landed on node 2's 10 J memory at slow_cold. Every node and inverter
  source is now the PMOS unit (1.5 by 6 um) repeated with `m` and `mult`, as
  the modulators' sources are. The ratio decks copy each source unit by unit
  and print `source_error_pct`, the larger of the node and inverter sources'
  errors against as many units at the node source's drain voltage. The rows
  `source_ratio_node_end` and `source_ratio_node_mid` hold it to 0.5 %.
- **The cascodes follow their sources.** With the sources in units and the
  drawn cascodes kept (the node cascodes at 0.43 um of width per J, the
  inverter's at 0.75 um, the modulators' unit at 1.5 um), each source sat at
  its own drop: 0.226 V for the node source and 0.279 V for the inverter
  source at slow_cold. The inverter source then read +0.52, +0.58 and +0.53 %
  against the node's units at tt, slow_cold and fast_hot, over the row, and
  the node source kept 78 mV over its saturation voltage at slow_cold,
  short of the 100 mV headroom budget (`signoff sim signoff/truswap.toml
  ratio_node_end ratio_node_mid --corner tt,slow_cold,fast_hot --samples 0`,
  24 December near 07:35 UTC, schematic, cells with the drawn cascodes). Every
  cascode is now the unit cascode (1.5 by 1.5 um) at J, so every PMOS source
  of the filter sits at the same drop (0.313 V at slow_cold, 166 mV over its
  saturation voltage) and both sources read within 1e-8 % at every corner
  (`signoff sim signoff/truswap.toml ratio_node_end ratio_node_mid --corner
  tt,slow_cold,fast_hot -j 2` on commit a870a44, 07:48 UTC, `source_error_pct`
  4e-10 to 5e-9 %, 20 to 542 Newton iterations a deck). The cost is on the
  node nets, in the entry on held samples (Corners and mismatch). The added devices
  change each sample's draws, so the spread rows now read 5.03 to 5.30 % at
  tt for nodes 1 and 3 and 4.55 to 5.47 % for node 2, where the CI run of
  commit 4d7dda7 read 5.51 to 5.86 % and 4.20 to 4.26 %, and 6.05 % at worst
  (node 2, slow_cold). With mismatch the source figures carry one PMOS
  unit's spread (about 2 %) and so read 0.25 to 1.0 %, which no row holds.
- **Headroom.** `tools/size.py` prints every node net and every saturation
  margin at 0.3, 1.0 and 1.7 of bias from an operating-point deck of each
  node at each corner's supply, with the writing memory diode-connected and
  the other sinks as one current. On commit a870a44 (`python3 tools/size.py
  build/gmid`, 07:50 UTC) the summing nets sit at 0.24 to 0.27 V and the node
  nets move from 0.60 to 0.67 V at slow_cold. The least margin at slow_cold
  is 153 mV (the inverter's input device at the peak), against the 100 mV
  budget. At fast_hot the summing cascode keeps 101 mV at the trough and the
  inverter cascode 99 mV at the peak.

- **Unit trade, first data.** The 3-sigma row wants a unit of at most
  1.5 % sigma (architecture, revision after the corners and the core).
  `make unit-trade` (tools/unit_trade.py) mirrors 32 copies of a candidate
  unit from one reference at J, with the kit's mismatch, for fourteen
  geometries at 0.25 and 0.35 uA; its table is doc/unit_trade.md (run of
  24 December on commit cd8e122, two samples a corner; the figures in this
  entry are that run's, and the table has since been run again with two
  more columns and two more units, below under the inverter output). The kit does not
  follow one Pelgrom constant: sigma over gm/ID times the root of the area
  reads 2.9 to 5.3 mV um, highest for narrow devices, so a narrow long unit
  buys a low gm/ID but little matching. Today's 1.5 by 3 um unit reads
  3.69 / 4.09 / 3.11 % (tt / slow_cold / fast_hot). Under 1.5 % at every
  corner stand only 1 by 12 um (1.37 % at slow_cold at 0.25 uA, gm/ID 12,
  C/gm 21.5 ns) and 2 by 8 um (1.35 %, gm/ID 18.6, C/gm 17.9 ns); 0.6 by 12 um
  reads 1.47 % at 0.35 uA, which the supply cannot pay (77 uA estimated
  against 80).
  Two trials, each in a scratch copy of commit cd8e122 with every node unit,
  and the trough bench's stand-ins, redrawn in the candidate (schematic core,
  24 December from 14:05 UTC):
  - 1 by 12 um at 0.25 uA: the trough bench misses at slow_cold (node 1 at
    0.3 of bias reads 2.05 % of residue and a level of 0.22; the row is
    0.3 %). `make size` gives the cause: the memories, the inverter input
    and the inverter diode keep 58 to 64 mV over their saturation voltage at
    slow_cold (0.177 V at the peak against summing nets of 0.24 V), short of
    the 100 mV budget. This unit needs the summing nets at 0.4 V first.
  - 2 by 8 um at 0.25 uA, the same gm/ID as today: the trough bench reads
    0.042 % at tt and slow_cold (0.015 % today). The model bench (two samples
    a corner) reads `gain_deviation_3sigma` 0.241 to 0.254 dB at tt, 0.268 to
    0.283 dB at slow_cold and 0.205 to 0.215 dB at fast_hot, met at every
    corner against 0.3 dB; the swap ratio is 0.569. Its pooled unit sigma,
    however, reads 1.56 to 1.63 % at tt, 1.74 to 1.81 % at slow_cold and 1.33
    to 1.38 % at fast_hot, above both the mirror's figure and the 1.5 %
    budget: in the node decks a unit's ratio also carries its drain's and its
    reference's offsets, as the revision's V4 reading expects. Neither trial
    read the inverter output's settling, which the trough bench does not yet
    measure.
  - 2 by 12 um at 0.25 uA (24 um2, the same scratch set-up, from 14:25 UTC):
    the model bench's pooled unit sigma reads 1.13 to 1.18 % at tt, 1.26 to
    1.31 % at slow_cold and 0.97 to 1.01 % at fast_hot, under the 1.5 %
    budget at every corner, and `gain_deviation_3sigma` 0.175 to 0.183 dB,
    0.194 to 0.204 dB and 0.150 to 0.157 dB, met with about a third of the
    row to spare. The trough bench reads 0.085 / 0.093 / 0.094 % (tt /
    slow_cold / fast_hot) against 0.3 %; the inverter output is again not read.
  This last unit is the candidate: it stays in weak inversion, so the
  saturation voltages and the summing nets stay where they are, and its cost
  is area (5.3 times today's unit) and the inverter output's settling, which
  the trough bench must read with y's real loads before the unit is adopted
  (V1).
- **The unit adopted.** Every node element, the inverters, the output
  modulator's path units and node 2's drawn core now use the 2 by 12 um unit
  at 0.25 uA (commits e6cfa0c and dab0c4f). Its gm/ID is 15.0 / 16.5 / 13.0
  and its gate capacitance 125 fF at tt / slow_cold / fast_hot (`make size`
  on e6cfa0c). On the model bench (`signoff sim signoff/truswap.toml model
  --corner tt,slow_cold,fast_hot --samples 2` on commit 1750b85, 17:00 UTC,
  schematic core) the pooled unit sigma reads 1.13 to 1.18 %, 1.26 to 1.31 %
  and 0.97 to 1.01 %, and `gain_deviation_3sigma` 0.175 to 0.183, 0.194 to
  0.204 and 0.150 to 0.157 dB, as in the trial. The row `unit_sigma` now
  holds the pooled figure to 1.5 %.
- **Headroom on the new unit.** The unit stays near weak inversion, so its
  saturation voltage rises only a little: at slow_cold the memory's is 0.062,
  0.097 and 0.121 V at 0.3, 1.0 and 1.7 of bias (`make size` on e6cfa0c).
  The summing nets stay at 0.24 V at slow_cold and the node nets at 0.62 to
  0.72 V, and the least margin at slow_cold is 114 mV (the inverter's input
  device at the peak; 116 mV with the eight-unit inverters), against 153 mV with the 1.5 by 3 um unit and the
  100 mV budget. Raising the summing nets to 0.4 V would have lifted the node
  nets by the same amount and taken drive from every node switch, so they
  were left where they are. At fast_hot the memory keeps 96 mV, which no
  budget holds.
- **The output modulator kept the first unit.** The first pass changed only
  the device lines written in lower case, and the output modulator's path
  units, written `W=1.5 L=3`, stayed on the 1.5 by 3 um unit while they copy
  node 3's memory gates, inverter output, node net and hold nets. On the
  node hold deck (`signoff sim ... node_hold --corner tt,slow_cold,fast_hot`
  on commit 6286f65, 17:10 UTC, core extracted) node 3's held samples read
  -0.45 % and -0.66 % at tt, against at most 0.094 % for nodes 1 and 2.
  We did not trace the path by which the output path moved them. With the
  path units on the node unit (commit dab0c4f) node 3 reads -0.093 % and
  -0.083 % at tt. A search for the old geometry in upper case now finds it
  only in the input modulator's own sink family, which copies no node net.
- **The inverter output at the trough (V1).** The trough bench now reads the
  inverter output y of nodes 1 and 2 and the hold net that tracks it, by
  voltage at the memories' read times, with y's real loads (node 2's swap
  gates and b-c pair on y1, the neighbours' switched parts on node 2's hold
  nets) in place of the level-setting diodes. With y in it the row misses at
  every corner. The step to 1.7 of bias puts y's diode at 0.3 of its bias,
  where its own gate already gives the unit's C/gm: 79, 72 and 91 ns at tt,
  slow_cold and fast_hot from the gm/ID tables, against the budget of 55 ns
  and about 69 ns for 0.3 % at 400 ns. More units only shrink the share of
  the fixed loads. Three recorded attempts (`signoff sim signoff/truswap.toml
  trough --corner tt,slow_cold,fast_hot`, schematic, 24 December):
  - The 2-unit inverter of the first cut, in the cells of commit 9c80957
    with the new trough bench (18:01 UTC): worst residue 7.00, 7.34 and
    7.56 % (node 1's hold net at the 1.7 step).
  - Four units a device at nodes 1 and 3 with role switches of 0.84 um, node
    2 unchanged (18:01 UTC): 4.76, 4.10 and 5.21 %.
  - Eight units a device at nodes 1 and 3 and four at node 2, role switches
    of 0.21 um a driven unit, 4 by 4 um hold caps (about 34 fF): 3.15, 1.58
    and 3.55 % (17:59 UTC). At tt node 1's y at the 1.7 step went 6.3, 4.2,
    3.4, 2.95, 2.6, 2.5 and 2.6 % for 2, 4, 6, 8, 10, 16 and 20 units, so the
    count levels off. Node 2 stays at four because its 10-unit memory shares
    the node net with the inverter's input gate: its memory residue at the
    0.3 step went from 0.07 % with 2 units to 0.77 % with 12. The 0.42 um
    role switches of the first cut were near threshold at 0.72 V and
    slow_cold and left y1 at 9.7 %.
  The last is kept, and `trough_settling` stands in `signoff/pending` with
  it. A shorter inverter device of the unit's W/L (1 by 6 um, a quarter of
  the gate) would settle y in about a quarter of the time, but at the unit's
  gate voltage it carries 0.797, 0.741 and 0.856 of the unit's current at
  the three corners (an operating-point deck on the kit's models), an 11 %
  spread that no trim follows, so every inverter device stays the unit.
  What was left after these three was a different inverter, one whose
  output is driven by a loop rather than by its diode's own gm.
  What such a loop must supply was read from one trough run at tt with
  y1, node 1's inverter gates, its hold net, node net and PMOS source saved
  (`signoff sim signoff/truswap.toml trough --corner tt` on a scratch copy
  of commit 82a67bb with one `wrdata` line added, 24 December, 23:55 UTC).
  After the step to 1.7 of bias y1 falls by 36.9, 15.6 and 8.0 mV in
  successive 100 ns, a tail time constant near 150 ns, while the node net,
  the source and the memory current move by less than 0.03 % over the
  phase's last 80 ns; the hold net follows y1 within 0.25 mV. The same run
  reads the step to 0.3 at 0.27 % on node 1's y and 0.40 % on node 2's, so
  the low step is at the row's edge too. The diode then carries 0.3 of 8
  units at 0.289 uA (node 1's memory bias over its 27 units in the run),
  about 0.69 uA, and from the gm/ID tables its gm is near 20 uS, so y
  carries about 3 pF. Within 0.3 % at 400 ns needs 69 ns, an effective
  43 uS at the trough. An amplifier that drives y from the diode's drain
  keeps the diode's gm in the loop, and that gm moves up to 5.7 times from
  trough to peak in weak inversion, so the loop must be stable at the peak
  and fast enough at the trough: its output stage needs a few times 43 uS
  at a fixed bias, about 3 to 5 uA an inverter in weak inversion (an
  estimate from these first-order figures; nothing of it has been drawn or
  simulated), against 14.3 uA of supply margin (65.7 uA against 80) for
  the three inverters.
  A fourth attempt built such a loop in node 1's cell (scratch copies of
  commit 7b086ee, `signoff sim signoff/truswap.toml trough --corner tt`,
  25 December from 00:17 UTC, core extracted). y's old net, where the
  source's PMOS cascode meets the inverter's NMOS cascode, became a sense
  node z with a series resistor and capacitor to ground; a PMOS-input OTA, tail from `pb`, compared z with a
  diode's reference near 0.52 V and drove y, the role-switched gates and
  their loads. Ideal R and C, six variants:
  - 140 kOhm, 0.5 pF, 2 uA tail: worst 1.94 %. The step to 0.3 of bias
    settled y to 0.031 % (0.27 % without the loop), but at the step to 1.7
    y fell through its level of 0.534 V (the plain diode's) to 0.008 V and
    the diode went off.
  - 70 kOhm, 1 pF, 4 uA: 1.84 %; 140 kOhm, 0.5 pF, 4 uA: 2.13 %;
    140 kOhm, 0.25 pF, 2 uA: 13.6 %; 35 kOhm, 2 pF, 8 uA: 2.39 %. Each
    settles the low step and fails the high one the same way.
  - 70 kOhm, 1 pF, 4 uA with a floor on y (a follower from a unit diode at
    0.1 of bias): 1.88 %, and 1.92 % with the follower 2.5 times wider.
    y stops at the floor, 0.509 V, and stays there past 400 ns.
  Cause, from z, the capacitor's node and y saved in the last runs: when
  the phase starts, the device that takes the diode role brings its gate
  from the node net at about 0.69 V, 0.16 V above y's new level, about
  0.16 pC on its eight units (124.6 fF each from the gm/ID tables). The
  diode then sinks several microamps more than the source gives until the OTA has moved y,
  which at 4 uA takes tens of nanoseconds, and that charge comes off the
  loop's capacitor: it fell 54 mV (2 pF) and 87 mV (1 pF). The loop can only
  return it by making the diode sink less than its share, so y overshoots
  down until the diode is off, where the loop has no gain left. The plain
  diode never stores that charge, since its own current takes its own gate
  down. The same happens without a role swap whenever y falls a large step,
  since y's previous level over-drives the diode. To hold the charge below
  about 10 fC the OTA would have to move 1 pF by more than 0.1 V in about
  2 ns, tens of microamps at the peak, so the loop is dropped and no loop
  device is in the netlists.
  What the unit allows: with the bench's own windows (410 against 480 ns)
  a tail of time constant tau leaves (exp(-410/tau) - exp(-480/tau)) times
  its amplitude, and the 3.25 % at tt on a tail near 150 ns puts that
  amplitude at 1.34 of the step. The same amplitude needs tau of about
  73 ns for 0.3 % (the 69 ns above took a plain exponential from the
  step), and a diode of the unit with no other load on y would
  have the unit's own 79, 72 and 91 ns at 0.3 of bias (tt, slow_cold,
  fast_hot), 0.44 % at tt. So no count of units meets the row at tt and
  fast_hot; the unit's C/gm at the trough must fall to about half or
  less, and since the measured tail ran near twice the unit's own figure,
  half is the edge.
  The unit trade's deck now feeds two more diodes of each candidate with
  0.3 and 1.7 of J (`make unit-trade` on commit 642dcc2, 25 December, two
  samples a corner; Unit trade). Today's 2 by 12 um unit at 0.25 uA reads
  78.8 / 72.4 / 91.3 ns of C/gm at 0.3 of J, the gm/ID tables' figures. The
  candidates at half or less, with their cost:
  - 1 by 12 um at 0.35 uA: 37.9 / 35.9 / 42.0 ns, mirror sigma 1.22 / 1.30 /
    1.10 %, but 1.4 times the current and a saturation voltage of 0.23 /
    0.21 / 0.27 V at 1.7 of J against today's 0.14 / 0.12 / 0.17 V.
  - 2 by 8 um at 0.35 uA: 37.0 / 34.0 / 43.0 ns with today's headroom (0.14
    / 0.12 / 0.17 V at the peak), but 1.4 times the current and 1.43 /
    1.57 / 1.23 % of mirror sigma, where its pooled figure in the node decks
    already read above the mirror's at 0.25 uA (the trial above).
  - 0.6 by 12 um at today's 0.25 uA: 34.9 / 33.7 / 37.7 ns at no cost in
    supply, but 1.60 / 1.69 / 1.47 % of mirror sigma, over the 1.5 %
    budget, and 0.26 / 0.23 / 0.30 V at the peak, so the summing nets would
    rise by about 0.1 V (V2).
  Trials of the first three on the trough bench (scratch copies of commit
  829fa33 with every unit of nodes 1 and 2 and of the bench's stand-ins
  redrawn, the bench's reference and stand-in currents scaled with J,
  switches, dummies and bias tree unchanged, core schematic; `signoff sim
  signoff/truswap.toml trough --corner tt,slow_cold,fast_hot`, 25 December,
  00:40 UTC), against 3.25 / 2.88 / 3.63 % today:
  - 2 by 8 um at 0.35 uA: 0.65 / 0.55 / 0.76 % (node 1's hold net at the
    step to 1.7), the memories within 0.013 %. By the windows above that is
    a tail near 87 ns, 2.35 times the unit's 37.0 ns, so the row would want
    about 31 ns.
  - 1 by 12 um at 0.35 uA: 1.05 / 7.81 / 1.00 %; at slow_cold node 1's
    memory settles to a level of 0.24 where 0.3 was written, short of
    headroom as in the trial at 0.25 uA.
  - 0.6 by 12 um at 0.25 uA: 1.50 / 8.06 / 1.24 %, the same at slow_cold.
  So y's row is bought with supply (J from 0.25 to 0.35 uA, which today's
  65.7 uA cannot pay within 80 uA without savings elsewhere) and more: the
  best trial still reads twice the row, and every unit of the table under
  31 ns at tt is over the sigma budget (nearest, 1.26 by 8 um at 0.35 uA
  with 1.51 %) or, as 0.6 by 12 um at 0.35 uA, at 0.30 V of saturation at
  the peak. No point of the trade meets the supply, the
  matching and the headroom at once; the row stays open for it. The
  mirror sigmas are two samples of 32 copies: the same geometries in the
  table's first run read up to 0.38 points apart (0.6 by 12 um at 0.35 uA,
  1.47 then 1.09 % at slow_cold), so the table ranks C/gm and saturation
  voltage, and a chosen unit's sigma is the node decks' pooled figure.
  `make size` prints both time constants from the gm/ID tables and the loads
  on each net (on commit b16ca92): the write loop's
  C over gm is 45.6 / 42.3 / 51.5 ns at bias and 108 / 100 / 125 ns at 0.3
  of bias for nodes 1 and 3 (tt / slow_cold / fast_hot), and y's is 47.2 /
  43.8 / 53.4 ns and 112 / 103 / 130 ns. The table reads y's measured time
  constant (100 to 115 ns at tt in the waveforms) and overstates the write
  loops by about 1.4 times. The eight-unit inverters cost 28 more PMOS
  source units, and size.py's supply estimate rises to 69.0 uA (limit 80).
- **The write switches under the stress bench.** With the 2 by 12 um unit a
  memory's gate is about 5.7 times the first cut's, and the write switches
  were left at their first sizes (1.68 um at nodes 1 and 3, 0.84 um in node
  2's core). With the sequencer 3 sigma low the node stress deck read 13.6 %
  at node 3 and 3.0 % at node 1 at slow_cold with the first inverter, and
  7.1 % and 2.8 % with the eight-unit one, against 0.3 % (`signoff sim
  signoff/truswap.toml node_stress --corner slow_cold`, 18:00 UTC): the
  switches, near threshold, no longer charge the gate within the phase. The
  normal node hold deck still settled within 0.05 %. Three times the width
  left node 1 at 0.67 %, five times 0.28 %, and six times 0.28 % again
  (node 3 at 0.38, 0.29 and 0.28 %). A wider switch also spreads the held
  error over the corners, since its channel charge moves with the threshold:
  at five times in node 2's core the held error ran from -0.17 % at fast_hot
  to +0.16 % at slow_cold, wider than the row allows at any dummy width. So
  nodes 1 and 3 take five times (8.4 um) and node 2's core three times
  (2.52 um), where its stress residue read 0.20 %. The dummies were fitted on
  the node hold deck to the three corners at once from two widths each (a
  linear fit of the held error in switch and dummy width per corner): 4.61 um
  at node 1, 4.82 um at node 3 and 1.58 um in the core. At five times the
  first two read -0.139 to +0.121 % and -0.049 to +0.052 % over the corners
  (runs of 18:13 UTC); node 2's 1.58 um is the fit's, and the sign-off run
  decides it.

## Model

The model and its two command benches are described in the Z-domain model
notes. These are the failures met while building them.

- **A flat copy of the top level ran four times slower.** The first agreement
  deck placed the filter's blocks in the deck itself, with the top level's
  nets as its own, as the hold bench does. Its operating point failed gmin
  stepping and needed source stepping, and over the first 3 us at tt it took
  7064 Newton iterations against 2594 for the function deck, on the same 493
  time points. The whole 91 us deck had not finished after 25 CPU-minutes,
  where the 125 us function deck takes about 4.5. We did not trace which
  difference sets this. The bench now writes the top level as a subcircuit
  of its own, from `spice/truswap.sp` in its own order with the memory sources
  as ports, and the deck instantiates it once. That takes 2573 iterations over
  the same 3 us and about 3 CPU-minutes for the whole deck.
- **The input modulator's block gain at slow_cold is not the filter's.** With
  both modulator gains from their ratio decks (two copies, no mismatch), the
  agreement read 0.016 dB at tt and 0.102 dB at fast_hot but 0.857 dB at
  slow_cold. There the input deck gave a gain of 0.178, where the filter's own
  modulator output, fitted in the same run as the agreement, gives 0.196. The
  committed deck with 16 copies reads 0.199 at slow_cold, but its quiescent
  output is -0.02 uA, against 2.18 uA with two copies and 0.38 uA at tt, so
  the deck's state at slow_cold moves with the number of copies that share its
  phase drivers and bias lines. It was not traced further. The agreement now
  takes the input gain from the filter's run, through a sense source at the
  modulator's output, and prints the block figure beside it (attempt 2; the
  block figure was attempt 1). The output gain still comes from its ratio deck.
- **Modulator gains move with the number of copies.** At tt the two-copy decks
  read an input gain of 0.1963 and an output gain of -21.47, against 0.1968
  and -21.43 with 16 copies, a difference of 0.24 % and 0.19 %. The agreement
  uses two copies because the output deck takes 67 s of CPU with 16.
- **The output deck's stand-in nets after the unit change.** With the 2 by 12
  um unit, the eight-unit inverters and the wider write switches,
  `model_agreement` read 0.526 dB at tt (whole sign-off run of commit
  51fc39d: 0.457 to 0.605 dB over the corners), against 0.028 dB before. At
  tt (`signoff sim signoff/truswap.toml agreement --corner tt`, commit
  a8a046b) the model gave -1.441 dB and the transistors -0.915 dB. Setting
  each error group of the model to zero in turn, the output gain moved the
  model most (to -1.052 dB), and every group but the held samples, the input
  and the output moved it by less than 0.01 dB. The output deck read -19.12
  per unit device of node 3's sample, 4.4 % under the model's -20. Fitted in
  the agreement's own run, each phase's mean output on half the difference of
  node 3's memory currents per unit device (`output_gain_filter`, printed
  beside the deck's figure) gives -20.16. The last 250 ns of each phase agree
  (deck -21.95, filter -21.98 and -21.89 by path), so the difference is the
  loss across the phase changes. Saving node 3's nets in the filter (the
  agreement deck to 56 us) and the deck's stand-ins showed why: at the
  filter's phase changes the node net is within 3 % of its step 20 ns after
  the phase's start, since the node's loop drives it, and `y3` within 18.5,
  11 and 4 % at 20, 50 and 100 ns, since the inverter's device that becomes
  the diode already holds the new level on its gate. The deck's stand-ins
  were diodes fed ideal currents, and with the new unit's gate they were still
  at 49 and 15 % (node net) and 55 and 20 % (`y3`) at 20 and 50 ns. Path P,
  two units on the node net, lost 11.6 % of its settled gain in the deck and
  4.7 % in the filter; path M 14 % and 11.7 %. Attempts on the deck:
  - Gear integration alone (the deck's output rang point to point on the
    trapezoidal rule): -19.03.
  - Faster stand-ins, the diode's drain current fed back 4 and 16 times with
    the feed scaled to match, which keeps each stand-in's level: at tt the
    stand-in on `y3` rang up after the first modulator edge and the
    transient stopped at 26 ns with the time step too small, with Gear and
    with the trapezoidal rule. We did not trace it further; the drain's
    share of the channel charge, fed back that many times, is one candidate.
  - The output gain taken from the filter's own run, as the input gain is:
    the agreement read 0.066 dB at tt, but on a copy with the track-and-hold
    fault the fit took path P's doubled ph2 gain in (-30.5) and the
    agreement read 0.117 dB, so the fault went uncaught. This is not used;
    the figure stays printed.
  - Kept: the deck now holds node 3's own inverter, role switches and
    track-and-hold, copied from the cell by geometry and wired by role on
    write and role lines of its own (so the fault, a slip in the cell's
    wiring, stays out of it), with their loads. The node net steps in 2 ns,
    10 ns into each phase, between two still levels, each a reference of the
    memory unit 16 times over. Block gain -20.03, -19.99 and -19.91 at tt,
    slow_cold and fast_hot against the filter's -20.16, -20.17 and -20.06;
    by path at tt -19.03 and -21.02 against the filter's -19.42 and -20.92.
    `model_agreement` reads 0.126, 0.143 and 0.135 dB (`signoff sim
    signoff/truswap.toml agreement --corner tt,slow_cold,fast_hot`, 24
    December, schematics, node 2's core extracted), and with the fault 3.77
    dB at tt. The 16-copy deck takes 4870 Newton iterations at tt against
    4425.
- **The new output deck draws its copies anew.** With node 3's inverter in
  every copy the deck's device list changed, so each copy draws other
  mismatch. `output_gain_spread` read 8.29 and 8.34 % at tt, 9.15 and 10.11 %
  at slow_cold and 6.13 and 6.12 % at fast_hot (`signoff sim
  signoff/truswap.toml ratio_output_modulator`, 24 December, schematic),
  against 7.88 and 10.11 % at tt with the old deck. A 16-copy sigma carries
  about 18 % of error, so this is a new draw, not a smaller spread; the
  mirror's part expected above is unchanged.
- **Swapping cuts the pairs' error by the root of two.** A continuous part
  5 % strong leaves its pair 2.5 % strong on average in both of its terms,
  which swapping cannot move, so the random error of a pair is halved in
  variance, not removed. With a unit sigma of 3.5 % and only one group drawn
  at a time, the 3-sigma deviation with swapping on is 0.48 dB from the pairs,
  0.22 dB from the memories, 0.13 dB from the switched parts, 0.09 dB from the
  C2 pairs and 0.02 dB from the inverters (0.64, 0.22, 0.13, 0.09 and 0.67 dB
  with swapping off). The two-unit continuous parts set most of the figure.
- **The held-sample gains differ between the agreement and the hold bench.**
  At tt the fit over the agreement's record gives 0.09 to 0.18 %, where the
  hold bench's two DC levels give 0.006 to 0.137 % for the same memories. Both
  decks run at ngspice's default reltol, which the notes on the hold bench
  show is too loose for figures of 0.1 %. The model uses the fit, since it
  comes from the run whose gain it predicts.

- **The swap proof on transistors.** The `swap_proof` bench runs two
  schematic copies of the filter side by side on one sequencer, one with XRP
  and XIA of nodes 1 and 3, XIA of node 2 and both units of XBP made 5 %
  wider. At tt (`signoff sim signoff/truswap.toml swap_proof --corner tt`,
  commit e0d1535, node 2's core from its schematic in both copies) the DC
  gain moves by 0.227 dB and the 25 kHz gain by 0.234 dB, where the model
  with swapping on predicts 0.215 and 0.219 dB and without it 0.000 and
  0.066 dB (or -0.42 and -0.48 dB with the other device of each pair in the
  ph1 place). The shifts follow the swapped model within 0.015 dB and stand
  0.168 dB from the nearest unswapped one.
- **Node 3's inverter reaches the output at first order.** In the model at
  DC with swapping on, node 3's XIA 5 % wide gives +0.41 dB of the shift and
  node 1's XRP -0.21 dB, and the other widened devices less than 0.01 dB. The
  output's path M is steered out in ph1 from two units on `y3`, and path P in
  ph2 takes the ph1 inverter sample held on a track-and-hold net, so both
  phases read node 3's XIA over XIB in its ph1 role, and swapping does not
  move that error to 1 MHz. Without swapping the same device gives 0.00 dB.
  This error is flat, so the DC-discounted deviation does not see it, but the
  DC gain's spread does.
- **Two sequencers in one deck.** The first swap-proof deck gave each copy its
  own sequencer. One sequencer driving both took the same Newton iterations
  (137046 against 137547 over 181 us) with half the sequencer devices in each
  step, and about half the CPU time on this machine.
- **The swap gates moved the band edge at slow_cold, and the model did not
  see it.** The deviation row read 0.21 dB at slow_cold from static element
  ratios alone, while the whole filter with the kit's mismatch moved its band
  edge by decibels. The minimum swap gates pass nets at 0.62 to 0.72 V, where
  at slow_cold both halves sit near threshold (Matching, swap gates on
  low-threshold NMOS). A copy with a weak NMOS half leaves its pair's gate
  short of its new net at the sample, and the residue moves exponentially
  with the threshold draw. The swap-gate deck (16 copies, sample 1 at
  slow_cold) read means up to 16 % of the step and single copies up to 77 %
  at 1.0 and 1.7 of J, and 0 at tt and fast_hot. The fix is the
  low-threshold NMOS half at 1 by 0.15 um at every node, after which the deck
  reads 0 at every corner. Runs of `passband_mismatch` at slow_cold (`signoff
  sim signoff/truswap.toml passband_mismatch --corner slow_cold --samples 4
  -j 4`, 25 December, schematics with node 2's core extracted), DC-discounted
  deviation of the worst tone against the same deck without mismatch:

  | Swap gates | Samples 1 to 4 (dB) | 3 sigma about the mean (dB) | Run |
  |---|---|---|---|
  | minimum, regular NMOS | -2.58, +0.25, -1.37, -1.14 | -4.69 to +2.27 | cells of 515cfb8, bench of 2073c90, 14:06 |
  | 1 by 0.15 um low-threshold NMOS | -0.163, +0.033, +0.054, -0.021 | -0.317 to +0.268 | commit e5d7aa5, 14:36 |

  The worst tone was 50 kHz in every sample but one. With the swap gates'
  residues and the held-sample spread drawn in, the model read 4.54 to
  4.77 dB at slow_cold before the fix (tree of commit 2073c90) and 0.203 to
  0.211 dB after it (commit 84335ee), both from two samples of the model
  bench.

  The row still misses by 0.017 dB, on sample 1 alone. Two more attempts put
  the other switches on the node nets on the low-threshold NMOS, in scratch
  copies of commit 84335ee (25 December, 15:11 to 16:19):
  - the role switches, two samples: -0.044 and -0.043 dB; with the
    track-and-hold switches as well, -0.213 and -0.088 dB;
  - the track-and-hold switches and their dummies, four samples: -0.049,
    -0.043, +0.079 and -0.029 dB, 3 sigma -0.191 to +0.170 dB. The node hold
    bench of that copy read the held-sample error within 0.120 % and the
    settling residue within 0.020 % over the three corners.

  A device model changed for some instances changes every instance's draw,
  so a seed of one tree is not the same sample in another, and these figures
  are new draws, not the old samples mended. Over the fourteen samples the
  mean sits near -0.04 dB and the spread near 0.08 dB, and a spread of four
  samples is uncertain by more than the difference between the trees, so no
  run shows that a switch change helps. The model reads 0.21 dB. The
  track-and-hold switches on the low-threshold NMOS stay a candidate, to be
  decided with their dummies' trim, the whole filter's hold bench and more
  samples; none of the changes is kept here.
- **What is left of the deviation is node 2's continuous pair.** The
  model's shares at slow_cold (`python3 tools/model.py --shares 1.313 0.019`,
  the unit sigma and held-sample sigma of the model bench in the CI run of
  commit f08e481, on commit 0210317's cells, 4000 draws, swapping on) give
  3 sigma per group and node alone:

  | Group and node | 3 sigma alone (dB) | Share of the variance |
  |---|---|---|
  | pair, node 2 (XBP, XBQ, 2 units each) | 0.149 | 51 % |
  | pair, node 3 | 0.084 | 16 % |
  | memory, node 2 (10 units each) | 0.081 | 15 % |
  | held-sample gain, node 2 | 0.046 | 5 % |
  | every other group and node | 0.062 in power | 13 % |

  Their sum in power is 0.209 dB, which bounds the model bench's 0.211 dB.
  Swapping leaves node 2's pair at 0.149 dB against 0.160 dB without it: it
  cancels the difference between P and Q, not their common error against the
  memory, and node 2's b-c pair sets the band edge through that common
  error. No switch change reaches that term. It falls only with more area in
  node 2's ratio groups: node 2 at twice its units (memory 20, pair 4 a
  device, inverter 8, switched parts 2), with the coefficients kept, divides
  those four shares by the root of two and takes the bound to 0.169 dB, 0.81
  of today. Applied to the whole filter's -0.317 dB that is about -0.26 dB.
  It costs 9 uA of supply (node 2's 28 source units and the inverter's 8
  at J, 74.7 against 80 uA at tt), node 2's core drawn again with its
  dummies retrimmed, and every node 2 row run again; it is not built here.
- **Eight samples of the whole filter read within the limit.** The same
  deck with eight fixed-seed samples at slow_cold (`signoff sim
  signoff/truswap.toml passband_mismatch --corner slow_cold --samples 8 -j 8`
  on commit 655fdb8, the circuit of commit f08e481, 25 December, schematics
  with node 2's core extracted, 4730835 Newton iterations) repeats samples 1
  to 4 exactly and adds -0.106, -0.020, -0.057 and +0.064 dB at their worst
  tones. 3 sigma about the mean of the eight is -0.265 to +0.211 dB, within
  0.3 dB, against -0.317 to +0.268 dB from the first four. The row keeps its
  four samples, the count it was set with, so it stays missed: the eight say
  that the miss is sample 1 weighing on a short spread, and the model's
  0.21 dB agrees with them.

## Sequencer

The sequencer's own benches run the RTL in Icarus, and its flow runs
`rtl/ctrl.sv` through the stock OpenROAD flow on sky130hd
(`tools/sequencer_flow.py`, `flow/`). Figures are from `signoff sim` runs of
the three benches at commit 4a01e48.

- **The clock-tree builder crashed.** With ph1 and ph2 both declared as clocks,
  the tree builder stopped on signal 11. A backtrace showed its latency
  balancer recursing around the phase latch's loop in ph1's fan-out. With ph2
  declared as a clock that drives no flop, it crashed at another point. ph2 now
  enters the SDC as an input 500 ns after ph1, and the tree is built with
  `-no_insertion_delay`.
- **Slow output edges.** The flow's own port buffer, a delay buffer
  (`clkdlybuf4s15_1`), gave 2.4 ns edges into 0.2 pF at the slow corner. The
  ports now take `buf_4`, and the SDC sets a maximum transition of 1 ns.
- **ph2's input delay counted from time zero.** It was first set to 520 ns,
  the phase's start in the testbench, where the delay counts from ph1's edge.
  It is 500 ns.
- **Unknown flops at power-up.** An `en` that starts at 0 gives the RTL's
  asynchronous clear no edge, so the flops stayed X in Icarus. Both testbenches
  model the supply ramp as `en` unknown and then low at 100 ns.
- **The flow's own LVS fails as installed.** `make lvs` stops in KLayout with
  "Can't find a value for a R, C or L device" in the concatenated CDL. The
  script skips it and says so. The filter's LVS runs on the drawn core through
  Magic and netgen.
- **The flow's netlist is not the filter's.** The flow synthesises the phase
  latch into its output gates, so its netlist differs from the one that
  `scripts/synth_ctrl.tcl` makes for the transistor decks. The flow's figures
  hold the logic, and `ctrl_edges` holds the edges of the netlist that the
  filter runs on.
- **Both flow corners are timed on one extraction.** The kit has Liberty at
  1.60 and 1.95 V, not at the specification's 1.62 and 1.98 V, so the flow
  takes `ss_100C_1v60` and `ff_n40C_1v95`, timed on the flow's nominal
  parasitics. The setup slacks (19.9 ns) are set by a 20 ns bound on the
  clear tree of `en`; the phase outputs carry 475 ns or more.

## Datasheet and noise

- **Floating held nets in the noise deck.** `.noise` needs an operating point
  with the clock stopped, where the held gates float. A 1 TOhm tie left them
  66 to 487 mV low and `iout` at 0.2 nA. Each held net is now tied to its
  written net by a 1e12 H inductor, which is a short at the operating point
  and open in the band: `iout` reads 2.094 uA and the supply 57.8 uA at tt,
  against 2.117 uA and 58.2 uA running.
- **A sign-off deck run by hand.** `run.sp` from a sign-off folder stops in
  plain ngspice with "Fatal: Pclm = -0.35 is not positive", because it needs
  the sign-off's `.spiceinit`. Set `SPICE_USERINIT_DIR` to the run's `spice/`
  folder.
- **ngspice control quirks.** `echo $&vec[0]` prints nothing, so the deck
  assigns with `let` first. A `noise` command inside `foreach` with quoted
  names made no plots, so the deck writes each node out.
- **Zero input at slow_cold.** The phase levels wander by about 1 nA over
  20 us, which broke a settling time measured against the whole tail's level.
  Each phase is now measured against its own period's level.
- **Noise of the held samples.** The estimate gives node 1's held samples
  about 28 nA rms a sample (15 nA at node 2, 26 nA at node 3), of which about
  5 % falls in the band. Referred to `iin` through the input modulator's gain
  of 0.196, node 1 alone comes to about 32 nA rms in band, a signal-to-noise
  ratio near 27 dB at 1 uA peak. This is a first-order estimate (`make noise`,
  commit 22c02e2), and no row holds it; it is the largest open concern of the
  datasheet.

## Drawn core

`tools/layout_core.py` draws `node_mid_core` with gdstk (`make core`). Every
row is a line of diffusion strips, with the gate pads on one side and the
drain and source stubs on the other, and every net runs on metal 2 buses in
the channels between rows. Nets with buses in more than one channel are
joined by metal 1 straps beside the array. All device sizes sit in one table
at the top of the script, so a new write-switch or dummy width is a one-line
edit.

| Row, bottom to top | Devices |
|---|---|
| write switches | `w1` and `w2` switches with their half-size dummies |
| memory, first row | ABBAABBAAB in one strip, end dummies |
| memory, second row | BAABBAABBA in one strip, end dummies |
| b-c pair | PQQP around two shared drains, end dummies |
| swap gates, n-type | four 1/0.15 low-threshold devices |
| swap gates, p-type | four 0.42/0.15 devices and the n-well tap |

The two memory rows place both centroids on the centre of the array. The end
dummies have gate, drain and source on vss, and a p-tap guard ring with a
metal 1 ring carries vss around the cell. Two p-tap strips run the width of
the array, one between the memory rows and one above the b-c pair.

- **Latch-up distance.** The first drawing had taps only in the guard ring,
  and Magic's LU.2 rule found n-diffusion more than 15 um from a p-tap in
  the middle of the rows. Each row then got a tap at both ends, and each
  memory row one in the middle. With the 2 by 12 um unit a half row is 63 um
  long, and LU.2 failed again in 18 places. Taps inside the rows would have
  been needed every two fingers, which adds about 12 um to the width. We
  instead placed a p-tap strip under a vss track that no stub crosses, in the
  channel between the two memory rows and in the channel above the b-c pair.
  Each strip is tied to its bus by metal 1 and a via every 1 um, and it costs
  no height. The unit rows have no taps of their own, so each memory row is
  one unbroken strip.
- **Coupling between the held gates.** In the first drawing, memory A's and
  B's gate buses were neighbours, and the extraction gave 13.2 fF from `ga`
  to `gb`. That is a few percent of a memory's gate capacitance, enough to
  move a held sample while the other memory is written. Every memory gate
  bus now has a vss line on each side. Memory A's pads face a channel of its
  own between the two rows, and memory B's face outwards, so no gate stub
  crosses the other memory's bus. The write switches' gate buses share one
  track, split in the middle, and `gb` is strapped on the right, away from
  `ga`. The coupling was 0.59 fF with the 1.5 by 3 um unit. The 2 by 12 um
  unit makes the rows about three times as long, and the coupling was 1.5 fF
  with taps inside the rows and is 0.94 fF with the tap strips (extraction
  of commit 37347e1).
- **Node net next to the held gates.** In the hold bench at tt with the core
  extracted, node 2's held-sample errors were -0.448 % (A) and -0.390 % (B),
  against -0.219 % and -0.183 % on the schematic. The cause is 0.38 fF from
  `n` to each memory gate, where the gate stubs of the write switches cross
  the `n` bus. The schematic with only these two capacitors added gives
  -0.569 % and -0.461 %, so the rest of the wiring, mostly capacitance to
  vss, takes back part of it. `n` swings between the two memories' samples
  every phase, and these have opposite signs in the modulated domain.
  Switches that share one wide node contact, or face each other with wide
  node contacts, bring the coupling down to 0.11 to 0.12 fF. But the first
  10 us of the hold deck at fast_hot, which take 102 s with the schematic or
  with the drawing above, had not finished after 370 s with the shared
  contact or after 190 s with the facing ones, and a whole hold run at tt
  with the shared contact did not finish within 60 minutes. The cause is not
  found yet, so the switches keep the drawing above, and the coupling is
  still 0.38 fF.
- **Unequal gate wiring.** With memory A on one shared bus, its gate wiring
  was 26 fF against 43 fF for memory B. Memory A now has a bus for each row,
  which gave 34 fF against 43 fF with the 1.5 by 3 um unit and gives 97 fF
  against 121 fF with the 2 by 12 um unit. The rest of the difference comes
  from drain and source stubs crossing memory B's buses.

With the core extracted, the write-loop phase margin was 70.0 degrees at tt,
70.5 at slow_cold and 70.3 at fast_hot on commit 37347e1, 0.7 degrees below
the schematic (`signoff run signoff/node_mid_core.toml`). With the write
switches widened to 2.52 um it is 68.6 to 73.0 degrees over the three corners,
and the cell is 9701 um2 (the same run on commit 51fc39d, 24 December).
The wider switches first failed Magic's met1.5 and KLayout's m1.5: a contact
stub ends 0.03 um beyond its local interconnect, and the outermost mcon of a
wide strip sat at the interconnect's edge. The cuts are now placed 0.03 um
inside it.

The swap gates' NMOS halves are the low-threshold device at 1 by 0.15 um
(Matching, swap gates on low-threshold NMOS). Each is drawn as its own strip
under an lvtn rectangle 0.2 um past its diffusion, against the 0.18 um that
lvtn.4b asks around the gate, and neighbouring rectangles are 0.6 um apart,
above lvtn.2's 0.38 um. The row's height is set by its p-taps, so the cell
keeps its 9701 um2. The sign-off of commit 057a3af
(`signoff run signoff/node_mid_core.toml`, 25 December) passes DRC in
KLayout and Magic, and LVS matches 36 devices and 20 ports, with the four
NMOS halves extracted as `nfet_01v8_lvt`. The write-loop phase margin with
the core extracted is below, against 68.6 to 73.0 degrees on commit 51fc39d.

| Corner | Phase margin (degrees) |
|---|---|
| tt | 72.6 |
| slow_cold | 68.5 |
| fast_hot | 73.0 |

![node_mid_core](node_mid_core.png)

## Cost

We count the sign-off's cost in Newton iterations, summed by `.ci/run` over
every ngspice run, faults included, because CPU-minutes on this machine moved
by up to 45 % between identical runs (CI runs of commits 8698592, 862df2f
and 7ad2690 took 160, 166 and 232 CPU-minutes on the same decks). Every deck
ends with `rusage totiter`, and a run that prints no count fails CI. A
whole-filter deck's cost is its time steps times the iterations a step takes,
and every iteration evaluates every transistor, of which the sequencer's 542
are two thirds.

The sign-off of commit 645748e, whose decks are those of commit 374d660 with
the count added, took 4763357 Newton iterations in 107 ngspice runs (`.ci/run`
on a fresh clone, 24 December, 56 minutes and 215 CPU-minutes on five cores
beside other work). Work that starts from it holds the count within 1.2 times
that, 5716028. By bench:

| Bench | Runs | Newton iterations | Share |
|---|---|---|---|
| passband | 8 | 2126832 | 44.6 % |
| stopband | 3 | 780605 | 16.4 % |
| thd | 3 | 436314 | 9.2 % |
| main | 3 | 284763 | 6.0 % |
| track_hold_phase fault | 15 | 237893 | 5.0 % |
| agreement | 15 | 233667 | 4.9 % |
| wakeup | 3 | 183324 | 3.8 % |
| hold | 3 | 171735 | 3.6 % |
| swap_proof | 1 | 137046 | 2.9 % |
| supply | 1 | 55249 | 1.2 % |
| ctrl_edges | 3 | 50830 | 1.1 % |
| trough | 3 | 30682 | 0.6 % |
| every other bench and fault | 46 | 34417 | 0.7 % |

The CI run of commit 4d7dda7, which added the node hold bench at
`reltol=1e-5` beside the whole filter's hold run, took 5019983 iterations in
116 runs, 1.05 times the starting count. The node hold bench took 294900 of
them in its three runs, two thirds of those at fast_hot.
The CI run of commit 888b426, with the low-threshold quad, the unit sources,
the input stress, worst-copy and source rows and the node stress bench, took
5059698 iterations in 120 runs, 1.008 times that of commit 4d7dda7. The node
stress bench took 34070 of them at slow_cold.
The CI run of commit e771169, with the 2 by 12 um unit, the inverters and
write switches grown with it, the model bench's pooled unit sigma and the
output deck on node 3's own inverter and track-and-hold, took 5531397
iterations in 120 runs (`.ci/run` on a fresh clone, 24 December, 52 minutes
and 253 CPU-minutes), 1.093 times that of commit 888b426, within the 1.2
times (6071638) that the unit's work allows.
The row `passband_deviation_mismatch` adds the passband deck twice for each
of its four samples at slow_cold, with and without mismatch: 591000 to
599000 iterations and 30 to 31 CPU-minutes a sample in its run on commit
e5d7aa5, about 2.4 million in all, a little more than the passband bench's
eight runs (2126832 in the count above).
The swap-gate and held-sample decks add about 7500 iterations to each of the
model bench's six runs.

On the first 20 us of the passband deck at tt (runs in a scratch copy of the
tree on 23 December, output compared at the end of every phase over the
wake-up) these changes halved the steps:

| Change | Accepted steps | CPU s | Output against the run before |
|---|---|---|---|
| Commit 57b2f25, four delay gates | 8362 | 110 | |
| Set-reset latch in place of the delay chain | 4143 | 50 | 4.1 nA rms |
| Repeated units as one instance with `m` | 4141 | 41 | 0.3 nA rms |
| Clock source ramps of 0.2 ns into the kit inverters | 4266 | 34 | 1.8 nA rms |

The truncation tolerance was the next lever. With `trtol` above 1 the
synthesised counter skipped states, because one coarse step covered a flop's
clock edge and its neighbour's output change, so the next-state gate gave the
flop the following state's value before its master closed. A breakpoint-only
source with corners 0.2, 0.4, 0.6 and 0.8 ns after each ph1 ramp
(`benches/include/flop_guard.sp`) makes ngspice restart small steps through
that window. The wake-up column below is the first 45 us of the wake-up deck
at fast_hot with the count bits saved, the function column the whole `main`
deck at tt against a `reltol=1e-4` reference (-0.501 dB at 25 kHz, 29.57 dB
of rejection), runs of 23 December from 16:30.

| Setting | Wake-up: iterations, count | Function: iterations | 25 kHz gain, rejection |
|---|---|---|---|
| `trtol=1` (before) | 46779, clean | 139443 | -0.486 dB, 29.54 dB |
| `trtol=2` | | 107888 | -0.443 dB, 29.56 dB |
| `trtol=3` | 32434, skips 31 to 34 and 35 to 38 | 93436 | -0.464 dB, 29.60 dB |
| `trtol=3`, flop guard (adopted) | 34282, clean | 97042 | -0.470 dB, 29.58 dB |
| `trtol=3`, guard of seven corners | 36279, clean | 104064 | -0.469 dB, 29.54 dB |
| `trtol=3`, clock gate on the flops | 33920, skips 31 to 36 | | |
| `trtol=3`, `chgtol=1e-15` | 61608, clean | 180946 | -0.494 dB, 29.59 dB |
| `trtol=7`, `chgtol=1e-15` | 46756, clean | 141736 | -0.492 dB, 29.57 dB |
| `trtol=7`, `chgtol=3e-15` | 36224, skips 31 to 34 and 35 to 38 | | |
| `trtol=5`, `chgtol=2e-15` | 46651, clean | | |

What we keep from these runs:

- The response, wake-up and supply decks run at `trtol=3` with the guard,
  which takes 27 to 30 % off their iterations and moves the 25 kHz gain by
  0.03 dB and THD at slow_cold by 4.1 dB pessimistic against the reference
  (2.5 dB at `trtol=1`). The hold bench stays at `trtol=1`.
- Bypass and trapezoidal integration were dropped, since they moved the
  rejection to 33.6 and 30.8 dB. `maxord`, `itl4`, `abstol` and `tmax`
  changed nothing, smooth `tanh` clocks cost 28 % more iterations, and clock
  ramps of 1 to 4 ns 12 to 16 % more.
- A clock period takes about 230 accepted steps at `trtol=1`, about 60 after
  each phase's rise and 35 after each fall. The passband's eight runs are
  half the cost, then the stopband, THD and the function deck.
- Six simulations at once do the work of eight on this machine for a quarter
  less CPU, because the cores share caches and memory, so `.ci/run` runs at
  most six.
- Each response schedule is the shortest on a 5 us grid that the known-answer
  test accepts. The stopband was tried on a 10 kHz bin and went back to the
  specification's 5 kHz bin (341 us).

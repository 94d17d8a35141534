# Design notes

Failures met while building the transistor-level filter, each with its cause
and the fix or the state it is left in. Figures come from `signoff sim` runs
at the corner named, on the schematics unless a note says that node 2's core
was extracted.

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
  separated from the write loop's settling. The row stands open with this
  figure.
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
  `trtol=3`, are under CPU time below.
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
| memory, first row | ABBAABBAAB, end dummies, tap in the middle |
| memory, second row | BAABBAABBA, end dummies, tap in the middle |
| b-c pair | PQQP around two shared drains, end dummies |
| swap gates, n-type | four 0.42/0.15 devices |
| swap gates, p-type | four 0.42/0.15 devices and the n-well tap |

The two memory rows place both centroids on the centre of the array. The end
dummies have gate, drain and source on vss, and a p-tap guard ring with a
metal 1 ring carries vss around the cell.

- **Latch-up distance.** The first drawing had taps only in the guard ring,
  and Magic's LU.2 rule found n-diffusion more than 15 um from a p-tap in
  the middle of the rows. Each row now has a tap at both ends, and each
  memory row has one in the middle, where the row splits on a shared drain.
  Both halves hold equal numbers of A and B fingers over the two rows, so the
  split keeps the common centroid.
- **Coupling between the held gates.** In the first drawing, memory A's and
  B's gate buses were neighbours, and the extraction gave 13.2 fF from `ga`
  to `gb`. That is a few percent of a memory's gate capacitance, enough to
  move a held sample while the other memory is written. Every memory gate
  bus now has a vss line on each side. Memory A's pads face a channel of its
  own between the two rows, and memory B's face outwards, so no gate stub
  crosses the other memory's bus. The write switches' gate buses share one
  track, split in the middle, and `gb` is strapped on the right, away from
  `ga`. The coupling is now 0.59 fF.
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
  which gives 34 fF against 43 fF. The rest of the difference comes from
  drain and source stubs crossing memory B's buses.

With the core extracted, the write-loop phase margin is 66.0 degrees at tt,
64.4 at slow_cold and 67.0 at fast_hot, 2.6 to 2.8 degrees below the
schematic. The cell is 63.8 by 55.5 um.

![node_mid_core](node_mid_core.png)

## CPU time

A whole-filter deck's CPU time is its time steps times the cost of a step,
and a step's cost is mostly the evaluation of every transistor in every Newton
iteration. On the first 20 us of the passband deck at tt (runs in a scratch
copy of the tree, 23 December from 11:50 to 12:30, the first alone and the
others beside two to six runs, the output compared at the end of every
phase over the wake-up) these changes took the deck from 8362 accepted
steps and 110 s of CPU to 4255 steps and about 33 s:

| Change | Accepted steps | CPU s | Output against the run before |
|---|---|---|---|
| Commit 57b2f25, four delay gates | 8362 | 110 | |
| Set-reset latch in place of the delay chain | 4143 | 50 | 4.1 nA rms |
| Repeated units as one instance with `m` | 4141 | 41 | 0.3 nA rms |
| Clock source ramps of 0.2 ns into the kit inverters | 4266 | 34 | 1.8 nA rms |

Four settings were tried and dropped, each against the `main` deck at tt with
`reltol=1e-4` as the reference (gain at 25 kHz -0.501 dB, rejection
29.57 dB). The deck as committed reads -0.486 dB and 29.54 dB.

- **Bypass** (`bypass=1`) saved 37 % on the old netlist but moved the
  rejection to 33.6 dB, because held gate voltages change by less than the
  tolerance under which a device is not evaluated again.
- **Trapezoidal integration** saved 30 % but moved the rejection to 30.8 dB.
- **`trtol=7`** took less than half the time. With trapezoidal integration
  it moved the 25 kHz gain by 0.14 dB, and at fast_hot the wake-up deck's
  output did not settle; with gear integration it moved the 150 kHz gain by
  0.19 dB. At `trtol=2` the
  counter again never raised `ready` at fast_hot, as below.
- **`maxord`, `itl4`, `abstol` and `tmax`** changed neither the steps nor the
  time.

- **`trtol=1` and the counter.** With a looser tolerance, at fast_hot the
  counter stuck at 1 and reset was never released: the whole rise of `ph1`
  and the flop's output change fell in one time step of about 0.25 ns, and the
  counter's next-state feedback reached D within that same step. Every deck
  kept `trtol=1` until the guard below.
- **The skip, read off the count bits.** The first 45 us of the wake-up deck
  at fast_hot and `trtol=3`, with the six count bits saved, counted 31, 34 and
  35, 38, and never met 37, so ready never rose; reset was released on time.
  On both edges bit 1 kept its 1 where its input was 0, which is what a coarse
  step does when it covers the flop's clock edge and bit 0's fall: the
  next-state gate then gives bit 1's master the following state's value before
  it closes. In silicon the flops' clock-to-output delay lies between the two;
  a coarse implicit step does not keep it. `benches/include/flop_guard.sp` is
  a source on a node of its own with corners 0.2, 0.4, 0.6 and 0.8 ns after
  each ph1 ramp; ngspice restarts small steps at every corner, through the
  window where the flops change. With it the count ran from 0 to 38 with no
  skip at `trtol=3` at tt, slow_cold and fast_hot. The response, wake-up and
  supply decks now run at `trtol=3` with the guard; the hold bench stays at
  `trtol=1`, since its held-sample figures move with the solver.

Runs in a scratch folder of this tree on 23 December, 16:30 to 17:25, the
Newton iterations counted by ngspice (`rusage`), which unlike CPU seconds do
not move with the machine's load. The wake-up column is the first 45 us of the
wake-up deck at fast_hot with the count bits saved, the function column the
whole `main` deck at tt against the `reltol=1e-4` reference above.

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

The guard takes 27 % off the wake-up and 30 % off the function deck's
iterations. Against the reference it reads the 25 kHz gain 0.031 dB high
where `trtol=1` read 0.015 dB high, and the rejection 0.009 dB high where
`trtol=1` read 0.028 dB low; every setting looser than `trtol=1` scatters by
a few hundredths of a dB, none by more than 0.06 dB. A lower charge tolerance
(`chgtol`) buys accuracy at the same or higher cost, since the small charges
of the logic's nodes set most of the steps. Three other changes were tried
and dropped: a clock gate that stops the sequence flops once ready is set
(60 us of the passband deck at tt: 13639 steps against 13535, no change,
since the drivers and the latch still move on every edge), smooth `tanh`
clock sources with no breakpoints (20 us at tt: 31 % fewer steps but 28 %
more iterations) and clock source ramps of 1, 2 and 4 ns (12 to 16 % more
iterations).
- **Where the time goes.** A clock period took about 230 accepted steps at
  `trtol=1`, of which about 60 follow each phase's rise (the write edges and
  the latch's change-over) and about 35 each phase's fall. The sequencer's 542
  transistors, against about 250 in the analog blocks and the clock source,
  are two thirds of the evaluation at every step. The CI runs of commits
  8698592, 862df2f and 7ad2690 (`.ci/run` on a fresh clone, 8 cores, stopband
  on the 10 kHz bin) took 21, 22 and 31 minutes of wall time and 160, 166 and
  232 CPU-minutes on the same decks, so the machine's speed alone moved the
  figure by 45 %. With the stopband back on the 5 kHz bin, two whole runs of
  the filter's configuration (`signoff run signoff/truswap.toml`, 8 cores, on
  23 December) took 24.8 minutes and 178 CPU-minutes at `trtol=1`, beside
  scratch runs of up to eight more processes, and 18.9 minutes and
  147 CPU-minutes at `trtol=3` with the flop guard, alone. In the second, by
  each run's own wall time, the passband's eight runs took 75 CPU-minutes,
  the stopband 27, THD 14, the function deck 11, hold 6, wake-up 6, supply 3
  and every block bench together 5.
- **What the looser tolerance moves.** Against the first run, the second read
  the passband ripple 1.133 dB at tt (1.112 before) and 1.352 dB in the worst
  mismatch sample (1.305), the stopband 30.50 dB worst (30.33), the function
  gain -0.470 dB (-0.486), and THD at slow_cold -50.2 dB (-51.7). Tone by tone
  at tt the passband reads +0.003 to +0.048 dB higher, most at 45 and 50 kHz
  (against a rerun of the passband deck at `trtol=1` after the second run);
  its reference at `reltol=1e-4` did not finish within the 30 minutes that the
  scratch run allowed, so the passband has no reference figure. Reference runs
  at `reltol=1e-4` and `trtol=1` read THD at slow_cold -54.3 dB, so both
  settings read the distortion pessimistic, by 2.5 and 4.1 dB. The wake-up
  deck at fast_hot read 44.0 us and 7.5 nA at ready at `trtol=1`, 39.0 us and
  0.2 nA at `trtol=3`, and 39.0 us and 2.8 nA in the reference: the output's
  settled value there reads 2.017 uA in the reference and 1.996 uA at
  `trtol=3`, and the 10 nA window moves with it, so the wake-up row is held by
  ready at 39.0 us in both the reference and the adopted setting.
- **Simulations at once.** The same decks took 147 CPU-minutes in a whole run
  of the filter's configuration and 188 in the CI run of commit dea50b6
  (`.ci/run` on a fresh clone, 25 minutes), the passband's eight runs 75 and
  100 CPU-minutes. The machine's eight cores share their caches and memory:
  the first 20 us of the passband deck at tt (20823 Newton iterations in every
  copy) took 35 s of CPU alone, 40 s each with four copies at once, 46 s with
  six and 62 s with eight (44 to 76 s). Six copies finished in 53 s of wall
  time and eight in 81 s, so six at once do at least as much work in a minute
  as eight, for a quarter less CPU, and `.ci/run` gives `signoff run` at most
  six cores. The CI run of commit a31dc7f, with six, took 25 minutes and 145
  CPU-minutes; by each run's own wall time, the passband's eight runs took 73
  of them, the stopband 26, THD 15, the function deck 9, wake-up 6, hold 6 and
  supply 3. The next CI run, of commit 1c27872, which changed only documents,
  took 28 minutes and 165 CPU-minutes: that of commit 35b7ae0, documents
  again, 24 minutes and 138 CPU-minutes, and that of commit 5c5e90a, documents
  again, 28 minutes and 164 CPU-minutes: the machine's speed still moves the
  same run by up to 20 %, and the budget of 160 CPU-minutes held in two of the
  four runs.
- **Schedules.** The passband's first DC window and record start 10 and 24 us
  earlier (341 us in all), each the shortest on a 5 us grid that the
  known-answer test accepts. The THD and function decks were already at
  theirs.
- **The stopband's bin.** To save time the stopband was moved to a 100 us
  record on a 10 kHz bin (commit a580a2c, 251 us in all), but the
  specification reads passband, notch and stopband on a 5 kHz bin. Its seven
  tones, 100 to 450 kHz on a 10 kHz grid and clear of each other's products,
  are now read over a 200 us record, 136 to 336 us, the 5 kHz bin, like the
  passband's; the known-answer test accepts that record within 0.1 dB. Each
  stopband run is 90 us longer, 341 us in all.

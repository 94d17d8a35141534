# Design notes

Failures met while building the first transistor-level filter, each with its
cause and the fix or the state it is left in. Figures come from `signoff sim`
runs on the schematics at the corner named.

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
  a development copy of the `hold` bench with delayed steering sources; it
  is not in the sequencer yet.
- **Node ports.** `node_end` has no input port of its own: the input
  modulator drives node 1's net `n` directly, and node 3 leaves it to its
  memories. The write switches have their own phase lines (`w1`, `w2`), tied
  to `p1` and `p2` at the top level.
- **Node 1 carries the input's quiescent current.** The input modulator
  delivers 0.4 uA into node 1 in every phase, and `node_end` serves nodes 1
  and 3 with the same bias, so node 1 runs 1.6 units over its bias. This
  only moves the node's DC level (about 3 % of J), but it is an asymmetry
  between nodes 1 and 3 that a later revision should remove.

## Benches

- **Loop gain with floating gates.** The first write-loop bench held both
  phases low, so the swapped transconductor gates floated, the operating
  point put node 2 at 40 mV and the loop gain read 0 dB. The write switches
  now have their own phase lines (`w1`, `w2`, tied to `p1`, `p2` at the top
  level), so the bench can open them alone and keep the swap network and
  inverter in phase 1.
- **Shared stand-ins coupled two probe copies.** A double-injection probe in
  two copies of node 2 shared its neighbour stand-ins, and the current
  injection leaked into the voltage copy. The bench now breaks the loop at
  memory A's gate with an inductor and loads the return side with a replica
  of the memory gate. It reads 63 to 72 degrees over the corners.
- **Counter skips in ngspice.** With the default truncation tolerance a
  whole clock edge can fall into one time step, and the synthesised counter
  then skipped states: reset was released late or ready never rose. Every
  deck that runs the sequencer sets `trtol=1`. This doubles the steps at
  each clock edge and is most of the CPU time of a whole-filter deck.
- **Clock gaps.** The first phase sources left 40 ns between phases, twice
  the 20 ns of the plan, which doubles the demodulator's gap loss (about
  0.8 dB instead of 0.35 dB). The phases are now 480 ns with 20 ns gaps.
- **A DC window ending on the level step.** The first passband schedule ended
  its first DC window exactly at the step, where the interpolated input is
  between the levels, and the measurement refused the window as unsteady.
  Windows now end a microsecond before each change.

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

One whole-filter deck runs at about 2.2 s of CPU per simulated microsecond
(`passband`, 345 us, 760 s on one thread with KLU, Gear and `trtol=1`, in the
whole `signoff run` of 22 December at 23:25). Of about 200 time steps per clock
period, 80 % fall within 10 ns of the four phase edges. With `trtol=2` the same
deck is about 30 % faster, but the counter skipped states at fast_hot, so
every deck keeps `trtol=1`. The response decks were shortened by taking the
second DC level over the tone record, where the tones average to nothing.

That run's 28 simulations add up to 203 CPU-minutes, read from the run
folders' file times: eight passband runs of 12 to 13 minutes, three stopband
runs of 11, six THD and main runs of 9 to 10, and the short benches. The CI
runs of commits c04f398 and c64ae49 (`.ci/run` on a fresh clone, 8 cores)
took 32 and 29 minutes and 217 and 190 CPU-minutes, so a 2-core machine needs
about 100 to 110 minutes, inside the 120-minute limit with little to spare. A further deck must come with a cut
elsewhere.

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
  order (each complement one stage behind its phase). Held-sample errors are
  now 0.1 to 0.5 % over the three corners against a budget of 0.15 %, so the
  item stays open. The next step is a larger memory gate capacitance or a
  memory in stronger inversion, traded against settling at the trough.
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

## CPU time

One whole-filter deck runs at about 2.5 s of CPU per simulated microsecond
(`main`, 265 us, 11 minutes on one thread, KLU, Gear, `trtol=1`). Of about 200
time steps per clock period, 80 % fall within 10 ns of the four phase edges.
The response decks were shortened by taking the second DC level over the
tone record, where the tones average to nothing.

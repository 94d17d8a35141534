Design review
=============

The plan was reviewed before any circuit was drawn. The readers worked concrete
cases through it with the plan's own difference equations and reported only
faults they could show. A second reading of the plan added three cases on
sequencing, swapping and polarity. Each row below gives the failing case, how
serious it is, what changed, and the run in this project that covers it. No
limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Previous-sample terms switched onto held gates: a unit gate switched onto
       a held 10.2-unit gate scales the sample by about 1 - 2k, giving 5.6 dB of
       ripple.
     - blocks
     - Continuous part 2g on the present sample, swapped; switched part g + g on
       the opposite polarity, never swapped. Held gates and track-and-hold nets
       carry fixed connections only. The swapped gates read the node nets and
       inverter outputs, which are always driven.
     - ``hold`` bench (held-sample error of every memory), ``passband``
   * - 2
     - Polarity table against its text: c negative with the first signs puts a
       pole at z = 1; d and 1/R3 of opposite sign kept nodes 1 and 3 apart.
     - blocks
     - Equations restated in sink form with node 3 inverted; one cell serves
       nodes 1 and 3.
     - ``tests/test_equations.py`` (response figures, and each transconductor
       sign flipped makes the DC output ramp), ``function_rejection``
   * - 3
     - Wake-up misses on the source's DC draw at a 0.6 V pin (53 to 56 us).
     - blocks
     - Common-gate input holds the pin near 0.18 V at typical; enable edge
       synchronised; bias and reset overlapped.
     - ``wakeup`` at every corner
   * - 4
     - Modulation index of 0.89 to 0.93 with the source's DC included.
     - risks THD
     - ``tools/size.py`` checks the index with 1 uA plus the draw at a 0.3 V
       pin: 0.58 at node 2.
     - ``make size``, ``thd``
   * - 5
     - Sequencer cannot power down without a clock.
     - blocks
     - ``en`` low clears every flop asynchronously; only its rising edge is
       synchronised.
     - ``powerdown`` starts with the clock stopped and ``en`` low;
       ``sequencer_reset`` (``logic_reset``) and ``sequencer_bench``
       (``logic_bench``) drop ``en`` with the clock stopped
   * - 6
     - Flat gain losses (demodulator gaps, input 1/gm) missing from the model.
     - risks model agreement
     - The model takes the input, output and held-sample gains from block
       benches at each corner.
     - ``agreement`` (``model_agreement``): the output gain from its block
       deck, the input and held-sample gains sensed in the agreement's own
       whole-filter run, since the input modulator's block deck reads 0.178
       at slow_cold against 0.196 in the filter (design notes, model)
   * - 7
     - One unit device for every node: a first budget of 85 uA.
     - blocks supply
     - 185 units at J = 0.25 uA plus overhead, s = 0.2.
     - ``make size`` (unit check and estimate), ``supply``
   * - 8
     - Held-sample gain error has no budget; +0.2 % on every memory gives 1.2 dB
       of ripple.
     - risks ripple
     - Each memory's held-sample error is printed at every corner; the
       budget is 0.15 %.
     - ``hold`` bench; still open, see the design notes
   * - 9
     - A 45 degree write loop rings and leaves 2.6 % at 400 ns.
     - risks ripple
     - Write loop designed for about 70 degrees; residue printed at 400 ns.
     - ``memory`` (``memory_loop_stability``), ``hold`` (residue)
   * - 10
     - Settling at the signal trough at fast_hot.
     - risks THD, ripple
     - Time constant held at 0.3 of bias with swap kicks included.
     - ``thd``, ``trough`` (``trough_settling``, nodes 1 and 2 at 0.3 and
       1.7 of bias)
   * - 11
     - Swap gates' injection missing from the model.
     - risks model agreement
     - Held-sample gain per memory from the hold bench with the swap network
       running.
     - ``hold``; ``agreement`` fits each memory's held-sample gain in the
       running filter and feeds it to the model
   * - 12
     - DC gain read from an operating point reads zero.
     - risks ripple, stopband
     - Two DC levels in the transient, each averaged over whole clock periods.
     - ``tests/test_spectrum.py`` (two-level gain, sign kept), ``passband``
   * - 13
     - CI time undercounted.
     - risks CI time
     - Response decks cut to 345 us; one deck timed; the whole CI run timed.
     - the timed CI run recorded in the README and the design notes
   * - 14
     - ``ready`` rises about 28 us before the output is valid, and the wake-up
       row still passes.
     - risks users
     - ``ready`` waits 32 clock periods after reset release. The wake-up bench
       prints the output error when ``ready`` rises, held by the project's own
       row ``ready_output_valid`` (10 nA).
     - ``wakeup``, row ``ready_output_valid``
   * - 15
     - No transistor bench shows that the swapping works, so a filter that
       never swaps passes every row.
     - risks matching
     - A whole-filter bench with one device of each swapped pair and inverter
       made 5 % wider, compared with the model with swapping on.
     - ``swap_proof`` (own rows ``swap_proof_match`` and
       ``swap_proof_separation``), at tt
   * - 16
     - Signal polarity neither defined nor checked: every row is a magnitude.
     - risks users
     - At DC, ``iout`` is 2 uA plus ``iin`` (positive into the pin). The
       two-level DC gain keeps its sign and fails when it is not positive.
     - ``tests/test_spectrum.py``, ``passband`` and ``stopband``

Review of the first transistor cut
----------------------------------

The first cut on transistors was read again with its netlists, benches, CI
run and waveforms, and the revised plan was read against it. Every finding was
accepted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The ideal equations, driven by the passband deck's stimulus and read
       with its windows, gave -0.09 to +0.10 dB a tone (1.13 dB of ripple
       against 0.98 dB); stopband tones near 155 kHz read 0.15 dB low. The
       record started 2.6 time constants after the level step.
     - risks ripple
     - The DC level changes along a raised cosine and every record starts at
       least 55 us after the last change of the input; the passband and
       stopband records keep the specification's 5 kHz bin (200 us), the THD
       record takes a 10 kHz bin and the function's a 25 kHz bin.
     - ``tests/test_schedule.py`` (the ideal equations through each deck's
       committed stimulus and post windows)
   * - R2
     - The band edge drooped 1.1 dB at fast_hot. Held memories returned 0.978
       to 0.995 of their samples in the running filter, and every copy read up
       to 3.9 % strong against the 27-finger memory.
     - blocks ripple
     - Held-sample error taken on the sequencer's own edges (R3). Every
       ratioed NMOS is built from one-finger units, because ngspice bins a
       multi-finger device by its whole width.
     - ``make size`` (unit check), ``hold`` (held gain of every memory and
       in-circuit gain of every term), ``passband``
   * - R3
     - The held-sample error moved with the edge order, and the hold bench
       made its own edges from kit inverters.
     - blocks ripple
     - The write and track-and-hold switches open at a phase's end; the
       swap, inverter and modulator phases change over 20 ns later, at the
       next phase's start, from a set-reset latch that reads the swap gates
       back. The hold bench is driven by the synthesised sequencer.
     - ``ctrl_edges`` (rows ``edge_order``, ``swap_break_before_make`` and
       ``steering_make_before_break``), ``hold``
   * - R4
     - Three decks ran in no configuration and included their sources by a
       relative path; one was named as covering finding 5.
     - risks coverage
     - The sequencer deck is replaced by ``ctrl_edges``. The modulator decks
       became their blocks' ratio benches.
     - the main configuration
   * - R5
     - The write-loop replicas were 2/3 of the write switches, and a comment
       called a 0.56 um switch twice its 0.42 um dummy.
     - risks stability
     - The replica is the cell's own switch and memory gate. Comments say
       what the netlist holds.
     - ``memory_loop_stability``, ``core_loop_stability``
   * - R6
     - CI took 29.7 minutes on 8 cores and 207 CPU-minutes, near the limit of
       a 2-core machine.
     - risks CI time
     - Shorter function, THD and passband decks. The late phases come from a
       set-reset latch instead of a delay chain, which halves the time steps;
       repeated units are one kit instance with ``m``; the clock source's
       ramps are 0.2 ns. The counter's skip at looser tolerances is a flop
       missing its input when one time step covers its clock edge and its
       neighbours' output change; a breakpoint-only source through that window
       (``benches/include/flop_guard.sp``) lets the response, wake-up and
       supply decks run at ``trtol=3``, 30 % fewer Newton iterations. Against
       ``reltol=1e-4`` references it reads the 25 kHz gain 0.031 dB high
       (0.015 dB at ``trtol=1``) and THD at slow_cold 4.1 dB pessimistic
       (2.5 dB). Bypass and trapezoidal integration were dropped for
       accuracy. A whole run of the filter's configuration on 23 December
       took 18.9 minutes and 147 CPU-minutes. Six simulations at once do the
       work of eight on this machine for a quarter less CPU, and the CI run
       of commit a31dc7f, with six, took 25 minutes and 145 CPU-minutes, and
       those of commits 1c27872 and 35b7ae0, the same decks, 28 and 24
       minutes and 165 and 138 CPU-minutes.
     - ``.ci/run`` (prints its wall and CPU minutes); the design notes record
       where the time goes
   * - R7
     - The THD deck and the hold bench read memory currents by device name,
       which the extracted core renumbers.
     - blocks thd
     - Element sources are ports of the node cells and the core, tied to vss
       at the top level and sensed through 0 V sources in the hold bench. The
       smallest memory current moved from the THD deck to the hold bench.
     - ``hold``, ``thd``
   * - R8
     - The model cannot read another bench's mismatch samples.
     - risks model
     - Arrays of independent copies in one deck, one deck a block.
     - the ratio benches
   * - R9
     - ``make response`` ran its decks one after the other and then stopped
       on a missing plotting package.
     - risks users
     - ``make response`` installs the plotting package and runs both decks
       side by side.
     - ``tests/test_plot_response.py`` (the plot script on a committed case)

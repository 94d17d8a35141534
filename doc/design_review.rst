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
       deck, which drives the modulator from node 3's own inverter and
       track-and-hold, since stand-in diodes on the 2 by 12 um unit settled
       slower than the filter's nets and read 4.4 % low; the input and
       held-sample gains sensed in the agreement's own whole-filter run,
       since the input modulator's block deck reads 0.178 at slow_cold
       against 0.196 in the filter (design notes, model)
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
     - ``hold`` bench; met at 0.121 % (node 1, fast_hot) on the node hold
       deck in the CI run of commit f08e481, see the design notes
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

Review of the corners and the drawn core
----------------------------------------

The landed filter, with node 2's core drawn and extracted, was read again with
its CI run, and the revision of the plan that followed was read once more.
The findings below were each taken up with a change and the row that holds
it. The trade that chose the node unit (a mirror deck of candidate units, and
three trial units in the model and trough benches) is in the design notes
(Matching, unit trade).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The 1.5 by 3 um unit at gm/ID near 20 spread by 3.1 to 4.7 % in the
       ratio benches, and the model's 3-sigma deviation with swapping on read
       0.50 to 0.66 dB against 0.3 dB (CI run of cd8e122).
     - blocks gain_deviation_3sigma
     - Every node element, the inverters and node 2's drawn core are now
       built from a 2 by 12 um unit at 0.25 uA (gm/ID 15.0 at tt). On the
       model bench (``signoff sim ... model --samples 2`` on commit 1750b85,
       schematic core) the pooled unit sigma reads 1.13 to 1.18 %, 1.26 to
       1.31 % and 0.97 to 1.01 % at tt, slow_cold and fast_hot, and the
       3-sigma deviation 0.175 to 0.183, 0.194 to 0.204 and 0.150 to
       0.157 dB. The unit stays near weak inversion, so the summing nets stay
       at 0.24 to 0.27 V and the least headroom margin at slow_cold is 116 mV.
     - ``unit_sigma``, ``gain_deviation_3sigma``, ``doc/unit_trade.md``
       (``make unit-trade``, ``tests/test_unit_trade.py``)
   * - V4
     - A ratio's sigma over 16 copies is not one unit's. Against a 2-unit
       reference it reads 1.22 times the unit's, and one ratio carries 18 %
       of estimation error.
     - risks the matching budget
     - The model bench divides each ratio's sigma by the root of 1/n of the
       element plus 1/n of its reference and pools the result over the 24
       ratios of the three node decks and both samples, 384 copies a corner.
       The model draws its element errors from that one figure, and the row
       ``unit_sigma`` holds it to 1.5 %. The mirror deck of the unit trade
       reads 1.16, 1.28 and 1.00 % for the same unit (run of commit
       642dcc2).
     - ``unit_sigma``
   * - V1
     - Matching fights settling. At the trough the inverter output y, which
       no row read, settles with its diode at 0.3 of bias, and with the
       2 by 12 um unit its own gate gives 72 to 91 ns of C/gm against the
       55 ns budget.
     - blocks trough_settling
     - The trough bench reads y and its hold net with y's real loads, and
       ``make size`` prints the write loop's and y's time constants at bias
       and at the trough. The inverters are eight units a device at nodes 1
       and 3 and four at node 2, with role switches sized to their gates and
       4 by 4 um hold caps; the row reads 3.27 to 3.65 % over the corners
       against 0.3 % (node 1's hold net, CI run of commit f08e481), and the
       memories settle within 0.21 %. The write switches grew with the
       gates (8.4 um, and 2.52 um in the core) so that the stress bench still
       settles. A loop that drove y (a fourth attempt, six variants at tt,
       trough runs on scratch copies of commit 7b086ee, core extracted)
       settled the low step to 0.031 % but wound up on the charge that each
       role swap brings onto y, and read 1.84 to 13.6 %. With the bench's
       windows no count of units meets 0.3 % at tt and fast_hot, so the row
       stays in ``signoff/pending``: it needs a unit with well under half
       of today's C/gm at the trough. The unit trade's table, which now
       reads C/gm at 0.3 of J, gives half in 1 by 12 or 2 by 8 um at
       0.35 uA (1.4 times the unit current) or 0.6 by 12 um at 0.25 uA
       (over the sigma budget, 0.1 V more headroom); on the trough bench
       (scratch copies of commit 829fa33, schematics) the best, 2 by 8 um at 0.35 uA, reads 0.55 to 0.76 % and the other
       two lose headroom at slow_cold. No unit fits the supply, the sigma
       budget and the headroom at once (design notes, Matching).
     - ``trough_settling``, ``node_stress_residue``, the time constants of
       ``make size``
   * - R10
     - The function deck at slow_cold with five fixed-seed samples read the
       25 kHz gain at -1.74, -1.53, -5.71, -1.64 and -11.40 dB against
       -0.49 dB, the fifth with 14.1 dB of rejection, and the input
       modulator's gain bench lost a quarter to a half of the gain in 1 to 4
       of 16 copies.
     - blocks function rows with mismatch, input_gain_spread
     - Samples 3 and 5 were traced to one input-quad switch each (path B's
       and path A's switch into node 1, drawn 1.9 and 2.4 sigma high), whose
       cascode then fell into triode. The quad is now the kit's
       low-threshold NMOS at its minimum size. The gain bench's 116.7 %
       sample was its own trapezoidal ringing on the shared phase lines; it
       now integrates with Gear and reads phase-window averages. The record
       after the change reads -1.68 to +0.56 dB at 25 kHz and 28.9 to
       29.8 dB of rejection in the same five samples.
     - ``input_gain_spread``, ``input_gain_worst_copy``,
       ``doc/slow_cold_record_before.md`` and ``doc/slow_cold_record.md``
       (``make slow-cold-run``, ``tests/test_slow_cold_record.py``)
   * - R15
     - Each node's PMOS source was one multi-finger device against one-finger
       sinks, 0.985 to 1.022 of its units' sum over the corners.
     - risks held-sample error
     - The node and inverter sources and their cascodes are the PMOS unit
       and its cascode repeated with ``m`` and ``mult``. The ratio decks copy
       each source unit by unit and read it against its units at the node
       source's drain voltage.
     - ``source_ratio_node_end``, ``source_ratio_node_mid``
       (``tests/test_ratio_benches.py``)
   * - R12
     - At slow_cold the whole-filter hold bench read node 2's memory A at
       -1.11 % at its own tolerance and +0.03 % at ``reltol=1e-4``, against
       a 0.15 % limit, and the settling residue moved between 0.21 and
       0.37 % the same way. Single time points carried the solver's error.
     - blocks held_sample_error, settling_residue
     - Both rows read ``node_hold``: each node cell alone on the synthesised
       sequencer's edges, its neighbours as stand-ins and loads, the input
       modulator at node 1 and the output modulator at node 3, at
       ``reltol=1e-5``, every figure a 30 ns window average over three
       periods at two levels, the held gain from the level difference and
       the residue from the node net beside the memories. Node 1's and
       node 3's dummies were retrimmed on it to 0.90 and 0.92 um. The whole
       filter's hold run stays as the row ``hold_cross_check``, held to
       1.5 %, the band of its solver spread. In the CI run of commit
       f08e481 held-sample error is met at 0.121 % (node 1, fast_hot) and
       settling residue at 0.019 % (fast_hot), both with node 2's core
       extracted.
     - ``held_sample_error``, ``settling_residue``, ``hold_cross_check``;
       the convergence series in the design notes (``make hold-series``,
       ``tests/test_hold_series.py``)
   * - R13
     - Four CI runs of commits that changed only documents took 24 to 28
       minutes and 138 to 165 CPU-minutes, each recorded in the README.
     - risks CI cost
     - Every deck ends with ``rusage totiter``, and ``.ci/run`` prints the
       Newton iterations summed over every ngspice run of the sign-off,
       faults included, beside its minutes. A run that prints no count fails
       CI. One run's minutes are recorded, at the close of a change.
     - ``.ci/run`` (``tools/newton_count.py``, ``tests/test_newton_count.py``)
   * - R14
     - The output modulator's gain deck ran in no row, so its spread over
       mismatch and the DC gain's spread were printed nowhere.
     - risks datasheet
     - The row ``output_gain_spread`` holds the output gain's sigma over 16
       copies to 10 %, two fixed-seed samples at every corner. It misses at
       tt and slow_cold (up to 13.5 %), because the output mirror's
       minimum-length PMOS devices give 14 to 17 % from the kit's threshold
       mismatch. The deck now takes node 3's own inverter and
       track-and-hold, and the mirror input, its outputs and the dump are
       4 um wide at minimum length: the row reads 7.8 / 9.7 / 5.6 %
       (tt / slow_cold / fast_hot) in the CI run of commit f08e481, met;
       pooled over eight samples at slow_cold it is 8.5 %, and one of the
       eight reads 11.2 % (design notes, Matching).
       The datasheet gives the DC gain's 3-sigma range from the input and
       output gain spreads.
     - ``output_gain_spread``, the datasheet's DC gain spread
       (``tests/test_datasheet.py``)
   * - V2
     - A higher gate voltage on the node nets takes the switches' drive, and
       a transmission gate's PMOS half gives none back at 0.65 to 0.9 V and
       slow_cold.
     - risks headroom
     - ``make size`` prints every node net and saturation margin at 0.3, 1.0
       and 1.7 of bias at each corner from an operating-point deck; the
       least at slow_cold was 153 mV with the first unit. The input quad and
       the swap gates' NMOS halves are low-threshold. The write,
       track-and-hold and role switches stay regular, because with the
       sequencer three times their largest sigma low they still settle each
       node at slow_cold (design notes, Matching). Path A
       cannot pass a 0.9 V node net with the quad alone. The 2 by 12 um unit
       stays near weak inversion (its saturation voltage at slow_cold is
       0.121 V at the peak), so the summing nets stay at 0.24 V, the node
       nets at 0.62 to 0.72 V at slow_cold, and the least margin there is
       116 mV.
     - ``input_cascode_margin``, ``node_stress_residue``, the headroom table
   * - V3
     - No random draw tests a 3-sigma threshold often enough, and a 16-copy
       spread row passes a copy that lost a quarter of its gain.
     - risks a slow_cold tail
     - Two stress benches set the threshold 3 sigma high for every switch at
       once: ``stress_input`` drives the quad from a rail 65 mV low, and
       ``node_stress`` runs the sequencer 73 mV low, three times the largest
       node switch sigma in the kit's model. A worst-copy row
       holds each of the 16 input copies to 12 %.
     - ``input_cascode_margin``, ``input_stress_gain``,
       ``node_stress_residue``, ``input_gain_worst_copy``
       (``tests/test_node_stress.py``)
   * - V5
     - Halving the tolerances once could not decide the whole-filter hold
       bench: a fifth of the 0.15 % limit is about 15 uV on a held gate,
       where ``reltol=1e-3`` allows about 0.65 mV, and at ``reltol=1e-4``
       the whole deck still moved 0.71 % with the clock ramp and stopped on a
       time step too small at fast_hot.
     - blocks held_sample_error
     - A three-point series at ``reltol`` 1e-4, 3e-5 and 1e-5, abstol and
       vntol scaled alike, of every figure at every corner of the reduced
       deck; ``tools/hold_series.py`` judges each series monotone, its last
       step under a fifth of the limit. Every last step was under 0.005 %;
       one series (node 2's memory B at tt) moved by 0.0025 % with the sign
       changing and is listed as the judge's miss.
     - the convergence series in the design notes
   * - V6
     - Swap gates near threshold at slow_cold leave pair gates unsettled;
       mismatch moves the band edge, unseen by the model.
     - misses 0.3 dB
     - Low-threshold NMOS halves; model takes gate residue and held-sample
       spread from block decks.
     - ``passband_deviation_mismatch``, ``gain_deviation_3sigma``

node settling at 0.3 and 1.7 of bias, nodes 1 and 2, on the sequencer's edge order
.include $ROOT/spice/node_mid.sp

* SUPPLIES AND REFERENCE
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}
iref_source vdd_ref iref 1u
cref_source iref vss 1p
ven bias_en vss {vdd}
venb bias_enb vss 0
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree

* PHASES
* The early phases drive the write and track-and-hold switches. A set-reset latch of
* two NOR gates, reading the driven swap gates back, makes the late ones for the swap
* gates and inverter roles, as in the sequencer. Reset holds every phase on, so both
* memories sit diode-connected at bias, and is released just after phase 1 starts,
* where the sequencer releases it.
.include $ROOT/benches/include/phases.sp
vrst_source rst_source vss pwl(0 {vdd} 1.012u {vdd} 1.014u 0)
xrst_first rst_source vss vss vdd vdd rst_bar sky130_fd_sc_hd__inv_2
xrst_second rst_bar vss vss vdd vdd rst sky130_fd_sc_hd__inv_2
xlatch_first ph2 p2 vss vss vdd vdd ph1_late sky130_fd_sc_hd__nor2_1
xlatch_second ph1 p1 vss vss vdd vdd ph2_late sky130_fd_sc_hd__nor2_1
xw1_gate ph1 rst vss vss vdd vdd w1b sky130_fd_sc_hd__nor2_1
xw1_driver w1b vss vss vdd vdd w1 sky130_fd_sc_hd__inv_4
xw2_gate ph2 rst vss vss vdd vdd w2b sky130_fd_sc_hd__nor2_1
xw2_driver w2b vss vss vdd vdd w2 sky130_fd_sc_hd__inv_4
xp1_gate ph1_late rst vss vss vdd vdd p1b sky130_fd_sc_hd__nor2_1
xp1_driver p1b vss vss vdd vdd p1 sky130_fd_sc_hd__inv_4
xp2_gate ph2_late rst vss vss vdd vdd p2b sky130_fd_sc_hd__nor2_1
xp2_driver p2b vss vss vdd vdd p2 sky130_fd_sc_hd__inv_4

* NEIGHBOUR STAND-INS
* Diodes at the neighbours' levels and about their impedance: a memory being written
* (node 2 for node 1, nodes 1 and 3 for node 2) and an inverter output or its
* track-and-hold net. Only their level and impedance matter here, so each is one device.
imem2 vdd mem2 2.5u
xmem2 mem2 mem2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
imem13 vdd mem13 6.75u
xmem13 mem13 mem13 vss vss sky130_fd_pr__nfet_01v8 w=54 l=12 ad=15.66 as=15.66 pd=108.58 ps=108.58
iout2 vdd out2 0.5u
xout2 out2 out2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
iout1 vdd out1 0.5u
xout1 out1 out1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
iout3 vdd out3 0.5u
xout3 out3 out3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NODES
* node 1 with the input modulator's quiescent 0.4 uA below, node 2 alone
xn1 vdd vss n1 y1 g1a g1b t1a t1b mem2 out2 out2 mem13 mem13 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s1ma s1mb vss vss vss vss vss vss vss vss node_end
xn2 vdd vss n2 y2 g2a g2b t2a t2b out1 out3 mem13 mem13 mem13 mem13 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s2ma s2mb vss vss vss vss vss vss node_mid
vs1ma s1ma vss 0
vs1mb s1mb vss 0
vs2ma s2ma vss 0
vs2mb s2mb vss 0

* INPUT STEPS
* In the gaps before phase 1 at 2 and 4 us, 0.7 of the memory bias comes off and then on.
* Memory B holds its bias through each of those phases, so the step is scaled by its
* current and follows the node's own bias at every corner. Node 1's present sample also
* drives its own swapped part, its inverter and the switched parts that track it, which
* take 7 to 10 % of the step, so node 1's step is 30/27 of the memory's share.
vshape shape vss pwl(0 0 1.995u 0 1.997u -1 2.995u -1 2.997u 0 3.995u 0 3.997u 1)
bstep1 vdd n1 i = 0.4u + 0.7*30/27*v(shape)*i(vs1mb)
bstep2 vdd n2 i = 0.7*v(shape)*i(vs2mb)

* Tight tolerances, since the residue is tens of nA on a current of ten microamps.
.option reltol=1e-5 abstol=1e-14

.control
set num_threads=1
save i(vs1ma) i(vs2ma)
tran 5n 4.5u

* RESIDUE AT 400 NS
* memory A's current 400 ns into its phase against the phase's end, of its step from the
* value that it held before the phase
let worst = 0
meas tran held_1low find i(vs1ma) at=1.98u
meas tran middle_1low find i(vs1ma) at=2.41u
meas tran final_1low find i(vs1ma) at=2.48u
let residue = 100*abs((middle_1low - final_1low)/(final_1low - held_1low))
let level = final_1low/held_1low
echo "node1_low_residue_pct = $&residue"
echo "node1_low_level = $&level"
if residue > worst
  let worst = residue
end

meas tran held_1high find i(vs1ma) at=3.98u
meas tran middle_1high find i(vs1ma) at=4.41u
meas tran final_1high find i(vs1ma) at=4.48u
let residue = 100*abs((middle_1high - final_1high)/(final_1high - held_1high))
let level = final_1high/held_1high
echo "node1_high_residue_pct = $&residue"
echo "node1_high_level = $&level"
if residue > worst
  let worst = residue
end

meas tran held_2low find i(vs2ma) at=1.98u
meas tran middle_2low find i(vs2ma) at=2.41u
meas tran final_2low find i(vs2ma) at=2.48u
let residue = 100*abs((middle_2low - final_2low)/(final_2low - held_2low))
let level = final_2low/held_2low
echo "node2_low_residue_pct = $&residue"
echo "node2_low_level = $&level"
if residue > worst
  let worst = residue
end

meas tran held_2high find i(vs2ma) at=3.98u
meas tran middle_2high find i(vs2ma) at=4.41u
meas tran final_2high find i(vs2ma) at=4.48u
let residue = 100*abs((middle_2high - final_2high)/(final_2high - held_2high))
let level = final_2high/held_2high
echo "node2_high_residue_pct = $&residue"
echo "node2_high_level = $&level"
if residue > worst
  let worst = residue
end
echo "trough_residue_pct = $&worst"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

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
* (node 2 for node 1, nodes 1 and 3 for node 2). Only their level and impedance matter
* here, so each is one device.
imem2 vdd mem2 2.5u
xmem2 mem2 mem2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=12 ad=5.8 as=5.8 pd=40.58 ps=40.58
imem13 vdd mem13 6.75u
xmem13 mem13 mem13 vss vss sky130_fd_pr__nfet_01v8 w=54 l=12 ad=15.66 as=15.66 pd=108.58 ps=108.58

* Inverter outputs at bias, each one inverter device as a diode behind its share of the
* inverter source: node 1's y for node 2, node 3's y for node 2 and for the loads on y1,
* node 2's hold nets for node 1's switched parts.
xsource_y1_at2 top_y1_at2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y1_at2 y1_at2 pc top_y1_at2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y1_at2 y1_at2 y1_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsource_y3 top_y3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y3 y3 pc top_y3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y3 y3 y3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsource_t2_at1 top_t2_at1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xcascode_t2_at1 t2_at1 pc top_t2_at1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xdiode_t2_at1 t2_at1 t2_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* the neighbours' summing net, a follower from nc at the node cascodes' density
xsum vdd nc s_load vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* LOADS ON THE INVERTER OUTPUTS
* node 2's swap gates and b-c pair on y1, the other side on node 3's stand-in
xload_bpn1_y1 y1 p1 gbp_load vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp1_y1 y1 p1b gbp_load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bpn2_y1 y3 p2 gbp_load vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp2_y1 y3 p2b gbp_load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn1_y1 y3 p1 gbq_load vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp1_y1 y3 p1b gbq_load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn2_y1 y1 p2 gbq_load vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp2_y1 y1 p2b gbq_load vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bp_y1 s_load gbp_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xload_bq_y1 s_load gbq_load vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
* the switched parts A of nodes 1 and 3 on node 2's hold nets, one unit each
xload_a_t2a s_load t2a vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xload_a_t2b s_load t2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* NODES
* node 1 with the input modulator's quiescent 0.4 uA below, node 2 alone
xn1 vdd vss n1 y1 g1a g1b t1a t1b mem2 t2_at1 t2_at1 mem13 mem13 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s1ma s1mb vss vss vss vss vss vss vss vss node_end
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1_at2 y3 mem13 mem13 mem13 mem13 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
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
save i(vs1ma) i(vs2ma) v(y1) v(y2) v(t1a) v(t2a) v(n1) v(n2)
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
* INVERTER OUTPUTS AND HOLD NETS
* y and the hold net that tracks it in phase 1, by voltage, read at the memories' times
foreach node 1 2
  set label = low
  foreach start 2 4
    let held_at = $start*1e-6 - 20e-9
    let middle_at = $start*1e-6 + 410e-9
    let final_at = $start*1e-6 + 480e-9
    meas tran held_y{$node}{$label} find v(y{$node}) at=$&held_at
    meas tran middle_y{$node}{$label} find v(y{$node}) at=$&middle_at
    meas tran final_y{$node}{$label} find v(y{$node}) at=$&final_at
    let residue = 100*abs((middle_y{$node}{$label} - final_y{$node}{$label})/(final_y{$node}{$label} - held_y{$node}{$label}))
    echo "node{$node}_y_{$label}_residue_pct = $&residue"
    if residue > worst
      let worst = residue
    end
    meas tran held_t{$node}{$label} find v(t{$node}a) at=$&held_at
    meas tran middle_t{$node}{$label} find v(t{$node}a) at=$&middle_at
    meas tran final_t{$node}{$label} find v(t{$node}a) at=$&final_at
    let residue = 100*abs((middle_t{$node}{$label} - final_t{$node}{$label})/(final_t{$node}{$label} - held_t{$node}{$label}))
    echo "node{$node}_hold_{$label}_residue_pct = $&residue"
    if residue > worst
      let worst = residue
    end
    set label = high
  end
end
echo "trough_residue_pct = $&worst"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

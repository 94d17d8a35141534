held-sample gain and write settling of each node cell alone, on the sequencer's edges
.options klu
.include $ROOT/spice/node_mid.sp

* SUPPLIES AND REFERENCE
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}
iref_source vdd_ref iref 1u
cref_source iref vss 1p

* SEQUENCER AND BIAS
* The synthesised sequencer drives the three nodes and both modulators, as in the
* filter. en rises before the first clock edge, so reset ends 7 us in, at a phase 1.
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/flop_guard.sp
ven en vss pwl(0 0 1n 0 3n {vdd})
xctrl vdd vss ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree

* NODE 1
* with the input modulator and the source of the filter
.include $ROOT/benches/include/source.sp
xin vdd vss iin n1 ma mb pb pc input_modulator
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2_at1 t2_at1 t2_at1 g3_at1 g3_at1 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s1ma s1mb vss vss vss vss vss vss vss vss node_end dummy_width=4.61
vs1ma s1ma vss 0
vs1mb s1mb vss 0

* stand-ins: node 2's net and track-and-hold nets, node 3's memory gates
xsource_n2_at1 top_n2_at1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xcascode_n2_at1 n2_at1 pc top_n2_at1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xdiode_n2_at1 n2_at1 n2_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xsource_t2_at1 top_t2_at1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xcascode_t2_at1 t2_at1 pc top_t2_at1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xdiode_t2_at1 t2_at1 t2_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xsource_g3_at1 top_g3_at1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xcascode_g3_at1 g3_at1 pc top_g3_at1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xdiode_g3_at1 g3_at1 g3_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27
xsource_y3_at1 top_y3_at1 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y3_at1 y3_at1 pc top_y3_at1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y3_at1 y3_at1 y3_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
* the neighbours' summing nets, a follower from nc at the node cascodes' density
xsum_at1 vdd nc s_at1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* loads: node 2's switched parts b and node 3's C2 cross pair on the memory gates
xload_b_g1a s_at1 g1a vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_b_g1b s_at1 g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x_g1a s_at1 g1a vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload_x_g1b s_at1 g1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* loads: node 2's swap gates and b-c pair on y1, the other side on node 3's stand-in
xload_bpn1_y1 y1 p1 gbp_at1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp1_y1 y1 p1b gbp_at1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bpn2_y1 y3_at1 p2 gbp_at1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp2_y1 y3_at1 p2b gbp_at1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn1_y1 y3_at1 p1 gbq_at1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp1_y1 y3_at1 p1b gbq_at1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn2_y1 y1 p2 gbq_at1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp2_y1 y1 p2b gbq_at1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bp_y1 s_at1 gbp_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xload_bq_y1 s_at1 gbq_at1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* NODE 2
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1_at2 y3_at2 g13_at2 g13_at2 g13_at2 g13_at2 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s2ma s2mb vss vss vss vss vss vss node_mid
vs2ma s2ma vss 0
vs2mb s2mb vss 0

* stand-ins: the inverter outputs of nodes 1 and 3, and one memory at bias for their
* memory gates and nets
xsource_y1_at2 top_y1_at2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y1_at2 y1_at2 pc top_y1_at2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y1_at2 y1_at2 y1_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsource_y3_at2 top_y3_at2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y3_at2 y3_at2 pc top_y3_at2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y3_at2 y3_at2 y3_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsource_g13_at2 top_g13_at2 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xcascode_g13_at2 g13_at2 pc top_g13_at2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xdiode_g13_at2 g13_at2 g13_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27
xsum_at2 vdd nc s_at2 vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.696 as=0.696 pd=5.38 ps=5.38

* loads: the swapped pairs of nodes 1 and 3 take n2 as their neighbour's sample
xload_rpn2_n2 n2 p2 grp_at2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_rpp2_n2 n2 p2b grp_at2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_rpn1_n2 g13_at2 p1 grp_at2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_rpp1_n2 g13_at2 p1b grp_at2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_rqn1_n2 n2 p1 grq_at2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_rqp1_n2 n2 p1b grq_at2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_rqn2_n2 g13_at2 p2 grq_at2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_rqp2_n2 g13_at2 p2b grq_at2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xload_rp_n2 s_at2 grp_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload_rq_n2 s_at2 grq_at2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* NODE 3
* with the output modulator and the load of the filter
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2_at3 t2_at3 t2_at3 g1_at3 g1_at3 p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s3ma s3mb vss vss vss vss vss vss vss vss node_end dummy_width=4.82
vs3ma s3ma vss 0
vs3mb s3mb vss 0
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp

* stand-ins: node 2's net and track-and-hold nets, node 1's memory gates and inverter output
xsource_n2_at3 top_n2_at3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xcascode_n2_at3 n2_at3 pc top_n2_at3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=10 mult=10
xdiode_n2_at3 n2_at3 n2_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=10 mult=10
xsource_t2_at3 top_t2_at3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xcascode_t2_at3 t2_at3 pc top_t2_at3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4
xdiode_t2_at3 t2_at3 t2_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xsource_g1_at3 top_g1_at3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xcascode_g1_at3 g1_at3 pc top_g1_at3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=27 mult=27
xdiode_g1_at3 g1_at3 g1_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27
xsource_y1_at3 top_y1_at3 pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xcascode_y1_at3 y1_at3 pc top_y1_at3 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8
xdiode_y1_at3 y1_at3 y1_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8
xsum_at3 vdd nc s_at3 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16

* loads: node 2's switched parts c and node 1's C2 cross pair on the memory gates
xload_c_g3a s_at3 g3a vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_c_g3b s_at3 g3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_x_g3a s_at3 g3a vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
xload_x_g3b s_at3 g3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
* loads: node 2's swap gates and b-c pair on y3, the other side on node 1's stand-in
xload_bpn1_y3 y1_at3 p1 gbp_at3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp1_y3 y1_at3 p1b gbp_at3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bpn2_y3 y3 p2 gbp_at3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bpp2_y3 y3 p2b gbp_at3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn1_y3 y3 p1 gbq_at3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp1_y3 y3 p1b gbq_at3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bqn2_y3 y1_at3 p2 gbq_at3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_bqp2_y3 y1_at3 p2b gbq_at3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_bp_y3 s_at3 gbp_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xload_bq_y3 s_at3 gbq_at3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* LEVELS
* Each node is held in the pattern that a DC input gives in the filter, memory A at bias
* minus a deviation and memory B at bias plus it, then the reverse, about 0.23 of bias
* each way. Node 1 takes -0.6 and then +0.6 uA at iin. Node 3 takes the same modulated
* current into n3 from a source. Alone, nodes 1 and 3 reach their level only over tens
* of phases, so one phase at each change gets a kick into n of the whole step (memory A
* at 7 us, memory B at 11.5 us). Node 2 has no loss of its own and keeps any level, so
* it takes the kicks alone. Every change falls in a gap between phases.
isig vss iin pwl(0 0 6.999u 0 7.001u -0.6u 11.499u -0.6u 11.501u 0.6u)
vsign sign vss pulse(-1 1 999n 2n 2n 498n 1u)
vlevel level vss pwl(0 0 6.999u 0 7.001u -1 11.499u -1 11.501u 1)
bmodulated3 vdd n3 i = 0.12u*v(level)*v(sign)
ikick1 vdd n1 pwl(0 0 6.999u 0 7.001u -1.54u 7.499u -1.54u 7.501u 0 11.499u 0 11.501u -3.08u 11.999u -3.08u 12.001u 0)
ikick2 vdd n2 pwl(0 0 6.999u 0 7.001u -0.625u 7.499u -0.625u 7.501u 0 11.499u 0 11.501u -1.25u 11.999u -1.25u 12.001u 0)
ikick3 vdd n3 pwl(0 0 6.999u 0 7.001u -1.54u 7.499u -1.54u 7.501u 0 11.499u 0 11.501u -3.08u 11.999u -3.08u 12.001u 0)

* A fifth of the held-sample limit is about 15 uV on a held gate, so the tolerances are a
* hundredth of ngspice's defaults (design notes, convergence of the node hold bench).
.option reltol=1e-5 abstol=1e-14 vntol=1e-8

.control
set num_threads=1
* trtol=3 with the flop guard, as the response decks
option method=gear trtol=3
save i(vs1ma) i(vs1mb) i(vs2ma) i(vs2mb) i(vs3ma) i(vs3mb) v(n1) v(n2) v(n3)
tran 5n 16.5u 0 10n

* WINDOWS
* Period k (in us) writes memory A from k+0.01 to k+0.49 and memory B from k+0.51 to
* k+0.99. A written current is averaged over the 30 ns before its switch opens and the
* held current over the same window one phase later. The low level's periods start at
* 8 us and the high level's at 13 us, three each.
foreach node 1 2 3
  let worst_a = 0
  let worst_b = 0
  let worst_net = 0
  foreach first 8 13
    let written_a = 0
    let held_a = 0
    let written_b = 0
    let held_b = 0
    let late_a = 0
    let swing_a = 0
    let late_b = 0
    let swing_b = 0
    let late_net = 0
    let swing_net = 0
    foreach offset 0 1 2
      let start = ($first + $offset)*1e-6
      let from = start - 50e-9
      let to = start - 20e-9
      meas tran before{$node}x{$first}x{$offset} avg i(vs{$node}mb) from=$&from to=$&to
      let from = start + 400e-9
      let to = start + 420e-9
      meas tran middle_a{$node}x{$first}x{$offset} avg i(vs{$node}ma) from=$&from to=$&to
      let from = start + 450e-9
      let to = start + 480e-9
      meas tran written_a{$node}x{$first}x{$offset} avg i(vs{$node}ma) from=$&from to=$&to
      let from = start + 900e-9
      let to = start + 920e-9
      meas tran middle_b{$node}x{$first}x{$offset} avg i(vs{$node}mb) from=$&from to=$&to
      let from = start + 950e-9
      let to = start + 980e-9
      meas tran held_a{$node}x{$first}x{$offset} avg i(vs{$node}ma) from=$&from to=$&to
      meas tran written_b{$node}x{$first}x{$offset} avg i(vs{$node}mb) from=$&from to=$&to
      let from = start + 1450e-9
      let to = start + 1480e-9
      meas tran held_b{$node}x{$first}x{$offset} avg i(vs{$node}mb) from=$&from to=$&to
      * the node net over the same windows, at the end of memory B's phase before,
      * 400 ns into each phase and at each phase's end
      let from = start - 50e-9
      let to = start - 20e-9
      meas tran net_before{$node}x{$first}x{$offset} avg v(n{$node}) from=$&from to=$&to
      let from = start + 400e-9
      let to = start + 420e-9
      meas tran net_middle_a{$node}x{$first}x{$offset} avg v(n{$node}) from=$&from to=$&to
      let from = start + 450e-9
      let to = start + 480e-9
      meas tran net_end_a{$node}x{$first}x{$offset} avg v(n{$node}) from=$&from to=$&to
      let from = start + 900e-9
      let to = start + 920e-9
      meas tran net_middle_b{$node}x{$first}x{$offset} avg v(n{$node}) from=$&from to=$&to
      let from = start + 950e-9
      let to = start + 980e-9
      meas tran net_end_b{$node}x{$first}x{$offset} avg v(n{$node}) from=$&from to=$&to
      let late_net = late_net + abs(net_middle_a{$node}x{$first}x{$offset} - net_end_a{$node}x{$first}x{$offset})
      let late_net = late_net + abs(net_middle_b{$node}x{$first}x{$offset} - net_end_b{$node}x{$first}x{$offset})
      let swing_net = swing_net + abs(net_end_a{$node}x{$first}x{$offset} - net_before{$node}x{$first}x{$offset})
      let swing_net = swing_net + abs(net_end_b{$node}x{$first}x{$offset} - net_end_a{$node}x{$first}x{$offset})
      let written_a = written_a + written_a{$node}x{$first}x{$offset}/3
      let held_a = held_a + held_a{$node}x{$first}x{$offset}/3
      let written_b = written_b + written_b{$node}x{$first}x{$offset}/3
      let held_b = held_b + held_b{$node}x{$first}x{$offset}/3
      let late_a = late_a + middle_a{$node}x{$first}x{$offset} - written_a{$node}x{$first}x{$offset}
      let swing_a = swing_a + written_a{$node}x{$first}x{$offset} - before{$node}x{$first}x{$offset}
      let late_b = late_b + middle_b{$node}x{$first}x{$offset} - written_b{$node}x{$first}x{$offset}
      let swing_b = swing_b + written_b{$node}x{$first}x{$offset} - written_a{$node}x{$first}x{$offset}
    end

    * settling: the distance at 400 ns from the end of the phase, over the step from the
    * other memory's sample, summed over the level's periods
    let residue = 100*abs(late_a/swing_a)
    echo "node{$node}a_residue_{$first}us_pct = $&residue"
    if residue > worst_a
      let worst_a = residue
    end
    let residue = 100*abs(late_b/swing_b)
    echo "node{$node}b_residue_{$first}us_pct = $&residue"
    if residue > worst_b
      let worst_b = residue
    end
    * the node net's distance at 400 ns over its swing in the phase, both memories
    let residue = 100*late_net/swing_net
    echo "node{$node}_net_residue_{$first}us_pct = $&residue"
    if residue > worst_net
      let worst_net = residue
    end

    let written_a_ua = written_a*1e6
    let written_b_ua = written_b*1e6
    echo "node{$node}a_written_{$first}us_ua = $&written_a_ua"
    echo "node{$node}b_written_{$first}us_ua = $&written_b_ua"
    let written_a_{$first} = written_a
    let held_a_{$first} = held_a
    let written_b_{$first} = written_b
    let held_b_{$first} = held_b
  end

  * HELD-SAMPLE GAIN
  * the held current's change between the levels over the written current's change
  let error = 100*((held_a_13 - held_a_8)/(written_a_13 - written_a_8) - 1)
  let size = abs(error)
  echo "hold_error_pct = $&size"
  echo "node{$node}a_signed_hold_error_pct = $&error"
  let error = 100*((held_b_13 - held_b_8)/(written_b_13 - written_b_8) - 1)
  let size = abs(error)
  echo "hold_error_pct = $&size"
  echo "node{$node}b_signed_hold_error_pct = $&error"

  * the row's residue is the worst of the memories' currents and the node net
  let worst = worst_a
  if worst_b > worst
    let worst = worst_b
  end
  if worst_net > worst
    let worst = worst_net
  end
  echo "residue_pct = $&worst"
  echo "node{$node}_residue_pct = $&worst"
end
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

held-sample and settling errors of the node memories, at two DC input levels
* the filter core with its modulators, phases from kit inverters in place of the sequencer
.options klu
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}
iref_source vdd_ref iref 1u
cref_source iref vss 1p
.include $ROOT/benches/include/source.sp
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp

* PHASES
* running phases as the sequencer gives them after reset: p = ph, ma = not ph2, mb = not ph1
vclk_supply vdd_clk 0 {vdd}
vq1 q1 0 pulse(0 {vdd} 10n 2n 2n 476n 1u)
vq2 q2 0 pulse(0 {vdd} 510n 2n 2n 476n 1u)
* each complement one stage behind its phase, as the sequencer's pair drivers give it
xq1a q1 0 0 vdd_clk vdd_clk q1n sky130_fd_sc_hd__clkinv_1
xq1b q1n 0 0 vdd_clk vdd_clk p1 sky130_fd_sc_hd__clkinv_2
xq1c q1n 0 0 vdd_clk vdd_clk q1s sky130_fd_sc_hd__clkinv_1
xq1d q1s 0 0 vdd_clk vdd_clk p1b sky130_fd_sc_hd__clkinv_2
xq2a q2 0 0 vdd_clk vdd_clk q2n sky130_fd_sc_hd__clkinv_1
xq2b q2n 0 0 vdd_clk vdd_clk p2 sky130_fd_sc_hd__clkinv_2
xq2c q2n 0 0 vdd_clk vdd_clk q2s sky130_fd_sc_hd__clkinv_1
xq2d q2s 0 0 vdd_clk vdd_clk p2b sky130_fd_sc_hd__clkinv_2
xqma q2 0 0 vdd_clk vdd_clk ma sky130_fd_sc_hd__clkinv_2
xqmb q1 0 0 vdd_clk vdd_clk mb sky130_fd_sc_hd__clkinv_2

* CORE
ven bias_en vss {vdd}
venb bias_enb vss 0
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree
xin vdd vss iin n1 ma mb pb pc input_modulator
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2 t2a t2b g3a g3b p1 p1b p2 p2b p1 p1b p2 p2b pb pc nc node_end
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b p1 p1b p2 p2b pb pc nc node_mid
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2 t2a t2b g1a g1b p1 p1b p2 p2b p1 p1b p2 p2b pb pc nc node_end
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator

* INPUT
* two DC levels, each held 60 us
bsig vss iin i = (time < 60u) ? -0.3u : 0.3u

.control
set num_threads=1
option method=gear
save @m.xn1.xma.msky130_fd_pr__nfet_01v8[id] @m.xn1.xmb.msky130_fd_pr__nfet_01v8[id]
+ @m.xn2.xma.msky130_fd_pr__nfet_01v8[id] @m.xn2.xmb.msky130_fd_pr__nfet_01v8[id]
+ @m.xn3.xma.msky130_fd_pr__nfet_01v8[id] @m.xn3.xmb.msky130_fd_pr__nfet_01v8[id]
+ v(n1) v(n2) v(n3)
tran 5n 121u 0 20n

* HELD-SAMPLE ERROR
* written at the end of the memory's own phase, held at the end of the next; difference of the two levels
foreach node 1 2 3
  meas tran wa find @m.xn{$node}.xma.msky130_fd_pr__nfet_01v8[id] at=58.48u
  meas tran ha find @m.xn{$node}.xma.msky130_fd_pr__nfet_01v8[id] at=58.98u
  meas tran wb find @m.xn{$node}.xma.msky130_fd_pr__nfet_01v8[id] at=118.48u
  meas tran hb find @m.xn{$node}.xma.msky130_fd_pr__nfet_01v8[id] at=118.98u
  let err = 100*((hb - ha)/(wb - wa) - 1)
  let size = abs(err)
  echo "hold_error_pct = $&size"
  echo "node{$node}a_signed_hold_error_pct = $&err"
  meas tran wa find @m.xn{$node}.xmb.msky130_fd_pr__nfet_01v8[id] at=58.98u
  meas tran ha find @m.xn{$node}.xmb.msky130_fd_pr__nfet_01v8[id] at=59.48u
  meas tran wb find @m.xn{$node}.xmb.msky130_fd_pr__nfet_01v8[id] at=118.98u
  meas tran hb find @m.xn{$node}.xmb.msky130_fd_pr__nfet_01v8[id] at=119.48u
  let err = 100*((hb - ha)/(wb - wa) - 1)
  let size = abs(err)
  echo "hold_error_pct = $&size"
  echo "node{$node}b_signed_hold_error_pct = $&err"
end

* SETTLING RESIDUE AT 400 NS
* the node net's distance from its end-of-phase value, over its swing in that phase
foreach node 1 2 3
  meas tran vprev find v(n{$node}) at=118.98u
  meas tran vmid find v(n{$node}) at=119.41u
  meas tran vend find v(n{$node}) at=119.48u
  let res = 100*abs((vmid - vend)/(vend - vprev))
  echo "residue_pct = $&res"
  echo "node{$node}_residue_pct = $&res"
end
.endc
.end

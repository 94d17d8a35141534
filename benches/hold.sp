held-sample gains of the node memories and in-circuit gains of every term, on the sequencer's edges
.options klu
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}
iref_source vdd_ref iref 1u
cref_source iref vss 1p
.include $ROOT/spice/node_mid.sp
.include $ROOT/benches/include/source.sp
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/phases.sp
ven en vss pwl(0 0 1u 0 1.002u {vdd})

* FILTER
* the top level's blocks, with every element source brought to a 0 V sense source
xctrl vdd vss ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree
xin vdd vss iin n1 ma mb pb pc input_modulator
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2 t2a t2b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s1ma s1mb s1rp s1rq s1gta s1gtb s1ama s1amb s1xa s1xb node_end dummy_width=4.61
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s2ma s2mb s2bp s2bq s2b1a s2b1b s2c3a s2c3b node_mid
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2 t2a t2b g1a g1b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s3ma s3mb s3rp s3rq s3gta s3gtb s3ama s3amb s3xa s3xb node_end dummy_width=4.82
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator

* SENSE SOURCES
vs1ma s1ma vss 0
vs1mb s1mb vss 0
vs1rp s1rp vss 0
vs1rq s1rq vss 0
vs1gta s1gta vss 0
vs1gtb s1gtb vss 0
vs1ama s1ama vss 0
vs1amb s1amb vss 0
vs1xa s1xa vss 0
vs1xb s1xb vss 0
vs2ma s2ma vss 0
vs2mb s2mb vss 0
vs2bp s2bp vss 0
vs2bq s2bq vss 0
vs2b1a s2b1a vss 0
vs2b1b s2b1b vss 0
vs2c3a s2c3a vss 0
vs2c3b s2c3b vss 0
vs3ma s3ma vss 0
vs3mb s3mb vss 0
vs3rp s3rp vss 0
vs3rq s3rq vss 0
vs3gta s3gta vss 0
vs3gtb s3gtb vss 0
vs3ama s3ama vss 0
vs3amb s3amb vss 0
vs3xa s3xa vss 0
vs3xb s3xb vss 0

* INPUT
* Two DC levels, the second at the THD tone's peak, so its troughs show the smallest
* memory current. A held memory is compared with itself one phase earlier, so the
* filter need not settle between the levels, only differ.
bsig vss iin i = (time < 18u) ? -0.3u : 1u

.control
set num_threads=1
* trtol=1, tighter than the response decks: the held-sample figures move with the
* solver (design notes), and a whole clock edge stays out of one time step
option method=gear trtol=1
save i(vs1ma) i(vs1mb) i(vs1rp) i(vs1rq) i(vs1gta) i(vs1gtb) i(vs1ama) i(vs1amb) i(vs1xa) i(vs1xb)
+ i(vs2ma) i(vs2mb) i(vs2bp) i(vs2bq) i(vs2b1a) i(vs2b1b) i(vs2c3a) i(vs2c3b)
+ i(vs3ma) i(vs3mb) i(vs3rp) i(vs3rq) i(vs3gta) i(vs3gtb) i(vs3ama) i(vs3amb) i(vs3xa) i(vs3xb)
+ v(n1) v(n2) v(n3)
tran 10n 32u 0 20n

* SAMPLE TIMES
* phase 1 writes memory A and ends near 0.49 us into each period; reset ends near 9 us
let t1a = 16.48u
let t1b = 16.98u
let t1c = 17.48u
let t2a = 25.48u
let t2b = 25.98u
let t2c = 26.48u

* HELD-SAMPLE GAIN
* written at the end of the memory's own phase, held at the end of the next; difference of the two levels
foreach node 1 2 3
  meas tran wa find i(vs{$node}ma) at=$&t1a
  meas tran ha find i(vs{$node}ma) at=$&t1b
  meas tran wb find i(vs{$node}ma) at=$&t2a
  meas tran hb find i(vs{$node}ma) at=$&t2b
  let err = 100*((hb - ha)/(wb - wa) - 1)
  let size = abs(err)
  echo "hold_error_pct = $&size"
  echo "node{$node}a_signed_hold_error_pct = $&err"
  meas tran wa find i(vs{$node}mb) at=$&t1b
  meas tran ha find i(vs{$node}mb) at=$&t1c
  meas tran wb find i(vs{$node}mb) at=$&t2b
  meas tran hb find i(vs{$node}mb) at=$&t2c
  let err = 100*((hb - ha)/(wb - wa) - 1)
  let size = abs(err)
  echo "hold_error_pct = $&size"
  echo "node{$node}b_signed_hold_error_pct = $&err"
end

* TERM GAINS
* each sink's signal over the signal of the memory that it copies, against its nominal ratio;
* a term on a held net is read at the end of the next phase
meas tran qa find i(vs1rp) at=$&t1a
meas tran qb find i(vs1rp) at=$&t2a
meas tran ra find i(vs1ma) at=$&t1a
meas tran rb find i(vs1ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(2/27) - 1)
echo "node1_rp_ratio_error_pct = $&err"
meas tran qa find i(vs1rq) at=$&t1a
meas tran qb find i(vs1rq) at=$&t2a
meas tran ra find i(vs2ma) at=$&t1a
meas tran rb find i(vs2ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(2/10) - 1)
echo "node1_rq_ratio_error_pct = $&err"
meas tran qa find i(vs1gta) at=$&t1b
meas tran qb find i(vs1gta) at=$&t2b
meas tran ra find i(vs1ma) at=$&t1a
meas tran rb find i(vs1ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-1/27) - 1)
echo "node1_gta_ratio_error_pct = $&err"
meas tran qa find i(vs1ama) at=$&t1b
meas tran qb find i(vs1ama) at=$&t2b
meas tran ra find i(vs2ma) at=$&t1a
meas tran rb find i(vs2ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-1/10) - 1)
echo "node1_ama_ratio_error_pct = $&err"
meas tran qa find i(vs1xa) at=$&t1a
meas tran qb find i(vs1xa) at=$&t2a
meas tran ra find i(vs3ma) at=$&t1a
meas tran rb find i(vs3ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(4/27) - 1)
echo "node1_xa_ratio_error_pct = $&err"
meas tran qa find i(vs2bp) at=$&t1a
meas tran qb find i(vs2bp) at=$&t2a
meas tran ra find i(vs1ma) at=$&t1a
meas tran rb find i(vs1ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-2/27) - 1)
echo "node2_bp_ratio_error_pct = $&err"
meas tran qa find i(vs2bq) at=$&t1a
meas tran qb find i(vs2bq) at=$&t2a
meas tran ra find i(vs3ma) at=$&t1a
meas tran rb find i(vs3ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-2/27) - 1)
echo "node2_bq_ratio_error_pct = $&err"
meas tran qa find i(vs2b1a) at=$&t1a
meas tran qb find i(vs2b1a) at=$&t2a
meas tran ra find i(vs1ma) at=$&t1a
meas tran rb find i(vs1ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(1/27) - 1)
echo "node2_b1a_ratio_error_pct = $&err"
meas tran qa find i(vs2c3a) at=$&t1a
meas tran qb find i(vs2c3a) at=$&t2a
meas tran ra find i(vs3ma) at=$&t1a
meas tran rb find i(vs3ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(1/27) - 1)
echo "node2_c3a_ratio_error_pct = $&err"
meas tran qa find i(vs3rp) at=$&t1a
meas tran qb find i(vs3rp) at=$&t2a
meas tran ra find i(vs3ma) at=$&t1a
meas tran rb find i(vs3ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(2/27) - 1)
echo "node3_rp_ratio_error_pct = $&err"
meas tran qa find i(vs3rq) at=$&t1a
meas tran qb find i(vs3rq) at=$&t2a
meas tran ra find i(vs2ma) at=$&t1a
meas tran rb find i(vs2ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(2/10) - 1)
echo "node3_rq_ratio_error_pct = $&err"
meas tran qa find i(vs3gta) at=$&t1b
meas tran qb find i(vs3gta) at=$&t2b
meas tran ra find i(vs3ma) at=$&t1a
meas tran rb find i(vs3ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-1/27) - 1)
echo "node3_gta_ratio_error_pct = $&err"
meas tran qa find i(vs3ama) at=$&t1b
meas tran qb find i(vs3ama) at=$&t2b
meas tran ra find i(vs2ma) at=$&t1a
meas tran rb find i(vs2ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(-1/10) - 1)
echo "node3_ama_ratio_error_pct = $&err"
meas tran qa find i(vs3xa) at=$&t1a
meas tran qb find i(vs3xa) at=$&t2a
meas tran ra find i(vs1ma) at=$&t1a
meas tran rb find i(vs1ma) at=$&t2a
let err = 100*((qb - qa)/(rb - ra)/(4/27) - 1)
echo "node3_xa_ratio_error_pct = $&err"

* SMALLEST MEMORY CURRENT
* over the 1 uA level, where the modulated signal swings each memory to its trough
foreach node 1 2 3
  foreach mem a b
    meas tran low min i(vs{$node}m{$mem}) from=24u to=32u
    meas tran mean avg i(vs{$node}m{$mem}) from=24u to=32u
    let low_ua = low*1e6
    let low_ratio = low/mean
    echo "node{$node}{$mem}_min_current_ua = $&low_ua"
    echo "memory_min_ratio = $&low_ratio"
  end
end

* SETTLING RESIDUE AT 400 NS
* the node net's distance from its end-of-phase value, over its swing in that phase
foreach node 1 2 3
  meas tran vprev find v(n{$node}) at=24.98u
  meas tran vmid find v(n{$node}) at=25.41u
  meas tran vend find v(n{$node}) at=25.48u
  let res = 100*abs((vmid - vend)/(vend - vprev))
  echo "residue_pct = $&res"
  echo "node{$node}_residue_pct = $&res"
end
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

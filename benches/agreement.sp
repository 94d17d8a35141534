Model agreement: gain at 25 kHz and the memories' held-sample gains in the running filter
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
.include $ROOT/benches/include/flop_guard.sp
ven en vss pwl(0 0 1u 0 1.002u {vdd})

* FILTER
* the top level's blocks, with each memory's source brought to a 0 V sense source
xctrl vdd vss ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree
xin vdd vss iin n1 ma mb pb pc input_modulator
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2 t2a t2b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s1ma s1mb vss vss vss vss vss vss vss vss node_end dummy_width=0.77
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s2ma s2mb vss vss vss vss vss vss node_mid
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2 t2a t2b g1a g1b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ s3ma s3mb vss vss vss vss vss vss vss vss node_end dummy_width=0.98
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator

* SENSE SOURCES
vs1ma s1ma vss 0
vs1mb s1mb vss 0
vs2ma s2ma vss 0
vs2mb s2mb vss 0
vs3ma s3ma vss 0
vs3mb s3mb vss 0

* SIGNAL SOURCE
* one 25 kHz tone, written into the run folder by tools/model_bench.py, which reads
* the same tone and windows for the model
.include stimulus_agreement.sp

.control
set num_threads=1
option method=gear trtol=3
save @bsig[i] i(vmeas) i(vs1ma) i(vs1mb) i(vs2ma) i(vs2mb) i(vs3ma) i(vs3mb)
tran 10n 91u 0 50n
wrdata wave.txt @bsig[i] i(vmeas)
wrdata memories.txt i(vs1ma) i(vs1mb) i(vs2ma) i(vs2mb) i(vs3ma) i(vs3mb)
.endc
.end

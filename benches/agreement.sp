Model agreement: gain at 25 kHz and the memories' held-sample gains in the running filter
.options klu
* SUPPLIES
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}

* REFERENCE
iref_source vdd_ref iref 1u
cref_source iref vss 1p

* MACRO
* The top level with its memory sources and the input modulator's output as ports, and
* the signal source, are written into the run folder by tools/model_bench.py.
.include $ROOT/spice/node_mid.sp
.include filter_agreement.sp
xdut vdd vss iin iout iref ph1 ph2 en ready s1ma s1mb s2ma s2mb s3ma s3mb modulator_out node1_in truswap_sensed
vsin modulator_out node1_in 0
vs1ma s1ma vss 0
vs1mb s1mb vss 0
vs2ma s2ma vss 0
vs2mb s2mb vss 0
vs3ma s3ma vss 0
vs3mb s3mb vss 0

* SOURCE, LOAD AND CLOCK
.include $ROOT/benches/include/source.sp
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/flop_guard.sp
.include stimulus_agreement.sp
ven en vss pwl(0 0 1u 0 1.002u {vdd})

.control
set num_threads=1
option method=gear trtol=3
save @bsig[i] i(vmeas) i(vs1ma) i(vs1mb) i(vs2ma) i(vs2mb) i(vs3ma) i(vs3mb) i(vsin)
tran 10n 91u 0 50n
wrdata wave.txt @bsig[i] i(vmeas)
wrdata memories.txt i(vs1ma) i(vs1mb) i(vs2ma) i(vs2mb) i(vs3ma) i(vs3mb) i(vsin)
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

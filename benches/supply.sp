supply current, running with zero input
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/flop_guard.sp
.param iref_on = 1
isig vss iin 0
ven en vss pwl(0 0 1u 0 1.002u {vdd})

.control
set num_threads=1
* trtol=3 with the flop guard: the guard keeps the flops' clock-to-output window
* in fine steps, and the looser tolerance takes 27 to 30 % off the Newton iterations
option method=gear trtol=3
save i(vdd_source) i(vmeas) v(ready)
tran 10n 60u
meas tran idd_a avg i(vdd_source) from=50u to=60u
meas tran iout_a avg i(vmeas) from=50u to=60u
meas tran ready_s when v(ready)=0.9 rise=1
let idd = -idd_a*1e6
let iout_q = iout_a*1e6
echo "idd_ua = $&idd"
echo "iout_quiescent_ua = $&iout_q"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

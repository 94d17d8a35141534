power-down current, clock stopped and reference off
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/phases_stopped.sp
.param iref_on = 0
isig vss iin 0
ven en vss 0

.control
set num_threads=1
option method=gear trtol=1
save i(vdd_source) v(ready)
tran 10n 20u 0 10n
meas tran idd_a avg i(vdd_source) from=10u to=20u
meas tran ready_v max v(ready) from=10u to=20u
let idd = -idd_a*1e6
echo "idd_ua = $&idd"
echo "ready_v = $&ready_v"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

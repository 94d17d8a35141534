wake-up from enable with zero input
.options klu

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
save i(vmeas) v(ready) v(xdut.rst)
tran 10n 80u 0 50n
wrdata wave.txt i(vmeas) v(ready)

* RESET RELEASE
* the sixth rising edge of ph1 after the synchroniser, 8.01 us; ready follows 32 edges later
meas tran release_s when v(xdut.rst)=0.9 fall=1
let reset_release_us = release_s*1e6
echo "reset_release_us = $&reset_release_us"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

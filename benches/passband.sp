passband ripple: two DC levels, then ten tones from 5 to 50 kHz
.options klu
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/flop_guard.sp
.include $ROOT/benches/include/stimulus_passband.sp
.param iref_on = 1
ven en vss pwl(0 0 1u 0 1.002u {vdd})

.control
set num_threads=1
* trtol=3 with the flop guard: the guard keeps the flops' clock-to-output window
* in fine steps, and the looser tolerance takes 27 to 30 % off the Newton iterations
option method=gear trtol=3
save @bsig[i] i(vmeas)
tran 10n 341u 0 50n
wrdata wave.txt @bsig[i] i(vmeas)
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

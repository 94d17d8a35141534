stopband attenuation: two DC levels, then nine tones from 100 to 450 kHz
.options klu
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/stimulus_stopband.sp
.param iref_on = 1
ven en vss pwl(0 0 1u 0 1.002u {vdd})

.control
set num_threads=1
* trtol=1 keeps a whole clock edge out of one time step, where the counter can skip
option method=gear trtol=1
save @bsig[i] i(vmeas)
tran 10n 251u 0 50n
wrdata wave.txt @bsig[i] i(vmeas)
.endc
.end

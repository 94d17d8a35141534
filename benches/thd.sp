distortion of a 10 kHz tone at 1 uA peak
.options klu
.include $ROOT/benches/include/harness.sp
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/stimulus_thd.sp
.param iref_on = 1
ven en vss pwl(0 0 1u 0 1.002u {vdd})

.control
set num_threads=1
* trtol=1 keeps a whole clock edge out of one time step, where the counter can skip
option method=gear trtol=1
save @bsig[i] i(vmeas)
+ @m.xdut.xn1.xma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xn1.xmb.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xn2.xma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xn2.xmb.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xn3.xma.msky130_fd_pr__nfet_01v8[id] @m.xdut.xn3.xmb.msky130_fd_pr__nfet_01v8[id]
tran 10n 190u 0 50n
wrdata wave.txt @bsig[i] i(vmeas)

* SMALLEST MEMORY CURRENT
* each memory's lowest current over the record, and its ratio to the memory's mean
foreach node 1 2 3
  foreach mem a b
    meas tran low min @m.xdut.xn{$node}.xm{$mem}.msky130_fd_pr__nfet_01v8[id] from=50u to=250u
    meas tran mean avg @m.xdut.xn{$node}.xm{$mem}.msky130_fd_pr__nfet_01v8[id] from=50u to=250u
    let low_ua = low*1e6
    let low_ratio = low/mean
    echo "node{$node}{$mem}_min_current_ua = $&low_ua"
    echo "memory_min_ratio = $&low_ratio"
  end
end
.endc
.end

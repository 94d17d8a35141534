sequencer edge order: write phases against the swap and modulator phases
.include $ROOT/benches/include/phases.sp

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
ven en 0 pwl(0 0 0.1u 0 0.102u {vdd})

* DEVICE
xctrl vdd 0 ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl

* PHASE LOADS
* switch gates of three nodes and the wire of one phase line
cw1 w1 0 100f
cw1b w1b 0 100f
cw2 w2 0 100f
cw2b w2b 0 100f
cp1 p1 0 150f
cp1b p1b 0 150f
cp2 p2 0 150f
cp2b p2b 0 150f
cma ma 0 100f
cmb mb 0 100f

.control
set num_threads=1
option method=gear trtol=1
tran 5n 12u
let half = v(vdd)[0]/2

* PHASE 1 END, AFTER RESET
* the write switch and its complement open at the phase's end
meas tran w1_down when v(w1)=$&half fall=1 td=10u
meas tran w1b_up when v(w1b)=$&half rise=1 td=10u

* PHASE 2 START
* the swap gates and the steering change over with the next write: the falling
* late phase first, then the rising one
meas tran w2_up when v(w2)=$&half rise=1 td=10u
meas tran p1_down when v(p1)=$&half fall=1 td=10u
meas tran p1b_up when v(p1b)=$&half rise=1 td=10u
meas tran ma_down when v(ma)=$&half fall=1 td=10u
meas tran p2_up when v(p2)=$&half rise=1 td=10u
meas tran p2b_down when v(p2b)=$&half fall=1 td=10u
meas tran mb_up when v(mb)=$&half rise=1 td=10u

* PHASE 2 END AND PHASE 1 START
meas tran w2_down when v(w2)=$&half fall=1 td=10.5u
meas tran w1_up when v(w1)=$&half rise=1 td=10.5u
meas tran p2_down when v(p2)=$&half fall=1 td=10.5u
meas tran p2b_up when v(p2b)=$&half rise=1 td=10.5u
meas tran mb_down when v(mb)=$&half fall=1 td=10.5u
meas tran p1_up when v(p1)=$&half rise=1 td=10.5u
meas tran p1b_down when v(p1b)=$&half fall=1 td=10.5u
meas tran ma_up when v(ma)=$&half rise=1 td=10.5u

* from a write switch's opening to the first late edge after it
compose delays values 0 0 0 0
let delays[0] = p1_down - w1_down
let delays[1] = ma_down - w1_down
let delays[2] = p2_down - w2_down
let delays[3] = mb_down - w2_down
* the swap gates break before they make, gate and complement both
compose overlaps values 0 0 0 0
let overlaps[0] = p2_up - p1_down
let overlaps[1] = p2b_down - p1b_up
let overlaps[2] = p1_up - p2_down
let overlaps[3] = p1b_down - p2b_up
* the modulators make before they break, so the steered currents always have a path
compose steering values 0 0
let steering[0] = ma_down - mb_up
let steering[1] = mb_down - ma_up
let early_to_late_ns = 1e9*vecmin(delays)
let early_to_late_max_ns = 1e9*vecmax(delays)
let break_before_make_ps = 1e12*vecmin(overlaps)
let make_before_break_ps = 1e12*vecmin(steering)
let late_to_write_ns = 1e9*max(abs(p1_down - w2_up), abs(p2_down - w1_up))
let skew_ns = 1e9*abs(w1b_up - w1_down)
echo "early_to_late_ns = $&early_to_late_ns"
echo "early_to_late_max_ns = $&early_to_late_max_ns"
echo "break_before_make_ps = $&break_before_make_ps"
echo "make_before_break_ps = $&make_before_break_ps"
echo "late_to_write_ns = $&late_to_write_ns"
echo "write_pair_skew_ns = $&skew_ns"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

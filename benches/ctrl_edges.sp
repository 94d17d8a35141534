sequencer edge order: early write phases against the late swap and modulator phases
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
* the write switch opens first; the swap gates and the steering follow, and rise with it
meas tran w1_down when v(w1)=$&half fall=1 td=10u
meas tran w1b_up when v(w1b)=$&half rise=1 td=10u
meas tran p1_down when v(p1)=$&half fall=1 td=10u
meas tran p1b_up when v(p1b)=$&half rise=1 td=10u
meas tran mb_up when v(mb)=$&half rise=1 td=10u
meas tran w2_up when v(w2)=$&half rise=1 td=10u
meas tran p2_up when v(p2)=$&half rise=1 td=10u
meas tran ma_down when v(ma)=$&half fall=1 td=10u

* PHASE 2 END
meas tran w2_down when v(w2)=$&half fall=1 td=10.5u
meas tran p2_down when v(p2)=$&half fall=1 td=10.5u
meas tran ma_up when v(ma)=$&half rise=1 td=10.5u

compose delays values 0 0 0 0
let delays[0] = p1_down - w1_down
let delays[1] = mb_up - w1_down
let delays[2] = p2_down - w2_down
let delays[3] = ma_up - w2_down
let early_to_late_ns = 1e9*vecmin(delays)
let early_to_late_max_ns = 1e9*vecmax(delays)
let rise_skew_ns = 1e9*max(abs(p2_up - w2_up), abs(ma_down - w2_up))
let gap_ns = 1e9*(w2_up - p1_down)
let skew_ns = 1e9*abs(w1b_up - w1_down)
echo "early_to_late_ns = $&early_to_late_ns"
echo "early_to_late_max_ns = $&early_to_late_max_ns"
echo "late_to_next_early_ns = $&gap_ns"
echo "write_pair_skew_ns = $&skew_ns"
echo "rise_skew_ns = $&rise_skew_ns"
.endc
.end

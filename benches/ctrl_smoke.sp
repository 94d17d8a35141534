ctrl smoke test, sequencer and phase drivers as kit transistors

* SUPPLY AND ENABLE
vsupply vdd 0 {vdd}
vctrl vdd vdd_ctrl 0
.param enable_on = 1
ven en 0 pwl(0 0 1u 0 1.002u {enable_on*vdd} 52u {enable_on*vdd} 52.002u 0)

.include include/phases.sp

* DEVICE
xctrl vdd_ctrl 0 ph1 ph2 en p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl

* PHASE LOADS
* switch gates and wire of one phase line
cp1 p1 0 200f
cp1b p1b 0 200f
cp2 p2 0 200f
cp2b p2b 0 200f
cma ma 0 200f
cmb mb 0 200f

* STATIC LOADS
* wire estimate
crst rst 0 20f
cbias_en bias_en 0 20f
cbias_enb bias_enb 0 20f
cready ready 0 20f

.control
set num_threads=1

* CLOCKED RUN
* Gear and a tight truncation error keep each flop edge resolved. With the
* defaults a whole clock edge can fall in one step, and the counter then
* shows races that the circuit does not have.
option method=gear trtol=1
tran 10n 56u
let supply = v(vdd)[0]
let threshold = supply/2
set half = "$&threshold"
let threshold = 0.1*supply
set low = "$&threshold"
let threshold = 0.9*supply
set high = "$&threshold"
let failures = 0

* SEQUENCE
meas tran enable_s when v(en)=$half rise=1
meas tran bias_s when v(bias_en)=$half rise=1
meas tran release_s when v(rst)=$half fall=1
meas tran ready_s when v(ready)=$half rise=1
let bias_en_us = (bias_s - enable_s)*1e6
let rst_cycles = (release_s - bias_s)*1e6
let ready_cycles = (ready_s - release_s)*1e6
if bias_en_us gt 3
  let failures = failures + 1
end
if abs(rst_cycles - 6) gt 0.05
  let failures = failures + 1
end
if abs(ready_cycles - 32) gt 0.05
  let failures = failures + 1
end
echo "bias_en_us = $&bias_en_us"
echo "rst_cycles = $&rst_cycles"
echo "ready_cycles = $&ready_cycles"

* EDGES, SKEW AND GAP
meas tran p1_rise_s trig v(p1) val=$low rise=1 td=44u targ v(p1) val=$high rise=1 td=44u
meas tran p1_fall_s trig v(p1) val=$high fall=1 td=44u targ v(p1) val=$low fall=1 td=44u
meas tran p1_up_s when v(p1)=$half rise=1 td=44u
meas tran p1b_down_s when v(p1b)=$half fall=1 td=44u
meas tran p1_down_s when v(p1)=$half fall=1 td=44u
meas tran p1b_up_s when v(p1b)=$half rise=1 td=44u
meas tran p2_up_s when v(p2)=$half rise=1 td=44u
meas tran p2b_down_s when v(p2b)=$half fall=1 td=44u
meas tran p2_down_s when v(p2)=$half fall=1 td=44.5u
meas tran p2b_up_s when v(p2b)=$half rise=1 td=44.5u
meas tran p1_next_s when v(p1)=$half rise=1 td=44.9u
compose skews values 0 0 0 0
let skews[0] = abs(p1b_down_s - p1_up_s)
let skews[1] = abs(p1b_up_s - p1_down_s)
let skews[2] = abs(p2b_down_s - p2_up_s)
let skews[3] = abs(p2b_up_s - p2_down_s)
compose gaps values 0 0
let gaps[0] = p2_up_s - p1_down_s
let gaps[1] = p1_next_s - p2_down_s
let p1_rise_ns = p1_rise_s*1e9
let p1_fall_ns = p1_fall_s*1e9
let skew_ns = 1e9*vecmax(skews)
let gap_ns = 1e9*vecmin(gaps)
if gap_ns lt 10
  let failures = failures + 1
end
echo "p1_rise_ns = $&p1_rise_ns"
echo "p1_fall_ns = $&p1_fall_ns"
echo "skew_ns = $&skew_ns"
echo "gap_ns = $&gap_ns"

* SUPPLY CURRENT
meas tran supply_a avg i(vctrl) from=45u to=46u
let supply_ua = supply_a*1e6
echo "supply_ua = $&supply_ua"

* OUTPUT LEVELS
* Each sample packs the outputs into one number with weights p1 1, p1b 2,
* p2 4, p2b 8, ma 16, mb 32, rst 64, bias_en 128, bias_enb 256, ready 512.
* The phase samples sit at 0.25, 0.5 and 0.75 us into a period (ph1, gap,
* ph2). A second count holds the outputs that are not within 10% of a rail.
set failures = "$&failures"
linearize v(p1) v(p1b) v(p2) v(p2b) v(ma) v(mb) v(rst) v(bias_en) v(bias_enb) v(ready)
let failures = $failures
let level = (v(p1) gt $half) + 2*(v(p1b) gt $half) + 4*(v(p2) gt $half) + 8*(v(p2b) gt $half)
let level = level + 16*(v(ma) gt $half) + 32*(v(mb) gt $half) + 64*(v(rst) gt $half)
let level = level + 128*(v(bias_en) gt $half) + 256*(v(bias_enb) gt $half) + 512*(v(ready) gt $half)
let middle = (v(p1) gt $low)*(v(p1) lt $high) + (v(p1b) gt $low)*(v(p1b) lt $high)
let middle = middle + (v(p2) gt $low)*(v(p2) lt $high) + (v(p2b) gt $low)*(v(p2b) lt $high)
let middle = middle + (v(ma) gt $low)*(v(ma) lt $high) + (v(mb) gt $low)*(v(mb) lt $high)
let middle = middle + (v(rst) gt $low)*(v(rst) lt $high) + (v(ready) gt $low)*(v(ready) lt $high)
let middle = middle + (v(bias_en) gt $low)*(v(bias_en) lt $high)
let middle = middle + (v(bias_enb) gt $low)*(v(bias_enb) lt $high)
compose sample_ns values 750 5250 5500 5750 20250 20500 20750 45250 45500 45750 55250 55750
compose expected values 373 245 245 245 153 186 166 665 698 678 373 373
let index = 0
repeat 12
  let k = sample_ns[index]/10
  if level[k] ne expected[index]
    let failures = failures + 1
  end
  if middle[k] gt 0
    let failures = failures + 1
  end
  let index = index + 1
end
set failures = "$&failures"

* CLOCK STOPPED, ENABLE LOW
alterparam clock_on = 0
alterparam enable_on = 0
reset
tran 10n 5u
meas tran leakage_a avg i(vctrl) from=4u to=5u
let leakage_ua = leakage_a*1e6
echo "leakage_ua = $&leakage_ua"
linearize v(p1) v(p1b) v(p2) v(p2b) v(ma) v(mb) v(rst) v(bias_en) v(bias_enb) v(ready)
let failures = $failures
let level = (v(p1) gt $half) + 2*(v(p1b) gt $half) + 4*(v(p2) gt $half) + 8*(v(p2b) gt $half)
let level = level + 16*(v(ma) gt $half) + 32*(v(mb) gt $half) + 64*(v(rst) gt $half)
let level = level + 128*(v(bias_en) gt $half) + 256*(v(bias_enb) gt $half) + 512*(v(ready) gt $half)
if level[450] ne 373
  let failures = failures + 1
end
echo "failures = $&failures"
.endc

.end

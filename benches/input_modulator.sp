input_modulator testbench

* SUPPLIES
* the block has its own supply so that its current is read alone
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0

* BIAS STAND-IN
* pb from a cascoded unit diode at J, as in the bias tree
* pc from a long diode at J, which leaves a unit source about 0.3 V
Ipb pb vss 0.25u
Xpb_diode pb_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xpb_cascode pb pc pb_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Ipc pc vss 0.25u
Xpc_diode pc pc vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CLOCK
* ma low during ph2 (520 to 980 ns), mb low during ph1 (20 to 480 ns)
Vma ma vss PULSE({vdd} 0 519n 2n 2n 458n 1u)
Vmb mb vss PULSE({vdd} 0 19n 2n 2n 458n 1u)

* SOURCE
* zero, +0.5 uA, -0.5 uA, then a 10 kHz tone of 1 uA peak from 30 us
.include benches/include/source.sp
Isig vss iin SIN(0 1u 10k 30u)
Istep vss iin PWL(0 0 10u 0 10.1u 0.5u 20u 0.5u 20.1u -0.5u 30u -0.5u 30.1u 0)

* DEVICE UNDER TEST
Xdut vdd_dut vss iin out ma mb pb pc input_modulator
Vout_meas out node1 0

* NODE 1 STAND-IN
* a diode of 26.6 unit widths fed 25 J, so that it sits at a unit's Vgs at J when out brings I0
Xnode_diode1 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode2 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode3 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode4 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode5 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode6 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode7 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode8 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode9 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode10 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode11 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode12 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode13 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode14 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode15 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode16 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode17 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode18 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode19 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode20 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode21 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode22 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode23 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode24 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode25 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode26 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_diode27 node1 node1 vss vss sky130_fd_pr__nfet_01v8 W=1 L=3 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnode_source1 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source2 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source3 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source4 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source5 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source6 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source7 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source8 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source9 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source10 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source11 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source12 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source13 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source14 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source15 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source16 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source17 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source18 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source19 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source20 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source21 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source22 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source23 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source24 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_source25 node_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode1 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode2 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode3 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode4 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode5 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode6 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode7 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode8 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode9 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode10 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode11 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode12 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode13 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode14 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode15 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode16 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode17 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode18 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode19 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode20 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode21 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode22 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode23 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode24 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnode_cascode25 node1 pc node_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* Tight tolerances, because the default ones leave errors of a few nA on out.
.option reltol=1e-5 abstol=1e-15

.control
set num_threads=1
tran 10n 130.5u 0 5n
linearize

* SAMPLES
* Index k is time k*10 ns, and samples are taken at 470 ns (phase 1) and 970 ns (phase 2)
* of each period.
let iout = i(vout_meas)
let iq_a = iout[947]
let iq_b = iout[997]
let plus_a = iout[1947]
let plus_b = iout[1997]
let minus_a = iout[2947]
let minus_b = iout[2997]

let vin_pin_v = v(iin)[947]
let iq_a_ua = iq_a*1e6
let iq_b_ua = iq_b*1e6
let iq_mismatch_na = (iq_a - iq_b)*1e9
let gain_a = (plus_a - minus_a)/1e-6
let gain_b = (plus_b - minus_b)/1e-6
let idd_ua = -mean(i(vdut)[0,999])*1e6

* GAP
* both switch pairs on, out should carry I0 with no signal
let iq_gap_ua = iout[950]*1e6
let gap_signal_na = (iout[1950] - iout[2950])*1e9

* SETTLING
* 100 ns after each phase starts, against the end of that phase
let error_a = abs(iout[1912] - plus_a)
let error_b = abs(iout[1962] - plus_b)
let settle_error_na = 1e9*error_a
if error_b > error_a
  let settle_error_na = 1e9*error_b
end

* THD
* 200 end-of-phase samples over one tone period, demodulated, single-bin DFT per harmonic
let samples = vector(200)
let sign = vector(200)
let k = 0
while k < 200
  let samples[k] = iout[3047 + 50*k]
  let sign[k] = 1 - 2*(k - 2*floor(k/2))
  let k = k + 1
end
let demod = samples*sign
let n = vector(200)
let power = 0
let h = 1
while h < 10
  let re = 2*mean(demod*cos(2*pi*h*n/200))
  let im = 2*mean(demod*sin(2*pi*h*n/200))
  let amp = sqrt(re*re + im*im)
  if h eq 1
    let fundamental = amp
  end
  if h eq 2
    let second = amp
  end
  if h eq 3
    let third = amp
  end
  if h > 1
    let power = power + amp*amp
  end
  let h = h + 1
end
let thd_db = 20*log10(sqrt(power)/fundamental)
let hd2_db = 20*log10(second/fundamental)
let hd3_db = 20*log10(third/fundamental)
let gain_tone = fundamental/1e-6

echo "vin_pin_v = $&vin_pin_v"
echo "iq_a_ua = $&iq_a_ua"
echo "iq_b_ua = $&iq_b_ua"
echo "iq_mismatch_na = $&iq_mismatch_na"
echo "gain_a = $&gain_a"
echo "gain_b = $&gain_b"
echo "gain_tone = $&gain_tone"
echo "thd_db = $&thd_db"
echo "hd2_db = $&hd2_db"
echo "hd3_db = $&hd3_db"
echo "iq_gap_ua = $&iq_gap_ua"
echo "gap_signal_na = $&gap_signal_na"
echo "settle_error_na = $&settle_error_na"
echo "idd_ua = $&idd_ua"
.endc

.end

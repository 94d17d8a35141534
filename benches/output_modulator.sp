output_modulator testbench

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

* node cascode line, built as the bias tree's nc at 4J
Xnc_source1 nc_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc_source2 nc_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc_source3 nc_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc_source4 nc_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc_cascode nc pc nc_top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xnc_replica nc nc nc_low vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
Xnc_drop nc_low nc vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CLOCK
* ma low during ph2 (520 to 980 ns), mb low during ph1 (20 to 480 ns)
Vma ma vss PULSE({vdd} 0 519n 2n 2n 458n 1u)
Vmb mb vss PULSE({vdd} 0 19n 2n 2n 458n 1u)

* NODE 3 STAND-IN
* Sample k spans k*500 ns to (k+1)*500 ns, so even samples fall in phase 1.
* The present sample is x(k) = (-1)^k a(k*500 ns) around J, with a() zero to 10 us,
* +25 nA to 20 us, -25 nA to 30 us, then a 25 kHz tone of 50 nA peak.
* Each net is a unit diode fed by an ideal source, its drain held by a cascode near
* 0.3 V as in the node. Sources are in uA and smoothed with 2 ns so that the steps
* land cleanly.
.param unit_ua=0.25 level_ua=0.025 tone_ua=0.05 tone_hz=25k sample_s=500n
.func present(k) {(1 - 2*(k - 2*floor(k/2)))*(k*sample_s < 10u ? 0 : k*sample_s < 20u ? level_ua : k*sample_s < 30u ? -level_ua : tone_ua*sin(2*pi*tone_hz*(k*sample_s - 30u)))}
.func even_sample(t) {2*floor(t/(2*sample_s))}
.func odd_sample(t) {2*floor((t - sample_s)/(2*sample_s)) + 1}

* n3, present sample
Bn3_level n3_level 0 V={unit_ua + present(floor(time/sample_s))}
Rn3_smooth n3_level n3_smooth 1k
Cn3_smooth n3_smooth 0 2p
Gn3 vdd n3 n3_smooth 0 1u
Xn3_unit n3_drain n3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xn3_cascode n3 nc n3_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* y3, inverted present sample
By3_level y3_level 0 V={unit_ua - present(floor(time/sample_s))}
Ry3_smooth y3_level y3_smooth 1k
Cy3_smooth y3_smooth 0 2p
Gy3 vdd y3 y3_smooth 0 1u
Xy3_unit y3_drain y3 vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xy3_cascode y3 nc y3_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* g3a, written in phase 1, held in phase 2
Bg3a_level g3a_level 0 V={unit_ua + present(even_sample(time))}
Rg3a_smooth g3a_level g3a_smooth 1k
Cg3a_smooth g3a_smooth 0 2p
Gg3a vdd g3a g3a_smooth 0 1u
Xg3a_unit g3a_drain g3a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xg3a_cascode g3a nc g3a_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* g3b, written in phase 2, held in phase 1
Bg3b_level g3b_level 0 V={unit_ua + present(odd_sample(time))}
Rg3b_smooth g3b_level g3b_smooth 1k
Cg3b_smooth g3b_smooth 0 2p
Gg3b vdd g3b g3b_smooth 0 1u
Xg3b_unit g3b_drain g3b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xg3b_cascode g3b nc g3b_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t3a, tracks y3 in phase 1, holds in phase 2
Bt3a_level t3a_level 0 V={unit_ua - present(even_sample(time))}
Rt3a_smooth t3a_level t3a_smooth 1k
Ct3a_smooth t3a_smooth 0 2p
Gt3a vdd t3a t3a_smooth 0 1u
Xt3a_unit t3a_drain t3a vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xt3a_cascode t3a nc t3a_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* t3b, tracks y3 in phase 2, holds in phase 1
Bt3b_level t3b_level 0 V={unit_ua - present(odd_sample(time))}
Rt3b_smooth t3b_level t3b_smooth 1k
Ct3b_smooth t3b_smooth 0 2p
Gt3b vdd t3b t3b_smooth 0 1u
Xt3b_unit t3b_drain t3b vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xt3b_cascode t3b nc t3b_drain vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* DEVICE UNDER TEST
Xdut vdd_dut vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator

* LOAD
Vmeas iout iout_load 0
.include benches/include/load.sp

* Tight tolerances, because the default ones leave errors of a few nA.
.option reltol=1e-5 abstol=1e-15

.control
set num_threads=1
tran 10n 120.5u 0 5n
linearize

* SAMPLES
* Index k is time k*10 ns, and samples are taken at 470 ns (phase 1) and 970 ns (phase 2)
* of each period. gain_dc is the change of iout per unit of a(), ideally -22 (gain 11, twice for the output difference).
let iout = i(vmeas)
let quiet = (iout[947] + iout[997])/2
let plus = (iout[1947] + iout[1997])/2
let minus = (iout[2947] + iout[2997])/2
let iq_ua = quiet*1e6
let gain_dc = (plus - minus)/0.05e-6
let phase_error_na = 1e9*((iout[1947] - iout[2947]) - (iout[1997] - iout[2997]))/2
let vload_v = v(iout_load)[947]
let idd_ua = -mean(i(vdut)[0,999])*1e6

* GAP LOSS
* the period mean against the end-of-phase samples
let plus_mean = mean(iout[1900,1999])
let minus_mean = mean(iout[2900,2999])
let gain_dc_mean = (plus_mean - minus_mean)/0.05e-6
let gap_loss_db = 20*log10(gain_dc_mean/gain_dc)

* SETTLING
* 100 ns after each phase starts, against the end of that phase
let error_a = abs(iout[1912] - iout[1947])
let error_b = abs(iout[1962] - iout[1997])
let settle_error_na = 1e9*error_a
if error_b > error_a
  let settle_error_na = 1e9*error_b
end

* 25 KHZ
* two tone periods from 40 us, end-of-phase samples and the full waveform
let samples = vector(160)
let k = 0
while k < 160
  let samples[k] = iout[4047 + 50*k]
  let k = k + 1
end
let n = vector(160)
let power = 0
let h = 1
while h < 10
  let re = 2*mean(samples*cos(2*pi*2*h*n/160))
  let im = 2*mean(samples*sin(2*pi*2*h*n/160))
  let amp = sqrt(re*re + im*im)
  if h eq 1
    let fundamental = amp
  else
    let power = power + amp*amp
  end
  let h = h + 1
end
let gain_25k = fundamental/0.05e-6
let gain_25k_db = 20*log10(gain_25k/abs(gain_dc))
let thd_db = 20*log10(sqrt(power)/fundamental)

let wave = iout[4000,11999]
let m = vector(8000)
let re = 2*mean(wave*cos(2*pi*2*m/8000))
let im = 2*mean(wave*sin(2*pi*2*m/8000))
let gain_25k_mean = sqrt(re*re + im*im)/0.05e-6
let gain_25k_mean_db = 20*log10(gain_25k_mean/abs(gain_dc_mean))

echo "iq_ua = $&iq_ua"
echo "gain_dc = $&gain_dc"
echo "phase_error_na = $&phase_error_na"
echo "gain_dc_mean = $&gain_dc_mean"
echo "gap_loss_db = $&gap_loss_db"
echo "gain_25k_db = $&gain_25k_db"
echo "gain_25k_mean_db = $&gain_25k_mean_db"
echo "thd_db = $&thd_db"
echo "settle_error_na = $&settle_error_na"
echo "vload_v = $&vload_v"
echo "idd_ua = $&idd_ua"
.endc

.end

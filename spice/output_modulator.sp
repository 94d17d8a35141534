.subckt output_modulator vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc

* CASCODE BIAS
* A copy of the bias tree's nc stack, scaled to J. The path cascodes run at the node
* cascode's density, so the path units' drains sit with the node summing nets near 0.3 V.
Xbias_source bias_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, J
Xbias_cascode cascode_gate pc bias_top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
Xbias_replica cascode_gate cascode_gate bias_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ near the path cascode's density at J
Xbias_drop1 bias_low cascode_gate bias_drop1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series at J, as the bias tree's one at 4J
Xbias_drop2 bias_drop1 cascode_gate bias_drop2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series at J, as the bias tree's one at 4J
Xbias_drop3 bias_drop2 cascode_gate bias_drop3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series at J, as the bias tree's one at 4J
Xbias_drop4 bias_drop3 cascode_gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four in series at J, as the bias tree's one at 4J

* PATH M
* -(x3 - p3): two units on y3, one on each memory gate
Xpath_m_unit path_m_low y3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ unit
Xpath_m_unit3 path_m_low g3a vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xpath_m_unit4 path_m_low g3b vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xpath_m_cascode path_m_high cascode_gate path_m_low vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.83 uA/um, the node cascode's density

* PATH P
* +(x3 - p3): two units on n3, one on each track-and-hold net
Xpath_p_unit path_p_low n3 vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 $ unit
Xpath_p_unit3 path_p_low t3a vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xpath_p_unit4 path_p_low t3b vss vss sky130_fd_pr__nfet_01v8 W=2 L=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit
Xpath_p_cascode path_p_high cascode_gate path_p_low vss sky130_fd_pr__nfet_01v8 W=1.2 L=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.83 uA/um, the node cascode's density

* STEERING
* M to the mirror and P to the dump while ma is high alone, the reverse while mb is.
* Both paths split evenly between mirror and dump in the gaps.
Xsteer_m_mirror mirror_in ma path_m_high vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length has a high Vt, this drops about 20 mV at slow_cold
Xsteer_p_dump dump ma path_p_high vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length has a high Vt, this drops about 20 mV at slow_cold
Xsteer_p_mirror mirror_in mb path_p_high vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length has a high Vt, this drops about 20 mV at slow_cold
Xsteer_m_dump dump mb path_m_high vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum length has a high Vt, this drops about 20 mV at slow_cold

* DUMP
* one mirror device, at the mirror input's voltage and current
Xdump dump dump vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the mirror input device

* BIAS SUBTRACTION, PATH M
* 3.25 J from three units and a stack of four, at the cascode drain where there is headroom,
* so the switches and the mirror input carry 0.19 uA plus the signal, 2.06 uA at iout
Xsubtract_m_source subtract_m_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit source, J
Xsubtract_m_stack1 subtract_m_stack1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_m_stack2 subtract_m_stack2 pb subtract_m_stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_m_stack3 subtract_m_stack3 pb subtract_m_stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_m_stack4 subtract_m_mid pb subtract_m_stack3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_m_cascode path_m_high pc subtract_m_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit cascode

* BIAS SUBTRACTION, PATH P
Xsubtract_p_source subtract_p_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit source, J
Xsubtract_p_stack1 subtract_p_stack1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_p_stack2 subtract_p_stack2 pb subtract_p_stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_p_stack3 subtract_p_stack3 pb subtract_p_stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_p_stack4 subtract_p_mid pb subtract_p_stack3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ four in series, J/4
Xsubtract_p_cascode path_p_high pc subtract_p_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit cascode

* OUTPUT MIRROR
* local cascode bias, a self-cascode at J
* The narrow top device runs in triode about 0.1 V below vdd and the mirror devices
* get the same Vsd. A cascode on pc would leave them more than their own Vsg at fast_hot.
Xcascode_bias_top cascode_bias_mid mirror_cascode_gate vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow and long, sets the mirror Vsd
Xcascode_bias_diode mirror_cascode_gate mirror_cascode_gate cascode_bias_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the mirror cascodes
Xcascode_bias_sink mirror_cascode_gate cascode_gate sink_low vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cascode bias, J
Xcascode_bias_sink_drop1 sink_low cascode_gate sink_drop1 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cascode bias
Xcascode_bias_sink_drop2 sink_drop1 cascode_gate sink_drop2 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cascode bias
Xcascode_bias_sink_drop3 sink_drop2 cascode_gate sink_drop3 vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cascode bias
Xcascode_bias_sink_drop4 sink_drop3 cascode_gate vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ copy of the cascode bias

* mirror, gain 11
* one copy over 2/s makes up the demodulator's gap loss and the input's shortfall at typical
Xmirror_input mirror_mid mirror_in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ minimum length, low Vsg keeps the path headroom at slow_cold; 4 um, twice the area of 2 um, for the gain's spread
Xmirror_input_cascode mirror_in mirror_cascode_gate mirror_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, weak inversion, low Vdsat
Xmirror_output output_mid mirror_in vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ eleven copies, gain 11, as wide as the input
Xmirror_output_cascode iout mirror_cascode_gate output_mid vdd sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=11 mult=11 $ as the input cascode

* WIRE LOAD
* estimated routing capacitance on the long nets
Cwire_iout iout vss 5f
Cwire_path_m path_m_high vss 2f
Cwire_path_p path_p_high vss 2f

.ends

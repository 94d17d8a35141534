.subckt input_modulator vdd vss iin out ma mb pb pc

* BIAS
* sink gate, two by two for matching
Xsink_source sink_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, J
Xsink_cascode sink_gate pc sink_top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
Xsink_diode1a sink_gate sink_gate sink_diode1 vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two by two, a unit's W/L on four units of area
Xsink_diode1b sink_diode1 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two by two, a unit's W/L on four units of area
Xsink_diode2a sink_gate sink_gate sink_diode2 vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two by two, a unit's W/L on four units of area
Xsink_diode2b sink_diode2 sink_gate vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ two by two, a unit's W/L on four units of area

* common-gate bias
Xgate_source gate_top pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit source, J
Xgate_cascode cg_gate pc gate_top vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ unit cascode
Xgate_diode cg_gate cg_gate vss vss sky130_fd_pr__nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, sits about 0.2 V above the input stage's Vgs

* INPUT STAGE
* The input devices run in weak inversion, so their Vgs difference to the long
* diode holds the pin near 0.2 V and tracks over the corners.
Xinput cg_drain cg_gate iin vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 mult=4 $ wide, low input resistance

* sink, 1.9 uA so that the source's 0.1 uA draw makes 2 uA
* The two-by-two reference diode runs about 2 % weaker than a unit, so the sink
* devices are 2 % narrow. Their drain at 0.2 V takes another 5 % off.
Xsink iin sink_gate vss vss sky130_fd_pr__nfet_01v8 W=1.47 L=3 ad=0.4263 as=0.4263 pd=3.52 ps=3.52 m=8 mult=8 $ unit family, eight of them

* SIGNAL MIRROR
* input side, five cells with a low-voltage cascode
Xmirror mirror_mid cg_drain vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=5 mult=5 $ 12 um2 for matching, leaves the input stage 0.26 V at slow_cold
Xmirror_cascode cg_drain pc mirror_mid vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 m=5 mult=5 $ unit cascode density at 0.4 uA

* path B copy, one cell
Xcopy_b b_mid cg_drain vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one of five, s = 0.2
Xcopy_b_cascode path_b pc b_mid vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as the input side

* complementary copy, one cell
Xcopy_c c_mid cg_drain vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one of five, s = 0.2
Xcopy_c_cascode flip_gate pc c_mid vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.5 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ as the input side
Xflip_diode1a flip_gate flip_gate flip_diode1 vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two by two of 1.6 units, sits at out's voltage at I0
Xflip_diode1b flip_diode1 flip_gate vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two by two of 1.6 units, sits at out's voltage at I0
Xflip_diode2a flip_gate flip_gate flip_diode2 vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two by two of 1.6 units, sits at out's voltage at I0
Xflip_diode2b flip_diode2 flip_gate vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ two by two of 1.6 units, sits at out's voltage at I0

* PATH A
* 2 I0 = 3.2 J from three units and a stack of five, less the complementary copy.
* Wider sources carry far less current per width, so units are repeated instead.
Xpath_a_source a_mid pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit source, J
Xpath_a_stack1 a_stack1 pb vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five in series, J/5
Xpath_a_stack2 a_stack2 pb a_stack1 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five in series, J/5
Xpath_a_stack3 a_stack3 pb a_stack2 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five in series, J/5
Xpath_a_stack4 a_stack4 pb a_stack3 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five in series, J/5
Xpath_a_stack5 a_mid pb a_stack4 vdd sky130_fd_pr__pfet_01v8 W=1.5 L=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ five in series, J/5
Xpath_a_cascode path_a pc a_mid vdd sky130_fd_pr__pfet_01v8 W=1.5 L=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=3 mult=3 $ unit cascode
Xpath_a_sink1a path_a flip_gate path_a_sink1 vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches the flip diode
Xpath_a_sink1b path_a_sink1 flip_gate vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches the flip diode
Xpath_a_sink2a path_a flip_gate path_a_sink2 vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches the flip diode
Xpath_a_sink2b path_a_sink2 flip_gate vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ matches the flip diode

* SWITCH QUAD
* polarity: with ma high alone, out = I0 + s*iin, iin positive into the pin
* Low-threshold devices, because the regular NMOS with its threshold 3 sigma high
* leaves path A's cascode in triode behind it at slow_cold (stress_input bench).
Xswitch_a_out path_a ma out vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ kit minimum, least channel charge; 3 sigma is 65 mV
Xswitch_b_dump path_b ma dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as switch_a_out, so both phases load the paths alike
Xswitch_b_out path_b mb out vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as switch_a_out, so out sees the same charge each phase
Xswitch_a_dump path_a mb dump vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as switch_a_out, carries 3.2 J into the dump

* DUMP
Xdump dump dump vss vss sky130_fd_pr__nfet_01v8 W=2.4 L=3 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 1.6 units, at out's voltage at I0

* WIRE LOAD
* estimated routing capacitance on the long nets
Cwire_iin iin vss 5f
Cwire_out out vss 5f
Cwire_path_a path_a vss 2f
Cwire_path_b path_b vss 2f

.ends

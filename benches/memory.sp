memory write loop phase margin, nodes 1 and 2
* each node with its own write switches open; a copy of the cell's write switch outside closes memory A's loop
.include $ROOT/spice/node_mid.sp
vdd vdd vss {vdd}
vss vss 0 0
ven bias_en vss {vdd}
venb bias_enb vss 0
* phase 1 for the swap network and inverter, both write switches open
vp1 p1 vss {vdd}
vp1b p1b vss 0
vp2 p2 vss 0
vp2b p2b vss {vdd}
vw w vss 0
vwb wb vss {vdd}

* REFERENCE
iref vdd iref 1u
rref vdd iref 100Meg
cref iref vss 0.2p
xb vdd vss iref bias_en bias_enb pb pc nc bias_tree

* NEIGHBOUR STAND-INS
* unit diodes at J hold the neighbour nets and the held memory gate at the bias level, one set a copy
istv vdd gstv 0.25u
xstv gstv gstv vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
isyv vdd ystv 0.25u
xsyv ystv ystv vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP BREAK AT MEMORY A'S GATE, NODE 2
* the inductor closes the loop at DC; the return side is loaded with a replica of memory A's gate
xnv vdd vss nv yv gav gbv tav tbv ystv ystv gstv gstv gstv gstv p1 p1b p2 p2b w wb w wb pb pc nc
+ vss vss vss vss vss vss vss vss node_mid
vgbv gbv gstv 0
vtbv tbv ystv 0
xswv nv vdd swov vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
lbrk swov gav 1e6
cinj ginj gav 1
vinj ginj vss 0 ac 1
* memory A's gate, ten units as in the core
xrep1 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep2 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep3 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep4 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep5 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep6 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep7 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep8 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep9 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrep10 srep swov vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrep srep vss 0.25

* LOOP BREAK AT MEMORY A'S GATE, NODE 1
xne vdd vss nod1 ye gae gbe tae tbe gstv ystv ystv gstv gstv p1 p1b p2 p2b w wb w wb pb pc nc
+ vss vss vss vss vss vss vss vss vss vss node_end
vgbe gbe gstv 0
vtbe tbe ystv 0
xswe nod1 vdd swoe vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
lbrke swoe gae 1e6
cinje ginje gae 1
vinje ginje vss 0 ac 1
* memory A's gate, 27 units as in the cell
xrepe1 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe2 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe3 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe4 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe5 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe6 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe7 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe8 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe9 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe10 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe11 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe12 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe13 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe14 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe15 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe16 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe17 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe18 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe19 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe20 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe21 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe22 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe23 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe24 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe25 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe26 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrepe27 srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
vrepe srepe vss 0.25

.control
set num_threads=1
ac dec 40 10k 2g
let t2 = -v(swov)/v(gav)
let t1 = -v(swoe)/v(gae)
let t2db = db(t2)
let t2ph = 180/pi*cph(t2)
let t1db = db(t1)
let t1ph = 180/pi*cph(t1)
meas ac node2_gain_db find t2db at=10k
meas ac node2_ugf_hz when t2db=0 fall=1
meas ac node2_phase find t2ph when t2db=0 fall=1
meas ac node1_gain_db find t1db at=10k
meas ac node1_ugf_hz when t1db=0 fall=1
meas ac node1_phase find t1ph when t1db=0 fall=1
let pm2 = 180 + node2_phase
let pm1 = 180 + node1_phase
echo "phase_margin_deg = $&pm1"
echo "phase_margin_deg = $&pm2"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

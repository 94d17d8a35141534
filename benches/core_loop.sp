node 2 write loop phase margin with the drawn core
* node 2's write switches open; a copy of the core's write switch outside closes memory A's loop
.include $ROOT/spice/node_mid.sp
.include $ROOT/spice/bias_tree.sp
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
* unit diodes at J hold the neighbour nets and the held memory gate at the bias level
istv vdd gstv 0.25u
xstv gstv gstv vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
isyv vdd ystv 0.25u
xsyv ystv ystv vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* LOOP BREAK AT MEMORY A'S GATE
* the inductor closes the loop at DC; the return side is loaded with a replica of memory A's gate
xnv vdd vss nv yv gav gbv tav tbv ystv ystv gstv gstv gstv gstv p1 p1b p2 p2b w wb w wb pb pc nc
+ vss vss vss vss vss vss vss vss node_mid
vgbv gbv gstv 0
vtbv tbv ystv 0
* the core's own write switch, 0.84/0.15
xswv nv vdd swov vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
lbrk swov gav 1e6
cinj ginj gav 1
vinj ginj vss 0 ac 1
* memory A's gate, ten units of the core's device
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

.control
set num_threads=1
ac dec 40 10k 2g
let loop = -v(swov)/v(gav)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac gain_db find loop_db at=10k
meas ac ugf_hz when loop_db=0 fall=1
meas ac crossing_phase find loop_phase when loop_db=0 fall=1
* a measure that found nothing leaves its vector undefined, so the echo below stops the run
let margin = 180 + crossing_phase
echo "dc_gain_db = $&gain_db"
echo "unity_gain_hz = $&ugf_hz"
echo "phase_margin_deg = $&margin"
* the run's Newton iterations, which .ci/run sums over the sign-off
rusage totiter
.endc
.end

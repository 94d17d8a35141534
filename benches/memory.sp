memory write loop phase margin, nodes 1 and 2
* each node with its own write switches open; an identical switch outside closes memory A's loop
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
xstv gstv gstv vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
isyv vdd ystv 0.25u
xsyv ystv ystv vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* LOOP BREAK AT MEMORY A'S GATE, NODE 2
* the inductor closes the loop at DC; the return side is loaded with a replica of memory A's gate
xnv vdd vss nv yv gav gbv tav tbv ystv ystv gstv gstv gstv gstv p1 p1b p2 p2b w wb w wb pb pc nc node_mid
vgbv gbv gstv 0
vtbv tbv ystv 0
xswv nv vdd swov vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
lbrk swov gav 1e6
cinj ginj gav 1
vinj ginj vss 0 ac 1
xrep srep swov vss vss sky130_fd_pr__nfet_01v8 w=15.3 l=3 nf=10 ad=2.44 as=2.44 pd=20.02 ps=20.02
vrep srep vss 0.25

* LOOP BREAK AT MEMORY A'S GATE, NODE 1
xne vdd vss nod1 ye gae gbe tae tbe gstv ystv ystv gstv gstv p1 p1b p2 p2b w wb w wb pb pc nc node_end
vgbe gbe gstv 0
vtbe tbe ystv 0
xswe nod1 vdd swoe vss sky130_fd_pr__nfet_01v8 w=1.12 l=0.15 ad=0.3248 as=0.3248 pd=2.82 ps=2.82
lbrke swoe gae 1e6
cinje ginje gae 1
vinje ginje vss 0 ac 1
xrepe srepe swoe vss vss sky130_fd_pr__nfet_01v8 w=39.99 l=3 nf=27 ad=6.013 as=6.013 pd=49.59 ps=49.59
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
.endc
.end

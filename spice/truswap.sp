.subckt truswap vdd vss iin iout iref ph1 ph2 en ready
* SEQUENCER AND PHASE DRIVERS
* w: write and track-and-hold switches; p, ma, mb: swap gates, inverter roles and modulators, a few ns later
xctrl vdd vss ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl

* BIAS
xbias vdd vss iref bias_en bias_enb pb pc nc bias_tree

* INPUT MODULATOR INTO NODE 1
xin vdd vss iin n1 ma mb pb pc input_modulator

* NODES
* node 3 is node 1's cell, taken inverted; every element's source returns to vss here
xn1 vdd vss n1 y1 g1a g1b t1a t1b n2 t2a t2b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss vss vss node_end dummy_width=4.61
xn2 vdd vss n2 y2 g2a g2b t2a t2b y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss node_mid
xn3 vdd vss n3 y3 g3a g3b t3a t3b n2 t2a t2b g1a g1b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
+ vss vss vss vss vss vss vss vss vss vss node_end dummy_width=4.82

* OUTPUT DIFFERENCE AND DEMODULATOR
xout vdd vss iout n3 y3 g3a g3b t3a t3b ma mb pb pc output_modulator
.ends truswap

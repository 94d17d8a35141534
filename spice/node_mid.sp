.subckt node_mid vdd vss n y ga gb ta tb y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc sma smb sbp sbq sb1a sb1b sc3a sc3b
* NODE BIAS
* sum of every sink on s: 2 x 10 memory, 2 x 2 swapped b-c, 4 x 1 switched b and c = 28 units
* The source is 28 repeated PMOS units, because a multi-finger source strays from its units'
* sum by up to 2.2 % over the corners on the kit's models.
XPB pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=28 mult=28 $ 28 units, one a sink unit
XPC n pc pbs vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=28 mult=28 $ cascode unit at J, so every PMOS source sits at the same drop
* one cascode for every sink keeps the held memory's drain still
XNC n nc s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.2 ps=10.2

* DRAWN CORE
* memory pair with write switches and dummies, swapped pair b-c with its gates
XCORE vdd vss s n ga gb y1 y3 p1 p1b p2 p2b w1 w1b w2 w2b sma smb sbp sbq node_mid_core

* VOLTAGE INVERTER
* two 4-unit devices trade input and diode roles every phase
* y settles slowest with the diode at 0.3 of bias, where its own gate already gives the
* unit's C/gm, so more units only shrink the share of the fixed loads
* (its hold net with the neighbours' switched parts).
XIA sy gi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ 4 units, as their gates load the node net of a 10-unit memory
XIB sy gi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4 $ equal to XIA, so y inverts exactly
XIC y nc sy vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 nf=2 ad=0.696 as=0.696 pd=5.96 ps=5.96 $ a 1.2 um finger for every 4 units, the node cascodes' density
XIP yps pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ 8 units for the two 4-unit devices
XIPC y pc yps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=8 mult=8 $ cascode unit at J, so every PMOS source sits at the same drop
* role switches move with the late phases, after the track-and-hold nets have let go of y
* At slow_cold an NMOS switch near 0.7 V is close to threshold, so its width follows the
* gate it drives: 0.21 um a unit, as the 0.42 um switch did for 2 units.
XS1N n p1 gi1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 um for each of the 4 units it drives
XS1Y y p2 gi1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 um for each of the 4 units it drives
XS2N n p2 gi2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 um for each of the 4 units it drives
XS2Y y p1 gi2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 0.21 um for each of the 4 units it drives

* TRACK AND HOLD OF THE INVERTED SAMPLE
* on the early phases, with the write switches
XTA y w1 ta vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the smallest dummy
XTDA ta w1b ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch, takes back its held-side charge
XTB y w2 tb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the smallest dummy
XTDB tb w2b tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch, takes back its held-side charge
* hold caps, about 35 fF
* The switched parts' unit gates now carry most of each hold net's capacitance, so the
* smaller cap still leaves more than the 6 by 6 um cap and the old unit did.
XCTA ta vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 4 by 4 um, less load on y
XCTB tb vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 4 by 4 um, less load on y

* SWITCHED PARTS OF B AND C
* fixed unit pairs on the neighbours' memory gates, never swapped
XB1A s g1a sb1a vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XB1B s g1b sb1b vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3A s g3a sc3a vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC3B s g3b sc3b vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE LOAD
* nets between the core and the rest of the node; the memory gates are wholly in the core, whose extraction carries them
CWN n vss 10f
CWS s vss 10f
CWY y vss 8f
CWTA ta vss 5f
CWTB tb vss 5f
.ends node_mid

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
* two 2-unit devices trade input and diode roles every phase
* twice the unit so y drives the track-and-hold caps and swapped gates in about 20 ns
XIA sy gi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XIB sy gi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XIC y nc sy vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XIP yps pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ 4 units for the two 2-unit devices
XIPC y pc yps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=4 mult=4 $ cascode unit at J, so every PMOS source sits at the same drop
* role switches move with the late phases, after the track-and-hold nets have let go of y
XS1N n p1 gi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1Y y p2 gi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N n p2 gi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2Y y p1 gi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRACK AND HOLD OF THE INVERTED SAMPLE
* on the early phases, with the write switches
XTA y w1 ta vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the smallest dummy
XTDA ta w1b ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch, takes back its held-side charge
XTB y w2 tb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the smallest dummy
XTDB tb w2b tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half the switch, takes back its held-side charge
* hold caps, about 75 fF, so injection leaves well under 1 mV
XCTA ta vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCTB tb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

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

.subckt node_mid vdd vss n y ga gb ta tb y1 y3 g1a g1b g3a g3b p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc
* NODE BIAS
* sum of every sink on s: 2 x 10.2 memory, 2 x 2 swapped b-c, 4 x 1 switched b and c = 28.4 units
XPB pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=42.6 l=6 nf=28 ad=6.398 as=6.398 pd=52.53 ps=52.53
XPC n pc pbs vdd sky130_fd_pr__pfet_01v8 w=12 l=1.5 nf=4 ad=1.8 as=1.8 pd=15.2 ps=15.2
* one cascode for every sink keeps the held memory's drain still
XNC n nc s vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.16 pd=10.2 ps=10.2

* MEMORY PAIR
* aL = 2 L2 / D = 10.2 units, one finger a unit
XMA s ga vss vss sky130_fd_pr__nfet_01v8 w=15.3 l=3 nf=10 ad=2.44 as=2.44 pd=20.02 ps=20.02
XMB s gb vss vss sky130_fd_pr__nfet_01v8 w=15.3 l=3 nf=10 ad=2.44 as=2.44 pd=20.02 ps=20.02
* write switches on their own phase lines, so a bench can open the loop
* dummy at half the switch: with the sequencer's edges this leaves the least step on the held gate
XSA n w1 ga vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA ga w1b ga vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSB n w2 gb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB gb w2b gb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VOLTAGE INVERTER
* two 2-unit devices trade input and diode roles every phase
* twice the unit so y drives the track-and-hold caps and swapped gates in about 20 ns
XI1 sy gi1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
XI2 sy gi2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
XIC y nc sy vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XIP yps pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 nf=4 ad=1.088 as=1.088 pd=8.72 ps=8.72
XIPC y pc yps vdd sky130_fd_pr__pfet_01v8 w=3 l=1.5 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
XS1N n p1 gi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS1Y y p2 gi1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N n p2 gi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2Y y p1 gi2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* TRACK AND HOLD OF THE INVERTED SAMPLE
* switch twice the dummy, so the dummy takes back the half charge left on the net
XTA y p1 ta vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XTDA ta p1b ta vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XTB y p2 tb vss sky130_fd_pr__nfet_01v8 w=0.56 l=0.15 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
XTDB tb p2b tb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hold caps, about 75 fF, so injection leaves well under 1 mV
XCTA ta vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCTB tb vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* SWAPPED PAIR B-C
* continuous parts, 2 units each, on the inverted present samples of nodes 1 and 3
XBP s gbp vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
XBQ s gbq vss vss sky130_fd_pr__nfet_01v8 w=3 l=3 nf=2 ad=0.6525 as=0.6525 pd=5.37 ps=5.37
XBPN1 y1 p1 gbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPP1 y1 p1b gbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPN2 y3 p2 gbp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBPP2 y3 p2b gbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBQN1 y3 p1 gbq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBQP1 y3 p1b gbq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBQN2 y1 p2 gbq vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBQP2 y1 p2b gbq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SWITCHED PARTS OF B AND C
* fixed unit pairs on the neighbours' memory gates, never swapped
XB1A s g1a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XB1B s g1b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC3A s g3a vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XC3B s g3b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58

* ESTIMATED WIRE LOAD
CWN n vss 10f
CWS s vss 10f
CWY y vss 8f
CWGA ga vss 5f
CWGB gb vss 5f
CWTA ta vss 5f
CWTB tb vss 5f
.ends node_mid

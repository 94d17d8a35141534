.subckt node_end vdd vss n y ga gb ta tb nm tma tmb gxa gxb p1 p1b p2 p2b w1 w1b w2 w2b pb pc nc sma smb srp srq sgta sgtb sama samb sxa sxb
+ dummy_width=4.61
* NODE BIAS
* sum of every sink on s: 2 x 27 memory, 2 x 2 swapped, 4 x 1 switched, 2 x 4 C2 = 70 units
* The source is 70 repeated PMOS units, because a multi-finger source strays from its units'
* sum by up to 1.5 % over the corners on the kit's models.
XPB pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=70 mult=70 $ 70 units, one a sink unit
XPC n pc pbs vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=70 mult=70 $ cascode unit at J, so every PMOS source sits at the same drop
* one cascode for every sink keeps the held memory's drain still
XNC n nc s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8

* MEMORY PAIR
* a1 = 2 (C1 + C2) / D = 26.66, built as 27 one-finger units each
* m repeats the unit, and mult = m gives the kit's mismatch the spread of that many units
XMA s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27
XMB s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=27 mult=27
* write switches on their own phase lines, so a bench can open the loop
XSA n w1 ga vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ five times the first cut's, for the 2 by 12 um gates with the sequencer 3 sigma low
XDA ga w1b ga vss sky130_fd_pr__nfet_01v8 w={dummy_width} l=0.15 ad={0.29*dummy_width} as={0.29*dummy_width} pd={2*dummy_width+0.58} ps={2*dummy_width+0.58} $ trimmed a node on the hold bench
XSB n w2 gb vss sky130_fd_pr__nfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ five times the first cut's, for the 2 by 12 um gates with the sequencer 3 sigma low
XDB gb w2b gb vss sky130_fd_pr__nfet_01v8 w={dummy_width} l=0.15 ad={0.29*dummy_width} as={0.29*dummy_width} pd={2*dummy_width+0.58} ps={2*dummy_width+0.58} $ trimmed a node on the hold bench

* VOLTAGE INVERTER
* two 8-unit devices trade input and diode roles every phase
* y settles slowest with the diode at 0.3 of bias, where its own gate already gives the
* unit's C/gm, so more units only shrink the share of the fixed loads
* (its hold net and node 2's b-c pair).
XIA sy gi1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ 8 units, the diode's own gate about 70 % of y's load
XIB sy gi2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 mult=8 $ equal to XIA, so y inverts exactly
XIC y nc sy vss sky130_fd_pr__nfet_01v8 w=4.8 l=0.5 nf=4 ad=1.392 as=1.392 pd=11.9 ps=11.9 $ a 1.2 um finger for every 4 units, the node cascodes' density
XIP yps pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ 16 units for the two 8-unit devices
XIPC y pc yps vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=16 mult=16 $ cascode unit at J, so every PMOS source sits at the same drop
* role switches move with the late phases, after the track-and-hold nets have let go of y
* At slow_cold an NMOS switch near 0.7 V is close to threshold, so its width follows the
* gate it drives: 0.21 um a unit, as the 0.42 um switch did for 2 units.
XS1N n p1 gi1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.21 um for each of the 8 units it drives
XS1Y y p2 gi1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.21 um for each of the 8 units it drives
XS2N n p2 gi2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.21 um for each of the 8 units it drives
XS2Y y p1 gi2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 0.21 um for each of the 8 units it drives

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

* SWAPPED PAIR 1/R1-A (D-1/R3 AT NODE 3)
* continuous parts, 2 units each, on the plain present samples of this node and node 2
XRP s grp srp vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XRQ s grq srq vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
XRPN1 n p1 grp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XRPP1 n p1b grp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRPN2 nm p2 grp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XRPP2 nm p2b grp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRQN1 nm p1 grq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XRQP1 nm p1b grq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRQN2 n p2 grq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XRQP2 n p2b grq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* SWITCHED PARTS OF 1/R1 AND A
* fixed unit pairs on the track-and-hold nets of this node and node 2, never swapped
XGTA s ta sgta vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGTB s tb sgtb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAMA s tma sama vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAMB s tmb samb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* C2 CROSS PAIR
* b = 2 C2 / D = 4.095, built as 4 units on the far end node's memory gates
XXA s gxa sxa vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4
XXB s gxb sxb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4 mult=4

* ESTIMATED WIRE LOAD
CWN n vss 10f
CWS s vss 10f
CWY y vss 8f
CWGA ga vss 5f
CWGB gb vss 5f
CWTA ta vss 5f
CWTB tb vss 5f
.ends node_end

.subckt node_mid_core vdd vss s n ga gb y1 y3 p1 p1b p2 p2b w1 w1b w2 w2b sma smb sbp sbq
* MEMORY PAIR
* aL = 2 L2 / D = 10.2, drawn as 10 one-finger units each, common centroid with the other memory
XMA1 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA2 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA4 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA5 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA6 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA7 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA8 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA9 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA10 s ga sma vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB9 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB10 s gb smb vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WRITE SWITCHES AND DUMMIES
* each dummy's complement comes from its own switch's pair driver
XSA n w1 ga vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times the first cut's; wider spreads the held error over the corners
XDA ga w1b ga vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ trimmed on the node hold deck with the core extracted, centred over the corners
XSB n w2 gb vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ three times the first cut's; wider spreads the held error over the corners
XDB gb w2b gb vss sky130_fd_pr__nfet_01v8 w=1.58 l=0.15 ad=0.4582 as=0.4582 pd=3.74 ps=3.74 $ trimmed on the node hold deck with the core extracted, centred over the corners

* SWAPPED PAIR B-C
* continuous parts, 2 units each, on the inverted present samples of nodes 1 and 3
XBP1 s gbp sbp vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 s gbp sbp vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBQ1 s gbq sbq vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBQ2 s gbq sbq vss sky130_fd_pr__nfet_01v8 w=2 l=12 ad=0.58 as=0.58 pd=4.58 ps=4.58

* SWAP GATES
* transmission gates, moved only between the driven inverter outputs
XBPN1 y1 p1 gbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XBPP1 y1 p1b gbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPN2 y3 p2 gbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XBPP2 y3 p2b gbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBQN1 y3 p1 gbq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XBQP1 y3 p1b gbq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBQN2 y1 p2 gbq vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low threshold: about 5 kOhm at 0.7 V at slow_cold, so the pair's gate settles in a few ns
XBQP2 y1 p2b gbq vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends node_mid_core

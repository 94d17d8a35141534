.subckt other vdd vss s
XMA1 s s vss vss sky130_fd_pr__nfet_01v8 w=9 l=1
.ends other
.subckt node_end vdd vss n s ga sma
* MEMORY
XMA1 s ga sma vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMA10 s ga sma vss sky130_fd_pr__nfet_01v8 w=1.5 l=3 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ out of order
XMA2 s ga sma vss sky130_fd_pr__nfet_01v8 w=1.5 l=3
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
XNC n nc s vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
CWS s vss 10f
.ends node_end

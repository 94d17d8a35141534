.subckt bias_tree vdd vss iref bias_en bias_enb pb pc nc
* REFERENCE INPUT
* 1 uA into the pin, four units at J
XR0 iref nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=4 ad=0.9 as=0.9 pd=9.5 ps=9.5
XRG iref bias_en nr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* PMOS UNIT LINE PB
* 2 uA into eight PMOS units, enough to slew the line after power-down
XN1 pb nr vss vss sky130_fd_pr__nfet_01v8 w=12 l=3 nf=8 ad=1.631 as=1.631 pd=13.97 ps=13.97
XP0 pbs pb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=6 nf=8 ad=1.631 as=1.631 pd=13.97 ps=13.97
XP0C pb pc pbs vdd sky130_fd_pr__pfet_01v8 w=4 l=1.5 nf=2 ad=0.87 as=0.87 pd=6.58 ps=6.58

* PMOS CASCODE LINE PC
* 1 uA in a long diode sets the unit sources near 0.25 V of drop
XN2 pc nr vss vss sky130_fd_pr__nfet_01v8 w=6 l=3 nf=4 ad=0.9 as=0.9 pd=9.5 ps=9.5
XP2 pc pc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=7 ad=0.244 as=0.244 pd=2.26 ps=2.26

* NMOS CASCODE LINE NC
* cascode replica over a long device whose drop sets the summing nets near 0.3 V
XP3 ncp pb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=6 nf=4 ad=0.9 as=0.9 pd=9.5 ps=9.5
XP3C nc pc ncp vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XN3C nc nc ncs vss sky130_fd_pr__nfet_01v8 w=1.2 l=0.5 ad=0.348 as=0.348 pd=2.98 ps=2.98
XN3 ncs nc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.122 as=0.122 pd=1.42 ps=1.42

* POWER-DOWN CLAMPS
XKPB pb bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKPC pc bias_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNC nc bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKNR nr bias_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ESTIMATED WIRE LOAD
CWPB pb vss 40f
CWPC pc vss 40f
CWNC nc vss 30f
.ends bias_tree

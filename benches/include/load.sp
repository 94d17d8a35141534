* output load
* A self-cascode NMOS mirror. Its input holds iout_load near 0.9 V because a
* 20 uA standing bias from the load's own 1.8 V supply dwarfs the 1 to 3 uA
* from the pin and puts the input devices near their zero-temperature point.
* The supply is separate to keep the load out of the block's supply current.
Vload_supply load_supply 0 1.8
Rload_bias load_supply iout_load 45k

* input side
Xload_input_top iout_load iout_load load_input_mid 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_input_bottom load_input_mid iout_load 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* output side
Xload_output_top load_supply iout_load load_output_mid 0 sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xload_output_bottom load_output_mid iout_load 0 0 sky130_fd_pr__nfet_01v8 W=5 L=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl

# DRIVER CELLS
# Every output leaves through a clock inverter. Its wide PMOS matches rise to
# fall (about 1 ns into 200 fF at tt), so a phase and its complement cross
# together. The splitter is the one extra stage of a complement and is kept
# small to hold the skew to its own delay.
set driver sky130_fd_sc_hd__clkinv_2
set splitter sky130_fd_sc_hd__clkinv_1

# EDGE ORDER
# The late phases come from a set-reset latch of two cross-coupled NOR gates,
# set by one phase and reset by the other. A chain of four delay gates, which put
# the late falls 1.1 to 1.4 ns behind the early ones, cost a whole-filter deck
# twice the time steps of no delay at all.
set latch_gate sky130_fd_sc_hd__nor2_1

file mkdir $out

# READ
read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl --blackboxed-module ctrl_driver --blackboxed-module ctrl_pair_driver --blackboxed-module ctrl_phase_latch
hierarchy -check -top ctrl

# SYNTHESIS
# The lpflow cells are power-domain cells, some with supply pins of their own,
# and are kept out of the logic.
synth -top ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# OUTPUT DRIVERS
techmap -map scripts/ctrl_driver_map.v -D DRIVER=$driver -D SPLITTER=$splitter -D LATCH_GATE=$latch_gate
hierarchy -check -top ctrl
opt_clean -purge

# CHECKS AND NETLIST
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/ctrl.v
write_json -selected $out/ctrl.json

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

# EDGE DELAY
# Four delay gates put the late falls 1.1 to 1.4 ns behind the early ones. Eight
# gave 3 ns but each gate adds slow internal edges, and the chain cost a whole-filter
# deck 40 % more CPU.
set delay sky130_fd_sc_hd__dlygate4sd3_1
set delay_stages 4

file mkdir $out

# READ
read_liberty -lib $liberty
read_slang rtl/ctrl.sv --top ctrl --blackboxed-module ctrl_driver --blackboxed-module ctrl_pair_driver --blackboxed-module ctrl_delay
hierarchy -check -top ctrl

# SYNTHESIS
# The lpflow cells are power-domain cells, some with supply pins of their own,
# and are kept out of the logic.
synth -top ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# OUTPUT DRIVERS
techmap -map scripts/ctrl_driver_map.v -D DRIVER=$driver -D SPLITTER=$splitter -D DELAY=$delay -D DELAY_STAGES=$delay_stages
hierarchy -check -top ctrl
opt_clean -purge

# CHECKS AND NETLIST
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_verilog -noattr $out/ctrl.v
write_json -selected $out/ctrl.json

swap proof: the filter against a copy with one device of each swapped pair and inverter 5 % wider
.options klu
.include $ROOT/benches/include/phases.sp
.include $ROOT/benches/include/flop_guard.sp
.include $ROOT/benches/include/stimulus_swap_proof.sp
.include $ROOT/benches/include/swap_proof_cells.sp
ven en vss pwl(0 0 1u 0 1.002u {vdd})

* SUPPLIES
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}

* REFERENCES
iref_schematic vdd_ref iref_schematic 1u
cref_schematic iref_schematic vss 1p
iref_wide vdd_ref iref_wide 1u
cref_wide iref_wide vss 1p

* INPUTS
* the stimulus drives the nominal filter, and a copy of its current the other
vinput_sense iin iin_schematic 0
finput_copy vss iin_wide vinput_sense 1
xsource_schematic iin_schematic vss swap_proof_source
xsource_wide iin_wide vss swap_proof_source

* FILTERS
* one sequencer drives both, so their edges are the same
xctrl vdd vss ph1 ph2 en w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb ready ctrl
xschematic vdd vss iin_schematic iout_schematic iref_schematic w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb truswap_schematic
xwide vdd vss iin_wide iout_wide iref_wide w1 w1b w2 w2b p1 p1b p2 p2b ma mb rst bias_en bias_enb truswap_wide

* LOADS
vmeas_schematic iout_schematic iout_load_schematic 0
xload_schematic iout_load_schematic swap_proof_load
vmeas_wide iout_wide iout_load_wide 0
xload_wide iout_load_wide swap_proof_load

.control
set num_threads=1
option method=gear trtol=3
save @bsig[i] i(vmeas_schematic) i(vmeas_wide)
tran 10n 181u 0 50n
wrdata wave_schematic.txt @bsig[i] i(vmeas_schematic)
wrdata wave_wide.txt @bsig[i] i(vmeas_wide)
rusage totiter
.endc
.end

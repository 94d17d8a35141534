* SUPPLIES
* the clock buffers and the reference have supplies of their own, so vdd_source carries the macro alone
vdd_source vdd 0 {vdd}
vss_source vss 0 0
vref_source vdd_ref 0 {vdd}

* REFERENCE
* 1 uA into the pin, with a source capacitance of its own
iref_source vdd_ref iref {iref_on*1u}
cref_source iref vss 1p

* MACRO
* node_mid is the drawn core's parent, so it is no sign-off leaf and comes in here
.include $ROOT/spice/node_mid.sp
.include $ROOT/spice/truswap.sp
xdut vdd vss iin iout iref ph1 ph2 en ready truswap

* SOURCE, LOAD AND CLOCK
.include $ROOT/benches/include/source.sp
vmeas iout iout_load 0
.include $ROOT/benches/include/load.sp

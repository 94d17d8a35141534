* TWO-PHASE CLOCK
* 480 ns phases with 20 ns gaps, from kit inverters on a supply of their own
* Set clock_on to 0 (alterparam and reset) to stop both phases low.
.param clock_on = 1
vclk_supply vdd_clk 0 {vdd}

vph1_source ph1_source 0 pulse(0 {clock_on*vdd} 10n 0.2n 0.2n 477.8n 1u)
vph2_source ph2_source 0 pulse(0 {clock_on*vdd} 510n 0.2n 0.2n 477.8n 1u)

* kit buffers give the phases real drive and edges
xph1_first ph1_source 0 0 vdd_clk vdd_clk ph1_bar sky130_fd_sc_hd__inv_2
xph1_second ph1_bar 0 0 vdd_clk vdd_clk ph1 sky130_fd_sc_hd__inv_2
xph2_first ph2_source 0 0 vdd_clk vdd_clk ph2_bar sky130_fd_sc_hd__inv_2
xph2_second ph2_bar 0 0 vdd_clk vdd_clk ph2 sky130_fd_sc_hd__inv_2

* TWO-PHASE CLOCK, STOPPED
vclk_supply vdd_clk 0 {vdd}
vph1_source ph1_source 0 0
vph2_source ph2_source 0 0

xph1_first ph1_source 0 0 vdd_clk vdd_clk ph1_bar sky130_fd_sc_hd__inv_2
xph1_second ph1_bar 0 0 vdd_clk vdd_clk ph1 sky130_fd_sc_hd__inv_2
xph2_first ph2_source 0 0 vdd_clk vdd_clk ph2_bar sky130_fd_sc_hd__inv_2
xph2_second ph2_bar 0 0 vdd_clk vdd_clk ph2 sky130_fd_sc_hd__inv_2

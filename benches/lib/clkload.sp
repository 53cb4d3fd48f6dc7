* Clock load: the squarer output drives one clkbuf_4 and its wire
* The clkbuf_4 netlist comes from the kit through the cell list, so it is not included here.

.subckt clkload vdd vss clk
xbuf clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
cclk clk vss 20f
cbuf clk_buf vss 20f
.ends

* The cells of a noise bench whose macro holds no feedback resistor
.subckt devglass vdd vss iref en test test_pad vlevel inp inn outp outn clk
X12 xmux_res_p test_pad vss sky130_fd_pr__res_high_po_0p69 l=39.9
.ends devglass

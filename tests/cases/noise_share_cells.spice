* The cells of a noise bench: the macro as one flat extraction
.subckt devglass vdd vss iref en test test_pad vlevel inp inn outp outn clk
X1 outn inp xamp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
X3 outp xamp_xfeedback_rp vss sky130_fd_pr__res_high_po_0p69 l=21.2
X7 xamp_xfeedback_rn inp vss sky130_fd_pr__res_high_po_0p69 l=21.2
X9 vss vss vss sky130_fd_pr__res_high_po_0p69 l=21.2
X12 xmux_res_p test_pad vss sky130_fd_pr__res_high_po_0p69 l=39.9
X20 xamp_xbias_feed xamp_xbias_n1 vss sky130_fd_pr__res_high_po_0p35 l=40
.ends devglass
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
X3 outp inn vss sky130_fd_pr__res_high_po_0p69 l=1
.ends

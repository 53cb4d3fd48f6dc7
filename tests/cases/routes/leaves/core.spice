* core, extracted
.subckt core inp inn outp outn vbn vbp vcmfb vdd vss
X0 outn inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cw0 inp vss 2e-15
Cw1 inn vss 2e-15
Cw2 outp inp 2e-16
Cw3 inn outn 1e-16
Cw4 outp vss 4e-15
Cw5 outn vss 4e-15
Cw6 vbn vss 1e-15
Cw7 vbp vdd 1e-15
Cw8 vcmfb vss 1e-15
.ends core

* bias, extracted
.subckt bias vbn vbp vbn_sq vdd vss
Cw0 vbn vss 10e-15
Cw1 vbp vdd 10e-15
Cw2 vbn_sq vss 3e-15
Cw3 vdd vss 20e-15
.ends bias

* devglass, extracted: every leaf's capacitance plus the routes'
.subckt devglass vss inp inn outp outn
Cw0 inp vss 3e-15
Cw1 inn vss 3e-15
Cw2 inp outp 5e-16
Cw3 outn inn 1e-16
Cw4 outp vss 8e-15
Cw5 outn vss 8e-15
Cw6 xamp_vbn vss 13e-15
Cw7 xamp_vbp xamp_vdd_amp 11e-15
Cw8 xamp_vcmfb vss 1.5e-15
Cw9 vbn_sq vss 6e-15
Cw10 xamp_vdd_amp vss 20e-15
Cw11 outp inn 3e-16
.ends devglass

* devglass, extracted, without the amplifier's vbn
.subckt devglass vss inp inn outp outn
Cw0 inp vss 3e-15
Cw1 inn vss 3e-15
Cw4 outp vss 8e-15
Cw5 outn vss 8e-15
Cw7 xamp_vbp xamp_vdd_amp 11e-15
Cw8 xamp_vcmfb vss 1.5e-15
Cw9 vbn_sq vss 6e-15
.ends devglass

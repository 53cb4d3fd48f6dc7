* devglass, extracted, with a capacitor whose value is unreadable
.subckt devglass vss inp inn outp outn
Cw0 inp vss 3e-15
Cw1 inn vss three_femto
.ends devglass

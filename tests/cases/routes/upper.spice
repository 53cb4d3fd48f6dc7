* Hierarchy of a small macro: an amplifier of two leaves and a squarer
.subckt devglass vss inp inn outp outn
Xamp vss inp inn outp outn vbn_sq devglass_amp
Xsquarer outp outn vbn_sq vss squarer
.ends devglass

.subckt devglass_amp vss inp inn outp outn vbn_sq
Xcore inp inn outp outn vbn vbp vcmfb vdd_amp vss core
Xbias vbn vbp vbn_sq vdd_amp vss bias
.ends devglass_amp

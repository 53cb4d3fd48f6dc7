* devglass_amp: sustaining amplifier with its CMFB and filtered bias

.subckt devglass_amp vdd vss iref en vlevel inp inn outp outn vbn_sq
Xcore vdd vss inp inn outp outn vbn vbp vcmfb tia_core
Xfeedback inp inn outp outn vlevel vss feedback
Xcmfb vdd vss outp outn vcmfb vbn vbp cmfb
Xbias vdd vss iref en vbn vbp vbn_sq bias_filter
.ends devglass_amp

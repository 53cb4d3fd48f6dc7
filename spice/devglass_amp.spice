* devglass_amp: sustaining amplifier with its CMFB and filtered bias

.subckt devglass_amp vdd vss iref en vlevel inp inn outp outn vbn_sq
* The amplifier, its CMFB and its bias run from vdd_amp, filtered from the
* shared rail, so that the logic's ringing on vdd stays out of the clipped
* outputs and the clock edges
Xsupply vdd vss vdd_amp amp_supply
Xcore vdd_amp vss inp inn outp outn vbn vbp vcmfb tia_core
Xfeedback inp inn outp outn vlevel vss feedback
Xcmfb vdd_amp vss outp outn vcmfb vbn vbp cmfb
Xbias vdd_amp vss iref en vbn vbp vbn_sq bias_filter
* The limiter holds the clipped outputs below vdd_amp, so that a slow step of
* vdd no longer moves their zero crossings
Xlimit outp outn vss limiter
.ends devglass_amp

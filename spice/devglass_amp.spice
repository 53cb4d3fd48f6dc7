* devglass_amp: sustaining amplifier with its CMFB and filtered bias

* Routes between the drawn leaves, which no extraction holds. The 1 fF pairs
* couple each output to the input that the disk's feedthrough reaches.
.subckt devglass_amp_wiring vss inp inn outp outn vbn vbp vcmfb
Cinp inp vss 3f
Cinn inn vss 3f
Coutp outp vss 5f
Coutn outn vss 5f
Cvbn vbn vss 30f
Cvbp vbp vss 30f
Cvcmfb vcmfb vss 15f
Cfeedp outp inp 1f
Cfeedn outn inn 1f
.ends devglass_amp_wiring

.subckt devglass_amp vdd vss iref en vlevel inp inn outp outn vbn_sq
* The amplifier, its CMFB and its bias run from vdd_amp, filtered from the
* shared rail, so that the logic's ringing on vdd stays out of the clipped
* outputs and the clock edges
Xsupply vdd vss vdd_amp amp_supply
Xcore vdd_amp vss inp inn outp outn vbn vbp vcmfb tia_core
Xfeedback inp inn outp outn vlevel vss feedback
Xcmfb vdd_amp vss outp outn vcmfb vbn vbp cmfb
Xbias vdd_amp vss iref en vbn vbp vbn_sq bias_filter
Xwiring vss inp inn outp outn vbn vbp vcmfb devglass_amp_wiring
* The limiter holds the clipped outputs below vdd_amp, so that a slow step of
* vdd no longer moves their zero crossings
Xlimit outp outn vss limiter
.ends devglass_amp

* devglass: amplifier, squarer and test mux

.subckt devglass vdd vss iref en test test_pad vlevel inp inn outp outn clk
Xamp vdd vss iref en vlevel inp inn outp outn vbn_sq devglass_amp
Xsquarer vdd vss outp outn vbn_sq en clk squarer
Xmux vdd vss test test_pad inp inn test_mux
.ends devglass

noise: input-referred noise current at 61 MHz (.noise estimate)
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xload vdd vss clk clkload
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f
Isignal inp inn dc 0 ac 1

.control
noise v(outp,outn) Isignal lin 1 61e6 61e6 1
setplot noise1

* the feedback resistors' share is summed by benches/noise_share.py
set filetype=ascii
write noise.raw
let in_pa = 1e12*inoise_spectrum
print in_pa
.endc
.end

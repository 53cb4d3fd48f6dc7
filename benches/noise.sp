noise: input-referred noise current at 61 MHz (.noise estimate)
.include $ROOT/spice/devglass_amp.spice
.include $ROOT/spice/devglass.spice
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

* feedback resistors' share of the output noise power
let rf_power = 0
let rf_power = "onoise_r.xdut.xamp.xfeedback.xr1.x0.rbody"^2 + "onoise_r.xdut.xamp.xfeedback.xr1.x0.rhead"^2 +
+ "onoise_r.xdut.xamp.xfeedback.xr2.x0.rbody"^2 + "onoise_r.xdut.xamp.xfeedback.xr2.x0.rhead"^2 +
+ "onoise_r.xdut.xamp.xfeedback.xr3.x0.rbody"^2 + "onoise_r.xdut.xamp.xfeedback.xr3.x0.rhead"^2 +
+ "onoise_r.xdut.xamp.xfeedback.xr4.x0.rbody"^2 + "onoise_r.xdut.xamp.xfeedback.xr4.x0.rhead"^2
if rf_power <= 0
  echo "Error: no noise from the feedback resistors"
  quit 1
end
let rf_share_pct = 100*rf_power/onoise_spectrum^2
let in_pa = 1e12*inoise_spectrum
print in_pa rf_share_pct
.endc
.end

noise: input-referred noise current at 61 MHz (.noise estimate)
.include $ROOT/spice/devglass_amp.spice
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xamp vdd vss iref en vlevel inp inn outp outn vbn_sq devglass_amp
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f
Isignal inp inn dc 0 ac 1

.control
noise v(outp,outn) Isignal lin 1 61e6 61e6 1
setplot noise1

* feedback resistors' share of the output noise power
let rf_power = 0
let rf_power = "onoise_r.xamp.xfeedback.xr1.x0.rbody"^2 + "onoise_r.xamp.xfeedback.xr1.x0.rhead"^2 + "onoise_r.xamp.xfeedback.xr2.x0.rbody"^2 + "onoise_r.xamp.xfeedback.xr2.x0.rhead"^2 +
+ "onoise_r.xamp.xfeedback.xr3.x0.rbody"^2 +
+ "onoise_r.xamp.xfeedback.xr3.x0.rhead"^2 + "onoise_r.xamp.xfeedback.xr4.x0.rbody"^2 + "onoise_r.xamp.xfeedback.xr4.x0.rhead"^2
if rf_power <= 0
  echo "Error: no noise from the feedback resistors"
  quit 1
end
let rf_share_pct = 100*rf_power/onoise_spectrum^2
let in_pa = 1e12*inoise_spectrum
print in_pa rf_share_pct
.endc
.end

model bias: bias and output common mode settling after en rises
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 pwl(0 0 1u 0 1.01u {vdd})
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xamp vdd vss iref en vlevel inp inn outp outn vbn_sq devglass_amp
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f

.control
tran 20n 150u 0 50n
let settle_a = -i(vdd)
let settle_b = (v(outp) + v(outn))/2
.endc
.include $ROOT/benches/lib/settle.sp
.end

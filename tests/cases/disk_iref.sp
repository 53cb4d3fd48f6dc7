* Bias reference into a pin held at vdd, at 0.8 V, and at 1 MHz
.include $ROOT/benches/lib/iref.sp
Vdd vdd 0 1.8
Vhigh high 0 1.8
Vlow low 0 0.8
Vswing swing 0 dc 1.8 ac 1
Xhigh vdd high iref_src
Xlow vdd low iref_src
Xswing vdd swing iref_src

.control
op
let iref_ua = i(vhigh)/1u
let rout_mohm = (v(high) - v(low))/(i(vlow) - i(vhigh))/1meg
print iref_ua rout_mohm

ac lin 1 1e6 1e6
let cout_pf = -imag(i(vswing))/(2*pi*1e6)/1p
print cout_pf
.endc
.end

* Pad capacitance seen at each amplifier port at 61 MHz
.include $ROOT/benches/lib/pads.sp
Voutp outp 0 dc 0 ac 1
Voutn outn 0 dc 0 ac 1
Vinp inp 0 dc 0 ac 1
Vinn inn 0 dc 0 ac 1
Xpads outp outn inp inn 0 pads

.control
ac lin 1 61e6 61e6
let omega = 2*pi*61e6
let outp_pf = -imag(i(voutp))/omega/1p
let outn_pf = -imag(i(voutn))/omega/1p
let inp_pf = -imag(i(vinp))/omega/1p
let inn_pf = -imag(i(vinn))/omega/1p
print outp_pf outn_pf inp_pf inn_pf
.endc
.end

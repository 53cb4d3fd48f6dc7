feedback_impedance: Rf from each output to its input at 61 MHz, block alone

* Every node held at the common mode, vlevel low so the level shunts are off.
* Each output in turn is driven and the current that reaches its input is read
* in the input's holding source, so shunt capacitance to ground drops out.
Vss vss 0 0
Vlevel vlevel 0 0
Vinp inp 0 dc {vcm}
Vinn inn 0 dc {vcm}
Voutn outn 0 dc {vcm} ac {drive_n}
Voutp outp 0 dc {vcm} ac {drive_p}
Xdut inp inn outp outn vlevel vss feedback
.param vcm=0.8 drive_n=1 drive_p=0

.control
ac lin 1 61e6 61e6
let z_n = v(outn)/i(vinp)

alterparam drive_n=0
alterparam drive_p=1
reset
ac lin 1 61e6 61e6
let z_p = v(outp)/i(vinn)

let z_n_kohm = mag(ac1.z_n)/1e3
let z_p_kohm = mag(z_p)/1e3
let phase_n_deg = ph(ac1.z_n)*180/pi
let phase_p_deg = ph(z_p)*180/pi
let mismatch_pct = 200*abs(z_n_kohm - z_p_kohm)/(z_n_kohm + z_p_kohm)

if abs(z_n_kohm - 20) > abs(z_p_kohm - 20)
  let z_kohm = z_n_kohm
else
  let z_kohm = z_p_kohm
end
if abs(phase_n_deg) > abs(phase_p_deg)
  let phase_deg = phase_n_deg
else
  let phase_deg = phase_p_deg
end
print z_kohm phase_deg z_n_kohm z_p_kohm phase_n_deg phase_p_deg mismatch_pct
.endc
.end

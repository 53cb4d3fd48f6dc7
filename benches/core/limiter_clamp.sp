limiter_clamp: DM voltage across the limiter at a set current, block alone

* Both outputs move apart about a 0.9 V common mode, as the amplifier drives
* them, and the current is read in the outp ammeter
Vss vss 0 0
Vdm dm 0 0
Bp outp_drive 0 V = 0.9 + V(dm)/2
Bn outn 0 V = 0.9 - V(dm)/2
Vsense outp_drive outp 0
Xdut outp outn vss limiter

.control
dc Vdm 0 1.4 0.005
let current = i(vsense)
meas dc clamp_v find v(dm) when current=100u
meas dc knee_v find v(dm) when current=10u
echo "clamp_v = $&clamp_v"
echo "knee_v = $&knee_v"
.endc
.end

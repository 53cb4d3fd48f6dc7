amp_supply_filter: vdd ripple on vdd_amp at the bounce frequency, block alone

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Xdut vdd vss vdd_amp amp_supply

* The amplifier, its CMFB and its bias draw about 1.3 mA from vdd_amp
Iload vdd_amp vss 1.3m

.control
op
let drop_mv = 1e3*(v(vdd) - v(vdd_amp))
print drop_mv

ac lin 1 250e6 250e6
let ripple_db = db(v(vdd_amp))
print ripple_db
.endc
.end

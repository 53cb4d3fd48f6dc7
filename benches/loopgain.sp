loopgain: carrier loop broken at the disk's sense current
.include $ROOT/spice/devglass_amp.spice
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xamp vdd vss iref en vlevel inp inn outp outn vbn_sq devglass_amp
Xpads outp outn inp inn vss pads
Xdisk outp outn inp inn disk_open

* DM test current in place of the sense current
Itest inn inp dc 0 ac 1

* bare branch, for its own reactance at 61 MHz
Vbranch bp 0 dc 0 ac 1
Xbranch bp 0 disk_motion

.control
ac lin 1 61e6 61e6
let loop = i(v.xdisk.vsense)
let gain_mag = mag(loop)
let gain_eff = real(loop)
let phase_deg = 180/pi*ph(loop)
let rt_kohm = mag(v(outp)-v(outn))/1e3
let zbranch = -1/i(vbranch)
let branch_x_ratio = abs(imag(zbranch)/real(zbranch))
print gain_eff gain_mag phase_deg rt_kohm branch_x_ratio
.endc
.end

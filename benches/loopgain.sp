loopgain: carrier loop broken at the disk's sense current
.include $ROOT/benches/lib/disk.sp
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

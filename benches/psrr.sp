psrr: supply ripple to the differential output at 1 MHz
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 dc {vdd} ac {ripple}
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
Itest inn inp dc 0 ac {1 - ripple}
.param ripple=1

.control
op
let out_cm_v = (v(outp) + v(outn))/2
let load_headroom_v = v(xdut.xamp_vdd_amp) - out_cm_v
let tail_v = v(xdut.xamp_xcore_tail)
let offset_mv = 1e3*(v(outp) - v(outn))
print out_cm_v load_headroom_v tail_v offset_mv

ac lin 1 1e6 1e6
let atten_db = -db(v(outp) - v(outn))
print atten_db

* transresistance of the same sample, for the seeds whose bias has moved
alterparam ripple=0
reset
ac lin 1 61e6 61e6
let rt_kohm = mag(v(outp) - v(outn))/1e3
print rt_kohm
.endc
.end

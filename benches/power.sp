power: supply power while oscillating, TEST off
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp
.options method=trap
.include $ROOT/benches/lib/klu.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
Xdisk outp outn inp inn disk ipre=20u
Xload vdd vss clk clkload
.save v(vdd) i(vdd)

* 60 cycles, mean over the last 20
.control
tran 81.96p 983.6n 0 81.96p
let supply_w = -v(vdd)*i(vdd)
meas tran supply_mean avg supply_w from=655.7n to=983.6n
let total_mw = 1e3*supply_mean
print total_mw
.endc
.end

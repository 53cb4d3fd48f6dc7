standby: en low stops every current and holds clk low
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

* the reference has a supply of its own, so i(vdd) is the IP's own current
Vdd vdd 0 {vdd}
Vreference vdd_reference 0 {vdd}
Vss vss 0 0
Ven en 0 0
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd_reference iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
Xdisk outp outn inp inn disk
Xload vdd vss clk clkload

.control
tran 1n 2u
meas tran supply_mean avg i(vdd) from=1u to=2u
meas tran clk_high_v max v(clk) from=1u to=2u
let standby_ua = -1e6*supply_mean
print standby_ua
.endc
.end

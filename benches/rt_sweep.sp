rt_sweep: DM transresistance against frequency, with the pads and the disk's feedthrough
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
C3p outp inp 8f
C3n outn inn 8f
Iin inn inp dc 0 ac 1

.control
ac dec 40 1e6 2e9
let rt = v(outp) - v(outn)
let rt_kohm_curve = mag(rt)/1e3
let rt_phase_curve = 180/pi*cph(rt)
set wr_singlescale
set wr_vecnames
wrdata rt_sweep.txt rt_kohm_curve rt_phase_curve
meas ac rt_peak_kohm max rt_kohm_curve
meas ac rt_61mhz_kohm find rt_kohm_curve at=61e6
.endc
.end

bias_lines: each filtered gate line against its own rail, ripple on vdd
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 dc {vdd} ac 1
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
Xload vdd vss clk clkload

* Ripple of each line against the rail its mirror references, per volt on vdd,
* and the filter's attenuation from 10 kHz to 1 MHz
.control
ac dec 50 1e3 100e6
let vbn_ripple = mag(v(xdut.xamp_vbn))
let vbp_ripple = mag(v(xdut.xamp_vbp) - v(xdut.xamp_vdd_amp))
meas ac vbn_low find vbn_ripple at=1e4
meas ac vbp_low find vbp_ripple at=1e4
meas ac vbn_high find vbn_ripple at=1e6
meas ac vbp_high find vbp_ripple at=1e6
let vbn_ripple_db = db(vbn_high)
let vbp_ripple_db = db(vbp_high)
let vbn_filter_db = db(vbn_low/vbn_high)
let vbp_filter_db = db(vbp_low/vbp_high)
print vbn_ripple_db vbp_ripple_db vbn_filter_db vbp_filter_db
.endc
.end

stability: DM and CMFB loops by two injections, motional branch removed
.include $ROOT/build/routes.spice
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp
.include $ROOT/benches/lib/tian.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src

* devglass wired as in its netlist, opened at the pair's gates and at vcmfb
Xsupply vdd vss vdd_amp amp_supply
Xcore vdd_amp vss gatep gaten outp outn vbn vbp vcmfb_gate tia_core
Xfeedback inp inn outp outn vlevel vss feedback
Xcmfb vdd_amp vss outp outn vcmfb vbn vbp cmfb
Xbias vdd_amp vss iref en vbn vbp vbn_sq bias_filter
Xlimit outp outn vss limiter
* Routes between the leaves as the macro's extraction holds them
Xroutes vss inp inn outp outn vbn vbp vcmfb vdd_amp vbn_sq devglass_routes
Xsquarer vdd vss outp outn vbn_sq en clk squarer
Xmux vdd vss test test_pad inp inn test_mux
Xtester test_pad tester amplitude=0
Xload vdd vss clk clkload
Xpads outp outn inp inn vss pads
C3p outp inp 8f
C3n outn inn 8f

* DM probe at the gates
Vdmp gatep inp dc 0 ac {0.5*dmv}
Vdmn gaten inn dc 0 ac {-0.5*dmv}
Idmp 0 gatep dc 0 ac {0.5*dmi}
Idmn 0 gaten dc 0 ac {-0.5*dmi}

* CM probe at vcmfb
Vcm vcmfb_gate vcmfb dc 0 ac {cmv}
Icm 0 vcmfb_gate dc 0 ac {cmi}
.param dmv=1 dmi=0 cmv=0 cmi=0

.control
ac dec 50 1e5 20e9
let dm_tv = -(v(inp)-v(inn))/(v(gatep)-v(gaten))

alterparam dmv=0
alterparam dmi=1
reset
ac dec 50 1e5 20e9
let loop = tian(ac1.dm_tv, i(vdmp)-i(vdmn))
set figure = dm_pm_deg
.include $ROOT/benches/lib/margin.sp

alterparam dmi=0
alterparam cmv=1
reset
ac dec 50 1e5 20e9
let cm_tv = -v(vcmfb)/v(vcmfb_gate)

alterparam cmv=0
alterparam cmi=1
reset
ac dec 50 1e5 20e9
let loop = tian(ac3.cm_tv, i(vcm))
set figure = cmfb_pm_deg
.include $ROOT/benches/lib/margin.sp
meas ac cmfb_dc_gain find margin_mag at=1e5
.endc
.end

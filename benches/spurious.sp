spurious: feedthrough loop with the motional branch removed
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

* C3 driven DM at its far ends; replicas keep the 8 fF on the outputs
C3p drivep inp 8f
C3n driven inn 8f
C3p_replica outp vss 8f
C3n_replica outn vss 8f
Vdrivep drivep 0 dc 0 ac 0.5
Vdriven driven 0 dc 0 ac -0.5

.control
ac dec 200 1e6 20e9
let loop = v(outp) - v(outn)
.endc
.include $ROOT/benches/lib/zero_phase.sp
.end

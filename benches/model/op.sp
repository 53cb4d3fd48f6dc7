model op: the transistors' own operating motional current and clock duty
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
Xload vdd vss clk clkload

* Q lowered to 100 with Rx unchanged, so the envelope settles within the run at
* the same amplitude as with the real disk, where the loop gain falls to one
Xdisk outp outn inp inn disk ipre=60u q=100
.save i(v.xdisk.vsense) v(clk) v(vdd)

.control
tran 0.164n 2u 0 0.164n
let motional = i(v.xdisk.vsense)
meas tran op_early pp motional from=1.5u to=1.75u
meas tran op_late pp motional from=1.75u to=2u
let op_current = op_late/2
let op_drift_pct = 100*(op_late/op_early - 1)
print op_current op_drift_pct

* Duty where clk switches, so that a dead oscillator still gives its current
meas tran clk_high max v(clk) from=1.5u to=2u
meas tran clk_low min v(clk) from=1.5u to=2u
if clk_high - clk_low > 0.5*vecmax(v(vdd))
  let square = v(clk)
  let duty_level = 0.5*vecmax(v(vdd))
  let duty_from = 1.5u
  let duty_cycles = 25
  set figure = duty_pct
  .include $ROOT/benches/lib/duty.sp
end
.endc
.end

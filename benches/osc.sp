osc: whole oscillator on transistors, drift from a 20 uA preset, duty at the operating amplitude
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

* gear loses more tank amplitude in 300 cycles than the drift signal itself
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
Xdisk outp outn inp inn disk ipre={ipre} q={disk_q}
Xload vdd vss clk clkload
.param ipre=20u disk_q=130e3
.save i(v.xdisk.vsense) v(clk) v(vdd) v(outp) v(outn)

* drift over 300 cycles at no more than T0/200 a step
.control
tran 81.96p 4.918033u 0 81.96p
let motional = i(v.xdisk.vsense)
meas tran freq_start when motional=0 rise=200
meas tran freq_stop when motional=0 rise=290
let freq_mhz = 90/(freq_stop - freq_start)/1e6
meas tran outp_low min v(outp)
meas tran outn_low min v(outn)
let out_cm = (v(outp) + v(outn))/2
meas tran out_cm_v avg out_cm
let out_min_v = outp_low
if outn_low < outp_low
  let out_min_v = outn_low
end
print freq_mhz out_min_v
.endc
.include $ROOT/benches/lib/drift.sp

* Duty at the operating amplitude. With Q at 100 and Rx unchanged the envelope
* settles within the run at the amplitude where the loop gain falls to one. The
* corners settle at 37 to 44 uA with the limiter, and from a preset of 60 uA
* the last two windows agree within 0.1 %.
.control
alterparam ipre=60u
alterparam disk_q=100
reset
tran 81.96p 3u 0 81.96p
let motional = i(v.xdisk.vsense)
meas tran op_early pp motional from=2.0u to=2.25u
meas tran op_late pp motional from=2.75u to=3u
let op_current_ua = 1e6*op_late/2
let op_drift_pct = 100*(op_late/op_early - 1)
print op_current_ua op_drift_pct
let square = v(clk)
let duty_level = 0.5*vecmax(v(vdd))
let duty_from = 2.0u
let duty_cycles = 50
set figure = duty_pct
.include $ROOT/benches/lib/duty.sp
.endc
.end

edge_step: clk edge delay against a slow step of the shared supply or ground
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp
.options method=trap
.include $ROOT/benches/lib/klu.sp

* The chip's vdd rides on its vss. One of them steps up by 50 mV and back, with
* 20 ns ramps as logic activity switching on and off moves it, so the disk's
* own slow drift cancels between the windows before, during and after.
* ground=0 steps vdd, ground=1 steps vss.
.param ground=0 step=50m
.param supply_step={(1 - ground)*step}
.param ground_step={ground*step}
.param t_rise=0.33u t_fall=0.68u
.param vdd_low={vdd - supply_step/2}
Vground vss 0 pwl(0 0 {t_rise} 0 {t_rise + 20n} {ground_step} {t_fall} {ground_step} {t_fall + 20n} 0)
Vsupply vdd vss pwl(0 {vdd_low} {t_rise} {vdd_low} {t_rise + 20n} {vdd_low + supply_step}
+ {t_fall} {vdd_low + supply_step} {t_fall + 20n} {vdd_low})

* The pads, the tester and the disk's package sit on the quiet ground (node 0).
* en and the control pins come from logic on the chip's rails.
Ven en vdd 0
Vtest test vss 0
Vlevel vlevel vss 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn 0 pads
Xdisk outp outn inp inn disk ipre={ipre}
Xload vdd vss clk clkload
.param ipre=40u
.save i(v.xdisk.vsense) v(clk) v(vdd) v(vss) v(outp) v(outn)

* Real Q, so the disk current is the phase reference for the whole run.
* benches/edge_delay.py reads the edges from the raw file.
.control
tran 20p 1.045u 0 20p
let motional = i(v.xdisk.vsense)
let clk = v(clk)
let vdd = v(vdd)
let vss = v(vss)
let outp = v(outp)
let outn = v(outn)
set filetype=ascii
write edge_step.raw motional clk vdd vss outp outn
.endc
.end

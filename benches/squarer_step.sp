squarer alone: clk edge delay against a slow step of vdd or vss
.include $ROOT/benches/lib/clkload.sp

* The same steps as the whole-circuit edge_step bench. ground=0 steps vdd,
* ground=1 steps vss with vdd riding on it.
.param ground=0 step=50m
.param supply_step={(1 - ground)*step}
.param ground_step={ground*step}
.param t_rise=0.33u t_fall=0.68u
.param vdd_low={vdd - supply_step/2}
Vground vss 0 pwl(0 0 {t_rise} 0 {t_rise + 20n} {ground_step} {t_fall} {ground_step} {t_fall + 20n} 0)
Vsupply vdd vss pwl(0 {vdd_low} {t_rise} {vdd_low} {t_rise + 20n} {vdd_low + supply_step}
+ {t_fall} {vdd_low + supply_step} {t_fall + 20n} {vdd_low})
Ven en vdd 0

* vbn_sq as the bias block makes it, a diode on vss. bias_track makes its
* current follow the supply; bias_filter's does so by about 0.8 per volt at ss_cold.
.param bias=10u bias_track=0
Vref vdd_ref vss {vdd}
Bbias vdd_ref vbn_sq i={bias}*(1 + {bias_track}*(v(vdd,vss) - {vdd_low}))
Xdiode vbn_sq vbn_sq vss vss sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* Clipped amplifier outputs on vss behind the amplifier's output resistance,
* with the pads on the quiet ground. Their swing and common mode follow the
* supply as the extracted amplifier's do at tt (27 mV and 12 mV for a 50 mV step).
.param freq=61.0meg amp={0.88*vdd} cm={0.5*vdd} clip=2.6 amp_track=0.54 cm_track=0.23
Bdrive drive vss v={amp/tanh(clip)}*(1 + {amp_track/amp}*(v(vdd,vss) - {vdd_low}))*tanh({clip}*sin({2*pi*freq}*time))
Bcommon common vss v={cm} + {cm_track}*(v(vdd,vss) - {vdd_low})
Bsrcp outp_src vss v=v(common,vss) + 0.5*v(drive,vss)
Bsrcn outn_src vss v=v(common,vss) - 0.5*v(drive,vss)
Rsrcp outp_src outp 500
Rsrcn outn_src outn 500
Cpadp outp 0 0.3p
Cpadn outn 0 0.3p

Xdut vdd vss outp outn vbn_sq en clk squarer
Xload vdd vss clk clkload
.save v(drive,vss) v(clk) v(vdd) v(vss) v(outp) v(outn)

* The drive's own zero crossing stands for the disk current, so
* benches/edge_delay.py reads the squarer's share alone.
.control
tran 20p 1.045u 0 20p
let motional = v(drive, vss)
let clk = v(clk)
let vdd = v(vdd)
let vss = v(vss)
let outp = v(outp)
let outn = v(outn)
set filetype=ascii
write edge_step.raw motional clk vdd vss outp outn
.endc
.end

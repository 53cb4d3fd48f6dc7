squarer_alone: clk duty and input-to-clk delay at the limiter's swing, block alone

* supplies, and the vbn_sq diode as the bias block makes it
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vref vdd_ref 0 {vdd}
ibias vdd_ref vbn_sq 10u
xdiode vbn_sq vbn_sq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* 0.9 V peak differential at 0.9 V common mode, behind the amplifier's own
* impedance and pads
vsigp srcp 0 sin(0.9 0.45 61meg)
vsign srcn 0 sin(0.9 -0.45 61meg)
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cpadp inp 0 0.3p
cpadn inn 0 0.3p

* clk wire and the clkbuf_4 input in place of the buffer itself
xdut vdd 0 inp inn vbn_sq en clk squarer
cload clk 0 23f
.save v(inp) v(inn) v(clk) v(vdd)

.control
set num_threads=1
tran 10p 190n 0 10p

let half = v(vdd)[0]/2
let square = v(clk)
let duty_level = half
let duty_from = 80e-9
let duty_cycles = 6
set figure = duty_pct
.include $ROOT/benches/lib/duty.sp

* Each edge from the DM zero crossing before it
let dm = v(inp) - v(inn)
meas tran cross_up when dm=0 rise=1 td=120n
meas tran clk_up when v(clk)=$&half rise=1 td=$&cross_up
meas tran cross_down when dm=0 fall=1 td=120n
meas tran clk_down when v(clk)=$&half fall=1 td=$&cross_down
let delay_rise_ps = 1e12*(clk_up - cross_up)
let delay_fall_ps = 1e12*(clk_down - cross_down)
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
.endc
.end

squarer held off by en, then enabled

.param period={1/61e6}
.include $ROOT/benches/lib/clkload.sp

* supplies and bias, with the bias block pull-down on vbn_sq while en is low
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 pwl(0 0 300n 0 300.1n {vdd})
venb en_b 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
vref vdd_ref 0 {vdd}
ibias vdd_ref vbn_sq 10u
xdiode vbn_sq vbn_sq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xpull vbn_sq en_b 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* full-scale tone throughout
vsigp srcp 0 sin(0.7 0.4 61meg)
vsign srcn 0 sin(0.7 -0.4 61meg)
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cpadp inp 0 0.3p
cpadn inn 0 0.3p

xdut vdd 0 inp inn vbn_sq en clk squarer
xload vdd_load 0 clk clkload

.control
set num_threads=1
tran 5p 600n 0 5p

* disabled
meas tran clk_max max v(clk) from=100n to=300n
meas tran idd_off avg i(vsupply) from=100n to=300n
let clk_off_max_mv = 1e3*clk_max
let idd_off_na = -1e9*idd_off
echo "clk_off_max_mv = $&clk_off_max_mv"
echo "idd_off_na = $&idd_off_na"

* enabled at 300 ns
let half = v(vdd)[0]/2
let duty_from = 400e-9
let square = v(clk)
let duty_level = half
let duty_cycles = 8
set figure = duty_clk_enabled
.include $ROOT/benches/lib/duty.sp
.endc
.end

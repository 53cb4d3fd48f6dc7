squarer with no input, as with a dead oscillator

.include $ROOT/benches/lib/clkload.sp

* supplies, and the vbn_sq diode as the bias block makes it
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vref vdd_ref 0 {vdd}
ibias vdd_ref vbn_sq 10u
xdiode vbn_sq vbn_sq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* amplifier outputs at rest
vrestp srcp 0 0.7
vrestn srcn 0 0.7
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cpadp inp 0 0.3p
cpadn inn 0 0.3p

xdut vdd 0 inp inn vbn_sq en clk squarer
xload vdd_load 0 clk clkload

.control
set num_threads=1
tran 5p 400n 0 5p

* clk must rest at a rail, not at the NAND threshold
meas tran clk_high max v(clk) from=100n to=400n
meas tran clk_low min v(clk) from=100n to=400n
let supply = v(vdd)[0]
let rail_distance = clk_low
if supply - clk_high < clk_low
  let rail_distance = supply - clk_high
end
let clk_rail_mv = 1e3*rail_distance
let clk_swing_mv = 1e3*(clk_high - clk_low)
echo "clk_rail_mv = $&clk_rail_mv"
echo "clk_swing_mv = $&clk_swing_mv"

meas tran idd avg i(vsupply) from=100n to=400n
let idd_idle_ua = -1e6*idd
echo "idd_idle_ua = $&idd_idle_ua"
.endc
.end

squarer input-referred offset and edge delays at 61 MHz over three input amplitudes

.param cm=0.9 amp=0.1 freq=61meg
.include $ROOT/benches/lib/clkload.sp

* supplies, and the vbn_sq diode as the bias block makes it
vsupply vdd 0 {vdd}
vload vdd_load 0 {vdd}
ven en 0 {vdd}
vref vdd_ref 0 {vdd}
ibias vdd_ref vbn_sq 10u
xdiode vbn_sq vbn_sq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* amplifier outputs behind their own impedance
vsigp srcp 0 sin({cm} {amp/2} {freq})
vsign srcn 0 sin({cm} {-amp/2} {freq})
rsrcp srcp inp 2k
rsrcn srcn inn 2k
cpadp inp 0 0.3p
cpadn inn 0 0.3p

xdut vdd 0 inp inn vbn_sq en clk squarer
xload vdd_load 0 clk clkload
.save v(inp) v(inn) v(clk) v(vdd)

.control
set num_threads=1

* From the smallest specified input to an operating-like one. Each edge is
* read from the DM zero crossings at the squarer's own pins.
compose amps values 0.1 0.4 1.6
let point = 0
while point < length(amps)
  let amp_now = amps[point]
  alterparam amp = $&amp_now
  reset
  tran 10p 155n 0 10p
  let edge_input = v(inp) - v(inn)
  let edge_clock = v(clk)
  let edge_level = v(vdd)[0]/2
  let edge_from = 4.75/61e6
  let edge_cycles = 4
  .include $ROOT/benches/lib/squarer_edges.sp
  echo "squarer_point $&edge_amplitude $&edge_rise $&edge_fall"
  let point = point + 1
end
.endc
.end

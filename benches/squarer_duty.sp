squarer duty cycle at 61 MHz over input amplitude and common mode

.param cm=0.7 amp=0.1 freq=61meg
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

.control
set num_threads=1

* common mode, amplitude and frequency of each case
compose cms values 0.55 0.55 0.9 0.9 0.7 0.7
compose amps values 0.1 0.8 0.1 0.8 0.1 0.8
compose freqs values 61e6 61e6 61e6 61e6 50.3e6 50.3e6
let point = 0
while point < length(cms)
  let cm_now = cms[point]
  let amp_now = amps[point]
  let freq_now = freqs[point]
  alterparam cm = $&cm_now
  alterparam amp = $&amp_now
  alterparam freq = $&freq_now
  reset
  tran 5p 360n 0 5p
  let half = v(vdd)[0]/2
  let duty_from = 160e-9
  let cmtag = cm_now*100
  let amptag = amp_now*100
  let ftag = freq_now/1e5
  set case = cm{$&cmtag}_a{$&amptag}_f{$&ftag}

  * duty at clk and after the clkbuf_4
  let square = v(clk)
  let duty_level = half
  let duty_cycles = 8
  set figure = duty_clk_$case
  .include $ROOT/benches/lib/duty.sp
  let square = v(xload.clk_buf)
  let duty_level = half
  let duty_cycles = 8
  set figure = duty_buf_$case
  .include $ROOT/benches/lib/duty.sp

  * squarer supply over the same cycles
  unlet idd
  meas tran idd avg i(vsupply) from=$&dc_start to=$&dc_stop
  let idd_ua = -idd*1e6
  echo "idd_ua_$case = $&idd_ua"
  let point = point + 1
end
.endc
.end

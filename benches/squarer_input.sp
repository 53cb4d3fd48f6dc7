squarer capacitance at inp at 61 MHz

.param cm=0.7
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vref vdd_ref 0 {vdd}
ibias vdd_ref vbn_sq 10u
xdiode vbn_sq vbn_sq 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
+ nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1

* probe on inp, inn behind the amplifier output impedance
vprobe inp 0 dc {cm} ac 1
vquiet quiet 0 {cm}
rquiet quiet inn 2k
cpadn inn 0 0.3p
xdut vdd 0 inp inn vbn_sq en clk squarer

* clkbuf_4 input and the 20 fF
cclk clk 0 22f

* known answer for the formula
vprobecal probecal 0 dc 0 ac 1
ccal probecal 0 10f

.control
set num_threads=1
foreach common 0.55 0.9
  alterparam cm = $common
  reset
  ac lin 1 61meg 61meg
  let omega = 2*pi*real(frequency)
  let cin_ff = -1e15*imag(i(vprobe))/omega
  let cal_ff = -1e15*imag(i(vprobecal))/omega
  let tag = $common*100
  echo "cin_ff_cm{$&tag} = $&cin_ff"
  echo "cal_ff_cm{$&tag} = $&cal_ff"
end
.endc
.end

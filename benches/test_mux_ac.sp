test_mux capacitance at the amplifier inputs and switch resistance at 50.3 MHz

.param cm=0.7
.include $ROOT/benches/lib/tester.sp

vsupply vdd 0 {vdd}
vbias bias 0 {cm}

* test low, probe on inp
xtester1 pad1 tester amplitude=0
xmux1 vdd 0 0 pad1 probep inn1 test_mux
vprobep probep 0 dc {cm} ac 1
rquiet1 inn1 bias 2k

* test low, probe on inn
xtester2 pad2 tester amplitude=0
xmux2 vdd 0 0 pad2 inp2 proben test_mux
vproben proben 0 dc {cm} ac 1
rquiet2 inp2 bias 2k

* test high, excitation through the 2 kOhm load on inp
xtester3 pad3 tester amplitude=0
xmux3 vdd 0 vdd pad3 inp3 inn3 test_mux
rload3 inp3 load3 2k
vload3 load3 0 dc {cm} ac 1
rquiet3 inn3 bias 2k

* known answers for both formulas: 10 fF and 1 kOhm
vprobecal probecal 0 dc 0 ac 1
ccal probecal 0 10f
rcalsrc loadcal calinp 2k
vloadcal loadcal 0 dc 0 ac 1
rcal calinp calcp 1k
ccalblock calcp 0 2p

.control
set num_threads=1
foreach common 0.55 0.7 0.9
  alterparam cm = $common
  reset
  ac lin 1 50.3meg 50.3meg
  let omega = 2*pi*real(frequency)
  let cinp_ff = -1e15*imag(i(vprobep))/omega
  let cinn_ff = -1e15*imag(i(vproben))/omega
  let cdiff_ff = cinp_ff - cinn_ff
  let ron_ohm = real((v(inp3) - v(xmux3.switch_p))/((v(load3) - v(inp3))/2000))
  let cal_ff = -1e15*imag(i(vprobecal))/omega
  let cal_ohm = real((v(calinp) - v(calcp))/((v(loadcal) - v(calinp))/2000))
  let tag = $common*100
  echo "cinp_ff_cm{$&tag} = $&cinp_ff"
  echo "cinn_ff_cm{$&tag} = $&cinn_ff"
  echo "cdiff_ff_cm{$&tag} = $&cdiff_ff"
  echo "ron_ohm_cm{$&tag} = $&ron_ohm"
  echo "cal_ff_cm{$&tag} = $&cal_ff"
  echo "cal_ohm_cm{$&tag} = $&cal_ohm"
end
.endc
.end

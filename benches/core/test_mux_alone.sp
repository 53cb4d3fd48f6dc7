test_mux_alone: capacitance at inp less that at inn with TEST off, block alone

* Each input in turn is held at the amplifier common mode by an AC probe while
* the other rests on 2 kOhm to the same level. The tester's 50 Ohm source sits
* on test_pad with no tone.
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias bias 0 0.7

Xtester_p pad_p tester amplitude=0
Xdut_p vdd vss vss pad_p probe_p quiet_n test_mux
Vprobe_p probe_p 0 dc 0.7 ac 1
Rquiet_n quiet_n bias 2k

Xtester_n pad_n tester amplitude=0
Xdut_n vdd vss vss pad_n quiet_p probe_n test_mux
Vprobe_n probe_n 0 dc 0.7 ac 1
Rquiet_p quiet_p bias 2k

.control
ac lin 1 50.3e6 50.3e6
let omega = 2*pi*real(frequency)
let cinp_ff = -1e15*imag(i(vprobe_p))/omega
let cinn_ff = -1e15*imag(i(vprobe_n))/omega
let cdiff_ff = cinp_ff - cinn_ff
print cdiff_ff cinp_ff cinn_ff
.endc
.end

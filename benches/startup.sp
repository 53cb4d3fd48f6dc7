startup: supply ramp with en high, bias and output common mode settling
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 pwl(0 0 5u {vdd})
Vss vss 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xamp vdd vss iref vdd vlevel inp inn outp outn vbn_sq devglass_amp
Xpads outp outn inp inn vss pads
* The disk's feedthrough without its motional branch. The branch is open at
* DC, and the oscillation in it grows with a time constant of 0.49 to 0.91 ms
* (the model bench's corners), so over this run it stays at the ramp's kick.
* With the branch the settling times were 0.4 % (tt) and 0.2 % (ss_hot)
* shorter and the boost gates the same, but its ringing held the step near
* 3 ns and took 95 % of the run. The oscillator's own start-up is the model's.
C3p outp inp 8f
C3n outn inn 8f

.control
tran 20n 150u 0 50n uic
let settle_a = -i(vdd)
let settle_b = (v(outp) + v(outn))/2

* both boosts must have let go, their gates at vss
meas tran boost_vbn_gate_v find v(xamp.xbias_vbn_sense) at=150u
meas tran boost_vbp_gate_v find v(xamp.xbias_vbp_boost) at=150u
.endc
.include $ROOT/benches/lib/settle.sp
.end

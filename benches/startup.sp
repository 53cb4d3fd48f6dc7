startup: supply ramp with en high, no preset
.include $ROOT/spice/devglass_amp.spice
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
* KLU: the sparse solver that suits the extracted core's matrix, a sixth
* quicker here with the same figures (decks with .noise keep the default)
.options klu

Vdd vdd 0 pwl(0 0 5u {vdd})
Vss vss 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xamp vdd vss iref vdd vlevel inp inn outp outn vbn_sq devglass_amp
Xpads outp outn inp inn vss pads
Xdisk outp outn inp inn disk

.control
tran 20n 150u 0 50n uic
let settle_a = -i(vdd)
let settle_b = (v(outp) + v(outn))/2

* both boosts must have let go, their gates at vss
meas tran boost_vbn_gate_v find v(xamp.xbias.vbn_sense) at=150u
meas tran boost_vbp_gate_v find v(xamp.xbias.vbp_boost) at=150u
.endc
.include $ROOT/benches/lib/settle.sp
.end

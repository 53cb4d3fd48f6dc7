tia_core_gain: DM voltage gain at 61 MHz, gates to outputs, amplifier loads in place
.include $ROOT/build/routes.spice
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vlevel vlevel 0 0
Xref vdd iref iref_src

* devglass_amp wired as in its netlist, the pair's gates apart from the
* feedback side so that the DM loop is open at AC only
Xcore vdd vss gatep gaten outp outn vbn vbp vcmfb tia_core
Xfeedback inp inn outp outn vlevel vss feedback
Xcmfb vdd vss outp outn vcmfb vbn vbp cmfb
Xbias vdd vss iref en vbn vbp vbn_sq bias_filter
* Routes between the leaves as the macro's extraction holds them
Xroutes vss inp inn outp outn vbn vbp vcmfb vdd vbn_sq devglass_routes
* squarer input, 11 fF a side on the whole circuit's squarer_input bench
Csquarerp outp vss 11f
Csquarern outn vss 11f
Xpads outp outn inp inn vss pads

* Bias through the feedback, test signal through the coupling capacitors
Lbiasp inp gatep 1
Lbiasn inn gaten 1
Cdmp dmp gatep 1u
Cdmn dmn gaten 1u
Vdmp dmp 0 dc 0 ac 0.5
Vdmn dmn 0 dc 0 ac -0.5

.control
ac lin 1 61e6 61e6
let gain = (v(outp) - v(outn))/(v(gatep) - v(gaten))
let dm_gain_db = db(gain)
let dm_phase_deg = 180/pi*ph(gain)
print dm_gain_db dm_phase_deg
.endc
.end

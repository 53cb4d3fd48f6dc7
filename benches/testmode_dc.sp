testmode_dc: TEST on with no tone, against TEST off
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 {vdd}
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0

* devglass as its netlist wires it, but with the squarer on a supply of its
* own. With no input the squarer rests latched high or low, and its pull-ups
* draw over 100 uA in one state only, which would swamp the amplifier's change.
Xamp vdd vss iref en vlevel inp inn outp outn vbn_sq devglass_amp
Xsquarer vdd_squarer vss outp outn vbn_sq en clk squarer
Xmux vdd vss test test_pad inp inn test_mux
Cvbn_sq vbn_sq vss 10f
Vsquarer vdd_squarer 0 {vdd}
Xpads outp outn inp inn vss pads
Xload vdd vss clk clkload

.control
op
let offset_on = v(outp) - v(outn)
let supply_on = -i(vdd)
let tail_on = v(xamp.xcore_tail)
alter vtest dc=0
op
let dm_offset_mv = 1e3*op1.offset_on
let dm_shift_mv = 1e3*(op1.offset_on - (v(outp) - v(outn)))
let supply_change_pct = 100*(op1.supply_on/(-i(vdd)) - 1)
let tail_shift_mv = 1e3*(op1.tail_on - v(xamp.xcore_tail))
print dm_offset_mv dm_shift_mv supply_change_pct tail_shift_mv
.endc
.end

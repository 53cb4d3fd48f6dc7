bounce: clk period spread with the supply shared by switching logic
.include $ROOT/benches/lib/disk.sp
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp
.options method=trap
.include $ROOT/benches/lib/klu.sp

* Chip rail behind its bond wire and grid, with on-chip decoupling
Vsupply supply 0 {vdd}
Rgrid supply grid 1
Lgrid grid vdd 2n
Cdecap vdd vss 200p
Vss vss 0 0

* Logic on the same rail: a clock tree of four clkbuf_16, each with 1 pF of
* clock pins and wire, toggled at 24 MHz, unrelated to the reference. The
* source's corners sit on the 20 ps grid, because a corner a rounding error
* away from a step stops the run with a timestep too small.
Vlogic logic_in 0 pulse(0 {logic_level} 5n 200p 200p 20.64n 41.68n)
* logic_level=0 leaves the logic idle: the floor row's run, the numerical floor
* of the same measurement
.param logic_level={vdd}
Xlogic_root logic_in vss vss vdd vdd logic_clk sky130_fd_sc_hd__clkbuf_4
Xlogic1 logic_clk vss vss vdd vdd logic1 sky130_fd_sc_hd__clkbuf_16
Xlogic2 logic_clk vss vss vdd vdd logic2 sky130_fd_sc_hd__clkbuf_16
Xlogic3 logic_clk vss vss vdd vdd logic3 sky130_fd_sc_hd__clkbuf_16
Xlogic4 logic_clk vss vss vdd vdd logic4 sky130_fd_sc_hd__clkbuf_16
Clogic1 logic1 vss 1p
Clogic2 logic2 vss 1p
Clogic3 logic3 vss 1p
Clogic4 logic4 vss 1p

* Oscillator with the disk preset near its operating current
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
Xdisk outp outn inp inn disk ipre={ipre}
Xload vdd vss clk clkload
.param ipre=40u
.save v(clk) v(vdd) v(supply)

* 60 periods after 12 of settling from the preset. At ss_hot the idle spread
* read 0.14 ps from period 12 and 0.08 ps from period 20.
.control
let spread_from = 12/61e6
let spread_cycles = 60

tran 20p 1.22u 0 20p
let square = v(clk)
let spread_level = 0.5*v(supply)[0]
meas tran bounce_min min v(vdd) from=$&spread_from
meas tran bounce_max max v(vdd) from=$&spread_from
let bounce_mv = 1e3*(bounce_max - bounce_min)
print bounce_mv
set figure = period_spread_ps
.include $ROOT/benches/lib/period_spread.sp
.endc
.end

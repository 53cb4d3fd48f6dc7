clk_quiet: no disk and TEST off, a DM kick into the inputs, clk must fall quiet

* clk swings rail to rail at the carrier, and any of it that couples into inp
* or inn closes a loop through the squarer when no disk holds the inputs.
* A noiseless run from the operating point would stay quiet whatever that
* coupling, so the inputs are kicked one way and back to toggle clk.
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/clkload.sp
.include $ROOT/benches/lib/tester.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 0
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester amplitude=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
Xload vdd vss clk clkload

.param kick=40u
Ikickp 0 inp pwl(0 0 300n 0 300.5n {kick} 304n {kick} 304.5n 0
+ 400n 0 400.5n {-kick} 404n {-kick} 404.5n 0)
Ikickn inn 0 pwl(0 0 300n 0 300.5n {kick} 304n {kick} 304.5n 0
+ 400n 0 400.5n {-kick} 404n {-kick} 404.5n 0)

.save v(clk) v(vdd)
.control
tran 0.1n 1.5u
let half = 0.5*vecmax(v(vdd))
meas tran first_edge when v(clk)=$&half cross=1 from=300n
meas tran last_edge when v(clk)=$&half cross=last from=300n
meas tran tail_max max v(clk) from=1.2u to=1.5u
meas tran tail_min min v(clk) from=1.2u to=1.5u
let kick_delay_ns = 1e9*(first_edge - 300n)
let settle_ns = 1e9*(last_edge - 400n)
let tail_swing_v = tail_max - tail_min
print kick_delay_ns settle_ns tail_swing_v
.endc
.end

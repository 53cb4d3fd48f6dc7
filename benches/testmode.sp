testmode: count test in TEST mode on transistors, 16-cycle window
.include $ROOT/benches/lib/pads.sp
.include $ROOT/benches/lib/iref.sp
.include $ROOT/benches/lib/tester.sp
.include $ROOT/benches/lib/count_logic.sp
.include $ROOT/benches/lib/klu.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}
Vtest test 0 {vdd}
Vlevel vlevel 0 0
Xref vdd iref iref_src
Xtester test_pad tester freq=50.3meg amplitude={tone_amplitude} offset={tone_offset}
.param tone_amplitude=0.4 tone_offset=0
Xdut vdd vss iref en test test_pad vlevel inp inn outp outn clk devglass
Xpads outp outn inp inn vss pads
* the counter's own clock buffer; the logic carries its clock-tree estimate
Xbuffer clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_4
Cclk clk vss 20f

* Tester sequence: clk_ref rises at 50 ns + k 100 ns, start is seen at 450 ns
Vref clk_ref 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 120n 0 121n {vdd})
Vstart start 0 pwl(0 0 400n 0 401n {vdd} 600n {vdd} 601n 0)
Vwin win_short 0 {vdd}
Xlogic clk_buf clk_ref rst_n start win_short scan_out done vss count_logic
.save v(scan_out) v(done) v(rst_n) v(clk) v(outp) v(outn)

* A step of at most T/200 of the tone, as in osc; the squarer's edges take
* shorter steps of their own
.control
tran 100p 4.6u 0 100p
let edge_start = 450n
let window = 16
let t_ref = 100n
let expected = 50.3e6 * window * t_ref
.endc
.include $ROOT/benches/lib/scan_read.sp
.end

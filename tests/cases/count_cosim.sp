count logic through d_cosim, 50.3 MHz clock, 16-cycle window

.param vdd=1.8
.include $ROOT/benches/lib/count_logic.sp

* Counted clock
* The count is 50.3 MHz times 1.6 us, so 80.48 and never a whole number.
Vclk clk_source 0 pulse(0 {vdd} 2n 200p 200p {0.5/50.3e6 - 200p} {1/50.3e6})
Rclk clk_source clk 50
Cclk clk 0 10f

* Tester
* clk_ref rises at 50 ns + k 100 ns. start changes on falling clk_ref edges,
* so the first rising edge that sees it high is at 450 ns.
Vref clk_ref 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst rst_n 0 pwl(0 0 120n 0 121n {vdd})
Vstart start 0 pwl(0 0 400n 0 401n {vdd} 600n {vdd} 601n 0)
Vwin win_short 0 {vdd}

xlogic clk clk_ref rst_n start win_short scan_out done 0 count_logic

.control
tran 100p 4.6u

let edge_start = 450n
let window = 16
let t_ref = 100n
let expected = 50.3e6 * window * t_ref
.endc
.include $ROOT/benches/lib/scan_read.sp

.end

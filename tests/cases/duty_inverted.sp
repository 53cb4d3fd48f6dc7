duty: the 40 % pulse read inverted, 60 % at 61 MHz with 100 ps edges
.param period={1/61e6}
Vclk clk 0 pulse(0 1.8 0.3n 100p 100p {40/100*period - 100p} {period})
Rclk clk 0 1k
.control
tran 82p 400n 0 82p
let square = 1.8 - v(clk)
let duty_level = 0.9
let duty_from = 100n
let duty_cycles = 10
set figure = duty_pct
.include $ROOT/benches/lib/duty.sp
.endc
.end

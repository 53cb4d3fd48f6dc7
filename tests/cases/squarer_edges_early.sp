squarer edges: 0.5 V sine at 61 MHz, clk rising 1 ns after each upward zero crossing and falling 0.5 ns before each downward one
.param period={1/61e6}
Vin in 0 sin(0 0.5 61e6)
Rin in 0 1k
Vclk clk 0 pulse(0 1.8 {1n - 5p} 10p 10p {period/2 - 1.5n - 10p} {period})
Rclk clk 0 1k
.control
tran 10p 155n 0 10p
let edge_input = v(in)
let edge_clock = v(clk)
let edge_level = 0.9
let edge_from = 4.75/61e6
let edge_cycles = 4
.include $ROOT/benches/lib/squarer_edges.sp
let rise_ns = 1e9*edge_rise
let fall_ns = 1e9*edge_fall
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "amplitude_v = $&edge_amplitude"
.endc
.end

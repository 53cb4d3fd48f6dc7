squarer edges: no input vector
.param period={1/61e6}
Vclk clk 0 pulse(0 1.8 {1n - 5p} 10p 10p {period/2 + 1n - 10p} {period})
Rclk clk 0 1k
.control
tran 10p 155n 0 10p
let edge_clock = v(clk)
let edge_level = 0.9
let edge_from = 4.75/61e6
let edge_cycles = 4
.include $ROOT/benches/lib/squarer_edges.sp
let rise_ns = 1e9*edge_rise
echo "rise_ns = $&rise_ns"
.endc
.end

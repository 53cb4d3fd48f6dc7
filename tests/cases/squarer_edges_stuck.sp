squarer edges: 0.5 V sine at 61 MHz with clk stuck low
Vin in 0 sin(0 0.5 61e6)
Rin in 0 1k
Vclk clk 0 0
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
echo "rise_ns = $&rise_ns"
.endc
.end

spread: a glitch 0.5 ns after the third rising edge, two rising steps within 1 ns
.param base=16.39n step=10p
* rising edges at k*base +- step/2, so periods alternate base+step and base-step
Vclk clk 0 pwl(0 0
+ 0.2n 0 0.25n 1.8 8n 1.8 8.05n 0
+ {1*base+0.2n+step} 0 {1*base+0.25n+step} 1.8 {1*base+8n} 1.8 {1*base+8.05n} 0
+ {2*base+0.2n} 0 {2*base+0.25n} 1.8 {2*base+0.5n} 1.8 {2*base+0.55n} 0
+ {2*base+0.7n} 0 {2*base+0.75n} 1.8 {2*base+8n} 1.8 {2*base+8.05n} 0
+ {3*base+0.2n+step} 0 {3*base+0.25n+step} 1.8 {3*base+8n} 1.8 {3*base+8.05n} 0
+ {4*base+0.2n} 0 {4*base+0.25n} 1.8 {4*base+8n} 1.8 {4*base+8.05n} 0
+ {5*base+0.2n+step} 0 {5*base+0.25n+step} 1.8 {5*base+8n} 1.8 {5*base+8.05n} 0
+ {6*base+0.2n} 0 {6*base+0.25n} 1.8 {6*base+8n} 1.8 {6*base+8.05n} 0)
Rclk clk 0 1k
.control
tran 10p 110n 0 10p
let square = v(clk)
let spread_level = 0.9
let spread_from = 0
let spread_cycles = 6
set figure = spread_ps
.include $ROOT/benches/lib/period_spread.sp
.endc
.end

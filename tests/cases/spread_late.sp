spread: periods alternating 0.2 ps apart after 2 us, where six digits are 1 ps
.param base=16.39n step=0.1p t0=2u
* rising edges at t0 + k*base +- step/2, so periods alternate base+step and base-step
Vclk clk 0 pwl(0 0
+ {t0+0.2n} 0 {t0+0.25n} 1.8 {t0+8n} 1.8 {t0+8.05n} 0
+ {t0+1*base+0.2n+step} 0 {t0+1*base+0.25n+step} 1.8 {t0+1*base+8n} 1.8 {t0+1*base+8.05n} 0
+ {t0+2*base+0.2n} 0 {t0+2*base+0.25n} 1.8 {t0+2*base+8n} 1.8 {t0+2*base+8.05n} 0
+ {t0+3*base+0.2n+step} 0 {t0+3*base+0.25n+step} 1.8 {t0+3*base+8n} 1.8 {t0+3*base+8.05n} 0
+ {t0+4*base+0.2n} 0 {t0+4*base+0.25n} 1.8 {t0+4*base+8n} 1.8 {t0+4*base+8.05n} 0
+ {t0+5*base+0.2n+step} 0 {t0+5*base+0.25n+step} 1.8 {t0+5*base+8n} 1.8 {t0+5*base+8.05n} 0
+ {t0+6*base+0.2n} 0 {t0+6*base+0.25n} 1.8 {t0+6*base+8n} 1.8 {t0+6*base+8.05n} 0)
Rclk clk 0 1k
.control
tran 10p 2.11u 0 10p
let square = v(clk)
let spread_level = 0.9
let spread_from = 1.9u
let spread_cycles = 6
set figure = spread_ps
.include $ROOT/benches/lib/period_spread.sp
.endc
.end

# Reset crossing bound in the flow constraints

## Symptom

With the synchroniser crossings bounded to one clk period (16.39 ns), the path from rst_n to the reset pins of arm_sync failed by 3.6 ns at the slow corner on the synthesised netlist. The gate_sync and clear crossings met the same bound with over 15 ns to spare.

## Cause

OpenSTA measures a set_max_delay path from the launching clk_ref edge, and for an input port that includes the input delay. rst_n has the tester's 20 ns of input delay, so it arrived at 20.4 ns against a 16.39 ns bound. The -ignore_clock_latency option drops only the clock network delay.

## Fix

rst_n has its own set_max_delay to the same pins, 20 ns plus one clk period, in `flow/constraint.sdc`. It names the port, so it takes precedence over the bound from clk_ref. After routing this path has 14.9 ns of slack at the slow corner.
